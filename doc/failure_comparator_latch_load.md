# comparator: decision memory from the latch load

## Failing case
The first cut drove the NAND set-reset latch straight from the two StrongARM outputs. In the `comparator` testbench at tt (schematic), +1 mV was decided as 0 at all three common modes (0.6, 0.75 and 0.9 V), each time right after a 0 decision, while +10 mV was decided right. The comparator kept its last answer for inputs of a few millivolts, so it had hysteresis.

## Cause
A NAND2 input does not load its node the same way in both latch states. On the side whose NAND output is low, the input device is in series with a conducting device and sees the Miller charge of an output that is about to switch. On the other side it does not. The StrongARM output that had to fall to overturn the latch was the more heavily loaded one, which favoured the previous decision.

## Fix
Each StrongARM output now drives an inv_1, and the inverters drive the NAND pair. Both inverters sit in the same state during reset, so the two outputs see equal loads whatever the latch holds. With this change the same testbench (tt, schematic) decides 1 mV of both signs correctly at 0.6, 0.75 and 0.9 V common mode.
