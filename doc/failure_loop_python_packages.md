# The loop bench stopped after its simulation on a missing package

On a machine with only the image's tools, `make loop` ran the 40-cycle deck for 43 CPU-minutes and then stopped on
`import matplotlib` while drawing the lock transient, so no figure was printed. The packages were installed by
`.ci/run` alone, and `benches/loop.py` imported matplotlib only inside its plotting function.

The packages that `model/`, `benches/` and `tests/` import are now listed once, in `requirements.txt`. `make deps`
installs them and imports each one, and `make loop`, `make loop-region2`, `make plots` and `make test` run it
first.
`benches/loop.py` imports matplotlib at the top, so a bench started directly with `signoff sim` also stops
before its first simulation. Note that the import check takes each line of `requirements.txt` as a module name,
which holds for numpy, matplotlib and pytest.
