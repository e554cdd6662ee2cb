# Pump: windowed pulser attempt

The committed pulser is a chain of TSPC flip-flops clocked by the four squared phases `c0` to `c3` of the
1.6 GHz I/Q clock in every cycle. The pump's pulse starts 8 quarter periods after the reference edge and lasts
n quarter periods (n = `tpul` + 5). To cut the pulser's power and the CPU time of the runs that carry it
(finding M6 of the design review, section "Review of the model and corners work"), a pulser that clocks its
stages only in a window after the reference edge was designed on a side branch. It is commit 0096cde of this
repository, and the branch's tree, with the PMOS pair of "Pump: tail in triode at the slow common mode", is
commit 83ea45a (`git show 83ea45a:xschem/pump.sch`). It is not in the committed `xschem/pump.sch`.

## Operation
K2 takes `ref` on the `c2` edge two quarters after it, K5 and K8 carry it on, S8 makes the start, and K13 to K20
make the stop, which the multiplexers pick by `tpul`. The chain is clocked from the reference edge to the last
possible stop edge, about 4 ns, so the counting stages sit idle for about 60% of the reference period.

| Signal | Function |
|---|---|
| `dis` | high while `ref` is low and once K20 has fired, so the window opens at the `ref` edge and closes after the last possible stop |
| `g0`, `g1`, `g3`, `g2` | supply of the clock drivers of `c0`, `c1`, `c3` and `c2g`, taken through a 10 µm PMOS switch on `dis`, with an NMOS clamp holding each clock low outside the window |
| `c2` | ungated, clocks K2 alone, which must see every edge to catch `ref` |
| `c2g` | gated copy of `c2` for K10, K14 and K18 |
| `rst_s`, `rst_k` | `ref` and a later copy, which clear S8 and then the other gated stages through a PMOS on each `qb` while `ref` is low |
| `pen` | `pump_en` and `rst_s`, which hold the pulse off while `ref` is low |

The gates sit in the drivers' supply rather than in the second squarer stage. A NAND there moved its trip point
away from the self-biased first stage's, and at slow the gated `c2` then stopped toggling. A clock that opens in
its high phase gives an early edge, which is harmless because every gated stage then holds a zero. The longest
pulse ends about 3.9 ns after the `ref` edge, so `ref` must stay high that long (39% duty cycle at 100 MHz).

## Figures
Pump bench of commit 83ea45a, with the PMOS pair in place and the inputs at the corner's divider common mode
(schematic, `signoff sim signoff/hydrel.toml pump --corner C` in a worktree at that commit). The committed
pulser's figures are main's pump bench at tt, and at slow its netlist in the same deck run directly with
`ngspice -b` at the slow models, inputs at 0.566 V and reference edges at codes 0, 3 and 7.

| Figure | tt, committed | tt, window | slow, committed | slow, window | fast, window |
|---|---|---|---|---|---|
| start after the `ref` edge | 1.976 ns | 1.997 ns | 2.270 ns | 2.295 ns | 1.800 ns |
| width at n = 5 | 0.775 ns | 0.771 ns | 0.766 ns | 0.757 ns | 0.773 ns |
| width at n = 8 | 1.259 ns | 1.257 ns | 1.250 ns | 1.244 ns | 1.257 ns |
| width at n = 12 | 1.862 ns | 1.873 ns | 1.847 ns | 1.855 ns | 1.874 ns |
| pump power | 1.151 mW | 0.997 mW | 0.963 mW | 0.919 mW | 1.096 mW |
| pulser power | 0.722 mW | 0.465 mW | | 0.402 mW | 0.548 mW |

The pulser's power is the supply power less the DC current of the bias, transconductor and servo branches,
read from the operating point. The window takes 36% off the pulser at tt. The whole pump saves only 0.154 mW,
because the PMOS pair draws 60 µA more.

The start moves 21 ps later at tt and 25 ps at slow, because the window switch in series with each driver's PMOS
slows the clock edge and each stage's clear device adds load. The start and stop paths share both, so the widths
move by −9 to +11 ps. The later start adds 0.021 ns to `loop_delay`.

The transistor count goes up, not down. The pump holds 392 MOSFETs against 346 committed (kit cells counted by
their transistors), 359 of them in the pulser with its squarers, reference buffer, multiplexers and switch
drivers. The 15 flip-flops gain 14 clear devices, and the window adds 10 devices in the drivers, 6 in the
reference buffer and two kit gates. Outside the window only about 40 devices switch at 1.6 GHz (the four
squarers' first two stages, the driver of `c2` and K2), where every flip-flop and driver does in the committed
pulser.

## Stall at the slow, low-RC crossing
At the crossing with slow transistors, low resistors and capacitors, 1.71 V and 125 C, the pump deck with that
crossing's models gives a 3.19 ns pulse at n = 5, where 0.76 ns is due, and 1.281 and 1.887 ns at n = 8 and 12
(schematic, the branch's netlist run directly with `ngspice -b`, inputs at 0.566 V, reference edges at codes 0,
3 and 7). The committed pulser in the same deck gives 0.748, 1.247 and 1.842 ns. The balance bench at that
crossing read −0.337 µA with a pump gain of 81 nA/mV ("Pump: balance at the divider common mode", section
"Repaired pump attempt (commit 83ea45a)").

At this crossing the squarers' second stage swings only from about 0.3 to 1.5 V, in the committed pump as well,
and the committed clock nets reach 1.39 to 1.58 V. With the window, `c0` peaks at 1.27 V, `c3` at 0.77 V and
`c2g` at 0.81 V inside the window, and the ungated `c2` stops toggling. The stop stages for n = 5 and 6 (K13,
K14, fed by K10 on `c2g`) never fire, so the pulse lasts until `ref` falls. The window switch, the clamp on each
clock and the second driver on `dIN` all weaken clocks that were already marginal here. Which of them tips the
chain over has not been isolated.

Trials on the netlist inside the deck only, not in any schematic:

| Trial | Change | n = 5 / 8 / 12 at the crossing | n = 5 / 8 / 12 and start at tt | Command |
|---|---|---|---|---|
| 0 | as in commit 83ea45a, window switch 10 µm, driver PMOS 1.5 µm | 3.189 / 1.281 / 1.887 ns | 0.771 / 1.257 / 1.873 ns, 1.997 ns | pump deck run directly with `ngspice -b` at the crossing, `signoff sim signoff/hydrel.toml pump --corner tt` at tt |
| 1 | window switches 16 µm, gated driver PMOS 2.5 µm | 1.369 / 1.244 / 1.853 ns | 0.779 / 1.260 / 1.876 ns, 1.980 ns | pump deck run directly with `ngspice -b` at the crossing and at tt |

Trial 1 brings the start at tt within 4 ps of the committed pulser's (1.984 ns in the same direct deck) and
mends n = 8 and 12 at the crossing, but n = 5 still runs 0.6 ns long there, so the `c1` and `c2g` paths are
still marginal.

## Next steps
The windowed pulser is not safe over the whole range, and the committed pulser stays. The next step is to
restore full-swing clocks at this crossing before gating them, with a squarer whose second stage drives a
full-size buffer, so that the window switch and the extra driver load sit behind a rail-to-rail node. Then the
pump deck at the crossing and the balance bench are run again. A pulser that is to answer the CPU time should
also come with fewer devices than the committed one and with the runs' CPU minutes measured.
