* fll_pump: output currents over the vctrl range, leakage, pulsed charge and power

* supplies (the cell alone on vdd, bench drivers on vdrv)
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vss vss 0 0

* bias stand-in: the bias cell sinks 20 uA at ib
iib ib 0 20u

* control voltage held by a source; current out of the pump is i(vctrl_hold)
.param vc=0.9 up_in=0 dn_in=0 pulsed=0
vctrl_hold vctrl 0 {vc}

* up and dn through kit inverters: static levels, or a 3 ns up pulse every 10 ns
vupin upin 0 pulse({vdd * (1 - up_in)} {vdd * (1 - up_in - pulsed)} 10n 50p 50p 2.95n 10n)
vdnin dnin 0 {vdd * (1 - dn_in)}
xup upin vss vss vdrv vdrv up sky130_fd_sc_hd__inv_2
xdn dnin vss vss vdrv vdrv dn sky130_fd_sc_hd__inv_2

* device under test
xdut up dn vctrl ib vdd vss fll_pump

.option method=trap

.control
set num_threads=1
let iout = 0
let isupply = 0
let power_idle = 0
let up_high = 0
let dump_rest = 0
let dump_low = 0

* static cases: (up, dn) = (1,0), (0,1), (1,1), (0,0) at 0.5, 0.9 and 1.3 V
compose levels values 0.5 0.9 1.3
let iup = vector(3) * 0
let idn = vector(3) * 0
let iboth = vector(3) * 0
let ioff = vector(3) * 0
let k = 0
while k lt 3
  let level = levels[k]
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
  if k eq 1
    let power_idle = -i(vdd) * v(vdd)
  end
  let k = k + 1
end

* pulsed: 3 ns up pulse every 10 ns at 0.9 V, averaged over the pulses at 30 to 60 ns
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
let iup_ua = iup[1] * 1e6
let idn_ua = idn[1] * 1e6
let iup_low_ua = iup[0] * 1e6
let iup_high_ua = iup[2] * 1e6
let idn_low_ua = idn[0] * 1e6
let idn_high_ua = idn[2] * 1e6
let up_spread = vecmax(abs(iup - iup[1])) / iup[1]
let dn_spread = vecmax(abs(idn - idn[1])) / idn[1]
let range_dev_pct = max(up_spread, dn_spread) * 100
let mismatch_pct = vecmax(abs(iup - idn) / (0.5 * (iup + idn))) * 100
let iboth_ua = vecmax(abs(iboth)) * 1e6
let ileak_na = vecmax(abs(ioff)) * 1e9
let power_uw = power_idle * 1e6
let ipulse_avg_ua = iout * 1e6
let ipulse_expected_ua = iup[1] * width_ns / 10 * 1e6
let pulse_width_ns = width_ns
let pulse_error_pct = (ipulse_avg_ua / ipulse_expected_ua - 1) * 100
let dump_offset_mv = (dump_rest - 0.9) * 1000
let dump_sag_mv = (dump_rest - dump_low) * 1000
let power_pulsed_uw = -isupply * v(vdd)[0] * 1e6
let pump_ok = range_dev_pct lt 10 and mismatch_pct lt 10 and iboth_ua lt 16 and ileak_na lt 100 and abs(pulse_error_pct) lt 10

echo iup_ua = $&iup_ua
echo idn_ua = $&idn_ua
echo iup_low_ua = $&iup_low_ua
echo iup_high_ua = $&iup_high_ua
echo idn_low_ua = $&idn_low_ua
echo idn_high_ua = $&idn_high_ua
echo range_dev_pct = $&range_dev_pct
echo mismatch_pct = $&mismatch_pct
echo iboth_ua = $&iboth_ua
echo ileak_na = $&ileak_na
echo power_uw = $&power_uw
echo pulse_width_ns = $&pulse_width_ns
echo ipulse_avg_ua = $&ipulse_avg_ua
echo ipulse_expected_ua = $&ipulse_expected_ua
echo pulse_error_pct = $&pulse_error_pct
echo power_pulsed_uw = $&power_pulsed_uw
echo dump_offset_mv = $&dump_offset_mv
echo dump_sag_mv = $&dump_sag_mv
echo pump_ok = $&pump_ok
.endc
.end
