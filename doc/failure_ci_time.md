# CI time: the loop and blocks benches ran out of time under CI's own load

**Failure.** The clean-clone rehearsal of `.ci/run` on the tree with 14 ns curve segments ran for 80 minutes and
gave no loop figure at any corner. The `loop` bench stopped at its 60-minute time-out at tt, slow and fast, inside
its settling run and its ten transistor cycles, which had used 27 to 30 CPU-minutes each by then. The `blocks`
bench stopped at its 30-minute time-out at tt and fast. About eleven ngspice processes shared the 8 cores for most
of the run.

**Cause.** Three costs added up, each a corner:

- the loop bench ran its own block fit beside the loop, for the model comparison, the same fit that the blocks
  bench ran (12.7 CPU-minutes at tt in that run);
- the first reference edge was trimmed in two or three short runs of each loop deck before the long run;
- the curve's three points now run 46 ns of the whole core (12.1 CPU-minutes at tt, against 2.7 with the earlier
  short segments).

A process also gets much less done a CPU-minute when the machine is full: the same fit at tt took 3.8 CPU-minutes
in the run that made the committed parameter file and 12.7 in the rehearsal.

**Fix.** The fits now run once a corner in `make params`, whose committed files carry a digest of every circuit
source; the `blocks` and `loop` benches read them and refuse a file whose sources have changed. The `blocks` bench
measures the loop filter again at each run (under a second), so a filter change still moves its rows. Each loop deck
places its first edge in two short runs, where the settling run took up to five: the crossing alone, tried first, read
about 39 ps for both the +20 ps and the +10 ps step at tt. KLU was tried for the loop decks (17% less CPU on a 9.5 ns
deck) and dropped, because a settling run then stopped on a time step too small in the PFD where Sparse ran on.
A 25 ps largest step in the settling run saved 13% of its CPU and was not taken, since its figures could not be
checked against the 12.5 ps run in the time left.

**After the fix.** The clean-clone `.ci/run` passed (SIGNOFF OPEN) in 93 minutes: the spec check took
71.5 minutes, with the loop bench at 52 to 61 wall minutes a corner, and the planted faults 20.7 minutes. The
30-minute aim is still far off. What is left is the loop itself, 83 to 98 CPU-minutes a corner, of which the settling
run takes 37 to 43 and the ten transistor cycles 33 to 40.
