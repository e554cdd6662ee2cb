# Attempts at the typical-corner lock row

Each attempt is one run of the `loop` bench at tt (`model/characterise.py loop` through `signoff`), on the
schematic. The figure is the lock error over cycles 31 to 40 after the +20 ps step, against the specification's
5 ps.

| Attempt | Design | Lock error | What the cycles showed |
|---|---|---|---|
| 1 | first cuts of every block | 30.7 ps | The I clock was nearly square (15 mV/ps), so the sampler saturated at about 30 ps. `fb` came up at a random phase and the helper, enabled at start, pulled `vctrl` down by 100 mV in four cycles. The sampler's pump could not bring the phase back in 40 cycles. |
| 2 | shaped `div2` output, reset synchroniser that sets at once, I_fll scaled with n | 12.6 ps | `fb` started 1.09 ns after the reference, as planned, but `en` still came up for the first five cycles and the helper pushed `vctrl` up by 90 mV. The loop recovered and was still on its slow tail at cycles 31 to 40 (sampler 9.8 to 12.6 ps, crossing timing 1.6 to 4.4 ps). Slow read 71.6 ps and fast 9.9 ps for the same reason. |
| 3 | `dzac` catch flip-flop held clear while `dzac_en` is low | ATTEMPT3 | ATTEMPT3NOTE |
