# Attempts at a flat oscillator Kvco

The goal is a local Kvco within about 0.75 to 1.35 of the 0.6 to 1.2 V chord over `vctrl` 0.55 to 1.25 V, in the preset band at every corner, with the `osc` rows (range_low, range_high, band_overlap, temperature_drift) still met. Every figure here is from the schematic. "Bench" means `signoff sim signoff/hydrel.toml osc --corner C`. "One-off" means a deck of our own with the same circuit, bias cell and loads as that bench, run at one band and seven `vctrl` points (0.5, 0.6, 0.7, 0.9, 1.1, 1.2 and 1.3 V). It gave the bench's figures exactly in the one case run both ways (slow, band 2, starting point). Segment slopes are in MHz/V, with the ratio to the chord in parentheses.

## Starting point
Two sections, 102 fingers a side with gates at `vvar` and 9 fingers at 0.75 `vvar` from a divider, wells on `vctrl`, C3 at 18.4 µm.

| Corner | Run | Band | 0.5-0.7 V | 0.7-0.9 V | 0.9-1.1 V | 1.1-1.3 V |
|---|---|---|---|---|---|---|
| tt | one-off | 6 | 47 (0.74) | 67 (1.07) | 65 (1.04) | 52 (0.83) |
| slow | bench | 2 | 63 (1.22) | 62 (1.19) | 48 (0.93) | 29 (0.55) |
| fast | one-off | 11 | 21 (0.37) | 55 (0.95) | 70 (1.22) | 66 (1.14) |

The bench rows at tt were range_low 2.943 GHz, range_high 3.428 GHz, band_overlap 14.0 MHz and drift_margin 392 mV. At slow they were 2.810, 3.296, 5.1 and 298. The fast rows (3.079, 3.557, 15.5 and 234) are from the temperature-drift note and were not run again.

## Attempt 1: more weight in the lower section (one-off, tt only, not kept)
The lower section was grown and the upper one shrunk, with the coupling capacitors scaled by finger count.

| Split (upper, lower) | 0.5-0.7 V | 0.7-0.9 V | 0.9-1.1 V | 1.1-1.3 V |
|---|---|---|---|---|
| 80, 30 | 50 (0.85) | 65 (1.09) | 60 (1.01) | 45 (0.76) |
| 72, 40 | 53 (0.90) | 65 (1.10) | 58 (0.99) | 43 (0.73) |

This only moved the shortfall from the bottom to the top. With `vvar` about 60 mV higher at fast and 75 mV lower at slow than at tt, neither split could hold at the other corners either.

## Attempt 2: a third section above `vvar` (one-off, tt only, not kept)
Gates at 1.3 V held by an ideal source (a probe, not a circuit) gave the shape of one section's Kvco, a bump 0.9 V wide at half height. Sums of shifted copies of that bump showed that flat segments need a third section with its gates near `vvar` + 0.4 V. A run with the third section at `vvar` + 0.3 V (35 fingers, with 50 at `vvar` and 25 at 0.75 `vvar`) gave 34 (0.66), 51 (0.97), 59 (1.12) and 52 (0.99) at tt in band 6. The gate voltage needed is about 1.7 V, which only a tap off `vdd` could give, and that would push the frequency with the supply. We dropped it.

## Attempt 3: one section across the differential swing
Each varactor's gate is coupled to one side of the tank and fed from `vvar`, and its well is coupled to the other side and fed from `vctrl` (res_high_po, L = 2 µm). The finger sees twice the swing, so one bump covers the range. There are 46 fingers a side, the couplings are 0.8 pF on each terminal, the divider is gone and C3 is 17.45 µm. In a one-off with L = 1 µm well feeds and C3 at 17.2 µm (tt, band 6), 50 fingers gave 60 (0.91), 65 (0.99), 68 (1.03) and 66 (1.01). We took 46 to keep the span of the starting point.

| Corner | Band | 0.5-0.7 V | 0.7-0.9 V | 0.9-1.1 V | 1.1-1.3 V | Chord |
|---|---|---|---|---|---|---|
| tt | 6 | 55 (0.92) | 60 (1.00) | 62 (1.04) | 61 (1.01) | 60.0 |
| slow | 3 | 56 (0.99) | 58 (1.03) | 57 (1.01) | 53 (0.94) | 56.9 |
| fast | 10 | 53 (0.87) | 59 (0.98) | 63 (1.05) | 64 (1.06) | 60.4 |

A fourth-order fit through the five bench points, as the model evaluates the band, keeps the slope within 0.86 to 1.03 of its chord at tt, 0.88 to 1.02 at slow and 0.80 to 1.06 at fast over 0.5 to 1.3 V.

| Corner | range_low | range_high | band_overlap | drift_margin | vvar | power | 3.2 GHz point |
|---|---|---|---|---|---|---|---|
| tt | 2.950 GHz | 3.443 GHz | 15.7 MHz | 223 mV | 1.321 V | 10.4 mW | band 6, 0.72 V |
| slow | 2.828 GHz | 3.333 GHz | 9.5 MHz | 306 mV | 1.243 V | 8.7 mW | band 3, 0.93 V |
| fast | 3.069 GHz | 3.551 GHz | 19.8 MHz | 221 mV | 1.383 V | 12.8 mW | band 10, 0.72 V |

Every row is met at every corner. The 3.2 GHz points sit 0.18 V below mid-range at tt and fast, which is why the drift margin fell there.

The `blocks` bench at tt on this version (`signoff sim signoff/hydrel.toml blocks --corner tt`, model on parameters fitted from the schematic) gave the preset band 6 at 56, 61, 62 and 60 MHz/V over the four segments, and the figures below. GAIN still picks its lowest code (n = 5), because the chord is 56 MHz/V against the 40 MHz/V of the plan.

| Figure | Before | Attempt 3 |
|---|---|---|
| bandwidth_mhz (worst over 0.5 to 1.3 V) | 1.78 | 3.66 |
| phase_margin_deg | 54.3 | 60.0 |
| gain_ratio_min | 0.40 | 0.88 |
| gain_ratio_max | 1.12 | 1.03 |
| lock_vctrl | 0.97 V | 0.66 V |

The "before" column is a blocks run at tt on the starting oscillator whose netlist still had the previous bias cell, so its band table differs from the one above. An earlier run of that bench read 1.70 MHz, 53.5 degrees and gain ratios of 0.38 to 1.40 with band 7 as the preset band.

## Attempt 4: C3 at 17.52 µm
The same circuit with C3 grown by 0.07 µm, to move the 3.2 GHz points of tt and fast toward mid-range. The Kvco ratios did not change by more than 0.01 at any corner.

| Corner | range_low | range_high | band_overlap | drift_margin | 3.2 GHz point |
|---|---|---|---|---|---|
| tt | 2.945 GHz | 3.434 GHz | 15.6 MHz | 334 mV | band 6, 0.83 V |
| slow | 2.823 GHz | 3.325 GHz | 9.5 MHz | 173 mV | band 3, 1.06 V |
| fast | 3.064 GHz | 3.542 GHz | 19.7 MHz | 315 mV | band 10, 0.82 V |

Slow then lost more margin than tt and fast gained, so the next step goes halfway back.

## Attempt 5: C3 at 17.485 µm (kept)

| Corner | Band | 0.5-0.7 V | 0.7-0.9 V | 0.9-1.1 V | 1.1-1.3 V | Chord |
|---|---|---|---|---|---|---|
| tt | 6 | 55 (0.92) | 60 (1.00) | 62 (1.04) | 60 (1.01) | 59.8 |
| slow | 3 | 56 (0.99) | 59 (1.03) | 57 (1.01) | 53 (0.93) | 56.8 |
| fast | 10 | 53 (0.87) | 59 (0.98) | 63 (1.05) | 64 (1.06) | 60.2 |

| Corner | range_low | range_high | band_overlap | drift_margin | vvar | power | 3.2 GHz point |
|---|---|---|---|---|---|---|---|
| tt | 2.948 GHz | 3.439 GHz | 15.6 MHz | 280 mV | 1.321 V | 10.4 mW | band 6, 0.77 V |
| slow | 2.826 GHz | 3.329 GHz | 9.5 MHz | 240 mV | 1.243 V | 8.7 mW | band 3, 1.00 V |
| fast | 3.067 GHz | 3.546 GHz | 19.7 MHz | 267 mV | 1.383 V | 12.8 mW | band 10, 0.77 V |

The `blocks` bench on this version (model on parameters fitted from the schematic) gave these figures.

| Corner | bandwidth_mhz | phase_margin_deg | gain_ratio_min | gain_ratio_max | GAIN code | Lock |
|---|---|---|---|---|---|---|
| tt | 3.66 (met) | 60.0 (met) | 0.88 | 1.03 | 0 (n = 5) | band 6, 0.72 V |
| slow | 2.50 (missed) | 60.4 (met) | 0.51 | 0.61 | 1 (n = 6) | band 3, 0.93 V |
| fast | 5.24 (met) | 59.3 (met) | 1.18 | 1.49 | 0 (n = 5) | band 10, 0.73 V |

At slow the loop gain no longer varies much over `vctrl` (0.51 to 0.61), but all of it is low. GAIN sets the code from the measured Kvco alone (56 MHz/V there), while the divider swing at the sampler is 0.33 V and the pump transconductance 0.34 mS, against 0.5 V and 0.4 mS in the plan. That part of the gain spread is outside the oscillator and stays open. At fast the gain is high for the opposite reason, with GAIN at its lowest code. In the same fast run the lock-time sweep left 51 of 1,024 runs unlocked (lock_time_us infinite) and helper_release_margin was -0.22. We did not look into that run further.

