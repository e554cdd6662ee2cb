# div16 reset synchroniser

## Failing case
In the first closed-loop run at tt, `fb` rose 1.41 ns before each reference edge instead of about 1.1 ns after the
edge that released the divider. With the helper briefly enabled at start, the PFD then saw `fb` leading and pulled
`vctrl` down by 100 mV in four cycles, and the sampler could not bring the phase back within 40 cycles.

## Cause
The reset of the four TSPC stages came only from a plain flip-flop (dfxtp_1) that samples `div_rst` on `ref`. With
`ref` held low before the first edge, that flip-flop keeps whatever state the operating point gave it, and in the
loop deck it came up released. The divider then counted from time zero, at an arbitrary phase.

## Fix
The synchroniser is now a dfstp_1 whose asynchronous set is driven by the inverse of `div_rst`. The reset takes hold
as soon as `div_rst` is high and is released on the first `ref` edge after it falls, which is the usual
assert-at-once, release-on-clock scheme. The `div16` bench at tt is unchanged by it (ratio 16, `fb` 1.14 ns after
the releasing edge, 0.47 mW).
