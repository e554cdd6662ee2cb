# Pump layout

The pump is drawn by `layout/pump.tcl` as one top cell, `pump`, in which every device of the analog core sits
directly, so that its inner nets keep their schematic names. The pulser is the one subcell, `pump_pulser`, drawn by
`layout/pump_pulser.tcl` and placed once. The cell passes KLayout and Magic DRC and matches `build/pump.spice` in
LVS (`signoff run signoff/pump.toml --only drc,lvs,pex`).

## Floorplan
The pulser lies along the bottom edge with its pins on its top edge. We mirror it so that its pulse pins come out
under the switches, and a row of substrate ties runs along that edge, below the core's first ring. The core stacks
above it in rows of device groups, each group in a tap ring of its own. The steering switches come first, with the
vctrl side and the dump side drawn as mirror images about pa and xa. The PMOS mirrors follow, with pa's, pd's and
pg's units interleaved about a common centre (ADAD G DADA). Next come the NMOS mirrors and cascodes, with XMNA and
XMND interleaved ADDAADDA, and then the dump buffer, with XMNI1 and XMNI2 interleaved and XMPI3 and XMPI4 in a
well on ps. The transconductor pair has a well on cs and four units of two 4 µm fingers in the order ADDA. The
filter capacitors, the two 50 µm resistors in a ring of their own and the bias decoupling capacitors come next,
and the 88 µm dump capacitor closes the top.

![Pump layout](plots/layout_pump.png)

Each row sends its terminals up on metal3 into a channel of metal2 tracks above it. Nets that reach more than one
channel meet on metal3 trunks left of the rows, with pa and xa nearest the core and the pulse lines outermost. The
pulse trunks end at the switches' channel. vctrl's trunk runs beside dump's to the same height. The held samples
si_p and si_n only appear in the channel above the transconductor, more than 60 µm above the highest pulse track,
on tracks of equal length between like neighbours (fa, si_p, cs, si_n, fd).

## Zero-input current and wiring
The net current into vctrl at zero input is sensitive to the wiring on the switched nodes. With the first routing,
the extracted core gave −0.43 µA at tt against the schematic's −0.09 µA. On that netlist, removing the wiring
capacitance on pa, xa, pd and xd brought it to −0.04 µA, and removing the pulse lines' wiring brought it to
−0.21 µA.
Coupling between neighbouring tracks mattered more than the total capacitance. So in every channel and among the
trunks, pa, xa, the three pulse lines and the gates pg and nb keep an empty track on either side. That brought
the current to −0.10 µA at tt. These figures are extracted core with the schematic pulser, from ngspice runs of
the tt deck of `signoff sim signoff/pump.toml pump --corner tt --schematic` with only the zero-input transient
(/tmp/pump/exp, runs e0, e2, e1 and f9 in that order).

## Schematic against extracted

The whole extracted pump (Magic, capacitance only) runs through the pump bench at every corner, with the extracted
sampler on its I/Q lines and its held samples on hold-size capacitors.

| Corner | Figure | Schematic | Extracted |
|---|---|---|---|
| tt | iavg_0mv_ua (uA) | -0.093 | -0.194 |
| tt | gm_ms | 0.444 | 0.470 |
| tt | tpul_ns | 1.252 | 1.247 |
| tt | tstart_ns | 1.909 | 2.630 |
| tt | kpd_ua_rad | 13.90 | 14.65 |
| tt | power_mw | 2.20 | 3.41 |
| slow | iavg_0mv_ua (uA) | SLOW_SCH | -0.177 |
| slow | tpul_ns | | 1.203 |
| slow | tstart_ns | | 3.120 |
| fast | iavg_0mv_ua (uA) | FAST_SCH | -0.125 |
| fast | tpul_ns | | 1.262 |
| fast | tstart_ns | | 2.320 |

The extracted column is the whole `signoff run signoff/pump.toml` of the final drawing, which ended SIGNOFF PASS. The
schematic column is `signoff sim signoff/pump.toml pump --corner C --schematic` on the same tree. The zero-input
current is met at every corner, with the least margin at tt (3%). The core alone, with the pulser's schematic, stayed
within 0.03 uA of the schematic's current in an earlier drawing, so the rest comes from the pulser's later pulse and
its wiring. The pulse starts 0.5 to 0.8 ns later than in the schematic, mostly in the kit cells that make it, and the
wiring of the squarers and clock lines at 1.6 GHz costs 1.2 mW (`doc/failure_pulser_extracted.md`).

## Planted fault

`tests/faults/pump_held_sample_by_pulse.patch` brings `si_p` down the trunks between the pulse lines `pulse_b` and
`pulse_b2` to the pulser's edge. DRC and LVS both pass on it (`signoff run signoff/pump.toml --only drc,lvs`), and at
tt the bench reads -0.788 uA at zero input, four times the row's limit.

The cell is 84,000 um2 in its bounding box, because the pulser lies along the whole bottom edge and the core stacks
above its left end. Folding the pulser into more rows under the core would shrink it, which is not done yet.
