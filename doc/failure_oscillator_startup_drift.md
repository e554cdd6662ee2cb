# Oscillator start-up drift in the loop decks

The first loop bench read its tuning curve from runs that each started at an operating point and timed the
oscillator between its 20th and 55th cycles (about 6 to 17 ns). It then started the whole core at the `vctrl` for
3.2 GHz and found the loop settling about 25 mV higher.

Part of that gap was not the missing loads. A 32 ns run of the whole core at tt with `vctrl` held at 0.677 V
(schematic, loop opened by the core's own controls) shows the oscillator running fast after start-up and settling
with a time constant of about 5 ns:

| Window (ns) | 3 to 5 | 7 to 9 | 11 to 13 | 15 to 17 | 21 to 23 | 29 to 31 |
|---|---|---|---|---|---|---|
| Frequency (GHz) | 3.20275 | 3.20119 | 3.20049 | 3.20019 | 3.20000 | 3.19995 |

The tank's AC-coupled bias nodes (the varactor gates behind their res_high_po feeds, the centre tap and `vgb`)
start at their DC levels and are pumped to new ones by the swing. Any frequency read in the first 15 ns is 0.5 to
3 MHz high, which at 60 MHz/V puts the lock voltage 10 to 45 mV low.

The loop bench now starts its curve at the lock guess, reads that point over 15.2 to 18 ns, and reaches the two
other points by 80 mV steps, each read over the last 2.8 ns of a 4 ns segment. The drift left over the first
point's window is printed as `vctrl_start_offset_mv` (under 2 mV at tt and slow).

The transistor loop decks still start the oscillator at an operating point 8 ns before the first reference edge,
so in the ten transistor cycles the oscillator is still about 1 MHz fast at the first edge
(`transistor_startup_offset_mhz`) and slows over the first two or three cycles. That adds a few picoseconds of
phase to the first cycles. At fast it decides `transistor_sign_ok`: the error shrank from 15.3 to −8.0 ps and
`vctrl` rose for the first three cycles, but the loop then followed the slowing oscillator down, and `vctrl` ended
5.3 mV below its start, so the figure reads 0. Starting every slow tank node from a settled level would remove the
drift, and is not done yet.

The drift had a second, slower part, found with the ten transistor cycles once `vctrl` was held through the start
(`doc/failure_transistor_start_droop.md`). The `.ic` kicked the tank about 0.80 V, while it oscillates about 0.66 V.
The coupling capacitors to the varactor gates carried that step onto `vvar`, whose 5 pF recovers with about 100 ns,
and the frequency kept falling by 0.6 MHz at tt and 1.0 MHz at slow between 20 and 116 ns. Every deck with the
transistor clock path now kicks the tank about the common mode that a 5.5 ns run of the same deck measures first.
The curve then put the 3.2 GHz point at 0.7467 V at tt, 0.9654 V at slow and 0.7405 V at fast (`make curve`,
schematic), 17, 26 and 12 mV above the points read with the old kick.
