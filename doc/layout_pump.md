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
The whole extracted pump (Magic, capacitance only) runs through the bench at all three corners. We also simulated
the extracted core alone, the same drawing with the pulser reduced to its pins, with the schematic pulser, so that
the core can be judged apart from the pulser. Each core run is the deck of the schematic run at that corner, run in
ngspice with the pump's subcircuit replaced by that core and the schematic pulser.

| Corner | Figure | Schematic | Extracted pump | Extracted core, schematic pulser |
|---|---|---|---|---|
| tt | iavg_0mv_ua (µA) | −0.093 | −0.194 | −0.105 |
| tt | gm_ms | 0.444 | 0.470 | 0.460 |
| tt | tpul_ns | 1.258 | 1.243 | 1.266 |
| tt | kpd_ua_rad | 13.97 | 14.60 | 14.55 |
| slow | iavg_0mv_ua (µA) | −0.174 | −0.312 | −0.163 |
| slow | gm_ms | 0.388 | 0.389 | 0.400 |
| slow | tpul_ns | 1.245 | 2.464 | 1.248 |
| slow | kpd_ua_rad | 12.07 | 23.99 | 12.47 |
| fast | iavg_0mv_ua (µA) | −0.046 | −0.125 | −0.024 |
| fast | gm_ms | 0.493 | 0.535 | 0.522 |
| fast | tpul_ns | 1.256 | 1.260 | 1.268 |
| fast | kpd_ua_rad | 15.48 | 16.85 | 16.54 |

The extracted core stays within 0.03 µA of the schematic's zero-input current at every corner. The whole pump
does not, and at slow its pulse is twice as long as the schematic's and its longest pulse gives no value, so the
rest of the difference lies in the extracted pulser. The row pump_zero_input is not judged on this branch, because
the bench's sampler has no layout here yet.

| Run | Netlist | Folder |
|---|---|---|
| Schematic, each corner C | schematic | `signoff sim signoff/pump.toml pump --corner C --schematic --out /tmp/pump/sch_C` |
| Extracted pump | extracted | `signoff run` on a copy of signoff/pump.toml whose deck lacks the device-current probes, which an extracted netlist renames; build/signoff/pump, kept in /tmp/pump/whole_final |
| Extracted core, each corner C | extracted core, schematic pulser | /tmp/pump/core_C, from the deck in /tmp/pump/sch_C |
