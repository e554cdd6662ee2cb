# Sampler: weak tracking and a slow hold edge

## Failing case
The first draft used regular-threshold switches (nfet_01v8, W = 4 µm), 60 fF hold capacitors and a 6/3 µm clock inverter. In the schematic sampler bench at tt (`signoff sim signoff/hydrel.toml sampler --corner tt`, loads as MIM estimates) the reference-to-gate delay was 54 ps, and the held differential I value peaked at 335 mV for a 500 mV input. The held zero crossing sat 44 ps after the reference edge and the slope was 3.7 mV/ps.

## Cause
The switch source sits at the 0.75 V common mode, so with body effect the gate has about 0.45 V of overdrive at the crossing and much less on the upper half of the swing. The on-resistance was near 1 kΩ, and with the 200 Ω source and about 95 fF the tracking time constant was about 110 ps, which is 48° of lag at 1.6 GHz. The delay came from the 3 µm NMOS pulling down about 60 fF of switch gates and wire.

## Fix
We moved the switches to nfet_01v8_lvt with W = 5 µm, cut the hold capacitors to 42 fF (the comparator and pump gates add about 30 fF), and gave the single clock inverter a 10 µm NMOS for the hold edge. The same bench, now loaded by the real comparators and pump, gives 38 ps of delay at tt and 44 ps at slow, and a slope of 4.5 mV/ps at tt against 5.0 mV/ps for an ideal sampler (schematic).
