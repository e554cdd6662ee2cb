# fll_pump: source out of saturation at 1.3 V and a starved dump buffer

## Failing case
The first cut used PMOS source units of W = 12, L = 1, PMOS steering switches of W = 4, and a dump follower with a 100 µA tail, a W = 4, L = 0.5 PMOS mirror and 0.8 pF on the dump node. In the `fll_pump` testbench at slow (schematic) the up current fell from 155 µA at `vctrl` = 0.9 V to 140 µA at 1.3 V, the up/down mismatch reached 10.9% and up and dn together left 16 µA. The testbench also stopped its pulsed run with "timestep too small". A copy of the deck that probed the dump node showed it resting 20 mV to 80 mV below `vctrl`, with the follower's mirror node at 0.36 V to 0.44 V, and dropping 0.34 V during each 3 ns up pulse.

## Cause
At slow the supply is 1.71 V, so at `vctrl` = 1.3 V the source and its switch share 0.41 V. The W = 12 units needed about 0.3 V of saturation voltage and the switch dropped most of the rest. In the follower, the mirror PMOS needed well over 1 V of gate drive to carry half the tail, which pushed the LVT pair towards triode. While up is on, the idle sink draws 160 µA from the dump node, and a 100 µA tail could not supply it.

## Fix
The source units are W = 24 (8 units, 160 µA) and the PMOS switches W = 8, which leaves the source saturated at 1.3 V. The follower has a 160 µA tail (8 NMOS units), a W = 8 LVT pair and W = 16 mirror devices, and the dump node has 1.6 pF. The testbench's pulsed run now uses a 10 ps step, and it completes at every corner. In the `fll_pump` testbench at slow (schematic) the currents stay within 3.1% over 0.5 V to 1.3 V, the mismatch is 4.1%, up and dn together leave 6.4 µA, and the dump node rests 31 mV below `vctrl` and drops 0.16 V during a pulse.
