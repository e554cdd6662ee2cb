# Bias: start-up stayed on at slow and cold

## Failing case
We ran the bias testbench once at the crossing of the slow process with -40 °C and 1.71 V (schematic, the slow corner's deck with only the temperature changed). The output current rose from 14.2 µA at 1.71 V to 17.7 µA at 1.9 V, which the bench printed as 118 %/V of supply sensitivity. At 1.8 V and above the start-up node sat at 0.6 to 0.74 V instead of near `vss`.

## Cause
The device that pulls the start-up node low once the core runs was W = 1, L = 1 with its gate on `nb`. At ss and -40 °C `nb` is only 0.72 V, close to the NMOS threshold, so it sank less than the weak PMOS pull-up supplied once the supply passed about 1.75 V. The start-up device then kept pulling the PMOS gates down and added current to the core.

## Fix
The hold-down device is now W = 10, L = 1. At the same crossing the testbench (schematic) gives 1.65 %/V, and the tt, slow and fast corners are unchanged (1.65, 1.71 and 1.74 %/V). The output current at this crossing is still 14.2 µA, which is the constant-gm reference's own 1/(µ R²) behaviour with cold mobility and high-corner resistors, not a fault.
