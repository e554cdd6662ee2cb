* loop_filter: R, C1, C2 and the preset ladder
.option method=trap

vdd vdd 0 {vdd}
vss vss 0 0

* control inputs, each through a kit inverter
vpre pre_b 0 pwl(0 1.8 1u 1.8 1.05u 0 61u 0 61.05u 1.8)
vs0 s0_b 0 pwl(0 1.8 21u 1.8 21.05u 0 41u 0 41.05u 1.8)
vs1 s1_b 0 pwl(0 1.8 41u 1.8 41.05u 0)
xi1 pre_b vss vss vdd vdd preset sky130_fd_sc_hd__inv_2
xi2 s0_b vss vss vdd vdd psel0 sky130_fd_sc_hd__inv_2
xi3 s1_b vss vss vdd vdd psel1 sky130_fd_sc_hd__inv_2

xlf vctrl preset psel0 psel1 vdd vss loop_filter

* 25 uA load steps, and the AC probe
iload vctrl 0 dc 0 pwl(0 0 11u 0 11.01u 25u 16u 25u 16.01u 0 31u 0 31.01u 25u 36u 25u 36.01u 0
+ 51u 0 51.01u 25u 56u 25u 56.01u 0) ac 1

* keeps the DC point of vctrl defined while the preset is off (1 nA at most)
vhold hold 0 0.9
rhold hold vctrl 1g

.control
set num_threads=1

* R, C1 and C2 from the node voltages at 1 MHz, preset off
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let vv = -v(vctrl)
let vc = -v(xlf.c1)
let ratio = vv/vc
let tau = imag(ratio)/w
let det = real(vv)*imag(vc) - real(vc)*imag(vv)
let c2 = (real(vc)/w)/det
let c1 = -(real(vv)/w)/det
let r = tau/c1
let r_kohm = real(r)/1e3
let c1_pf = real(c1)*1e12
let c2_pf = real(c2)*1e12
print r_kohm c1_pf c2_pf

* preset voltages, 25 uA steps, supply current
tran 10n 66u
meas tran v06 find v(vctrl) at=10.9u
meas tran v09 find v(vctrl) at=30.9u
meas tran v12 find v(vctrl) at=50.9u
meas tran vload_06_v find v(vctrl) at=15.9u
meas tran vload_09_v find v(vctrl) at=35.9u
meas tran vload_12_v find v(vctrl) at=55.9u
let vnear = v09-0.005
meas tran t09_cross when v(vctrl)=$&vnear rise=1 from=21u
meas tran idd_on avg i(vdd) from=22u to=30u
meas tran idd_off avg i(vdd) from=63u to=66u
if (v06 < 0 or v12 < 0 or t09_cross < 0)
  echo "error: preset measurement failed"
end
let vpreset_06_v = v06
let vpreset_09_v = v09
let vpreset_12_v = v12
let droop_06_mv = (v06 - vload_06_v)*1e3
let droop_09_mv = (v09 - vload_09_v)*1e3
let droop_12_mv = (v12 - vload_12_v)*1e3
let settle_09_us = (t09_cross - 21e-6)*1e6
let power_uw = -idd_on*@vdd[dc]*1e6
let ioff_na = -idd_off*1e9
print vpreset_06_v vpreset_09_v vpreset_12_v
print droop_06_mv droop_09_mv droop_12_mv settle_09_us power_uw ioff_na
.endc
.end
