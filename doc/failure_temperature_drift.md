# Oscillator: a band did not hold over temperature

## Failing case
The band search picks a band once, at whatever temperature the part starts, and the loop must then hold 3.2 GHz within `vctrl` 0.5 to 1.3 V anywhere from -40 to 125 °C. The design review (first loop, L5) found band 7 at tt moving its 3.2 GHz point from 1.11 V to 1.30 V between -40 and 125 °C. That run used the `osc` bench as it was then, with an ideal 1.2 V `vvar` and an ideal 20 µA bias.

With the bias cell itself in place of those sources it was worse. In a one-off deck (the `osc` bench's tank and loads, the previous bias cell, tt, schematic, not kept) `vvar` read 0.955 V at -40 °C and 1.170 V at 125 °C, and the oscillator's reference current went from 16.4 to 24.5 µA. Band 7, picked at -40 °C, locked at 0.77 V there but reached only 3.189 GHz at 1.3 V when hot. Band 6, picked at 125 °C, was already above 3.2 GHz at 0.5 V when cold.

## Cause
Three things moved the tank the same way. The numbers below are from one-off decks like the one above (tt, schematic).

| Effect | Band 7 at 0.9 V, -40 to 125 °C |
|---|---|
| Tank at a fixed 20 µA and 1.2 V `vvar` | -9.6 MHz (-58 kHz/°C) |
| Reference current of the beta multiplier, 16.4 to 24.5 µA | -14 MHz (about -1.7 MHz/µA through the larger swing) |
| `vvar` of the previous bias cell, +1.3 mV/°C | the curve shifts right by about 0.2 V |

The beta multiplier's current goes as 1/(µR²), so it rises with temperature, and the oscillator runs current-limited. Its swing grows with the current, and so does the average capacitance of the cross-coupled pair and the varactors. The previous `vvar` was I·R plus a diode, and I·R won. Note also that the osc divider inside the oscillator draws about 6 µA from `vvar`, which the bias testbench's load does not, so the core saw about 1.06 V at tt and 27 °C rather than the 1.2 V that the `osc` bench assumed.

A shift of `vvar` moves the whole tuning curve along `vctrl` by about the same amount (1.0 V and 1.2 V curves of one band lie 0.2 V apart). At a fixed current the 3.2 GHz point near mid-range moves by 0.155 V at tt, 0.166 V at slow and 0.145 V at fast over the 165 °C, so `vvar` must fall by about 0.9 to 1.0 mV/°C to hold it. That cannot cover the current's part as well: that part lowers the top of every band by about 14 MHz, a third of a band's span, and no `vvar` gets it back.

## Fix
Both halves are in the bias cell.
- `vvar` now comes from two diode-connected NMOS (W = 40, L = 1) stacked under the 20 µA source, a low-impedance node that falls with temperature. Loaded by the oscillator's divider it reads 1.39, 1.32 and 1.23 V at -40, 27 and 125 °C at tt, about -0.96 mV/°C.
- The oscillator's reference is now about 9 µA from the beta multiplier plus about 13 µA from a follower on `vvar` into a 24 kΩ res_high_po. The follower's source sits near 0.34 V and falls with temperature, so its current falls and cancels the rise of the other part. A low-Vt PMOS mirror turns it into a sink under the existing cascode, and the sum stays within 1% over temperature at each corner (23.0 µA at tt, 20.5 µA at ss, 26.8 µA at ff).

The `osc` bench now uses the bias cell for `vvar` and every current, and it runs the drift case as its own row (`temperature_drift`). In each direction it picks, at one end of the range, the band nearest 3.2 GHz at 0.9 V, as the band search does, and then runs that band's five `vctrl` points at the other end. The figure is the distance of that 3.2 GHz point from the nearer end of 0.5 to 1.3 V, and it must not be negative.

| Corner | Picked at -40 °C, 3.2 GHz point at 125 °C | Picked at 125 °C, 3.2 GHz point at -40 °C | `drift_margin_mv` |
|---|---|---|---|
| tt | | | |
| slow | | | |
| fast | | | |

These are from `signoff sim signoff/hydrel.toml osc --corner C` (schematic).

The fast corner's tail current is now 26.8 µA where it was 19.8 µA, because the beta multiplier no longer carries the cold temperature's drop into the oscillator. Its bands sit lower, so the band nearest 3.2 GHz at fast is no longer band 12.
