# Oscillator: Kvco falls off at the top of the vctrl range

## Failing case
The `osc` bench at tt (`signoff sim signoff/hydrel.toml osc --corner tt`, schematic) gives in band 6 a slope of 62 MHz/V from 0.5 to 0.7 V, 71 MHz/V from 0.7 to 0.9 V, 63 MHz/V from 0.9 to 1.1 V and 42 MHz/V from 1.1 to 1.3 V, against a 0.6 to 1.2 V chord of 62 MHz/V. The top interval is 32% low (29% to 36% over the 16 bands). It must stay within 15%. The 0.7 to 0.9 V interval is 14% to 18% high.

## Cause
The cap_var_lvt capacitance changes while its gate is about 0 to 0.6 V above its well, with the steepest part near 0.3 V. The gate sections sit at `vvar` (1.2 V) and 0.75 `vvar` (0.9 V), and the well is `vctrl`, so the windows are centred near 0.9 V and 0.6 V before the swing widens them. Above 1.1 V only the edge of the upper window is left. A divider off `vvar` cannot put a section above `vvar`, and moving weight to the upper section only trades the low end for the top.

## Status
Not fixed with sections off `vvar`. A separate run of the first cut with `vvar` = 1.5 V (sections at 1.5 and 1.125 V, schematic) centred the curve near 1.0 V, but two sections were still too narrow for 15% over 0.8 V. We expect three sections 0.3 V apart, starting from a `vvar` near 1.5 V, to cover 0.5 to 1.3 V, but that has not been simulated. It needs a higher `vvar` from the bias block, which would also raise Kvco, so the bank and varactor would be re-balanced with it.

This was later fixed without a higher `vvar`, by placing each varactor across the differential swing (see the note "Oscillator: Kvco compressed at the ends of the vctrl range").
