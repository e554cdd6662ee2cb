# Pump: tail and top currents out of balance

## Failing case
With quarter-width reference devices (PMOS W = 2.125 µm against 8.5 µm units, NMOS W = 2.5 µm against 10 µm units), the schematic pump bench at tt showed the dump node at 0.2 V instead of following `vctrl` at 0.9 V.

## Cause
The narrow reference devices carried 6.3 µA instead of 5 µA, so the tail drew 108 µA against 77 µA from the top sources. The dump buffer can supply only its own tail current, and the 30 µA difference pulled the dump node down.

## Fix
Every mirror is now built from identical units with multipliers (PMOS W = 2.125 µm, L = 0.5 µm and NMOS W = 5 µm, L = 1 µm, 5 µA each). The tail then draws 74 µA for 77 µA from the top at the first trial, and with the final 20 and 2 × 10 units the remaining mismatch is a few µA, which the buffer absorbs (schematic, pump bench at tt).
