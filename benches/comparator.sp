* comparator: decision time, sign, kick-back and power of the StrongARM comparator at 100 MHz

* supplies (the cell alone on vdd, bench drivers on vdrv)
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vss vss 0 0

* clock: 100 MHz through a kit inverter, rising at 5 ns + k * 10 ns
vclkin clkin 0 pulse({vdd} 0 5n 50p 50p 4.95n 10n)
xclk clkin vss vss vdrv vdrv clk sky130_fd_sc_hd__inv_2

* inputs: one (common mode, difference) pair a cycle, changed 3 ns after each decision
* cycle 0 primes the latch at -10 mV, then 1 mV and 10 mV of both signs at 0.75 V,
* and 1 mV of both signs at 0.6 V and 0.9 V
.param c0=0.75 c1=0.75 c2=0.75 c3=0.75 c4=0.75 c5=0.6 c6=0.6 c7=0.9 c8=0.9
.param d0=-10m d1=1m d2=-1m d3=10m d4=-10m d5=1m d6=-1m d7=1m d8=-1m
vsp srcp 0 pwl(0 {c0+d0/2} 8n {c0+d0/2} 8.1n {c1+d1/2} 18n {c1+d1/2} 18.1n {c2+d2/2}
+ 28n {c2+d2/2} 28.1n {c3+d3/2} 38n {c3+d3/2} 38.1n {c4+d4/2} 48n {c4+d4/2} 48.1n {c5+d5/2}
+ 58n {c5+d5/2} 58.1n {c6+d6/2} 68n {c6+d6/2} 68.1n {c7+d7/2} 78n {c7+d7/2} 78.1n {c8+d8/2})
vsn srcn 0 pwl(0 {c0-d0/2} 8n {c0-d0/2} 8.1n {c1-d1/2} 18n {c1-d1/2} 18.1n {c2-d2/2}
+ 28n {c2-d2/2} 28.1n {c3-d3/2} 38n {c3-d3/2} 38.1n {c4-d4/2} 48n {c4-d4/2} 48.1n {c5-d5/2}
+ 58n {c5-d5/2} 58.1n {c6-d6/2} 68n {c6-d6/2} 68.1n {c7-d7/2} 78n {c7-d7/2} 78.1n {c8-d8/2})

* source resistance and the sampler's hold capacitors (est. 200 fF)
xrp srcp inp vss sky130_fd_pr__res_high_po_0p35 l=4.5 mult=1 m=1
xrn srcn inn vss sky130_fd_pr__res_high_po_0p35 l=4.5 mult=1 m=1
xchp inp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
xchn inn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1

* device under test, loaded by the region counter's input and routing (est. 10 fF)
xdut clk inp inn out vdd vss comparator
xcl out vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1

.option method=trap
.tran 5p 95n

.control
set num_threads=1
run

let vsupply = -1
meas tran vsupply FIND v(vdd) AT=1n
let vmid = vsupply / 2

* decision time and sign, cycles 1 to 8 (odd cycles: out rises, even: out falls)
let tdec1 = 0
let tdec10 = 0
let okay = 1
let k = 1
while k <= 8
  let tedge = 5e-9 + 10e-9 * k
  let twin = tedge - 1e-9
  let tchk = tedge + 4e-9
  let dk = -1
  if k % 2 = 1
    meas tran dk TRIG v(clk) VAL=vmid RISE=1 TD=$&twin TARG v(out) VAL=vmid RISE=1 TD=$&twin
  else
    meas tran dk TRIG v(clk) VAL=vmid RISE=1 TD=$&twin TARG v(out) VAL=vmid FALL=1 TD=$&twin
  end
  let vo = -1
  meas tran vo FIND v(out) AT=$&tchk
  if dk <= 0 | dk > 4e-9
    let okay = 0
  end
  if k % 2 = 1 & vo < 0.9 * vsupply
    let okay = 0
  end
  if k % 2 = 0 & vo > 0.1 * vsupply
    let okay = 0
  end
  if k = 3 | k = 4
    if dk > tdec10
      let tdec10 = dk
    end
  else
    if dk > tdec1
      let tdec1 = dk
    end
  end
  let k = k + 1
end

* kick-back: largest excursion of each input within 2 ns of each clock edge
let vdiff = v(inp) - v(inn)
let kick = 0
let kickdiff = 0
let k = 1
while k <= 8
  let tedge = 5e-9 + 10e-9 * k
  let tpre = tedge - 0.1e-9
  let tend = tedge + 2e-9
  let vp0 = -1
  let vn0 = -1
  let vpmax = -1
  let vpmin = -1
  let vnmax = -1
  let vnmin = -1
  let vdmax = -1
  let vdmin = -1
  meas tran vp0 FIND v(inp) AT=$&tpre
  meas tran vn0 FIND v(inn) AT=$&tpre
  meas tran vpmax MAX v(inp) FROM=$&tpre TO=$&tend
  meas tran vpmin MIN v(inp) FROM=$&tpre TO=$&tend
  meas tran vnmax MAX v(inn) FROM=$&tpre TO=$&tend
  meas tran vnmin MIN v(inn) FROM=$&tpre TO=$&tend
  meas tran vdmax MAX vdiff FROM=$&tpre TO=$&tend
  meas tran vdmin MIN vdiff FROM=$&tpre TO=$&tend
  if vpmin < 0 | vnmin < 0
    let okay = 0
  end
  let kick = max(kick, max(max(vpmax - vp0, vp0 - vpmin), max(vnmax - vn0, vn0 - vnmin)))
  let kickdiff = max(kickdiff, max(vdmax - (vp0 - vn0), (vp0 - vn0) - vdmin))
  let k = k + 1
end

* supply power of the cell over cycles 1 to 8
let iavg = 0
meas tran iavg AVG i(vdd) FROM=14n TO=94n
let power_uw = -1e6 * iavg * vsupply

let tdec_1mv_ps = 1e12 * tdec1
let tdec_10mv_ps = 1e12 * tdec10
let correct = okay
let kickback_mv = 1e3 * kick
let kickback_diff_mv = 1e3 * kickdiff
echo "tdec_1mv_ps = $&tdec_1mv_ps"
echo "tdec_10mv_ps = $&tdec_10mv_ps"
echo "correct = $&correct"
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "power_uw = $&power_uw"
.endc

.end
