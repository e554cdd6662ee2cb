# Pump: squarers that never switched

## Failing case
In the first schematic pump bench at tt no pulse came out. The first squarer stage (53 fF coupling, 100 kΩ feedback of res_high_po 0.35 × 100 µm, inverter at L = 0.3 µm) swung only from 0.45 to 0.93 V, and the second stage (1.26/0.64 µm) stayed between 1.15 and 1.8 V, so the clock nets never toggled.

## Cause
The long feedback resistor loaded both ends of the first stage with its own capacitance, and the longer channel cut the stage's gain at 1.6 GHz. The second inverter had a different P/N ratio from the self-biased first stage, so its trip point sat above the level that the first stage settles at.

## Fix
The feedback resistor is now 20 kΩ (0.35 × 20 µm), the first stage uses L = 0.15 µm, and the second stage has the same 2:1 ratio as the first, so it switches about the same level. The clock nets then swing rail to rail (schematic, pump bench at tt).
