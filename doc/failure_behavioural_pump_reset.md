# Behavioural loop: pump window reopened when ref fell

## Failing case
In the behavioural loop deck, with the loop started exactly in lock (zero phase step), `vctrl` fell by 29 µV in the first cycle, and the 250 ps step run settled with a static sampled error of +0.06 ps and `vctrl` 15 µV low, although the filter has no leak.

## Cause
The pump window was decoded from a timer that ramps while `ref` is high and is discharged when `ref` falls. On the way down the timer passed back through the 1.25–2.5 ns window for a few picoseconds. By then the sampler had returned to tracking, so the pump briefly drove `vctrl` from the live I signal instead of the held sample, which gave a small kick once per cycle.

## Fix
The pump now conducts only while `ref` is high, that is while the sample is held. After the fix, the locked start reads +0.10 ps in the first cycle (the sampler's 0.1 ps tracking delay) and −0.02 ps after 20 cycles, with `vctrl` within 88 µV of 0.9 V on the way. The transistor pulser has the same hazard if its start/stop logic can pass through the pulse state while it resets on the falling `ref` edge, so the pulse enable there should also be qualified by `ref` high.
