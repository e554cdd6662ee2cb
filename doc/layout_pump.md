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
the tt deck of `signoff sim signoff/pump.toml pump --corner tt --schematic` with only the zero-input transient.

## Zero-input current in the core

The pump bench holds its samples on capacitors fed from fixed sources, so its transconductor never sees the
1.6 GHz input. In the core the held nodes follow I for the 5 ns of tracking, which switches the pair fully at
1.6 GHz, and the pulse comes 2.6 ns after the hold begins. With that drawing in the core, the net current at
zero input read +0.29 µA at tt, where the schematic pump reads −0.04 µA, though the pump bench read −0.19 µA.

To find which wiring sets it, we cut the balance bench's tt deck (from `signoff sim signoff/hydrel.toml balance
--corner tt`) to `vctrl` = 0.9 V and read its third and fourth edges. The offset is the current at zero held sample,
taken from the mean held sample over the pulse. We used the sampler's schematic without its wire loads and left out
the comparators, so that only the pump's wiring changed between runs. Each run below removes the extracted
capacitors that touch the nets named:

| Extracted pump, capacitors removed | Offset at zero input | Detector gain |
|---|---|---|
| none | +0.139 uA | 52.6 nA/mV |
| all (devices only) | −0.021 uA | 52.4 nA/mV |
| on fa and fd | −0.238 uA | 58.8 nA/mV |
| on cs | −0.033 uA | 52.4 nA/mV |
| on faf and fdf | +0.072 uA | 53.2 nA/mV |
| on pg and yr | +0.092 uA | 52.3 nA/mV |
| on pa, xa, pd, xd, the pulse lines, dump and vctrl | +0.211 uA | 48.4 nA/mV |
| schematic pump, for comparison | −0.019 uA | 52.6 nA/mV |

The wiring on the pair's diode nodes fa and fd and on its common source cs sets most of the core's offset, and the
wiring on fa and fd also takes 10% off the detector's gain. In the first drawing fa and fd ran side by side among
the trunks, with 21.6 fF between them, 14.7 fF from faf to fd against 5.8 fF from fdf to fa, and 9.6 fF from cs to
the dump buffer's source ps. We read it as the diode nodes settling more slowly after the pair's switching in
tracking, so that the pulse still sees part of it, and unequally on the two sides. The pump bench cannot show this.

fa, fd, faf, fdf and cs now keep an empty track on either side as well, in the channels and among the trunks.
In the drawing that is now in the loop, fa to fd is 14.5 fF, faf to fd 7.2 fF, and cs to ps 5.3 fF. On the same
cut deck the offset fell from +0.139 to +0.082 uA and the gain rose to 54.2 nA/mV. With the extracted sampler and
the comparators in place it fell from +0.293 to +0.168 uA. The pump bench is unchanged within 0.004 uA.

## Schematic against extracted

The whole extracted pump (Magic, capacitance only) runs through the pump bench at every corner, with the extracted
sampler on its I/Q lines and its held samples on hold-size capacitors.

| Corner | Figure | Schematic | Extracted |
|---|---|---|---|
| tt | iavg_0mv_ua (uA) | -0.093 | -0.190 |
| tt | gm_ms | 0.444 | 0.470 |
| tt | tpul_ns | 1.252 | 1.248 |
| tt | tstart_ns | 1.909 | 2.636 |
| tt | kpd_ua_rad | 13.90 | 14.68 |
| tt | power_mw | 2.20 | 3.41 |
| slow | iavg_0mv_ua (uA) | -0.174 | -0.165 |
| slow | gm_ms | 0.388 | 0.399 |
| slow | tstart_ns | 2.140 | 3.129 |
| slow | power_mw | 2.06 | 2.88 |
| fast | iavg_0mv_ua (uA) | -0.046 | -0.124 |
| fast | gm_ms | 0.493 | 0.536 |
| fast | tstart_ns | 1.744 | 2.325 |
| fast | power_mw | 2.42 | 3.96 |

The extracted column is the whole `signoff run signoff/pump.toml` of this drawing (run before the loop took
it), which ended SIGNOFF PASS in 15.3 minutes beside other runs. The schematic column is `signoff sim
signoff/pump.toml pump --corner C --schematic` on the same tree. The zero-input current is met at every corner,
with the least margin at tt (5%). The core alone, with the pulser's schematic, stayed within 0.03 uA of the
schematic's current in an earlier drawing, so the rest comes from the pulser's later pulse and its wiring. The pulse
starts 0.6 to 1.0 ns later than in the schematic, mostly in the kit cells that make it, and the wiring of the
squarers and clock lines at 1.6 GHz costs 0.8 to 1.5 mW (`doc/failure_pulser_extracted.md`).

## Planted fault

`tests/faults/pump_held_sample_by_pulse.patch` brings `si_p` down the trunks between the pulse lines `pulse_b` and
`pulse_b2` to the pulser's edge. DRC and LVS both pass on it (`signoff run signoff/pump.toml --only drc,lvs`), and at
tt the bench reads -0.799 uA at zero input, four times the row's limit (-0.523 uA at slow, -1.088 uA at fast, in the
same `signoff run` as the table above).

The cell is 87,600 um2 by the sign-off's area figure, because the pulser lies along the whole bottom edge and the core stacks
above its left end. Folding the pulser into more rows under the core would shrink it, which is not done yet.
