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

xdut osc_p osc_n ib i_p i_n q_p q_n vref vdd vss div2

* next stages: sampler, pump at tpul = 0, and div16 on the I pair
* The loads run from their own source, so power_mw is the divider alone.
vload vload 0 {vdd}
vrefin refin 0 pulse({vdd} 0 1.23n 50p 50p 4.95n 10n)
xrefdrv refin vss vss vload vload ref sky130_fd_sc_hd__inv_2
xsmp ref i_p i_n q_p q_n si_p si_n sq_p sq_n vload vss sampler
xpmp ref i_p i_n q_p q_n si_p si_n vss vss vss vload vctrl ibp ibd vload vss pump
xfb i_p i_n ref vss fb vload vss div16
vctl vctrl 0 0.9
iibp ibp 0 20u
iibd ibd 0 20u

.control
set num_threads=1

* runs: 2.9, 3.5 and 3.2 GHz, then 3.2 GHz at the supply -50 mV and +50 mV
let fins = vector(5)
let fins[0] = 2.9e9
let fins[1] = 3.5e9
let fins[2] = 3.2e9
let fins[3] = 3.2e9
let fins[4] = 3.2e9
let dvdd = vector(5) * 0
let dvdd[3] = -0.05
let dvdd[4] = 0.05
let ad = vector(5) * 0
let quad = vector(5) * 0
let cm = vector(5) * 0
let pw = vector(5) * 0
let ok = vector(5) * 0
let delay = vector(5) * 0
let supply = vector(5) * 0
let slope = vector(5) * 0
let slopehold = vector(5) * 0
let vnom = 0
let k = 0
while k lt 5
  if k gt 0
    let fnext = fins[k]
    alterparam fin = $&fnext
    let vnext = vnom + dvdd[k]
    alterparam vdd = $&vnext
    reset
  end
  let fin = fins[k]
  let tout = 2 / fin
  let tstop = 24 * tout
  * the held slope needs four falling crossings after 11.5 ns, past 24 periods at 3.5 GHz
  if tstop lt 11.5e-9 + 5 * tout
    let tstop = 11.5e-9 + 5 * tout
  end
  let tfrom = 14 * tout
  let tstep = 1 / (fin * 60)
  tran $&tstep $&tstop 0 $&tstep
  let supply[k] = v(vdd)[0]
  if k eq 0
    let vnom = supply[0]
  end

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

  * falling zero crossing of I, +-50 mV span, four cycles each
  * The sampler tracks until the ref edge near 11.2 ns and holds after it, and the
  * tracking load slows the edge, so both phases are measured.
  if ok[k] eq 1
    let sum = 0
    let sumhold = 0
    let thold = 11.5e-9
    let n = 1
    while n le 4
      let tup = -1
      let tdn = -2
      meas tran tup when vi=0.05 fall=$&n from=$&ti1
      meas tran tdn when vi=-0.05 fall=$&n from=$&ti1
      if tdn gt tup
        let sum = sum + 0.1 / (tdn - tup)
      end
      let tup = -1
      let tdn = -2
      meas tran tup when vi=0.05 fall=$&n from=$&thold
      meas tran tdn when vi=-0.05 fall=$&n from=$&thold
      if tdn gt tup
        let sumhold = sumhold + 0.1 / (tdn - tup)
      end
      let n = n + 1
    end
    let slope[k] = sum / 4
    let slopehold[k] = sumhold / 4
  end
  let k = k + 1
end

let ad29 = ad[0] * 1000
let ad35 = ad[1] * 1000
let ad32 = ad[2] * 1000
let qe = quad[0]
if abs(quad[1]) gt abs(quad[0])
  let qe = quad[1]
end
if abs(quad[2]) gt abs(qe)
  let qe = quad[2]
end
let cmmv = cm[2] * 1000
let pmw = pw[2] * 1000
let d29 = ok[0]
let d35 = ok[1]
let dps = (delay[3] + delay[4]) / 2 * 1e12
let push = (delay[4] - delay[3]) / (supply[4] - supply[3]) * 1e12
if ok[3] * ok[4] eq 0
  let dps = -1
  let push = 9999
end
let smvps = slope[2] * 1e-9
let shmvps = slopehold[2] * 1e-9
let shape = -1
if ok[2] eq 1
  let shape = slope[2] / (2 * pi * fins[2] / 2 * ad[2])
end
echo "ad_2g9_mv = $&ad29"
echo "ad_3g5_mv = $&ad35"
echo "ad_3g2_mv = $&ad32"
echo "quad_err_deg = $&qe"
echo "cm_mv = $&cmmv"
echo "power_mw = $&pmw"
echo "divides_2g9 = $&d29"
echo "divides_3g5 = $&d35"
echo "delay_ps = $&dps"
echo "pushing_ps_per_v = $&push"
echo "slope_mv_ps = $&smvps"
echo "slope_hold_mv_ps = $&shmvps"
echo "shape_ratio = $&shape"
.endc
.end
