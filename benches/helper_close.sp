Hydrel helper at the CLOSE hand-over: enables from a flip-flop on clk25, fb over the divider's window

.include $ROOT/spice/hydrel_core.spice

* I phase at the reference edges in degrees; the runs step it over one 1.6 GHz period
.param phase=0

* divider output at this corner, common mode and differential peak, from its bench
.param cm={vdd < 1.75 ? 0.566 : (vdd > 1.85 ? 0.857 : 0.715)}
.param swing={vdd < 1.75 ? 0.36 : (vdd > 1.85 ? 0.546 : 0.473)}

* supplies
vcore vdd_core 0 {vdd}
vbench vdd_bench 0 {vdd}

* I/Q at 1.6 GHz through the pump bench's kit resistor, near the divider's follower output resistance
vip ip_src 0 sin({cm} {swing / 2} 1.6g 0 0 {phase})
vin in_src 0 sin({cm} {swing / 2} 1.6g 0 0 {phase + 180})
vqp qp_src 0 sin({cm} {swing / 2} 1.6g 0 0 {phase + 90})
vqn qn_src 0 sin({cm} {swing / 2} 1.6g 0 0 {phase + 270})
xrip ip_src i_p 0 sky130_fd_pr__res_high_po_5p73 L=2.3 mult=1
xrin in_src i_n 0 sky130_fd_pr__res_high_po_5p73 L=2.3 mult=1
xrqp qp_src q_p 0 sky130_fd_pr__res_high_po_5p73 L=2.3 mult=1
xrqn qn_src q_n 0 sky130_fd_pr__res_high_po_5p73 L=2.3 mult=1

* reference through a kit clock buffer, rising at 5 ns and every 10 ns after
vref_in ref_in 0 pulse(0 {vdd} 4.975n 50p 50p 4.95n 10n)
xref_drv ref_in 0 0 vdd_bench vdd_bench ref sky130_fd_sc_hd__clkbuf_4

* the core's reference distribution and clk25
xrefbuf ref 0 0 vdd_core vdd_core ref_buf sky130_fd_sc_hd__buf_4
xcmpdly ref_buf 0 0 vdd_core vdd_core cmp_clk sky130_fd_sc_hd__dlygate4sd3_1
xdiv4a ref_buf div4a_n 0 0 vdd_core vdd_core div4a div4a_n sky130_fd_sc_hd__dfxbp_1
xdiv4b div4a_n div4b_n 0 0 vdd_core vdd_core clk25 div4b_n sky130_fd_sc_hd__dfxbp_1

* The divider's reset is released before the first reference edge, and its synchroniser lets it run from that
* edge. The enables come from the logic's own kind of flip-flop on clk25, its shortest output path, on the first
* clk25 edge after the release, so the op's clk25 phase sets which reference edge that is.
vrst_in rst_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xrst_drv rst_in 0 0 vdd_bench vdd_bench rst_n sky130_fd_sc_hd__inv_2
vrelease_in release_in 0 pwl(0 0 2n 0 2.05n {vdd})
xrelease_drv release_in 0 0 vdd_bench vdd_bench div_rst sky130_fd_sc_hd__inv_2
vclose_in close_in 0 pwl(0 {vdd} 7n {vdd} 7.05n 0)
xclose_drv close_in 0 0 vdd_bench vdd_bench close sky130_fd_sc_hd__inv_2
xenable clk25 close rst_n 0 0 vdd_core vdd_core enable sky130_fd_sc_hd__dfrtp_1

* bias cell, pd low; the sinks that the helper does not use draw from vdd
xbias 0 vdd_core vdd_core vdd_core vdd_core ib_fll vdd_core vvar vdd_core 0 bias

* the divider's swing ladder
xrl1 vref vdd_core 0 sky130_fd_pr__res_high_po_0p35 L=55.4 mult=1 m=1
xrl2 vcb vref 0 sky130_fd_pr__res_high_po_0p35 L=5.4 mult=1 m=1
xrl3 0 vcb 0 sky130_fd_pr__res_high_po_0p35 L=93.4 mult=1 m=1
xcvr vref 0 sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1

* divide-by-16 and helper as in the core; com_q low, so only a passed pulse can raise en; n0 = 4, tpul = 3;
* vctrl held at 1.0 V, and the charge that the helper moves is read in its source
xdiv16 i_p i_n ref_buf div_rst fb vdd_core 0 div16
xhelper ref_buf enable enable 0 0 0 vdd_core vdd_core vdd_core 0 en passed fb vctrl ib_fll vref vdd_core 0
+ hydrel_helper
vvctrl vctrl 0 1.0

* The PFD's timer ramps and their varactors are held at zero while the operating point is found, by source
* stepping alone; otherwise the varactor model overflows on a stepping iterate, and that voids the run.
.ic v(xhelper.xpfd.up_early_ramp)=0 v(xhelper.xpfd.up_late_ramp)=0 v(xhelper.xpfd.down_early_ramp)=0
+ v(xhelper.xpfd.down_late_ramp)=0 v(xhelper.xpfd.xc1.p2)=0 v(xhelper.xpfd.xc3.p2)=0 v(xhelper.xpfd.xc5.p2)=0
+ v(xhelper.xpfd.xc7.p2)=0
.option method=trap gminsteps=0

.control
set num_threads=1
let runs = 8
let fb_ns = vector(runs)
let enable_ns = vector(runs)
let charge_pc = vector(runs)
let woke = vector(runs)
let k = 0
while k < runs
  let degrees = k * 360 / runs
  alterparam phase = $&degrees
  reset

  * run until the enables rise, then on for three cycles from the reference edge that raised them
  delete all
  stop when v(enable) gt 0.9
  tran 20p 95n 0 20p
  meas tran supply find v(vdd_core) at=1n
  let half = supply / 2
  meas tran first_ref when v(ref)=$&half rise=1
  let enable_seen = time[length(time) - 1]
  let ref_at = first_ref + floor((enable_seen - first_ref) / 10e-9) * 10e-9
  let read_to = ref_at + 30e-9
  let stop_at = read_to + 0.5e-9
  delete all
  stop when time = $&stop_at
  resume

  meas tran enable_at when v(enable)=$&half rise=1
  meas tran fb_at when v(fb)=$&half rise=1 from=$&ref_at
  meas tran enmax max v(en) from=$&ref_at to=$&read_to
  meas tran passedmax max v(passed) from=$&ref_at to=$&read_to
  meas tran charge integ i(vvctrl) from=$&ref_at to=$&read_to
  let fb_ns[k] = (fb_at - ref_at) * 1e9
  let enable_ns[k] = (enable_at - ref_at) * 1e9
  let charge_pc[k] = charge * 1e12
  let woke[k] = (enmax gt half) | (passedmax gt half) | (abs(charge) gt 0.05e-12)
  let fb_k = fb_ns[k]
  let enable_k = enable_ns[k]
  let charge_k = charge_pc[k]
  echo phase $&degrees deg: fb $&fb_k ns and enables $&enable_k ns after the reference, en $&enmax V, passed $&passedmax V, charge $&charge_k pC
  let k = k + 1
end
let fb_earliest_ns = vecmin(fb_ns)
let fb_latest_ns = vecmax(fb_ns)
let enable_after_ns = mean(enable_ns)
let charge_worst_pc = vecmax(abs(charge_pc))
let woken_runs = mean(woke) * runs
let asleep_ok = woken_runs eq 0
print fb_earliest_ns fb_latest_ns enable_after_ns charge_worst_pc woken_runs asleep_ok
.endc
.end
