# Failure: the helper is still too strong at slow against the core's detector gain

## Failing case
With the helper's unit current taken from g_m · (vdd - vref) (Helper pump current), I_fll / I_sspd,max
is 6.49, 15.6 and 5.76 at tt, slow and fast, where the helper rules allow 5.3 to 8 (5.45 to 8 at fast).
I_fll is 8 times the `fll_pump` bench's unit current (`signoff sim signoff/hydrel.toml fll_pump --corner C`,
schematic) and I_sspd,max is taken from the committed gain files at n = 8.

## Cause
The unit current follows g_m · (vdd - vref) within -1.3% to +4.1% over the corners, as built. The loop's own
detector gain at slow does not follow g_m · A_d: in the core the pump's tail runs in triode at the divider's low
common mode, and the charge per held volt is 0.50 of the block fit's (Loop gain in the core, section Committed
gain files). At tt and fast the losses are smaller and nearly equal, so the ratio lands inside the window there.

## Fix
The helper's side is done. The ratio at slow comes right once the pump keeps its gain in the core at slow (pump
headroom), so that K_d follows g_m · A_d as the helper current does. Both ratios must be read again after
`make params` on the final pump.
