# Bias: start-up device hit a bad model bin at the slow corner

## Failing case
The start-up pull-up was a PMOS of W = 0.42, L = 20. A copy of the bias testbench with a 100 µs supply ramp and only the transient, run at slow (ss, 1.71 V, 125 °C), stopped before time zero with "Fatal: Pclm = -0.00102272 is not positive" for that device. The bias testbench itself completed at slow, so the fault showed only in that deck.

## Cause
At that size the kit's pfet_01v8 falls in a bin whose channel-length modulation parameter goes negative at 125 °C, and the model check rejects it.

## Fix
The pull-up is now W = 0.5, L = 16, which lies in another bin and passes the check at every corner. It still supplies under 0.5 µA. With it the 100 µs ramp deck (schematic) starts the core at tt, slow and fast, reaching 18 µA about 80 µs into the ramp and settling at the testbench's currents (19.9, 21.2 and 19.8 µA). A stronger pull-up (W = 1, L = 8 or shorter) is not a usable alternative. At slow it overpowers the device that holds the start-up node low, and the outputs then settle 30% to 130% high.
