# comparator: slow decisions at the low end of the common mode

## Failing case
The first StrongARM had an nfet_01v8_lvt input pair (W = 1 µm, L = 0.3 µm) under a clocked NMOS tail. In the `comparator` testbench at tt (schematic), a 1 mV input took 4.0 ns to decide at 0.6 V common mode, which is most of the 5 ns that the sampler holds its output, and the bench read `correct` = 0. At W = 2 µm and L = 0.15 µm, with the tail doubled, it still took 2.2 ns at 0.6 V against 0.4 ns at 0.9 V.

## Cause
At 0.6 V common mode the LVT pair has only about 0.15 to 0.2 V of gate overdrive. Its current sets how fast the output nodes fall to where the cross-coupled pair takes over, and that phase dominated the decision time.

## Fix
The pair is now pfet_01v8 (W = 2 µm, L = 0.15 µm) under a PMOS tail at `vdd`, with an inv_2 inside the cell so that the latch still evaluates on the rising edge of `clk`. A PMOS pair has its largest overdrive at the low end of the 0.6 to 0.9 V range. With this change the same testbench (schematic) decides 1 mV in at most 1.03 ns at tt, 1.07 ns at slow and 0.79 ns at fast, the worst case now being 0.9 V common mode.
