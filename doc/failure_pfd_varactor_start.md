# pfd: varactor model error while finding the operating point

## Failing case
With the varactor timers in place, every run of the `pfd` testbench (schematic) printed "Error: ... out of range for cosh" in one of the timer varactors while ngspice searched the operating point, at tt and at slow. Such an error voids a run. Skipping the first Newton step (`noopiter`) cleared tt and fast but not slow, and forcing source stepping cleared slow until the real pump was added as the load, when it came back at tt.

## Cause
The varactor model's charge contains log(cosh((V - vt)/0.125)), which overflows once the voltage across it passes about 90 V. On the way to the operating point the solver tries such voltages on the ramp nodes, which are driven only by MOS switches and read by gates, so they have almost no conductance in the first iterations. The result depended on the corner and on the load, so no global solver option fixed it for good.

## Fix
The schematic carries a `.nodeset` of 0 V on the four ramp nodes. It is a starting guess only and does not change the solution, which has every ramp at 0 V with the PFD idle. With it the operating point is clean at tt, slow and fast in the `pfd` testbench, and in any deck that instantiates the cell, because the line sits inside the subcircuit.
