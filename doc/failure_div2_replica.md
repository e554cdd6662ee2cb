# div2: replica bias lost regulation for lack of headroom

## Failing case
The first cut of `div2` used standard-threshold nfet_01v8 devices for the clock, data and cross pairs and the replica, with the AC-coupled clock biased at 0.95 V. In the `div2` testbench at tt (schematic, 2.9 GHz input, 1 V differential peak) the replica amplifier ran into its rail with `vtail` at 1.79 V, and the replica node stayed at 1.53 V against a 1.17 V reference. The tails were then far above their 0.7 mA, so the block drew 7.6 mW, the output swing was 0.67 V differential peak and the output common mode fell to 0.54 V.

Raising the clock bias to 1.15 V brought the loop back into regulation, but the replica tail sat at 0.11 V of drain voltage, in triode, while the latch tails sat near 0.19 V. The latch tails then carried about 1.2 mA each, 70% more than the replica scaled up, and the latch outputs swung a full volt.

## Cause
At L = 0.15 µm the nfet_01v8 threshold is near 0.7 V (about 0.2 mA for 12 µm at 0.8 V of gate-source voltage). A clock device stacked on a tail at the tank's common mode, or at the 0.95 V we first chose, leaves almost nothing for the tail. The replica's clock device was also biased at the clock's common mode, while the real tail node rides up on each clock peak, so the replica tail saw less drain voltage than the latch tails.

## Fix
The clock, data and cross pairs, the replica devices and the output followers are now nfet_01v8_lvt. The clock is biased at 1.08 V, and the replica's clock device takes its gate from the 1.23 V reference, so the replica tail sits at 0.31 V against a mean of 0.43 V on the latch tails, and the latch tails carry 0.72 mA against 0.67 mA scaled up from the replica. With these changes (same testbench, schematic) the output swing is 505 mV differential peak at 2.9 GHz and 490 mV at 3.5 GHz, the common mode 728 mV and the power 6.65 mW at tt.
