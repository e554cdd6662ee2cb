# Oscillator: Kvco compressed at the ends of the vctrl range

## Failing case
The GAIN step measures Kvco as the chord between 0.6 and 1.2 V, and the loop gain must then stay within 0.75 to 1.35 of nominal wherever the band locks. With the varactor in two sections (102 fingers a side with gates at `vvar`, 9 fingers at 0.75 `vvar`, wells on `vctrl`), the local slope left that window at every corner. The table gives the slope over each 0.2 V step of the preset band against its 0.6 to 1.2 V chord (schematic).

| Corner | Band | 0.5-0.7 V | 0.7-0.9 V | 0.9-1.1 V | 1.1-1.3 V | Chord |
|---|---|---|---|---|---|---|
| tt | 6 | 47 (0.74) | 67 (1.07) | 65 (1.04) | 52 (0.83) | 63 MHz/V |
| slow | 2 | 63 (1.22) | 62 (1.19) | 48 (0.93) | 29 (0.55) | 52 MHz/V |
| fast | 11 | 21 (0.37) | 55 (0.95) | 70 (1.22) | 66 (1.14) | 58 MHz/V |

Slow is from `signoff sim signoff/hydrel.toml osc --corner slow`. Tt and fast are from a one-off deck with the same circuit as that bench, at seven `vctrl` points (it reproduced the bench's slow figures exactly). The blocks bench's model then saw loop-gain ratios of 0.40 to 1.12 and a worst bandwidth of 1.78 MHz at tt (`signoff sim signoff/hydrel.toml blocks --corner tt`, model on fitted parameters). Note that this blocks run still had the previous bias cell in its netlist, so its band table is not the one above.

## Cause
A cap_var_lvt finger changes from 1.25 to 2.5 fF almost entirely while its gate is 0 to 0.5 V above its well (small-signal, 3.2 GHz, tt). In the tank the gate also carries about 0.5 V of swing, so the oscillator sees that step averaged over the swing. The resulting Kvco is a bump about 0.9 V wide at half height, with its peak near `vctrl` = `vvar` - 0.4 V. A one-off deck with one 102-finger section and its gates held at 1.3 V gave 8, 17, 34, 51, 60, 63, 62, 59, 53, 46, 37, 27, 18 and 9 MHz/V over 0.1 V steps from 0.3 to 1.7 V (tt, schematic).

A bump that narrow can't stay within 15% over 0.8 V, and it slides with `vvar` (1.24 V at slow, 1.32 V at tt, 1.38 V at fast), so it leaves the top of the range at slow and the bottom at fast. Moving weight to the lower section only trades one end for the other. In one-off decks at tt a split of 80 and 30 fingers gave ratios of 0.85 to 1.09 with 0.76 at the top, and 72 and 40 gave 0.73 at the top. A fit of shifted copies of the measured bump showed that a third section needs its gates near `vvar` + 0.4 V (about 1.7 V at tt) to fill the top. A divider off `vvar` can't give that, and a tap off `vdd` would push the frequency with the supply.

## Fix
Each varactor now sits across the differential swing. Its gate is AC-coupled to one side of the tank and fed from `vvar`, and its well is AC-coupled to the other side and fed from `vctrl` through res_high_po (L = 2 µm). The finger then sees the full differential swing, twice the single-ended one, so the bump is about twice as wide and one section with its gates at `vvar` is flat over 0.5 to 1.3 V. Because a varactor across the differential counts four times as much as one to AC ground, 46 fingers a side give the span that 111 gave before. The lower section and its divider are gone. The fixed capacitor C3 went from 18.4 to 17.485 µm square to put the bands back.

| Corner | Band | 0.5-0.7 V | 0.7-0.9 V | 0.9-1.1 V | 1.1-1.3 V | Chord |
|---|---|---|---|---|---|---|
| tt | 6 | 55 (0.92) | 60 (1.00) | 62 (1.04) | 60 (1.01) | 60 MHz/V |
| slow | 3 | 56 (0.99) | 59 (1.03) | 57 (1.01) | 53 (0.93) | 57 MHz/V |
| fast | 10 | 53 (0.87) | 59 (0.98) | 63 (1.05) | 64 (1.06) | 60 MHz/V |

These are from the `osc` bench at each corner (schematic). The other bands at each corner are within 0.03 of these ratios. A fourth-order fit through the five points, as the model evaluates a band, stays within 0.80 to 1.06 of its chord over 0.5 to 1.3 V at every corner. The `blocks` bench at tt now gives loop-gain ratios of 0.88 to 1.03, a worst bandwidth of 3.66 MHz and 60.0 degrees of phase margin (model on fitted parameters). At slow the ratios run from 0.51 to 0.61. That spread is small, but the whole gain is low because of the divider swing and the pump, which GAIN does not measure, so the bandwidth row still misses there (2.50 MHz).

## Side effects
- The well feed puts a pole near 60 MHz (3.0 kΩ into about 0.9 pF) between `vctrl` and the varactor. At the 2.5 MHz crossover that costs between 2 and 3 degrees of phase margin, and the phase-domain model does not include it.
- The well-feed resistors add their thermal noise to the varactor, beside the gate feed's. The noise budget reads only the gate node.
- `vvar` no longer carries the divider's 6 µA, so it reads about 30 mV higher in the `osc` bench (1.321 V at tt).
- The preset bands moved. At tt band 6 is still the pick and reaches 3.2 GHz at 0.77 V (0.90 V before). At slow band 3 replaces band 2 (1.00 V, was 0.80 V), and at fast band 10 replaces band 11 (0.77 V, was 1.06 V).
- GAIN still picks its lowest code (n = 5) at tt, because the chord is about 60 MHz/V against the plan's 40 MHz/V. A smaller varactor would cost band overlap, which is 9.5 MHz at slow.
