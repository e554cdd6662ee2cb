# Pump: windowed pulser stalls at the slow, low-RC crossing

## Failing case
At the crossing with slow transistors, low resistors and capacitors, 1.71 V and 125 C, the balance bench's first
point read −0.337 µA with a pump gain of 81 nA/mV, against 32 nA/mV at slow (`signoff sim
build/crossings/crossings.toml balance --corner slow_low_rc`, on the configuration that `model/crossings.py`
writes). The pump deck with that crossing's models, run directly with `ngspice -b` on the committed netlist
(inputs at 0.566 V, three reference edges at codes 0, 3 and 7), gives a 3.19 ns pulse at n = 5, where 0.76 ns is
due. The pulses at n = 8 and 12 are 1.281 and 1.887 ns, about 30 ps long. The old pulser in the same deck gives
0.748, 1.247 and 1.842 ns.

## Cause
Found so far: at this crossing the squarers already swing only from about 0.3 to 1.5 V on their second stage,
in the old pump as well, and the old clock nets reached 1.39 to 1.58 V. With the window, `c0` peaks at 1.27 V,
`c3` at 0.77 V and `c2g` at 0.81 V inside the window, the ungated `c2` stops toggling during it, and `k20`
toggles on every `c0` period from the window's start. The stop stages for n = 5 and 6 (K13, K14, fed by K10
on `c2g`) never fire, so the pulse lasts until `ref` falls. The PMOS window switch in series with each driver,
the NMOS clamp on each clock and the second driver on `dIN` all weaken clocks that were marginal here, but which
of them tips the chain over has not been isolated.

## Attempts
| Attempt | Change | n = 5 / 8 / 12 at the crossing | n = 5 / 8 / 12 and start at tt | Command |
|---|---|---|---|---|
| committed | window switch 10 µm, driver PMOS 1.5 µm | 3.189 / 1.281 / 1.887 ns | 0.771 / 1.257 / 1.873 ns, 1.997 ns | pump deck run directly with `ngspice -b` at the crossing; `signoff sim signoff/hydrel.toml pump --corner tt` |
| 1 | window switches 16 µm and gated driver PMOS 2.5 µm, netlist edited in the deck only | 1.369 / 1.244 / 1.853 ns | 0.779 / 1.260 / 1.876 ns, 1.980 ns (direct) | pump deck run directly with `ngspice -b` at the crossing and at tt |

Attempt 1 brings the start at tt back to within 4 ps of the old pulser's (1.984 ns in the same direct deck) and
mends n = 8 and 12 at the crossing, but n = 5 still runs 0.6 ns long there, so the `c1` and `c2g` paths are
still marginal. It is not in the schematic.

## Fix
Not made yet. The next step is to restore full-swing clocks at this crossing before gating them: a squarer
whose second stage drives a full-size buffer, so that the window switch and the extra driver load sit behind a
rail-to-rail node, then the pump deck at this crossing and the balance bench again.
