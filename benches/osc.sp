Hydrel oscillator: band curves, swing, start-up and power

.include $ROOT/spice/coil.spice

.param vctrl_set=0.9 bit0=0 bit1=0 bit2=0 bit3=0

* supply and bias stand-ins
vdd vdd 0 {vdd}
vvar vvar 0 1.2
iib ib 0 20u

* vctrl from the loop filter's 5.6 k
vset vset 0 {vctrl_set}
xrctrl vset vctrl 0 sky130_fd_pr__res_high_po_0p35 L=5 mult=1

* band code
vb0 band0 0 {bit0*vdd}
vb1 band1 0 {bit1*vdd}
vb2 band2 0 {bit2*vdd}
vb3 band3 0 {bit3*vdd}

xosc osc_p osc_n ct vctrl vvar band0 band1 band2 band3 ib vdd 0 osc
xcoil osc_p osc_n ct coil

* next stages, on their own supply so that power_mw stays the oscillator's
vload vdd_load 0 {vdd}
iibdiv ib_div 0 20u
iibbuf ib_buf 0 20u
xdiv osc_p osc_n ib_div i_p i_n q_p q_n vdd_load 0 div2
xbuf osc_p osc_n out_p out_n ib_buf vdd_load 0 outbuf

* the divider's loads (sampler hold side, pump squarers, div16), and the forwarding driver's 50 fF
xlip i_p 0 sky130_fd_pr__cap_mim_m3_1 W=6 L=6
xlin i_n 0 sky130_fd_pr__cap_mim_m3_1 W=6 L=6
xlqp q_p 0 sky130_fd_pr__cap_mim_m3_1 W=6 L=6
xlqn q_n 0 sky130_fd_pr__cap_mim_m3_1 W=6 L=6
xlop out_p 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xlon out_n 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* start-up kick, about 40 mV across the tank
ikick osc_n osc_p pulse(0 1m 50p 10p 10p 40p)

.option method=trap

.control
set num_threads=1
let freq = vector(80)
let figures = vector(4)
let failed = 0
let index = 0

* every band at five vctrl points, ten periods after 8 ns
foreach band 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let code = $band
  let bit = code - 2*floor(code/2)
  alterparam bit0 = $&bit
  let bit = floor(code/2) - 2*floor(code/4)
  alterparam bit1 = $&bit
  let bit = floor(code/4) - 2*floor(code/8)
  alterparam bit2 = $&bit
  let bit = floor(code/8)
  alterparam bit3 = $&bit
  foreach point 05 07 09 11 13
    let setting = $point/10
    alterparam vctrl_set = $&setting
    reset
    tran 5p 12n 0 5p
    let vd = v(osc_p) - v(osc_n)
    let tten = -1
    meas tran tten trig vd val=0 rise=1 td=8n targ vd val=0 rise=11 td=8n
    if tten > 0
      let freq[index] = 10/tten/1e9
    else
      let failed = failed + 1
    end
    * band 7 at 0.9 V: swing, start-up, power and common mode
    if index = 37
      let amplitude = -1
      let tstart = -1
      meas tran amplitude max vd from=9n to=12n
      let threshold = 0.9*amplitude
      meas tran tstart when vd=threshold rise=1
      let supply = -v(vdd)*i(vdd)
      meas tran power avg supply from=9n to=12n
      let vcm = (v(osc_p) + v(osc_n))/2
      meas tran cm avg vcm from=9n to=12n
      let figures[0] = amplitude*1000
      let figures[1] = (tstart - 50p)*1e9
      let figures[2] = power*1000
      let figures[3] = cm*1000
    end
    let index = index + 1
  end
end

* per band figures
let index = 0
foreach band 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  foreach point 05 07 09 11 13
    let value = freq[index]
    echo f_b{$band}_v{$point}_ghz = $&value
    let index = index + 1
  end
  let value = (freq[index-2] - freq[index-4])/0.4*1000
  echo kvco_b{$band}_mhzv = $&value
end

* range and the smallest overlap of neighbouring bands
let f_low_ghz = vecmin(freq)
let f_high_ghz = vecmax(freq)
let overlap_mhz = 1e6
let band = 0
while band < 15
  let top = vecmax(freq[5*band+5,5*band+9])
  let bottom = vecmin(freq[5*band,5*band+4])
  let overlap = (top - bottom)*1000
  if overlap < overlap_mhz
    let overlap_mhz = overlap
  end
  let band = band + 1
end

* a run that never started voids the range figures
echo failed_runs = $&failed
if failed = 0
  echo f_low_ghz = $&f_low_ghz
  echo f_high_ghz = $&f_high_ghz
  echo overlap_mhz = $&overlap_mhz
end
let value = figures[0]
echo swing_mv = $&value
let value = figures[1]
echo startup_ns = $&value
let value = figures[2]
echo power_mw = $&value
let value = figures[3]
echo tank_cm_mv = $&value
.endc

.end
