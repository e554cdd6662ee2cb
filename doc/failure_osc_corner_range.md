# Oscillator: the band range did not survive the corners

## Failing case
The first frequency plan put the bands at 3.00 to 3.42 GHz at tt with a 26 MHz step and a 40 MHz/V varactor. A band 7 run of that tank (schematic, first-cut deck) moved from 3.262 GHz at tt to 3.085 GHz at slow and 3.453 GHz at fast (-5.4% and +5.8%). At those shifts the top band reaches only about 3.24 GHz at slow and the bottom band starts near 3.17 GHz at fast, so neither corner covers 3.12 to 3.28 GHz.

## Cause
About three quarters of the tank capacitance is cap_mim_m3_1, whose area capacitance moves by +11.5% and -11% at the high and low capacitor corners. The coil is fixed, so the whole tuning range slides by about 5%. At slow the varactor window also moves down by 0.11 V (the kit's threshold shift), so each band's span shrinks by about 30% while the bank step grows with the MIM capacitance.

## Fix
The range is now 2.952 to 3.440 GHz at tt, and the varactor span over 0.5 to 1.3 V is about 1.2 to 1.5 times the step at tt so that neighbouring bands still overlap at slow. The `osc` bench (schematic) gives:

| corner | f_low_ghz | f_high_ghz | overlap_mhz |
|---|---|---|---|
| tt | 2.952 | 3.440 | 15.1 |
| slow | 2.813 | 3.298 | 3.5 |
| fast | 3.100 | 3.587 | 23.1 |

The price is a higher gain. Kvco at 0.9 V is 67 MHz/V in band 6 at tt (`kvco_b06_mhzv`), not 40 MHz/V. Band 0 and band 1 both reach 3.4 GHz at tt, and bands 13 to 15 reach below 3.0 GHz. None of these is a band that holds 3.2 GHz at any corner.
