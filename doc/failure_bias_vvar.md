# Bias: vvar ran out of headroom at the slow corner

## Failing case
`vvar` was first a 20 µA mirrored current into a 60 kΩ res_high_po to `vss`. In the bias testbench (schematic) it read 1.25 V at tt, 1.04 V at fast and 1.54 V at slow. At slow (1.71 V, 125 °C) the PMOS source had about 0.17 V left, dropped out of saturation, and `vvar` followed the supply at 266 mV/V.

## Cause
The beta multiplier's current goes as 1/(µ R²), so I·R goes as 1/(µ R). Mobility falls by about a third from 27 °C to 125 °C, and the resistor's temperature coefficient takes back only a few percent, so I·R rises by about 45% when hot.

## Fix
We split `vvar` into I·R and the Vgs of a diode-connected NMOS (W = 20, L = 1) in series below a 28 kΩ resistor. The diode's Vgs falls as I·R rises. The testbench (schematic) now gives 1.21 V at tt, 1.14 V at fast and 1.34 V at slow, with 10.9, 8.5 and 19.8 mV/V of supply sensitivity. Note that the slow and fast corners move process and temperature in opposite directions, so the diode's share of the correction is small there. At the crossings, ss at -40 °C and ff at 125 °C (both 1.71 V, same testbench, schematic), `vvar` reads 1.13 V and 1.37 V.

## Later change
This `vvar` rose by about 1.3 mV/°C and moved every band's lock point over temperature. It has since been replaced by a diode stack that falls with temperature, as described in the note on temperature drift.
