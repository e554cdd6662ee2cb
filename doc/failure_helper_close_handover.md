# Failure: the helper woke at CLOSE on its first `fb` edge

## Failing case
At CLOSE the logic releases the divide-by-16 on one `clk25` edge and raises `pump_en`, `fll_on` and `dzac_en` on
the next. The `helper_close` bench builds exactly that around the helper: the core's reference buffer and `clk25`
divider, the bias cell, the divide-by-16 on a 1.6 GHz I clock released on a reference edge, the enables from one
`dfrtp_1` on `clk25` (the shortest output path the logic can have), `com_q` low, n0 = 4, tpul = 3 and `vctrl` held
at 1.0 V. The I phase at the release steps over one 1.6 GHz period in eight runs, so `fb` covers the divider's whole
window. On the PFD as it was, every run at every corner woke the helper (schematic, `signoff sim
signoff/hydrel.toml helper_close`, three cycles read from the enables):

| Corner | `fb` after the reference | Enables after the reference | Runs woken | Charge drawn from `vctrl` |
|---|---|---|---|---|
| tt | 1.00 to 1.54 ns | 0.87 ns | 8 of 8 | up to 3.16 pC |
| slow | 1.39 to 1.94 ns | 1.17 ns | 8 of 8 | up to 2.32 pC |
| fast | 0.75 to 1.30 ns | 0.69 ns | 8 of 8 | up to 4.18 pC |

The bench has no pump on the buffered reference, so its enables come earlier against `fb` than in the core, where
they rise about 1.2 to 2.1 ns after the reference and wake the helper for the later part of the window only.

## Cause
The PFD's flip-flops were held in reset by `fll_on` alone. The enables rise on a `clk25` edge, 0.7 to 2.1 ns after
a reference edge, and `fb` trails every reference edge by 0.75 to 2.4 ns, so whenever `fb` comes after the enables
the PFD takes `fb` as its first edge. DN is then set, the next reference edge sets UP and clears both, and the next
`fb` sets DN again. The PFD stays in that state and reads `fb` about 8.5 ns early. A DN pulse that long passes the
dead-zone gate whole, `passed` raises `en`, and from then on the raw DN pulses drive the helper pump at full current
every cycle. Nothing ordered the enables after `fb`, and a slower logic output only moves the boundary.

## Fix
A `dfrtn_1` arms the PFD. It is clocked by the falling reference edge with its data tied high and is reset by
`fll_on`. The reset gate of the two PFD flip-flops and the clears of both dead-zone flags take `armed` in place of
`fll_on`. The PFD therefore starts half a period after a reference edge, and the first edge that it takes is the
nearer one: the reference edge for an `fb` in the first half of the period, which is where the divider puts it.
This holds for any delay of the logic's output. An `fll_on` that rises after the falling edge arms on the next one.
The phase-domain model arms its PFD on the falling reference edge in the same way. The loop and balance benches now
raise `fll_on` 2 ns after a reference edge and the helper bench 2 ns after its second edge, so none of them raises
it right at a falling edge.

After the fix no run woke at any corner, and the charge on `vctrl` stayed under 3e-6 pC in every run
(`helper_close_asleep` met at tt, slow and fast). The `pfd` bench reads t_DZ 2.50 ns and a release threshold of
2.27 ns at tt (2.41 and 2.19 ns at fast), as before, at 38 uW against 36.

## The whole core from CLOSE
`make close` starts the whole core in transistors (sampler and pump extracted) at the hand-over. The divider is
released on the calibration edge, and one `dfrtp_1` on the core's `clk25` raises `pump_en`, `fll_on` and `dzac_en`
together on the first `clk25` edge after the loop's first reference edge. The loop's first sample reads a step of
+100 ps less the calibration's error, which puts `fb` later in the divider's window than the loop bench does. In
every corner the enables rose before `fb`, the case that had woken the helper:

| Corner | Step read | Enables after the reference | `fb` after the reference | `passed` pulses, cycles with `en` | Count error, last ten cycles | `vctrl`, lowest and last |
|---|---|---|---|---|---|---|
| tt | 54.3 ps | 0.944 ns | 1.170 ns | 0, 0 | 0 | 1.028 V, 1.038 V from 1.036 V |
| slow | 62.6 ps | 1.277 ns | 2.051 ns | 0, 0 | 0 | 0.716 V, 0.724 V from 0.724 V |
| fast | 46.1 ps | 0.755 ns | 0.975 ns | 0, 0 | 0 | 1.000 V, 1.012 V from 1.008 V |

These are the 40-cycle runs of commit 2e38e8f. The helper stayed asleep and the loop pulled the phase in at every
corner, but none of them met the bench's own measure of lock. The pump comes on with the enables, and the error
held near its first value for 2 to 9 cycles after the enables before it moved. It crossed zero between cycles 20 and 25 and
overshot, and over cycles 31 to 40 it read 21.5, 20.0 and 24.2 ps at tt, slow and fast, still shrinking, against the
bench's 15 ps. The loop bench's step of +20 ps leaves 4.4 to 6.9 ps there. The bench now runs 80 cycles and judges
the last ten. On commit 0da4ddb it locked at tt and slow, and on commit e1892c5 (the same bench, later documents) at
fast:

| Corner | Error, cycles 71 to 80 | `passed` pulses, cycles with `en` | Count error, last ten cycles | `vctrl`, lowest and last | Deck CPU-minutes |
|---|---|---|---|---|---|
| tt | 0.39 ps | 0, 0 | 0 | 1.026 V, 1.040 V from 1.036 V | 129.8 |
| slow | 2.10 ps | 0, 0 | 0 | 0.716 V, 0.728 V from 0.724 V | 130.1 |
| fast | 1.97 ps | 0, 0 | 0 | 0.996 V, 1.013 V from 1.008 V | 159.7 |

So the whole core, every analog block in transistors with the sampler and pump extracted and no noise sources,
locks from the CLOSE hand-over at every corner with the helper asleep, by the bench's 15 ps over its last ten
cycles. The run at fast needed the third start, from a power-up's node voltages, as the loop decks there do; its
bench took 182.4 CPU-minutes, inside the bench's 240.

The arming flip-flop moved the whole core's operating point at fast off the path by which ngspice had found it, and
the loop decks there then needed a third start (`doc/failure_fast_operating_point.md`).
It did the same to the `balance` bench at fast: in an earlier clean-clone rehearsal of this PFD its second point
(`vctrl` = 0.7 V) failed source stepping, and ngspice's transient operating point then overflowed the cosh of a PFD
ramp varactor, so the row gave no value at fast. The bench holds the PFD in its reset state through `.ic` lines,
and now holds the arming flip-flop there too (`armed` and the flip-flop's output, clock and inverted-clock nodes);
with them every point converged by source stepping at fast, and the bench read 0.708 uA there in the clean-clone
`.ci/run` of commit 2e38e8f (drawn sampler and pump extracted), as on commit 7f7acdc.
