# The loop bench

The closed loop is proven in two runs, because the 40-cycle deck of the whole core in transistors takes about
45 CPU-minutes a corner. `python3 model/characterise.py loop` (bench `loop`) makes both, and every figure it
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
pulse code are those of the corner's committed parameter file (`model/params`), where the GAIN step's pick is made
from the osc bench's table at the ladder taps; the bench refuses a file whose circuits have changed since `make
params`.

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

## Settling run

Every block but the clock path is transistors. The run starts at `vctrl_start_v` and runs 40 reference cycles. Its
first reference edge is placed in two short runs of the same deck up to just past the first edge: the first puts it
20 ps before a falling I crossing, and the second moves it once by what the sampler read. The crossing alone gave a
first sample near 39 ps at tt, for the +20 ps and the +10 ps step alike, so the second run stays. The step that the
sampler reads in the long run is printed as `step_ps`. `lock_error_ps` is the larger of
the largest sampler error and the peak-to-peak crossing timing over cycles 31 to 40, void if `com_q` rose or a
helper pulse passed. The plot is `lock_transient.png`. Its maximum step is 12.5 ps, against 5 ps in the
transistor decks, because no 3.2 GHz node is left. At tt the first sampled error agreed with a 5 ps run to 0.01 ps.

## Ten transistor cycles

The whole core in transistors starts at `vctrl_start_v` with the reference placed for +10 ps in the same two short
runs, and runs ten reference periods. It prints:

| Figure | Meaning |
|---|---|
| `transistor_count_error` | largest departure from 32 oscillator cycles in any reference period, counting a missing or extra `fb` edge as 32 |
| `transistor_sign_ok` | 1 when the last sampled error is smaller than the first and `vctrl` moved the way that cuts it |
| `power_mw` | supply power over the ten periods |
| `transistor_startup_offset_mhz` | oscillator frequency minus 3.2 GHz before the first edge, still in start-up |

`transistor_cycles.csv` holds each cycle's sampled error and the `vctrl` just before its edge (the first row is the
starting step and `vctrl`), with the band and pulse code, for the comparison with the phase model. The plot is
`transistor_cycles.png`.

## Model comparison

The phase-domain model runs on the corner's committed parameter file with the preset band's curve replaced by the
quadratic through this bench's three points on the whole core (`params_core_curve.txt` in the run folder). It starts
from the transistor cycles' first sampled error and `vctrl` and runs the same ten cycles, and `model_error_pct` is the
largest difference of the sampled errors as a share of the first error.

## Time

The settling run and the transistor cycles are independent, so the bench runs them as two single-threaded ngspice
processes side by side after the curve (`HYDREL_LOOP_JOBS=1` runs them one after the other). The 40-cycle
whole-transistor deck is kept as bench `loop_full` (`make loop-full`), outside CI, and `make loop-region2` keeps the
region-II case on the whole core. Both use the new tuning curve and have not been rerun since the split.

| Corner | Curve | Settling run with its two placing runs | Ten transistor cycles with theirs | Whole bench | Wall time |
|---|---|---|---|---|---|
| tt | 12.67 | 39.25 | 34.55 | 86.87 | 55.11 |
| slow | 11.65 | 37.05 | 33.49 | 82.70 | 51.88 |
| fast | 15.00 | 42.62 | 39.62 | 97.92 | 61.47 |

CPU minutes of each part and wall minutes of the bench, from the CI rehearsal (`signoff run`), where about eight
ngspice processes shared the 8 cores. A process gets much less done a CPU-minute on the full machine: the block fit
at tt took 3.8 CPU-minutes alone and 12.7 in an earlier rehearsal (`doc/failure_ci_time.md`).

Two runs of the identical tt curve deck, one in the rehearsal and one from the project folder with the same header,
netlist and cells, read 3.20059 and 3.19992 GHz at 0.74 V; their waveforms differ from the first time step (2 uV on
`osc_p` at 50 fs). The lock point that the curve gives is therefore known to about 12 mV, the plan's 20 mV allows
it, and the cause of the difference is not found.
