# div2: the replica bias held the DC swing, not the slope the sampler sees

## Failing case
The detector gain depends on the held I sample per picosecond of timing error, and the plan needs it held within about ±5% over corners. With the divider driving the real sampler (`div2_slope` testbench, schematic, 3.2 GHz input) the held slope was 2.93, 4.22 and 5.83 mV/ps at slow, tt and fast, that is 0.69 and 1.38 of tt. The `div2` testbench showed the same spread at the divider's output: 360, 474 and 547 mV differential peak at 3.2 GHz, and 3.9, 5.8 and 8.0 mV/ps at the falling I crossing while the sampler holds. At slow the swing also fell from 429 mV at 2.9 GHz to 277 mV at 3.5 GHz.

## Cause
The replica bias does what it was built to do. It holds the tail current at the value that drops `vdd - vref` across the replica load, so the latch's DC swing (tail current times load) is a ratio of like resistors. Three things then move the slope.

1. The latch output is a current switched into the load resistor and its shaping capacitor. At the crossing the slope is close to the tail current over the node capacitance, so it goes as the swing over R·C. The replica knows R and nothing of C. The slow corner has res_high_po and the MIM capacitor both high, and the fast corner both low, so R·C moves by about +27% and -24%. The same time constant also sets how much of the DC swing survives at 1.6 GHz, which is why the slow amplitude falls with frequency.
2. The replica's tail device sits at 0.145 V of drain voltage at slow (0.216 V at tt), in triode, while the latch tails average 0.23 V (0.38 V at tt). The amplifier raises `vtail` to make up for it, and the latch tails then carry 30% more than eight times the replica at slow (9% at tt, 5% at fast). Today's slow common mode of 0.566 V rests on that extra current.
3. `vdd - vref` comes from a ladder across the supply, so the DC swing scales with `vdd` (±5% between the corners).

Items 2 and 3 raise the slow swing and partly cancel item 1. None of them is the bandwidth of the followers, which pass 0.84 to 0.85 of the latch swing at every corner.

## Fix
The divider no longer regulates its swing. The slope at the crossing is set by the tail current over the node capacitance, so we made both of them hold over the corners and let the swing follow the load resistor.

1. The shaping loads are NMOS gate capacitors (nfet_01v8, W = 3.0, L = 3.6, in inversion at the latch level) instead of MIM. The thin oxide is thicker at ss, so this capacitor falls by about 3.6% at slow where the MIM rises by 11.5%.
2. The replica load resistors are replaced by a PMOS source of 5 × `ib` (100 µA). The amplifier still holds `rep` at `vref`, so the replica tail carries a fixed current with its drain held low, and the latch tails carry that current times the replica's triode ratio. The replica's data and clock devices (W = 1.4 and 2.2) are narrower than 1/8 of the latch devices on purpose. The replica tail then sits deeper in triode at slow than at tt and fast, and the latch tails carry the extra current that the slow latch needs for the same slope.
3. The clock pairs are W = 30 and the data pairs W = 24, which brings the fast slope down towards tt's.

The `vref` ladder and its ratio are unchanged, so `vdd - vref` is still available as the replica swing, but it no longer sets the tail current.

| Figure | slow | tt | fast |
|---|---|---|---|
| held slope, `div2_slope` (mV/ps) | 3.79 | 3.78 | 4.02 |
| `cm_mv` | 579 | 777 | 964 |
| `ad_2g9_mv` / `ad_3g2_mv` / `ad_3g5_mv` | 461 / 425 / 393 | 393 / 366 / 341 | 333 / 315 / 297 |
| `power_mw` | 6.48 | 6.56 | 6.86 |

These are schematic figures from `signoff sim signoff/hydrel.toml div2_slope --corner C --out build/signoff/div2_slope_a2_C` and `signoff sim signoff/hydrel.toml div2 --corner C --out build/signoff/div2_a2_C`. The held slope is 1.00 / 1 / 1.06 of tt, against 0.69 / 1 / 1.38 before, and the common mode is above its old value at every corner. No new loop was added, and the replica amplifier starts from the DC operating point as before. The attempts note (Attempts at a regulated divider slope, second round) has the steps and the figures of each.

Three things remain. The last 6% at fast comes from the sampler, which holds more of the squarer fast edge, since the divider's own crossing slope is flat within 2%. The tail current now follows `ib`, so the bias cell's spread of `ib` over the corners goes straight into the held slope.
The replica amplifier has more loop gain with a current source on `rep`, and a pulse into `vtail` now undershoots by about half its height at fast before it settles (attempt 6 of the second round).
