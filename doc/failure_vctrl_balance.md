# Pump: net current on vctrl at zero input

## Failing case
In the first locked loop at tt the held I sample sat near +41 mV over cycles 25 to 40, and the loop read a lock
error of 9.76 ps. The pump bench, with ideal held inputs at 0.75 V, showed only +0.28 µA at zero input. To see
what the loop sees, the `balance` bench (`benches/balance.sp`) holds `vctrl` with a source at 0.5 to 1.3 V and
drives the real sampler, pump, helper (with `fll_on` high and `en` low), loop filter and the oscillator's
varactor wells from I/Q sources with the divider's common mode and output resistance. The reference edge sits
on a falling I crossing. The net current onto `vctrl` over one 10 ns period is referred to a held sample of
zero (read 0.9 ns after the edge, as the loop bench reads it) with the pump gain that the bench measures from
a second edge 10 ps later. Each `vctrl` point is measured with `fb` about 1.7 ns late and 1.9 ns early (1.5
to 1.9 ns and 1.6 to 2.1 ns over the corners), and the tables give the larger of the two. The first-cut slow
row lists 0.5 and 0.7 V only, because the other points of that run were not kept. The bench takes about 4
CPU-minutes a corner (3.8 at tt, 3.7 at slow and 4.3 at fast through `signoff sim` on a shared machine). The
row `balance_offset` asks for at most 0.2 µA at every corner.

With the first-cut pump the bench read (schematic, `signoff sim signoff/hydrel.toml balance --corner C`):

| Corner | 0.5 V | 0.7 V | 0.9 V | 1.1 V | 1.3 V | pump gain |
|---|---|---|---|---|---|---|
| tt, µA | +1.84 | +0.78 | +0.36 | +0.20 | +0.13 | 25 to 30 nA/mV |
| slow, µA | +5.40 | +4.77 | | | | 12 nA/mV |
| fast, µA | +0.64 | +0.20 | +0.06 | +0.03 | −0.07 | 36 to 41 nA/mV |

The helper, filter and varactor wells together carried below 1 nA at tt and about 40 to 70 nA at slow, so
almost the whole offset was the pump's.

## Cause
The pump's pair sits on the held nodes, whose common mode is the divider's (0.715 V at tt, 0.566 V at slow).
The LVT pair needs about 0.6 V of gate-source voltage at 43 µA, so its common source was at 0.10 V at tt and
0.03 V at slow, and the 20-unit tail was in triode: 86 µA at tt and 35 µA at slow instead of 100 µA, while the
PMOS halves still gave 47.7 µA each (operating point at `vctrl` 0.66 V). Two things followed.

- During the pulse `vctrl` received the PMOS half less the pair's half, +4.5 µA at tt, or +0.35 µA averaged
  over the cycle at n = 5.
- Between pulses the dump node collected the 9 µA excess. The dump buffer (10 µA tail) was fully steered, and
  the dump node sat 100 to 220 mV above `vctrl`. At every pulse edge the drains `xa` and `pa` stepped between
  dump and `vctrl`, and their parasitic charge went into `vctrl`. The step also moved `si_n` by about 7 mV
  through the gate-drain capacitance of the `xa` device.

At slow the dump node rose to 1.62 V and the PMOS halves left saturation, so the offset grew to several µA
while the pump gain halved.

Switch timing added a smaller part. The PMOS switch to `vctrl` turned off one inverter delay before the NMOS
switch, so `vctrl` lost the pair's current for about 60 ps at every pulse end (about −4 fC a cycle).

## Fix
The PMOS halves now follow the tail instead of the bias reference. Their gates (`pg`) hang on a diode that
takes a fixed 16 µA, and a servo amplifier compares the dump node with `vctrl` and trims the diode current, so
the halves always add up to what the pair draws and the dump node stays at `vctrl` (within about 10 mV at tt). The
amplifier is a symmetric OTA with wide PMOS loads, so that its NMOS inputs work from 0.5 to 1.3 V. The 4 pF
dump capacitor puts the servo loop near 50 MHz, well under the pole at `pg`. The pair is 24 µm wide, so its
common source sits higher at the divider's common mode, and the PMOS switch to `vctrl` is split into two halves
driven from the first and third inverters, which brings the PMOS steering closer to the NMOS steering at both
edges. The cell is `xschem/pump.sch`. The devices are MPA, MPD, MPG, MNG, MNI1, MNI2, MPL1 to MPL4, MNL5,
MNL6, MNDT, CDMP, MNA, MND, MSA1, MSA2 and x9.

## Figures after the fix
Balance bench, schematic:

| Corner | 0.5 V | 0.7 V | 0.9 V | 1.1 V | 1.3 V | pump gain |
|---|---|---|---|---|---|---|
| tt, µA | +0.23 | +0.02 | −0.06 | −0.06 | +0.17 | 29 to 32 nA/mV |
| slow, µA | +0.86 | +0.79 | +0.71 | +0.69 | +0.63 | 14 to 18 nA/mV |
| fast, µA | +0.11 | −0.10 | −0.07 | −0.12 | −0.02 | 38 to 44 nA/mV |

The block benches at tt moved as follows (schematic, `signoff sim signoff/hydrel.toml pump --corner tt` and
`sampler --corner tt`):

| Figure | Before | After |
|---|---|---|
| pump current at zero input (ideal held inputs, 0.9 V, tpul = 3) | +0.283 µA | +0.047 µA |
| pump current at +40 / −40 mV | +2.35 / −1.85 µA | +2.35 / −2.28 µA |
| pump g_m | 0.414 mS | 0.460 mS |
| K_pd at tpul = 3 | 13.1 µA/rad | 14.5 µA/rad |
| pump power | 0.99 mW | 1.15 mW |
| sampler slope | 4.47 mV/ps | 4.29 mV/ps |
| sampler zero phase | 27.0 ps | 36.0 ps |
| sampler pedestal | 13.0 mV | 11.3 mV |

The wider pair loads the hold capacitors more, so the held sample lags the input by about 9 ps more, and the
pump gain is about 11% higher. Pulse timing and the sampler's clock delay did not change.

The row holds at fast (0.12 µA) and still fails at tt and slow. At tt only the 0.5 V point is over, where the servo amplifier's tail runs out of headroom
and the dump node sits about 13 mV below `vctrl`. At slow the tail is still starved (about 50 µA in the operating point), so the
servo has to pull the PMOS halves far from their reference and the dump offset grows. A tail that keeps its
current at the slow common mode is the next step.

## What the loop shows
The 40-cycle loop at tt with the new pump (`signoff sim signoff/hydrel.toml loop --corner tt`, schematic)
reads 13.19 ps over cycles 31 to 40, against 9.76 ps before, with the crossing timing within 0.12 to 1.12 ps.
In both runs `vctrl` is still rising by about 0.5 mV a cycle at cycle 40, so about 2.7 µA is still charging
the filter capacitors. The loop started about 30 mV below its lock voltage and is on the slow integral tail,
and the held sample carries that current. The first-cut pump's offset (+0.8 µA near 0.68 V) helped that
charging, which is why the old figure was smaller. At the true lock point the old offset would have held the
sampler near −6 ps (about −28 mV held at 27 nA/mV), and the new one holds it within about 1 ps. The lock row
therefore also needs a start closer to the lock voltage or a longer settling run.

At slow the first-cut offset explains the drift. The loop must hold a held sample near −200 mV to cancel
several µA, beyond the pump's linear range, so the phase keeps moving toward the edge of region I. With the
new pump the slow offset is 0.86 µA, which would settle near −59 mV held; the slow loop has not been rerun.

The region-II run's resting point is not a second balance point. While `en` was high (cycles 1 to 16) the
helper pumped on the phase detector's own pulses, about 98.6 µA for 1.1 ns a cycle, which put about 1.7 pC
(37 mV) onto C1. Once `en` clears, the bench shows the helper silent (below 1 nA with `fb` 1.9 ns early or
1.7 ns late at tt), and the old pump offset would rest the phase near −6 ps. The −33 ps at cycle 40 is the
sampler draining that charge at a few µA, with the pump well beyond its linear range, which takes about 40
cycles.
