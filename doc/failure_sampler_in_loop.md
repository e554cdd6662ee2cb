# The extracted sampler in the loop

The sampler is drawn in Magic (`layout/sampler.tcl`, `doc/layout_sampler.md`). Its drawing matches the schematic
without the two estimated 10 fF wire loads on `track` and `dummy`, and on its extracted netlist the clock delay from
`ref` to the switches' gate is 42.0, 50.5 and 26.5 ps at tt, slow and fast, against the row's 60 ps.

With the extracted sampler in every bench and both loop runs, and every other block schematic, the clean-clone
rehearsal of that tree (`.ci/run` of commit 559c7ad) ended SIGNOFF FAIL on two rows that the schematic meets:

| Row | tt | slow | fast | Limit |
|---|---|---|---|---|
| correction of the right sign, ten transistor cycles | 1 | 1 | 0 | 1 |
| model against the transistor cycles | 7.2% | 3.6% | 30.2% | at most 20% |
| lock error, settling run | 3.92 ps | 2.82 ps | 5.91 ps | at most 5 ps (pending at fast) |
| balance_offset | 0.100 uA | 0.190 uA | 0.238 uA | at most 0.2 uA (pending at fast) |

Every other row held: bandwidth 4.29 to 4.88, 4.69 to 5.61 and 3.72 to 5.06 MHz, phase margin 54.6, 52.2 and 52.1
degrees, lock time 1.58, 1.88 and 1.32 us, supply jitter 3.75, 9.22 and 1.94 ps, spur -89.7, -81.4 and -90.8 dBc, and
the planted faults passed, 3 of 3. At fast the ten transistor cycles' oscillator drifted by -3.02 MHz/us, against
-1.58 and -1.17 at tt and slow, and the model without that drift reads 130%, so the fast deck's start-up drift, which
the last landing already named as what failed its n = 7 run, again decides the sign and the model rows there.

## Cause at fast

With both drawn blocks in the loop, `signoff run signoff/hydrel.toml --only spec` on commit 7f7acdc gave
`transistor_start_kick_v` = 0.0000 at fast, against 0.1000 at tt and slow. The fast deck's log shows dynamic and true
gmin stepping failing, source stepping failing on a `cosh` overflow in a varactor of the PFD and one of the
oscillator, and ngspice's transient op finding the operating point. The transient op does not keep the `.ic` values,
so the tank is not kicked: the oscillator starts at rest, its first three errors stay near 15.5 ps while it builds
up, and it drifts at -14.6 MHz/us over the ten cycles, against -1.59 and -1.18 at tt and slow. The model then reads
33.5% with that drift carried and 34.2% without. The correction's sign is right (1) in this run.

The same run's other decks at fast that start the tank with a kick, the curve's tank-start and curve decks and the
core's loop-gain deck, also needed the transient op, while every such deck at tt and slow, and the settling run at
fast, converged by gmin stepping. So at fast the curve, the tank's common mode and the loop gains in the core also
rest on a tank that started at rest.

Pinning the PFD's internal nodes with `.ic`, as the balance bench does, source stepping alone, more gmin steps and
iterations, or a larger shunt, did not bring the operating point back on copies of the fast deck cut to 0.3 ns: each
still ended in the transient op with no kick, or failed.

## Fix

The decks that kick the tank need a start that does not rest on `.ic` surviving the operating point. On the fast
ten-cycle deck cut to 0.3 ns, an operating point found first in a run of its own (by the transient op, written as an
ASCII rawfile) and given back as 558 `.nodeset` lines beside the kick let the ordinary operating point converge
without any stepping, and the tank started kicked by 0.1000 V. This is not in the bench scripts yet, so the fast
model row and the fast loop gains still rest on an unkicked start.
Until then `model_agreement` is in `signoff/pending`. The sampler itself is in the loop: its schematic no longer has
the estimated wire loads, and `signoff/sampler.toml` is in this tree.

The figures are from the rehearsal's `blocks`, `loop` and `balance` benches, extracted sampler, other blocks
schematic, and for the cause, from the `loop` bench's fast folder of the run on commit 7f7acdc and copies of its
transistor deck cut to 0.3 ns.
