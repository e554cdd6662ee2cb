# Failure: the whole core's operating point at fast with the arming flip-flop

## Failing case
With the helper's arming flip-flop in the PFD (`doc/failure_helper_close_handover.md`), the CLOSE deck of the whole
core at fast (band 10, `vctrl` held at 1.008 V, the tank kicked by 0.1 V) found no operating point. Dynamic and true
gmin stepping, source stepping and ngspice's transient operating point all stopped on the kit varactor's model
overflowing its `cosh` (`xcore.xclock.xosc.xc41`), and the run aborted at its first time point on both starts that
`run_ngspice` had. Cut to 50 ps, the same deck with the PFD before the flip-flop found its operating point by source
stepping, and so did the ten-cycle deck's wiring of the enables. With the flip-flop both failed. Its few nodes move
the Newton iterates off the path that happened to converge, so the failure is one of the start, not of the circuit.

The `gain` deck at fast (the loop gains in the core, in both the `blocks` and the `loop` bench) did start, but only
by ngspice's transient operating point, which drops the deck's `.ic`, so the tank started at rest. Its run then
reported "Too many iterations without convergence" at its first stop, and the waveform that it wrote held no
reference edge, so both benches ended at fast.

## Fix
A start that reaches ngspice's transient operating point now counts as failed, as one that stops at its first time
point does, for the whole-core decks (those with the transient options). Where the second start, with gmin stepping
left out, fails in either way too, `run_ngspice` powers the deck's circuit up from zero for 4 ns (`tran 10p 4n uic`, with its
`.ic` and `.tran` left out) and gives the node voltages that it reaches (`wrnodev`) back as `.nodeset`, leaving out
device-internal nodes and the nodes that the deck's own `.ic` sets. The ordinary operating point then converged by
true gmin stepping on the cut CLOSE deck at fast and kept the tank's kick (0.7365 and 0.6365 V), where ngspice's
transient operating point had dropped it on the earlier circuit. The power-up took about 1.5 CPU-minutes. A deck
whose first or second start converges runs exactly as before, so the figures at tt and slow keep their start.
`tests/test_loop.py` covers the third start, a transient operating point taken as a failed start on a whole-core
deck only, the power-up deck, the node file's reading (garbled, non-finite and
missing files fail) and a power-up that writes no node file.
