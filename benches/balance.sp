* Hydrel vctrl balance: sampler, pump, helper, filter and varactor wells with vctrl held

.include $ROOT/spice/hydrel_core.spice
.include $ROOT/spice/coil.spice

* Reference timing. Each source edge starts early ps before a falling I crossing, which with the clock buffer
* and the sampler's tracking lag leaves the held I sample near zero at this corner; the last edge comes probe ps
* later, for the pump gain. The periods p1 and p2 follow the divider's release delay at this corner so that fb
* lands about +1.7 and -1.9 ns from the two measured edges.
* The pump's PMOS input pair loads the hold capacitors less than its former NMOS pair, so at slow and tt the edges
* start earlier than they did for it.
.param early={vdd < 1.75 ? 161 : (vdd > 1.85 ? 98 : 120)} probe=10
.param p1={vdd < 1.75 ? 11.25n : 10.625n}
.param p2={vdd > 1.85 ? 13.125n : 13.75n}

* Pulse code that GAIN picks at this corner (tpul_code in the corner's parameter file); change it here when the
* loop is resized. Its bits drive the pump and the helper's pump through kit inverters, as the logic would.
.param code={vdd < 1.75 ? 3 : (vdd > 1.85 ? 3 : 3)}
.param bit0={code - 2 * floor(code / 2)} bit1={floor(code / 2) - 2 * floor(code / 4)} bit2={floor(code / 4)}

* I/Q at 1.6 GHz: common mode and differential peak of the divider at this corner, from its bench
.param cm={vdd < 1.75 ? 0.566 : (vdd > 1.85 ? 0.857 : 0.715)}
.param swing={vdd < 1.75 ? 0.36 : (vdd > 1.85 ? 0.546 : 0.473)}

* supplies
vcore vdd_core 0 {vdd}
vbench vdd_bench 0 {vdd}

* I/Q through the pump bench's kit resistor, near the divider's follower output resistance; I falls through
* zero every 625 ps
vip ip_src 0 sin({cm} {swing / 2} 1.6g 0 0 180)
vin in_src 0 sin({cm} {swing / 2} 1.6g 0 0 0)
vqp qp_src 0 sin({cm} {swing / 2} 1.6g 0 0 90)
vqn qn_src 0 sin({cm} {swing / 2} 1.6g 0 0 270)
xrip ip_src i_p 0 sky130_fd_pr__res_high_po_5p73 L=2.3 mult=1
xrin in_src i_n 0 sky130_fd_pr__res_high_po_5p73 L=2.3 mult=1
xrqp qp_src q_p 0 sky130_fd_pr__res_high_po_5p73 L=2.3 mult=1
xrqn qn_src q_n 0 sky130_fd_pr__res_high_po_5p73 L=2.3 mult=1

* Reference through a kit clock buffer. The divider is released on the second edge (12.5 ns), and fb rises
* 2.1 to 3.1 ns after it. Both periods are whole numbers of I cycles, so every edge falls on a falling I crossing.
.param e0={3.75n - early * 1p}
.param e1={12.5n - early * 1p}
.param e2={e1 + p1}
.param e3={e2 + p2 + probe * 1p}
vref_in ref_in 0 pwl(0 0 {e0} 0 {e0 + 50p} {vdd} {e0 + 5n} {vdd} {e0 + 5.05n} 0
+ {e1} 0 {e1 + 50p} {vdd} {e1 + 5n} {vdd} {e1 + 5.05n} 0
+ {e2} 0 {e2 + 50p} {vdd} {e2 + 5n} {vdd} {e2 + 5.05n} 0
+ {e3} 0 {e3 + 50p} {vdd} {e3 + 5n} {vdd} {e3 + 5.05n} 0)
xref_drv ref_in 0 0 vdd_bench vdd_bench ref sky130_fd_sc_hd__clkbuf_4

* controls through kit inverters: divider released 2 ns before the first edge, helper on 2 ns after it, so that
* its PFD arms on that cycle's falling edge
vrst_in rst_in 0 pwl(0 0 {e0 - 2n} 0 {e0 - 1.95n} {vdd})
xrst_drv rst_in 0 0 vdd_bench vdd_bench div_rst sky130_fd_sc_hd__inv_2
vfll_in fll_in 0 pwl(0 {vdd} {e0 + 2n} {vdd} {e0 + 2.05n} 0)
xfll_drv fll_in 0 0 vdd_bench vdd_bench fll_on sky130_fd_sc_hd__inv_2
vtp0_in tp0_in 0 {vdd * (1 - bit0)}
vtp1_in tp1_in 0 {vdd * (1 - bit1)}
vtp2_in tp2_in 0 {vdd * (1 - bit2)}
xtp0_drv tp0_in 0 0 vdd_bench vdd_bench tp0 sky130_fd_sc_hd__inv_1
xtp1_drv tp1_in 0 0 vdd_bench vdd_bench tp1 sky130_fd_sc_hd__inv_1
xtp2_drv tp2_in 0 0 vdd_bench vdd_bench tp2 sky130_fd_sc_hd__inv_1
vcode code_level 0 {code}

* vctrl held, with an ammeter to each block
vctl vctrl 0 0.9
vam_pump vctrl vctrl_pump 0
vam_helper vctrl vctrl_helper 0
vam_filter vctrl vctrl_filter 0
vam_osc vctrl vctrl_osc 0

* bias stand-ins: the 20 uA sinks and the varactor gate bias of the bias cell
iib_pump ib_pump 0 20u
iib_pbuf ib_pbuf 0 20u
iib_fll ib_fll 0 20u
vvar vvar 0 1.2

* the divider's swing ladder
xrl1 vref vdd_core 0 sky130_fd_pr__res_high_po_0p35 L=55.4 mult=1 m=1
xrl2 vcb vref 0 sky130_fd_pr__res_high_po_0p35 L=5.4 mult=1 m=1
xrl3 0 vcb 0 sky130_fd_pr__res_high_po_0p35 L=93.4 mult=1 m=1
xcvr vref 0 sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1

* the core's blocks on ref, I/Q and vctrl, wired as in hydrel_core; codes: tpul as above, n0 4, preset off at 0.9 V
xsampler ref i_p i_n q_p q_n si_p si_n sq_p sq_n vdd_core 0 sampler
xpump ref_buf i_p i_n q_p q_n si_p si_n tp0 tp1 tp2 vdd_core vctrl_pump ib_pump ib_pbuf vdd_core 0 pump
xlf vctrl_filter 0 vdd_core 0 vdd_core 0 loop_filter
xcmpq cmp_clk sq_n sq_p com_q vdd_core 0 comparator
xcmpi cmp_clk si_p si_n com_i vdd_core 0 comparator
xrefbuf ref 0 0 vdd_core vdd_core ref_buf sky130_fd_sc_hd__buf_4
xcmpdly ref_buf 0 0 vdd_core vdd_core cmp_clk sky130_fd_sc_hd__dlygate4sd3_1
xdiv4a ref_buf div4a_n 0 0 vdd_core vdd_core div4a div4a_n sky130_fd_sc_hd__dfxbp_1
xdiv4b div4a_n div4b_n 0 0 vdd_core vdd_core clk25 div4b_n sky130_fd_sc_hd__dfxbp_1

* Helper as in hydrel_helper, with en tied low where dzac would hold it low (dzac_en low). The dead-zone
* controller is left out because it only drives en and its flip-flops would double the run time.
xreffall ref_buf 0 0 vdd_core vdd_core ref_fall sky130_fd_sc_hd__inv_2
xdiv16 i_p i_n ref_buf div_rst fb vdd_core 0 div16
xpfd ref_buf fb 0 fll_on up dn passed vdd_core 0 pfd
xfll up dn vctrl_helper tp0 tp1 tp2 ib_fll vref vdd_core 0 fll_pump

* The oscillator's tail is off (its mirror tied to vdd), so the tank stays still and only the varactor wells
* load vctrl.
xosc osc_p osc_n ct vctrl_osc vvar 0 vdd_core vdd_core 0 vdd_core vdd_core 0 osc
xcoil osc_p osc_n ct coil

* Every point starts from a fresh operating point (reset), found by source stepping alone with the phase
* detector pinned in its reset state (fll_on is low at the start) and the idle tank and varactor gates at their
* DC levels. Otherwise the varactor model overflows on a stepping iterate, and that voids the run.
.ic v(osc_p)=0 v(osc_n)=0 v(ct)=0 v(xosc.gateap)=1.2 v(xosc.gatean)=1.2
.ic v(xpfd.up_raw)=0 v(xpfd.down_raw)=0 v(xpfd.reset_b)=0 v(xpfd.both_b)={vdd} v(xpfd.up_only)=0
+ v(xpfd.down_only)=0 v(xpfd.up_only_b)={vdd} v(xpfd.down_only_b)={vdd}
.ic v(xpfd.up_early_top)=0 v(xpfd.up_early_ramp)=0 v(xpfd.up_late_top)=0 v(xpfd.up_late_ramp)=0
+ v(xpfd.down_early_top)=0 v(xpfd.down_early_ramp)=0 v(xpfd.down_late_top)=0 v(xpfd.down_late_ramp)=0
.ic v(xpfd.up_early_done_b)={vdd} v(xpfd.up_late_done_b)={vdd} v(xpfd.down_early_done_b)={vdd}
+ v(xpfd.down_late_done_b)={vdd} v(xpfd.up_set)=0 v(xpfd.down_set)=0 v(xpfd.up_clear)={vdd} v(xpfd.down_clear)={vdd}
.ic v(xpfd.up_flag)=0 v(xpfd.up_flag_b)={vdd} v(xpfd.down_flag)=0 v(xpfd.down_flag_b)={vdd}
+ v(xpfd.up_late_gate)={vdd} v(xpfd.down_late_gate)={vdd} v(up)=0 v(dn)=0 v(passed)=0
.ic v(xpfd.xc1.p2)=0 v(xpfd.xc3.p2)=0 v(xpfd.xc5.p2)=0 v(xpfd.xc7.p2)=0
* the arming flip-flop held in reset, with ref low at the start
.ic v(xpfd.armed)=0 v(xpfd.x12.a_1283_21#)={vdd} v(xpfd.x12.a_27_47#)={vdd} v(xpfd.x12.a_193_47#)=0
.option method=trap gminsteps=0

.control
set num_threads=1
set noaskquit
let volts = vector(5) * 0.2 + 0.5
let worst = 0
let failed = 0
let k = 0
while k < 5
  let v = volts[k]
  reset
  alter vctl dc = $&v
  tran 20p 45.2n 0 20p

  * The first two edges start the divider and the pulser, so the third and fourth are measured. Each gets
  * the net and per-block current onto vctrl over one 10 ns period, the held I sample 0.9 ns after the edge
  * (where the loop bench reads it) and the fb offset.
  let inet = vector(2)
  let ipump = vector(2)
  let iother = vector(2)
  let held = vector(2)
  let fboff = vector(2)
  let c = 0
  while c < 2
    let rise = c + 3
    let edge = -1
    let inow = 1
    let pnow = 1
    let hp = -1
    let hn = -1
    let fbrise = -1
    meas tran edge when v(ref)=0.9 rise=$&rise
    let ta = edge - 2.5n
    let tb = edge + 7.5n
    let tr = edge + 0.9n
    meas tran inow avg i(vctl) from=$&ta to=$&tb
    meas tran pnow avg i(vam_pump) from=$&ta to=$&tb
    meas tran hp find v(si_p) at=$&tr
    meas tran hn find v(si_n) at=$&tr
    meas tran fbrise when v(fb)=0.9 rise=1 from=$&ta
    if (edge < 0) | (abs(inow) > 0.1m) | (abs(pnow) > 0.1m) | (hp < 0) | (hn < 0) | (fbrise < 0)
      let failed = 1
    end
    let inet[c] = inow * 1e6
    let ipump[c] = -pnow * 1e6
    let iother[c] = inet[c] - ipump[c]
    let held[c] = (hp - hn) * 1000
    let fboff[c] = (fbrise - edge) * 1e9
    if c = 0
      let lag = (edge - 625p * floor(edge / 625p)) * 1e12
    end
    let c = c + 1
  end

  * Pump gain from the probe edge, then each cycle's current with the held sample brought to zero. The
  * helper, filter and varactor currents need no correction.
  let gain = (ipump[1] - ipump[0]) / (held[1] - held[0])
  let c = 0
  while c < 2
    let now = inet[c] - gain * held[c]
    let n = k * 2 + c + 1
    let f = fboff[c]
    let h = held[c]
    let raw = inet[c]
    let rest = iother[c] * 1000
    echo "vctrl_v_$&n = $&v"
    echo "fb_offset_ns_$&n = $&f"
    echo "held_mv_$&n = $&h"
    echo "net_ua_$&n = $&raw"
    echo "helper_filter_osc_na_$&n = $&rest"
    echo "offset_ua_$&n = $&now"
    if abs(now) > worst
      let worst = abs(now)
    end
    let c = c + 1
  end
  let gain_na = gain * 1000
  let kn = k + 1
  echo "pump_gain_na_mv_$&kn = $&gain_na"
  echo "ref_lag_ps_$&kn = $&lag"
  let k = k + 1
end
let pulse_code = v(code_level)[0]
echo "pulse_code = $&pulse_code"

* A failed measure keeps its old value, so the worst is printed only when every one of them ran.
if failed = 0
  let offset_ua = worst
  print offset_ua
else
  echo "balance: a measure failed, no offset printed"
end
.endc
.end
