# Pump: tail in triode at the slow common mode

## Failing case
The pump's pair sat on the held samples, whose common mode is the divider's: 0.566 V at slow, 0.715 V at tt and
0.857 V at fast. At slow the LVT NMOS pair needed about 0.53 V of gate-source voltage, so its common source `cs`
sat at 40 to 70 mV and the 20-unit NMOS tail was in triode. The tail current then followed the track and hold
swing of the held nodes, 64 to 81 µA while tracking and 47 to 49 µA while holding (balance deck at slow,
`vctrl` = 0.7 V, ammeter in the tail). The pump gain in the balance bench fell to 14.5 to 17.7 nA/mV against 29
to 32 at tt, and the net current on `vctrl` at zero input was 0.86 µA at slow and 2.84 µA at the slow crossing
with low resistors (`make crossings`). The servo of the PMOS halves settles to the average over a period, so
during the pulse the halves gave several µA more than the pair drew.

## Cause
No NMOS pair with a fixed threshold fits. The tail needs about 0.13 V across it to stay in saturation, and the
pair's drains go to `vctrl`, which can sit at 0.5 V, so `cs` must stay between about 0.13 and 0.35 V. That
window is 0.22 V wide, while the divider's common mode alone moves by 0.29 V over the corners and the pair's
gate-source voltage moves the other way. A lower threshold lifts `cs` at fast above what the 0.5 V end of
`vctrl` allows, and a wider pair to lower the gate-source voltage by 0.1 V would load the 42 fF hold capacitors
with more than ten times the gate. A level shift of the held samples (a source follower per node) moves the
window but does not narrow the spread, and it adds a pole and its own noise on the held nodes.

## Fix
The pair is now PMOS (MQA, MQD, 16 µm, L = 0.15 µm, their well on `cs`) on a four-unit PMOS tail from `vdd`
(MPT, 20 µA). Its source sits 0.4 to 0.9 V above the common mode, which keeps the tail in saturation at every
corner and crossing (margins under Headroom), and its drains go to NMOS diodes (MFA, MFD) at 0.7 to 0.8 V
rather than to `vctrl`.
Each diode is copied seven times (MNA, MND, 70 µA) onto the old steering nodes `xa` and `xd`, so the switches,
the dump node and the servo work as before and the outputs still run from `vctrl` = 0.5 to 1.3 V. The PMOS
halves grew to 14 units (70 µA) and the pg diode's feed MNG to 20 µA to match. The pair works near weak
inversion, so g_m falls with temperature about as the filter's resistor rises, and g_m · R stays flat.

The diodes keep the steering nodes off the held samples, so the step of `xa` at each pulse edge no longer kicks
`si_n` through the pair's gate-drain capacitance. The mirror adds its own offset (about 7% of the output current
for a 5 mV threshold mismatch of the W = 2 µm, L = 0.5 µm diodes), which a drawn pump should shrink with longer
devices at the cost of the fold's pole.

## Headroom
Operating point of the pump alone with the held inputs at each end of the divider's common mode and `vctrl` at
each end of its range (schematic, the committed netlist in a deck of its own run with `ngspice -b`, pulser idle,
20 µA bias stand-ins). The margin is the drain-source voltage less the device's saturation voltage. The tail
and pair margins do not depend on `vctrl`, the output margins not on the common mode.

| Corner | `cs` at 0.566 / 0.857 V | tail margin at 0.566 / 0.857 V | pair margin | MNA margin at 0.5 / 1.3 V | MPA margin at 0.5 / 1.3 V |
|---|---|---|---|---|---|
| tt | 1.284 / 1.538 V | 336 / 82 mV | 451 to 710 mV | 360 / 741 mV | 508 / 210 mV |
| slow | 1.134 / 1.397 V | 365 / 103 mV | 293 to 561 mV | 303 / 609 mV | 448 / 86 mV |
| fast | 1.364 / 1.605 V | 371 / 130 mV | 536 to 779 mV | 402 / 876 mV | 601 / 328 mV |
| slow and cold (ss, 1.71 V, −40 C) | 1.491 / 1.687 V | 59 / −137 mV | 624 to 915 mV | 401 / 633 mV | 309 / 130 mV |
| fast and hot (ff, 1.71 V, 125 C) | 0.990 / 1.231 V | 516 / 276 mV | 192 to 436 mV | 314 / 694 mV | 588 / 113 mV |
| slow, low R and C | as slow | 365 / 103 mV | 293 to 561 mV | 303 / 609 mV | 448 / 86 mV |

Every corner keeps its tail in saturation at its own common mode (0.566 V at slow, 0.715 V at tt, 0.857 V at
fast). The thin case is slow and cold: the PMOS threshold is highest there, and the tail keeps only 59 mV at
0.566 V and would leave saturation above about 0.65 V. The divider's common mode at 1.71 V with high resistors is
the slow one, so this holds today, but it is the first place to look if the divider's common mode rises. A
wider tail or an LVT pair would buy it back. The dump node sits 7 to 28 mV above `vctrl` at 0.5 V, where the
servo amplifier's tail runs short of headroom (below).

## Figures
Pump bench (schematic, `signoff sim signoff/hydrel.toml pump --corner C`), held inputs at the corner's divider
common mode since this change; the old pump's figures are from the same bench with the inputs at 0.75 V.

| Figure | tt, old pump | tt | slow | fast |
|---|---|---|---|---|
| g_m | 0.460 mS | 0.438 mS | 0.371 mS | 0.491 mS |
| g_m · R (R of the loop filter, 5.49, 6.56, 4.59 kOhm) | 2.53 | 2.41 | 2.44 | 2.25 |
| K_pd at tpul = 3 | 14.46 µA/rad | 13.77 µA/rad | 11.55 µA/rad | 15.42 µA/rad |
| current at +40 / −40 mV | +2.35 / −2.28 µA | +2.17 / −2.24 µA | +1.75 / −1.95 µA | +2.47 / −2.46 µA |
| current at zero input | +0.047 µA | −0.039 µA | −0.104 µA | +0.005 µA |
| current at +120 mV | +5.22 µA | +5.66 µA | +4.90 µA | +6.14 µA |
| power | 1.151 mW | 0.997 mW | 0.919 mW | 1.096 mW |

The old pump read 0.370 mS at slow on this bench with its inputs at 0.75 V, where its tail was not starved; at
the slow common mode its gain in the balance bench was half of tt's. The new pump's gain in the balance bench
is 32 to 34 nA/mV at slow, as at tt, because its tail no longer depends on the common mode. g_m · R stays within
+1% and −7% of tt: the pair's g_m falls at slow about as R rises, and rises at fast a little less than R falls.

Balance bench at GAIN's code (schematic, `signoff sim signoff/hydrel.toml balance --corner C`), worst over
`vctrl` and both `fb` offsets; the attempts behind it are in "Pump: balance at the divider common mode", section
"Repaired pump".

| Corner | Old pump | New pump | Worst point |
|---|---|---|---|
| tt | 0.229 µA | 0.264 µA | +0.264 at 0.5 V |
| slow | 0.859 µA | 0.178 µA, met | +0.178 at 0.5 V |
| fast | 0.116 µA | 0.406 µA | +0.406 at 0.5 V |
| slow, low R and C | 2.84 µA | not measured, see below | −0.337 at 0.5 V, pulser fault |

The headroom fault itself is gone: the slow corner meets the row and its pump gain equals tt's. What remains at
tt and fast is the 0.5 V end, where the dump node sits above `vctrl` (balance attempts, "What is left"). At the
slow, low-RC crossing the windowed pulser stalls ("Pump: windowed pulser stalls at the slow, low-RC crossing"),
so that figure says nothing about the transconductor yet.
