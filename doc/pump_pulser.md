# Pump: the windowed pulser

The pump's pulse starts 8 quarter periods of the 1.6 GHz I/Q clock after the reference edge and lasts n quarter
periods (n = `tpul` + 5). The pulser counts these edges with a chain of TSPC flip-flops on the four squared
phases `c0` to `c3`: K2 takes `ref` on the `c2` edge two quarters after it, K5 and K8 carry it on, S8 makes the
start, and K13 to K20 make the stop, which the multiplexers pick by `tpul`.

The chain is clocked only in a window from the reference edge to the last possible stop edge, about 4 ns, so
the counting stages sit idle for about 60% of the reference period instead of toggling at 1.6 GHz throughout.

| Signal | What it does |
|---|---|
| `dis` | high while `ref` is low and once K20 has fired (`or2` of `rb` and `k20`), so the window opens at the `ref` edge and closes after the last possible stop edge |
| `g0`, `g1`, `g3`, `g2` | supply of the clock drivers of `c0`, `c1`, `c3` and `c2g`, taken through a 10 µm PMOS switch on `dis`; an NMOS clamp holds the clock low outside the window |
| `c2` | ungated, clocks K2 alone, which must see every edge to catch `ref` |
| `c2g` | gated copy of `c2` for K10, K14 and K18 |
| `rst_s`, `rst_k` | `ref` again and a later copy; while `ref` is low a PMOS on each stage's `qb` clears S8 and then the other gated stages |
| `pen` | `pump_en` and `rst_s`, so the pulse is held off while `ref` is low whatever order `start` and `stop` clear in |

The gates sit in the drivers' supply rather than in the second squarer stage. A NAND in place of the second
stage moves its trip point away from the self-biased first stage's, and at slow the gated copy of `c2` then
stopped toggling (the pump deck's netlist run directly with the slow models). A clock that
opens in the middle of its high phase gives an early edge, which is harmless because every gated stage then
holds a zero. K2 is the only stage whose input can be high at that moment, so it keeps an ungated clock. The
longest pulse ends about 3.9 ns after the `ref` edge, so `ref` must stay high that long (39% duty cycle at
100 MHz), where the old chain needed only n quarter periods.

## Figures
Pump bench, schematic, held inputs at the corner's divider common mode. "Before" is the pump before this change,
from the same deck (`signoff sim signoff/hydrel.toml pump --corner tt`, inputs at 0.75 V) or, where marked, from
the deck's netlist run directly with the inputs at the common mode and three reference edges at codes 0, 3 and 7.
"After" is `signoff sim signoff/hydrel.toml pump --corner C` with the PMOS pair of "Pump: tail in triode at the
slow common mode" in place.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| start after the `ref` edge, n = 5, 8, 12 | 1.976 ns | 1.997 ns | 2.270 ns (direct) | 2.295 ns | | 1.800 ns |
| width at n = 5 | 0.775 ns | 0.771 ns | 0.766 ns (direct) | 0.757 ns | 0.773 ns (fit) | 0.773 ns |
| width at n = 8 | 1.259 ns | 1.257 ns | 1.250 ns (direct) | 1.244 ns | | 1.257 ns |
| width at n = 12 | 1.862 ns | 1.873 ns | 1.847 ns (direct) | 1.855 ns | 1.863 ns (fit) | 1.874 ns |
| pump power | 1.151 mW | 0.997 mW | 0.963 mW (direct) | 0.919 mW | | 1.096 mW |
| pulser power | 0.722 mW | 0.465 mW | | 0.402 mW | | 0.548 mW |

"Direct" is the old pump's netlist in the pump deck with the slow models, run with `ngspice -b`, inputs at
0.566 V and three reference edges at codes 0, 3 and 7; "fit" is `tpul_quarter`'s note in the
corner's parameter file (`make params`, old pump). The pulser's power is the supply power less the DC current of
the bias, transconductor and servo branches, which the bench reads from the operating point. For the old pump
those branches drew 238 µA at tt (its netlist in an operating-point deck of its own, inputs at 0.75 V), which
leaves 0.722 mW for its pulser. The pulser now takes 36% less at tt; the whole pump saves less, 0.154 mW,
because the new transconductor draws 60 µA more (see "Pump: tail in triode at the slow common mode").

The start moved 21 ps later at tt and 25 ps at slow. It comes from the window switch in series with each
driver's PMOS, which slows the clock edge, and from the clear device on each stage's `qb`. The start and stop
paths share both, so the widths moved by only −9 to +11 ps. The extra load of the window gate on `k20` lengthens the
longest pulse by about 10 ps. A start 21 ps later adds 0.021 ns to `loop_delay`, which `make params` measures
again.

The pump holds 392 MOSFETs against 346 before (kit cells counted by their transistors), 359 of them in the
pulser with its squarers, reference buffer, multiplexers and switch drivers. The 15 flip-flops keep their 165
devices and gain 14 clear devices; the window adds 10 devices in the drivers, 6 in the reference buffer and two
kit gates. Outside the window only the four
squarers' first two stages, the driver of `c2` and K2 switch at 1.6 GHz, about 40 devices; before, all 15
flip-flops and the four drivers did in every cycle.

At the slow crossing with low resistors and capacitors the windowed pulser stalls and the pulse at n = 5 runs to
the falling `ref` edge, where the old pulser still works ("Pump: windowed pulser stalls at the slow, low-RC
crossing"). Until that is repaired the window is not safe over the whole range.
