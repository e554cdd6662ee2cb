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
- **Helper.** RV goes from L = 203 to 165, which puts the unit at 16.55 µA at tt (`signoff sim signoff/hydrel.toml
  fll_pump --corner tt`, schematic) and the ratio at about 6.8 at tt, centred on the window over corners.
- **Filter, first trial.** R1 from L = 22.64 to 19.24 (4.71 kΩ at tt, 0.86 of before) and C1 from 25 to 27 units
  (49.7 pF). In the clean-clone rehearsal of commit 8f27147 (schematic) the `blocks` bench met bandwidth, phase
  margin, lock time and the helper rules at every corner, but the loop bench's settling run at fast read a lock
  error of 5.275 ps over cycles 31 to 40, against 4.21 ps before and a limit of 5 ps. The lower proportional gain
  leaves more of the overshoot's slow tail in that window (−6.6 ps at cycle 23, −5.3 ps at cycle 31).
- **Filter, as built.** R1 at L = 20.06 (4.90 kΩ at tt, 0.89 of the first design) and C1 at 22 units (40.5 pF),
  which puts the zero near 800 kHz. This sits between the two: slow's top bandwidth below 6 MHz and fast's settling
  faster than the first trial's. The clean-clone rehearsal of commit be3b5e4 (schematic) met bandwidth, margin,
  lock time and the helper rules at every corner and read 5.03 ps of lock error at fast, still 0.6% over the row.

## Lock error at fast: three filters
| Filter | tt | slow | fast | Run |
|---|---|---|---|---|
| 5.49 kΩ, 25 units (before) | 2.69 ps | 1.66 ps | 4.21 ps | rehearsal of commit 6f87dc5; bandwidth 6.41 MHz and margin 49.5° missed at slow |
| 4.71 kΩ, 27 units | 3.57 ps | 2.28 ps | 5.275 ps | rehearsal of commit 8f27147 |
| 4.90 kΩ, 22 units (as built) | 3.54 ps | 2.27 ps | 5.03 ps | rehearsal of commit be3b5e4 |

All three are settling runs (behavioural clock path, every other block in transistors) at GAIN's code n = 8. The
model's step accounts for about 60% of the change from one filter to the next at fast and far less at tt, because
the settling run's error over cycles 31 to 40 is partly the deck's own start. Its held sample moves against the I
crossing by +6.5 ps over the first 20 cycles at fast while the divider and the sampler settle, and the loop follows
that as a slow disturbance. A filter with a higher R settles fast within the row but puts slow's top bandwidth over
6 MHz, so the row stays pending at fast with 5.03 ps. What would meet both is a smaller spread of K_d · R over
corners, or a deck that starts with the divider and sampler settled.

The filter is measured again by the `blocks` and `loop` benches in every run, so a change to it needs no new
`make params`; the curve and gain benches hold `vctrl` from a source and do not see it.

The spread of K_d · R itself stays at +20% and −8% about tt. The helper's change and the filter move the loop's
centre and leave the spread to the pump, so the design keeps only a few percent of margin: on the helper rules at
slow and fast, on slow's top bandwidth and on fast's lock error.

## Sizing runs (model, on the committed parameter and gain files of the repaired circuits)
We ran the model's loop figures on each corner's parameter file with the gain file merged, as the `blocks` bench
builds it, with R, C1 and the helper's unit scaled against the filter of R = 5.5 kΩ and 25 units. The lock time is
the model's worst over its lock runs.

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

For the second trial we took the `blocks` bench's parameter files of the first trial's rehearsal and the model's own
step from +22 ps over 41 cycles, whose largest error over cycles 31 to 40 stands for the settling run's lock error.
The model reads 2.62, 1.67 and 3.23 ps at tt, slow and fast where the settling run read 3.57, 2.28 and 5.275 ps, so
about 2 ps at fast comes from what the model does not carry. The settling run's held sample moves against the
crossing by +6.5 ps at fast over the first 20 cycles as the deck's divider and sampler settle (+7 ps at tt, +4 ps at
slow), and the loop follows that as a disturbance. Against the first trial, R and C1 were scanned and scored by the
smallest margin of slow's top bandwidth, every corner's margin and fast's lock error (model figure plus 2.05 ps):

| R, C1 units | bandwidth, all corners | margin, worst | fast lock error, model | tt, slow lock error, model |
|---|---|---|---|---|
| 1.00, 27 (first trial) | 3.39–5.69 MHz | 54.0° | 3.23 ps | 2.62, 1.67 ps |
| 1.04, 22 (as built) | 3.63–5.88 MHz | 51.5° | 2.82 ps | 2.43, 1.58 ps |
| 1.05, 21 | 3.69–5.92 MHz | 50.9° | 2.69 ps | 2.36, 1.55 ps |
| 1.176, 25 (the filter before) | 3.95–6.44 MHz | 49.3° | 2.43 ps | 1.92, 1.23 ps |

With R 1.04 and 22 units the model's lock time is 1.23, 1.90 and 1.40 µs at tt, slow and fast.

## Sizing on the new filter
`python3 model/phase_model.py --sizing` on the three `blocks` parameter files of the first trial's rehearsal (each
the committed file of `make params` with the filter measured again and the gain file merged) gives the products
K_pd · Kvco at the lock point that meet 3 to 6 MHz and 50° over the band's range: 481 to 775 at tt, 393 to 651 at
slow and 611 to 918 at fast (µA/rad · Hz/V). The shared window is 611 to 651, and tt's product at n = 8 is 629, at
1.003 of its centre. The window is only ±3% wide because the spread of K_d · R over corners is not repaired.
On the filter as built (the `blocks` parameter files of the rehearsal of commit f78d06a, R 4.90 kΩ, C1 40.5 pF) the
windows are 450 to 743 at tt, 372 to 630 at slow and 578 to 873 at fast. Each corner's own product at n = 8 lies
inside its window: 629 at tt, 617 at slow (2% under its top) and 699 at fast.
