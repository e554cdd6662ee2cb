# pfd: RC delay line neither held t_DZ nor kept pulses whole

## Failing case
The first dead-zone gate delayed each net error pulse through four sections of res_high_po (L = 6, W = 0.35) and a 7 × 7 µm MIM capacitor, each read by an inv_1. The delayed pulse was gated by a flag set when the undelayed pulse was still high at the end of the delay. In the first `pfd` testbench (schematic) a 3 ns error gave a 2.87 ns net pulse, which came out of the line 5.6 ns later at tt and only 0.66 ns wide. At fast the delay was 3.6 ns, and at slow nothing came out within 12 ns. In a scratch deck of the bare chain with inv_2 readers (schematic), a 2.6 ns pulse was delayed 3.7 ns at tt and 2.7 ns at fast, a spread of 30% from the delay alone.

## Cause
Two things went wrong. Each section needed most of a pulse width to settle, so a section still held charge from the leading edge when the trailing edge arrived, the trailing edge came through early and short pulses were swallowed. The inverter's own output resistance (several kΩ for inv_1) added to the section's RC. The delay was also set by R times C, and at the specification's corners R and the MIM capacitance move together. At slow, res_high_po sheet resistance, the head resistance and the 125 °C temperature coefficient add about +19%, and the MIM adds about +13%. At fast they subtract about 18% and 13%. With t_DZ = 2.5 ns at tt, the fast corner would fall near 1.8 ns, below the 1.92 ns floor of the dead-zone rule (Hydrel architecture, section Acquisition).

## Fix
The delay line is replaced by two matched ramp timers for each sign. A PMOS switch charges a varactor (cap_var_lvt, W = 10, L = 2.25) through res_high_po (L = 20.6, about 23 kΩ) and an NMOS resets it to 0 V. The leading-edge timer starts with the net pulse, and if the pulse is still high when it fires, it sets the flag, which is the output. The trailing-edge timer starts when the pulse ends with the flag set, and its firing clears the flag. The output therefore starts t_DZ after the pulse and ends t_DZ after it, so it has the pulse's own width. Because each timer is reset between uses, it has no memory of the last pulse.

The varactor replaces the MIM because its model moves the other way. Its C-V step moves 0.112 V up at ss and down at ff, and its oxide is 6% thicker at ss and 4.8% thinner at ff. The ramp from 0 V crosses the step, so the charge needed to reach the inverter threshold falls at slow and rises at fast, cancelling the resistor. The `pfd` testbench (schematic) now gives t_DZ of 2.50, 2.47 and 2.42 ns at tt, slow and fast, and a 3 ns error gives a 3.00 ns output pulse at tt. The cancellation works on the process part only. The resistor's temperature coefficient (+0.05%/K) and the supply still act, so the same testbench run outside the specification's corners gives 2.56 ns at ss, -40 °C, 1.71 V and 2.94 ns at ff, 125 °C, 1.71 V. Both stay above the 1.92 ns floor.
