# Phase-domain model

The model follows the loop in phase, one reference cycle at a time. It is written in SystemVerilog so that the real
controller can run inside it. `hydrel_plant` in `model/hydrel_model.sv` stands for the whole analog core and has the
core's digital ports. `hydrel_model` in the same file wraps the plant around `hydrel_ctrl` and checks the dead-zone
rules with assertions. `model/phase_model.py` builds the plant once with Verilator, runs the scenarios and prints the
loop figures. Every figure below comes from the model.

## One reference cycle

The reference is ideal, with an edge every 10 ns. The plant keeps three states between edges: the loop filter's two
capacitor voltages (`vctrl` on C2, and C1 behind R) and the I phase p of the 1.6 GHz clock in cycles. At each edge
it reads the codes, which then hold for the cycle, and samples the I/Q pair:

    p_s = p(t) - f_I · (div_delay + push_div · v_r) + f_I · push_clk · v_r
    held I = A · sin(2π p_s) - kick_offset,   A = S_h / (2π f_I)
    held Q = A · cos(2π p_s) + kick_offset

Here v_r is the supply ripple and S_h is the held slope measured in the core (`held_slope_mv_ps` of the gain file),
so A is the held sample's crest. The plant's phase p counts positive with the oscillator ahead, and its held I is
the circuit's held sample with the sign turned. The timing error and the sampler error that the plant reports use
the transistor benches' convention instead, positive with the oscillator behind: the timing error is −p_s wrapped to
±½ and divided by 1.6 GHz, and the sampler error is −held I / S_h, the circuit's held sample over the held slope,
kick-back offset included. The comparators decide 1.25 ns after the edge. `com_i` is high when held I + `cmp_offset`
> 0, and `com_q` is high when held Q + `cmp_offset` < 0 (region II).

The rest of the cycle is cut into segments at every event, and no segment is longer than 1 ns. Currents are constant
within a segment, so the filter is solved exactly, and the phase is integrated by Simpson's rule:

| Source | Current into `vctrl` |
|---|---|
| Pump | −g_d · held I, from `loop_delay` after the edge for n · `tpul_quarter` (n = `tpul` + 5) |
| Pump offset | `pump_offset`, all the time while `pump_en` is high |
| Helper | ±`ifll_per_n` · n while its pump is on (below) |
| Preset | (tap − `vctrl`) / 8 kΩ while `preset` is high, tap 0.6, 0.9 or 1.2 V by `psel` |

The pump's conductance g_d = K_d / (S_h · t_pul,g) turns the held slope into the charge per picosecond K_d
(`kd_fc_ps`) that the gain bench measured in the core at its code (`gain_tpul`, pulse t_pul,g), so at any other code
the charge scales with the pulse width. `pump_gm` and `div_swing` from the block fits no longer enter the loop.

The oscillator runs at f(v_osc) + `push_osc` · v_r, and the I clock at half of that. f is the quartic through the
band's five points `band_B_f_K`, held at its end values outside the measured 0.5 to 1.3 V, where nothing is known
of the varactor. v_osc is `vctrl` behind a first-order lag of `osc_lag_ns`. While the loop is closed the frequency
moves from an anchor by r · (f(v_osc) − f(anchor)), with r = `kvco_loop_mhz_v` / `kvco_static_mhz_v`, so the loop
sees the static slope times r on the 10 ns scale. The anchor follows v_osc whenever the pump is off or the preset is
on, so the long counts of the calibration see the static curve.

The ÷16 is held while `div_rst` is high and is released on the first reference edge that finds it low. It then counts
rising I crossings, and `fb` rises at every 16th and falls 8 later, each `div_delay` + `div16_delay` + `fb_offset`
after the crossing. The plant finds each crossing inside its segment by Newton steps, so `fb` edges land at their
true times and a counter on `fb` counts true cycles.

The helper's three-state PFD compares reference and `fb` edges. As in the circuit, it arms on the first falling
reference edge that finds `fll_on` high, half a period after the rising edge on which the logic moved it, and takes no
edge before that; `fll_on` low resets it. With `en` low a pulse that is still high after `tdz`
passes whole, as a copy delayed by `tdz`, and raises `passed`. With `en` high the pump follows each PFD pulse, and a
pulse that is still high after `tdz_release` raises `passed` too. The dead-zone controller updates at each comparator
decision. `com_q` or a passed pulse sets `en`, and `en` clears after N0 decisions in a row with neither. `dzac_en`
low holds `en` low, and the gate alone then decides. If `en` rises during a gated pulse, the rest of the pulse
drives the pump at once and `tdz_release` counts from the pulse's start. `pd` stops the
oscillator, the pumps and the comparators. `clk25` is the reference divided by 4.

Simulation time is model time plus 1 ps, so that inputs set at time 0 are seen at the first edge.

## Hand-over rule

The helper wakes and sleeps at two thresholds of the PFD error. It wakes when `com_q` rises or a pulse longer than
t_DZ (`tdz`) passes the gate. Once awake it stays awake until N0 decisions in a row have seen `com_q` low and no PFD
pulse longer than the release threshold t_rel (`tdz_release`). For example, at tt with t_DZ = 2.5 ns and t_rel = 2.3
ns, a sampler point that sits 15 ps outside the gate lets one pulse through, and the helper then pulls the phase at
least 0.2 ns inwards before the count of N0 can begin. This replaces the rule that any N0 decisions with `com_q` low
and no pulse longer than t_DZ clear `en`. In the circuit the gate's timers run faster while `en` is high, so `passed`
carries both thresholds and the region counter is unchanged.

Two bounds hold t_rel. It must exceed I_sspd,max · T_ref / I_fll by 20%, or the sampler can balance the fully driven
helper at a point where `en` never clears. And t_DZ − t_rel must exceed a quarter period of the I clock (156 ps) by
20%, so that the sampler point reached after `en` clears lies inside t_DZ and no helper pulse passes after lock.

## Plusargs

| Plusarg | Meaning | Default |
|---|---|---|
| `+params=PATH` | parameter file, required; a missing, garbled or incomplete file stops the run with `$fatal` | |
| `+vctrl_start=V` | both filter capacitors at the start | 0.9 |
| `+start_error=S` | timing error of the first sample, positive with the oscillator behind | 0 |
| `+fb_offset=S` | extra delay in the `fb` path | 0 |
| `+ripple_vpp=V`, `+ripple_hz=HZ` | supply ripple, a sine starting at time 0 | none |
| `+ripple_mask=M` | paths that see the ripple: 1 oscillator, 2 divider, 4 output buffer, 8 sampling clock | 15 |
| `+lockin_from=S`, `+lockin_periods=N` | window over which the output error's component at the ripple frequency is measured | 0, 1 |
| `+trace=PATH` | one line a cycle: cycle, timing error, sampler error (both positive with the oscillator behind), `vctrl`, then `com_q`, `com_i`, `en`, `passed` | none |

`model/plant_bench.sv` holds the codes from `+band`, `+tpul`, `+n0`, `+psel`, `+pump_en`, `+fll_on`, `+dzac_en` and
`+preset`, releases the ÷16 at the first edge, and stops after `+cycles` reference cycles. It prints the number of
`fb` and `clk25` rising edges.

## Assertions

`hydrel_model` counts the decisions itself. After 64 decisions in a row with `com_q` low the loop counts as locked,
and from then on until `com_q` rises no helper pulse may pass. Each time `en` falls while the controller is enabled,
at least N0 clean decisions must have gone before. A failed assertion stops the run, and the count is printed at the
end.

## Loop figures

`python3 model/phase_model.py PARAMS [WORKDIR]` prints every figure as `name = value`. The build goes into WORKDIR,
or `$SIGNOFF_DIR/hydrel_model`, and is reused while the SystemVerilog sources are unchanged.

Bandwidth and phase margin come from the plant's own equations, linearised. One reference cycle maps (v1, `vctrl`, v_osc, p)
through the filter, the oscillator's lag and its gain on the 10 ns scale with the pump pulse placed exactly as in the
plant, which gives the sampled open loop L(z) and the reference-to-output transfer H(z). The model self-check runs the plant against these equations and
they agree within 1% of a 2 ps step over 80 cycles. We evaluate them at the `tpul_code` of the parameter file over the
preset band's whole `vctrl` range (0.5 to 1.3 V, 33 points), because Kvco and with it the loop gain vary over the
range. `bandwidth_mhz` is the sweep's point farthest outside 3 to 6 MHz, and `phase_margin_deg` is the lowest margin.
The loop-gain ratio is K_pd · Kvco over the nominal 9.4 µA/rad × 58.9 MHz/V, where K_pd = K_d(n) / (2π · 3.2 GHz ·
T_ref) is the average pump current per radian of the oscillator and Kvco is the loop's (r times the static slope).

The lock time starts at the ÷16 release with the filter set for 3.2 GHz ± 16 MHz, at 64 starting phases and 8 `fb`
offsets over 625 ps, each run 900 cycles long. A start that the band reaches only outside the measured 0.5 to 1.3 V is left out, and the
number of runs left out prints as `lock_starts_dropped`. A run has locked at the first cycle after which the timing error stays
within 5 ps, with no passed pulse, to the end, provided that is at least 200 cycles. A run that does not lock makes
the figure infinite, and the number of such runs is printed.

Supply-induced jitter starts the loop at its lock point with 20 mV peak to peak of ripple on one path at a time, at
16 frequencies from 100 kHz to 30 MHz. After 2 µs the component of the output edge error at the ripple frequency is
measured over whole periods. The four paths are then added as if in phase, and the worst frequency is kept. The run
with all four paths together, whose signs follow the parameter file, is printed beside it.

The helper rules are checked for n = 5 to 12. The helper's average current at a 312 ps error must stay below a
quarter of I_sspd,max = K_d(n) / (2π f_I T_ref), the crest of the sampling pump's average current as the loop sees
it, `tdz_release` must exceed 1.2 · I_sspd,max · T_ref / I_fll, and `tdz` − `tdz_release` must exceed 1.2 · 156.25
ps. The margins print as `helper_weak_margin`, `helper_release_margin` and `helper_gap_margin`. The second rule
implies the architecture's rule for `tdz`. Both currents scale with n, so the first two rules bound one ratio:
I_fll / I_sspd,max must lie between 1.2 · T_ref / `tdz_release` and T_ref / (4 · 312.5 ps) = 8. The bench prints
the ratio of the helper as built (`ifll_per_n`, about 17.5 µA · n at tt, following the pump's g_m times the divider's swing) as `helper_fll_ratio` and the bounds as
`helper_ratio_needed_min` and `helper_ratio_needed_max`.

## Parameters from the run

Every parameter of the model is measured in the same `signoff` run, at the bench's corner, from `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`. The `blocks` and `loop` benches each make their own, in folders under their run folder, and
share nothing:

| Step | Script | Output | What it gives the model |
|---|---|---|---|
| block fits | `benches/fit.py` | `fit/params.txt` | band table, preset band, GAIN's pulse code, divider, sampler, pump, comparator, PFD, helper, divide-by-16 and the loop filter |
| curve | `benches/loop.py curve` | `curve/curve.txt` | the preset band's curve on the whole core, its lock point, the tank's start and the behavioural clock's fit |
| loop gains | `benches/gain.py` | `gain/gain.txt` | the detector's charge per picosecond, the held slope, the oscillator's gain on the 10 ns scale and its lag, in the core |

The fits run first, because the curve needs the preset band and the gains need the code; the fits' own decks run
side by side where one needs nothing from another. The `blocks` bench starts the curve beside the fits, then the
gains, and appends the gains to the fit's file (`params.txt` in its run folder); the noise budget's decks start once
the fits are written and run beside the curve and the gains. The `loop` bench
runs the gains beside its settling run and its ten transistor cycles, and the model comparison reads the same kind of
file with the band's curve replaced by the core's.

The preset band and GAIN's code are the fit's own: the band whose 3.2 GHz point lies nearest 0.9 V, and the code
from the preset band's frequencies at the two ladder taps, measured on the tank with the real bias, divider, sampler
and buffer loads. Until this change the committed files took both from the `osc` bench's table, whose I/Q loads are
capacitor stand-ins. At fast the two differ by one code: the taps give 60.80 MHz/V on the fit's tank and 60.10 MHz/V
on the `osc` bench's table, either side of the boundary between n = 7 and n = 8 (60.8 MHz/V), so the loop now runs at
n = 7 at fast.



The model takes from the gain file:

| Key | Use in the model |
|---|---|
| `kd_fc_ps`, `gain_tpul` | charge on `vctrl` per picosecond of timing error at that code, scaled to other codes by the pulse width; sets g_d, K_pd and I_sspd,max |
| `held_slope_mv_ps` | held slope S_h: the held sample's crest, the sampler error, and the referral of sampler and divider noise |
| `kvco_loop_mhz_v`, `kvco_static_mhz_v` | their ratio r scales the static curve's slope in the loop |
| `osc_lag_ns` | the oscillator's lag behind `vctrl`, in the plant and the linear loop |
| `gain_band` | must be the preset band, and `gain_tpul` the fit's code, or the bench stops |

A changed cell therefore moves every figure that depends on it in the next run. `make param-check` runs the `blocks`
bench at tt on this tree and on a copy whose pump has the tail of its input pair at half width
(`tests/cases/pump_tail_half_width.patch`). On this tree's circuits (schematic, tt) it gave:

| Figure | As built | Tail at half width |
|---|---|---|
| pump g_m in the block fit | 0.400 mS | 0.257 mS |
| K_d in the core | 1.947 fC/ps | 1.246 fC/ps |
| bandwidth over the `vctrl` range | 4.52 to 5.02 MHz | 2.89 to 3.18 MHz, under the 3 MHz row |
| phase margin, worst | 54.5 deg | 53.4 deg |
| lock time | 1.51 us | 2.32 us |

The copy's run is `/tmp/p/halved3`, the tree's is the `blocks` bench of the clean-clone rehearsal. A first try halved
the pair itself (MQA and MQD), and K_d moved by only 0.3% (1.954 against 1.947 fC/ps), as it should for a pair near
weak inversion, whose g_m is set by its tail current. Halving every pump width of 0.84 um and above stopped the fit
instead, because the pulser then gave no pulse.

## Model comparison

The loop bench compares the model with the ten transistor cycles. Both sequences are sampler errors in the
transistor benches' convention, positive with the oscillator behind. The model starts from the timing error whose
held sample, read back through the held slope with the kick-back offset, equals the transistors' first sampler error,
and it is read back through that same conversion every cycle. So its first cycle agrees exactly, and the score
(`model_error_pct`, the largest difference over the first transistor error) measures the loop dynamics alone. A
sequence equal to the model's own response scores 0%, and one made with half the detector gain scores over 20%
(tests in `tests/test_loop.py`).

The plant takes the oscillator's own offset and drift as plusargs (`+osc_offset` in Hz at the first reference edge,
`+osc_drift` in Hz/s), both zero unless given. The loop bench gives it the drift that it measures on the transistor
deck's oscillator, so that a start-up drift of the deck is not read as a loop gain.

## Loop sizing

The loop is sized on the gains that the core shows. `python3 model/phase_model.py --sizing tt=P slow=P fast=P`
finds, at each corner, the range of K_pd · Kvco at the lock point for which the bandwidth stays within 3 to 6 MHz
and the phase margin at or above 50 degrees over the whole 0.5 to 1.3 V of the preset band, at n = 8 with the
corner's filter, delays and lag. The nominal sits at the middle (geometric) of the range that every corner shares.
GAIN cannot know its corner, so one constant serves them all: n · Kvco is aimed at 8 × 58.9 MHz/V (it was 8 × 57 before the fits moved into the run; `GAIN_PRODUCT` =
2,895 in `rtl/hydrel_ctrl.sv`, `pulse_code` in `benches/deck.py`), which is the nominal over the tt core's
K_pd at n = 8 (9.4 µA/rad, 1.18 µA/rad a quarter period).

On the provisional gain files of the next section (model, schematic block fits, `params.txt` of each `blocks` run
below), the figures are, in µA/rad × MHz/V:

| | tt | slow | fast |
|---|---|---|---|
| Window at C1/C2 = 16 | 399 to 650 | 338 to 573 | 495 to 739 |
| Window at C1/C2 = 12, same total capacitance | 394 to 671 | 336 to 504 | 489 to 743 |
| K_pd · Kvco at n = 8 | 558 | 246 | 842 |
| GAIN's code (chord over the ladder taps) | 3, n = 8 (59.8 MHz/V) | 3, n = 8 (57.1 MHz/V) | 2, n = 7 (61.0 MHz/V) |

The shared window is 495 to 573 and its centre 532, which is 0.95 of the tt gain at n = 8 with the band table's
59.3 MHz/V, or 1.20 of it with the 47 MHz/V that the ten transistor cycles suggested. The nominal, 9.4 µA/rad × 57
MHz/V = 536, lies 0.6% from the centre. C1/C2 = 12 narrows the shared window (the slow corner's margin sets its top)
and is not taken. The window spans only ±7.5%, while K_d at n = 8 is 0.46 and 1.53 of its tt value at slow and fast,
so no code picked from Kvco alone can serve all three corners. The detector gain must be held in the circuit
(`doc/failure_detector_gain_spread.md`).

## Results

Model on each corner's committed parameter and gain files (`make params` on this tree) with the loop filter measured
again and GAIN's code picked again, from the `blocks` bench of the clean-clone `.ci/run` rehearsal of this tree
(`signoff run signoff/hydrel.toml`).

| Figure | tt | slow | fast |
|---|---|---|---|
| Preset band, `tpul_code` | 6, 3 | 3, 3 | 10, 2 |
| K_d at that code, K_pd | 2.16 fC/ps, 10.8 µA/rad | 0.72 fC/ps, 3.58 µA/rad | 2.68 fC/ps, 13.3 µA/rad |
| Kvco in the loop at the lock point, lag | 61.8 MHz/V, 2.9 ns | 64.4 MHz/V, 3.8 ns | 61.8 MHz/V, 2.6 ns |
| Bandwidth, worst over 0.5 to 1.3 V (range) | 6.24 MHz (5.21 to 6.24), missed | 2.08 MHz (2.08 to 2.43), missed | 6.83 MHz (5.03 to 6.83), missed |
| Crossover and peaking at that point | 3.47 MHz, 1.5 dB | 1.31 MHz, 2.2 dB | 3.85 MHz, 1.7 dB |
| Phase margin, lowest | 54.1° | 57.4° | 55.1° |
| Loop-gain ratio over the range | 1.09 to 1.30 | 0.38 to 0.44 | 1.27 to 1.69 |
| Lock time, controller on (N0 = 4) | 1.66 µs, 512 runs | 3.78 µs, 1,024 runs, missed | 1.39 µs, 512 runs |
| Lock runs left out, start outside 0.5 to 1.3 V | 512 (−16 MHz) | 0 | 512 (−16 MHz) |
| Lock time, controller off | 192 runs unlocked | 448 unlocked | 66 unlocked |
| Supply-induced jitter, coherent sum | 2.64 ps | 7.27 ps | 2.01 ps |
| Integrated jitter, 10 kHz to 10 MHz | 0.32 ps | 0.57 ps | 0.32 ps |
| I_sspd,max at n = 8 | 21.5 µA | 7.2 µA | 30.5 µA |
| I_fll / I_sspd,max as built, and the range the rules allow | 7.28 (5.30 to 8) | 21.9 (5.30 to 8) | 5.14 (5.45 to 8) |
| Helper rules, margins (weak, release, gap) | +10%, +37%, +17% | −64%, +314%, +33% | +56%, −6%, +17% |

The gain aim was set on provisional gains (the block fits with 0.70 of the pump's charge), before the gain bench's
files existed. The committed files put the tt detector at 0.80 of its fit, so at n = 8 the tt loop runs 1.24 times
the nominal and its bandwidth reaches 6.24 MHz at the top of the band's range. On the committed files the sizing
(`python3 model/phase_model.py --sizing` on the three runs' `params.txt`) gives the windows 394 to 640 (tt), 330 to
559 (slow) and 491 to 730 (fast), a shared window of 491 to 559 and a centre of 524 µA/rad × MHz/V, which is 0.79 of
the tt product at n = 8. GAIN's aim should therefore move from n · Kvco = 8 × 57 to about 389 MHz/V (n = 6 at tt),
which would bring tt and fast inside 3 to 6 MHz. Slow would still miss, at 0.35 of tt's gain, until the detector
gain is held in the circuit (`doc/failure_detector_gain_spread.md`). The helper as built meets both rules at tt
only: at slow it is 2.7 times too strong for the weak-helper rule, and at fast its release threshold falls 6% short.

