# Operating point of the whole core

The first tuning-curve run of the whole core printed `Error: ... out of range for cosh` from the oscillator's
varactors (`xosc.xc43`) and from the PFD's ramp varactors (`xpfd.xc7`) while ngspice searched for the operating
point. The direct Newton solve of the core does not converge, because of the many flip-flops and latches, so ngspice
falls back to gmin stepping. On the way the cap_var_lvt model evaluates a cosh of a node voltage that has run off
to 1e6 V, and reports an error, although that step is rejected and stepping then completes.

For the oscillator we added a `.nodeset` on the four varactor gate nodes in `osc.sch`, at their bias (1.2 V and
0.9 V), which removed the message. The PFD already carries a `.nodeset` of 0 V on its ramps, and it is not enough in
the larger decks. The `helper` bench therefore starts from `.ic` levels with `uic`, which is safe there because
every flip-flop is reset before `fll_on` rises. The loop decks in `model/characterise.py` drop a cosh overflow only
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
