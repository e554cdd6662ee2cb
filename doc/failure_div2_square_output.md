# div2: square I/Q output steepened the sampler slope

## Failing case
In the closed-loop transistor run at tt (schematic), the divider's I output (v(i_p) - v(i_n)) was nearly square. It sat on a plateau of about ±0.45 V with 3.2 GHz ripple and crossed zero in about 50 ps, a slope of about 15 mV/ps at the crossing. The loop plan assumes a near-sinusoidal I/Q with 0.5 V differential peak, which has a slope of 2π · 1.6 GHz · 0.5 V, about 5 mV/ps. The sampler gain, and with it the loop gain, was therefore three times the plan's, and the sampler's linear range shrank to about ±30 ps.

The `div2` testbench with the real sampler, pump and div16 as loads shows the same thing (schematic, tt, 3.2 GHz input). The first cut gives 554 mV differential peak and 8.6 mV/ps at the falling zero crossing while the sampler tracks, so the slope is 1.55 times that of a sinusoid of the same peak. While the sampler holds, the crossing steepens to 13.8 mV/ps. In the tracking phase the edge is slower only because the follower sinks slew into the hold capacitors.

## Cause
The latches were sized for speed. Each output node carried only its load resistor (0.85 k) and an estimated 40 fF of device and wire capacitance, a time constant near 35 ps. That is short against the 156 ps half period of the input, so each latch output settles fully and the followers pass a square wave. The testbench had only checked the peak swing and the quadrature, not the shape.

## Fix
A 0.12 pF MIM capacitor (7.5 µm × 7.5 µm) is now placed at every latch output (`la_p`, `la_n`, `lb_p`, `lb_n`). This brings the latch RC to about 0.13 ns, a little above 1/(2π · 1.6 GHz) = 0.1 ns, so the outputs round off into a near-sinusoid. The extra capacitance costs swing, so we raised the replica reference from 0.57 V to 0.65 V below `vdd` (RL1 L = 55.4, RL2 L = 5.4, which keeps the clock bias at 1.08 V). We also widened the output followers from 10 µm to 25 µm, which lowers their Vgs and holds the common mode above 0.7 V despite the lower latch low level.

The `div2` testbench now loads the outputs with the real sampler, pump and div16 cells and prints the crossing slope. After the fix it reads, at tt (schematic):

| figure | first cut | fixed |
|---|---|---|
| `ad_3g2_mv` | 554 | 473 |
| `slope_mv_ps` (sampler tracking) | 8.6 | 5.0 |
| `slope_hold_mv_ps` (sampler holding) | 13.8 | 5.8 |
| `shape_ratio` | 1.55 | 1.04 |
| `cm_mv` | 701 | 715 |
| `quad_err_deg` | −2.0 | −1.9 |
| `power_mw` | 6.6 | 7.3 |
| `delay_ps` | 52 | 95 |

The first-cut column comes from the same testbench run on the first-cut netlist. The fixed divider still divides from 2.9 to 3.5 GHz (508 mV and 438 mV differential peak at the two ends). Its input capacitance at 3.2 GHz went from 39.7 fF to 40.1 fF per side, so the tank sees practically no change.
