# Failure: GAIN's aim set on provisional loop gains

GAIN picks the pulse code n from the Kvco count so that n · Kvco meets a fixed aim. The aim was moved to 8 × 57 MHz/V
by sizing the loop on provisional gain files: the block fits with the pump's charge taken at 0.70 of its fit, before
the gain bench had measured it in the core. The bench then measured 0.80 of the fit at tt and 0.75 at fast. In the
blocks bench of the clean-clone `.ci/run` rehearsal (model, on the committed gain files) the tt loop therefore ran at
1.24 of nominal, and the bandwidth at the top of the band's range reached 6.24 MHz at tt and 6.83 MHz at fast,
against 3 to 6 MHz.

## Cause
The aim was taken from figures that stood in for a measurement, and it was not sized again once the measurement
existed.

## Fix
Size again on the committed gain files: `python3 model/phase_model.py --sizing` on the rehearsal's three
`params.txt` puts the shared window's centre at n · Kvco of about 389 MHz/V (n = 6 at tt), which brings tt and fast
inside the window. Then move `GAIN_PRODUCT` and `pulse_code`, run `make params`, and run the loop and blocks benches
at the new codes. Not done yet. The bandwidth row stays pending with this reason, and slow misses in any case until
the detector gain is held in the circuit.
