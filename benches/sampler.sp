* sampler testbench: held I value against sample phase, kick-back, clock delay

.param amp=0
.param fiq=1.6g

vdd vdd 0 {vdd}
vdrv drv 0 {vdd}

* divider outputs, 200 ohm source-follower impedance
vip sip 0 sin(0.75 {amp} {fiq} 0 0 180)
vin sin 0 sin(0.75 {amp} {fiq} 0 0 0)
vqp sqp 0 sin(0.75 {amp} {fiq} 0 0 90)
vqn sqn 0 sin(0.75 {amp} {fiq} 0 0 270)
xrip sip i_p 0 sky130_fd_pr__res_high_po w=5.73 l=2.3
xrin sin i_n 0 sky130_fd_pr__res_high_po w=5.73 l=2.3
xrqp sqp q_p 0 sky130_fd_pr__res_high_po w=5.73 l=2.3
xrqn sqn q_n 0 sky130_fd_pr__res_high_po w=5.73 l=2.3

* reference through a kit inverter
vrefin refin 0 pulse({vdd} 0 4.79n 50p 50p 4.965n 10.03n)
xrefdrv refin 0 0 drv drv ref sky130_fd_sc_hd__inv_2

xs ref i_p i_n q_p q_n si_p si_n sq_p sq_n vdd 0 sampler

* next stages: the pump on the I pair at tpul = 3, and the comparators' inputs with their wire as capacitors,
* because the comparator is not drawn and this bench judges the drawn sampler
xrefbuf ref 0 0 drv drv ref_buf sky130_fd_sc_hd__buf_4
xlip si_p 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlin si_n 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlqp sq_p 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlqn sq_n 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xpump ref_buf i_p i_n q_p q_n si_p si_n drv drv 0 drv vctrl ib ibd drv 0 pump
vctl vctrl 0 0.9
iib ib 0 20u
iibd ibd 0 20u

.option method=trap
.control
set num_threads=1
set noaskquit

* zero input: kick-back, offset, delay, power
alterparam amp=0
reset
tran 1p 25n 0 3p
meas tran tref when v(ref)=0.9 rise=2
meas tran delay_s trig v(ref) val=0.9 rise=2 targ v(xs.track) val=0.9 fall=2
let tk1 = tref - 20p
let tk2 = tref + 600p
meas tran vmax max v(i_p) from=$&tk1 to=$&tk2
meas tran vmin min v(i_p) from=$&tk1 to=$&tk2
let th = tref + 2n
meas tran hp find v(si_p) at=$&th
meas tran hn find v(si_n) at=$&th
meas tran iavg avg i(vdd) from=4.5n to=24.56n
meas tran vsup avg v(vdd) from=4.5n to=24.56n
let kick = 1000 * max(vmax - 0.75, 0.75 - vmin)
echo "kickback_mv = $&kick"
let offs = 1000 * (hp - hn)
echo "offset_mv = $&offs"
let ped = 1000 * ((hp + hn) / 2 - 0.75)
echo "pedestal_mv = $&ped"
let dly = delay_s * 1e12
echo "clk_delay_ps = $&dly"
let pwr = -1000 * iavg * vsup
echo "power_mw = $&pwr"

* supply sensitivity of the clock delay, sampler supply 50 mV up
let vhi = vsup + 0.05
set delay_v = "$&delay_s"
alter vdd = $&vhi
tran 1p 16n 0 3p
meas tran delay_hi trig v(ref) val=0.9 rise=2 targ v(xs.track) val=0.9 fall=2
let push = (delay_hi - $delay_v) / 0.05 * 1e12
echo "clk_delay_ps_per_v = $&push"

* sample phase stepped by 30 ps a cycle from about -90 ps
alterparam amp=0.25
reset
tran 1p 96n 0 3p
let npt = 9
let ph = vector(npt)
let hv = vector(npt)
let k = 1
while k <= npt
  meas tran tr when v(ref)=0.9 rise=$&k
  let ta = tr + 2n
  meas tran hp find v(si_p) at=$&ta
  meas tran hn find v(si_n) at=$&ta
  let idx = k - 1
  let ph[idx] = 1e12 * (tr - 625p * floor(tr / 625p + 0.5))
  let hv[idx] = 1000 * (hp - hn)
  let phk = ph[idx]
  let hvk = hv[idx]
  echo "sample_phase_ps_$&k = $&phk"
  echo "held_mv_$&k = $&hvk"
  let k = k + 1
end

* slope across the falling zero crossing
let slope = 0
let zero = 0
let k = 0
while k < npt - 1
  if (hv[k] >= 0) & (hv[k+1] < 0)
    let slope = (hv[k+1] - hv[k]) / (ph[k+1] - ph[k])
    let zero = ph[k] - hv[k] / slope
  end
  let k = k + 1
end
echo "slope_mv_ps = $&slope"
echo "zero_phase_ps = $&zero"
.endc
.end
