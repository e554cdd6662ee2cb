# Noise budget

The specification's jitter row (10 kHz to 10 MHz, at most 1.5 ps rms at the slow corner) is held against an
estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so we never read jitter
from a transient run. `model/noise_budget.py` builds it instead from device noise at the circuit's bias points and
from simulated sensitivities, shapes each source by the loop, and integrates the result. It also gives the reference
spur, from short transients of the detector at lock and of two copies of the clock path. Every figure on this page is
a schematic estimate.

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

The parameters are the ones that the `blocks` bench measures in its own run at the corner: the block fits with the
loop gains measured in the core (see the model's notes, Parameters from the run).

The `blocks` bench of the clean-clone `.ci/run` rehearsal gave 0.32, 0.47 and 0.31 ps at tt, slow and fast on the
final oscillator, pump and bias. Its spur has been measured differently since, as its own section below describes.
The tables below are older. They come from the first runs, on the hand-estimated files in `tests/cases/noise_params/`
and the oscillator and pump before their last change, and they show the split by source, which has not been tabled
again.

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

The spur has two terms, and the `blocks` bench prints each of them and their sum, `spur_dbc`, which both spur rows
read. The sum adds the two sidebands as amplitudes in phase, which is the worst case.

**Lock state.** In lock the pump's pulse has to return, every cycle, the charge that everything else on `vctrl`
leaves there, and the loop's phase settles where it does. We drive the sampler, the pump, both comparators, the
helper's pump and the loop filter as in the pump testbench, with the I/Q clock from sine sources (0.75 V ± 0.25 V)
through the divider's 200 Ω output resistance and the reference through a kit inverter. The codes are those at CLOSE
with GAIN's pulse code, the helper's PFD is idle so that `up` and `dn` stay low, and each block reaches `vctrl`
through its own ammeter.

With `vctrl` held at the lock voltage, a short first run moves the reference edge so that the held I sample is near
zero, by the sampler fit's slope (the decks run beside the core's gain deck, so the held slope measured in the
core is not known yet; the probes below find the zero, so the slope only places the first guess), and three
cycles follow, each edge 5 ps later against the I clock than the one before. The first cycle nets
more charge than the later ones while the pump's servo settles, so we read the second and third. The steady
current (`spur_balance_ua`) is the helper's pump and the filter over the whole cycle plus the pump between its
pulses. The secant through the two cycles' net currents gives the edge at which a cycle nets zero charge.

The pump's servo follows `vctrl`, so once `vctrl` is free on the filter the pulse's charge moves a little. Each free
run lets `vctrl` go just before its first edge, settles for two cycles and reads the next two, and its net charge per
cycle comes from the charges on C1 and C2. The first free run sits at the held zero, and the second is moved by the
pump's gain to null what the first one netted. The ripple is the 100 MHz component of `vctrl` on the line through
the two runs, taken at zero net charge. The term is its narrowband-FM sideband, 20 log10(Kvco V / (2 f_ref)), with
the band's static Kvco. The oscillator follows `vctrl` with a lag of 2.6 to 3.6 ns (gain bench), which would take 5
to 7 dB off this term at 100 MHz, and we leave that margin in.

**Kick-back.** One deck holds two copies of the clock path (oscillator, coil, output buffer into 50 fF, divide-by-2
and div16), each with the sampler, the pump and both comparators on its I/Q clock, on one `vctrl` held at the lock
voltage. The pumps, the div16s (held in reset) and the comparators of both copies see an idle reference. The two
tanks start alike, and from 4 ns one copy's sampler is clocked by a 100 MHz reference with 50 ps edges through a kit
clock buffer, while the other's reference stays low. The difference of the two oscillators' rising crossing times
carries what the sampler's switching does to the tank through the divider. We take out its net change over two whole
reference periods and read its 100 MHz peak δt. The phase then swings by β = 2π f_out δt, and in narrowband PM each
sideband carries β/2 of the carrier, so the term is 20 log10(π f_out δt) with f_out = 3.2 GHz.

In the tt run below the kicked tank falls behind by 4.8 fs a cycle while its sampler holds and keeps pace while it
tracks, with small steps at the edges. At slow it gains 23 fs a cycle instead. Most of the modulation is thus the
sampler's load on the divider switching in and out, not a charge kick.

| Corner | Steady current on `vctrl` | Ripple at 100 MHz | Lock-state term | Kick-back timing, peak | Kick-back term | Spur | CPU minutes, lock state and kick-back |
|---|---|---|---|---|---|---|---|
| tt | −0.018 µA | 0.084 mV | −91.8 dBc | 0.81 fs | −101.7 dBc | −89.4 dBc | 5.4 and 4.2 |
| slow | +0.016 µA | 0.134 mV | −88.1 dBc | 4.48 fs | −86.9 dBc | −81.5 dBc | 5.2 and 3.5 |
| fast | −0.021 µA | 0.024 mV | −102.5 dBc | 2.16 fs | −93.3 dBc | −90.7 dBc | 4.4 and 4.2 |

Each row is from `signoff sim signoff/hydrel.toml blocks --corner C --out FOLDER` on the committed parameter files of the tree before the
parameters moved into the run (schematic), run folders `/tmp/spur/run2` (tt), `/tmp/spur/run4` (slow) and `/tmp/spur/run3` (fast). The steady
current is 0.02 µA or less either way, so in lock the pulse nets about 0.2 fC a cycle. It is far smaller than the
`balance` bench's offset, which also holds the pulse's own charge at zero input. In lock the phase moves until the
pulse cancels that charge. At tt the second free run netted 0.08 fC a cycle against 0.55 fC for the first, and its
two read cycles agree within 0.2%. At fast the lock-state ripple falls from 0.026 mV on the second free run to
0.024 mV at zero net charge, and the kick-back term leads. At slow the two terms are within 1.2 dB of each other. The
CPU minutes are from a machine running about ten other simulations, where a process gets roughly half as much done a
CPU-minute as alone.

These are schematic figures. The specification holds the spur on the extracted sampler and pump, so they stand only
until the layout is drawn.

## What the estimate leaves out

- The output buffer's own noise, and the helper loop, which is silent inside its dead zone.
- For the spur, the reference-timed loads of the pump's pulser, the comparators and div16 on the I/Q clock, which the
  kick-back deck holds idle in both copies, and the varactor wells on `vctrl`, which the lock-state decks leave out.
  The lock-state decks also drive I/Q about 0.75 V at every corner, where the divider sits at 0.566 V at slow and
  0.857 V at fast (the figures that the `balance` bench takes from the divider's bench).
- Sampling effects of the loop beyond its delay. The bandwidth is about 1/25 of the reference rate.
- The divider's noise is taken at its DC balance point (the I outputs equal, the I latch tracking), and the
  sampling-clock inverter's at its trip point. Both are quasi-static, which overstates the clock path's flicker
  below 10 kHz.
- The noise of `osc_n` is taken from `osc_p` by symmetry, and the coil's correlated currents into the tank and the
  centre tap are counted as independent.

## Run time

The whole estimate took 1.8 (slow), 2.4 (tt) and 2.2 (fast) CPU-minutes in the runs of the jitter tables, with
three transient runs and five `.noise` decks, one ngspice process each. With the spur as it is now it runs six
transient decks, and it took 12.1, 11.5 and 12.5 CPU-minutes at tt, slow and fast in the runs of the spur table,
8.6 to 9.6 of them for the spur.

The steps now run side by side, each in a thread of its own, with up to four ngspice runs at once
(`HYDREL_RUNS_AT_ONCE` lowers that where the machine is shared). The cycle starts beside the lock state, and the
kick-back, the oscillator's `.noise`, the kicks and the detector's `.noise` start as soon as the cycle's voltages are
known. The decks read the block fits alone, so the `blocks` bench starts them as soon as its fits are written,
beside the curve and the gain deck; only the sums that follow wait for the loop gains. Each step prints the CPU minutes of its own runs when it is done, and the lock state's and the kick-back's
CPU figures count their own ngspice runs only. In two tt runs of the `blocks` bench (schematic) the estimate took
5.9 wall minutes with two runs at once (`/tmp/citime/after`) against 10.2 one after the other (`/tmp/citime/before`),
and every figure but the CPU minutes came out the same. The lock state is now the longest step. Its balance run and
its two free runs follow one another and took 5.9 of those minutes.
