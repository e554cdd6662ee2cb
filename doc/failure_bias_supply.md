# Bias: output current followed the supply

## Failing case
The first bias cell used a beta multiplier with K = 4, L = 2 NMOS, L = 1 PMOS mirrors and a plain NMOS under the source resistor. In the bias testbench at tt (schematic) the output current moved by 16.6% per volt of supply and `vvar` by 151 mV/V. With the bench's W = 4, L = 1 PMOS load the output sat at 0.43 V, inside the knee of the cascoded sink, which made the supply figure worse.

## Cause
The drain of the resistor-side NMOS follows `vdd`, and its DIBL changes its current at a fixed gate voltage. With K = 4 the beta multiplier turns that error into the same relative change of the core current, because the voltage across Rs is only about 70 mV. The L = 1 PMOS mirrors added their own DIBL between the diode side and the output side. The cascode gate bias (1.1 V) left the sinks about 0.37 V of bottom-device headroom, more than needed.

## Fix
We raised K to 16, which cuts the sensitivity to a ratio error by about three, and put an NMOS cascode (gate at `vcas`) on the resistor-side drain so it stays near 0.3 V. The PMOS mirrors went to L = 4 with W/L = 20, which keeps Vsg near 1.1 V. The sinks became W = 32, L = 2 under W = 24, L = 1 cascodes, with `vcas` lowered to 0.93 V. The bias testbench at tt (schematic) then gives 1.65 %/V for the output current, 10.9 mV/V for `vvar`, and 98% of the current down to 0.20 V at the output.
