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
