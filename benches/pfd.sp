* pfd: dead zone, release threshold, whole-pulse gate, sign and power of the helper PFD at 100 MHz

* supplies (the cell alone on vdd, bench drivers on vdrv, the pump on vpump)
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vss vss 0 0

* fb offset (positive: fb late, so ref leads), en and fll_on levels
.param toff=3n en_in=0 on_in=1

* ref and fb at 100 MHz through kit inverters, ref rising at 10 ns + k * 10 ns
vrefin refin 0 pulse({vdd} 0 {10n - 25p} 50p 50p 4.95n 10n)
vfbin fbin 0 pulse({vdd} 0 {10n - 25p + toff} 50p 50p 4.95n 10n)
xref refin vss vss vdrv vdrv ref sky130_fd_sc_hd__inv_2
xfb fbin vss vss vdrv vdrv fb sky130_fd_sc_hd__inv_2

* static controls through kit inverters
venin enin 0 {vdd * (1 - en_in)}
vonin onin 0 {vdd * (1 - on_in)}
xen enin vss vss vdrv vdrv en sky130_fd_sc_hd__inv_2
xon onin vss vss vdrv vdrv fll_on sky130_fd_sc_hd__inv_2

* device under test; passed goes to the region counter (est. 10 fF with its route)
xdut ref fb en fll_on up dn passed vdd vss pfd
xcps passed vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1

* next stage: the helper pump on its own supply, vctrl held at 0.9 V, 20 uA bias stand-in, the divider's swing
* ladder, tpul = 3
vpump vpump 0 {vdd}
iib ib 0 20u
vctrl_hold vctrl 0 0.9
xrl1 vref vpump vss sky130_fd_pr__res_high_po_0p35 L=55.4 mult=1 m=1
xrl2 vcb vref vss sky130_fd_pr__res_high_po_0p35 L=5.4 mult=1 m=1
xrl3 vss vcb vss sky130_fd_pr__res_high_po_0p35 L=93.4 mult=1 m=1
xcvr vref vss sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1
xpump up dn vctrl vpump vpump vss ib vref vpump vss fll_pump

.option method=trap
.tran 20p 40n

.control
set num_threads=1

* vectors live in the constant plot, so they are all made before the first run
let vsupply = 0
let tstart = 0
let tstop = 0
let up_w = 0
let dn_w = 0
let pass_w = 0
let supply_i = 0
let power_lock = 0
let power_active = 0
let off_quiet = 0
let offset = 0
let middle = 0
let low = 0
let high = 0
let step = 0
let side = 0
let k = 0
let up_ns = 0
let dn_ns = 0
let pass_ns = 0
let offset_ns = 0
compose offsets values 0.5n 1.5n 2n 3n 4n (-0.5n) (-1.5n) (-2n) (-3n) (-4n)
compose offsets1 values 0.5n (-0.5n) 3n (-3n)
let up_en0 = vector(10) * 0
let dn_en0 = vector(10) * 0
let pass_en0 = vector(10) * 0
let up_en1 = vector(4) * 0
let dn_en1 = vector(4) * 0
let pass_en1 = vector(4) * 0
let tdz_side = vector(2) * 0
let release_side = vector(2) * 0

* each case is read in the cycle whose ref edge is at 30 ns; a width is the integral over vdd
* en low, coarse offsets
while k lt 10
  let offset = offsets[k]
  alterparam toff = $&offset
  reset
  run
  meas tran vsupply find v(vdd) at=1n
  let tstart = 30e-9 + min(0, offset) - 0.6e-9
  let tstop = 40e-9 + min(0, offset) - 0.3e-9
  meas tran up_w integ v(up) from=$&tstart to=$&tstop
  meas tran dn_w integ v(dn) from=$&tstart to=$&tstop
  meas tran pass_w integ v(passed) from=$&tstart to=$&tstop
  let up_en0[k] = up_w / vsupply
  let dn_en0[k] = dn_w / vsupply
  let pass_en0[k] = pass_w / vsupply
  if k eq 0
    meas tran supply_i avg i(vdd) from=30n to=40n
    let power_lock = -supply_i * vsupply
  end
  if k eq 3
    meas tran supply_i avg i(vdd) from=30n to=40n
    let power_active = -supply_i * vsupply
  end
  let offset_ns = offset * 1e9
  let up_ns = up_en0[k] * 1e9
  let dn_ns = dn_en0[k] * 1e9
  let pass_ns = pass_en0[k] * 1e9
  echo en 0, fb offset $&offset_ns ns: up $&up_ns ns, dn $&dn_ns ns, passed $&pass_ns ns
  let k = k + 1
end

* en high, raw PFD pulses
alterparam en_in = 1
let k = 0
while k lt 4
  let offset = offsets1[k]
  alterparam toff = $&offset
  reset
  run
  let tstart = 30e-9 + min(0, offset) - 0.6e-9
  let tstop = 40e-9 + min(0, offset) - 0.3e-9
  meas tran up_w integ v(up) from=$&tstart to=$&tstop
  meas tran dn_w integ v(dn) from=$&tstart to=$&tstop
  meas tran pass_w integ v(passed) from=$&tstart to=$&tstop
  let up_en1[k] = up_w / vsupply
  let dn_en1[k] = dn_w / vsupply
  let pass_en1[k] = pass_w / vsupply
  let offset_ns = offset * 1e9
  let up_ns = up_en1[k] * 1e9
  let dn_ns = dn_en1[k] * 1e9
  let pass_ns = pass_en1[k] * 1e9
  echo en 1, fb offset $&offset_ns ns: up $&up_ns ns, dn $&dn_ns ns, passed $&pass_ns ns
  let k = k + 1
end

* fll_on low with en high and a 3 ns error: all outputs stay low
alterparam on_in = 0
alterparam toff = 3n
reset
run
meas tran up_w integ v(up) from=10n to=40n
meas tran dn_w integ v(dn) from=10n to=40n
meas tran pass_w integ v(passed) from=10n to=40n
let off_quiet = (up_w + dn_w + pass_w) / vsupply

* dead zone: bisection on the error, en low, both signs
alterparam on_in = 1
alterparam en_in = 0
while side lt 2
  let low = 1.5e-9
  let high = 3.5e-9
  let step = 0
  while step lt 7
    let middle = (low + high) / 2
    let offset = middle * (1 - 2 * side)
    alterparam toff = $&offset
    reset
    run
    let tstart = 30e-9 + min(0, offset) - 0.6e-9
    let tstop = 40e-9 + min(0, offset) - 0.3e-9
    meas tran pass_w integ v(passed) from=$&tstart to=$&tstop
    if pass_w / vsupply gt 0.3e-9
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let tdz_side[side] = high
  let side = side + 1
end

* release threshold: the same bisection with en high, where a pulse longer than it raises passed
alterparam en_in = 1
let side = 0
while side lt 2
  let low = 1.0e-9
  let high = 3.0e-9
  let step = 0
  while step lt 7
    let middle = (low + high) / 2
    let offset = middle * (1 - 2 * side)
    alterparam toff = $&offset
    reset
    run
    let tstart = 30e-9 + min(0, offset) - 0.6e-9
    let tstop = 40e-9 + min(0, offset) - 0.3e-9
    meas tran pass_w integ v(passed) from=$&tstart to=$&tstop
    if pass_w / vsupply gt 0.3e-9
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let release_side[side] = high
  let side = side + 1
end

* figures
let tdz_ns = vecmin(tdz_side) * 1e9
let tdz_up_ns = tdz_side[0] * 1e9
let tdz_dn_ns = tdz_side[1] * 1e9
let tdz_release_ns = vecmin(release_side) * 1e9
let tdz_release_up_ns = release_side[0] * 1e9
let tdz_release_dn_ns = release_side[1] * 1e9
let release_gap_ns = tdz_ns - vecmax(release_side) * 1e9
let release_ratio = vecmax(release_side) / vecmin(tdz_side)
let release_ok = vecmax(release_side) lt 2.95e-9 and release_gap_ns gt 0.1
let whole_up_ns = up_en0[3] * 1e9
let whole_dn_ns = dn_en0[8] * 1e9
let pass_whole = abs(up_en0[3] - 3e-9) lt 0.3e-9 and abs(dn_en0[8] - 3e-9) lt 0.3e-9
let sign_en0 = up_en0[3] gt 2e-9 and dn_en0[3] lt 0.05e-9 and up_en0[4] gt 2e-9 and dn_en0[4] lt 0.05e-9 and dn_en0[8] gt 2e-9 and up_en0[8] lt 0.05e-9 and dn_en0[9] gt 2e-9 and up_en0[9] lt 0.05e-9
let sign_en1 = up_en1[0] gt dn_en1[0] and dn_en1[1] gt up_en1[1] and up_en1[2] gt dn_en1[2] and dn_en1[3] gt up_en1[3]
let up_dn_sign_ok = sign_en0 and sign_en1
let short_blocked = pass_en0[0] lt 0.05e-9 and pass_en0[1] lt 0.05e-9 and pass_en0[2] lt 0.05e-9 and pass_en0[5] lt 0.05e-9 and pass_en0[6] lt 0.05e-9 and pass_en0[7] lt 0.05e-9
let short_quiet = up_en0[0] + up_en0[1] + up_en0[2] + dn_en0[5] + dn_en0[6] + dn_en0[7] lt 0.05e-9
let long_flagged = pass_en0[3] gt 0.5e-9 and pass_en0[4] gt 0.5e-9 and pass_en0[8] gt 0.5e-9 and pass_en0[9] gt 0.5e-9 and pass_en1[2] gt 0.5e-9 and pass_en1[3] gt 0.5e-9
let en1_short_unflagged = pass_en1[0] lt 0.05e-9 and pass_en1[1] lt 0.05e-9
let passed_ok = short_blocked and short_quiet and long_flagged and en1_short_unflagged
let passed_min_ns = min(pass_en0[3], pass_en0[8]) * 1e9
let en1_up_ns = up_en1[0] * 1e9
let en1_dn_ns = dn_en1[0] * 1e9
let en1_net_ns = (up_en1[0] - dn_en1[0]) * 1e9
let en1_net_late_ns = (dn_en1[1] - up_en1[1]) * 1e9
let en1_passthrough_ok = abs(up_en1[0] - dn_en1[0] - 0.5e-9) lt 0.05e-9 and abs(dn_en1[1] - up_en1[1] - 0.5e-9) lt 0.05e-9
let fll_off_ok = off_quiet lt 0.05e-9
let power_uw = power_lock * 1e6
let power_active_uw = power_active * 1e6

echo tdz_ns = $&tdz_ns
echo tdz_up_ns = $&tdz_up_ns
echo tdz_dn_ns = $&tdz_dn_ns
echo tdz_release_ns = $&tdz_release_ns
echo tdz_release_up_ns = $&tdz_release_up_ns
echo tdz_release_dn_ns = $&tdz_release_dn_ns
echo release_gap_ns = $&release_gap_ns
echo release_ratio = $&release_ratio
echo release_ok = $&release_ok
echo whole_up_ns = $&whole_up_ns
echo whole_dn_ns = $&whole_dn_ns
echo pass_whole = $&pass_whole
echo up_dn_sign_ok = $&up_dn_sign_ok
echo passed_min_ns = $&passed_min_ns
echo passed_ok = $&passed_ok
echo en1_up_ns = $&en1_up_ns
echo en1_dn_ns = $&en1_dn_ns
echo en1_net_ns = $&en1_net_ns
echo en1_net_late_ns = $&en1_net_late_ns
echo en1_passthrough_ok = $&en1_passthrough_ok
echo fll_off_ok = $&fll_off_ok
echo power_uw = $&power_uw
echo power_active_uw = $&power_active_uw
.endc
.end
