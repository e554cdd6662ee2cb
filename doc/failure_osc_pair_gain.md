# Oscillator: the first pair was gain-limited at the slow corner

## Failing case
The first cut used nfet_01v8 W = 24 µm, L = 0.15 µm for each device of the cross-coupled pair at a 4.4 mA tail. In a band 7 transient at the slow corner (schematic, first-cut deck) the differential swing was only 0.41 V peak at `vctrl` = 0.5 V and 0.69 V at 1.3 V, against the 0.8 V that the divider needs. The operating point gave gm = 8.3 mS per device at slow, so the pair's negative conductance (gm/2, 4.2 mS) barely exceeded the tank's differential loss of about 4 mS, and the tank common mode sat at 1.05 V.

## Cause
The pair was sized for the tail current alone. At 2.2 mA each, a 24 µm device runs at about 0.5 V of overdrive, so gm/Id is low, and at 125 °C the mobility loss takes another 20%. The lossy varactor (Q of 7 to 11 in its transition) pulls the tank resistance down further at low `vctrl`.

## Fix
The pair is now W = 150 µm (30 fingers of 5 µm), L = 0.2 µm, and the tail is 240 units of the 20 µA diode (4.9 mA). An AC analysis at the operating point (schematic) gives gm = 23.4 mS and a loop gain of 2.9 in band 7 at slow, 2.5 in band 15 at `vctrl` = 0.5 V, and 3.5 in band 7 at tt. The tank's DC common mode is now 0.80 to 0.82 V over the corners. The `osc` bench (`signoff sim signoff/hydrel.toml osc --corner slow`, schematic) now reads `swing_mv` = 1081 and `startup_ns` = 2.3 at slow. The extra gate capacitance replaced part of the fixed MIM capacitor.
