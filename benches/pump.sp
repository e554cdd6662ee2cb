* pump testbench: pulse timing, transconductance, leakage

.param vd=0.04 tp0=1 tp1=1 tp2=0 en=1
.param fiq=1.6g

vdd vdd 0 {vdd}
vdrv drv 0 {vdd}

* divider outputs, 200 ohm source-follower impedance
vip sip 0 sin(0.75 0.25 {fiq} 0 0 180)
vin sin 0 sin(0.75 0.25 {fiq} 0 0 0)
vqp sqp 0 sin(0.75 0.25 {fiq} 0 0 90)
vqn sqn 0 sin(0.75 0.25 {fiq} 0 0 270)
xrip sip i_p 0 sky130_fd_pr__res_high_po w=5.73 l=2.3
xrin sin i_n 0 sky130_fd_pr__res_high_po w=5.73 l=2.3
xrqp sqp q_p 0 sky130_fd_pr__res_high_po w=5.73 l=2.3
xrqn sqn q_n 0 sky130_fd_pr__res_high_po w=5.73 l=2.3

* the sampler on the I/Q lines, its outputs loaded by comparator estimates
xsmp ref i_p i_n q_p q_n hi_p hi_n hq_p hq_n drv 0 sampler
xlip hi_p 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xlin hi_n 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xlqp hq_p 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xlqn hq_n 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* reference at lock, rising on the I falling crossing at 7.5 ns, after the flip-flops have flushed their start-up state
vrefin refin 0 pulse({vdd} 0 7.376n 50p 50p 4.95n 10n)
xrefdrv refin 0 0 drv drv ref sky130_fd_sc_hd__inv_2
xrefbuf ref 0 0 drv drv ref_buf sky130_fd_sc_hd__buf_4

* held samples, floating on hold-size capacitors during the pulse as they do behind the sampler, and refreshed
* through 1 Mohm so that a pulse edge coupled into one of them shows as a differential error
vsp sp_src 0 {0.75 + vd / 2}
vsn sn_src 0 {0.75 - vd / 2}
xrsp sp_src si_p 0 sky130_fd_pr__res_xhigh_po_0p35 l=175
xrsn sn_src si_n 0 sky130_fd_pr__res_xhigh_po_0p35 l=175
xchp si_p 0 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xchn si_n 0 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4

* controls through kit inverters
vt0 t0in 0 {vdd * (1 - tp0)}
vt1 t1in 0 {vdd * (1 - tp1)}
vt2 t2in 0 {vdd * (1 - tp2)}
ven enin 0 {vdd * (1 - en)}
xt0 t0in 0 0 drv drv tpul0 sky130_fd_sc_hd__inv_1
xt1 t1in 0 0 drv drv tpul1 sky130_fd_sc_hd__inv_1
xt2 t2in 0 0 drv drv tpul2 sky130_fd_sc_hd__inv_1
xen enin 0 0 drv drv pump_en sky130_fd_sc_hd__inv_1

* loop filter held at 0.9 V, bias stand-ins
vctl vctrl 0 0.9
iib ib 0 20u
iibd ibd 0 20u

xp ref_buf i_p i_n q_p q_n si_p si_n tpul0 tpul1 tpul2 pump_en vctrl ib ibd vdd 0 pump

.option method=trap
.control
set num_threads=1
set noaskquit

* nominal width, positive offset
tran 1p 17.5n 0 3p
meas tran tref when v(ref)=0.9 rise=1 td=7n
meas tran ton when v(xp.pulse_n)=0.9 rise=1 td=7n
meas tran toff when v(xp.pulse_n)=0.9 fall=1 td=7n
meas tran ipos avg i(vctl) from=7n to=17n
meas tran isup avg i(vdd) from=7n to=17n
meas tran vsup avg v(vdd) from=7n to=17n
let tpul = toff - ton
let tstart = (ton - tref) * 1e9
let pwr = -1000 * isup * vsup
let lockerr = (tref - 7.5n) * 1e12
set tpul_v = "$&tpul"
set tstart_v = "$&tstart"
set pwr_v = "$&pwr"
set lockerr_v = "$&lockerr"
set ipos_v = "$&ipos"

* negative, zero and large offset
alterparam vd=-0.04
reset
tran 1p 17.5n 0 3p
meas tran ineg avg i(vctl) from=7n to=17n
set ineg_v = "$&ineg"
alterparam vd=0
reset
tran 1p 17.5n 0 3p
meas tran izero avg i(vctl) from=7n to=17n
set izero_v = "$&izero"
alterparam vd=0.12
reset
tran 1p 17.5n 0 3p
meas tran ibig avg i(vctl) from=7n to=17n
let ibig_ua = ibig * 1e6
set ibig_v = "$&ibig_ua"

* shortest and longest pulse
alterparam vd=0.04
alterparam tp0=0
alterparam tp1=0
reset
tran 1p 17.5n 0 3p
meas tran ton0 when v(xp.pulse_n)=0.9 rise=1 td=7n
meas tran toff0 when v(xp.pulse_n)=0.9 fall=1 td=7n
let tmin = (toff0 - ton0) * 1e9
set tmin_v = "$&tmin"
alterparam tp0=1
alterparam tp1=1
alterparam tp2=1
reset
tran 1p 17.5n 0 3p
meas tran ton7 when v(xp.pulse_n)=0.9 rise=1 td=7n
meas tran toff7 when v(xp.pulse_n)=0.9 fall=1 td=7n
let tmax = (toff7 - ton7) * 1e9
set tmax_v = "$&tmax"

* pump disabled
alterparam tp2=0
alterparam en=0
reset
tran 1p 17.5n 0 3p
meas tran ileak avg i(vctl) from=7n to=17n
let leak = abs(ileak) * 1e9
set leak_v = "$&leak"

* figures
let tpul = $tpul_v
let ipd = ($ipos_v - $ineg_v) / 0.08
let gm = ipd * 1e-8 / tpul * 1e3
let kpd = ipd * 0.25 * 1e6
let tpul_ns = tpul * 1e9
let ip_ua = $ipos_v * 1e6
let in_ua = $ineg_v * 1e6
let iz_ua = $izero_v * 1e6
let ipd_ua = ipd * 1e6
echo "ref_phase_ps = $lockerr_v"
echo "iavg_p40mv_ua = $&ip_ua"
echo "iavg_m40mv_ua = $&in_ua"
echo "iavg_p120mv_ua = $ibig_v"
echo "iavg_0mv_ua = $&iz_ua"
echo "gm_ms = $&gm"
echo "tpul_ns = $&tpul_ns"
echo "tpul_min_ns = $tmin_v"
echo "tpul_max_ns = $tmax_v"
echo "tstart_ns = $tstart_v"
echo "ipd_ua_per_v = $&ipd_ua"
echo "kpd_ua_rad = $&kpd"
echo "leak_na = $leak_v"
echo "power_mw = $pwr_v"
.endc
.end
