# Fit: a tank run stopped on the varactor model at tt

## Failing case
The first `make params` on the PMOS-pair pump, the windowed pulser, the divider with gate-capacitor shaping loads
and the helper's V/I converter stopped in the `fit` bench at tt. The fourth tank run (band 0, `vctrl` = 0.9 V)
wrote no data: its operating point converged, but 0.31 ns into the transient ngspice gave "timestep too small"
with trouble at the bias cell's start-up node, after repeated "out of range for cosh" errors from the varactor's
behavioural source (`b.xosc.xc40.bcg`). Slow and fast ran to the end.

The same deck, taken from `build/signoff/params/spec/fit/tt/tank1.sp` and run with `ngspice -b`, fails the same way
only with the sign-off's compatibility mode (`set ngbehavior=hsa`). Without it, or with that one run alone and
without it, every run completes. A `reset` before each run did not help.

## Cause
A single large transient step with the default truncation tolerance takes the varactor's gate-to-well voltage
far out of range in a Newton iterate, and its cosh overflows. Which step that is depends on the whole circuit, so
the new blocks moved it onto this run. Any of a 2 ps step limit, `trtol=1`, gear integration or a smaller start
kick (`.ic` 0.85 / 0.75 V) got through in the single-run deck.

## Fix
The fit's tank runs take `trtol=1` (`benches/fit.py`, `deck_text` with its `options` argument). It costs about 11%
more time points on the tank runs and nothing on the benches that feed rows. All ten tank1 runs at tt complete
with it in the same mode, and `make params` was then run again with the fit at every corner.
