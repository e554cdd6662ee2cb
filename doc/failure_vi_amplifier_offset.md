# Failure: the helper's V/I amplifier held `vs` 8 mV above `vref`

## Failing case
The first V/I converter in `fll_pump` used a five-transistor amplifier with a pfet_01v8 mirror load (W = 8, L = 1).
At every corner `vs` sat 7.7 to 8.1 mV above `vref`, 1.2% of the 0.65 V swing, and a 20 mV step on `vref` moved the
unit current by only two thirds of its share within 40 ns (`signoff sim signoff/hydrel.toml fll_pump --corner C`,
then an operating-point and a step deck made from the run's `run.sp`, schematic).

## Cause
The standard PMOS needs about 1.2 V of source-gate voltage at 10 µA in that size, so the mirror's diode sat at
0.61 V. The pair device on the `vs` side then had 0.2 V across it with its gate at 1.15 V and ran in triode, which
both offset the amplifier and cut its gain.

## Fix
The mirror load is now pfet_01v8_lvt, W = 16, L = 1. Its diode sits at 1.18 to 1.27 V over the corners, both pair
devices are saturated, and the offset is 3.3 to 3.8 mV. The pass device was widened to W = 16 at the same time to
keep the amplifier's output at 1.35 V at slow, 0.36 V below the supply.
