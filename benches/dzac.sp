* dzac: set, hand-over count, restart by passed, disable and power of the dead-zone controller

* supplies (the cell alone on vdd, bench drivers on vdrv)
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vss vss 0 0

* every input goes through a kit inverter, so each source below is the complement of its pin

* clock: rising at 5 ns + k * 10 ns, that is 5 ns after each reference edge at k * 10 ns
vclk clk_b 0 pulse({vdd} 0 5n 50p 50p 4.95n 10n)
xclk clk_b vss vss vdrv vdrv clk sky130_fd_sc_hd__inv_2

* com_q: two cycles from 31 ns, one from 111 ns, and 681 to 721 ns for the disable case
vcom com_q_b 0 pwl(0 {vdd} 31n {vdd} 31.05n 0 51n 0 51.05n {vdd}
+ 111n {vdd} 111.05n 0 121n 0 121.05n {vdd} 681n {vdd} 681.05n 0 721n 0 721.05n {vdd})
xcom com_q_b vss vss vdrv vdrv com_q sky130_fd_sc_hd__inv_2

* passed: 0.3 ns pulses mid-count (140 ns), from idle (201 ns), 0.45, 0.3 and 0.15 ns before
* the edges at 275, 345 and 415 ns, a 4 ns pulse across the edge at 555 ns, and one while disabled
.param pw=0.3n
vpas passed_b 0 pwl(0 {vdd}
+ 140n {vdd} 140.05n 0 {140.05n+pw} 0 {140.1n+pw} {vdd}
+ 201n {vdd} 201.05n 0 {201.05n+pw} 0 {201.1n+pw} {vdd}
+ 274.55n {vdd} 274.6n 0 {274.6n+pw} 0 {274.65n+pw} {vdd}
+ 344.7n {vdd} 344.75n 0 {344.75n+pw} 0 {344.8n+pw} {vdd}
+ 414.85n {vdd} 414.9n 0 {414.9n+pw} 0 {414.95n+pw} {vdd}
+ 552n {vdd} 552.05n 0 556n 0 556.05n {vdd}
+ 701n {vdd} 701.05n 0 {701.05n+pw} 0 {701.1n+pw} {vdd})
xpas passed_b vss vss vdrv vdrv passed sky130_fd_sc_hd__inv_2

* dzac_en: low until 12 ns and from 695 to 725 ns
vena dzac_en_b 0 pwl(0 {vdd} 12n {vdd} 12.05n 0 695n 0 695.05n {vdd} 725n {vdd} 725.05n 0)
xena dzac_en_b vss vss vdrv vdrv dzac_en sky130_fd_sc_hd__inv_2

* N0 = 4
xn0 vdrv vss vss vdrv vdrv n0_0 sky130_fd_sc_hd__inv_2
xn1 vdrv vss vss vdrv vdrv n0_1 sky130_fd_sc_hd__inv_2
xn2 vss vss vss vdrv vdrv n0_2 sky130_fd_sc_hd__inv_2

* device under test, loaded by the PFD (est. 7 fF: two select pins and the release switches' inverter)
xdut clk com_q passed n0_0 n0_1 n0_2 dzac_en en vdd vss dzac
xcl en vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 mf=1 m=1

.option method=trap
.tran 100p 750n

.control
set num_threads=1
run

let vsupply = -1
meas tran vsupply FIND v(vdd) AT=1n
let vmid = vsupply / 2
let vlow = 0.1 * vsupply

* set by com_q
let tcom = -1
let tset = -1
meas tran tcom WHEN v(com_q)=vmid RISE=1 TD=25n
meas tran tset WHEN v(en)=vmid RISE=1 TD=25n
let en_set = 0
let en_set_ps = 1e12 * (tset - tcom)
if tcom > 0 & tset > 0 & tset - tcom < 1e-9 & tset - tcom > 0
  let en_set = 1
end

* hand-over: clock edges from the last edge with com_q = 1 (45 ns) to the fall of en
let tlast = -1
let tedge2 = -1
let tfall = -1
meas tran tlast WHEN v(clk)=vmid RISE=1 TD=40n
meas tran tedge2 WHEN v(clk)=vmid RISE=1 TD=50n
meas tran tfall WHEN v(en)=vmid FALL=1 TD=52n
let period = tedge2 - tlast
let clear_cycles = -1
let clear_delay_ps = 1e12 * (tfall - tlast - 4 * period)
if tlast > 0 & tfall > 0 & period > 0
  let clear_cycles = floor((tfall - tlast) / period + 0.02)
end
let dip = -1
meas tran dip MIN v(en) FROM=32n TO=84.9n
if dip < vmid
  let clear_cycles = -1
end

* restart by passed: the pulse at 140 ns moves the fall from 155 ns to 185 ns, the pulse from
* idle at 201 ns sets en at once and lets it fall at 245 ns, and the 4 ns pulse across the
* 555 ns edge is counted at 555 and 565 ns, so en falls at 605 ns. The fall may lag its clock
* edge by up to 2 ns (clock buffer, flip-flop and three gates).
let restart_ok = 1
let lo1 = -1
let tf1 = -1
let tr2 = -1
let tf2 = -1
let lo3 = -1
let tf3 = -1
meas tran lo1 MIN v(en) FROM=112n TO=184.9n
meas tran tf1 WHEN v(en)=vmid FALL=1 TD=112n
meas tran tr2 WHEN v(en)=vmid RISE=1 TD=195n
meas tran tf2 WHEN v(en)=vmid FALL=1 TD=202n
meas tran lo3 MIN v(en) FROM=554n TO=604.9n
meas tran tf3 WHEN v(en)=vmid FALL=1 TD=554n
if lo1 < vmid | tf1 < 185e-9 | tf1 > 187e-9
  let restart_ok = 0
end
if tr2 < 201e-9 | tr2 > 202e-9 | tf2 < 245e-9 | tf2 > 247e-9
  let restart_ok = 0
end
if lo3 < vmid | tf3 < 605e-9 | tf3 > 607e-9
  let restart_ok = 0
end

* pulses that end near an edge: en holds through four edges and may take one more
let edge_ok = 1
let k = 0
while k < 3
  let tedge = 275e-9 + 70e-9 * k
  let tstart = tedge - 0.45e-9 + 0.15e-9 * k
  let ta = tstart + 1e-9
  let tb = tedge + 40e-9 - 0.1e-9
  let tc = tedge + 50e-9 + 2e-9
  let lo = -1
  let tf = -1
  meas tran lo MIN v(en) FROM=$&ta TO=$&tb
  meas tran tf WHEN v(en)=vmid FALL=1 TD=$&ta
  if lo < vmid | tf < tb | tf > tc
    let edge_ok = 0
  end
  let k = k + 1
end

* disable: en drops with dzac_en while com_q = 1 and stays low after the enable returns
let disable_ok = 0
let hi = -1
let peak = -1
meas tran hi FIND v(en) AT=690n
meas tran peak MAX v(en) FROM=697n TO=750n
if hi > 0.9 * vsupply & peak > -1 & peak < vlow
  let disable_ok = 1
end

* supply power of the cell over the run
let iavg = 0
meas tran iavg AVG i(vdd) FROM=10n TO=750n
let power_uw = -1e6 * iavg * vsupply

echo "en_set = $&en_set"
echo "en_set_ps = $&en_set_ps"
echo "clear_cycles = $&clear_cycles"
echo "clear_delay_ps = $&clear_delay_ps"
echo "restart_ok = $&restart_ok"
echo "edge_ok = $&edge_ok"
echo "disable_ok = $&disable_ok"
echo "power_uw = $&power_uw"
.endc

.end
