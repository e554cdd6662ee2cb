# Oscillator: cap_var_lvt fingers were squared in simulation

## Failing case
With the kit symbol's VM property set to the finger count, an AC check at 3.2 GHz and 0.3 V (schematic) gave 181 fF for VM = 10, where one finger of W = 1 µm, L = 0.18 µm gives 1.95 fF. Drawing the section as an instance array of single fingers (113 instances a side) avoided that but made each 12 ns transient take 161 s, so the 80-point `osc` bench would have run for over three hours.

## Cause
The symbol's format writes VM twice, once as the model's VM parameter and once as the instance multiplier m. The model already scales its charge and its series resistance by VM, so ngspice counts VM squared fingers, while the LVS format counts VM.

## Fix
The four varactor instances (C40 to C43) override the format so that only VM is passed, and a note beside them says so. Each section is one instance a side with its real finger count, and the `osc` bench takes 84 s of CPU at tt.
