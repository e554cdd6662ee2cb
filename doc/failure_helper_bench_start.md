# Failure: the helper bench saw `vctrl` fall both ways with the V/I helper pump

## Failing case
With the helper pump's unit current from its V/I converter, `signoff sim signoff/hydrel.toml helper --corner tt`
(schematic) gave `dv_early_mv` = -62.5 and `dv_late_mv` = -45.1, so `direction_ok` was 0. The bench had given
-264.7 and +121.3 mV on the fixed 20 µA unit.

## Cause
The bench runs its transient from `.ic` levels without an operating point. The V/I amplifier needs about 100 ns to
slew its 0.8 pF from zero, and the PMOS gate line of the pump's sources (`pbias`) starts at the supply. That line
can fall only at the 17 µA of its copy, so the sources stayed off for the whole 62 ns run while the sinks worked,
and every pulse pulled `vctrl` down.

`.ic` levels on the amplifier and the bias lines alone gave -388 and -66.7 mV. ngspice sets a device's initial
voltages from the `.ic` values, and with vdd not among them the PMOS gate line was placed 0.67 V above the supply,
where the well junction held it at 2.4 V. It fell to 0.86 V only at the end of the run.

## Fix
The bench gives `.ic` levels for vdd, the swing ladder and the pump's bias lines (`vs`, the amplifier's nodes,
`nbias`, `pbias` and the unit groups' gates). The pump then starts at its operating point, and the bench gives
-314.3 and +248.4 mV at tt, -239.9 and +285.7 mV at slow and -391.0 and +242.1 mV at fast, each with
`direction_ok` = 1.
