# div2: bias diode left no headroom at `ib`

## Failing case
In the first cut of `div2` the diode-connected PMOS at `ib` was W = 2 µm, L = 1 µm. In the `div2` testbench at tt (schematic, 20 µA sunk from `ib`), `ib` settled at 0.27 V. The kit's pfet_01v8 has a threshold near 1 V at that length, so the diode needed about 1.5 V of source-gate voltage for 20 µA. The NMOS sink in the bias cell would then have been left with 0.27 V of drain voltage, which is below its saturation voltage, and the current would no longer have been set by the bias cell.

## Cause
We sized the diode for a usual PMOS threshold of about 0.5 V. The pfet_01v8 model is much weaker than that at L = 1 µm, and at 20 µA a W/L of 2 is not enough.

## Fix
The diode and its copy into the NMOS diode are now W = 8 µm, L = 0.5 µm. In the same testbench `ib` sits at 0.65 V at tt and 0.69 V at slow (schematic). Every block that mirrors an `ib` input with a PMOS diode meets the same limit, so the diodes of the other blocks should be checked for it.
