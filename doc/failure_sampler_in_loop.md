# The extracted sampler in the loop

The sampler is drawn in Magic (`layout/sampler.tcl`, `doc/layout_sampler.md`). Its drawing matches the schematic
without the two estimated 10 fF wire loads on `track` and `dummy`, and on its extracted netlist the clock delay from
`ref` to the switches' gate is 42.0, 50.5 and 26.5 ps at tt, slow and fast, against the row's 60 ps.

With the extracted sampler in every bench and both loop runs, and every other block schematic, the clean-clone
rehearsal of that tree (`.ci/run` of commit 559c7ad) ended SIGNOFF FAIL on two rows that the schematic meets:

| Row | tt | slow | fast | Limit |
|---|---|---|---|---|
| correction of the right sign, ten transistor cycles | 1 | 1 | 0 | 1 |
| model against the transistor cycles | 7.2% | 3.6% | 30.2% | at most 20% |
| lock error, settling run | 3.92 ps | 2.82 ps | 5.91 ps | at most 5 ps (pending at fast) |
| balance_offset | 0.100 uA | 0.190 uA | 0.238 uA | at most 0.2 uA (pending at fast) |

Every other row held: bandwidth 4.29 to 4.88, 4.69 to 5.61 and 3.72 to 5.06 MHz, phase margin 54.6, 52.2 and 52.1
degrees, lock time 1.58, 1.88 and 1.32 us, supply jitter 3.75, 9.22 and 1.94 ps, spur -89.7, -81.4 and -90.8 dBc, and
the planted faults passed, 3 of 3. At fast the ten transistor cycles' oscillator drifted by -3.02 MHz/us, against
-1.58 and -1.17 at tt and slow, and the model without that drift reads 130%, so the fast deck's start-up drift, which
the last landing already named as what failed its n = 7 run, again decides the sign and the model rows there.

## Fix

The fast corner's transistor deck must start closer to its locked state, so that its drift does not hide the
correction, before the sampler's extracted netlist can enter the loop. Until then the loop runs the sampler's
schematic with its estimated wire loads, and the sampler's own configuration, which needs that schematic without
them, is not in this tree.

The figures are from the rehearsal's `blocks`, `loop` and `balance` benches, extracted sampler, other blocks schematic.
