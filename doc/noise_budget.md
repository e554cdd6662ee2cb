# Noise budget

The specification's jitter row (10 kHz to 10 MHz, at most 1.5 ps rms at the slow corner) is held against an
estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so we never read jitter
from a transient run. `model/noise_budget.py` builds it instead from device noise at the circuit's bias points and
from simulated sensitivities, shapes each source by the loop, and integrates the result. It also gives the reference
spur from a short transient of the sampler, pump and loop filter. Every figure on this page is a schematic
estimate.

## How the estimate is made

**Oscillator.** The oscillator runs at the preset band and the `vctrl` of 3.2 GHz, with the loads and bias
stand-ins of the oscillator testbench, for 30 ns so that the varactor gate bias and the period settle. A second run,
identical up to that point, then takes 36 small charge kicks spread over the cycle: 24 into `osc_p` (40 fC) and 12
into the centre tap (120 fC), six periods apart. The shift of the later zero crossings gives the impulse sensitivity
in radians per coulomb. The kicks alternate in sign, because a slow drift of the period would otherwise look like a
mean sensitivity. `osc_n` takes the sensitivity of `osc_p` half a cycle later.

The sources come from `.noise` at 16 bias points of the cycle. The tank nodes and the centre tap are held at their
voltages from the settling run, and the noise current into each holding source is read device by device. Noise near
DC reaches the carrier through the cycle's mean of sensitivity times noise amplitude (this is how flicker is
upconverted), and white noise near the harmonics through its variance over the cycle. The coil's resistors count only
near the harmonics, since their low-frequency current just circulates in the coil.

**Control voltages.** The loop filter's noise at `vctrl` (preset switch open) and the noise at a varactor gate
(`vvar` from the bias block and the gate's own bias resistor) move the frequency through Kvco. A gate resistor moves
half of the differential varactor, and `vvar` moves all of it.

**Detector side.** Each of these is referred to the loop's input in radians of the oscillator:

| Source | Bias point | Conversion |
|---|---|---|
| Pump | in its pulse (`pulse_n` high, `pulse_b` low), `vctrl` held at the lock voltage | noise current into `vctrl`, white part times t_pul/T_ref and flicker part times its square, over K_pd |
| Sampler and divider | switches tracking the divider at the I crossing, held samples loaded by the pump and comparators | differential noise on the hold capacitors integrated to 1 THz, read once a reference cycle (2σ²/f_ref), over the held slope measured in the core |
| Sampling clock | the sampler's own inverter at its trip point (the core feeds `ref` straight to it) | noise on the switch-gate node over that node's falling slew from the spur run |
| Reference | none, assumed | −150 dBc/Hz at 100 MHz, 30.1 dB higher at 3.2 GHz |

The reference floor is an input figure taken from the architecture's budget, not a simulation.

**Loop.** The open loop is G(s) = K_pd Z(s) 2πKvco/s e^(−s t_d) / (1 + s τ_osc). K_pd is the detector gain measured
in the core (`kd_fc_ps` of the corner's gain file, scaled from its code to the pulse code by the pulse width, over
2π · 3.2 GHz · T_ref), Kvco is the preset band's slope times `kvco_loop_mhz_v` / `kvco_static_mhz_v`, and τ_osc is
the oscillator's lag `osc_lag_ns`. The filter is Z(s) = (R + 1/sC1) in parallel with 1/sC2, and t_d the
sampling-plus-pulse delay. Oscillator-side sources go through
1/(1 + G) and detector-side sources through G/(1 + G). The jitter of each source is the square root of its phase noise
integrated from 10 kHz to 10 MHz, divided by 2π · 3.2 GHz, and the total is their root sum of squares.

The parameters come from the corner's committed parameter file in `model/params/` and the gain file beside it. In the `blocks` bench its loop
filter elements are measured again at the run (see the model's notes), and the `noise` bench reads the file as it is.

The `blocks` bench of the clean-clone `.ci/run` rehearsal gave 0.32, 0.47 and 0.31 ps at tt, slow and fast, and a
reference spur of -85.1, -68.4 and -66.6 dBc, on the final oscillator, pump and bias. The tables below are older.
They come from the first runs, on the hand-estimated files in `tests/cases/noise_params/` and the oscillator and pump
before their last change, and they show the split by source, which has not been tabled again.

## Jitter at the slow corner

Run: `signoff sim signoff/hydrel.toml noise --corner slow`, schematic, with `tests/cases/noise_params/slow.txt`.
The estimate is 0.50 ps rms, against the specification's 1.5 ps and the 1.2 ps stretch row.

| Source | Jitter (ps rms) |
|---|---|
| Bias reference, through the oscillator's tail mirror | 0.381 |
| Bias reference, through `vvar` to the varactors | 0.213 |
| Reference floor (assumed) | 0.151 |
| Divider | 0.116 |
| Oscillator tail | 0.109 |
| Oscillator pair | 0.059 |
| Sampling-clock path | 0.045 |
| Pump transconductor | 0.044 |
| Tank and its loads (coil, bank, divider and buffer inputs) | 0.034 |
| Loop-filter resistor | 0.033 |
| Sampler kT/C and switches | 0.030 |
| Varactor bias resistors | 0.026 |
| Bias reference, pump and sampler side | 0.024 |
| Total (root sum of squares) | 0.501 |

The same bench gives 0.376 ps at tt and 0.443 ps at fast. `doc/plots/phase_noise.png` shows the phase noise by
source at slow. It is the bench's own `phase_noise.png` from the run above, copied from its run folder
(`build/signoff/hydrel.sim.noise/spec/noise/slow/`).

The largest share is the bias reference's own noise, mostly flicker. The oscillator's tail copies the 20 µA
reference 240 times, and the tail current moves the frequency through the pair's and varactor's nonlinear
capacitance (the centre tap's mean sensitivity is a fifth to a quarter of its rms). A low-pass on the tail mirror's
gate or a quieter reference would take most of it away. `vvar` carries the same reference noise straight to the
varactors.

## Reference spur

The sampler, pump, both comparators and the loop filter run through one reference cycle (8.5 to 18.5 ns, after the
pulser's flip-flops have flushed their start-up state), with the I/Q clock from sine sources through the divider's
200 Ω output resistance and the reference through a kit inverter, as in the pump testbench. A first short run reads
the held I sample, and the reference edge is then moved so that the sample sits on the zero crossing (27 ps at tt,
35 ps at slow, the sampler's own delay). The spur is the narrowband-FM sideband of the 100 MHz part of `vctrl`, 20
log10(Kvco V_ripple/(2 f_ref)).

At the zero crossing the pump still leaves a net step on `vctrl` each cycle (0.76 mV at tt, −0.59 mV at slow,
0.28 mV at fast). We spread that step evenly over the cycle, as if a steady current removed it. In lock the phase
settles where the pulse itself nets to zero, so this errs on the high side.

Each row is from `signoff sim signoff/hydrel.toml noise --corner C` (schematic, hand-estimated parameters, Kvco of
67 MHz/V at every corner).

| Corner | Ripple at 100 MHz (mV peak) | Spur (dBc) |
|---|---|---|
| tt | 0.46 | −76.3 |
| slow | 0.31 | −79.8 |
| fast | 0.24 | −81.7 |

These are schematic figures. The specification holds the spur on the extracted sampler and pump, so they stand
only until the layout is drawn.

## What the estimate leaves out

- The output buffer's own noise, and the helper loop, which is silent inside its dead zone.
- Kick-back through the divider into the tank, which the architecture budgets separately at −50 dBc.
- Sampling effects of the loop beyond its delay. The bandwidth is about 1/25 of the reference rate.
- The divider's noise is taken at its DC balance point (the I outputs equal, the I latch tracking), and the
  sampling-clock inverter's at its trip point. Both are quasi-static, which overstates the clock path's flicker
  below 10 kHz.
- The noise of `osc_n` is taken from `osc_p` by symmetry, and the coil's correlated currents into the tank and the
  centre tap are counted as independent.

The whole estimate took 1.8 (slow), 2.4 (tt) and 2.2 (fast) CPU-minutes in the runs above, with three transient
runs and five `.noise` decks, one ngspice process each.
