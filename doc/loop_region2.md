# Region II run

`make loop-region2` runs the whole transistor loop at tt once, outside CI, with the first reference edge placed so
that the falling I crossing comes about 250 ps after it. That is beyond the quarter period of the 1.6 GHz clock
(156 ps), so the Q sample is negative and the controller should wake the helper. The run uses the same preset band
(6), `vctrl` start (0.656 V) and pulse code (tpul = 0) as the `loop` bench. It is a schematic result, 40 reference
cycles, 48.8 CPU-minutes for the deck.

| What | Outcome |
|---|---|
| Crossing timing at cycle 1 | 270 ps after the reference edge |
| `com_q` | high in cycles 1 to 11 |
| `en` | rose in cycle 1, cleared after cycle 16 |
| Helper | driven by the PFD's own pulses while `en` was high (`fb` sat about 1.1 ns after the reference, so no pulse was long enough to raise `passed`) |
| Phase at cycle 40 | -51 ps by crossing timing, -34 ps by the sampler, still returning |

So `en` rises, the helper acts and `en` clears as planned, and the sampler takes the phase back through region I.
The loop overshoots to about -55 ps after the hand-over and has not settled within the 40 cycles. The behavioural
loop relocks the same case in about 0.66 us, so a longer transistor run is needed to show the relock.
`doc/plots/region2.png` is the run's plot, written by `benches/loop.py region2`.
