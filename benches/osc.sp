Hydrel oscillator: band curves, swing, start-up and power

.include $ROOT/spice/coil.spice

.param vctrl_set=0.9 bit0=0 bit1=0 bit2=0 bit3=0

vdd vdd 0 {vdd}

* bias cell, on its own supply so that power_mw stays the oscillator's, with the three outputs that
* this deck does not use sunk into PMOS diodes
vload vdd_load 0 {vdd}
xbias 0 ib_osc ib_div ib_pump ib_pbuf ib_fll ib_buf vvar vdd_load 0 bias
.subckt consumer out vdd
xp out out vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1
.ends
xlpump ib_pump vdd_load consumer
xlpbuf ib_pbuf vdd_load consumer
xlfll ib_fll vdd_load consumer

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

* next stages, on their own supply too
xdiv osc_p osc_n ib_div i_p i_n q_p q_n vref vdd_load 0 div2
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

* The direct operating-point solve does not converge with the bias cell and the divider latches in
* place. gmin and source stepping then send the varactor gates to about 1e3 V on the way, and the
* varactor model reports a cosh overflow, so every run takes its operating point from a transient
* (optran after each reset, which clears it).
let freq = vector(80)
let figures = vector(5)

* Vectors that must outlive an analysis are made here, in the plot that every analysis can see.
let start = 0
let ends = vector(2)
let curve = vector(5)
let drift_margin_mv = 1e6
let direction = 0
let tpick = 0
let tcheck = 0
let code = 0
let lastcode = -1
let lastf = 0
let fnow = 0
let picked = -1
let tries = 0
let point = 0
let segment = 0
let slope = 0
let lock = 0
let margin = 0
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
    optran 0 0 0 100n 10u 0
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
      meas tran bias avg v(vvar) from=9n to=12n
      let figures[4] = bias*1000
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
let value = figures[4]
echo vvar_mv = $&value

* Temperature drift. The band search picks, at 0.9 V, the band nearest 3.2 GHz. A band picked at one end
* of -40 to 125 C must still reach 3.2 GHz within vctrl 0.5 to 1.3 V at the other end. Each direction
* starts from this corner's pick and steps the band until two neighbours bracket 3.2 GHz at 0.9 V,
* then runs the picked band's five vctrl points at the other end.
let index = 0
while index < 16
  if abs(freq[5*index+2] - 3.2) < abs(freq[5*start+2] - 3.2)
    let start = index
  end
  let index = index + 1
end
let ends[0] = -40
let ends[1] = 125
while direction < 2
  let tpick = ends[direction]
  let tcheck = ends[1 - direction]

  * pick at tpick
  let code = start
  let lastcode = -1
  let lastf = 0
  let picked = -1
  let tries = 0
  while picked < 0
    let bit = code - 2*floor(code/2)
    alterparam bit0 = $&bit
    let bit = floor(code/2) - 2*floor(code/4)
    alterparam bit1 = $&bit
    let bit = floor(code/4) - 2*floor(code/8)
    alterparam bit2 = $&bit
    let bit = floor(code/8)
    alterparam bit3 = $&bit
    alterparam vctrl_set = 0.9
    reset
    set picktemp = "$&tpick"
    option temp=$picktemp
    optran 0 0 0 100n 10u 0
    tran 5p 12n 0 5p
    let vd = v(osc_p) - v(osc_n)
    let tten = -1
    meas tran tten trig vd val=0 rise=1 td=8n targ vd val=0 rise=11 td=8n
    let fnow = 0
    if tten > 0
      let fnow = 10/tten/1e9
    else
      let failed = failed + 1
    end
    let tries = tries + 1
    if (lastcode >= 0) and ((lastf - 3.2)*(fnow - 3.2) <= 0)
      let picked = code
      if abs(lastf - 3.2) < abs(fnow - 3.2)
        let picked = lastcode
      end
    else
      let lastcode = code
      let lastf = fnow
      if fnow >= 3.2
        let code = code + 1
      else
        let code = code - 1
      end
      if (code > 15) or (code < 0) or (tries > 8)
        let picked = lastcode
        let failed = failed + 1
      end
    end
  end

  * the picked band at tcheck
  let code = picked
  let bit = code - 2*floor(code/2)
  alterparam bit0 = $&bit
  let bit = floor(code/2) - 2*floor(code/4)
  alterparam bit1 = $&bit
  let bit = floor(code/4) - 2*floor(code/8)
  alterparam bit2 = $&bit
  let bit = floor(code/8)
  alterparam bit3 = $&bit
  let point = 0
  while point < 5
    let setting = 0.5 + 0.2*point
    alterparam vctrl_set = $&setting
    reset
    set checktemp = "$&tcheck"
    option temp=$checktemp
    optran 0 0 0 100n 10u 0
    tran 5p 12n 0 5p
    let vd = v(osc_p) - v(osc_n)
    let tten = -1
    meas tran tten trig vd val=0 rise=1 td=8n targ vd val=0 rise=11 td=8n
    if tten > 0
      let curve[point] = 10/tten/1e9
    else
      let failed = failed + 1
    end
    let point = point + 1
  end

  * 3.2 GHz point, extrapolated from the end interval when the band does not reach it
  let segment = 0
  if curve[4] < 3.2
    let segment = 3
  end
  let point = 0
  while point < 4
    if (curve[point] - 3.2)*(curve[point+1] - 3.2) <= 0
      let segment = point
    end
    let point = point + 1
  end
  let slope = (curve[segment+1] - curve[segment])/0.2
  if slope > 0
    let lock = 0.5 + 0.2*segment + (3.2 - curve[segment])/slope
  else
    let lock = -1
  end
  let margin = 1000*(lock - 0.5)
  if 1.3 - lock < lock - 0.5
    let margin = 1000*(1.3 - lock)
  end
  if margin < drift_margin_mv
    let drift_margin_mv = margin
  end
  if direction = 0
    echo drift_cold_band = $&picked
    echo drift_cold_to_hot_v = $&lock
  else
    echo drift_hot_band = $&picked
    echo drift_hot_to_cold_v = $&lock
  end
  let direction = direction + 1
end
echo drift_failed_runs = $&failed
if failed = 0
  echo drift_margin_mv = $&drift_margin_mv
end
.endc

.end
