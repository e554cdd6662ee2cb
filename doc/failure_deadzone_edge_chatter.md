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

## Status
Not fixed. Two model runs with the same hand-estimated parameters narrow it down:
- With N0 = 7 (the largest code) the figure prints 26, 64 and 78 runs that miss at tt, slow and fast. At tt the phase now reaches 155 ps before `en` clears.
- With t_DZ = 3.0 ns (1.9 times the helper's strength at the gate edge) every tt run locks within 1.9 µs, but 64 runs still miss at slow, from +16 MHz at one `fb` offset.

So a longer hand-over or a wider dead zone only moves the edge case around. We expect a fix to need hysteresis in the hand-over, for example keeping `en` high after a passed pulse until the PFD error is clearly inside the dead zone rather than for a fixed N0. That needs the controller and the PFD gate to change, and none of it has been run yet.
