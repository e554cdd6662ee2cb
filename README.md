# Hydrel

Hydrel is a 3.2 GHz sub-sampling PLL in transistors on SKY130 (1.8 V), multiplying a 100 MHz reference for the
forwarded clock of a die-to-die link. The reference edge samples the 1.6 GHz quadrature outputs of a CML divide-by-2.
The I samples drive a differential sub-sampling pump, so the divider adds no noise in band. The Q samples tell a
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

Every figure below is from the schematic (no layout is drawn yet). "Run" names the command that printed it, from the
repository's root.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Lock error, cycles 31 to 40 after a +20 ps step, tt | 9.76 ps, missed (crossing timing 1.1 to 1.5 ps) | at most 5 ps | `make loop` (bench `loop`, tt) |
| Lock error, cycles 31 to 40 after a +20 ps step, slow / fast | 57.7 / 9.25 ps, missed (slow still drifting at cycle 40) | at most 5 ps | `signoff run signoff/hydrel.toml` (bench `loop`, every corner) |
| Supply power of the locked loop, tt | 23.4 mW | at most 36 mW | `make loop` (bench `loop`, tt) |
| Lowest band frequency, tt / slow / fast | 2.950 / 2.811 / 3.097 GHz | at most 3.12 GHz | `signoff sim signoff/hydrel.toml osc --corner C` |
| Highest band frequency, tt / slow / fast | 3.437 / 3.297 / 3.581 GHz | at least 3.28 GHz | same |
| Smallest band overlap, tt / slow / fast | 15.3 / 3.7 / 23.2 MHz | at least 1 MHz | same |
| Helper wakes and corrects, fb 4 ns early and late | 1 at tt | 1 at every corner | `signoff sim signoff/hydrel.toml helper --corner tt` |

Block figures at tt, each from `signoff sim signoff/hydrel.toml BLOCK --corner tt`:

| Block | Figures |
|---|---|
| bias | 19.9 uA at each of six outputs, `vvar` 1.21 V, 0.33 mW with the six sinks, start-up 0.92 us |
| osc | band 6 holds 3.2 GHz near 0.65 V with Kvco about 67 MHz/V, 1.17 V differential swing, start-up 1.7 ns, 8.8 mW |
| div2 | 473 mV differential peak at 3.2 GHz input (508 at 2.9, 438 at 3.5 GHz), crossing slope 4.96 mV/ps, quadrature error -1.9 degrees, 7.3 mW |
| sampler | ref to switch gate 37.6 ps, slope 4.47 mV/ps, kick-back 13.6 mV, 0.03 mW |
| pump | g_m 0.414 mS, pulse 1.269 ns at tpul = 3 (0.785 to 1.872 ns over the codes), K_pd 13.1 uA/rad, 0.99 mW |
| comparator | decision in 1.03 ns at 1 mV and 0.58 ns at 10 mV, 12 uW |
| dzac | `en` rises 225 ps after `com_q`, clears after exactly N0 = 4 clean cycles, restarts on `passed` |
| pfd | t_DZ 2.50 ns (2.47 slow, 2.42 fast), whole pulses passed, 36 uW |
| fll_pump | 98.6 / 157.3 / 235.2 uA up at tpul = 0 / 3 / 7, within 2.7% over `vctrl` 0.5 to 1.3 V |
| div16 | divides by 16 at 1.64 GHz, first stage toggles to 4.5 GHz, `fb` 1.14 ns after the releasing edge, 0.47 mW |
| loop_filter | 5.49 kOhm, 46.1 pF, 2.90 pF, preset taps 0.603 / 0.902 / 1.201 V |
| outbuf | 553 mV differential peak into 50 fF, duty 49.84%, 5.6 mW |

The rows that are not met yet, and the parts not built yet, are listed in `signoff/pending` with their reasons.

## Running it

The project needs the `signoff` sign-off command, xschem, ngspice, GNU make and the SKY130 kit under `$PDK_ROOT`,
with Python 3. The Python packages that the project imports (numpy, matplotlib and pytest) are listed in
`requirements.txt`, and `make deps` installs them and checks every import; `make loop`, `make loop-region2`,
`make plots` and `make test` run it first, so a missing package stops a run before its first simulation.
`signoff` judges every row; only its last line SIGNOFF PASS means signed off. Today the run ends SIGNOFF OPEN,
because the rows in `signoff/pending` are still open.

```
make loop    # the locked transistor loop at tt: lock error, power and doc/plots/lock_transient.png
make test    # what CI runs: netlists, unit tests, then signoff run on every configuration in signoff/
```

Other targets are `make netlist` (xschem netlists into `build/`), `make benches` (every block bench at tt) and
`make loop-region2` (one transistor run from a 250 ps step, outside CI).

## The loop bench

`model/characterise.py loop` runs through `signoff` with the corner's models and netlists. It first measures the
tuning curve of the preset band with every block that loads the tank and the I/Q clock, picks the `vctrl` for
3.2 GHz and the `tpul` code that brings K_pd Kvco nearest nominal, then moves the first reference edge until the
first sample shows about +20 ps. The whole transistor deck then runs 40 reference cycles with trap and a 5 ps
maximum step. The lock error is read two ways per cycle (held I sample over the I slope, and the unwrapped
falling-crossing time), and it is void unless `com_q` stayed low and no helper pulse passed in cycles 31 to 40.
Per-cycle errors land in `cycles.csv` in the run folder.

CPU minutes of the `loop` bench a corner, from the `.ci/run` rehearsal on a clean clone of this tree, where the
three corners ran side by side:

| Corner | 40-cycle deck | Whole bench |
|---|---|---|
| tt | 41.3 | 45.5 |
| slow | 39.9 | 44.4 |
| fast | 42.4 | 47.8 |

That is over the 30 minutes a corner that the specification allows before the two-run form must replace the deck,
so the two-run form is pending. The same rehearsal took 51 minutes of wall time on 8 cores (`spec` 2,876 s, the
planted fault 175 s).

The lock row is not met yet. The attempts and what each showed are in `doc/lock_attempts.md`.

## Where the first cut differs from the plan

These are schematic results at tt unless a corner is named, from the block benches above.

- Kvco is about 67 MHz/V in the band that holds 3.2 GHz, not 40 MHz/V, and it falls by a third above 1.1 V. The
  MIM bank moves by about 11% over the corners, so the bands had to span 2.95 to 3.44 GHz at tt, and the varactor
  span was raised with them to keep adjacent bands overlapping at slow (`doc/failure_osc_corner_range.md`,
  `doc/failure_osc_kvco_window.md`). The loop bench therefore picks n = 5 quarter periods (tpul = 0), as the gain
  step would.
- The pump's pulse starts 1.97 ns after the reference edge rather than 1.25 ns, because the eight quarter periods
  are counted after the reference is resynchronised to the I clock. Its width follows the codes as planned.
- `fb` rises 1.14 ns after the releasing reference edge rather than within one 1.6 GHz period. That is well inside
  the 2.5 ns dead zone, so the helper still starts silent.
- The helper's current follows the pulse code, 20 uA times n, so both of the helper's rules hold at every code
  (second review, S3).
- `div2` shapes its latch outputs so that the I/Q clock is near-sinusoidal at the sampler
  (`doc/failure_div2_square_output.md`); its swing at slow is 0.36 V rather than 0.5 V.

## Plots

`doc/plots/tuning_curves.png` is written by `make plots` (`model/plot_tuning.py`) from the `osc` bench logs of the
last `signoff run`. `doc/plots/lock_transient.png` and `doc/plots/region2.png` are written by `make loop` and
`make loop-region2` (`model/characterise.py`). All three are schematic results.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells |
| `spice/` | core netlist, helper wiring and the coil model |
| `benches/` | ngspice decks, one per block, and the behavioural loop |
| `model/` | loop characterisation and the lock measurement |
| `signoff/` | configuration, the locked limits (the sampler's and pump's wait for their layouts) and the pending list |
| `tests/` | unit tests, planted faults |
| `doc/` | design review, design failure notes, plots |
