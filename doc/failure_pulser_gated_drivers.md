# Pulser: clock drivers gated in their supply stall at the slow, low-RC crossing

## Failing case
The clock-gated window of commit 0096cde ("Pump: windowed pulser", section "Clock-gated window (commit 0096cde)")
gave a 3.37 ns pulse at n = 5 at the crossing with slow transistors, low resistors and capacitors, 1.71 V and
125 C, where 0.75 ns is due. The stop stages for n = 5 and 6 never fired and the pulse ran until `ref` fell.

## Cause
At this crossing the squarers' second stage barely swings, and the window took its clocks from there. Two runs
separate the parts:

| Run | `dIN` swing | `c2g` peak | `c0` peak | Width at n = 5 |
|---|---|---|---|---|
| commit 0096cde as built | 0.58 to 1.31 V | 0.89 V | 1.30 V | 3.367 ns |
| the same with every gated driver on `vdd`, the window switches bypassed | 0.62 to 1.26 V | 1.00 V | 1.39 V | 1.364 ns |

The gated `c2g` came from a second driver on `dIN`, beside the driver of `c2`. The second load narrowed the swing
of `dIN` to about 0.6 to 1.3 V (`dIP`, which feeds a single driver, swings 0.2 to 1.57 V), and the driver of `c2g`,
which carries K10, K14 and K18 and the clock net's capacitor, then never got its output above 1.0 V. K10 missed
the one, so K13 and K14 (n = 5 and 6) missed it too. The ungated `c2`, with K2 alone on it, still reached 1.69 V.

The window switches made it worse. While the window was shut, the gated drivers' supply nodes sagged to 0.7 to
0.8 V, and they were still recharging through the 10 µm switches when the first clock edges of the window came,
so `c0` peaked at 1.30 V. Bypassing them brought n = 5 from 3.37 to 1.36 ns, one I/Q period long, which is what
the wider switches of trial 1 also gave (1.369 ns). The `c2g` driver alone holds the pulse one period long.

The figures are schematic, from the pump deck of the crossing (`build/crossings/crossings.toml`, as written by
`benches/crossings.py`) with the netlist of commit 0096cde in place of the committed pump and the kit cells
`sky130_fd_sc_hd__or2_1` and `sky130_fd_sc_hd__and2_1` added, at code 0, run directly with `ngspice -b run.sp`.
The peaks are over the 0.3 to 4 ns after the `ref` edge.

## Fix
The window now acts inside the counting stages, on their precharge devices, and the squarers, clock drivers and
clock nets are left as they were ("Pump: windowed pulser"). The widths at this crossing are then within 6 ps of
the committed pulser's. A clock gate that is to cut more power must sit behind a node that swings rail to rail at
this crossing, which the squarers' second stage does not.
