# Ten transistor cycles: the tank's start moves charge onto `vctrl` and `vvar`

**Failing case.** In the CI rehearsal of the tree with the varactor across the differential swing, the ten transistor
cycles read `transistor_sign_ok` = 0 at tt and slow, and `model_error_pct` 270% at tt, 308% at slow and 161% at
fast. The deck started with `.ic` at `vctrl_start_v` (0.7294 V at tt, 0.9395 V at slow), but `transistor_cycles.csv`
had `vctrl` at 0.6981 V and 0.9028 V just before the first reference edge, 31 and 37 mV low (fast: 22 mV low, where
the sign check still passed). Over the ten cycles the loop pulled it back up by 46.7 and 47.9 mV while the sampled
error grew from 18.9 to 22.2 ps at tt and from 25.3 to 35.4 ps at slow.

**First fix, and what it showed.** The decks now hold `vctrl` at its start through a bench switch until 2 ns before
the loop's first edge (`doc/loop_bench.md`). With the hold, `signoff sim signoff/hydrel.toml loop` (schematic, this
tree before the second fix) kept `vctrl` within 0.1 mV of its start up to the loop's first edge. The error still grew
over the ten cycles, from 11.2 to 14.2 ps at tt and from 3.7 to 18.8 ps at slow, while `vctrl` rose by 12 and 9 mV.
The oscillator's frequency, read over 8 ns windows of the same run and corrected for the `vctrl` change with the
curve's Kvco, drifted down by 0.6 MHz at tt and 1.0 MHz at slow between 20 and 116 ns, and was still moving.

**Cause.** The `.ic` kicked the tank to 0.85 and 0.75 V, about a common mode of 0.80 V. The tank reaches full swing
within 0.5 ns and then oscillates about 0.668 V at tt and 0.657 V at slow. The coupling capacitors from the tank to the
varactor gates and wells (0.77 pF each) were charged at the operating point, so that 0.13 V step of the common mode
moved about 0.2 pC onto the wells, which is the `vctrl` sag, and as much onto the varactor gates. The gates return
their charge through their feed resistors to `vvar`, whose 5 pF decoupling capacitor in the bias cell gives it back
with a time constant near 100 ns. The varactors see the gate move against the well, which is the frequency drift.
The curve run starts the same way and reads its first point at 15 to 18 ns, so its lock voltage was read on a tank
that was still drifting, and the settled oscillator sits above it.

**Fix.** Every deck with the transistor clock path now kicks the tank by 0.1 V about the common mode that it
oscillates at, so the coupling capacitors start with the charge they keep. The curve measures that common mode first
in a 5.5 ns run kicked about 0.8 V (read over 0.8 to 3 ns), and the committed curve carries the common mode of its
first point to the loop decks. In the chip the oscillator has run for microseconds before the loop closes, and the
bench now starts from that state. The hold on `vctrl` stays, since the pump's answer to the calibration edge goes
into it.

**After the fix.** The clean-clone CI rehearsal of this tree (`signoff run signoff/hydrel.toml`, schematic) gave:

| Ten transistor cycles | tt | slow | fast |
|---|---|---|---|
| step read at the loop's first edge | +14.08 ps | +13.47 ps | +13.80 ps |
| error at cycle 10 | +5.43 ps | +7.18 ps | −12.34 ps |
| `vctrl` move over the ten cycles | +7.81 mV | +7.55 mV | −7.74 mV |
| `transistor_sign_ok` | 1 | 1 | 0 |
| `transistor_count_error` | 0 | 0 | 0 |
| oscillator before the first edge, against 3.2 GHz | +0.19 MHz | +0.35 MHz | +1.01 MHz |
| `model_error_pct` | 29.2% | 21.5% | 92.8% |

At tt and slow the error now shrinks and `vctrl` rises to cut it. The frequency read over 8 ns windows of the tt run
follows `vctrl` with the curve's Kvco to within about 0.1 MHz over the ten cycles, so the slow drift is gone there.

Two things are left. At fast the transistor deck's operating point did not converge (gmin and source stepping
failed, with a singular matrix at a PFD delay capacitor), and ngspice fell back to its transient operating point,
which does not keep the tank's kick. The tank sat at rest at 0.842 V for the first nanosecond and then started on
its own, its common mode falling to 0.69 V, which is the charge step of the old start again. The oscillator ran
1.0 MHz above 3.2 GHz at the committed lock voltage before the first edge, and its frequency at that `vctrl` rose to
about +1.4 MHz near 40 ns and fell to +0.2 MHz by 116 ns, so the loop first chased it up and then followed it down,
and the error overshot to −12.3 ps. The curve decks at fast converged with the same kick. Operating points of the
fast transistor deck cut to 20 ps, tried here without the hold switch and with the pump off, failed the same way, so
neither is the cause. The slow and tt decks converged.
At every corner the model's response falls faster than the transistors' (at tt 1.4 against 5.4 ps at cycle 10 from
the same +14.1 ps start), so the model's loop gain sits above the transistor loop's. The cause of that is not found.
