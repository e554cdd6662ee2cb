# Loop gain in the core: where the pump's charge goes

The phase-domain model takes the detector's gain from block fits: the sampler's held slope (`sampler_slope`), the
pump's conductance (`pump_gm`, measured with the pair's gates on ideal sources at 0.75 V) and the pulse width of n
quarter periods. Three transistor runs of the closed loop followed the model only with the loop gain at 0.55 to 0.60
of the model's. The `gain` bench (`benches/gain.py`) measures both gains inside the whole core, with the loop opened by
the core's own controls and `vctrl` held by a bench source, so the charge that the pump delivers is the integral of
that source's current over each reference period.

## How the bench measures

The first reference edge is placed on the I crossing and its held sample is read as an error, as the loop bench
calibrates. Every later edge is placed from the crossing extrapolated to it, at +20, -10, 0, +10 and -20 ps from the
pump's balance (held sample zero), which is where the loop locks. At tt the balance sits 12.4 ps before the I
crossing. After the last edge the reference is stopped and the held `vctrl` steps by +40 mV and then -80 mV, each held
for 11 ns, and the oscillator's period-by-period frequency is fitted to a gain behind a first-order lag plus a slow
drift. One ngspice run of 90 ns does both.

| Figure | Meaning |
|---|---|
| `kd_fc_ps` | charge onto `vctrl` per ps of timing error, line through the five edges (errors -20 to +20 ps) |
| `kd_local_fc_ps` | the same through the three edges within 10 ps of balance |
| `held_slope_mv_ps` | held differential I sample, read 0.9 ns after the edge, per ps |
| `kd_r` | `kd_fc_ps` times `lf_r`: area of the proportional step on `vctrl`, mV ns per ps of error |
| `kvco_loop_mhz_v`, `osc_lag_ns` | oscillator gain and lag fitted over the 22 ns of steps |
| `kvco_static_mhz_v` | slope of the committed whole-core curve at the same `vctrl` |

## Figures at tt

From `signoff sim signoff/hydrel.toml gain --corner tt` (schematic). The run stopped in its last fit on an error-sign
check since corrected, and the figures are that run's waveforms read by the corrected `benches/gain.py`.

| Figure | In the core | Block fit | Ratio |
|---|---|---|---|
| detector gain, +-20 ps line | 1.342 fC/ps | 1.689 fC/ps | 0.795 |
| detector gain, +-10 ps | 1.473 fC/ps | 1.689 fC/ps | 0.873 |
| held slope | 4.578 mV/ps | 4.509 mV/ps | 1.015 |
| pulse width | 0.775 ns | 0.777 ns | 0.997 |
| `kd_r` | 7.37 mV ns/ps | | |
| oscillator gain, 10 ns scale | 57.6 MHz/V, lag 2.89 ns | 55.3 MHz/V static | 1.042 |

## Where the charge is lost

The bench splits the ratio of the +-20 ps line into four factors, each a slope against the error (tt, schematic,
same run):

| Part | Factor | How it is read |
|---|---|---|
| held sample against the fit's slope | 1.015 | held differential 0.9 ns after the edge |
| pulse width against n quarters | 0.997 | `xcore.xpump.pulse_n` crossings |
| held sample during the pulse | 0.967 | mean of `si_p - si_n` over the pulse against the 0.9 ns reading |
| charge per held volt-second against `pump_gm` | 0.811 | the rest |

So the sampler and the pulse are as fitted, and charge sharing on the hold capacitors costs about 3%: the held
differential jumps by a few millivolts as the pulse starts and stays there. The loss is in the pump's pair, which
delivers less charge per held volt in the core than on ideal sources. The switch currents split the pair's part:

- The NMOS steering switch (`xmsx`) carries 1.260 fC/ps and the PMOS switches 0.055 fC/ps, so the PMOS servo adds
  about 4% of the gain in the core, where the block fit saw it take about 1%. The charge of a cycle depends little on
  the cycle before (-0.052 fC/ps, 4%).
- The pair compresses. Charge per held millivolt falls from 0.338 fC/mV over the middle three edges (held -35 to
  +55 mV) to 0.30 fC/mV over all five (held -75 to +104 mV), which is the step from the +-10 ps figure to the
  +-20 ps one.
- The held common mode is the divider's, 0.703 to 0.720 V in the pulse, where the fit drove 0.75 V. The pump's tail
  (`cs` at 0.12 to 0.15 V) is in triode. The pump fit's deck at tt with its inputs at 0.71 V gives 362.4 fC/V
  against 372.7 fC/V at 0.75 V (`fit.pump_run` with `COMMON_MODE` set, code 0, `vctrl` 0.7467 V), a 2.8% loss.
- Near balance the NMOS switch still carries 0.315 fC per held millivolt in the core against 0.358 in the pump fit's
  deck at the same common mode. The held common mode in the core rises with the held differential (16 mV over the
  five edges), which through the tail raises both halves' current and takes back part of the differential charge.
  That remainder is not yet split (see below).

## Slow and fast

From `signoff sim signoff/hydrel.toml gain --corner slow` and `--corner fast` (schematic). The slow run is the
bench as committed. The fast run's waveforms were read by the corrected `benches/gain.py` as at tt.

| Figure | tt | slow | fast |
|---|---|---|---|
| `kd_fc_ps`, +-20 ps line | 1.342 | 0.536 | 1.923 |
| block fit | 1.689 | 0.924 | 2.579 |
| `kd_ratio` | 0.795 | 0.580 | 0.746 |
| `kd_local_fc_ps`, +-10 ps, and ratio | 1.473, 0.873 | 0.561, 0.607 | 2.251, 0.873 |
| `held_slope_mv_ps`, and ratio to the fit | 4.578, 1.015 | 3.028, 1.142 | 6.565, 1.129 |
| pulse width ratio | 0.997 | 1.017 | 0.991 |
| held sample during the pulse | 0.967 | 0.963 | 0.978 |
| charge per held volt-second against `pump_gm` | 0.811 | 0.519 | 0.682 |
| PMOS switches' share of the gain | 4.1% | 7.9% | 3.3% |
| `kd_r`, mV ns/ps | 7.37 | 3.52 | 8.83 |
| `kvco_loop_mhz_v`, `osc_lag_ns` | 57.64, 2.89 | 60.52, 3.85 | 57.78, 2.64 |
| `kvco_static_mhz_v`, ratio | 55.34, 1.042 | 53.86, 1.124 | 55.09, 1.049 |

The pair's charge per held volt near balance, in the core and in the pump fit's deck with its inputs at the core's
held common mode and at 0.75 V (`fit.pump_run` with `COMMON_MODE` set, `vctrl` at the corner's lock point), shows
that the common mode is the main loss at slow and none at fast:

| Corner | held common mode | in the core | fit deck, core's common mode | fit deck, 0.75 V | common-mode factor | rest |
|---|---|---|---|---|---|---|
| tt | 0.71 V | 338 fC/V | 362 fC/V | 373 fC/V | 0.97 | 0.93 |
| slow | 0.567 V | 193 fC/V | 192 fC/V | 350 fC/V | 0.55 | 1.00 |
| fast | 0.845 V | 365 fC/V | 453 fC/V | 443 fC/V | 1.02 | 0.81 |

At slow the pump's tail sits at 0.045 V (`cs`), so the divider's low common mode (0.554 V in the committed curve)
halves the pair's gain, and that is the whole of the pair's loss there. At tt and fast a rest of 0.93 and 0.81 of
the pair's gain on ideal sources at the same common mode is not yet split. Its candidates are the held common mode
following the held differential (33 mV over the five edges at fast) and the pump's bias current from the core's bias
cell where the fit uses an ideal 20 uA.

## Committed gain files

The tables above are at pulse code 0 (n = 5). Once GAIN aimed at n = 8, `make params` ran the bench at each
corner's new code and committed its `gain.txt` as `model/params/CORNER.gain.txt`, which the model, the noise budget
and the logic bench read (`make params` on this tree, schematic):

| Figure | tt | slow | fast |
|---|---|---|---|
| code, n | 3, 8 | 3, 8 | 2, 7 |
| `kd_fc_ps`, and ratio to the block fit | 2.165, 0.80 | 0.719, 0.58 | 2.683, 0.75 |
| `held_slope_mv_ps` | 4.579 | 3.028 | 6.603 |
| pulse width ratio | 1.042 | 1.051 | 0.993 |
| charge per held volt-second against `pump_gm` | 0.78 | 0.50 | 0.68 |
| `kd_r`, mV ns/ps | 11.89 | 4.72 | 12.33 |
| `kvco_loop_mhz_v`, `osc_lag_ns` | 57.64, 2.89 | 60.52, 3.85 | 58.09, 2.59 |
| `kvco_static_mhz_v` | 55.34 | 53.86 | 55.09 |

K_d · R at slow is 0.40 of tt's, where the plan allows ±8%. The loss split is the same as at n = 5.

## The oscillator on the loop's scale

The oscillator follows `vctrl` through a lag of 2.9 ns at tt (3.85 at slow, 2.64 at fast), which is the varactor
wells' 3 kOhm feed, and its gain on the 10 ns scale is 4 to 12% above the static curve's slope, never below it. The varactors' gate node behind its 5.6 kOhm feed moves only
1.5 mV (at most 2.1 mV) for the 40 mV step, so the varactor pulling its own gate costs nothing measurable, and the
gate-to-well voltage reaches 94% of the step 11 ns after it. The oscillator is not where the loop gain goes.

## Repair

The pump fit should drive the pair at the divider's common mode of each corner (`clk_i_cm` in the committed curve,
0.711, 0.554 and 0.853 V), or the model should take `kd_fc_ps` from this bench's gain file. In the circuit, the
pair's tail needs headroom at slow: the held common mode is the divider's, so either the divider's output common
mode is raised at slow or the tail is sized to stay in saturation at 0.05 V (or the pair made PMOS). The +-20 ps line
also shows the pair compressing beyond about 50 mV of held input, which a longer pair or a wider tail would ease.

## On the repaired circuits
The gain bench on the PMOS-pair pump, the windowed pulser, the divider with gate-capacitor loads and the helper's
V/I converter (`make curve` on this tree, schematic; the gain file at fast from `signoff sim signoff/hydrel.toml
gain --corner fast` after the stop fix in `doc/failure_core_operating_point.md`), at GAIN's code n = 8 at every
corner:

| Figure | tt | slow | fast |
|---|---|---|---|
| `kd_fc_ps`, and ratio to the block fit | 1.948, 0.89 | 1.960, 1.01 | 2.145, 0.83 |
| `held_slope_mv_ps`, and ratio to the fit | 4.421, 0.98 | 4.769, 1.00 | 4.900, 1.03 |
| pulse width ratio | 1.039 | 1.051 | 1.005 |
| charge per held volt-second against `pump_gm` (`conductance_ratio`) | 0.89 | 0.99 | 0.80 |
| `kd_r`, mV ns/ps | 10.70 | 12.86 | 9.85 |
| `kvco_loop_mhz_v`, `osc_lag_ns` | 62.18, 3.02 | 58.81, 3.58 | 61.96, 2.56 |
| `kvco_static_mhz_v` | 58.76 | 54.84 | 59.24 |
| bench CPU minutes | 18.7 | 17.4 | 19.2 |

The PMOS pair removed the slow corner's triode loss: slow now gives all of its fitted charge, where it gave 0.58.
K_d · R is 12.86 at slow against 10.70 at tt and 9.85 at fast, +20% and -8% about tt, where the plan allows ±8%.
The held slope is within 3% of the fit everywhere and the width within 5%, so the spread is the pair's conductance in
the core: 0.89 and 0.80 of `pump_gm` at tt and fast, 0.99 at slow. Where tt and fast lose the rest is not yet split;
the NMOS steering switch carries 97 to 100% of the charge (`pmos_share` 0.01 to 0.03), so the PMOS halves are not it.
With GAIN's code the same at every corner, the slow loop runs about 15% above tt's and misses the bandwidth (6.41 MHz)
and phase margin (49.5 deg) rows in the `blocks` bench, which are pending.

What the figures point at, not yet tested: the block fit drives the pump at a fixed 0.75 V common mode from a fixed
20 µA bias, while in the core the pair sits at the divider's common mode (0.54, 0.78 and 0.97 V at slow, tt and
fast, from the curve files) and takes its current from the constant-gm bias cell. The in-core loss grows with that
common mode (0.99, 0.89 and 0.80 of the fit), as a PMOS pair whose tail loses headroom would. The design quantity is
K_d · R itself, which needs the pair's g_m to follow 1/R of the filter's resistor at the core's own common mode. The
next attempts are a pump fit at each corner's common mode and bias, and then either a common-mode level for the held
samples that does not spread by 0.43 V over corners or a tail sized for 0.97 V.

The loop bench in the clean-clone rehearsal on these circuits (schematic) still finds the model faster than the ten
transistor cycles at every corner, by 26.7%, 30.1% and 27.6% at tt, slow and fast. At tt both start at +13.88 ps;
at cycle 5 the model reads +7.31 against +9.80 ps, and at cycle 10 -0.76 against +2.90 ps. The model overshoots
zero by cycle 9 while the transistors are still at +4 ps, so either the transistors' loop gain is lower than the gain
bench's figures in the closed loop, or they settle towards a resting error of a few picoseconds that the model does
not carry; the gain bench's own balance point sits 11.9, 5.5 and 16.0 ps from the crossing (`balance_offset_ps`).
Which one it is has not been run yet; fitting the ten cycles with a gain and a resting error as two free figures would
split them.

## The model against the ten transistor cycles: three attempts
The figures in this section come from the loop bench's own files (`transistor.txt`, `transistor_cycles.csv` and
`params_core_curve.txt`) of the clean-clone rehearsal of commit 6f87dc5 (schematic), read again by scripts outside
the bench. Each attempt runs the plant as the bench does, from the transistors' first error and `vctrl`.

| Attempt | What was run | tt | slow | fast |
|---|---|---|---|---|
| as the bench ran it | model on the gain bench's figures | 26.7% | 30.1% | 27.6% |
| 1 | best K_d scale alone, and best `vctrl` start offset alone | 1.5% at 0.625 K_d; 5.0% at −3.75 mV | 1.0% at 0.625; 5.5% at −3.25 mV | 11.6% at 0.575; 8.3% at −4.5 mV |
| 2 | oscillator gain and lag as free figures | 2.2% at 0.65 of `kvco_loop_mhz_v` | 1.5% at 0.60 | 9.6% at 0.65, lag 12 ns |
| 3 | the transistor oscillator's own drift carried by the model | 9.7% | 6.8% | 23.3% |

**Attempt 1.** A loop gain of about 0.62 of the gain bench's fits the transistors within 1 to 2% at tt and slow,
and a resting offset alone does not. Yet `vctrl` in the transistor deck climbs like the model's at full gain (+5.0,
+8.0 and +9.8 mV over the first three cycles at tt, against +6.2, +9.4 and +10.6 mV), so the pump delivers its
charge and the loss lies between `vctrl` and the phase.

**Attempt 2.** The oscillator's gain alone fits just as well at 0.60 to 0.65 of the gain bench's figure. We then
timed every oscillator period of the deck and set the frequency against the band's curve at `vctrl` behind the
lag. Fitted with a drift term, the transistor oscillator's gain is 58.2 MHz/V at tt and 53.2 at slow, the static
slopes (58.8 and 54.8). What is left is a drift of its own, −0.06 MHz at the first loop edge falling to −0.23 MHz
at the tenth (−1.5 MHz/µs at tt, −1.1 at slow, −2.0 at fast). This is the tank's AC-coupled bias still recovering
from the kick at the deck's start (`doc/failure_oscillator_startup_drift.md`). Over ten cycles it moves the phase by
about 3 ps, which is the gap at cycle 10. So the oscillator's gain is not low, and the gain fits of attempts 1 and 2
were standing in for a drift that the model does not have.

**Attempt 3.** The loop bench now fits that drift as a line (offset at the first loop edge, slope) to the deck's
own oscillator periods against the model's oscillator at the deck's `vctrl`, and the plant carries it from the first
edge (`+osc_offset`, `+osc_drift`). The figure without it is printed beside as `model_error_no_drift_pct`. The
drift is a property of the deck's start, not of the loop, and the fit takes two figures from the oscillator alone,
so a loop gain error still shows (a test scores half the gain over 20%). On the rehearsal's files this gives 9.7%
at tt and 6.8% at slow.

In the loop bench itself, on the parameter files that `make params` made again for the larger helper unit and with
the filter as built (rehearsal of commit f78d06a, schematic), the row reads 8.16%, 5.80% and 10.30% at tt, slow and
fast, and 27.0%, 30.3% and 83.7% without the drift. The new curve at fast puts the 3.2 GHz point 0.59 MHz away from
where the transistor oscillator starts (`transistor_osc_offset_mhz` −0.594), which the offset term takes up. The row
is met at every corner.

On the rehearsal files of commit 6f87dc5, fast stayed over 20%. Its first transistor cycle moves the wrong way (14.30 to 15.44 ps) while `vctrl` rises by
6.6 mV, and the oscillator's residual at that cycle is under 0.03 MHz, so the frequency does not explain it. The
timing error read from the I clock's crossings does fall (0.70, −0.15, −1.82 ps). What moves is the held sample's
offset against the crossing, which the model holds fixed (`kick_offset`). Sampler error less timing error is
13.6 ps at the first loop edge and 15.6 ps at the second at fast, and it creeps to 17.4 ps by the tenth, against
11.6 to 12.6 ps at tt. The divider's held output is still settling at fast when the loop closes. This, too, belongs
to the deck's start, and it is not carried by the model.

The repair at the cause is a deck that starts with the tank's bias nodes settled, which needs about 100 ns more of
the whole core before the first edge (roughly twice the deck's 28 CPU-minutes) and is not done.
