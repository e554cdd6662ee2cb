# Pump: pulse current that ramped instead of stepping

## Failing case
The first transconductor switched its current sources at their sources, with a PMOS switch between vdd and the two top sources and an NMOS switch below the tail. In the schematic pump bench at tt with a 20 mV offset, the current into `vctrl` crept from 0.6 µA to 2.7 µA across the 1.2 ns pulse instead of stepping to its final value.

## Cause
Between pulses the switched nodes drifted by about 0.6 V. At each edge the gate-source capacitance of the large mirror devices kicked the bias gates, `ib` by +60 mV and `nb` by −56 mV, and the 200 fF decouplers took about 1 ns to recover. Moving the tail switch to the drain side did not help, because the common-source node of the pair then floated up to 0.73 V between pulses and the tail needed 0.7 ns to pull it back down.

## Fix
Every current now flows all the time, and only its destination is switched. The vctrl-side top source and the vctrl-side pair drain go to `vctrl` during the pulse and to the dump node otherwise, and the tail always feeds the pair. Between pulses the dump node receives all four currents, which cancel except for the mirror mismatch, so no bias node moves. Always-on switches in the dump-side branches match the drops of the steering switches. With this change the current settles within about 100 ps of the pulse edge (schematic, same bench).
