# The loop bench

The closed loop is proven in two runs, because the 40-cycle deck of the whole core in transistors takes about
45 CPU-minutes a corner. `python3 benches/loop.py loop` (bench `loop`) makes both, and every figure it
prints names its run.

## Netlist split

The clock path is its own level, `hydrel_clock`, with two definitions that share one port list:

| File | Contents |
|---|---|
| `spice/hydrel_core.spice` | `hydrel_core` (bias, sampler, pump, loop filter, comparators, helper, reference distribution, clk25 divider) and `hydrel_helper` |
| `spice/hydrel_clock.spice` | `hydrel_clock` in transistors: `osc`, the coil, `outbuf`, `div2` and `div16` |
| `spice/hydrel_clock_model.spice` | `hydrel_clock` as a behavioural twin, fitted per corner |

A deck includes the core and one of the two clock files. Nothing else is rewired, so the settling run and the
transistor decks use the same core wiring. `fb` now enters `hydrel_helper` as an input, since the divide-by-16
moved into the clock path.

## Tuning curve and fit

The curve is one transient of `hydrel_core` with its loop opened by its own controls (`pump_en`, `fll_on` and
`dzac_en` low, preset off) and `vctrl` driven at the loop filter's node. The first point is the band's last known lock
voltage and runs 18 ns, past the oscillator's start-up drift (see the note on that drift). Two more points, 80 mV
below and above, follow as steps. Each step is read over the last 2.8 ns of a 14 ns segment, four time constants after
it, because the varactor wells follow `vctrl` through their feed resistors with about 2.7 ns. `vctrl_start_v` is where
a quadratic through the three points crosses 3.2 GHz, and `kvco_mhz_v` is its slope there. The preset band and the
pulse code are those of the block fits that the bench runs first, where the GAIN step's pick is made from the preset
band's frequencies at the ladder taps.

The bench runs the fits and the curve side by side in folders of its run (`fit/`, `curve/`), the curve on the preset
band that the fits picked on these circuits. When the fits pick another band, the curve runs again on theirs
(`curve_preset/`). The curve costs 6.35 CPU-minutes at tt on a quiet machine and about 6 to 7.5 with the machine
full, and it sits in front of the settling run. The loop gains (`gain/`) run beside the settling run and the ten
transistor cycles.

The same run gives the twin's parameters:

| Twin part | Fitted from |
|---|---|
| oscillator | frequency against `vctrl` (quadratic through the three points) |
| I and Q | harmonics 1, 3 and 5 of the differential, common mode and its second harmonic, all against half the oscillator's phase, over 15.2 to 18 ns |
| divider output resistance | the drop of `i_p` when 20 uA is drawn from it after the last point |
| divider output capacitance | 20 fF, an estimate for the 25 um follower, not fitted |
| divide-by-16 | reset release on a reference edge, count state and the I edge to `fb` delay, from the first `fb` edge |
| output buffer | swing, phase and common mode of `out_p` and `out_n` |

The twin's oscillator is a phase integrator, and its dividers are B-sources of that phase. The divide-by-16 is
XSPICE with every delay set (the defaults are 1 ns).

## Placing the phase step

Both loop decks place their reference inside the run, with ngspice stopping twice before the loop starts:

1. At 7.2 ns the I clock's period is read over the two falling crossings after 5.6 ns, and the first reference
   edge, the calibration edge, is moved to fall the wanted step before the next crossing near 8 ns.
2. The sampler reads that edge with the pump on and `vctrl` still held at its start, so the pump's answer goes into
   the hold. At 16 ns the period is read again, and the loop's first edge is placed near 18 ns at the calibration
   edge's offset from its crossing, moved by what the reading missed. Then `vctrl` is released.

The period is read two cycles clear of the reference edges, because each edge kicks the I clock by a few
picoseconds through the sampler. The sampler's reading is not the edge's offset from the crossing: it carries the
sampler's own offset and gain. The calibration edge is therefore placed at the wanted step itself, so the correction
stays small, and a step larger than 20 ps calibrates at 20 ps, inside the sampler's linear range. A first trial at tt
calibrated the transistor deck at +20 ps with the pump off and then read +14.7 ps for +10 ps. With the pump on and the
calibration at the step it read +11.15 ps. In the CI rehearsal the settling run read +20.90, +23.92 and +21.07 ps for
+20 ps (tt, slow, fast) and the transistor cycles +14.08, +13.47 and +13.80 ps for +10 ps. Between the calibration
edge and the loop's first edge the reading moved by only 0.3 to 0.8 of the edge's move,, so one calibration leaves
up to 4 ps. A second calibration edge would cost another 10 ns of each run.

`vctrl` is held through a bench switch (10 ohm on) from a source at `vctrl_start_v` until the second stop. The
oscillator starts from the `.ic` kick, and while its swing grows the varactors and their wells draw charge from
`vctrl` (`doc/failure_transistor_start_droop.md`). In the chip the loop closes from the preset with the oscillator
long since at full swing, and the hold gives the bench the same start.

The controls follow the loop's first edge: the divide-by-16 reset is released 2 ns before the calibration edge, so
`fb` lines up with the reference from there on, `dzac_en` rises 2 ns after the loop's first edge and `fll_on`
5 ns after it. The figures below are read from the loop's first edge on.

## Settling run

Every block but the clock path is transistors. The run starts at `vctrl_start_v`, places a +20 ps step, and runs
40 reference cycles. The step that the sampler reads is printed as `step_ps`. `lock_error_ps` is the larger of the
largest sampler error and the peak-to-peak crossing timing over cycles 31 to 40, void if `com_q` rose or a helper
pulse passed. The plot is `lock_transient.png`. Its maximum step is 12.5 ps, against 5 ps in the transistor decks,
because no 3.2 GHz node is left. At tt the first sampled error agreed with a 5 ps run to 0.01 ps.

## Ten transistor cycles

The whole core in transistors starts at `vctrl_start_v` with a +10 ps step placed the same way, and runs ten
reference periods from the loop's first edge. It prints:

| Figure | Meaning |
|---|---|
| `transistor_count_error` | largest departure from 32 oscillator cycles in any reference period, counting a missing or extra `fb` edge as 32 |
| `transistor_sign_ok` | 1 when the last sampled error is smaller than the first and `vctrl` moved the way that cuts it |
| `power_mw` | supply power over the ten periods |
| `transistor_startup_offset_mhz` | oscillator frequency minus 3.2 GHz before the calibration edge, still in start-up |
| `transistor_start_kick_v` | the tank's differential at the first time point: 0.1 V when the operating point kept the kick, near 0 when ngspice fell back to its transient operating point |

`transistor_cycles.csv` holds each cycle's sampled error and the `vctrl` just before its edge (the first row is the
starting step and `vctrl`), with the band and pulse code, for the comparison with the phase model. The plot is
`transistor_cycles.png`.

## Model comparison

The phase-domain model runs on the bench's own block fits with the preset band's curve replaced by the
quadratic through its own curve's three points on the whole core (`params_core_curve.txt` in the run folder), and
the loop gains that it measured in the core. It starts from the transistor cycles' first sampled error and `vctrl` and runs the same ten cycles, and
`model_error_pct` is the largest difference of the sampled errors as a share of the first error. Both sequences are
in the transistors' convention, and the model starts from and is read back through the held slope (the model's
notes, Model comparison).

The transistor deck's oscillator is still recovering from its start, and it drifts against its own curve by about
−1.5 MHz/µs at tt over the ten cycles. The bench times every oscillator period from the first loop edge to the last,
subtracts the model's oscillator at the deck's `vctrl` (the curve about the start, the gain on the 10 ns scale, the
lag), and fits what is left as an offset at the first edge and a drift (`transistor_osc_offset_mhz`,
`transistor_osc_drift_mhz_us`). The model carries both from its first edge. The score without them is printed as
`model_error_no_drift_pct` (`doc/failure_loop_gain.md`, The model against the ten transistor cycles).

## Time

The settling run and the transistor cycles are independent, so the bench runs them as two single-threaded ngspice
processes side by side (`HYDREL_LOOP_JOBS=1` runs them one after the other). Each is one ngspice process from start
to end, where the placing used to take two short runs of each deck in front of it. The 40-cycle whole-transistor
deck is kept as bench `loop_full` (`make loop-full`), outside CI, and `make loop-region2` keeps the region-II case on
the whole core. Both place their step in the same way and have not been rerun since the split.

The README gives the CPU minutes of each part at each corner from the last CI run. `doc/failure_ci_time.md` explains
what a loop deck costs and why.

Two runs of the identical tt curve deck read 3.20059 and 3.19992 GHz at 0.74 V; their waveforms differ from the first
time step (2 uV on `osc_p` at 50 fs). An earlier curve run read 3.2006 GHz at 0.74 V and put the lock point at 0.7294 V,
while a trial of the same deck from a copy of CI's header and netlist read 3.19992 GHz and 0.7415 V. The lock point
is therefore known to about 12 mV, which the plan's 20 mV allows, and the cause of the difference is not found.
