# Lock-time attempts at the dead-zone hand-over

The lock row asks for 5 ps of phase error within 3 µs from a 16 MHz frequency error at any starting phase. The
model gives it as `lock_time_us`, the worst of 1,024 runs (64 starting phases and 8 `fb` path offsets from ±16 MHz),
and infinite when any run has not locked after 9 µs. `lock_time_off_us` is the same sweep with the controller
disabled. Every figure here is from the model with the hand-estimated parameter files, N0 = 4, and the command

    python3 model/phase_model.py PARAMS

where PARAMS is `model/params/CORNER.txt` with the change that the attempt names. The disabled controller holds
`en` low, so the release threshold cannot move `lock_time_off_us`. It changes only where `tdz` changed.

## Starting point

Before these attempts the model cleared `en` after N0 decisions with `com_q` low and no passed pulse, and counted no
pulse as passed while `en` was high. The sweep left 85, 115 and 93 runs unlocked at tt, slow and fast, every one in
the limit cycle of the note "Dead-zone hand-over: chatter at the gate edge". The runs that locked took at most 1.92,
3.37 and 2.81 µs. With the controller disabled 448, 385 and 378 runs stayed unlocked.

## Attempts

Each attempt adds the release threshold `tdz_release` described in the model description: while `en` is high a PFD
pulse longer than `tdz_release` raises `passed`, which holds `en` and restarts the N0 count.

| Attempt | Change | tt | slow | fast |
|---|---|---|---|---|
| 1 | `tdz_release` = `tdz` / 2 (1.25, 1.24, 1.21 ns) | inf, 448 unlocked | 4.46 µs, 0 unlocked | inf, 282 unlocked |
| 2 | `tdz_release` = 0.9 `tdz` (2.25, 2.22, 2.18 ns) | 2.18 µs, 0 unlocked | 4.06 µs, 0 unlocked | 3.15 µs, 0 unlocked |
| 3 | `tdz` and `tdz_release` from the `pfd` bench with the release branch (2.50/2.27, 2.52/2.27, 2.41/2.19 ns) | 2.32 µs, 0 unlocked | 4.06 µs, 0 unlocked | 3.52 µs, 0 unlocked |

`lock_time_off_us` was infinite in every run, with 448, 385 and 378 runs unlocked in attempts 1 and 2 and 448, 412
and 323 in attempt 3.

Attempt 1 moved the failure rather than curing it. Half of t_DZ lies inside the sampler's hold range at tt and fast
(I_sspd,max · T_ref / I_fll is 1.56 and 1.72 ns there), so the sampler balanced the fully driven helper at a point
with the PFD pulse just over the threshold. `en` then stayed high for ever and `passed` rose every cycle. At slow the
hold range is 1.15 ns, below the threshold, and every run locked. This gave the first bound, a release threshold 20%
beyond the hold range.

Attempt 2 kept the threshold between that bound and t_DZ less 1.2 · 156 ps. No run stayed unlocked at any corner, and
the tt row was met. The slow and fast runs that took longest started from +16 MHz. In them the helper's pull-in rings:
`en` clears with the PFD error inside the threshold while the filter still holds a few MHz of error, the phase slips
through region II, `com_q` wakes the helper, and so on several times before the frequency settles.

Attempt 3 is the circuit as built. Its bench gives a threshold ratio of 0.91 at every corner, and the helper rules
hold with margins of +21% and +25% at tt and +6% and +16% at fast. Every run locked. The tt row is met, and slow and
fast still miss.

## Other runs

These came from the model's lock sweep run on its own (the runs of `lock_runs` with the same arguments, without the
other figures), with the parameter files of attempt 2 unless named:
- N0 = 1, 2 and 7 gave 3.98, 4.34 and 4.14 µs at slow and 3.19, 3.27 and 3.33 µs at fast. At tt N0 = 2 and 7 gave
  2.25 and 2.84 µs.
- A release threshold from 1.7 to 2.37 ns at slow gave 3.98 to 4.09 µs. From 1.9 to 2.4 ns at tt it gave 2.97 to
  1.94 µs, mostly falling as the threshold rose. At fast, 2.10, 2.18, 2.20, 2.23, 2.27, 2.30 and 2.32 ns gave
  3.32, 3.15, 3.52, 3.52, 2.94, 3.37 and 3.37 µs, so the figure there depends on where in the helper's ringing
  `en` happens to clear.
- Applying the release threshold only after a wake by a passed pulse (not by `com_q`) gave 2.02, 4.03 and 3.33 µs
  with the threshold at 0.92 t_DZ, against 2.02, 4.06 and 3.52 µs without that condition. It was not kept.
- With the parameter files of attempt 3 and I_fll 15% lower (tt, fast) or 20% higher (tt, slow), every run still
  locked: 2.37 and 1.85 µs at tt, 3.56 µs at fast and 3.86 µs at slow. At fast the lower current leaves the
  release threshold 10% short of its 20% margin, but still beyond the hold range itself.
- With `tdz_release` 1 ps below `tdz`, which is how the transistor PFD behaved before the change, 44, 94 and 78 runs
  stayed unlocked.

## Result

The chatter is gone: with the release threshold every run of the sweep locks at every corner. The lock row is met at
tt (2.32 µs as built) and still misses at slow and fast. The best figures are 3.98 µs at slow (N0 = 1, or a 1.7 ns
threshold) and 2.94 µs at fast (a 2.27 ns threshold, whose 150 ps gap to t_DZ breaks the second helper rule, so it
is not a design point). Within the helper rules the best at fast is 3.15 µs (attempt 2). At slow no hand-over
setting tried came below 3.98 µs, so what remains there is the helper's pull-in itself, with the loop gain at 0.68
of nominal and the weak-helper rule failing on these parameters. The next step is to repeat the sweep with fitted
parameter files and then look at the helper's loop dynamics during pull-in rather than at the hand-over.
