div2_slope testbench: held I sample against sample phase, with the divider driving the sampler

.param fin=3.2e9
.param first=100n
.param period=10.01n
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

* reference through a kit inverter; 16 I periods plus 10 ps, so each sample lands 10 ps later on I
vdrv drv 0 {vdd}
vrefin refin 0 pulse({vdd} 0 {first} 50p 50p {period / 2 - 50p} {period})
xrefdrv refin vss vss drv drv ref sky130_fd_sc_hd__inv_2

* next stages as in the sampler bench; div16 is left off, since its sync flop stalls the 2 ps step
xs ref i_p i_n q_p q_n si_p si_n sq_p sq_n drv vss sampler
xrefbuf ref vss vss drv drv ref_buf sky130_fd_sc_hd__buf_4
xcmpdly ref_buf vss vss drv drv cmp_clk sky130_fd_sc_hd__dlygate4sd3_1
xcmpq cmp_clk sq_n sq_p com_q drv vss comparator
xcmpi cmp_clk si_p si_n com_i drv vss comparator
xpump ref_buf i_p i_n q_p q_n si_p si_n drv drv vss drv vctrl ibp ibd drv vss pump
vctl vctrl 0 0.9
iibp ibp 0 20u
iibd ibd 0 20u

.control
set num_threads=1

* placing run: one reference edge, for the switch delay and where I falls
alterparam first = 6n
reset
tran 1p 8n 0 5p
let vi = v(i_p) - v(i_n)
let half = v(drv)[0] / 2
meas tran tref when v(ref)=$&half rise=1
meas tran ttrk when v(xs.track)=$&half fall=1 from=$&tref
meas tran tfall when vi=0 fall=1 from=6.6n
let swdly = (ttrk - tref) * 1e12
echo "switch_delay_ps = $&swdly"
set halfv = "$&half"

* sweep: eleven samples from the input crossing to 100 ps after it, since the held zero lags
* the input's by the sampler's tracking delay (60 to 80 ps)
* The edge is placed from the source's own start, so the inverter and switch delays are both taken out.
let t0 = tfall + 625p - (ttrk - 6n)
let tend = t0 + 10 * 10.01n + 1.2n
set first_v = "$&t0"
set stop_v = "$&tend"
alterparam first = $first_v
reset
tran 1p $stop_v 0 5p
let vi = v(i_p) - v(i_n)
let held = v(si_p) - v(si_n)
let vcm = (v(i_p) + v(i_n) + v(q_p) + v(q_n)) / 4
let npt = 11
let ph = vector(npt)
let hv = vector(npt)
let k = 1
while k le npt
  let idx = k - 1
  meas tran tr when v(ref)=$halfv rise=$&k
  let ta = tr + 0.9n
  meas tran hk find held at=$&ta
  let ph[idx] = idx * 10
  let hv[idx] = hk * 1000
  let hvk = hv[idx]
  echo "held_mv_$&k = $&hvk"
  let k = k + 1
end

* straight line over the samples within 35 ps of the held zero
let zero = 999
let k = 0
while k lt npt - 1
  if (hv[k] ge 0) and (hv[k+1] lt 0)
    let zero = ph[k] - hv[k] * (ph[k+1] - ph[k]) / (hv[k+1] - hv[k])
  end
  let k = k + 1
end
let slope = 0
if zero lt 999
  let sx = 0
  let sy = 0
  let sxx = 0
  let sxy = 0
  let m = 0
  let k = 0
  while k lt npt
    if abs(ph[k] - zero) le 35
      let sx = sx + ph[k]
      let sy = sy + hv[k]
      let sxx = sxx + ph[k] * ph[k]
      let sxy = sxy + ph[k] * hv[k]
      let m = m + 1
    end
    let k = k + 1
  end
  if m ge 3
    let slope = (m * sxy - sx * sy) / (m * sxx - sx * sx)
  end
end
meas tran imax max vi from=$first_v to=$stop_v
meas tran imin min vi from=$first_v to=$stop_v
meas tran cmav avg vcm from=$first_v to=$stop_v
let ad = (imax - imin) / 2 * 1000
let cmmv = cmav * 1000
echo "zero_phase_ps = $&zero"
echo "held_slope_mv_ps = $&slope"
echo "peak_over_sweep_mv = $&ad"
echo "cm_mv = $&cmmv"
.endc
.end
