* outbuf: swing, duty cycle, delay and input load at 3.2 GHz
.option method=trap

vdd vdd 0 {vdd}
vss vss 0 0
iib ib 0 20u

* tank stand-in: 0.8 V common mode, 1 V differential peak, through about 100 ohm
vsp srcp 0 sin(0.8 0.5 3.2g 0 0 0)
vsn srcn 0 sin(0.8 0.5 3.2g 0 0 180)
xrp srcp rp vss sky130_fd_pr__res_high_po_5p73 L=0.5
xrn srcn rn vss sky130_fd_pr__res_high_po_5p73 L=0.5
vap rp osc_p 0
van rn osc_n 0

xbuf osc_p osc_n out_p out_n ib vdd vss outbuf

* forwarding driver input, 50 fF a side
xcp out_p 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xcn out_n 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

.control
set num_threads=1
let vnom = @vdd[dc]

tran 1p 5n
let vout = v(out_p)-v(out_n)
let vin = v(osc_p)-v(osc_n)
meas tran vmax max vout from=3.75n to=5n
meas tran vmin min vout from=3.75n to=5n
meas tran trise1 when vout=0 rise=1 from=3.4n
meas tran tfall1 when vout=0 fall=1 from=$&trise1
meas tran trise2 when vout=0 rise=2 from=3.4n
meas tran tin when vin=0 rise=1 from=3.4n
meas tran tout when vout=0 rise=1 from=$&tin
meas tran idd avg i(vdd) from=3.75n to=5n
if (trise2 < 0 or tfall1 < 0 or tout < 0)
  echo "error: output does not toggle"
end
let swing_mv = (vmax-vmin)/2*1e3
let duty_pct = (tfall1-trise1)/(trise2-trise1)*100
let delay_ps = (tout-tin)*1e12
let power_mw = -idd*vnom*1e3
print swing_mv duty_pct delay_ps power_mw

* input capacitance from the fundamental at osc_p over four periods
linearize
let w = 2*pi*3.2e9
let win = time ge 3.75e-9
let nwin = mean(win)
let vi = v(osc_p)
let ii = i(vap)
let vc = 2*mean(vi*cos(w*time)*win)/nwin
let vs = 2*mean(vi*sin(w*time)*win)/nwin
let ic = 2*mean(ii*cos(w*time)*win)/nwin
let is = 2*mean(ii*sin(w*time)*win)/nwin
let cin_ff = (ic*vs - is*vc)/(vc*vc + vs*vs)/w*1e15
print cin_ff

* delay against supply, +-50 mV
alter vdd dc = vnom+0.05
tran 1p 5n
let vout = v(out_p)-v(out_n)
let vin = v(osc_p)-v(osc_n)
meas tran tin_hi when vin=0 rise=1 from=3.4n
meas tran tout_hi when vout=0 rise=1 from=$&tin_hi
let dhi = tout_hi-tin_hi
set delay_hi = "$&dhi"
alter vdd dc = vnom-0.05
tran 1p 5n
let vout = v(out_p)-v(out_n)
let vin = v(osc_p)-v(osc_n)
meas tran tin_lo when vin=0 rise=1 from=3.4n
meas tran tout_lo when vout=0 rise=1 from=$&tin_lo
let dlo = tout_lo-tin_lo
let ddelay_dvdd_ps_per_v = ( $delay_hi - dlo ) / 0.1 * 1e12
print ddelay_dvdd_ps_per_v
.endc
.end
