* fll_pump: output currents against tpul, vctrl and the divider's swing, leakage, pulsed charge and power

* supplies (the cell alone on vdd, bench drivers on vdrv)
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vss vss 0 0

* bias stand-in: the bias cell sinks 20 uA at ib
iib ib 0 20u

* swing reference: the divider's ladder, as in div2
xrl1 vref vdd vss sky130_fd_pr__res_high_po_0p35 L=55.4 mult=1 m=1
xrl2 vcb vref vss sky130_fd_pr__res_high_po_0p35 L=5.4 mult=1 m=1
xrl3 vss vcb vss sky130_fd_pr__res_high_po_0p35 L=93.4 mult=1 m=1
xcvr vref vss sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1

* control voltage held by a source; current out of the pump is i(vctrl_hold)
.param vc=0.9 up_in=0 dn_in=0 pulsed=0 tp0=1 tp1=1 tp2=0
vctrl_hold vctrl 0 {vc}

* up and dn through kit inverters: static levels, or a 3 ns up pulse every 10 ns
vupin upin 0 pulse({vdd * (1 - up_in)} {vdd * (1 - up_in - pulsed)} 10n 50p 50p 2.95n 10n)
vdnin dnin 0 {vdd * (1 - dn_in)}
xup upin vss vss vdrv vdrv up sky130_fd_sc_hd__inv_2
xdn dnin vss vss vdrv vdrv dn sky130_fd_sc_hd__inv_2

* tpul code through kit inverters
vt0in t0in 0 {vdd * (1 - tp0)}
vt1in t1in 0 {vdd * (1 - tp1)}
vt2in t2in 0 {vdd * (1 - tp2)}
xt0 t0in vss vss vdrv vdrv tpul0 sky130_fd_sc_hd__inv_2
xt1 t1in vss vss vdrv vdrv tpul1 sky130_fd_sc_hd__inv_2
xt2 t2in vss vss vdrv vdrv tpul2 sky130_fd_sc_hd__inv_2

* device under test
xdut up dn vctrl tpul0 tpul1 tpul2 ib vref vdd vss fll_pump

.option method=trap

.control
set num_threads=1
let iout = 0
let isupply = 0
let up_high = 0
let dump_rest = 0
let dump_low = 0
let code = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let level = 0
let swing = 0

* static cases: (up, dn) = (1,0), (0,1), (1,1), (0,0)
* cases 0 to 2 are tpul = 0, 3 and 7 at 0.9 V
* cases 3 and 4 are tpul = 7 at 0.5 V and 1.3 V
compose codes values 0 3 7 7 7
compose levels values 0.9 0.9 0.9 0.5 1.3
let iup = vector(5) * 0
let idn = vector(5) * 0
let iboth = vector(5) * 0
let ioff = vector(5) * 0
let pidle = vector(5) * 0
let dump_idle = vector(5) * 0
let k = 0
while k lt 5
  let code = codes[k]
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4)
  let level = levels[k]
  alterparam tp0 = $&bit0
  alterparam tp1 = $&bit1
  alterparam tp2 = $&bit2
  alterparam vc = $&level
  alterparam up_in = 1
  alterparam dn_in = 0
  reset
  op
  let iup[k] = i(vctrl_hold)
  alterparam up_in = 0
  alterparam dn_in = 1
  reset
  op
  let idn[k] = -i(vctrl_hold)
  alterparam up_in = 1
  reset
  op
  let iboth[k] = i(vctrl_hold)
  alterparam up_in = 0
  alterparam dn_in = 0
  reset
  op
  let ioff[k] = i(vctrl_hold)
  let pidle[k] = -i(vdd) * v(vdd)
  let dump_idle[k] = v(xdut.dump) - level
  let swing = v(vdd) - v(vref)
  let k = k + 1
end

* pulsed: tpul = 7, 3 ns up pulse every 10 ns at 0.9 V, averaged over the pulses at 29 to 69 ns
* The largest current is the hardest case for the dump follower.
alterparam tp0 = 1
alterparam tp1 = 1
alterparam tp2 = 1
alterparam vc = 0.9
alterparam up_in = 0
alterparam dn_in = 0
alterparam pulsed = 1
reset
tran 10p 69n
meas tran iout avg i(vctrl_hold) from=29n to=69n
meas tran isupply avg i(vdd) from=29n to=69n
meas tran up_high integ v(up) from=29n to=69n
let width_ns = up_high / v(vdd)[0] / 4 * 1e9
meas tran dump_rest find v(xdut.dump) at=29.9n
meas tran dump_low min v(xdut.dump) from=29n to=69n

* figures
let iup_t0_ua = iup[0] * 1e6
let iup_t3_ua = iup[1] * 1e6
let iup_t7_ua = iup[2] * 1e6
let idn_t0_ua = idn[0] * 1e6
let idn_t3_ua = idn[1] * 1e6
let idn_t7_ua = idn[2] * 1e6
let iup_ua = iup_t3_ua
let idn_ua = idn_t3_ua

* step error: each code against 20 uA a unit scaled from the tpul = 3 current
compose units values 5 8 12
let unit_up = iup[1] / 8
let unit_dn = idn[1] / 8
let step_up = vecmax(abs(iup[0,2] / units - unit_up)) / unit_up
let step_dn = vecmax(abs(idn[0,2] / units - unit_dn)) / unit_dn
let step_error_pct = max(step_up, step_dn) * 100
let ratio_t7_t0 = iup[2] / iup[0]

* unit current against the divider's swing, at tpul = 3 and 0.9 V, and at tpul = 7 over 0.5 to 1.3 V
let swing_v = swing
let iunit_ua = (iup[1] + idn[1]) / 2 / 8 * 1e6
let iunit_per_swing_ua_v = iunit_ua / swing_v
let iunit_t7_ua = (iup[2] + idn[2]) / 2 / 12 * 1e6
let iunit_t7_low_ua = (iup[3] + idn[3]) / 2 / 12 * 1e6
let iunit_t7_high_ua = (iup[4] + idn[4]) / 2 / 12 * 1e6

* tpul = 7 over 0.5 to 1.3 V
let iup_t7_low_ua = iup[3] * 1e6
let iup_t7_high_ua = iup[4] * 1e6
let idn_t7_low_ua = idn[3] * 1e6
let idn_t7_high_ua = idn[4] * 1e6
let up_spread = vecmax(abs(iup[2,4] - iup[2])) / iup[2]
let dn_spread = vecmax(abs(idn[2,4] - idn[2])) / idn[2]
let range_dev_pct = max(up_spread, dn_spread) * 100
let mismatch_pct = vecmax(abs(iup - idn) / (0.5 * (iup + idn))) * 100
let iboth_ua = vecmax(abs(iboth)) * 1e6
let ileak_na = vecmax(abs(ioff)) * 1e9
let dump_idle_t7_max_mv = vecmax(abs(dump_idle[2,4])) * 1000
let power_t0_uw = pidle[0] * 1e6
let power_t3_uw = pidle[1] * 1e6
let power_t7_uw = pidle[2] * 1e6
let power_uw = power_t3_uw
let ipulse_avg_ua = iout * 1e6
let ipulse_expected_ua = iup[2] * width_ns / 10 * 1e6
let pulse_width_ns = width_ns
let pulse_error_pct = (ipulse_avg_ua / ipulse_expected_ua - 1) * 100
let dump_offset_mv = (dump_rest - 0.9) * 1000
let dump_sag_mv = (dump_rest - dump_low) * 1000
let power_pulsed_uw = -isupply * v(vdd)[0] * 1e6
* a failed measurement leaves its zero, so the pulsed figures count only when all four were found
let pulse_found = iout gt 0 and up_high gt 0 and dump_rest gt 0 and dump_low gt 0
let pump_ok = pulse_found and range_dev_pct lt 10 and mismatch_pct lt 10 and step_error_pct lt 5 and iboth_ua lt 24 and ileak_na lt 100 and abs(pulse_error_pct) lt 10

echo iup_t0_ua = $&iup_t0_ua
echo iup_t3_ua = $&iup_t3_ua
echo iup_t7_ua = $&iup_t7_ua
echo idn_t0_ua = $&idn_t0_ua
echo idn_t3_ua = $&idn_t3_ua
echo idn_t7_ua = $&idn_t7_ua
echo iup_ua = $&iup_ua
echo idn_ua = $&idn_ua
echo step_error_pct = $&step_error_pct
echo swing_v = $&swing_v
echo iunit_ua = $&iunit_ua
echo iunit_per_swing_ua_v = $&iunit_per_swing_ua_v
echo iunit_t7_ua = $&iunit_t7_ua
echo iunit_t7_low_ua = $&iunit_t7_low_ua
echo iunit_t7_high_ua = $&iunit_t7_high_ua
echo ratio_t7_t0 = $&ratio_t7_t0
echo iup_t7_low_ua = $&iup_t7_low_ua
echo iup_t7_high_ua = $&iup_t7_high_ua
echo idn_t7_low_ua = $&idn_t7_low_ua
echo idn_t7_high_ua = $&idn_t7_high_ua
echo range_dev_pct = $&range_dev_pct
echo mismatch_pct = $&mismatch_pct
echo iboth_ua = $&iboth_ua
echo ileak_na = $&ileak_na
echo dump_idle_t7_max_mv = $&dump_idle_t7_max_mv
echo power_t0_uw = $&power_t0_uw
echo power_t3_uw = $&power_t3_uw
echo power_t7_uw = $&power_t7_uw
echo power_uw = $&power_uw
echo pulse_width_ns = $&pulse_width_ns
echo ipulse_avg_ua = $&ipulse_avg_ua
echo ipulse_expected_ua = $&ipulse_expected_ua
echo pulse_error_pct = $&pulse_error_pct
echo power_pulsed_uw = $&power_pulsed_uw
echo dump_offset_mv = $&dump_offset_mv
echo dump_sag_mv = $&dump_sag_mv
echo pulse_found = $&pulse_found
echo pump_ok = $&pump_ok
.endc
.end
