# Dead-zone hand-over: chatter at the gate edge

## Failing case
The phase-domain model's lock sweep (`python3 model/phase_model.py model/params/CORNER.txt`, model, hand-estimated parameters) starts 16 MHz off at 64 phases and 8 `fb` path offsets over 625 ps, with the controller on and N0 = 4. Of the 1,024 runs, 85 at tt, 115 at slow and 93 at fast have not locked after 9 µs. The runs that do lock take at most 1.9, 3.4 and 2.8 µs.

Every run that misses ends in the same limit cycle. At tt, from −16 MHz with the `fb` offset at 469 ps, it repeats every 17 cycles:

| Cycles | What happens |
|---|---|
| 1 | the sampler has pulled the error down to about 15 ps, where the PFD error is just over t_DZ, so one helper pulse passes and sets `en` |
| 2 to 5 | the helper pumps on every edge and drags the phase out to 117 ps, still below the 156 ps edge of region II, so `com_q` stays low |
| 6 | `en` clears after N0 clean cycles |
| 7 to 17 | the sampler pulls the phase back to its stable point, and the next pulse passes |

No helper pulse passes once the loop has locked, so the model's assertion holds. The loop never locks, though, and the lock row fails.

## Cause
A sampler stable point falls every 625 ps of `fb` timing, so for some `fb` offsets one of them lies just outside the dead zone. The helper rule (t_DZ at least 20% above I_sspd,max · T_ref / I_fll) makes the fully driven helper stronger than the sampler there, about 1.6 times at tt. That is enough to pull the phase through, but only if `en` stays high long enough. The phase has to cross the sampler's peak, about 156 ps away, before `com_q` holds `en` high. With N0 cycles of drive and no `com_q`, the hand-over ends first.

The transistor PFD already raised `passed` for pulses longer than t_DZ while `en` was high, which the model did not. With that added to the model (release threshold 1 ps below t_DZ) the chatter stays: 44, 94 and 78 runs miss at tt, slow and fast. A longer N0 or a wider dead zone only moves the edge case around (N0 = 7 left 26, 64 and 78 runs unlocked, and t_DZ = 3.0 ns still left 64 at slow).

## Fix
The hand-over now has hysteresis. The PFD's gate uses a shorter threshold while `en` is high: any pulse longer than the release threshold t_rel (`tdz_release`, about 0.9 t_DZ) raises `passed`, which holds `en` and restarts the N0 count. So `en` clears only after N0 decisions in a row with `com_q` low and every PFD pulse shorter than t_rel. In the failing case the helper must now pull the phase at least t_DZ − t_rel (about 0.2 ns) in from the gate edge before the count can start, which takes it past the 156 ps edge of region II and into the next sampler point.

Two bounds place t_rel, and the model prints both margins:
- t_rel must exceed I_sspd,max · T_ref / I_fll by 20%. Below that distance the sampler can balance the fully driven helper, so a point with `en` high and the helper pumping would hold for ever. With t_rel = t_DZ / 2 (1.25 ns, inside the 1.56 ns hold range at tt) 448 runs at tt stuck in exactly that state.
- t_DZ − t_rel must exceed a quarter period of the I clock (156 ps) by 20%. `en` clears with `com_q` low, so the phase is then within 156 ps of the sampler point that it settles to, and the PFD error is below t_rel. That point lies within t_rel + 156 ps of the PFD's zero, which is inside t_DZ, so no helper pulse passes after lock.

In `pfd` each of the four RC timers has a second res_high_po branch in parallel with its resistor, switched in by a PMOS from `en`. The ratio of two kit resistors of the same type sets t_rel / t_DZ, so it holds over the corners (0.91 on the `pfd` bench at tt, slow and fast). `dzac` is unchanged.

With the fix no run of the sweep stays unlocked at any corner, and the tt run from −16 MHz at 469 ps locks (tested in the model tests). The lock row still misses at slow and fast, where the helper's pull-in itself takes longer than 3 µs. The figures of each attempt are in "Lock-time attempts at the dead-zone hand-over".
