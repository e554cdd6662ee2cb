# Failure: the detector gain spreads too far over corners

With the model on the loop's own gains (`signoff sim signoff/hydrel.toml blocks --corner C`, model on provisional
gain files made from the schematic block fits), the slow corner misses the bandwidth (2.17 MHz against 3 to 6) and
the lock time (3.99 µs against 3), and its helper is 2.3 times too strong for the weak-helper rule.

## Cause

GAIN picks n from Kvco alone, and Kvco hardly moves between corners (57 to 61 MHz/V over the ladder taps), so every
corner runs at n = 7 or 8. The charge per picosecond that the detector puts on `vctrl` does move: at n = 8 it is
0.86, 1.89 and 2.89 fC/ps at slow, tt and fast, that is 0.46 and 1.53 of tt. The held slope (2.65, 4.51 and 5.82
mV/ps) and the pump's g_m, whose tail sits in triode at slow's common mode, both fall at slow. The window of K_pd ·
Kvco that meets 3 to 6 MHz and 50 degrees at all three corners is only 495 to 573 µA/rad × MHz/V, about ±7.5%
(`python3 model/phase_model.py --sizing`, the model's notes, Loop sizing).

The same spread moves I_sspd,max, while the helper's current is a fixed 19.6 µA · n. The ratio I_fll / I_sspd,max
must lie between about 5.3 and 8, and it is 18.3, 8.3 and 5.5 at slow, tt and fast.

On the committed gain files that `make params` made afterwards, the charge per picosecond is 0.72, 2.16 and 2.68
fC/ps at slow, tt and fast (n = 8, 8 and 7), and the blocks bench of the clean-clone `.ci/run` rehearsal gives
bandwidths of 2.08, 6.24 and 6.83 MHz and I_fll / I_sspd,max of 21.9, 7.3 and 5.1. The spread is the same, and the
loop as a whole sits higher than on the provisional files (the model's notes, Results).

## Fix

The fix is in the circuit and is not made here. The detector gain times the filter's resistor must hold within ±8%
over corners: the divider's swing regulated by its replica bias, and pump headroom at slow. Otherwise GAIN must
measure the detector gain as well. The helper's current must follow I_sspd,max (6.5 times it, within ±10%), taken
from the pump's tail current and the divider's replica swing. A change of C1/C2 from 16 to 12 does not help, because
it narrows the shared window to 489 to 504.
