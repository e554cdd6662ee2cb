# Helper pump current

The helper's two rules (weak near lock, and a dead zone wider than the sampler's hold range) hold only while
I_fll / I_sspd,max stays between about 5.3 and 8. We aim at 6.5. I_sspd,max = g_m · A_d · t_pul / T_ref moves
with the corner, so a fixed unit current cannot hold the ratio (Failure: the detector gain spreads too far over
corners). The pump's g_m comes from a constant-gm bias and follows 1/R of res_high_po, and the divider's swing is
held by its replica bias to vdd - vref, which the divider's ladder sets. The helper pump therefore takes its unit current from
(vdd - vref) / R with R of the same resistor type.

## Circuit

The V/I converter sits in `fll_pump`. An amplifier holds the node `vs` at `vref`, so RV (res_high_po_1p41, the
type of the bias cell's constant-gm resistor) carries (vdd - vref) / RV. That current flows through an lvt NMOS
pass device into a unit NMOS diode (`nbias`), which the sinks and the dump follower's tail mirror, and a 1:1 copy
feeds a unit PMOS diode (`pbias`) for the sources. The 5 + tpul unit groups and their gate switches are as before,
so the current still scales with n.

| Device | Size | Reason |
|---|---|---|
| RV | res_high_po_1p41, L = 203 | 13.5 µA a unit at tt, about 6 · I_sspd,max / 8 on the PMOS-pair pump and the held divider slope |
| M40 | nfet_01v8_lvt, W = 16, L = 0.5 | pass device, keeps the amplifier output at 1.35 V at slow (1.71 V) |
| M41, M42 | nfet_01v8, W = 4, L = 1 | unit NMOS diode and its copy into the PMOS diode |
| M43 | pfet_01v8, W = 24, L = 1 | unit PMOS diode |
| M44 to M46 | nfet_01v8, tail W = 4, pair W = 8, L = 1 | 20 µA amplifier from the `ib` line |
| M47, M48 | pfet_01v8_lvt, W = 16, L = 1 | mirror load, holds the `vs` side of the pair in saturation |
| C4 | cap_mim_m3_1, 20 x 20 | 0.8 pF, dominant pole of the loop |

The `ib` input still takes the bias cell's 20 µA (`ib_fll`), which now only biases the amplifier. The unit current
moved by 0.13% when that bias was halved at tt, and by 0.03% at slow's 21.2 µA.

`vref` is a new output of `div2` (its ladder node, unchanged) and runs through `hydrel_clock` and `hydrel_helper` to
the new `vref` input of `fll_pump`. The behavioural clock twin has the same port, driven by its own copy of the
ladder in kit resistors so that it follows the corner.

| Cell | Ports now |
|---|---|
| `div2` | `osc_p osc_n ib i_p i_n q_p q_n vref vdd vss` |
| `fll_pump` | `up dn vctrl tpul0 tpul1 tpul2 ib vref vdd vss` |
| `hydrel_clock` | as before, with `vref` after `fb` |
| `hydrel_helper` | as before, with `vref` after `ib_fll` |

The benches that place `fll_pump` (`fll_pump`, `pfd`, `balance`, `helper`) and the fit decks of `benches/fit.py` get a
copy of the divider's ladder as the bench's swing reference. The benches and decks that place `div2` leave `vref`
unloaded.

## Results

From `signoff sim signoff/hydrel.toml fll_pump --corner C` and `signoff sim signoff/hydrel.toml pump --corner C`
(schematic). The unit current is the mean of the up and down currents at tpul = 3 and `vctrl` = 0.9 V divided by 8.
g_m is the pump bench's `gm_ms` at tpul = 3.

| Figure | tt | slow | fast |
|---|---|---|---|
| vdd - vref (`swing_v`) | 0.6458 V | 0.6136 V | 0.6781 V |
| unit current (`iunit_ua`) | 17.47 µA | 13.92 µA | 21.96 µA |
| pump g_m (`gm_ms`) | 0.4596 mS | 0.3701 mS | 0.5573 mS |
| unit / (g_m · swing) | 58.87 | 61.29 | 58.12 |
| against tt | 1 | +4.1% | -1.3% |
| unit at tpul = 7, `vctrl` 0.5 / 0.9 / 1.3 V | 17.20 / 17.41 / 17.34 µA | 13.71 / 13.86 / 13.76 µA | 21.58 / 21.88 / 21.84 µA |
| up or down alone over 0.5 to 1.3 V (`range_dev_pct`) | 2.7% | 2.5% | 3.0% |
| up against down (`mismatch_pct`) | 3.5% | 2.7% | 4.2% |
| pulsed charge error (`pulse_error_pct`) | 2.2% | 2.1% | 2.1% |
| idle power at tpul = 3 (`power_t3_uw`) | 679 µW | 534 µW | 867 µW |

The ratio of the unit current to g_m · (vdd - vref) holds within -1.3% to +4.1% of tt over the corners. Over
`vctrl` 0.5 to 1.3 V the mean of up and down moves by at most 1.4% and either alone by at most 3.0%, so the worst
case is about +7% (slow, one direction), inside ±10%. `pump_ok` is 1 at every corner. The amplifier holds `vs`
3.3 to 3.8 mV above `vref` (0.5% of the swing). A 20 mV step on `vref` settles with about 2 mV of overshoot on
`vs` at each corner (a trial deck made from the bench's `run.sp` with a step source in series with `vref`).

The `bias` bench is unchanged by this work. Its `ib_fll` gives 19.87, 21.18 and 19.74 µA at tt, slow and fast
(`signoff sim signoff/hydrel.toml bias --corner C`, schematic). The `pfd` bench, which loads the PFD with the new
pump, still gives t_DZ 2.50 ns and a release threshold of 2.27 ns at tt (schematic).

## Start-up and the helper bench

The V/I converter reaches its operating point about 100 ns after a start from zero, because the amplifier slews its
0.8 pF with 20 µA and the PMOS gate line (`pbias`, the gates of twelve W = 24 units) can fall only at the 17 µA of
its copy. In the core this is hidden behind the bias cell's start-up and the controller's wait before CLOSE. The
`helper` bench starts its transient from `.ic` levels with no operating point, and with the pump still starting
when `fll_on` rose, `vctrl` fell both with `fb` early and late (Failure: the helper bench saw `vctrl` fall both ways with the V/I helper pump). The
bench now starts the pump's bias lines, the swing ladder and vdd at their operating levels.

| `signoff sim signoff/hydrel.toml helper --corner C`, schematic | tt | slow | fast |
|---|---|---|---|
| `dv_early_mv` | -314.3 | -239.9 | -391.0 |
| `dv_late_mv` | +248.4 | +285.7 | +242.1 |
| `direction_ok` | 1 | 1 | 1 |

Before this change the same bench gave -264.7 and +121.3 mV at tt, so the stronger late response comes from the
pump's gate lines now starting at their levels rather than at the supply. `balance` at tt gives 0.258 µA as before
(`signoff sim signoff/hydrel.toml balance --corner tt`, schematic), where the helper is gated off, and `div2` at tt
is unchanged by its new port (473.5 mV differential peak at 3.2 GHz).

## Against the loop's own gain

With the committed gain files (the in-core K_d of Loop gain in the core, section Committed gain files), I_sspd,max at n = 8 is 21.5, 7.2 and
30.5 µA at tt, slow and fast, and I_fll at n = 8 is 8 times the unit current above:

| | tt | slow | fast |
|---|---|---|---|
| I_fll / I_sspd,max | 6.49 | 15.6 | 5.76 |
| allowed | 5.30 to 8 | 5.30 to 8 | 5.45 to 8 |

tt and fast now meet both rules (fast was 5.1 with the fixed unit). Slow does not, because the core's detector gain
at slow is 0.58 of what g_m · A_d predicts: the pump's tail sits in triode at the divider's low common mode. The
helper now follows g_m · (vdd - vref), so the ratio at slow comes right once the pump keeps its gain in the core
(Failure: the helper is still too strong at slow against the core's detector gain). These ratios are estimates from the block benches. The `blocks` row reads
`ifll_per_n` from the parameter files, which `make params` must write again on this circuit.

## Rescaled for the PMOS-pair pump and the held divider slope

RV was first sized (L = 156, 17.47 µA a unit) on the committed gain files of the NMOS-pair pump. The PMOS-pair pump
and the divider with a held slope change I_sspd,max before any gain file is measured on them, so RV was sized again
on an estimate. We scaled each corner's in-core K_d by the pump bench's g_m and the `div2_slope` bench's held slope,
new against old, and kept the tt in-core fraction (0.80) at every corner, since the slow loss was the tail in triode.
That gives K_d at n = 8 of about 1.8, 1.27 and 1.84 fC/ps at tt, slow and fast. With the unit currents above the
ratio would then run from 6.5 at tt to about 8.0 at fast, so RV was lengthened to L = 203 to put tt at about 6.0 and
the spread inside 5.3 to 8. The `fll_pump` bench at tt then gives 13.53 µA a unit (schematic,
`signoff sim signoff/hydrel.toml fll_pump --corner tt`). The ratio that counts is the `blocks` bench's
`helper_fll_ratio`, on the gain files that `make params` measures on these circuits.

## Attempts

| Attempt | Result | Command |
|---|---|---|
| 5T amplifier with a W = 8 pfet_01v8 mirror load, RV L = 155 | unit 17.47 / 13.90 / 21.96 µA at tt / slow / fast; `vs` 8 mV above `vref`, its pair in triode at the mirror's 0.61 V (Failure: the helper's V/I amplifier held `vs` 8 mV above `vref`) | `fll_pump` bench at each corner, and an operating-point deck from its `run.sp` |
| lvt mirror load W = 16, M40 W = 16, RV L = 155 | offset 3.3 to 3.8 mV, unit 17.58 µA at tt | same |
| RV L = 156 | 17.47 µA at tt, the figures above | same |
| RV L = 203, sized on the estimate above | 13.53 µA at tt | `signoff sim signoff/hydrel.toml fll_pump --corner tt` |
