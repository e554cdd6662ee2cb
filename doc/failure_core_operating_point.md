# Operating point of the whole core

The first tuning-curve run of the whole core printed `Error: ... out of range for cosh` from the oscillator's
varactors (`xosc.xc43`) and from the PFD's ramp varactors (`xpfd.xc7`) while ngspice searched for the operating
point. The direct Newton solve of the core does not converge, because of the many flip-flops and latches, so ngspice
falls back to gmin stepping. On the way the cap_var_lvt model evaluates a cosh of a node voltage that has run off
to 1e6 V, and reports an error, although that step is rejected and stepping then completes.

For the oscillator we added a `.nodeset` on the four varactor gate nodes in `osc.sch`, at their bias (1.2 V and
0.9 V), which removed the message. The PFD already carries a `.nodeset` of 0 V on its ramps, and it is not enough in
the larger decks. The `helper` bench therefore starts from `.ic` levels with `uic`, which is safe there because
every flip-flop is reset before `fll_on` rises. The loop decks in `benches/deck.py` drop a cosh overflow only
where it lies between the start of an operating-point search and its "Initial Transient Solution", and fail on any
other error.

Trying `.option klu` on the whole core gave an operating point with `ref` at 0.88 V while its driver's input was at
0 V and 0.5 A drawn from the supply, so the loop decks stay on ngspice's default solver.

At the fast corner the operating point of the whole loop deck did not converge at all: gmin stepping, true gmin
stepping and source stepping each failed, and the transient operating point stopped with "timestep too small" in
the reference driver. Raising `gmin` from its default 1e-12 S to 1e-11 S made the operating point converge at tt,
slow and fast, so the loop decks set `.option gmin=1e-11`. Other attempts (`itl1=500 gminsteps=20`, an `rshunt` of
1e10 or 1e12 ohm, and `.nodeset` of every node from a converged run) converged at one corner and failed at another.

## Block benches with the bias cell
The `osc` and `buffer` benches carry the bias cell, the oscillator and the divider. Their direct solve fails too, and both gmin stepping and source stepping sent the varactor gates to about 1e3 V on the way in some mismatch samples and at some temperatures, which printed the same cosh overflow and voided the run. An ideal `vvar` removed it, so the path runs through the bias cell's output. Those decks therefore take every operating point from a transient (`optran 0 0 0 100n 10u 0` after each `reset`). It gave the same `vvar` as the stepping methods to five digits and no error in the 60 buffer runs and the three `osc` runs.

## The start at the first time point on the repaired circuits
With the PMOS-pair pump, the windowed pulser, the divider's gate-capacitor loads and the helper's V/I converter in
the core, the start of a whole-core deck failed at the first time point ("Timestep too small; initial timepoint",
trouble at `ref` or cause unrecorded), after the operating point had fallen through to ngspice's transient operating
point.

- The `curve` bench at fast, band 10, failed on its second deck with ngspice's whole chain (gmin stepping, source
  stepping, transient operating point), where the first deck of the same band had run.
- Leaving gmin stepping out (`gminsteps=0`) started that deck, but the `gain` bench at tt and at slow then failed
  the same way. The gain bench's control block went on after the aborted run, so its `resume` started the transient
  again with one stop used up, and every edge was placed one stop late: the sixth placement found no I crossing
  (`fall_b5`), or at slow the fourth.
- At slow the gain deck failed with both option sets, and a direct `optran 0 0 0 100n 10u 0` failed at every
  corner in 5 s. An `op` before the run got through at slow only after its own transient operating point had failed,
  in 17 CPU-minutes for the first nanosecond.

Cause: the windowed pulser's counting stages precharge only while `ref` is high. Every deck held `ref` low until
its first edge, so at the operating point those stages' dynamic nodes had no DC path. With `ref` held high instead,
1 ns of the gain deck started by dynamic gmin stepping at slow in 66 s, by true gmin stepping at tt in 59 s, and
through the transient operating point at fast in 148 s, where it had taken as long with `ref` low.

Fix: the reference of every whole-core deck is high at the operating point and falls at 1 ns, long before its first
rising edge at 3.9 ns or later; a second source in series makes that start, so the decks still alter the pulse's
own edges (`reference_source` in `benches/deck.py`, with a test that simulates the two sources). The decks keep
ngspice's whole chain, and `run_ngspice` watches the log as a second guard: a deck whose start fails at the first
time point is stopped at once and run again with gmin stepping left out, its first log kept as `NAME.first.log`, and
a second failure fails the bench (tests script both logs). The curve's centres (`LOCK_GUESS`) now sit at the lock
points read on these circuits, so each corner's curve takes one deck again: a second deck had taken the curve bench
from about 15 to about 30 CPU-minutes a corner.

## A stop passed in the gain bench at fast
With the start repaired, the gain bench at fast ran its first four placements and then went past the stops at 45.8
and 55.8 ns to the one that stops the reference at 64 ns, so the fifth edge was never placed and the sixth found no
I crossing in its window. The stops before had each followed an alter of the reference in the same way, and tt and
slow ran through. Fix: the gain and loop decks carry a source whose PWL corners fall on every stop time
(`stop_marks`), so the transient lands on each stop whatever the breakpoint table holds after an alter.
