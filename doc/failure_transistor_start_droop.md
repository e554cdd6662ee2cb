# Ten transistor cycles: `vctrl` sags while the oscillator starts

**Failing case.** In the CI rehearsal of the tree with the varactor across the differential swing, the ten transistor
cycles read `transistor_sign_ok` = 0 at tt and slow, and `model_error_pct` 270% at tt, 308% at slow and 161% at
fast. The deck
starts with `.ic` at `vctrl_start_v` (0.7294 V at tt, 0.9395 V at slow), but `transistor_cycles.csv` has `vctrl` at
0.6981 V and 0.9028 V just before the first reference edge, 31 and 37 mV low (fast: 22 mV low, where the sign
check still passed). Over the ten cycles the loop pulls it
back up by 46.7 and 47.9 mV while the sampled error grows from 18.9 to 22.2 ps at tt and from 25.3 to 35.4 ps at
slow. The settling run of the same bench, with the behavioural clock path, ends with `vctrl` at its start.

**Cause, not yet tested on its own.** At tt the sag happens in the first 3 ns, long before the first edge at
8.37 ns: `vctrl` reads 0.7294 V at 0, 0.7094 V at 1 ns and 0.6972 V at 3 ns, then creeps up to 0.6985 V at the edge.
Only the transistor clock path is missing from the settling run, so the charge most likely goes into the tank: either
the varactors across the swing, whose mean capacitance follows the amplitude as it grows from the `.ic` kick, or
wells whose starting charge `.ic` leaves out of step with `vctrl`. C2 (2.9 pF) holds `vctrl` alone over those
nanoseconds, since R isolates C1 and the loop is open until the first edge. The model, started from the sagged
`vctrl` and the bench's own curve, sees the band 1.8 MHz slow and drives the error negative, which the transistor
cycles do not do; this is the 270%.

**Fix, not made yet.** In the chip the loop closes from the preset, with the oscillator long since at full swing.
The bench should do the same: hold `vctrl` at `vctrl_start_v` through a bench switch until just before the first
edge, so that the wells charge from the source, and start the comparison after it. The rows stay pending until that
run is made.
