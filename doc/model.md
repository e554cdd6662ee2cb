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
    held I = div_swing · sin(2π p_s) + kick_offset
    held Q = div_swing · cos(2π p_s) + kick_offset

Here v_r is the supply ripple. The timing error of the cycle is p_s wrapped to ±½ and divided by 1.6 GHz. The
sampler error, which `step_response` returns, is held I over `sampler_slope`. The comparators decide 1.25 ns after
the edge. `com_i` is high when held I + `cmp_offset` > 0, and `com_q` is high when held Q + `cmp_offset` < 0
(region II).

The rest of the cycle is cut into segments at every event, and no segment is longer than 1 ns. Currents are constant
within a segment, so the filter is solved exactly, and the phase is integrated by Simpson's rule:

| Source | Current into `vctrl` |
|---|---|
| Pump | −`pump_gm` · held I, from `loop_delay` after the edge for n · `tpul_quarter` (n = `tpul` + 5) |
| Pump offset | `pump_offset`, all the time while `pump_en` is high |
| Helper | ±`ifll_per_n` · n while its pump is on (below) |
| Preset | (tap − `vctrl`) / 8 kΩ while `preset` is high, tap 0.6, 0.9 or 1.2 V by `psel` |

The oscillator runs at f(`vctrl`) + `push_osc` · v_r, and the I clock at half of that. f is the quartic through the
band's five points `band_B_f_K`, continued straight with its end slope outside 0.5 to 1.3 V, with `vctrl` limited to
0 to `vdd`. Kvco is the quartic's slope.

The ÷16 is held while `div_rst` is high and is released on the first reference edge that finds it low. It then counts
rising I crossings, and `fb` rises at every 16th and falls 8 later, each `div_delay` + `div16_delay` + `fb_offset`
after the crossing. The plant finds each crossing inside its segment by Newton steps, so `fb` edges land at their
true times and a counter on `fb` counts true cycles.

The helper's three-state PFD compares reference and `fb` edges. With `en` low a pulse that is still high after `tdz`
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
| `+start_error=S` | timing error of the first sample | 0 |
| `+fb_offset=S` | extra delay in the `fb` path | 0 |
| `+ripple_vpp=V`, `+ripple_hz=HZ` | supply ripple, a sine starting at time 0 | none |
| `+ripple_mask=M` | paths that see the ripple: 1 oscillator, 2 divider, 4 output buffer, 8 sampling clock | 15 |
| `+lockin_from=S`, `+lockin_periods=N` | window over which the output error's component at the ripple frequency is measured | 0, 1 |
| `+trace=PATH` | one line a cycle: cycle, timing error, sampler error, `vctrl`, then `com_q`, `com_i`, `en`, `passed` | none |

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

Bandwidth and phase margin come from the plant's own equations, linearised. One reference cycle maps (v1, `vctrl`,
p) through the filter and the oscillator with the pump pulse placed exactly as in the plant, which gives the sampled
open loop L(z) and the reference-to-output transfer H(z). The model self-check runs the plant against these
equations and they agree within 1% of a 2 ps step over 80 cycles. We evaluate them at the `tpul_code` of the
parameter file over the preset band's whole `vctrl` range (0.5 to 1.3 V, 33 points), because Kvco falls towards the
top of the range. `bandwidth_mhz` is the sweep's point farthest outside 3 to 6 MHz, and `phase_margin_deg` is the
lowest margin. The loop-gain ratio is g_m · (A_d/2) · t_pul / T_ref · Kvco over 12.5 µA/rad × 40 MHz/V.

The lock time starts at the ÷16 release with the filter set for 3.2 GHz ± 16 MHz, at 64 starting phases and 8 `fb`
offsets over 625 ps, each run 900 cycles long. A run has locked at the first cycle after which the timing error stays
within 5 ps, with no passed pulse, to the end, provided that is at least 200 cycles. A run that does not lock makes
the figure infinite, and the number of such runs is printed.

Supply-induced jitter starts the loop at its lock point with 20 mV peak to peak of ripple on one path at a time, at
16 frequencies from 100 kHz to 30 MHz. After 2 µs the component of the output edge error at the ripple frequency is
measured over whole periods. The four paths are then added as if in phase, and the worst frequency is kept. The run
with all four paths together, whose signs follow the parameter file, is printed beside it.

The helper rules are checked for n = 5 to 12. The helper's average current at a 312 ps error must stay below a
quarter of I_sspd,max = g_m · A_d · t_pul / T_ref, `tdz_release` must exceed 1.2 · I_sspd,max · T_ref / I_fll, and
`tdz` − `tdz_release` must exceed 1.2 · 156.25 ps. The margins print as `helper_weak_margin`,
`helper_release_margin` and `helper_gap_margin`. The second rule implies the architecture's rule for `tdz`.

## Results

Model, hand-estimated parameters (`model/params/*.txt` before fitted files replace them, with `tdz` and
`tdz_release` from the `pfd` bench on the schematic), from `python3 model/phase_model.py model/params/CORNER.txt`:

| Figure | tt | slow | fast |
|---|---|---|---|
| Preset band, lock `vctrl` | 6, 0.735 V | 2, 1.041 V | 11, 0.994 V |
| `tpul_code` | 0 | 0 | 0 |
| Bandwidth, worst over 0.5 to 1.3 V | 1.97 MHz at 1.3 V | 1.71 MHz at 1.3 V | 1.89 MHz at 1.3 V |
| Bandwidth range | 1.97 to 4.61 MHz | 1.71 to 3.68 MHz | 1.89 to 4.59 MHz |
| Crossover and peaking at the worst point | 1.30 MHz, 2.6 dB | 1.13 MHz, 2.5 dB | 1.25 MHz, 3.1 dB |
| Phase margin, lowest | 56.1° | 56.7° | 52.1° |
| At the lock point: bandwidth, margin | 4.56 MHz, 60.2° | 3.05 MHz, 60.7° | 4.01 MHz, 60.2° |
| Loop-gain ratio over the range | 0.46 to 1.11 | 0.36 to 0.81 | 0.46 to 1.23 |
| Loop-gain ratio at the lock point | 1.10 | 0.68 | 1.08 |
| Lock time, controller on (N0 = 4) | 2.32 µs, every run locked | missed, 4.06 µs, every run locked | missed, 3.52 µs, every run locked |
| Lock time with N0 = 7 | 2.84 µs | 3.67 µs | 3.33 µs |
| Lock time, controller off | 448 runs unlocked | 412 unlocked | 323 unlocked |
| Supply-induced jitter, coherent sum | 5.5 ps at 1.3 MHz | 7.2 ps at 1.0 MHz | 5.2 ps at 1.3 MHz |
| Oscillator, divider, buffer, sampling clock | 1.88, 1.19, 1.00, 1.43 ps | 2.80, 1.21, 1.00, 2.18 ps | 2.12, 0.98, 1.00, 1.11 ps |
| Helper rules, worst margins (weak, release, gap) | +25%, +21%, +25% | −8%, +64%, +33% | +38%, +6%, +16% |

The pushing values behind the supply figure are the budget's allocations, not measurements.

The loop-gain ratio leaves 0.75 to 1.35 at every corner. At 1.3 V Kvco falls to 25 to 34 MHz/V, and at slow the 0.36
V divider swing and the lower g_m take about 30% off K_pd, which the gain step cannot see, so even the lock point
sits at 0.68. At slow the weak-helper rule fails because the smaller swing lowers I_sspd,max while I_fll stays.

Before the release threshold, 85, 115 and 93 runs at tt, slow and fast never locked, by the chatter at the dead-zone
edge described in the note "Dead-zone hand-over: chatter at the gate edge". Now every run locks, but the lock row
still misses at slow and fast. There the helper's own pull-in from 16 MHz takes longer than 3 µs, whatever the
hand-over does, as the note "Lock-time attempts at the dead-zone hand-over" shows.

A figure run took 61, 62 and 64 CPU-seconds at tt, slow and fast with the build already made. The Verilator build
adds about 40 CPU-seconds.
