# Oscillator: a band did not hold over temperature

## Failing case
The band search picks a band once, at whatever temperature the part starts, and the loop must then hold 3.2 GHz within `vctrl` 0.5 to 1.3 V anywhere from -40 to 125 °C. The design review (first loop, L5) found band 7 at tt moving its 3.2 GHz point from 1.11 V to 1.30 V between -40 and 125 °C. That run used the `osc` bench as it was then, with an ideal 1.2 V `vvar` and an ideal 20 µA bias.

With the bias cell itself in place of those sources it was worse. In a one-off deck (the `osc` bench's tank and loads, the previous bias cell, tt, schematic, not kept) `vvar` read 0.955 V at -40 °C and 1.170 V at 125 °C, and the oscillator's reference current went from 16.4 to 24.5 µA. Band 7, picked at -40 °C, locked at 0.77 V there but reached only 3.189 GHz at 1.3 V when hot. Band 6, picked at 125 °C, was already above 3.2 GHz at 0.5 V when cold.

## Cause
Three things moved the tank the same way. The numbers below are from one-off decks like the one above (tt, schematic).

| Effect | Band 7 at 0.9 V, -40 to 125 °C |
|---|---|
| Tank at a fixed 20 µA and 1.2 V `vvar` | -9.6 MHz (-58 kHz/°C) |
| Reference current of the beta multiplier, 16.4 to 24.5 µA | -15 MHz (about -1.7 MHz/µA through the larger swing) |
| `vvar` of the previous bias cell, +1.3 mV/°C | the curve shifts right by about 0.2 V |

The beta multiplier's current goes as 1/(µR²), so it rises with temperature, and the oscillator runs current-limited. Its swing grows with the current, and so does the average capacitance of the cross-coupled pair and the varactors. The previous `vvar` was I·R plus a diode, and I·R won. Note also that the `vgb` divider inside the oscillator draws about 6 µA from `vvar`, which the bias testbench's load does not, so the core saw about 1.06 V at tt and 27 °C rather than the 1.2 V that the `osc` bench assumed.

A shift of `vvar` moves the whole tuning curve along `vctrl` by about the same amount (1.0 V and 1.2 V curves of one band lie 0.2 V apart). At a fixed current the 3.2 GHz point near mid-range moves by 0.155 V at tt, 0.166 V at slow and 0.145 V at fast over the 165 °C, so `vvar` must fall by about 0.9 to 1.0 mV/°C to hold it. The current's part cannot be covered the same way. It lowers the top of every band by about 15 MHz, a third of a band's span, and no `vvar` gets that back.

## Fix
Both halves are in the bias cell.
- `vvar` now comes from two diode-connected NMOS (W = 40, L = 1) stacked under the 20 µA source, a low-impedance node that falls with temperature. Loaded by the oscillator's divider it reads 1.39, 1.32 and 1.23 V at -40, 27 and 125 °C at tt, about -0.96 mV/°C (one-off deck of the bias cell with the oscillator's reference diode and divider as loads, schematic).
- The oscillator's reference is now about 9 µA from the beta multiplier plus about 14 µA from a follower on `vvar` into a 24 kΩ res_high_po. The follower's source sits near 0.34 V and falls with temperature, so its current falls and cancels the rise of the other part. A low-Vt PMOS mirror turns it into a sink under the existing cascode, and the sum stays within 1% over temperature at each corner in the same deck (23.0 µA at tt, 20.5 µA at ss, 26.8 µA at ff).

The `osc` bench now uses the bias cell for `vvar` and every current, and it runs the drift case as its own row (`temperature_drift`). In each direction it picks, at one end of the range, the band nearest 3.2 GHz at 0.9 V, as the band search does, and then runs that band's five `vctrl` points at the other end. The figure is the distance of that 3.2 GHz point from the nearer end of 0.5 to 1.3 V, and it must not be negative.

| Corner | Picked at -40 °C, 3.2 GHz point at 125 °C | Picked at 125 °C, 3.2 GHz point at -40 °C | `drift_margin_mv` |
|---|---|---|---|
| tt | band 6, 0.908 V | band 6, 0.904 V | 392 |
| slow | band 2, 0.798 V | band 2, 0.817 V | 298 |
| fast | band 11, 1.066 V | band 11, 1.063 V | 234 |

These are from `signoff sim signoff/hydrel.toml osc --corner C` (schematic). Each band's 3.2 GHz point now moves by less than 20 mV over the range. Before, band 7 at tt moved by 0.19 V with the ideal sources and by more than 0.5 V with the previous bias cell.

The range rows still hold with the bias cell in the deck:

| Corner | `f_low_ghz` | `f_high_ghz` | `overlap_mhz` | `vvar_mv` | `power_mw` |
|---|---|---|---|---|---|
| tt | 2.943 (2.950) | 3.428 (3.437) | 14.0 (15.3) | 1288 | 10.1 (8.8) |
| slow | 2.810 (2.811) | 3.296 (3.297) | 5.1 (3.7) | 1214 | 8.5 (8.4) |
| fast | 3.079 (3.097) | 3.557 (3.581) | 15.5 (23.2) | 1347 | 12.3 (9.3) |

The figures in parentheses are the same bench before the change, with the ideal 1.2 V and 20 µA.

The first version of the follower had its drain on a standard-Vt PMOS diode. That diode needs about 1.4 V, so the follower sat in triode and `ib_osc` moved by about 100 %/V of supply (one-off deck, tt, schematic). The low-Vt mirror leaves the follower 0.4 V of drain headroom at 1.71 V. The same version kept the follower on after `pd` while `vvar` decayed through the diode stack, and the cell drew 8.3 µA in power-down. M39 now empties `vvar` when `pd` is high.

## Side effects
The bands moved with `vvar` and the current. The 3.2 GHz point of band 6 at tt is now 0.90 V (0.74 V before) and of band 2 at slow 0.80 V (0.76 V). At fast the reference current is now 26.8 µA where it was 19.8 µA, because the beta multiplier no longer carries the cold corner's drop into the oscillator. Band 12 there now reaches 3.2 GHz only at 1.45 V, outside the `vctrl` range, and band 11 (1.06 V) is the band nearest mid-range. The oscillator takes 1.3 mW more at tt and 3.0 mW more at fast.

The bias testbench at tt (`signoff sim signoff/hydrel.toml bias --corner tt`, schematic) gives 23.8 µA at `ib_osc` with 4.2 %/V of supply sensitivity (1.65 %/V before), `vvar` at 2.6 mV/V (10.9 mV/V) and 5.6 mV for a 1 µA load (31 mV), 12 nA in power-down (4 nA) and a 0.16 µs wake. The higher current sensitivity comes from the follower and its mirror. Through the swing it is worth about 1.7 MHz/V of oscillator pushing, and the steadier `vvar` takes back about 0.5 MHz/V.
