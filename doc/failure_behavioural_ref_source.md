# Behavioural loop: time step stalled on a repeating PWL reference

## Failing case
The behavioural loop deck first drew `ref` from one PWL source repeated with `r=0`. After about 1.9 µs the simulator took around a hundred steps shorter than 0.2 ps at the start of every rising edge. The 250 ps step run over 3 µs then needed 234 s of CPU and 756,000 time points instead of 19 s and 320,000, and the run starting 8 MHz slow stalled at 2.0025 µs.

## Cause
The short steps all sit on the PWL corner at the start of the rising edge, and a bare PWL source driving one track-and-hold ran cleanly over the same 3 µs. We did not trace the simulator code. The likely cause is that the repeated corner and its breakpoint drift apart by rounding once the absolute time is large, so the step is cut again and again near that corner.

## Fix
`ref` is now the sum of two PULSE sources in series, each making half of the swing. The lower one rises in the 25 ps before the edge midpoint and the upper one in the 25 ps after it, so the waveform is the same 50 ps edge and its midpoint is a breakpoint of the PULSE source. Every run of 3 µs now takes about 20 s. Long decks should avoid repeating PWL sources.
