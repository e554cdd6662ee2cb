# Hydrel

Hydrel is a 3.2 GHz sub-sampling PLL in transistors on SKY130 (1.8 V), multiplying a 100 MHz reference for the
forwarded clock of a die-to-die link. The reference edge samples the 1.6 GHz quadrature outputs of a CML divide-by-2.
The I samples drive a differential sub-sampling pump, so no divide-by-32 sits in the locked loop. The divide-by-2 is still sampled every cycle, and its noise reaches the output in band like the sampler's (`doc/noise_budget.md`). The Q samples tell a
dead-zone controller when the phase error has left plus or minus pi/2, and only then is the frequency-locked helper
(PFD, pump and TSPC divide-by-16) let through. Near lock the helper stays silent and keeps its noise out of the loop.

## Block diagram

```
 ref ──┬──────────────► sampler ◄── I/Q 1.6 GHz ── div2 ◄──┬── osc + coil (3.2 GHz) ──► outbuf ──► out_p/out_n
       │                 │    │                      │     │        ▲
       │                 │ I  │ Q                    │ I   │        │ vctrl
       │                 ▼    ▼                      ▼     │        │
       ├──► pump ◄── si  comparators ─ com_q ─► dzac  div16 ─ fb    │
       │     │                         passed ──► │ en    │         │
       │     │                                    ▼       ▼         │
       ├─────┼───────────────────────────────────► pfd (dead zone) ─► fll_pump
       │     ▼                                                       │
       │   loop_filter ◄─────────────────────────────────────────────┘
       └──► ÷4 ──► clk25 (logic)
```

Each leaf block is an xschem schematic in `xschem/`; the core that wires them, the coil model and the helper wiring
are SPICE in `spice/`. The table of ports and the plan behind every block are in the architecture; the findings of
the design review and the test that covers each are in `doc/design_review.rst`.

## Results

The sampler and the pump are drawn in Magic, and every bench and both loop runs simulate their extracted netlists
(capacitance only); every other block is its schematic. "Extracted" in the last column marks a figure that rests on
those two drawn blocks. "Model" marks a figure of the phase-domain model on parameters that the bench measured in the
same run at that corner: the block fits, the preset band's curve on the whole core and the loop gains in the core.
Every figure is from the clean-clone `.ci/run` of commit 2e38e8f at tt, slow and fast, whose circuits and benches
this tree keeps. Every corner runs at n = 8, the code that the block fits pick
from the preset band's chord over 0.6 to 1.2 V. The logic counts between the ladder's own taps, which follow vdd,
and at slow it picks n = 9 (see Where the design differs from the plan), so the slow figures are at n = 8, not at
the code that GAIN would set. Jitter is an estimate from `.noise` and the oscillator's impulse sensitivity, never
from a noiseless transient.

| Row | tt | slow | fast | Limit | Bench, view |
|---|---|---|---|---|---|
| Lowest band frequency | 2.934 GHz | 2.811 GHz | 3.053 GHz | at most 3.12 GHz | `osc`, schematic |
| Highest band frequency | 3.418 GHz | 3.305 GHz | 3.525 GHz | at least 3.28 GHz | `osc`, schematic |
| Smallest band overlap | 15.5 MHz | 9.5 MHz | 19.4 MHz | at least 1 MHz | `osc`, schematic |
| Band chosen at one temperature end still reaches 3.2 GHz at the other (margin) | 202 mV | 180 mV | 239 mV | at least 0 (own row) | `osc`, schematic |
| Integrated jitter, 10 kHz to 10 MHz | 0.44 ps | 0.39 ps | 0.45 ps | at most 1.5 ps at slow (stretch 1.2) | `blocks`, estimate, extracted |
| Reference spur, lock-state ripple and kick-back summed in phase | -77.2 dBc | -73.6 dBc | -79.9 dBc | at most -40 dBc (stretch -45) | `blocks`, estimate, extracted |
| Supply-induced jitter, 20 mV pk-pk, 100 kHz to 30 MHz | 3.95 ps | 10.20 ps, missed | 2.08 ps | at most 10 ps | `blocks`, model, extracted |
| Bandwidth over the band's `vctrl` range | 4.07 to 4.64 MHz | 4.13 to 4.97 MHz | 3.49 to 4.72 MHz | 3 to 6 MHz | `blocks`, model, extracted |
| Phase margin, worst over the range | 54.2 deg | 52.9 deg | 51.0 deg | at least 50 deg | `blocks`, model, extracted |
| Lock time from 16 MHz, 64 phases, 8 `fb` offsets | 1.74 us (1024 runs) | 2.34 us (512 runs) | 1.80 us (1024 runs) | at most 3 us | `blocks`, model, extracted |
| Lock time with the controller disabled | 460 runs unlocked | 192 unlocked | 408 unlocked | printed only | `blocks`, model, extracted |
| Helper rules for n = 5 to 12 (I_fll / I_sspd,max) | met (7.48) | met (6.43) | missed (8.31) | both hold (own row) | `blocks`, model, extracted |
| Net current on `vctrl` at zero input, at GAIN's code | 0.427 uA, missed | 0.317 uA, missed | 0.708 uA, missed | at most 0.2 uA (own row) | `balance`, extracted |
| Output duty cycle over 20 mismatch samples | 49.64 to 50.19 % | 49.64 to 50.29 % | 49.70 to 50.18 % | 47 to 53 % | `buffer`, schematic |
| Lock error, cycles 31 to 40 after +20 ps | 5.44 ps, missed | 4.44 ps | 6.88 ps, missed | at most 5 ps | `loop`, settling run (behavioural clock path), extracted |
| Oscillator cycles per reference period, largest departure from 32 | 0 | 0 | 0 | 0 | `loop`, ten transistor cycles, extracted |
| Correction of a +10 ps step has the right sign | 1 | 1 | 1 | 1 | `loop`, ten transistor cycles, extracted |
| Supply power of the locked loop | 27.0 mW | 24.9 mW | 30.9 mW | at most 36 mW at tt | `loop`, ten transistor cycles, extracted |
| Model against the ten transistor cycles, with the deck's oscillator drift carried | 6.5% | 15.4% | 26.6%, missed | at most 20 % | `loop`, model and extracted |
| Helper wakes and corrects, `fb` 4 ns early and late | 1 | 1 | 1 | 1 (own row) | `helper`, extracted |
| Helper stays asleep at the CLOSE hand-over, `fb` over the divide-by-16's window | 1 | 1 | 1 | 1 (own row) | `helper_close`, schematic |
| Logic bench failures, unknown outputs after reset | 0, 0 | | | 0, 0 | `logic`, no corners |

In the `helper_close` runs no `passed` pulse rose and `en` stayed low, and the charge on `vctrl` over three cycles
was at most 1.2e-6, 1.9e-6 and 2.3e-6 pC at tt, slow and fast. `phase_margin_fits`, the model on the block fits'
gains alone, read 57.10 deg at tt (`fit_model`). At fast the ten transistor cycles start from a power-up's node
voltages with the tank kicked (`doc/failure_fast_operating_point.md`).

The lock runs leave out and count the 512 starts whose `vctrl` lies outside the measured 0.5 to 1.3 V, where nothing
is known of the varactor: at tt those from +16 MHz (above 1.3 V), at slow those from -16 MHz (below 0.5 V). The loop gains that the model takes are measured in the core by the `gain`
bench (`doc/failure_loop_gain.md`). With the drawn pump the detector's charge per picosecond in the core is 1.78,
1.64 and 2.00 fC/ps at tt, slow and fast, and the oscillator follows `vctrl` with a lag of 3.02, 3.58 and 2.59 ns.
The loop filter and the helper's unit current were sized on the schematics' gains (`doc/failure_loop_centre.md`),
and on the drawn blocks the bandwidth, margin and lock-time rows still hold at every corner. Four rows that the
schematics met now miss: the lock error at tt, the helper rules at fast (I_fll / I_sspd,max 8.31 against 8), the
supply-induced jitter at slow (10.20 ps against 10), and the model against the ten transistor cycles at fast
(26.6%). The fast deck now starts with the tank kicked, where ngspice's transient op had dropped the kick and the
model read 33.5%, and what sets the rest of the difference there has not been analysed
(`doc/failure_pump_in_loop.md`, `doc/failure_sampler_in_loop.md`). At tt and slow the model follows the ten transistor cycles once it carries the
deck's own start-up drift, which the loop bench measures in the same deck; without it the score reads 16.3 and 14.0%.
Those rows and the rest of the misses are in `signoff/pending` with their
reasons. The model's own figures and the loop sizing are in `doc/model.md`. The noise budget's contributions by source are in `doc/noise_budget.md`, and the phase noise by
source is `doc/plots/phase_noise.png`.

Block figures at tt, each from `signoff sim signoff/hydrel.toml BLOCK --corner tt`. The entries for the bias,
oscillator and PFD are from the runs that came with their last change, the sampler's from that command with and
without `--schematic` on a tree with the sampler's layout key, and the pump's from `signoff sim signoff/pump.toml pump
--corner tt` with and without `--schematic`.

| Block | Figures |
|---|---|
| bias | `vvar` from two stacked diodes, 1.39 / 1.32 / 1.23 V at -40 / 27 / 125 C; oscillator tail current flat within 1% over temperature (23.0 uA at tt) |
| osc | band 6 holds 3.2 GHz at 0.77 V with MIM capacitors standing in for the divider's load; in the whole core it does so at 1.036 V (the `loop` bench's curve at tt in the clean-clone `.ci/run` of commit 2e38e8f); Kvco 55 to 62 MHz/V over 0.5 to 1.3 V, within 0.92 to 1.04 of its chord; 10.4 mW |
| div2 | 366 mV differential peak at 3.2 GHz input (393 at 2.9, 341 at 3.5 GHz), crossing slope 4.36 mV/ps, common mode 777 mV, quadrature error -2.1 degrees, 6.6 mW |
| div2_slope | held I sample 3.78 mV/ps of timing error with the divider driving the sampler (3.79 at slow, 4.02 at fast), from a tail current that no longer follows the load resistor (see Attempts at a regulated divider slope) |
| sampler | schematic without its wire loads: clock delay 31.9 ps, held slope 4.46 mV/ps, kick-back 15.0 mV, pedestal -2.1 mV; extracted 41.7 ps, 4.41 mV/ps, 13.1 mV, 0.7 mV (`doc/layout_sampler.md`) |
| pump | schematic: g_m 0.444 mS, K_pd 13.9 uA/rad at tpul = 3, zero-input current -0.093 uA, 2.20 mW; extracted: 0.470 mS, 14.7 uA/rad, -0.190 uA, 3.41 mW (`doc/layout_pump.md`) |
| comparator | decision in 1.03 ns at 1 mV and 0.58 ns at 10 mV, 12 uW |
| dzac | `en` rises 232 ps after `com_q`, clears after exactly N0 = 4 clean cycles, restarts on `passed` |
| pfd | armed on the first falling reference edge after `fll_on` rises; t_DZ 2.50 ns (2.41 fast); release threshold with `en` high 2.27 ns (2.19 fast), whole pulses passed, 38 uW; at slow the plain bench's operating points stop on the varactor model's `cosh` overflow, as they did before the arming flip-flop, and the block fits of the `blocks` bench read 2.52 and 2.27 ns there in the clean-clone `.ci/run` of commit 2e38e8f |
| fll_pump | 82.1 / 131.0 / 196.0 uA up at tpul = 0 / 3 / 7; unit current 16.5 uA from (vdd - vref) over a res_high_po, so it follows the pump's g_m times the divider's swing within -1.3 to +4.1% over corners (see Helper pump current) |
| div16 | divides by 16 at 1.64 GHz, first stage toggles to 4.5 GHz, 0.47 mW |
| loop_filter | 4.90 kOhm, 40.5 pF, 2.90 pF, preset taps 0.603 / 0.902 / 1.201 V |
| outbuf | 553 mV differential peak into 50 fF, 5.6 mW |

## Drawn blocks

The sampler and the pump are drawn in Magic, each by one script in `layout/` that `make layout` runs in batch, and
`signoff/sampler.toml` and `signoff/pump.toml` judge each drawn block at the three corners: DRC in KLayout and Magic,
LVS, and the block's own row on its extracted netlist. Both ended SIGNOFF PASS on this tree's drawings (each
`signoff run` of the configuration, run on the tree before the loop took the two blocks).

| Figure | tt | slow | fast | Limit | Run |
|---|---|---|---|---|---|
| `ref` to the sampler's switch gates | 42.0 ps | 50.5 ps | 26.5 ps | at most 60 ps | `sampler`, extracted |
| Pump's net current at a zero held sample | -0.190 uA | -0.165 uA | -0.124 uA | within 0.2 uA | `pump`, extracted |
| The same with the planted layout fault | -0.799 uA | -0.523 uA | -1.088 uA | caught | `pump`, extracted, fault |

The sampler (`doc/layout_sampler.md`, `doc/plots/layout_sampler.png`) has its four switches and their dummies in one
row, the clock driver in the middle and an H tree that gives every switch gate the same wire. The pump
(`doc/layout_pump.md`, `doc/plots/layout_pump.png`) has its analog core in the top cell, with the pair in common
centroid, the steering switches mirrored and the dump and `vctrl` trunks side by side, and its pulser as one subcell
along the bottom edge behind a row of substrate ties. The planted layout fault
(`tests/faults/pump_held_sample_by_pulse.patch`) runs the held sample `si_p` between two pulse lines; DRC and LVS
pass on it and the pump's row catches it. In the core the drawn pump leaves more net current on `vctrl` than its own
bench shows, because its held samples track the 1.6 GHz input there; the wiring that set it and the rows that the
drawn blocks now miss are in `doc/layout_pump.md` and `doc/failure_pump_in_loop.md`.

## Running it

The project needs the `signoff` sign-off command, xschem, Magic, ngspice, Icarus Verilog, Verilator with a C++
compiler, GNU make and the SKY130 kit under `$PDK_ROOT`, with Python 3, and KLayout's Python module in `$PYTHON_EXE`
for the layout picture. The Python packages that the project imports (numpy,
matplotlib and pytest) are listed in `requirements.txt`, and `make deps` installs them and checks every import.
`signoff` judges every row, and only its last line SIGNOFF PASS means signed off. Today the run ends SIGNOFF OPEN,
because the rows in `signoff/pending` are still open.

```
make test         # what CI runs: netlists, unit tests, then signoff run on every configuration in signoff/
make loop         # the loop bench at tt, with its two plots in doc/plots/
make loop-full    # the 40-cycle whole-transistor loop at tt, outside CI
make close        # the whole core in transistors started at the CLOSE hand-over, at every corner, outside CI
make crossings    # each block bench at the range's crossings, into doc/crossings.md, outside CI
make param-check  # the blocks bench at tt on this tree and on a copy with the pump pair's tail at half width
make layout       # the sampler and the pump drawn by their Magic scripts into build/layout
make layout-plots # doc/plots/layout_sampler.png and layout_pump.png from the GDS
```

Other targets are `make netlist`, `make benches` (every block bench at tt), `make loop-region2` and `make plots`.

## Benches

| Bench | What it runs | Rows |
|---|---|---|
| `osc` | every band at five `vctrl` points on the real bias cell, and the preset band at -40 and 125 C | range_low, range_high, band_overlap, temperature_drift |
| `buffer` | oscillator and output buffer into 50 fF a side, 20 fixed-seed mismatch samples a corner | duty |
| `balance` | sampler, pump, gated helper, loop filter and varactor wells with `vctrl` held at 0.5 to 1.3 V | balance_offset |
| `blocks` | `benches/blocks.py`: the block fits, the preset band's curve and the loop gains in the core, all made in the run at the corner, then the phase-domain model (`model/phase_model.py`) and the noise budget and spur (`model/noise_budget.py`) | jitter, spur, supply_jitter, bandwidth, phase_margin, lock_time, helper_rules |
| `fit_model` | `benches/blocks.py fits`: the block fits alone at tt, then the phase-domain model on the loop gains that they imply, with no deck on the core; the planted filter fault reruns this bench | phase_margin_fits |
| `loop` | `benches/loop.py loop`: its own block fits, curve and loop gains, the two-run form (see below) and the model held to its transistor cycles | lock_typical, lock_corners, lock_transistor_count, lock_transistor_sign, power, model_agreement |
| `helper` | the core's helper wiring with `fb` 4 ns early and late | helper_direction |
| `helper_close` | the helper with the core's `clk25` path, its enables from a `dfrtp_1` on `clk25` as the logic raises them at CLOSE, `fb` from the divide-by-16 released on a reference edge at eight I phases over one 1.6 GHz period | helper_close_asleep |
| `logic` | `tb/run_logic.py`: Icarus reset test, Verilator bench around the model at every corner's table, cold start of the whole model | logic_bench, logic_reset |

The block benches, `div2_slope`, `fit`, `loop_full`, `loop_region2` and `close` feed no row, so `signoff run` does not run
them. Every model figure rests on simulations that the bench itself made at its corner from `$SIGNOFF_NETLIST`
(`doc/model.md`, Parameters from the run). No parameter file is committed.

CPU minutes a corner in the clean-clone `.ci/run` of commit 2e38e8f (the drawn sampler and pump extracted), where the
benches ran side by side on the 8 cores beside the drawn blocks' own configurations, as each bench printed them. A
process gets about half as much done a CPU-minute on the full machine as alone (`doc/failure_ci_time.md`), so these
are CI's figures, not a quiet machine's. The plain decks print no CPU time, so their rows give the wall minutes of
their single ngspice process from the run folder's files.

| Bench | tt | slow | fast | Parts, tt |
|---|---|---|---|---|
| `loop` | 72.2 | 66.8 | 83.3 | settling run 23.5, ten transistor cycles 19.0, loop gains 12.8, curve 9.2, fits 7.7; 60.5, 64.6 and 74.1 wall minutes |
| `blocks` | 49.7 | 49.5 | 56.8 | loop gains 12.7, spur decks 16.7, curve 9.5, fits 7.6, the rest the plant's runs and the noise decks |
| `fit_model` | 8.1 | | | the fits and the model, at tt alone |
| `logic` (no corners) | 4.0 | | | 240 CPU seconds |
| `osc` | 6.6 | 6.4 | 6.8 | wall minutes |
| `helper` | 4.9 | 5.3 | 5.5 | wall minutes |
| `helper_close` | 7.4 | 6.2 | 9.8 | wall minutes |
| `balance` | 8.3 | 7.1 | 9.9 | wall minutes |
| `buffer` | | | | 60 mismatch runs, 6.8 wall minutes in all |

Summed over the three corners, the benches of the spec check took about 482 CPU-minutes in that run (the plain decks
counted at their wall minutes). `.ci/run` took 86.5 minutes, where `signoff` gave the spec check 76.4 and the
planted faults 7.5 (3 of 3), with `signoff/sampler.toml` (its spec check 12.2 minutes) and `signoff/pump.toml`
(15.1, and 12.5 for its planted fault) beside the spec check, both SIGNOFF PASS. The run shared the machine with
`make close`, whose runs had the lowest scheduling priority. The planted faults rerun `helper` at every corner,
`fit_model` at tt and `logic` once. `make signoff` runs the drawn blocks' configurations beside the loop's, two
benches at a time each, and each holds two of the machine's slots while it runs. The benches' own ngspice runs take
one slot each out of one a core (`benches/deck.py`), in the order in which they asked, a thread's later runs keeping
the place of its first. The block fits run their independent decks side by side, and the `blocks` bench runs the
noise budget's decks beside its curve and gain deck. The `loop` and `blocks` benches may run 115 minutes each. What
the earlier arrangements cost is in `doc/failure_ci_time.md`.

## The loop bench

The closed loop is proven in two runs, because the 40-cycle deck of the whole core in transistors takes about 90
CPU-minutes a corner. On this tree `make loop-full` at tt gave no figure: its curve took 14.2 CPU-minutes and its
40-cycle deck was still running when `signoff`'s 120-minute limit stopped the bench, because it shared the machine
with two CI rehearsals. Its last figure is from the loop filter before this one (5.49 kOhm, 25 units of C1) and the
helper's first unit current: it locked from a +21.8 ps step with no helper pulse and read a lock error of 0.80 ps
over cycles 31 to 40 at 24.9 mW (n = 8, schematic, `doc/plots/loop_full.png`). The clock path (oscillator, coil, output buffer, divide-by-2 and
divide-by-16) is its own level, `hydrel_clock`, with a transistor definition in `spice/hydrel_clock.spice` and a
behavioural twin with the same ports in `spice/hydrel_clock_model.spice`. Every loop deck instantiates `hydrel_core`
and opens or closes the loop with the core's own controls.

`make close` starts the whole core in transistors at the CLOSE hand-over, its enables from a `dfrtp_1` on `clk25` as
the logic raises them, and runs 80 cycles at every corner. It locked at every corner with the helper asleep and a
count error of 0: 0.39, 2.10 and 1.97 ps over cycles 71 to 80 at tt, slow and fast (tt and slow on commit 0da4ddb,
fast on commit e1892c5; transistor runs with the sampler and pump extracted, no noise sources;
`doc/failure_helper_close_handover.md`).

The bench first runs the block fits at its corner, then measures the preset band's curve on the whole core with the
loop open, three points around the last known lock voltage, and fits the twin to the same run. The settling run has every block but the clock path in transistors and runs
40 reference cycles from a +20 ps step. It gives `lock_error_ps`, read as the larger of the largest sampler error and
the peak-to-peak crossing timing over cycles 31 to 40. Beside it, ten reference cycles of the whole core in
transistors start in lock with about +10 ps. They give the cycle count, the sign of the correction and the power.
Each deck places its step inside its own run from a calibration edge, with `vctrl` held at its start until just
before the loop's first edge and the tank kicked about the common mode it oscillates at. The model, on the bench's own
block fits and loop gains with the band's curve from its own curve on the whole core, is then started from the transistor cycles' first sampled error and `vctrl` and compared cycle by cycle. It carries the
transistor oscillator's start-up drift, fitted in the same deck to the oscillator's periods against the model's
oscillator. `doc/loop_bench.md` has the details, and the
attempts on the lock row are in `doc/lock_attempts.md`.

## Where the design differs from the plan

- Kvco is about 60 MHz/V rather than 40. It is flat over the whole `vctrl` range, because each varactor now sits
  across the differential swing (`doc/failure_osc_kvco_compression.md`). The gain step aims n times Kvco at
  8 x 58.9 MHz/V, inside the loop gains that meet bandwidth and phase margin at every corner. The aim was
  8 x 57 until the fits moved into the run. The fits read the preset band's chord over the ladder taps as 59.3,
  57.2 and 60.8 MHz/V at tt, slow and fast, and 60.8 sat on the boundary between n = 7 and n = 8, where the
  fast loop at n = 7 missed the transistor sign and model rows (`doc/failure_gain_boundary.md`). At 8 x 58.9 every
  corner's chord over 0.6 to 1.2 V lies more than 3% from a boundary, and the block fits pick n = 8 at all three.
  The preset taps are a ladder on vdd, though, so at slow (1.71 V) the 0.6 V and 1.2 V taps lie 0.57 V apart. On
  the slow chord of 57.2 MHz/V GAIN's count difference is then about 167, under the n = 8 boundary of 171 counts,
  and GAIN picks n = 9 at slow on the circuit's own taps. The logic bench's plant holds its taps at 0.6, 0.9 and
  1.2 V at every corner, which is why its cold start shows n = 8 there.
- The pump's input pair is PMOS on a tail from `vdd`, folded onto the steering nodes, because no NMOS pair keeps
  its tail in saturation over the divider's common-mode spread (`doc/failure_pump_headroom.md`). The divider's
  shaping loads are gate capacitors and its tails take a fixed current through the replica, so the held slope no
  longer follows the load's R C (Attempts at a regulated divider slope, second round). The helper pump's unit
  current is the divider's swing reference over a resistor of the pump bias's type (`doc/helper_current.md`).
- The hand-over has a release threshold. While `en` is high, a PFD pulse longer than about 0.9 t_DZ still counts as
  passed, so `en` clears only once the helper has pulled the phase well inside the sampler's hold range
  (`doc/failure_deadzone_edge_chatter.md`).
- `vvar` falls about 0.96 mV/C, which keeps a band's 3.2 GHz point within 20 mV from -40 to 125 C
  (`doc/failure_temperature_drift.md`).
- The pump's PMOS halves are fed from a replica of its NMOS outputs and servoed so that the dump node follows
  `vctrl`, because a fixed feed leaves a net current on `vctrl` (`doc/failure_vctrl_balance.md`,
  `doc/balance_attempts.md`).
- The loop filter's R is 0.89 of the planned 5.5 kOhm and the helper's unit current 1.23 times its first size, to
  centre the loop and the helper rules on the gains measured in the core, whose K_d · R spreads +20% and -8% over
  corners (`doc/failure_loop_centre.md`).

## Plots

`doc/plots/tuning_curves.png` is written by `make plots` from the `osc` bench logs. `doc/plots/lock_transient.png`
(settling run) and `doc/plots/transistor_cycles.png` are the `loop` bench's at tt, as `make loop` writes them, here
from the CI rehearsal at n = 8. `doc/plots/loop_full.png` is written by `make loop-full`, and `doc/plots/region2.png`
by `make loop-region2`, from the run before the clock path was split. `doc/plots/phase_noise.png` comes from the noise
budget at slow in the `blocks` bench of the same CI rehearsal, and `doc/plots/tuning_curves.png` from its `osc` bench.
The phase noise is an estimate. Those plots are from schematic runs; the drawn blocks' runs now title theirs with the
view. `doc/plots/layout_sampler.png` and `doc/plots/layout_pump.png` are drawn from the GDS by `make layout-plots`.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells |
| `spice/` | core netlist, clock path and its behavioural twin, helper wiring and the coil model |
| `benches/` | ngspice decks, one per block, the balance and buffer benches, and the bench scripts beside them: block fits, loop characterisation, loop gains, crossings and the shared deck building |
| `layout/` | the Magic scripts that draw the sampler, the pump and its pulser, and the layout pictures' script |
| `rtl/` | the control logic, `hydrel_ctrl` |
| `tb/` | the logic's reset test, its bench around the model, the cold start and their runner |
| `model/` | the phase-domain model and its parameter files, the noise budget |
| `signoff/` | the loop's configuration and the drawn blocks' own, the locked limits and the pending list |
| `tests/` | unit tests, test cases, planted faults |
| `doc/` | design review, notes on the logic, model, noise budget and loop bench, design failure notes, plots |
