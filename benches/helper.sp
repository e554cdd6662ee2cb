Hydrel helper path: fb about 4 ns early, then late, through the core's helper wiring

.include $ROOT/spice/hydrel_core.spice

.param shift=5n

* supplies
vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* I clock at 1.6 GHz, 0.5 V differential peak, through the divider's output resistance
vip ip_src 0 sin(0.75 0.25 1.6e9 0 0 90)
vin in_src 0 sin(0.75 -0.25 1.6e9 0 0 90)
xrip ip_src i_p 0 sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1
xrin in_src i_n 0 sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1

* Two edges release the divider in step with the reference. From the third edge on the reference moves by
* shift, so fb leads it for a positive shift and lags it for a negative one.
vref_in ref_in 0 pwl(0 0 4.95n 0 5n {vdd} 9.95n {vdd} 10n 0 14.95n 0 15n {vdd} 19.95n {vdd} 20n 0
+ {24.95n+shift} 0 {25n+shift} {vdd} {29.95n+shift} {vdd} {30n+shift} 0
+ {34.95n+shift} 0 {35n+shift} {vdd} {39.95n+shift} {vdd} {40n+shift} 0
+ {44.95n+shift} 0 {45n+shift} {vdd} {49.95n+shift} {vdd} {50n+shift} 0
+ {54.95n+shift} 0 {55n+shift} {vdd} {59.95n+shift} {vdd} {60n+shift} 0)
xref_drv ref_in 0 0 vdd_bench vdd_bench ref_buf sky130_fd_sc_hd__clkbuf_4

* controls: divider released before the first edge, helper on after the second
vrst_in rst_in 0 pwl(0 0 2n 0 2.05n {vdd})
xrst_drv rst_in 0 0 vdd_bench vdd_bench div_rst sky130_fd_sc_hd__inv_2
vfll_in fll_in 0 pwl(0 {vdd} 17n {vdd} 17.05n 0)
xfll_drv fll_in 0 0 vdd_bench vdd_bench fll_on sky130_fd_sc_hd__inv_2

* 20 uA from the bias block
iib ib_fll 0 20u

* the divider's swing ladder
xrl1 vref vdd 0 sky130_fd_pr__res_high_po_0p35 L=55.4 mult=1 m=1
xrl2 vcb vref 0 sky130_fd_pr__res_high_po_0p35 L=5.4 mult=1 m=1
xrl3 0 vcb 0 sky130_fd_pr__res_high_po_0p35 L=93.4 mult=1 m=1
xcvr vref 0 sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1

* com_q held low, so only a passed pulse can raise en; n0 = 4, tpul = 3
xdiv16 i_p i_n ref_buf div_rst fb vdd 0 div16
xhelper ref_buf fll_on vdd 0 0 0 vdd vdd vdd 0 en passed fb vctrl ib_fll vref vdd 0 hydrel_helper
xlf vctrl 0 vdd 0 vdd 0 loop_filter

* The run starts from these levels rather than an operating point: the PFD's varactor model overflows in gmin
* stepping, and that voids the run. Every flip-flop is reset before fll_on rises.
.ic v(vctrl)=0.9 v(xlf.c1)=0.9
* The helper pump's bias lines and the swing ladder start at their operating levels too, with vdd, so that the
* PMOS gate lines start below vdd. From zero the V/I amplifier takes about 100 ns to slew its 0.8 pF, and the
* PMOS gate line falls at 17 uA from vdd, so the pump would still be starting when fll_on rises.
.ic v(vdd)={vdd} v(vref)={0.641 * vdd} v(vcb)={0.6 * vdd} v(ib_fll)={vdd - 1.1}
+ v(xhelper.xfll.vs)={0.643 * vdd} v(xhelper.xfll.ota_out)={vdd - 0.38} v(xhelper.xfll.ota_mirror)={vdd - 0.6}
+ v(xhelper.xfll.ota_tail)=0.41 v(xhelper.xfll.ntail)=0.78 v(xhelper.xfll.nbias)=0.77
+ v(xhelper.xfll.pbias)=0.67 v(xhelper.xfll.pgate0)=0.67 v(xhelper.xfll.pgate1)=0.67 v(xhelper.xfll.pgate2)={vdd}
+ v(xhelper.xfll.ngate0)=0.77 v(xhelper.xfll.ngate1)=0.77 v(xhelper.xfll.ngate2)=0
.option method=trap

.control
set num_threads=1
let dv = vector(2)
let woke = vector(2)
let k = 0
foreach shift 5n -3n
  alterparam shift = $shift
  reset
  tran 5p 62n 0 5p uic
  meas tran vstart find v(vctrl) at=22n
  meas tran vstop find v(vctrl) at=61n
  meas tran enmax max v(en) from=20n to=62n
  meas tran passedmax max v(passed) from=20n to=62n
  let dv[k] = (vstop - vstart)*1000
  let woke[k] = (enmax gt 0.9) & (passedmax gt 0.9)
  let k = k + 1
end
let dv_early_mv = dv[0]
let dv_late_mv = dv[1]
let woke_early = woke[0]
let woke_late = woke[1]
let direction_ok = woke_early & woke_late & (dv_early_mv lt -5) & (dv_late_mv gt 5)
print dv_early_mv dv_late_mv woke_early woke_late direction_ok
.endc
.end
