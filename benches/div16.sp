div16 testbench: divide-by-16 of the I clock, reset released on a ref edge

.param fin=1.64e9
.param tref=9.7561e-9
* div_rst falls midway between ref edges, so the edge at 21.6 ns releases the divider
.param trel=16.9e-9
.option method=trap

vdd vdd 0 {vdd}
vss vss 0 0

* divider I output stand-in, 0.5 V differential peak at 0.75 V
vip sp 0 sin(0.75 0.25 {fin} 0 0 0)
vin sn 0 sin(0.75 -0.25 {fin} 0 0 0)
xrip sp i_p vss sky130_fd_pr__res_high_po_5p73 L=1 mult=2 m=2
xrin sn i_n vss sky130_fd_pr__res_high_po_5p73 L=1 mult=2 m=2

* ref at 102.5 MHz and div_rst, both from kit inverters
vrefb refb 0 pulse({vdd} 0 2n 50p 50p {tref/2-50p} {tref})
xiref refb vss vss vdd vdd ref sky130_fd_sc_hd__inv_2
vrstb rstb 0 pwl(0 0 {trel} 0 {trel+50p} {vdd})
xirst rstb vss vss vdd vdd div_rst sky130_fd_sc_hd__inv_2

xdut i_p i_n ref div_rst fb vdd vss div16

* PFD flip-flop input
xload fb vss vss vdd vdd fbload sky130_fd_sc_hd__inv_1

.control
set num_threads=1
let fmax = 0
let fk = 2.0e9
let tstep = 1 / (1.64e9 * 60)
tran $&tstep 75n 0 $&tstep
let supply = v(vdd)[0]
let half = supply / 2

* fb rising edges after release, ref rising edges
let tf1 = -1
let tf2 = -1
let tf4 = -1
let tf5 = -1
let pav = 0
meas tran tf1 when v(fb)=$&half rise=1 from=17n
meas tran tf2 when v(fb)=$&half rise=2 from=17n
meas tran tf4 when v(fb)=$&half rise=4 from=17n
meas tran tf5 when v(fb)=$&half rise=5 from=17n
meas tran pav avg i(vdd) from=$&tf2 to=$&tf4
let fbhold = 9
meas tran fbhold max v(fb) from=4n to=21n

let ffb = 0
let ratio = 0
let offset = -1
let first = -1
if (tf1 gt 17n) and (tf2 gt tf1) and (tf5 gt tf4) and (tf4 gt tf2)
  let ffb = 3 / (tf5 - tf2)
  let ratio = 1.64e9 / ffb
  let k = 1
  let tlast = -1
  let trel = -1
  while k lt 8
    let tr = -1
    meas tran tr when v(ref)=$&half rise=$&k
    if (tr gt 0) and (tr lt tf4)
      let tlast = tr
    end
    if (tr gt 16.95n) and (trel lt 0)
      let trel = tr
    end
    let k = k + 1
  end
  let offset = (tf4 - tlast) * 1e12
  let first = (tf1 - trel) * 1e12
end
let fmhz = ffb / 1e6
let pmw = -pav * supply * 1000
echo "fb_freq_mhz = $&fmhz"
echo "ratio = $&ratio"
echo "fb_offset_ps = $&offset"
echo "fb_first_ps = $&first"
echo "power_mw = $&pmw"
let holdmv = fbhold * 1000
echo "fb_reset_mv = $&holdmv"

* first-stage speed: raise the input frequency until stage 1 stops halving it
while fk lt 6.05e9
  alterparam fin = $&fk
  alterparam trel = 1e-9
  reset
  let tstepk = 1 / (fk * 50)
  tran $&tstepk 12n 0 $&tstepk
  let half = v(vdd)[0] / 2
  let last = length(time) - 1
  let window = time[1,last] gt 4n
  let high1 = v(xdut.s1) gt half
  let highin = v(sp) gt 0.75
  let up1 = (high1[1,last] - high1[0,last-1]) gt 0.5
  let upin = (highin[1,last] - highin[0,last-1]) gt 0.5
  let count1 = mean(up1 * window) * last
  let countin = mean(upin * window) * last
  let good = 0
  if (countin gt 10) and (abs(2 * count1 - countin) lt 2.5)
    let good = 1
  end
  if good eq 0
    break
  end
  let fmax = fk
  let fk = fk + 0.25e9
end
let fmaxg = fmax / 1e9
echo "fmax_ghz = $&fmaxg"
.endc
.end
