# The extracted pump in the loop

The pump has been drawn in Magic, as a top-cell script for the analog core and a subcell script for its pulser, but
the drawing is not in this tree until it works in the loop. Alone it signs off: `signoff run signoff/pump.toml` ended SIGNOFF PASS, with DRC clean in KLayout
and Magic, LVS matching and the net current at zero input -0.194, -0.177 and -0.125 uA at tt, slow and fast against
the row's 0.2 uA. Its pulse starts 0.5 to 0.8 ns later than the schematic's, and its pulser now has larger squarers and
flip-flop devices so that it works on its drawn wiring (`doc/failure_pulser_extracted.md`).

With the extracted pump and sampler in every bench and both loop runs, the clean-clone rehearsal of that tree
(`.ci/run`, stopped after the spec check) missed rows that this tree meets:

| Row | tt | slow | fast | Limit |
|---|---|---|---|---|
| balance_offset | 0.495 uA | 0.340 uA | 0.807 uA | at most 0.2 uA |
| lock error, settling run | 5.91 ps | 4.78 ps | 7.37 ps | at most 5 ps |
| correction of the right sign, ten transistor cycles | 1 | 1 | 0 | 1 |
| model against the transistor cycles | 9.3% | 18.8% | 48.9% | at most 20% |
| helper rules | met | met | missed (weak-helper margin -0.083) | both hold |
| supply-induced jitter | 4.04 ps | 10.39 ps | 2.15 ps | at most 10 ps |

The detector's charge per picosecond measured in the core fell to 1.72, 1.60 and 1.91 fC/ps, about 12% under the
schematic pump's, while the pump bench shows a slightly larger g_m extracted. The pump bench's held samples come
from their own sources on hold capacitors, so it has neither the sampler's pedestal and kick-back on them nor the
comparators', which the balance bench and the core's gain runs have.
The spur estimate rose to -77.5, -73.8 and -80.5 dBc, still far inside its row.

## Fix

The pump's net current on `vctrl` in the core must be brought back under the balance row before the pump enters the
loop: first by finding which of the late pulse, the extracted switch nodes and the held samples' kick-back sets the
0.3 to 0.8 uA, then by re-centring the loop on the detector gain that the extracted pump gives. Until then the loop
runs the pump's schematic, and the drawn pump is not landed.

The figures are from the rehearsal's `blocks`, `loop` and `balance` benches at each corner, extracted sampler and
pump, other blocks schematic.
