# Pump: tail in triode at the slow common mode

## Failing case
The pump's former LVT NMOS pair sat on the held samples, whose common mode is the divider's: 0.566 V at slow,
0.715 V at tt and 0.857 V at fast. At slow the pair needs about 0.53 V of gate-source voltage, so its common
source `cs` sits at 40 to 70 mV and the 20-unit NMOS tail is in triode. The tail current then follows the track
and hold swing of the held nodes, 64 to 81 µA while tracking and 47 to 49 µA while holding (schematic, the deck
of `signoff sim signoff/hydrel.toml balance --corner slow` run directly with `ngspice -b` at pulse code 0,
`vctrl` = 0.7 V, ammeter in the tail). The servo of the PMOS halves settles to the average over a period, so
during the pulse the halves give several µA more than the pair draws.

In the same balance bench the pump gain falls to 14.5 to 17.7 nA/mV at slow against 29 to 32 at tt. The net
current on `vctrl` at zero input is 0.86 µA at slow and 2.84 µA at the slow crossing with low resistors and
capacitors (`make crossings`). This is finding M4 of the design review (section "Review of the model and
corners work").

## Cause
No NMOS pair with a fixed threshold fits. The tail needs about 0.13 V across it to stay in saturation, and the
pair's drains go to `vctrl`, which can sit at 0.5 V, so `cs` must stay between about 0.13 and 0.35 V. That
window is 0.22 V wide, while the divider's common mode alone moves by 0.29 V over the corners and the pair's
gate-source voltage moves the other way. A lower threshold lifts `cs` at fast above what the 0.5 V end of
`vctrl` allows. A pair wide enough to take 0.1 V off the gate-source voltage would load the 42 fF hold
capacitors with more than ten times the gate. A source follower per held node moves the window but does not
narrow the spread, and it adds a pole and its own noise on the held nodes.

## Fix: PMOS input pair
The committed pump takes its pair from commit 6944b04 (the clock-gated pulser of "Pump: windowed pulser" (section "Clock-gated window (commit 0096cde)"),
which the side branch of commit 83ea45a carried with it, is not taken). The pair is PMOS (MQA, MQD, 16 µm,
L = 0.15 µm, their well on `cs`) on a four-unit PMOS tail from `vdd` (MPT, 20 µA). Its source sits 0.4 to 0.9 V
above the common mode, so the tail stays in saturation at every corner, and its drains go to NMOS diodes (MFA,
MFD) at 0.7 to 0.8 V rather than to `vctrl`. Each diode is copied eight times (MNA, MND, 80 µA nominal) onto the steering
nodes `xa` and `xd`, so the switches, the dump node and the servo work as before and the outputs still run from
`vctrl` = 0.5 to 1.3 V. The PMOS halves grow to 16 units. The pair works near weak inversion, so its g_m
falls with temperature about as the filter's resistor rises.

The diodes also keep the steering nodes off the held samples, so a step of `xa` at a pulse edge no longer kicks
`si_n` through the pair's gate-drain capacitance. The mirror adds its own offset, about 7% of the output current
for a 5 mV threshold mismatch of the W = 2 µm, L = 0.5 µm diodes.

On the side branch the pair missed the balance row at tt and fast, each at `vctrl` = 0.5 V, where the dump node
sat 11 to 18 mV above `vctrl`. The committed pump adds the following around it. Each step and its figures are in
"Pump: balance at the divider common mode", section "PMOS pair on the committed pulser".

| Part | Devices | Reason |
|---|---|---|
| Cascodes on the outputs | MCA, MCD, gate `nb` (5 µA diode MNB, L = 2 µm, W = 0.42 µm) | MNA and MND no longer follow `vctrl` through their output conductance |
| pg feed from a replica | MRA, MRD, MCG in place of the fixed sink MNG | the feed follows the pair's tail at every corner and centres the dump node |
| Filter on the replica's gates | RFA, CFA, RFD, CFD, 50 kOhm and 1 pF | pg holds still within a reference period, so the PMOS halves match MNA and MND during the pulse |
| PMOS servo inputs | MPI3, MPI4 (LVT) on a 20 µA tail MPST, diodes MNF3, MNF4, copies MNM3, MNM4 | servo gain at `vctrl` = 0.5 V, where the NMOS servo pair's tail is starved |
| LVT servo loads | MPL1 to MPL4 | `d1` and `do` near 1.2 V, so the NMOS servo pair works up to 1.3 V |
| Dump capacitor | CDMP, 16 pF | the servo barely moves pg within a reference period |

The replica and the filter answer the track and hold swing. While the sampler tracks, the held nodes swing by
±0.42 V and MNA plus MND carry 114 to 142 µA, against 118 µA in the hold. Right after the hold edge the sum dips
to 102 µA and takes about 1.5 ns to recover. With an unfiltered replica, pg followed these steps with a lag of
about 2 ns, so the PMOS halves sat 3 to 4 µA under MNA and MND during the pulse (schematic, the balance deck at
tt and `vctrl` = 0.7 V run directly with `ngspice -b` and the pump's currents written out). Filtered over many
periods, the replica sets the DC and pg moves by 4 mV in a period rather than 13.

### Headroom
Operating point of the side branch's pump alone, with the held inputs at each end of the divider's common mode and
`vctrl` at each end of its range (schematic, the netlist of commit 83ea45a in a deck of its own run with
`ngspice -b`, pulser idle, 20 µA bias stand-ins). The margin is the drain-source voltage less the saturation
voltage. The tail and pair margins do not depend on `vctrl`, and the output margins do not depend on the common
mode.

| Corner | `cs` at 0.566 / 0.857 V | tail margin at 0.566 / 0.857 V | pair margin | MNA margin at 0.5 / 1.3 V | MPA margin at 0.5 / 1.3 V |
|---|---|---|---|---|---|
| tt | 1.284 / 1.538 V | 336 / 82 mV | 451 to 710 mV | 360 / 741 mV | 508 / 210 mV |
| slow, and slow with low R and C | 1.134 / 1.397 V | 365 / 103 mV | 293 to 561 mV | 303 / 609 mV | 448 / 86 mV |
| fast | 1.364 / 1.605 V | 371 / 130 mV | 536 to 779 mV | 402 / 876 mV | 601 / 328 mV |
| ss, 1.71 V, −40 C | 1.491 / 1.687 V | 59 / −137 mV | 624 to 915 mV | 401 / 633 mV | 309 / 130 mV |
| ff, 1.71 V, 125 C | 0.990 / 1.231 V | 516 / 276 mV | 192 to 436 mV | 314 / 694 mV | 588 / 113 mV |

Each corner keeps its tail in saturation at its own common mode. The thin case is slow and cold, where the PMOS
threshold is highest. Its tail keeps only 59 mV at 0.566 V and would leave saturation above about 0.65 V.

The cascodes take part of the output's headroom. At `vctrl` = 0.5 V, with the held inputs at the corner's own
common mode (schematic, `build/pump.spice` of the committed pump in the same kind of deck), the margins are as
follows. The servo's PMOS tail MPST may leave saturation near 1.3 V, where the NMOS servo pair takes over.

| Corner | MNA margin | MCA margin | MPST margin at 1.3 V |
|---|---|---|---|
| tt | 106 mV | 162 mV | 3 mV |
| slow | 153 mV | 23 mV | −44 mV |
| fast | 84 mV | 254 mV | 90 mV |

### Figures
Pump bench with its inputs at 0.75 V for the pump with seven output units, commit a648f6b (schematic, `signoff sim
signoff/hydrel.toml pump --corner C --out build/signoff/c2_pump_C`). The NMOS pair's columns are the figures before attempt 1 in "Pump: balance at the
divider common mode", section "Pump bench". The loop filter's R is 5.49, 6.56 and 4.59 kOhm at tt, slow and fast.

| Figure | NMOS pair, tt | NMOS pair, slow | tt | slow | fast |
|---|---|---|---|---|---|
| g_m | 0.460 mS | 0.370 mS | 0.389 mS | 0.339 mS | 0.431 mS |
| g_m · R | 2.53 | 2.43 | 2.13 | 2.23 | 1.98 |
| K_pd at tpul = 3 | 14.46 µA/rad | 11.57 µA/rad | 12.22 µA/rad | 10.60 µA/rad | 13.56 µA/rad |
| current at +40 / −40 mV | +2.35 / −2.28 µA | +1.82 / −1.88 µA | +1.90 / −2.01 µA | +1.57 / −1.82 µA | +2.16 / −2.18 µA |
| current at zero input | +0.047 µA | −0.019 µA | −0.058 µA | −0.129 µA | −0.015 µA |
| power | 1.151 mW | 1.054 mW | 1.356 mW | 1.257 mW | 1.472 mW |

The pump has 236 MOSFETs of its own (222 with the NMOS pair) and the same nine standard cells. The PMOS pair
alone, before the cascodes and the rest (commit 8b73240), read g_m 0.436 mS, K_pd 13.73 µA/rad and 1.252 mW at
tt. The cascodes hold the drains of MNA and MND at 0.18 to 0.34 V, against 0.6 to 0.7 V on the diodes MFA and MFD,
so the outputs carry about 60 µA rather than 70 µA, and g_m falls by 11% from the bare pair and by 15% from the
NMOS pair.

Balance bench at GAIN's pulse code for seven output units, worst over `vctrl` and both `fb` offsets (schematic, attempt 2 of "Pump:
balance at the divider common mode", section "PMOS pair on the committed pulser", which gives the commands).

| Corner | NMOS pair | PMOS pair | Worst point |
|---|---|---|---|
| tt | 0.258 µA | 0.174 µA, met | +0.174 µA at 0.5 V |
| slow | 1.163 µA | 0.148 µA, met | +0.148 µA at 0.5 V |
| fast | 0.245 µA | 0.251 µA, missed | +0.251 µA at 0.5 V |
| slow, low R and C | 2.84 µA | 0.173 µA, met | −0.173 µA at 1.3 V |

The NMOS pair's figures at tt, slow and fast are the clean-clone rehearsal's at GAIN's codes, and its crossing
figure is at pulse code 0.

## Status
The committed pump has the PMOS pair, and the headroom fault is gone. With seven output units the balance row is
met at tt, slow and the slow crossing with low R and C, and missed at fast by 0.05 µA at `vctrl` = 0.5 V, where the PMOS steering
switches are near their threshold. The next steps for that end are in "Pump: balance at the divider common
mode", section "PMOS pair on the committed pulser".

- With seven output units g_m · R is 2.13 at tt, 2.23 at slow and 1.98 at fast, under the 2.4 to 2.6 that the
  loop was sized on. The committed pump has eight (MNA and MND at 8, MPA and MPD at 16, MCA and MCD at 9.14 µm,
  the replica unchanged), and the figures above are for seven. Its balance reads 0.175 µA at tt and 0.265 µA at
  fast (attempt 3), and slow and the crossing have not been run on it. The pump bench at tt with eight units read g_m
  0.444 mS (g_m · R 2.44), K_pd 13.97 µA/rad, −0.093 µA at zero input and 1.387 mW (schematic, `signoff sim
  signoff/hydrel.toml pump --corner tt --out build/signoff/c4_pump_tt` on the committed pump).
- The pair changes g_m, K_pd and the pulse's charge under every committed parameter file and the loop bench's
  curve. `make params` and the sampler, loop and balance benches must run again on it.
