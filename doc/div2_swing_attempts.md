# Attempts at a regulated divider slope

The loop gain needs the held I sample per picosecond of timing error (the held slope) within about ±5% over tt, slow and fast, and the divider's output common mode within ±30 mV of 0.566, 0.715 and 0.857 V, since the pump is being redesigned around those values. Every figure here is from the schematic. "Bench" means `signoff sim signoff/hydrel.toml div2 --corner C --out build/signoff/NAME` (3.2 GHz figures unless marked). "Slope bench" means the `div2_slope` testbench, which drives the sampler from the divider, the tank stand-in and the sampler bench's loads, steps the reference 10 ps a cycle from the falling I crossing to 100 ps after it, and fits the held sample within 35 ps of its zero. "One-off" means a deck of our own with the `div2` testbench's circuit and loads at 3.2 GHz, run for 30 ns and read over the last 6 ns.

## Starting point
The committed divider: replica bias setting the tail current from `vdd - vref` = 0.359 `vdd`, 0.12 pF shaping capacitor on every latch output.

| Figure | slow | tt | fast |
|---|---|---|---|
| held slope, slope bench (mV/ps) | 2.93 | 4.22 | 5.83 |
| held zero after the input crossing (ps) | 83 | 68 | 55 |
| `ad_2g9_mv` / `ad_3g2_mv` / `ad_3g5_mv` | 429 / 360 / 277 | 508 / 474 / 438 | 565 / 547 / 529 |
| `slope_mv_ps` (tracking) / `slope_hold_mv_ps` | 3.32 / 3.92 | 4.78 / 5.76 | 6.28 / 7.99 |
| `shape_ratio` | 0.92 | 1.00 | 1.14 |
| `cm_mv` | 566 | 716 | 857 |
| `quad_err_deg` | -2.04 | -2.66 | -2.84 |
| `power_mw` | 6.57 | 7.26 | 8.46 |
| `delay_ps` | 122.5 | 96.9 | 76.2 |
| divides 2.9 and 3.5 GHz | yes | yes | yes |

Bench runs: `div2_base_slow`, `div2_base_tt`, `div2_base_fast`. The slope bench ran the committed `benches/div2_slope.sp` on this schematic. The held slope goes 0.69, 1 and 1.38 of tt, which is close to the 0.59, 1 and 1.29 of `sampler_slope` in the parameter files.

## Where the swing goes
One-off runs on the circuits of attempts 1 to 3 below, whose DC path (replica, tails and loads) is the committed one, give the following. The DC swing is the mean drop across the two loads of latch A, which equals the tail current times the load. The replica drop is `vdd - rep`, which equals eight times the replica current times the load.

| Figure | slow | tt | fast |
|---|---|---|---|
| latch DC swing (V) | 0.793 | 0.700 | 0.707 |
| replica drop (V) | 0.610 | 0.640 | 0.672 |
| latch tail over eight replicas | 1.30 | 1.09 | 1.05 |
| replica tail drain `rt1` (V) | 0.145 | 0.216 | 0.292 |
| latch tail drain `tA`, mean (V) | 0.229 | 0.384 | 0.490 |
| output over latch peak | 0.84 | 0.85 | 0.84 |

The replica's tail is in triode at slow, so the latch tails there carry 30% more than the replica asks for. The followers lose the same share of the swing at every corner. The rest of the spread is the shaping R·C (res_high_po and MIM both high at slow and both low at fast), and the ladder that makes `vdd - vref` scales with the supply. The failure note (div2: the replica bias held the DC swing, not the slope the sampler sees) gives the reasoning.

## Attempt 1: switched shaping load, target from a tail-scaled current (one-off, not kept)
The shaping capacitor was split into 60 fF fixed and 134 fF switched to ground by an NMOS on `vsw`. Four followers on `la_p`, `la_n`, `lb_p` and `lb_n` drive one source node, which then drops across an 8.9 kOhm resistor carrying a quarter-unit tail copy (0.23 V at tt), and an amplifier compares the result with a follower on the latch common mode.

| Figure | slow | tt |
|---|---|---|
| `vsw` at 25 ns (V) | 0.030 | 0.458, still rising 0.02 V/ns |
| output peak (mV) | 551 | 552 |

The loop was far too slow for a 30 ns testbench, and slow ran out of range with the switches off. The target current also follows the latch tails, and so carries the 30% replica error.

## Attempt 2: target from the replica load (one-off, not kept)
The target became the difference of two followers on replica taps `rr1` and `rr4` (3/8 of the regulated swing), compared with the detector difference in a two-pair amplifier. The detector and its reference each became four 4 µm followers on 80 µA, and the switches LVT.

| Figure | slow | fast |
|---|---|---|
| `vsw` (V) | 0.19, switches off | 0.477, still rising at 25 ns |
| detector reading against target (mV) | 174 against 202 | 221 against 223 |
| output peak (mV) | 546 | 573 |

For the same output swing the detector reads 17% less at slow than at fast. The followers must follow the 6.4 GHz ripple of the highest phase, and they do that worse when slow and hot.

## Attempt 3: faster amplitude loop (one-off, not kept)
Amplifier tails at 40 µA, `vsw` capacitor down to about 10 fF and ripple filters at 0.4 ns. At fast `vsw` settled to 0.52 V within 15 to 20 ns (0.437, 0.499, 0.514 and 0.519 V at 5, 10, 15 and 20 ns) with the output at 572 mV. At tt the switches stayed off (`vsw` 0.28 V, reading 192 against 213 mV, output 554 mV).

## Attempt 4: target at 2/8 of the swing (bench, not kept)
Attempt 3 with the lower tap moved to `rr3`. Bench runs `div2_a4_slow` and `div2_a4_fast`, with the bench reading from 26 output periods on.

| Figure | slow | fast |
|---|---|---|
| `vsw_mv` | 271 | 736 |
| `ad_2g9_mv` / `ad_3g2_mv` / `ad_3g5_mv` | 573 / 546 / 515 | 466 / 460 / 458 |
| `slope_mv_ps` / `slope_hold_mv_ps` | 5.37 / 7.04 | 6.96 / 9.98 |
| `shape_ratio` | 0.98 | 1.51 |
| `cm_mv` | 564 | 859 |
| `quad_err_deg` | +3.13 | -2.16 |
| `power_mw` | 7.02 | 8.96 |
| `delay_ps` | 100.5 | 57.3 |

The common mode held, and slow reached a slope it could not reach before. The amplitude loop did pull the fast swing down to 460 mV, but with the switch only partly on the switched capacitor adds loss at the fundamental and leaves the edges sharp. The output at fast became close to square (shape 1.51) and the held slope there rose, so the hold slope went from 0.49 of fast to 0.71 of fast, still far outside ±5%. We went back to the committed divider.

## Attempt 5: switched load held fully on (probe, not kept)
To see what a trim without loss could do, the attempt 4 netlist was run with the four switch gates tied to `vdd`, so each latch output carries the whole 194 fF of MIM. This is a probe of the trim range, not a circuit. It ran the `div2` testbench deck of attempt 4 on that netlist.

| Figure | fast, switches on | fast, committed | slow, switches off (attempt 4) |
|---|---|---|---|
| `ad_3g2_mv` | 407 | 547 | 546 |
| `slope_hold_mv_ps` | 4.51 | 7.99 | 7.04 |
| `shape_ratio` | 1.02 | 1.14 | 0.98 |
| `quad_err_deg` | +3.09 | -2.84 | +3.13 |
| `power_mw` | 8.96 | 8.46 | 7.02 |

With the switch hard on the fast edges slow down as they should, and the held-phase slope at fast comes down from 8.0 to 4.5 mV/ps, below the 7.0 of slow with the switches off. A bank of a few binary-weighted MIM capacitors, each switched fully on or off, covers the spread.

The same probe at tt (the tt header on the same deck) gave 222 mV at 3.2 GHz, 116 mV at 3.5 GHz, 2.21 mV/ps while the sampler holds, shape 0.93, +4.13 degrees and 7.67 mW, so the whole 194 fF is far too much at tt and the bank needs finer steps near its middle.

## What was left after the first round
Holding an amplitude is not the same as holding a slope once the trim element adds loss. The next candidates are a lossless trim (a binary bank of MIM capacitors switched hard from a comparator on the same detector), or a tail current proportional to C·f from a switched-capacitor replica clocked by the divider itself, since the slope at the crossing goes as the tail current over the node capacitance. Moving the replica's clock-device gate up by about 0.12 V (a tap in the top ladder resistor) would remove the 30% replica error at slow, but it also raises the slow common mode by about 80 mV, so it has to wait for the pump's new input range.

## Second round: tail current from a fixed replica current, MOS shaping loads
The first round tried to hold an amplitude. In this round we go after the crossing slope itself, which is close to the differential tail current over the node capacitance. Two things had to change. The shaping capacitor must not follow the load resistor over the corners, and the tail current must rise at slow, where the latch is slowest for a given current, without pulling the common mode below today's.

"Short deck" below means a deck of our own with the `div2` testbench's circuit and loads at 3.2 GHz only, run for 24 output periods (15 ns) with the swing, common mode and power read from 14 periods on and the crossing slope while the sampler holds read as the bench's `slope_hold_mv_ps`. It was run with `ngspice -b` on the `cells.spice` of a `div2` bench run with the div2 subcircuit edited, under the corner header that `signoff sim` writes. Its figures track the bench's within about 2%. Figures are slow / tt / fast unless marked, all from the schematic.

### Attempt 1: gate-oxide shaping load (short deck, not kept alone)
Each 0.12 pF MIM shaping capacitor became an NMOS gate capacitor (nfet_01v8, W = 4, L = 3.6, gate on the latch output, source, drain and body on `vss`). The gate sits at the latch level, well above threshold, so it is a plain oxide capacitor. Thicker oxide at ss lowers it by about 3.6% where the MIM rises by 11.5%, so R·C moves by about +10% / -10% instead of +27% / -24%.

| Figure | slow | tt | fast |
|---|---|---|---|
| crossing slope while the sampler holds (mV/ps) | 5.03 | 5.87 | 7.12 |
| common mode (mV) | 565 | 716 | 857 |

The spread fell from 0.67 / 1 / 1.38 to 0.86 / 1 / 1.21, with the committed replica bias and common mode.

### Attempt 2: wider clock and data pairs (short deck, not kept alone)
Attempt 1 with the clock pairs at W = 20 (from 12) and the data pairs at W = 12 (from 8) gave 5.74 / 6.02 / 7.17 mV/ps, so slow came within 5% of tt. The larger pairs leave the latch tails more drain voltage, and with the replica tail still in triode at slow the latch tails there took more current, so the slow common mode fell to 536 mV. Fast stayed 19% high.

### Attempt 3: fixed tail current (short-deck probes, not kept)
To see how the slope goes with the corner for a given current, the OTA was cut off and `vtail` was taken from an NMOS diode (the tail unit) fed by an ideal 100 µA. This is a probe, not a circuit.

| Variant | slow | tt | fast |
|---|---|---|---|
| attempt 2 devices, fixed 100 µA | 3.84 | 4.73 | 5.23 |
| committed pairs (12 / 8), fixed 100 µA | 3.26 | | 5.05 |
| pairs 30 / 24, fixed 100 µA | 3.86 | | 4.83 |
| attempt 2 devices, clock bias raised to 0.70 vdd | 3.85 | | 4.80 |
| attempt 2 devices, half the gate capacitor, fixed 60 µA | 4.05 | 4.97 | 5.14 |

At a fixed current the slow slope is about 0.8 of tt whatever the pair size, clock bias or capacitor size, so the tail current has to be about 20% higher at slow than at tt, while fast wants about the same current as tt. The committed replica tracks `(vdd - vref) / R`, which goes about 0.83 / 1 / 1.21 in absolute terms before its triode error, and so runs the wrong way. A beta multiplier built as a DC probe (K = 4, L = 4) gave only 1.16 / 1 / 0.91 over the corners at about 30 µA, which is not enough and needs a start-up circuit, so it was dropped.

### Attempt 4: fixed replica current (short deck)
The replica load (eight load resistors from `vdd` to `rep`) was replaced by a PMOS source of 5 × `ib` = 100 µA. The amplifier still holds `rep` at `vref`, so the replica tail now carries a fixed current with its drain at the same low voltage as before, and the latch tails take that current times the replica's triode ratio. The triode ratio is largest at slow (hot, weak devices) and close to 1 at fast, which is the corner dependence that attempt 3 asked for.

Pairs 20 / 12 and the W = 4 gate capacitor unless marked.

| Replica devices (data / clock W) | slow | tt | fast | common mode, slow (mV) |
|---|---|---|---|---|
| 1.0 / 1.5 (committed) | 6.56 | 5.02 | 5.12 | 494 |
| 1.5 / 2.5 | 4.64 | 4.86 | 5.05 | 594 |
| 2.0 / 3.5 | 4.37 | | | 608 |
| 1.4 / 2.2, gate capacitor W = 3.4 | 5.60 | 5.66 | 5.80 | 583 |

The replica devices set how deep the replica tail sits in triode, and with it the slow-to-tt ratio. `vtail` stays within ±3 mV of its final value from 2 ns on at slow and fast (0.860 and 0.825 V). The amplifier starts from the DC operating point, so the benches need nothing more than they had.

### Attempt 5: attempt 4 on the benches (bench, superseded by attempt 6)
Attempt 4's last row in the schematic (pairs 20 / 12). Bench runs `div2_a1_slow`, `div2_a1_tt`, `div2_a1_fast` and slope bench runs `div2_slope_a1_slow`, `div2_slope_a1_tt`, `div2_slope_a1_fast`.

| Figure | slow | tt | fast |
|---|---|---|---|
| held slope, slope bench (mV/ps) | 3.80 | 3.85 | 4.09 |
| `ad_2g9_mv` / `ad_3g2_mv` / `ad_3g5_mv` | 476 / 440 / 404 | 402 / 377 / 351 | 340 / 323 / 304 |
| `slope_hold_mv_ps` | 5.58 | 5.66 | 5.77 |
| `shape_ratio` | 0.99 | 1.16 | 1.41 |
| `cm_mv` | 586 | 778 | 965 |
| `quad_err_deg` | -2.11 | -2.09 | -1.53 |
| `power_mw` | 6.43 | 6.55 | 6.85 |
| `delay_ps` / `pushing_ps_per_v` | 107.1 / -22.0 | 83.7 / -19.0 | 64.8 / -6.6 |
| divides 2.9 and 3.5 GHz | yes | yes | yes |

The divider's own slope is flat within 2%, but the held slope at fast is 6% above tt. The fast output is the squarest (shape 1.41), and the sampler holds more of a square edge. At fast the bench's hold-slope window at 3.5 GHz ends before its fourth falling crossing, so `signoff sim` reports that measure as not found. That run (3.5 GHz) feeds no figure of the bench, and the run on the committed divider at fast (same deck and header, `ngspice -b` on the committed `cells.spice`) reported none.

### Attempt 6: pairs at 30 / 24 and a 3.0 µm gate capacitor (bench, kept)
In the short deck, pairs of 30 / 24 took fast down by 9% and tt by 6% for the same current (5.38 / 5.30 / 5.28 mV/ps with the W = 3.4 gate capacitor), and a W = 3.0 gate capacitor won back the level at slow (5.86) without moving the common mode. Bench runs `div2_a2_slow`, `div2_a2_tt`, `div2_a2_fast` and slope bench runs `div2_slope_a2_slow`, `div2_slope_a2_tt`, `div2_slope_a2_fast`.

| Figure | slow | tt | fast |
|---|---|---|---|
| held slope, slope bench (mV/ps) | 3.79 | 3.78 | 4.02 |
| held zero after the input crossing (ps) | 84 | 72 | 61 |
| `ad_2g9_mv` / `ad_3g2_mv` / `ad_3g5_mv` | 461 / 425 / 393 | 393 / 366 / 341 | 333 / 315 / 297 |
| `slope_mv_ps` / `slope_hold_mv_ps` | 4.42 / 5.84 | 4.36 / 5.81 | 4.50 / 5.73 |
| `shape_ratio` | 1.03 | 1.18 | 1.42 |
| `cm_mv` | 579 | 777 | 964 |
| `quad_err_deg` | -2.18 | -2.11 | -1.53 |
| `power_mw` | 6.48 | 6.56 | 6.86 |
| `delay_ps` / `pushing_ps_per_v` | 106.4 / -20.6 | 85.6 / -16.1 | 67.1 / -6.9 |
| divides 2.9 and 3.5 GHz | yes | yes | yes |

The held slope is within ±3.1% of the middle of its range (1.00 / 1 / 1.06 of tt), against 0.69 / 1 / 1.38 before. The divider's own slope is flat within 2%, and the remaining 6% at fast comes from the sampler holding more of the squarer fast edge. The common mode is higher than before at every corner (+13, +61 and +107 mV), and power is lower at every corner. The hold-window measure at 3.5 GHz misses its fourth crossing at fast as in attempt 5 (the first falling crossing after 11.5 ns is at 12.05 ns and the fourth would be at 13.77 ns, past the 13.71 ns stop), which leaves every reported figure unchanged.

The replica node now sees a current source instead of 6.8 kOhm, so the amplifier loop has more gain. To check it we put a 50 µA, 0.5 ns current pulse into `vtail` at 5 ns in the short deck (a probe). `vtail` rose by 8.7 mV at slow and 8.5 mV at fast, fell back to its starting value within about 3 ns, undershot by 1.4 mV at slow and 4 mV at fast, and was back within the ±3 mV ripple by 10 ns. The committed divider under the same pulse at fast rose by 10 mV and decayed without overshoot over about 10 ns. The loop is stable but less damped than before, and a small capacitor on `rep` would add margin if the closed-loop runs show ringing.

## What is left
The held slope at fast is still 6% above tt. We found no knob in the divider that moves the fast held slope against tt's, because the divider's own crossing slope is already flat and the difference is in how the sampler holds the fast edge. The tail current now follows `ib`, so the bias cell's own spread of `ib` over the corners goes straight into the held slope. The common mode is 61 mV above its old value at tt and 107 mV above at fast, outside the ±30 mV that the first round kept to, so the pump's input range has to be checked at those levels. The pushing of the divider delay is larger than before at slow and tt (-20.6 and -16.1 ps/V, against -12.3 at tt before in bench run `div2_base_tt`).
