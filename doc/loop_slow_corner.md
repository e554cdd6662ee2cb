# The loop at the slow corner

At lock the sub-sampling pump must put no net charge on `vctrl` at a small sampler error, so that the loop rests
near zero phase. The phase it rests at is where the pump's error-dependent current cancels every other current on
`vctrl`: the pump's own offset, the gated helper, the loop filter's preset switch and the varactor wells. If that
offset is larger than the pump can cancel inside the sampler's linear range (about ±100 ps at 1.6 GHz), the loop
has no rest point near zero and the phase walks.

The first closed loop read 57.7 ps at slow (ss, 1.71 V, 125 °C) with the phase still moving at cycle 40, from
`vctrl` = 0.83 V. This note finds why. Every figure below is schematic.

## Runs

| Run | What it is |
|---|---|
| curve | the `loop` bench's tuning curve at slow: the whole core, loop opened by its own controls |
| transistor | the `loop` bench's ten transistor cycles at slow |
| settling | the `loop` bench's settling run at slow (behavioural clock path, transistors elsewhere) |
| forced | the settling deck with `vctrl` held by a bench source at the lock voltage, the reference placed for a fixed error, five cycles, the current into the source averaged over each reference period; once with the helper's `fll_on` held low |

The forced runs are not part of any bench. They were made by editing copies of the settling deck, at slow and tt.

## What the runs show

| Figure | tt | slow |
|---|---|---|
| preset band, lock `vctrl` (curve) | 6, 0.666 V | 2, 0.838 V |
| Kvco at lock (curve) | 60.1 MHz/V | 54.7 MHz/V |
| pulse code picked, n | 0, 5 | 1, 6 |
| ÷2 swing at the sampler (curve) | 522 mV | 362 mV |
| DC current on `vctrl`, core open (curve) | 0.7 nA | 21 nA |
| current into `vctrl` at +22.5 / +20.6 ps (forced) | +3.67 uA | +5.98 uA |
| current into `vctrl` at −4.8 / −12.9 ps (forced) | +0.90 uA | +4.80 uA |
| the same with the helper off (forced) | | +5.98 uA at +20.6 ps |
| pump gain from the two forced points | 102 nA/ps | 35 nA/ps |
| current at zero error (forced) | +1.38 uA | +5.26 uA |
| error where the current crosses zero | −13.6 ps | about −150 ps |

The settling run at slow (n = 6) starts at +20.5 ps, crosses zero at cycle 7 and keeps going. The crossing timing
falls by about 6 ps a cycle at first and 4 ps a cycle by cycle 30, reaching −156 ps (the edge of region I) at
cycle 36. There `com_q` rises and `en` wakes the helper, so `lock_error_ps` is void (92 ps raw over cycles 31 to 40).
Over the 40 cycles `vctrl` climbs from 0.838 V to 0.963 V, and an exponential fitted to the sampler errors from
cycle 16 on settles near −137 ps.

The ten transistor cycles at slow start at +22.5 ps and end at −18.0 ps, and `vctrl` climbs 34 mV. From cycle 7 on
the error is negative, yet `vctrl` still rises by about 1 mV a cycle. That is about +5 uA of net charging current
on the 49 pF of the loop filter while the pump should be pulling `vctrl` down. No helper pulse passed and `en` stayed
low.

## Candidates

- **Loop gain at n = 5.** The bench now takes Kvco from the whole core's curve at the lock point and picks n = 6 at
  slow. With the divider's swing at 362 mV the plan's loop gain would be about 0.74 of nominal, low but still a
  working loop. The forced runs show a worse figure: the pump delivers 35 nA a picosecond, a third of tt's 102 nA,
  where swing and code alone would give 0.83 of tt. Low gain slows settling, but it cannot make `vctrl` run the
  wrong way.
- **Leakage at 125 °C.** The open core draws 21 nA on `vctrl` at slow. At 35 nA a picosecond that is 0.6 ps of
  static error. It is not the cause.
- **Dead-zone hand-over.** The helper stays silent. `fb` sits 1.93 to 2.0 ns after the reference at slow, 0.5 ns
  inside the 2.47 ns dead zone, no `up` or `dn` pulse reaches the helper pump, and holding `fll_on` low changes the
  current by less than 1 nA. It is not the cause, although the margin to the dead zone is thin at slow.
- **Balance offset.** With the pump enabled and the real sampler in front of it, `vctrl` receives +5.3 uA at zero
  error at slow, against +1.4 uA at tt. At slow's pump gain the loop would have to sit at about −150 ps to cancel
  it, at the edge of the sampler's range, so no rest point exists and the phase keeps walking. This is the cause.

## Conclusion

The slow-corner drift is the `vctrl` balance offset of finding L1, four times larger at slow than at tt, met by a
pump whose gain at slow is a third of its tt gain. Loop gain from the code choice, leakage and the dead-zone
hand-over each account for little. Both the offset and the low gain sit in the pump and sampler, so no fix is made
here. The tt settling run shows the same mechanism on a smaller scale: it rests near −17 ps, close to the −13.6 ps
where the forced runs put the zero of the pump's current.

A repaired pump can be checked with the forced runs' numbers above: at slow the current into `vctrl` must cross zero
within a few picoseconds of zero error, and the gain should stay near 0.8 of tt's.
