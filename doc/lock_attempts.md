# Attempts at the typical-corner lock row

Each attempt is one run of the `loop` bench at tt (`benches/loop.py loop` through `signoff`), on the
schematic. The figure is the lock error over cycles 31 to 40 after the +20 ps step, against the specification's
5 ps.

| Attempt | Design | Lock error | What the cycles showed |
|---|---|---|---|
| 1 | first cuts of every block | 30.7 ps | The I clock was nearly square (15 mV/ps), so the sampler saturated at about 30 ps. `fb` came up at a random phase and the helper, enabled at start, pulled `vctrl` down by 100 mV in four cycles. The sampler's pump could not bring the phase back in 40 cycles. |
| 2 | shaped `div2` output, reset synchroniser that sets at once, I_fll scaled with n | 12.6 ps | `fb` started 1.09 ns after the reference, as planned, but `en` still came up for the first five cycles and the helper pushed `vctrl` up by 90 mV. The loop recovered and was still on its slow tail at cycles 31 to 40 (sampler 9.8 to 12.6 ps, crossing timing 1.6 to 4.4 ps). Slow read 71.6 ps and fast 9.9 ps for the same reason. |
| 3 | `dzac` catch flip-flop held clear while `dzac_en` is low | 9.76 ps | `en` stayed low and no helper pulse passed. The crossing timing fell from 17.3 ps to 1.1 to 1.5 ps over cycles 31 to 40, but the sampler reading settled about 8 ps above it, at 8.4 to 9.8 ps. At lock the held I sample sits near +41 mV through the whole hold, so the pump balances an offset current of roughly 1.3 uA on `vctrl`. Its source (pump mismatch at the low lock voltage of 0.66 V, the helper pump's idle steering or the preset switch) is not found yet. Over the run `vctrl` rose from its 0.656 V start to about 0.68 V, so the tuning curve, which runs only the blocks that load the tank, put the start about 25 mV low against the whole core; the plan asks for 20 mV. Slow drifted to 57.7 ps. |
| 4 | pump halves servoed to the tail, wider pair, split vctrl PMOS switch (see the note on the vctrl balance) | 13.19 ps | The balance bench's offset at 0.7 V fell from +0.78 to +0.02 µA. The crossing timing settled at 0.12 to 1.12 ps, but the sampler read 12.2 to 13.2 ps, and `vctrl` was still rising by about 0.5 mV a cycle at cycle 40, so about 2.7 µA was still charging the filter. The start at 0.656 V is about 30 mV below the lock voltage, and the first-cut pump's +0.8 µA offset had helped that charging in attempt 3. |
| 5 | two-run `loop` bench: settling run with the clock path behavioural, fitted at the corner | 17.4 ps (settling run) | The phase went from +22.5 ps through zero at cycle 12 and rested near −17 ps (crossing timing −27 ps) over cycles 31 to 40, with `vctrl` back at its start. With `vctrl` held at the lock voltage the core puts +1.38 uA on it at zero error and the pump cancels 102 nA a picosecond, so the rest point is near −14 ps: the balance offset of finding L1. The ten transistor cycles from +17 ps crossed zero at cycle 8. Fast read 2.36 ps; slow is in `doc/loop_slow_corner.md`. |
| 6 | oscillator with one varactor section across the swing (flat Kvco), loop at GAIN's code from the committed parameter file, curve read 14 ns after each step | 6.30 ps (settling run) | The step read +23.5 ps. The sampler error crossed zero and rested on a slow tail, −6.30 to −4.82 ps over cycles 31 to 40 and still shrinking by about 0.17 ps a cycle, with the crossing timing at −18.8 to −17.1 ps and `vctrl` back at its start. No helper pulse passed and `com_q` stayed low. Slow read 21.2 ps with the phase walking away (−12.9 to −21.2 ps), where the balance offset is 0.86 uA and the loop gain 0.56 to 0.66 of nominal. Fast read 1.95 ps. |
| 7 | the tank kicked about the common mode it oscillates at, the curve committed by `make curve` (its lock point 17 mV higher at tt), the reference placed inside the run from a calibration edge, `vctrl` held until 2 ns before the loop's first edge | 5.85 ps (settling run) | The step read +20.90 ps. The sampler error crossed zero and rested on a slow tail, −5.96 ps at cycle 28 to −4.56 ps at cycle 40, shrinking by about 0.15 ps a cycle, with the crossing timing at −20.4 to −18.9 ps and `vctrl` back within 0.3 mV of its start. No helper pulse passed and `com_q` stayed low. Slow read 18.9 ps with the phase walking from +23.9 to −18.9 ps over the 40 cycles, and fast 2.33 ps. |
| 8 | GAIN aimed at n Kvco = 8 x 57 MHz/V, so the loop runs at n = 8 at tt (n = 5 before), on the same circuits and the same curve | 2.52 ps (settling run) | The step read +20.90 ps. No helper pulse passed and `com_q` stayed low. The loop gain at tt is now about 1.24 of nominal on the model with the gains measured in the core, and the slow tail of attempt 7 is gone: the row is met. The ten transistor cycles fell from +14.08 to +1.44 ps with the right sign at every corner. Slow read 19.1 ps, where the detector gives a third of tt's charge per ps and the balance offset at n = 8 is 1.16 µA. Fast read 0.90 ps. |

The typical-corner row is met by attempt 8, 2.52 ps from the settling run of the clean-clone `.ci/run` rehearsal
(behavioural clock path, schematic elsewhere), with n = 8 in place of n = 5. The corners row stays pending on slow's
19.1 ps, where the loop runs at 0.38 to 0.44 of nominal and the balance offset of finding M4 walks the phase
(`doc/loop_slow_corner.md`).
