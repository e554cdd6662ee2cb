# The extracted pump in the loop

The pump is drawn in Magic, as a top-cell script for the analog core and a subcell script for its pulser. Alone it
signs off: `signoff run signoff/pump.toml` ended SIGNOFF PASS, with DRC clean in KLayout and Magic, LVS matching and
the net current at zero input -0.190, -0.165 and -0.124 uA at tt, slow and fast against the row's 0.2 uA. Its pulse
starts 0.6 to 1.0 ns later than the schematic's, and its pulser has larger squarers and flip-flop devices so that it
works on its drawn wiring (`doc/failure_pulser_extracted.md`).

## First drawing in the loop

With the extracted pump and sampler in every bench and both loop runs, a clean-clone rehearsal of that tree
(`.ci/run` of commit 218460f, stopped after the spec check) missed rows that the schematics meet:

| Row | tt | slow | fast | Limit |
|---|---|---|---|---|
| balance_offset | 0.495 uA | 0.340 uA | 0.807 uA | at most 0.2 uA |
| lock error, settling run | 5.91 ps | 4.78 ps | 7.37 ps | at most 5 ps |
| correction of the right sign, ten transistor cycles | 1 | 1 | 0 | 1 |
| model against the transistor cycles | 9.3% | 18.8% | 48.9% | at most 20% |
| helper rules | met | met | missed (weak-helper margin -0.083) | both hold |
| supply-induced jitter | 4.04 ps | 10.39 ps | 2.15 ps | at most 10 ps |

The detector's charge per picosecond measured in the core fell to 1.72, 1.60 and 1.91 fC/ps, while the pump bench
shows a slightly larger g_m extracted.

## Cause of the net current

The pump bench holds its samples static, while in the core they follow I at 1.6 GHz for the 5 ns of tracking, which
switches the transconductor pair fully. The balance bench's tt deck, cut to `vctrl` = 0.9 V, with parts of the
extracted pump's wiring removed in turn (`doc/layout_pump.md`, Zero-input current in the core), showed that the
wiring on the pair's diode nodes `fa` and `fd` and on its common source `cs` set most of the core's offset. The wiring
on `fa` and `fd` also took 10% off the detector's gain. Those nodes ran side by side among the trunks, with unequal
couplings to the filter nodes `faf` and `fdf`.

## Fix, and what it left

`fa`, `fd`, `faf`, `fdf` and `cs` now keep an empty track on either side in the channels and among the trunks. On the
cut deck with the extracted sampler and comparators, the offset fell from +0.293 to +0.168 uA. The loop now runs the
drawn pump and sampler. `signoff run signoff/hydrel.toml --only spec` on commit 7f7acdc gave:

| Row | tt | slow | fast | Limit |
|---|---|---|---|---|
| balance_offset | 0.427 uA | 0.317 uA | 0.708 uA | at most 0.2 uA |
| lock error, settling run | 5.47 ps | 4.45 ps | 6.83 ps | at most 5 ps |
| correction of the right sign, ten transistor cycles | 1 | 1 | 1 | 1 |
| model against the transistor cycles | 6.5% | 15.3% | 33.5% | at most 20% |
| helper rules (I_fll / I_sspd,max) | met (7.48) | met (6.43) | missed (8.39; weak-helper margin -0.047) | both hold |
| supply-induced jitter | 3.95 ps | 10.20 ps | 2.05 ps | at most 10 ps |
| detector charge per picosecond in the core | 1.78 fC/ps | 1.64 fC/ps | 1.99 fC/ps | |

Every other row held at every corner, and the spur, now judged on the drawn blocks, reads -77.2, -73.6 and -79.9
dBc. The misses are in `signoff/pending`, each with this as its first attempt on the drawn blocks:

- **balance_offset and the lock error**: the core's offset is still +0.17 uA at 0.9 V on the cut deck, and the bench
  reads the held sample at one instant, where the sampler's feedthrough in hold moves it by a few millivolts
  (`doc/layout_sampler.md`). Next: the pair's diode nodes drawn with a `vss` shield between them, and the
  sampler's feedthrough cancelled by always-off switches from each input to the opposite held node.
- **helper rules at fast**: the helper's unit current follows the pump's g_m in its own bench, but the detector's
  gain in the core is what the rule compares, and with the drawn pump the ratio spreads from 6.43 to 8.39. The
  helper's unit must follow the detector's gain in the core (`helper_ratio_spread`).
- **supply-induced jitter at slow**: 8.65 ps of the 10.20 ps is the oscillator's supply pushing, which the loop
  suppresses less with a lower detector gain.
- **model at fast**: the ten transistor cycles' operating point at fast fails gmin and source stepping on the
  extracted netlists and falls back to ngspice's transient op, which drops the tank's kick
  (`doc/failure_sampler_in_loop.md`).

The figures are from the `blocks`, `loop` and `balance` benches of those runs, extracted sampler and pump, other
blocks schematic.
