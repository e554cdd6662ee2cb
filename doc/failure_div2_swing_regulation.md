# div2: the replica bias held the DC swing, not the slope the sampler sees

## Failing case
The detector gain depends on the held I sample per picosecond of timing error, and the plan needs it held within about ±5% over corners. With the divider driving the real sampler (`div2_slope` testbench, schematic, 3.2 GHz input) the held slope was 2.93, 4.22 and 5.83 mV/ps at slow, tt and fast, that is 0.69 and 1.38 of tt. The `div2` testbench showed the same spread at the divider's output: 360, 474 and 547 mV differential peak at 3.2 GHz, and 3.9, 5.8 and 8.0 mV/ps at the falling I crossing while the sampler holds. At slow the swing also fell from 429 mV at 2.9 GHz to 277 mV at 3.5 GHz.

## Cause
The replica bias does what it was built to do. It holds the tail current at the value that drops `vdd - vref` across the replica load, so the latch's DC swing (tail current times load) is a ratio of like resistors. Three things then move the slope.

1. The latch output is a current switched into the load resistor and its shaping capacitor. At the crossing the slope is close to the tail current over the node capacitance, so it goes as the swing over R·C. The replica knows R and nothing of C. The slow corner has res_high_po and the MIM capacitor both high, and the fast corner both low, so R·C moves by about +27% and -24%. The same time constant also sets how much of the DC swing survives at 1.6 GHz, which is why the slow amplitude falls with frequency.
2. The replica's tail device sits at 0.145 V of drain voltage at slow (0.216 V at tt), in triode, while the latch tails average 0.23 V (0.38 V at tt). The amplifier raises `vtail` to make up for it, and the latch tails then carry 30% more than eight times the replica at slow (9% at tt, 5% at fast). Today's slow common mode of 0.566 V rests on that extra current.
3. `vdd - vref` comes from a ladder across the supply, so the DC swing scales with `vdd` (±5% between the corners).

Items 2 and 3 raise the slow swing and partly cancel item 1. None of them is the bandwidth of the followers, which pass 0.84 to 0.85 of the latch swing at every corner.

## Fix
Not yet in place. No DC replica can see the capacitor, so the divider has to trim itself from what it measures. We tried an amplitude loop that switches part of each shaping capacitor (60 fF fixed, 134 fF through an LVT switch on `vsw`), with the target taken from taps of the replica load so that it is a ratio of like resistors. It kept the common mode, but a switch that is only partly on adds loss rather than capacitance, so at fast the swing fell while the edges stayed sharp and the held slope rose. The runs are in the attempts note (Attempts at a regulated divider slope), and the committed divider is unchanged.

A fix has to change the crossing slope itself: a trim element without loss (MIM capacitors switched hard), or a tail current proportional to C·f from a switched-capacitor replica. Any such loop starts from an operating point in which both latches sit at their balance point, so it sees no swing. The benches that read the divider within a few nanoseconds of the start (the block fits read it from 6 ns on) will then need an initial condition for the trim or a longer settling window.
