# fll_pump: a fixed 160 µA breaks the helper rules at the ends of the tpul range

## Failing case
The helper pump gave 160 µA for every `tpul` code. The two acquisition rules hold at the nominal pulse (n = 8 quarter periods, tpul = 3), where the sampler's largest pump current I_sspd,max is 25.6 µA and the sampler can hold a point within I_sspd,max · T_ref / I_fll = 1.6 ns of the PFD's zero. At the ends of the range they fail. These figures are calculated from the loop design's nominal values, with I_sspd,max taken in proportion to n.

| n (tpul) | I_sspd,max | Hold distance at 160 µA | t_DZ margin (20% needed) | Helper at 312 ps | Quarter of I_sspd,max |
|---|---|---|---|---|---|
| 5 (0) | 16.0 µA | 1.0 ns | 150% | 5.0 µA | 4.0 µA |
| 8 (3) | 25.6 µA | 1.6 ns | 56% | 5.0 µA | 6.4 µA |
| 12 (7) | 38.4 µA | 2.4 ns | 4% | 5.0 µA | 9.6 µA |

At n = 12 the 2.5 ns dead zone is only 4% wider than the hold distance. A point the sampler holds can then lie within 0.1 ns of the gate edge, where the spread of t_DZ lets helper pulses pass after lock. At n = 5 the helper's average current at a half-cycle error (5.0 µA) is above a quarter of I_sspd,max (4.0 µA), so the helper is too strong near lock.

## Cause
I_sspd,max = g_m · A_d · t_pul / T_ref grows with the pulse width, while I_fll stayed fixed. Both rules depend on the ratio I_sspd,max / I_fll, and that ratio moved by a factor of 2.4 over the `tpul` range.

## Fix
The pump current now follows the pulse width, I_fll = 20 µA · (5 + tpul). The source, the sink and the dump follower's tail each have 5 always-on 20 µA units and groups of 1, 2 and 4 units. A group is enabled by its `tpul` bit, which connects the group's gates to the mirror bias, or else pulls them to the rail. The ratio then stays at its nominal value, with a 1.6 ns hold distance and 56% of dead-zone margin at every code, and the helper at 312 ps is 78% of a quarter of I_sspd,max. We widened the steering switches (PMOS W = 12, NMOS W = 3), the follower pair (W = 12) and its mirror (W = 24) by 1.5 for the 240 µA maximum. The dump capacitor grew to 2.3 pF for the same reason.

In the `fll_pump` testbench at tt (schematic) the up current at `vctrl` = 0.9 V is 98.6, 157.3 and 235.2 µA at tpul = 0, 3 and 7, within 0.5% of 20 µA a unit. At tpul = 7 the up and down currents stay within 2.7% over 0.5 V to 1.3 V, and the dump node drops 166 mV during a 3 ns up pulse. At slow and fast (schematic) the same testbench gives range deviations of 3.0% and 3.1%.
