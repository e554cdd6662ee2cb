# Pump: PMOS steering switches near threshold at vctrl = 0.5 V

## Failing case
On the merged circuits (attempt 4 of "Pump: balance at the divider common mode", section "PMOS pair on the
committed pulser") the `balance` bench read +0.292 µA at fast and `vctrl` = 0.5 V, against a row of at most
0.2 µA, while the rest of the fast range stayed within ±0.05 µA (schematic, `signoff sim signoff/hydrel.toml
balance --out build/signoff/bal_pre`).

## Cause
The PMOS steering switches (MSA1 and MSA2 to `vctrl`, MSB to `dump`) have their gates driven to ground, and `pa`
sits about 0.4 V above `vctrl`. At 0.5 V, cold and with the body on `vdd`, the standard device is then close to its
threshold and works as a source follower rather than a switch. The current on `pa` passes to whichever switch has
the lower gate, so the charge each edge leaves on `vctrl` depends on the gate waveforms of the three switches and
on the capacitance of `pa`, and it differs from what the switches do higher up the range.

## Fix
Not found yet. Switch size and threshold alone took off at most 0.045 µA at fast, and wider switches or a body tied
to `pa` made it worse. Moving the `vctrl` side's width from MSA2 (third inverter) to MSA1 (first inverter) meets the
row at fast but shifts slow much further negative, so the pump keeps the switches of attempt 4. The trials and
their figures are in the section "Steering switches" of "Pump: balance at the divider common mode".
