# Pump: windowed pulser

The pulser is a chain of TSPC flip-flops clocked by the four squared phases `c0` to `c3` of the 1.6 GHz I/Q clock.
K2 takes `ref` on the `c2` edge after the reference edge, K5 and K8 carry it on, S8 makes the start, and K13 to K20
make the stop, which the multiplexers pick by `tpul`. The pulse starts 8 quarter periods after the reference edge
and lasts n quarter periods (n = `tpul` + 5).

A TSPC stage whose input is low discharges its middle node n2 at every rising clock edge and precharges it again
while the clock is low. In the pulser as first built, every stage did this at 1.6 GHz for as long as its input was
low, which is about half of each reference period. Now the precharge device MPc of every stage after K2 has a
second PMOS (MPe) in series, whose gate is `wb`, an inverted copy of `ref`. While `ref` is low no stage after K2
can precharge, so n2 stays low, qb stays high and the output stays low, and nothing in the stage moves but the
gates on the clock. From the `ref` edge on, each stage works as a plain TSPC stage. A stage that holds a one is
quiet either way, because its n1 is low and n2 is never discharged. The counting stages therefore toggle only
from the `ref` edge until the one reaches them, and once more when `ref` falls and a zero runs down the chain.

The squarers, the clock drivers and the clock nets are not touched, so every stage sees the same clock edges as
before and the start and the widths stay where they were. K2 is left as it was because it must see every edge to
catch `ref`.

| Device or net | Function |
|---|---|
| MPW, MNW | inverter from `ref` to `wb`, minimum size: the first stage to need `wb` is K5, half an I/Q period after the edge |
| `wb` | low while `ref` is high, the window in which the stages may precharge |
| MPe of K5, K8, S8, K10 to K20 | 1.26 µm PMOS between `vdd` and MPc (0.42 µm), wide enough that the pair precharges n2 about as fast as MPc alone |
| `x4` of each stage | node between MPe and MPc |

The window must stay open until K20 has taken its one, which is about 4 ns after the `ref` edge at slow (the
start at 2.26 ns plus the longest pulse at 1.85 ns). So `ref` must stay high for at least 40% of its period at
100 MHz. The pump bench holds it high for 5.05 ns, and no shorter high time has been run. A stage that took a one holds n2 high on its own charge from the
moment `ref` falls until its input falls, at most 16 quarter periods (2.5 ns).

The pump holds 362 MOSFETs, the kit cells counted by their transistors, against 346 before: 14 MPe and the two
devices of the window inverter.

## Figures
Pump bench (schematic). The window rows are `signoff sim signoff/hydrel.toml pump --corner C` at tt, slow and
fast, and `signoff sim build/crossings/crossings.toml pump --corner slow_low_rc` at the slow, low-RC crossing,
whose configuration `benches/crossings.py` writes. For the pulser as first built, the same commands on the parent
commit give the tt and crossing rows, and the pulser's power and the slow and fast rows come from the new decks
that `signoff sim` wrote, run with `ngspice -b run.sp` and the run's `.spiceinit` in their folder, with the parent
commit's netlist in `cells.spice`.
The start is from the `ref` edge to the rise of `pulse_n`, at code 3. The pulser's power is the bench's
`pulser_power_mw`: the supply power less that of the bias, transconductor and servo devices on `vdd`, averaged
over the same 10 ns as `power_mw`. The bench has since dropped that figure, because it read those devices' drain
currents and an extracted pump renumbers its devices. `power_mw` stays.

| Corner | Pulser | Start | Width n = 5 | n = 8 | n = 12 | Pump power | Pulser power |
|---|---|---|---|---|---|---|---|
| tt | as first built | 1.976 ns | 0.775 ns | 1.259 ns | 1.862 ns | 1.151 mW | 0.715 mW |
| tt | window | 1.975 ns | 0.775 ns | 1.259 ns | 1.863 ns | 1.064 mW | 0.629 mW |
| slow | as first built | 2.259 ns | 0.766 ns | 1.250 ns | 1.847 ns | 1.054 mW | 0.639 mW |
| slow | window | 2.257 ns | 0.766 ns | 1.251 ns | 1.852 ns | 0.981 mW | 0.566 mW |
| fast | as first built | 1.786 ns | 0.775 ns | 1.258 ns | 1.865 ns | 1.257 mW | 0.800 mW |
| fast | window | 1.785 ns | 0.775 ns | 1.258 ns | 1.865 ns | 1.164 mW | 0.707 mW |
| slow, low R and C | as first built | 2.292 ns | 0.750 ns | 1.247 ns | 1.842 ns | 0.990 mW | 0.574 mW |
| slow, low R and C | window | 2.289 ns | 0.752 ns | 1.249 ns | 1.848 ns | 0.921 mW | 0.505 mW |

The zero-input current into `vctrl` (the pump's row) reads 0.047, −0.019, 0.111 and −0.020 µA at tt, slow, fast
and the crossing with the window.

The window takes 11 to 12% off the pulser at every corner (0.086 mW at tt), and the pump's power falls by the
same amount. That is a third of what the clock-gated window of attempt 1 saved, because the squarers, the clock
drivers and the clock nets still run at 1.6 GHz in every cycle and draw most of the pulser's power. A rough split
at tt for the pulser as first built: at the deck's operating point the supply draws 0.406 mA before any clock
edge, so with the branches' 0.24 mA
about 0.16 mA (0.3 mW) is the bias of the self-biased squarer stages and of the stages and drivers they feed. A
larger cut has to come from the squarers and the clock nets, which is where attempt 1 failed.

The start moves by 0 to 3 ps and the widths by 0 to 6 ps. The bench's first reference edge comes after 7.5 ns with `ref` low, so it checks the window opening on idle stages. To see the window close and open again, the slow deck was run for 25 ns, two reference periods, at code 3 (schematic, `ngspice -b` with the run's `.spiceinit`). The second pulse starts 2.257 ns after its edge and is 1.251 ns wide, as the first, and `pulse_n` stays below 1 mV from the fall of `ref` to the second edge while the zero runs down the chain. Note that the start depends on how ngspice is set up: the same netlist at tt gives 1.976 ns under `signoff sim` and
1.984 ns when its deck is run with `ngspice -b` in a folder without the run's `.spiceinit` (which sets
`ngbehavior=hsa`). Every row of the table comes from runs with that `.spiceinit`, so the rows compare like with
like.

## Attempts
| Attempt | Change | Outcome | Command |
|---|---|---|---|
| 1 | clock drivers of `c0`, `c1`, `c3` and a second `c2` driver gated in their supply, stages cleared while `ref` is low (commit 0096cde) | 36% less pulser power at tt, start 21 to 25 ps late, stall at the slow, low-RC crossing | see "Clock-gated window (commit 0096cde)" below |
| 2 | each stage after K2 precharges only while its own input is high | K10 takes its one a period late, n = 5 is 1.405 ns at tt ("Pulser: a stage that precharges only on its own input misses K10's edge") | pump deck run directly with `ngspice -b` at tt and at the crossing |
| 3 | each stage after K2 precharges only while `ref` is high (adopted) | figures above | `signoff sim signoff/hydrel.toml pump --corner C` |

## Clock-gated window (commit 0096cde)
This pulser clocked its stages only in a window after the reference edge, by gating the clock drivers. It is
commit 0096cde of this repository (`git show 0096cde:xschem/pump.sch`). The branch's tree, commit 83ea45a, also
carries the PMOS pair of "Pump: tail in triode at the slow common mode", which is not part of this pulser.

| Signal | Function |
|---|---|
| `dis` | high while `ref` is low and once K20 has fired, so the window opens at the `ref` edge and closes after the last possible stop |
| `g0`, `g1`, `g3`, `g2` | supply of the clock drivers of `c0`, `c1`, `c3` and `c2g`, taken through a 10 µm PMOS switch on `dis`, with an NMOS clamp holding each clock low outside the window |
| `c2` | ungated, clocks K2 alone |
| `c2g` | gated copy of `c2` from a second driver on `dIN`, for K10, K14 and K18 |
| `rst_s`, `rst_k` | `ref` and a later copy, which clear S8 and then the other gated stages through a PMOS on each `qb` while `ref` is low |

Pump bench of commit 83ea45a, inputs at the corner's divider common mode (schematic, `signoff sim
signoff/hydrel.toml pump --corner C` in a worktree at that commit). The pulser as first built is main's pump bench
at tt, and at slow its netlist in the same deck run directly with `ngspice -b` at the slow models, inputs at
0.566 V.

| Figure | tt, as built | tt, window | slow, as built | slow, window | fast, window |
|---|---|---|---|---|---|
| start after the `ref` edge | 1.976 ns | 1.997 ns | 2.270 ns | 2.295 ns | 1.800 ns |
| width at n = 5 | 0.775 ns | 0.771 ns | 0.766 ns | 0.757 ns | 0.773 ns |
| width at n = 8 | 1.259 ns | 1.257 ns | 1.250 ns | 1.244 ns | 1.257 ns |
| width at n = 12 | 1.862 ns | 1.873 ns | 1.847 ns | 1.855 ns | 1.874 ns |
| pump power | 1.151 mW | 0.997 mW | 0.963 mW | 0.919 mW | 1.096 mW |
| pulser power | 0.722 mW | 0.465 mW | | 0.402 mW | 0.548 mW |

Here the pulser's power was read against the branches' currents at the operating point. The window took 36% off
the pulser at tt, and the start moved 21 ps later at tt and 25 ps at slow, because the switch in series with each
driver's PMOS slowed the clock edges. The pump held 392 MOSFETs.

At the slow, low-RC crossing (1.71 V, 125 C) this pulser gave a 3.19 ns pulse at n = 5, where 0.76 ns is due,
and 1.281 and 1.887 ns at n = 8 and 12. Trial 1, with 16 µm window switches and 2.5 µm gated driver PMOS, gave
1.369, 1.244 and 1.853 ns there and 0.779, 1.260 and 1.876 ns with a 1.980 ns start at tt (pump deck run
directly with `ngspice -b`). The cause is in "Pulser: clock drivers gated in their supply stall at the slow,
low-RC crossing".
