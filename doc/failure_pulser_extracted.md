# The pump's pulser once extracted

The pulser makes the pump's pulse from the four squared 1.6 GHz phases c0 to c3, a tree of fifteen TSPC flip-flop
stages and a few kit cells. We drew it in Magic as a subcell of the pump, clean in DRC and matching in LVS, and
simulated the extracted cell in a pulse bench with the pump bench's I/Q and reference.

## First drawing: no pulse at tt

The clock lines c0 to c3 came out at 44, 28, 35 and 32 fF of wiring, where the schematic had carried 6 fF estimates.
The squarers (a self-biased inverter, then 0.84/0.42 and 1.5/0.75 inverters) could not drive that at 1.6 GHz, and c0
swung only 0.10 to 0.90 V, so no stage toggled. A few fF on the squarers' inner nodes already cut their swing, and the
stage outputs that run far (k8 and s8, about 38 fF) gave wrong widths.

We tapered the squarers (1.68/0.84, two of 1.68/0.84, four of 2.25/1.125), gave every stage a 1.26/0.63 output
inverter and the `wb` driver 1.68/0.84, and kept one empty lane between tree lines. In the schematic at tt the pulse
start moved by -1.1% and the widths at codes 0, 3 and 7 by under 2%, and the pump's power rose from 1.18 to 1.82 mW,
because the squarers run at 1.6 GHz all the time.

## Second drawing: right at tt and fast, no pulse at slow

Extracted, the widths at codes 0, 3 and 7 are within 5% of the schematic at tt and fast, and the start is 0.56 to 0.71
ns later: about 100 ps from the clocks, the rest from slower stages and the kit-cell path (mux4, mux2, and3b), which
takes about twice its schematic time. At slow the stages miss clock edges. A stage's node n2 charges through the
minimum XMPc in series with the gating XMPe, against about 3.2 fF of its own wiring, and n1 and qb carry 2.5 to 3.3 fF
too. A larger output inverter changed nothing. With the stage's inner wiring cut to 30% the widths came back.

## Fix

Every stage now has the inner devices that its drawn nodes need: MNa, MPb, MNb and MNc at 0.84 um, MPc, MNd, MNe and
MPd at 1.26 um, and a 2.25/1.125 output inverter, which must bring k8 to the next stage within half a 1.6 GHz period
through about 19 fF of tree line. The gating XMPe stays at 1.26 um. The stage was redrawn at the same size and the
pins did not move.

Extracted, in the pulse bench (start, then widths at codes 0, 3 and 7, in ps, with the schematic's in parentheses):

| Corner | Start | Code 0 | Code 3 | Code 7 |
|---|---|---|---|---|
| tt | 2538 (1934) | 807 (779) | 1245 (1255) | 1820 (1868) |
| slow | 2987 (2167) | 803 (772) | 1216 (1248) | 1786 (1856) |
| fast | 2254 (1770) | 800 (779) | 1253 (1254) | 1829 (1869) |

The widths are within 5% of the schematic's. The start is 0.48 to 0.82 ns later, mostly in the kit cells between s8
and `pulse_n` (1.15 ns extracted against 0.53 ns at slow), and at slow the code-7 pulse now ends 0.66 ns before the
tree is switched off, against 1.21 ns in the schematic. The larger squarers and stages cost power: the pump bench
reads 2.20 mW on the schematic at tt, where it read 1.30 mW before, and 3.41 mW extracted.

The pulse-bench figures are from runs of the extracted `pump_pulser` cell and of its schematic, made while the pulser
was drawn. The pump bench's figures are from `signoff sim signoff/pump.toml pump --corner tt`, with and without
`--schematic`.

With this pulser the drawn pump signs off alone and runs in the loop; the rows that it misses there are in
`doc/failure_pump_in_loop.md`.
