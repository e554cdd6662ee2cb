Hydrel output buffer: duty cycle from the running oscillator into the forwarding driver's load

.include $ROOT/spice/coil.spice

.param vctrl_set=0.9 bit0=0 bit1=0 bit2=0 bit3=0

vdd vdd 0 {vdd}

* bias cell, on, with the three outputs that this deck does not use sunk into PMOS diodes
xbias 0 ib_osc ib_div ib_pump ib_pbuf ib_fll ib_buf vvar vdd 0 bias
.subckt consumer out vdd
xp out out vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1
.ends
xlpump ib_pump vdd consumer
xlpbuf ib_pbuf vdd consumer
xlfll ib_fll vdd consumer

* vctrl from the loop filter's 5.6 k
vset vset 0 {vctrl_set}
xrctrl vset vctrl 0 sky130_fd_pr__res_high_po_0p35 L=5 mult=1

* band code
vb0 band0 0 {bit0*vdd}
vb1 band1 0 {bit1*vdd}
vb2 band2 0 {bit2*vdd}
vb3 band3 0 {bit3*vdd}

xosc osc_p osc_n ct vctrl vvar band0 band1 band2 band3 ib_osc vdd 0 osc
xcoil osc_p osc_n ct coil

* the tank's other load, the divider, with its own loads (sampler hold side, pump squarers, div16)
xdiv osc_p osc_n ib_div i_p i_n q_p q_n vref vdd 0 div2
xlip i_p 0 sky130_fd_pr__cap_mim_m3_1 W=6 L=6
xlin i_n 0 sky130_fd_pr__cap_mim_m3_1 W=6 L=6
xlqp q_p 0 sky130_fd_pr__cap_mim_m3_1 W=6 L=6
xlqn q_n 0 sky130_fd_pr__cap_mim_m3_1 W=6 L=6

* buffer into the forwarding driver's input, 50 fF a side
xbuf osc_p osc_n out_p out_n ib_buf vdd 0 outbuf
xcp out_p 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xcn out_n 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

* start-up kick, about 40 mV across the tank
ikick osc_n osc_p pulse(0 1m 50p 10p 10p 40p)

.option method=trap

.control
set num_threads=1

* The band nearest 3.2 GHz at 0.9 V in the osc bench keeps the tank near 3.2 GHz. The deck knows the
* corner only by its temperature (tt 27 C, slow 125 C, fast -40 C), so the band follows that.
let code = 6
if $temp > 76
  let code = 3
end
if $temp < -6
  let code = 10
end
let bit = code - 2*floor(code/2)
alterparam bit0 = $&bit
let bit = floor(code/2) - 2*floor(code/4)
alterparam bit1 = $&bit
let bit = floor(code/4) - 2*floor(code/8)
alterparam bit2 = $&bit
let bit = floor(code/8)
alterparam bit3 = $&bit
reset

* The direct operating-point solve does not converge with the bias cell and the divider latches in
* place. gmin and source stepping then send the varactor gates to about 1e3 V on the way, and the
* varactor model reports a cosh overflow, so the operating point comes from a transient instead.
optran 0 0 0 100n 10u 0
tran 1p 6n 0 2p

* duty at the differential zero crossing, which is what the driver's differential input sees,
* over eight whole periods from 3 ns
let vout = v(out_p) - v(out_n)
let cycles = 8
let high = 0
let failed = 0
let k = 1
while k <= cycles + 1
  let rising = -1
  meas tran rising when vout=0 rise=$&k from=3n
  if rising < 0
    let failed = failed + 1
  end
  if k = 1
    let first = rising
  end
  if k <= cycles
    let falling = -1
    meas tran falling when vout=0 fall=1 from=$&rising
    if falling < 0
      let failed = failed + 1
    end
    let high = high + falling - rising
  end
  let last = rising
  let k = k + 1
end

let vmax = 0
let vmin = 0
meas tran vmax max vout from=3n to=6n
meas tran vmin min vout from=3n to=6n
let swing_mv = (vmax - vmin)/2*1000
let f_ghz = cycles/(last - first)/1e9
echo band = $&code
echo f_ghz = $&f_ghz
echo swing_mv = $&swing_mv

* a run whose output does not toggle prints no duty
if failed = 0
  let duty_pct = high/(last - first)*100
  echo duty_pct = $&duty_pct
else
  echo error: output does not toggle
end
.endc

.end
