* pfd: dead zone, whole-pulse gate, sign and power of the helper PFD at 100 MHz

* supplies (the cell alone on vdd, bench drivers on vdrv)
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vss vss 0 0

* fb offset (positive: fb late, ref leads), en and fll_on levels
.param toff=3n en_in=0 on_in=1

* ref and fb at 100 MHz through kit inverters, ref rising at 10 ns + k * 10 ns
vrefin refin 0 pulse({vdd} 0 {10n - 25p} 50p 50p 4.95n 10n)
vfbin fbin 0 pulse({vdd} 0 {10n - 25p + toff} 50p 50p 4.95n 10n)
xref refin vss vss vdrv vdrv ref sky130_fd_sc_hd__inv_2
xfb fbin vss vss vdrv vdrv fb sky130_fd_sc_hd__inv_2

* static controls through kit inverters
venin enin 0 {vdd * (1 - en_in)}
vonin onin 0 {vdd * (1 - on_in)}
xen enin vss vss vdrv vdrv en sky130_fd_sc_hd__inv_2
xon onin vss vss vdrv vdrv fll_on sky130_fd_sc_hd__inv_2

* device under test, loaded by the pump switches and the controller input (est. 10 fF each)
xdut ref fb en fll_on up dn passed vdd vss pfd
xcup up vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1
xcdn dn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1
xcps passed vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1

.option method=trap
.tran 5p 42n

.control
set num_threads=1
run
let vsupply = -1
meas tran vsupply find v(vdd) at=1n
print vsupply
let wup = 0
meas tran wup integ v(up) from=28n to=40n
print wup/vsupply
meas tran wpass integ v(passed) from=28n to=40n
print wpass/vsupply
meas tran tu1 when v(xdut.upnet)=0.9 rise=1 td=28n
meas tran tu2 when v(xdut.u_del)=0.9 rise=1 td=28n
meas tran tu3 when v(xdut.upnet)=0.9 fall=1 td=28n
meas tran tu4 when v(xdut.u_del)=0.9 fall=1 td=28n
meas tran tu5 when v(up)=0.9 rise=1 td=28n
meas tran tu6 when v(up)=0.9 fall=1 td=28n
.endc
.end
