# Loop centre over corners: the filter resistor and the helper's unit current

## Failing case
On the repaired circuits (PMOS-pair pump, windowed pulser, held divider slope), the `blocks` bench of the clean-clone
rehearsal read the loop too fast at slow and the helper too weak there (schematic, GAIN's code n = 8 at every
corner):

| Row | tt | slow | fast | Limit |
|---|---|---|---|---|
| bandwidth, worst over the band's `vctrl` range | 5.64 MHz | 6.41 MHz | 5.27 MHz | 3 to 6 MHz |
| phase margin | 55.1° | 49.5° | 56.3° | at least 50° |
| lock time | 1.74 µs | 3.45 µs | 1.49 µs | at most 3 µs |
| I_fll / I_sspd,max | 5.58 | 4.40 | 6.35 | 5.30 to 8 |

## Cause
K_d · R, measured in the core by the gain bench, is 10.70, 12.86 and 9.85 mV ns/ps at tt, slow and fast. The PMOS
pair gives all of its fitted charge at slow and loses 11% and 17% at tt and fast, where the divider's common mode
is higher (`doc/failure_loop_gain.md`). The loop was sized with tt at the centre, so slow sits 15% above it and
runs past 6 MHz at the top of the band, with the crossover high against the filter's pole.

The helper's unit current follows g_m · (vdd − vref) of the block fit, while I_sspd,max in the core follows the same
conductance loss, so the ratio spreads over corners by 1.44, against the 1.51 that the window 5.30 to 8 allows.
RV was sized on an estimate that put tt at 6.0, which leaves slow below the window.

Slow's lock time is the helper's, not the margin's. In the model, the filter change alone moves slow's lock time
from 3.45 to 3.63 µs, while the helper's current alone takes it to 2.07 µs.

## Fix
- **Filter.** R1 goes from L = 22.64 to 19.24 (0.85 of 5.5 kΩ, 4.67 kΩ) and C1 from 25 to 27 units (49.7 pF), so
  the zero stays near 690 kHz while the bandwidth falls by 15% at every corner. The filter's pole moves up with the
  smaller R, which buys the margin back at slow.
- **Helper.** RV goes from L = 203 to 165, which puts the unit at 16.55 µA at tt (`signoff sim signoff/hydrel.toml
  fll_pump --corner tt`, schematic) and the ratio at about 6.9 at tt, centred on the window over corners.

The spread of K_d · R itself stays at +20% and −8% about tt. Both changes move the loop's centre and leave the spread
to the pump's repair, so the design keeps only a few percent of margin on the helper rules at slow and fast.

## Sizing runs (model, on the committed parameter and gain files of the repaired circuits)
We ran the model's loop figures on each corner's parameter file with the gain file merged, as the `blocks` bench
builds it, with R, C1 and the helper's unit scaled. The lock time is the model's worst over its lock runs.

| R, C1, helper unit | tt: bandwidth, margin, lock | slow | fast |
|---|---|---|---|
| as built | 4.67–5.64 MHz, 55.1°, 1.74 µs | 5.60–6.41 MHz, 49.5°, 3.45 µs | 3.92–5.27 MHz, 56.2°, 1.49 µs |
| 0.90 R, 1.11 C1 | 4.15–5.04, 57.4° | 5.12–5.94, 53.1° | 3.51–4.69, 56.6° |
| 0.85 R | 3.95–4.77, 56.3° | 4.85–5.65, 53.5° | 3.42–4.49, 53.5° |
| 0.85 R, 1.08 C1 | 3.92–4.75, 57.4°, 1.73 µs | 4.84–5.65, 54.2°, 3.63 µs | 3.37–4.45, 55.0°, 1.62 µs |
| 1.23 helper unit | 1.18 µs | 2.07 µs | 1.51 µs |
| 0.85 R, 1.08 C1, 1.23 helper unit | 3.92–4.75, 57.4°, 1.41 µs | 4.84–5.65, 54.2°, 2.71 µs | 3.37–4.45, 55.0°, 1.89 µs |

With the helper's unit 1.23 times larger the ratio reads 6.86, 5.42 and 7.82 at tt, slow and fast, and the helper
rules' worst margins are +0.023 (release, slow) and +0.024 (weak, fast).

## Sizing on the new filter
`python3 model/phase_model.py --sizing` on the three `blocks` parameter files of the new filter (each the committed
file of `make params` with the filter measured again and the gain file merged) gives the products K_pd · Kvco at the
lock point that meet 3 to 6 MHz and 50° over the band's range: 481 to 775 at tt, 393 to 651 at slow and 611 to 918
at fast (µA/rad · Hz/V). The shared window is 611 to 651, and tt's product at n = 8 is 629, at 1.003 of its centre.
The window is only ±3% wide because the spread of K_d · R over corners is not repaired.
