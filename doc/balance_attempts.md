# Pump: balance at the divider common mode

## Attempt 1: a replica of the pair sets the PMOS halves
In the committed pump a fixed 16 µA sink (MNG) sets the gate of the PMOS halves, and the servo amplifier trims it
so that the dump node stays at `vctrl`. Attempt 1 takes that gate from a replica of the transconductor instead.
MNRA and MNRD are copies of MNA and MND at one fifth of the width (4.8 µm, LVT, L = 0.15 µm) on the same held
nodes, and MNRT is a four-unit copy of the tail MNT (20 µA by design). The replica's drains feed the pg diode MPG in
place of MNG, so the diode carries one fifth of whatever the pair's tail carries at that moment, and the twenty
units of MPA and MPD carry the whole of it. The servo amplifier still trims pg, but it now only has to correct the
replica's error.

The reason is what the slow corner does to the tail. At the slow common mode (0.566 V) the tail sits in triode
with its drain `cs` at 40 to 70 mV, so its current follows `cs`. While the sampler tracks, the held nodes swing
with I and `cs` rises with the larger gate. We read the tail current from the balance deck at slow with
`vctrl` = 0.7 V and the unchanged pump (schematic, the deck of `signoff sim signoff/hydrel.toml balance
--corner slow` run directly in ngspice with an ammeter in the tail): 64 to 81 µA while tracking and 47 to 49 µA
while holding, 59.6 µA on average. A servo slower than the reference period sets the PMOS halves to the
average, so during the pulse each PMOS half gave about 5 µA more than its side of the pair. That excess is the
slow offset. With a replica the halves follow the tail within the period, and the excess mostly goes away.

## Attempts
All balance figures are schematic. Each cell gives the larger of the two `fb` offsets of that `vctrl` point, in
µA, and the pump gain is the bench's `pump_gain_na_mv` over the five points. These runs held the pulse code at 0
(n = 5) at every corner. The bench now takes GAIN's code of each corner, which is 1 at slow, so the slow commands
below no longer give these figures.

| Attempt | Change and reason | Corner | 0.5 V | 0.7 V | 0.9 V | 1.1 V | 1.3 V | pump gain, nA/mV | Command |
|---|---|---|---|---|---|---|---|---|---|
| Before | as committed | tt | +0.23 | +0.02 | −0.06 | −0.06 | +0.17 | 29 to 32 | "Pump: net current on vctrl at zero input", figures after the fix |
| Before | | slow | +0.859 | +0.79 | +0.71 | +0.69 | +0.63 | 14 to 18 | `signoff sim signoff/hydrel.toml balance --corner slow` for 0.5 V, the same note for the rest |
| Before | | fast | +0.11 | −0.10 | −0.07 | −0.12 | −0.02 | 38 to 44 | "Pump: net current on vctrl at zero input", figures after the fix |
| 1 | replica pair and tail set pg in place of MNG, so the PMOS halves follow the tail's track and hold swing | tt | +0.108 | −0.163 | −0.232 | −0.236 | −0.010 | 29.3 to 30.8 | `signoff sim signoff/hydrel.toml balance --corner tt --out build/signoff/a1_tt` |
| 1 | | slow | +0.376 | +0.233 | +0.163 | +0.159 | +0.264 | 15.7 to 17.7 | `signoff sim signoff/hydrel.toml balance --corner slow` |
| 1 | | fast | +0.098 | −0.065 | −0.013 | −0.067 | −0.011 | 37.0 to 43.4 | `signoff sim signoff/hydrel.toml balance --corner fast` |
| 2 | attempt 1 with MPL2 and MNL6 at half width and CDMP at 62 × 62 µm (8 pF), so the servo moves pg less within a period | slow | +0.326 | | | | +0.219 | 14.5, 15.0 | balance deck at slow run directly in ngspice, pump replaced, two points |
| 3 | attempt 1 with MPL2 and MNL6 at a quarter width | slow | +0.150 | | | | | 15.3 | balance deck at slow run directly in ngspice, pump replaced, one point |

Attempts 2 and 3 were tried on the netlist inside the bench deck and were not written into the schematic. The
deck is the one `signoff sim signoff/hydrel.toml balance --corner slow` writes, run with `ngspice -b` and with
its `vctrl` list cut to the points shown.

Attempt 1 brings the worst figure of the row from 0.859 to 0.376 µA and keeps the pump gain at slow at 15.7 to
17.7 nA/mV, but it meets the row only at fast. At slow every point but 0.9 and 1.1 V is over. At tt the worst
figure moves from 0.229 to 0.236 µA: the 0.5 V point falls from +0.23 to +0.11 µA, while the middle of the range
turns negative (−0.23 µA at 0.9 and 1.1 V). The DC operating point of the pump alone, with held inputs at the tt
common mode, puts the dump node within 4 mV of `vctrl` at those points, so the negative shift is dynamic. We have
not isolated it.

Attempt 2 halves the servo's gain and doubles the dump capacitor, and gains only 0.05 µA at slow. The servo's
reaction to the dump ripple is therefore not the main remainder.

Attempt 3 reads +0.15 µA at slow and 0.5 V, but only because its weaker servo leaves the dump node 24 mV below
`vctrl` there. Every pulse then moves the drains `xa` and `pa` up to `vctrl` and draws their charge from it. The
change from attempt 1 to attempt 3 gives about 8 nA of offset per mV of dump offset. The DC operating point at
tt puts the dump node 24 to 54 mV below `vctrl` with this servo, so tt would move by roughly −0.2 to −0.4 µA.
We did not run it further.

## What is left at slow
The waveform of attempt 1 at slow and `vctrl` = 0.5 V (the same deck run directly, internal nodes written out)
holds −19.6 mV, and the pump should deliver about −3.1 fC a period. It delivers +0.18 fC. The difference of about
+3.3 fC splits roughly as follows.

| Part | Charge a period |
|---|---|
| PMOS half above the pair's half during the pulse, about 2.3 µA | about +1.8 fC |
| leading edge of the pulse | about +1.4 fC |

The leading edge is switch timing. MSY lets go of `xa` at the first inverter and MSX takes it at the second, and
at slow `xa` falls 147 mV below `vctrl` in that gap. The PMOS switches have little overdrive at `vctrl` = 0.5 V,
so `pa` rides 0.41 to 0.43 V above `vctrl`, and the PMOS steering follows its own timing. The in-pulse excess is
what the replica leaves of the track and hold swing. The pg node makes most of its step within about a
nanosecond after the hold begins, while the pulse starts 2.26 ns after it. The replica's drains also sit at pg
rather than at `vctrl`, and through drain-induced barrier lowering its source node sits 4 to 6 mV above `cs` at
slow, which with the tail in triode puts its share about 10% high.

Both remainders grow at slow because the tail stays in triode. A tail that stays in saturation needs `cs` at about
0.13 V or more, so the LVT pair would need about 0.43 V of gate-source voltage at 25 µA a side at slow. It needs
about 0.53 V at 22 µA a side now, and 0.1 V less would take a pair more than ten times wider, which the hold
capacitors cannot carry. A lower threshold device does not fit either: it would lift `cs` at fast (common mode
0.857 V) above the 0.5 V end of `vctrl`. The next steps we see are pulse drivers whose PMOS and NMOS steering edges
match at slow with no float gap on `xa`, and a replica whose drains sit near `vctrl`.

## Pump bench
Schematic, `signoff sim signoff/hydrel.toml pump --corner C` (the slow run of attempt 1 with `--out
build/signoff/a1_pump_slow`). Before is the committed pump, after is attempt 1. The bench holds the inputs at
0.75 V, where the tail is not starved, so it barely sees the change.

| Figure | tt before | tt after | slow before | slow after |
|---|---|---|---|---|
| current at zero input | +0.047 µA | +0.067 µA | −0.019 µA | −0.002 µA |
| current at +40 / −40 mV | +2.35 / −2.28 µA | +2.37 / −2.26 µA | +1.82 / −1.88 µA | +1.84 / −1.86 µA |
| g_m | 0.460 mS | 0.460 mS | 0.370 mS | 0.370 mS |
| K_pd at tpul = 3 | 14.46 µA/rad | 14.47 µA/rad | 11.57 µA/rad | 11.57 µA/rad |
| power | 1.151 mW | 1.151 mW | 1.054 mW | 1.055 mW |

## Outcome
The row `balance_offset` is still missed with every attempt: at best 0.236 µA at tt and 0.376 µA at slow (attempt
1), met at fast (0.098 µA). Attempt 1 is the best of the three. It more than halves the worst figure of the row at
slow and leaves the pump bench as it was, and it moves tt from 0.229 to 0.236 µA. The servo sets the pg diode's
current in both circuits, so the supply current does not change. The cost is 20% more gate load on each held node
from the replica pair.

Attempt 1 is not in the committed `xschem/pump.sch` yet. It changes the circuit under every committed parameter file
and the loop bench's curve, and the sampler and loop benches have not been run with it. The next pump change
should take it together with pulse drivers whose PMOS and NMOS steering edges match at slow.

## The committed pump at GAIN's codes
The bench now runs at the code that GAIN picks at each corner, n = 8 at tt and slow and n = 7 at fast since GAIN's
aim moved to n · Kvco = 8 × 57 MHz/V. On the committed pump the clean-clone `.ci/run` rehearsal of this tree
(`signoff run signoff/hydrel.toml`, schematic) read 0.258 µA at tt, 1.163 µA at slow and 0.245 µA at fast. Every
corner is worse than at n = 5 (0.229, 0.859 and 0.116 µA). How the longer pulse splits the offset has not been
measured.

## Repaired pump attempt (commit 83ea45a)
These attempts ran on the circuit of a side branch whose tree is commit 83ea45a, not on the committed pump. Its
pump has the PMOS pair of "Pump: tail in triode at the slow common mode" (section "Attempted fix: PMOS input
pair, not adopted") and the clock-gated pulser of "Pump: windowed pulser" (section "Clock-gated window (commit 0096cde)"). The replica of attempt 1 above is not part
of it, because a PMOS tail from `vdd` no longer moves with the track and hold swing.

The balance bench runs at the pulse code that GAIN picks at each corner, on the branch and on main alike. The
`code` parameter at the top of `benches/balance.sp` is 1 (n = 6) at slow and 0 (n = 5) at tt and fast, from
`tpul_code` in the corner's parameter file, and the bench prints it as `pulse_code`. Attempt 2 also starts the
reference edges earlier, at `early` = 161, 120 and 107 ps at slow, tt and fast, where main's bench keeps 144, 108
and 98 ps. Those offsets belong to the PMOS pair's lighter load on the held nodes and are not in main's bench, so
the commands below give these figures only in a worktree at commit 83ea45a.

### Attempts
All figures are schematic and numbered anew from this heading. Cells and pump gain are read as above.

| Attempt | Change and reason | Corner | 0.5 V | 0.7 V | 0.9 V | 1.1 V | 1.3 V | pump gain, nA/mV | Command |
|---|---|---|---|---|---|---|---|---|---|
| 1 | PMOS pair and windowed pulser, reference edges as for the committed pump | tt | +0.126 | −0.265 | −0.583 | −0.575 | −0.185 | 25.9 to 29.0 | `signoff sim signoff/hydrel.toml balance --corner tt --out build/signoff/bal_tt` |
| 1 | | slow | +0.180 | | | | | 30.0 | `signoff sim signoff/hydrel.toml balance --corner slow --out build/signoff/bal_slow`, stopped after the first point |
| 2 | attempt 1 with the reference edges 12 ps (tt), 17 ps (slow) and 9 ps (fast) earlier, so the held sample sits near zero again | tt | +0.264 | −0.182 | −0.221 | −0.253 | +0.078 | 30.8 to 34.6 | `signoff sim signoff/hydrel.toml balance --corner tt --out build/signoff/bal_tt2` |
| 2 | | slow | +0.178 | −0.027 | −0.091 | −0.106 | +0.071 | 31.9 to 33.9 | `signoff sim signoff/hydrel.toml balance --corner slow --out build/signoff/bal_slow2` |
| 2 | | fast | +0.406 | +0.113 | +0.107 | +0.089 | +0.186 | 27.0 to 32.7 | `signoff sim signoff/hydrel.toml balance --corner fast --out build/signoff/bal_fast2` |
| 2 | | slow, low R and C | −0.337 | | | | | 81.1 | `signoff sim build/crossings/crossings.toml balance --corner slow_low_rc --out build/signoff/bal_slow_low_rc` (the configuration that `benches/crossings.py` writes), stopped after the first point |

Attempt 1 read the held sample at −50 mV at tt and −52 mV at slow, because the PMOS pair loads the hold
capacitors less than the LVT pair and the held sample lags the input less. The bench refers each cycle's current
to a held sample of zero along the line through its two edges (−50 and −92 mV at tt). The pair compresses over
that span, so the middle of the range came out about 0.3 µA too negative. Attempt 2 moves the edges so that the
first one holds within 3 mV of zero at tt and slow. At fast the 9 ps guess left the first edge at +46 mV and the
probe edge at −4 mV, so the line still passes close to zero there.

Attempt 2 meets the row at slow (0.178 µA) and misses it at tt (0.264 µA) and fast (0.406 µA), each time at
`vctrl` = 0.5 V. At the slow crossing with low resistors and capacitors the first point read −0.337 µA with a
pump gain of 81 nA/mV, two and a half times the slow figure. The windowed pulser stalls there and its pulse at
n = 5 runs until `ref` falls ("Pump: windowed pulser", section "Clock-gated window (commit 0096cde)"), so
the run was stopped.

### What is left
The worst point at every corner is `vctrl` = 0.5 V, positive, and it grows from slow to tt to fast. The
operating point of the branch's pump alone puts the dump node 9 to 13, 11 to 15 and 15 to 18 mV above `vctrl`
there at slow, tt and fast, against −1 to +6 mV at 1.3 V. Two effects add up. The servo amplifier's LVT inputs
sit at 0.5 V, where its tail is short of headroom and its gain is low. And MNA and MND are plain mirror outputs
(L = 0.5 µm) with their drains on `vctrl` and the dump node, so the current that the PMOS halves must match
moves with `vctrl` through the mirror's output conductance. Each pulse edge then moves `xa` and `pa` by the dump
offset and takes their charge from `vctrl`, and the 0.5 V figures follow the dump offset at about 20 to 25 nA
per mV. The middle of the range at tt reads −0.18 to −0.25 µA, which we have not isolated.

The pg feed MNG sets part of the dump offset. Operating point of the branch's pump alone (schematic, common mode
0.715 V at tt and 0.857 V at fast, the netlist of commit 83ea45a in a deck of its own run with `ngspice -b`):

| MNG width (three fingers) | tt, dump − `vctrl` at 0.5 / 0.9 / 1.3 V | fast, at 0.5 / 0.9 / 1.3 V |
|---|---|---|
| 5.5 µm | −9.9 / −7.4 / −18.7 mV | −6.6 / −5.2 / −10.1 mV |
| 6.0 µm | +0.3 / −2.9 / −10.2 mV | +5.2 / −1.1 / −4.2 mV |
| 6.67 µm (commit 83ea45a) | +12.5 / +3.1 / +3.0 mV | +18.4 / +4.4 / +4.4 mV |

A feed of about 6.2 µm would centre the dump offset, but it cannot make it flat, and it does not explain the
negative middle of the range at tt. We did not run the balance bench on it.

The next steps we see are a cascode on MNA and MND, or an L = 1 µm mirror with a faster diode, so that the
current the servo must match no longer follows `vctrl`, and a servo amplifier that keeps its gain at 0.5 V (PMOS
inputs, or a tail current that follows the input common mode). The PMOS pair should then be run with the
committed pulser, or with a windowed pulser that works at the crossing, before it replaces the NMOS pair.

## PMOS pair on the committed pulser
The committed pump now has the PMOS input pair of "Pump: tail in triode at the slow common mode" on the committed
pulser, with the changes below for the 0.5 V end of `vctrl` and for the track and hold swing. The bench runs at
GAIN's code of each corner (n = 8 at tt and slow, 7 at fast). Its reference edges start 161 and 120 ps ahead of
the I crossing at slow and tt, as in attempt 2 of "Repaired pump attempt (commit 83ea45a)", because the PMOS pair
loads the hold capacitors less than the NMOS pair did. At fast they stay at 98 ps. With these edges the first
measured edge holds 2.9 mV at slow, 0.1 to 0.2 mV at tt and 1.3 mV at fast. Attempt 2 at fast also ran once with
103 ps, which held +26 mV at the first edge and −23 mV at the probe edge.

### Dump offset at DC
The dump node's offset from `vctrl` sets about 20 to 25 nA of balance offset per mV at the 0.5 V end. We sized
the servo and the pg feed on the operating point of the pump alone: `build/pump.spice` in a deck of its own with
both held inputs at the corner's divider common mode, the pulser idle (`ref` and `pump_en` low), 20 µA bias
stand-ins and `vctrl` stepped from 0.5 to 1.3 V, run with `ngspice -b` (schematic). Figures are dump minus
`vctrl` in mV.

| Circuit | Corner | 0.5 V | 0.7 V | 0.9 V | 1.1 V | 1.3 V |
|---|---|---|---|---|---|---|
| PMOS pair as in commit 83ea45a | tt | +12.5 | +4.4 | +3.1 | +2.4 | +3.0 |
| | slow | +9.3 | +3.8 | +2.6 | +1.5 | −0.8 |
| | fast | +18.4 | +5.8 | +4.4 | +3.6 | +4.4 |
| committed | tt | +1.3 | −1.3 | −1.6 | −1.9 | −2.5 |
| | slow | +4.1 | +1.3 | +0.9 | +0.2 | −0.9 |
| | fast | +0.6 | −1.8 | −2.1 | −2.4 | −2.8 |

Four changes took the 0.5 V end down, each tried in that deck.

- A PMOS pair (MPI3, MPI4, LVT, 16 µm, L = 0.35 µm, 20 µA tail) beside the servo's NMOS pair keeps the gain at
  0.5 V, where the NMOS pair's tail sits at 20 to 50 mV. Its drains go to NMOS diodes whose copies pull on the
  NMOS pair's loads, so both pairs push pg the same way and the two sides stay symmetric. With its drains on pg
  and `n5` directly, the pair's drains sat 0.13 V under its source at slow and the offset went to −4 to −50 mV.
- The servo's PMOS loads (MPL1 to MPL4) are LVT. With the standard device `d1` and `do` sat near 0.67 V, so the
  NMOS pair left saturation above 1.1 V and the 1.3 V point read −12 to −17 mV once the other changes were in.
- Cascodes MCA and MCD, gated by `nb`, hold the drains of MNA and MND near 0.18 to 0.34 V. This halves the change
  of the needed pg current over `vctrl` (1.6 to 0.8 µA at tt). `nb` is now a 5 µA diode of L = 2 µm, W = 0.42 µm,
  about 0.25 V above the cascode's gate-source voltage.
- The fixed pg feed MNG gave way to a replica of MNA plus MND (MRA, MRD and cascode MCG). The needed pg current
  spread by ±6% over the corners with a fixed feed, and the replica follows the pair's tail at every corner. Its
  width of 2.25 µm against 2 µm for a unit centres the offset, and 2.2 or 2.3 µm move it by 1 to 1.5 mV.

The thin spot is the cascode at slow and 0.5 V, where MCA keeps 23 mV over its saturation voltage.

### Attempts
Balance figures are schematic and read as in the tables above.

| Attempt | Change and reason | Corner | 0.5 V | 0.7 V | 0.9 V | 1.1 V | 1.3 V | pump gain, nA/mV | Command |
|---|---|---|---|---|---|---|---|---|---|
| 1 | the four changes above (commit f1cde05) | tt | −0.384 | −0.499 | −0.531 | −0.547 | −0.523 | 42.8 to 46.2 | `signoff sim signoff/hydrel.toml balance --corner tt --out build/signoff/c1_bal_tt` |
| 1 | | fast | −0.348 | | | | | 41.1 | `signoff sim signoff/hydrel.toml balance --corner fast --out build/signoff/c1_bal_fast`, stopped after the first point |

Attempt 1 turns the whole range negative. The balance deck at tt and `vctrl` = 0.7 V, run directly with `ngspice
-b` with the pump's currents written out (schematic), shows why. While the sampler tracks, MNA plus MND carry 114
to 142 µA. Just after the hold edge the sum dips to 102 µA and settles at 118 µA about 1.5 ns later. The
unfiltered replica pulled pg along with these steps, the pg node lags them by about 2 ns, and the servo added its
own reaction to the dump ripple, so pg moved by 13 mV within a period. During the pulse the PMOS halves then sat
3 to 4 µA under MNA and MND. The same deck with the netlist changed inside it gave, at that one point with the
held sample at +3 mV:

| Change in the deck | pump current, µA | offset after the bench's gain correction, µA | pg swing in a period |
|---|---|---|---|
| none (attempt 1) | −0.36 | about −0.49 | 13 mV |
| CDMP 16 pF | −0.12 | about −0.25 | 13 mV |
| MPG and the replica doubled | −0.12 | not comparable, dump 10 mV above `vctrl` | 22 mV |
| CDMP 16 pF and the replica's gates through 50 kOhm and 1 pF | +0.15 | about +0.02 | 4 mV |
| mirror devices at half W and half L | −0.31 | about −0.44 | not read |

With the replica filtered over many periods, the servo sets the PMOS halves to the period's average of MNA plus
MND (119.2 µA), which is 1.4% above their value during the pulse (117.6 µA). That leaves a small positive error
where the unfiltered replica left a large negative one.

| Attempt | Change and reason | Corner | 0.5 V | 0.7 V | 0.9 V | 1.1 V | 1.3 V | pump gain, nA/mV | Command |
|---|---|---|---|---|---|---|---|---|---|
| 2 | attempt 1 with CDMP at 16 pF and the replica's gates filtered (commit a648f6b), so pg holds still within a period | tt | +0.174 | +0.045 | +0.002 | −0.034 | −0.018 | 41.8 to 43.2 | `signoff sim signoff/hydrel.toml balance --corner tt --out build/signoff/c2_bal_tt` |
| 2 | | fast, edges at 103 ps | +0.241 | +0.019 | +0.013 | −0.029 | −0.013 | 38.7 to 42.9 | `signoff sim signoff/hydrel.toml balance --corner fast --out build/signoff/c2_bal_fast` with `early` at 103 ps for fast |
| 2 | | slow | +0.148 | +0.037 | −0.068 | −0.078 | −0.096 | 35.2 to 36.5 | `signoff sim signoff/hydrel.toml balance --corner slow --out build/signoff/c2_bal_slow` |
| 2 | | fast | +0.251 | | | | | | `signoff sim signoff/hydrel.toml balance --corner fast --out build/signoff/c3_bal_fast`, stopped after the first point |
| 2 | | slow, low R and C | +0.067 | −0.109 | −0.146 | −0.139 | −0.173 | 34.8 to 36.0 | `signoff sim build/crossings/crossings.toml balance --corner slow_low_rc --out build/signoff/c2_bal_slow_low_rc`, with the configuration that `benches/crossings.py` writes |

Attempt 2 meets the row at tt (0.174 µA), slow (0.148 µA) and the slow crossing with low R and C (0.173 µA). It
misses at fast by 0.05 µA at `vctrl` = 0.5 V (0.251 µA), while the rest of the fast range reads 0.03 µA or
less. The pump gain in the bench is 35 to 36 nA/mV at slow, 42 to 43 at tt and 39 to 43 at fast, so the slow
corner no longer halves it.

The 0.5 V end reads 0.13 to 0.23 µA above the middle of the range at every corner except the crossing. Its dump
offset at DC is only 2 to 3 mV above the middle's, which accounts for about 0.06 µA. The rest is at the PMOS
switches, whose gates swing to ground while `pa` sits about 0.4 V above `vctrl`, so at 0.5 V they work near
their threshold. We have not yet split that charge by edge. A wider PMOS servo input on the `vctrl` side moves
the dump offset at every `vctrl` alike (19 µm against 16 µm gives −4.4 to −5.3 mV at tt in the deck of "Dump offset
at DC"), so it cannot take the 0.5 V end down alone. The next step we see is PMOS switches with more overdrive
at 0.5 V, for example LVT devices sized for the same on-resistance, with MSC kept matched to them.

Attempt 2 leaves g_m · R at 2.13 (tt), 2.23 (slow) and 1.98 (fast), because the cascodes hold MNA and MND at a
lower drain voltage than their diodes and the outputs carry about 60 µA rather than 70 µA ("Pump: tail in triode
at the slow common mode", section "Figures"). Attempt 3 adds an eighth output unit on each side (MNA and MND at
8, MPA and MPD at 16, MCA and MCD at 9.14 µm), which keeps the pg diode's current and the replica as they were.
Its first rows are single points of the balance deck with the netlist changed inside it (the decks of the tt and
fast commands of attempt 2, `vctrl` list cut to 0.5 V, run with `ngspice -b` outside `signoff sim`, so without
the `.spiceinit` that it writes). At fast that direct run read 0.09 µA less than `signoff sim` on the same netlist,
so only the `signoff sim` rows count.

| Attempt | Change and reason | Corner | 0.5 V | 0.7 V | 0.9 V | 1.1 V | 1.3 V | pump gain, nA/mV | Command |
|---|---|---|---|---|---|---|---|---|---|
| 3 | attempt 2 with eight output units (commit b553709), for g_m · R | tt | +0.169 | | | | | 46.5 | balance deck at tt run directly, netlist changed, one point |
| 3 | | fast | +0.173 | | | | | 42.5 | balance deck at fast run directly, netlist changed, one point |
| 3 | | tt | +0.175 | +0.037 | −0.007 | −0.045 | −0.031 | 47.6 to 49.5 | `signoff sim signoff/hydrel.toml balance --corner tt --out build/signoff/c4_bal_tt` |
| 3 | | fast | +0.265 | +0.067 | +0.029 | +0.003 | −0.024 | 45.5 to 48.1 | `signoff sim signoff/hydrel.toml balance --corner fast --out build/signoff/c4_bal_fast` |

Attempt 3 meets the row at tt (0.175 µA) and misses at fast (0.265 µA), again at 0.5 V only. The pump gain rises
with the eighth unit by 12 to 14%. Slow and the slow crossing with low R and C have not been run on it, so attempt
2 (commit a648f6b) is the last circuit measured at every corner.

### On the merged circuits
Attempt 4 is attempt 3 in the tree that also carries the windowed pulser, the divider with gate-capacitor shaping
loads and the helper pump's V/I current, at GAIN's code n = 8 at every corner, worst of the two `fb` offsets
(schematic, `signoff sim signoff/hydrel.toml balance --out build/signoff/bal_pre`, all three corners side by side).

| Attempt | Corner | 0.5 V | 0.7 V | 0.9 V | 1.1 V | 1.3 V | pump gain, nA/mV |
|---|---|---|---|---|---|---|---|
| 4 | tt | +0.179 | +0.042 | −0.009 | −0.043 | −0.040 | 47.7 to 49.8 |
| 4 | slow | +0.102 | −0.039 | −0.102 | −0.117 | −0.148 | 40.7 to 41.9 |
| 4 | fast | +0.292 | +0.046 | −0.044 | −0.036 | −0.042 | 53.2 to 55.4 |

The row is met at tt (0.179 µA) and slow (0.148 µA) and missed at fast (0.292 µA), at 0.5 V as before. The fast
figure is 0.03 µA above attempt 3, and we have not split that between the new divider's higher common mode
(964 mV against 857) and the pulser. At slow the worst point has moved to 1.3 V, where the `fb` offset of −1.8 ns
reads 0.07 µA more negative than +1.9 ns, so part of it follows the helper's `fb` timing. We have not split it
either. The slow crossing with low R and C has not been run on these circuits.

### Steering switches
Attempts 5 to 11 change only the PMOS steering switches MSA1, MSA2, MSB and MSC of attempt 4, always keeping MSC
the same device and size as MSB and each MSA half at half of MSB. At `vctrl` = 0.5 V the switches' gates swing to
ground while `pa` sits near 0.9 V, and with the body on `vdd` the standard device is close to its threshold there.
The single points below are the deck of `signoff sim signoff/hydrel.toml balance --corner fast --out
build/signoff/sw_base_fast` run with `ngspice -b` in a copy of its directory with the `.spiceinit` that `signoff
sim` writes, the switch lines changed in its netlist and the `vctrl` list cut to 0.5 V. With that `.spiceinit` the
direct run of attempt 5 gave the same figure to five digits as the first point of the `signoff sim` run on the same
netlist. Figures are schematic, at fast, in µA, worst of the two `fb` offsets (the two agree within 0.0001 µA).
Attempt 4 read +0.292 µA at this point.

| Attempt | MSA1, MSA2 / MSB, MSC | Corner | 0.5 V | pump gain, nA/mV | Command |
|---|---|---|---|---|---|
| 5 | LVT, L = 0.35 µm, 4 / 8 µm | fast | +0.268 | 52.0 | single point as above; also the first point of `signoff sim signoff/hydrel.toml balance --corner fast --out build/signoff/sw_lvt4_fast`, stopped after it |
| 6 | standard, 2 / 4 µm, body tied to the source (`pa`, and `pd` for MSC) | fast | +0.354 | 53.0 | single point as above |
| 7 | LVT, L = 0.35 µm, 6 / 12 µm | fast | +0.296 | 51.6 | single point as above |
| 8 | LVT, L = 0.35 µm, 8 / 16 µm | fast | +0.311 | 51.4 | single point as above |
| 9 | LVT, L = 0.35 µm, 3 / 6 µm | fast | +0.247 | 51.7 | single point as above |
| 10 | LVT, L = 0.35 µm, 2 / 4 µm | fast | +0.271 | 53.1 | single point as above |
| 11 | standard, L = 0.15 µm, 1 / 2 µm | fast | +0.252 | 53.7 | single point as above |

More overdrive alone does not remove the excess. The LVT switches take off 0.02 to 0.045 µA, with the least offset
at 3 / 6 µm, and wider LVT switches read worse (8 / 16 µm gives more than the standard device). Tying the body to
the source removes the body effect, yet reads 0.06 µA worse, most likely because
the n-well then hangs on `pa`. Halving the standard switches does about as well as the best LVT size. So the offset
follows the capacitance on `pa` and on the switch gates at least as much as the threshold, and a cure at the switch
device alone leaves about 0.05 µA above the row. The `signoff sim` run of attempt 9 read +0.247, +0.059, +0.001
and +0.016 µA at 0.5, 0.7, 0.9 and 1.1 V (pump gain 51.7 to 55.7 nA/mV) and was stopped before 1.3 V (`signoff sim
signoff/hydrel.toml balance --corner fast --out build/signoff/sw_lvt3_fast`).

The share of the `vctrl` side between its two halves did much more. MSA1 turns on from the first inverter and off
before MSB turns back on, while MSA2 (third inverter) holds `pa` on `vctrl` until MSB has taken over. With the
switches near threshold at 0.5 V, `pa` follows whichever gate is lowest, so how the current passes between the
halves and MSB at the two edges depends on `vctrl`. Attempt 12 keeps the LVT switches of attempt 9 and moves the
split from 3 + 3 µm to 4.5 + 1.5 µm.

| Attempt | MSA1 + MSA2 / MSB, MSC | Corner | 0.5 V | pump gain, nA/mV | Command |
|---|---|---|---|---|---|
| 12 | LVT, L = 0.35 µm, 4.5 + 1.5 / 6 µm | fast | +0.075 | 51.5 | single point as above |

The `signoff sim` rows of attempt 12 (commit 3dce113) follow, in the layout of the earlier tables.

| Attempt | Corner | 0.5 V | 0.7 V | 0.9 V | 1.1 V | 1.3 V | pump gain, nA/mV | Command |
|---|---|---|---|---|---|---|---|---|
| 12 | fast | +0.074 | −0.105 | −0.132 | −0.040 | +0.086 | 51.5 to 55.8 | `signoff sim signoff/hydrel.toml balance --corner fast --out build/signoff/sw_split_fast` |

Attempt 12 meets the row at fast (0.132 µA, at 0.9 V). The split does not only take the 0.5 V end down. It moves
the whole fast range by −0.10 to −0.17 µA, and the middle now carries the worst point. In the pump bench at tt
(schematic) g_m and K_pd stay within 2% of attempt 4, but the current at zero input moves by −0.17 µA, the same
shift seen in the balance bench.

| Pump bench at tt | attempt 4 | attempt 12 |
|---|---|---|
| g_m | 0.4440 mS | 0.4500 mS (+1.4%) |
| K_pd at tpul = 3 | 13.97 µA/rad | 14.11 µA/rad (+1.0%) |
| current at zero input | −0.093 µA | −0.262 µA |
| power | 1.301 mW | 1.303 mW |

The commands were `signoff sim signoff/hydrel.toml pump --corner tt --out build/signoff/sw_base_pump_tt` on the
tree before the change and `signoff sim signoff/hydrel.toml pump --corner tt --out build/signoff/sw_split_pump_tt`
on commit 3dce113.

At slow the same split goes the other way and much further (`signoff sim signoff/hydrel.toml balance --corner slow
--out build/signoff/sw_split_slow`, schematic).

| Attempt | Corner | 0.5 V | 0.7 V | 0.9 V | 1.1 V | 1.3 V | pump gain, nA/mV |
|---|---|---|---|---|---|---|---|
| 12 | slow | −0.246 | −0.349 | −0.331 | −0.251 | −0.205 | 41.3 to 42.2 |

Attempt 12 misses the row at slow (0.349 µA, at 0.7 V), against +0.102 to −0.148 µA for attempt 4, so the split is a lever
on the whole range whose strength differs by corner rather than a cure at the 0.5 V end. A milder split sits in
between. Its single points at 0.5 V were run like the fast ones above, the slow one in the deck of the slow command
above.

| Attempt | MSA1 + MSA2 / MSB, MSC | Corner | 0.5 V | pump gain, nA/mV |
|---|---|---|---|---|
| 13 | LVT, L = 0.35 µm, 3.5 + 2.5 / 6 µm | fast | +0.198 | 51.6 |
| 13 | | slow | −0.032 | 41.2 |

Attempt 13 has no full rows, and its fast point already sits at the limit. The pump on this branch therefore keeps
the switches of attempt 4. The next steps we see are the slow and tt rows of attempt 9 (LVT 3 + 3 µm), which tell
how much of attempt 12's slow shift is the split and how much the LVT device, and a split that follows the
corner, for example MSA2 driven from an edge whose delay tracks the switches' threshold.
