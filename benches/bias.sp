* bias: output currents, vvar, start-up and power-down
.option method=trap

vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 0
vcell vdd vddb 0

* pd through a kit inverter: low, high from 12 us to 20 us
vpd pd_b 0 dc 1.8 pwl(0 1.8 12u 1.8 12.05u 0 20u 0 20.05u 1.8)
xi1 pd_b vss vss vdd vdd pd sky130_fd_sc_hd__inv_2

xb pd ib_osc ib_div ib_pump ib_pbuf ib_fll ib_buf vvar vddb vss bias

* consumer loads: diode-connected PMOS at vdd
.subckt pload out vdd
xp a a vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1
vm a out 0
.ends
* ib_osc's ammeter also sweeps its voltage, from about vdd down to 0.1 V, after 31 us
xp1 a1 a1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1
vm1 a1 ib_osc dc 0 pwl(0 0 30u 0 31u -1.3 61u 0.4)
xl2 ib_div vdd pload
xl3 ib_pump vdd pload
xl4 ib_pbuf vdd pload
xl5 ib_fll vdd pload
xl6 ib_buf vdd pload

* vvar load: res_high_po into a varactor-sized MIM cap, and a 1 uA worst-case leak
xrv vvar vg vss sky130_fd_pr__res_high_po_0p69 L=100
xcv vg vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
ileak vvar 0 dc 0 pwl(0 0 8u 0 8.01u 1u 10u 1u 10.01u 0)

.control
set num_threads=1

* operating point
op
let vnom = @vdd[dc]
let ib_osc_ua = i(vm1)*1e6
let ib_div_ua = i(v.xl2.vm)*1e6
let ib_pump_ua = i(v.xl3.vm)*1e6
let ib_pbuf_ua = i(v.xl4.vm)*1e6
let ib_fll_ua = i(v.xl5.vm)*1e6
let ib_buf_ua = i(v.xl6.vm)*1e6
let isum = i(vm1)+i(v.xl2.vm)+i(v.xl3.vm)+i(v.xl4.vm)+i(v.xl5.vm)+i(v.xl6.vm)
let vvar_v = v(vvar)
let power_core_mw = i(vcell)*vnom*1e3
let power_mw = (i(vcell)+isum)*vnom*1e3
print ib_osc_ua ib_div_ua ib_pump_ua ib_pbuf_ua ib_fll_ua ib_buf_ua
print vvar_v power_mw power_core_mw

* supply sensitivity, 1.71 to 1.89 V
dc vdd 1.71 1.89 0.09
let iout = i(vm1)
let dib_dvdd_pct_per_v = (iout[2]-iout[0])/iout[1]/0.18*100
let dvvar_dvdd_mv_per_v = (v(vvar)[2]-v(vvar)[0])/0.18*1e3
print dib_dvdd_pct_per_v dvvar_dvdd_mv_per_v

* start-up from a 1 us supply ramp, pd from 12 to 20 us, a 1 uA leak on vvar at 8 us
* The supply's DC value is zeroed so that the transient starts from a dead circuit.
alter vdd dc = 0
tran 5n 61u
meas tran ifinal find i(vm1) at=7.9u
meas tran t90 when i(vm1)=0.9*ifinal rise=1
meas tran vvar_final find v(vvar) at=7.9u
meas tran vvar_leak find v(vvar) at=9.99u
meas tran tvvar when v(vvar)=0.95*vvar_final rise=1
meas tran icell_pd avg i(vcell) from=18u to=20u
meas tran iout_pd avg i(vm1) from=18u to=20u
meas tran t90_wake when i(vm1)=0.9*ifinal rise=1 from=20u
if (t90 < 0 or t90_wake < 0 or tvvar < 0)
  echo "error: start-up not seen"
end
let startup_us = t90*1e6
let vvar_startup_us = tvvar*1e6
let wake_us = (t90_wake-20e-6)*1e6
let dvvar_1ua_mv = (vvar_final-vvar_leak)*1e3
let ipd_na = (icell_pd + 6*iout_pd)*1e9
print startup_us vvar_startup_us wake_us dvvar_1ua_mv ipd_na

* output compliance from the slow sweep of ib_osc
meas tran iosc_top find i(vm1) when v(ib_osc)=1.6 fall=1 from=31u
meas tran iosc_mid find i(vm1) when v(ib_osc)=1.0 fall=1 from=31u
meas tran iosc_low find i(vm1) when v(ib_osc)=0.4 fall=1 from=31u
let i98 = 0.98*iosc_mid
meas tran vout_98 find v(ib_osc) when i(vm1)=$&i98 fall=1 from=31u
if (iosc_top < 0 or iosc_low < 0 or vout_98 < 0)
  echo "error: compliance sweep failed"
end
let ib_04v_pct = iosc_low/iosc_mid*100
let ib_16v_pct = iosc_top/iosc_mid*100
let vout_min_v = vout_98
print ib_04v_pct ib_16v_pct vout_min_v

.endc
.end
