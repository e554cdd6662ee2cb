div2 testbench: quadrature divide-by-2 at 2.9 and 3.5 GHz

.param fin=2.9e9
.option method=trap

vdd vdd 0 {vdd}
vss vss 0 0

* tank stand-in, 1 V differential peak at 0.8 V common mode
vsp sp 0 sin(0.8 0.5 {fin} 0 0 0)
vsn sn 0 sin(0.8 -0.5 {fin} 0 0 0)
xrsp sp osc_p vss sky130_fd_pr__res_high_po_5p73 L=1 mult=2 m=2
xrsn sn osc_n vss sky130_fd_pr__res_high_po_5p73 L=1 mult=2 m=2

* bias cell stand-in
iib ib 0 20u

xdut osc_p osc_n ib i_p i_n q_p q_n vdd vss div2

* sampler hold cap and pump comparator, 120 fF a side, plus 10 fF of div16 input on I
xcip i_p vss sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1 m=1
xcin i_n vss sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9 MF=1 m=1
xcqp q_p vss sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 MF=1 m=1
xcqn q_n vss sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 MF=1 m=1

.control
set num_threads=1

* runs: 2.9 and 3.5 GHz, then 3.2 GHz at the supply -50 mV and +50 mV
let fins = vector(4)
let fins[0] = 2.9e9
let fins[1] = 3.5e9
let fins[2] = 3.2e9
let fins[3] = 3.2e9
let ad = vector(4)
let quad = vector(4)
let cm = vector(4)
let pw = vector(4)
let ok = vector(4)
let delay = vector(4)
let supply = vector(4)
let k = 0
while k lt 4
  if k gt 0
    let fnext = fins[k]
    alterparam fin = $&fnext
    if k gt 1
      let vnext = supply[0] + 0.1 * k - 0.25
      alterparam vdd = $&vnext
    end
    reset
  end
  let fin = fins[k]
  let tout = 2 / fin
  let tstop = 24 * tout
  let tfrom = 14 * tout
  let tstep = 1 / (fin * 60)
  tran $&tstep $&tstop 0 $&tstep
  let supply[k] = v(vdd)[0]

  let vi = v(i_p) - v(i_n)
  let vq = v(q_p) - v(q_n)
  let vosc = v(osc_p) - v(osc_n)
  let vc = (v(i_p) + v(i_n) + v(q_p) + v(q_n)) / 4
  let pdd = -v(vdd) * i(vdd)
  let imax = 0
  let imin = 0
  let cmav = 0
  let pav = 0
  let ti1 = -1
  let ti5 = -2
  let tq1 = -3
  let tosc = -4
  let tix = -5
  meas tran imax max vi from=$&tfrom to=$&tstop
  meas tran imin min vi from=$&tfrom to=$&tstop
  meas tran cmav avg vc from=$&tfrom to=$&tstop
  meas tran pav avg pdd from=$&tfrom to=$&tstop
  meas tran ti1 when vi=0 rise=1 from=$&tfrom
  meas tran ti5 when vi=0 rise=5 from=$&tfrom
  meas tran tq1 when vq=0 rise=1 from=$&ti1
  meas tran tosc when vosc=0 rise=1 from=$&ti1
  meas tran tix when vi=0 cross=1 from=$&tosc
  let cm[k] = cmav
  let pw[k] = pav
  let quad[k] = 999
  if (ti5 gt ti1) and (tq1 gt ti1) and (tix gt tosc)
    let period = (ti5 - ti1) / 4
    let ad[k] = (imax - imin) / 2
    let quad[k] = 360 * (tq1 - ti1) / period - 90
    let delay[k] = tix - tosc
    if (abs(period * fin / 2 - 1) lt 0.01) and (ad[k] gt 0.1)
      let ok[k] = 1
    end
  end
  let k = k + 1
end

let ad29 = ad[0] * 1000
let ad35 = ad[1] * 1000
let qe = quad[0]
if abs(quad[1]) gt abs(quad[0])
  let qe = quad[1]
end
let cmmv = cm[0] * 1000
let pmw = pw[0] * 1000
let d29 = ok[0]
let d35 = ok[1]
let dps = (delay[2] + delay[3]) / 2 * 1e12
let push = (delay[3] - delay[2]) / (supply[3] - supply[2]) * 1e12
if ok[2] * ok[3] eq 0
  let dps = -1
  let push = 9999
end
echo "ad_2g9_mv = $&ad29"
echo "ad_3g5_mv = $&ad35"
echo "quad_err_deg = $&qe"
echo "cm_mv = $&cmmv"
echo "power_mw = $&pmw"
echo "divides_2g9 = $&d29"
echo "divides_3g5 = $&d35"
echo "delay_ps = $&dps"
echo "pushing_ps_per_v = $&push"
.endc
.end
