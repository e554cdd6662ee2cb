v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 40 0 0 {name=p2 lab=i_p}
C {ipin.sym} -400 80 0 0 {name=p3 lab=i_n}
C {ipin.sym} -400 120 0 0 {name=p4 lab=q_p}
C {ipin.sym} -400 160 0 0 {name=p5 lab=q_n}
C {opin.sym} -400 200 0 0 {name=p6 lab=si_p}
C {opin.sym} -400 240 0 0 {name=p7 lab=si_n}
C {opin.sym} -400 280 0 0 {name=p8 lab=sq_p}
C {opin.sym} -400 320 0 0 {name=p9 lab=sq_n}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MCP L=0.15 W=6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l12 lab=track}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=ref}
C {lab_pin.sym} 20 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l15 lab=vdd}
T {one stage from ref, NMOS sized for the hold edge (under 60 ps at slow)} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MCN L=0.15 W=10 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l16 lab=track}
C {lab_pin.sym} 240 0 0 0 {name=l17 lab=ref}
C {lab_pin.sym} 280 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MDP L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l20 lab=dummy}
C {lab_pin.sym} 500 0 0 0 {name=l21 lab=track}
C {lab_pin.sym} 540 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l23 lab=vdd}
T {dummy clock follows the switch gate} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MDN L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l24 lab=dummy}
C {lab_pin.sym} 760 0 0 0 {name=l25 lab=track}
C {lab_pin.sym} 800 30 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MSI_P L=0.15 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l32 lab=i_p}
C {lab_pin.sym} -20 200 0 0 {name=l33 lab=track}
C {lab_pin.sym} 20 230 0 1 {name=l34 lab=si_p}
C {lab_pin.sym} 20 200 0 1 {name=l35 lab=vss}
T {LVT for overdrive at 0.75 V, W for tracking at 1.6 GHz} -60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 200 0 0 {name=MHI_P L=0.15 W=2.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l36 lab=si_p}
C {lab_pin.sym} 240 200 0 0 {name=l37 lab=dummy}
C {lab_pin.sym} 280 230 0 1 {name=l38 lab=si_p}
C {lab_pin.sym} 280 200 0 1 {name=l39 lab=vss}
T {half-size dummy, hold side} 200 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 200 0 0 {name=MII_P L=0.15 W=2.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l40 lab=i_p}
C {lab_pin.sym} 500 200 0 0 {name=l41 lab=dummy}
C {lab_pin.sym} 540 230 0 1 {name=l42 lab=i_p}
C {lab_pin.sym} 540 200 0 1 {name=l43 lab=vss}
T {half-size dummy, input side} 460 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 200 0 0 {name=CHI_P model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 170 0 0 {name=l44 lab=si_p}
C {lab_pin.sym} 780 230 0 0 {name=l45 lab=vss}
T {42 fF hold, with 30 fF load kT/C is 0.34 mV diff} 720 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 200 0 0 {name=MSI_N L=0.15 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l46 lab=i_n}
C {lab_pin.sym} 1020 200 0 0 {name=l47 lab=track}
C {lab_pin.sym} 1060 230 0 1 {name=l48 lab=si_n}
C {lab_pin.sym} 1060 200 0 1 {name=l49 lab=vss}
T {LVT for overdrive at 0.75 V, W for tracking at 1.6 GHz} 980 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 200 0 0 {name=MHI_N L=0.15 W=2.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l50 lab=si_n}
C {lab_pin.sym} 1280 200 0 0 {name=l51 lab=dummy}
C {lab_pin.sym} 1320 230 0 1 {name=l52 lab=si_n}
C {lab_pin.sym} 1320 200 0 1 {name=l53 lab=vss}
T {half-size dummy, hold side} 1240 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 200 0 0 {name=MII_N L=0.15 W=2.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l54 lab=i_n}
C {lab_pin.sym} 1540 200 0 0 {name=l55 lab=dummy}
C {lab_pin.sym} 1580 230 0 1 {name=l56 lab=i_n}
C {lab_pin.sym} 1580 200 0 1 {name=l57 lab=vss}
T {half-size dummy, input side} 1500 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 200 0 0 {name=CHI_N model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l58 lab=si_n}
C {lab_pin.sym} 1820 230 0 0 {name=l59 lab=vss}
T {42 fF hold, with 30 fF load kT/C is 0.34 mV diff} 1760 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MSQ_P L=0.15 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l60 lab=q_p}
C {lab_pin.sym} -20 400 0 0 {name=l61 lab=track}
C {lab_pin.sym} 20 430 0 1 {name=l62 lab=sq_p}
C {lab_pin.sym} 20 400 0 1 {name=l63 lab=vss}
T {LVT for overdrive at 0.75 V, W for tracking at 1.6 GHz} -60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 400 0 0 {name=MHQ_P L=0.15 W=2.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l64 lab=sq_p}
C {lab_pin.sym} 240 400 0 0 {name=l65 lab=dummy}
C {lab_pin.sym} 280 430 0 1 {name=l66 lab=sq_p}
C {lab_pin.sym} 280 400 0 1 {name=l67 lab=vss}
T {half-size dummy, hold side} 200 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 400 0 0 {name=MIQ_P L=0.15 W=2.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l68 lab=q_p}
C {lab_pin.sym} 500 400 0 0 {name=l69 lab=dummy}
C {lab_pin.sym} 540 430 0 1 {name=l70 lab=q_p}
C {lab_pin.sym} 540 400 0 1 {name=l71 lab=vss}
T {half-size dummy, input side} 460 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 400 0 0 {name=CHQ_P model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 370 0 0 {name=l72 lab=sq_p}
C {lab_pin.sym} 780 430 0 0 {name=l73 lab=vss}
T {42 fF hold, with 30 fF load kT/C is 0.34 mV diff} 720 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 400 0 0 {name=MSQ_N L=0.15 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l74 lab=q_n}
C {lab_pin.sym} 1020 400 0 0 {name=l75 lab=track}
C {lab_pin.sym} 1060 430 0 1 {name=l76 lab=sq_n}
C {lab_pin.sym} 1060 400 0 1 {name=l77 lab=vss}
T {LVT for overdrive at 0.75 V, W for tracking at 1.6 GHz} 980 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 400 0 0 {name=MHQ_N L=0.15 W=2.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l78 lab=sq_n}
C {lab_pin.sym} 1280 400 0 0 {name=l79 lab=dummy}
C {lab_pin.sym} 1320 430 0 1 {name=l80 lab=sq_n}
C {lab_pin.sym} 1320 400 0 1 {name=l81 lab=vss}
T {half-size dummy, hold side} 1240 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 400 0 0 {name=MIQ_N L=0.15 W=2.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l82 lab=q_n}
C {lab_pin.sym} 1540 400 0 0 {name=l83 lab=dummy}
C {lab_pin.sym} 1580 430 0 1 {name=l84 lab=q_n}
C {lab_pin.sym} 1580 400 0 1 {name=l85 lab=vss}
T {half-size dummy, input side} 1500 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 400 0 0 {name=CHQ_N model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l86 lab=sq_n}
C {lab_pin.sym} 1820 430 0 0 {name=l87 lab=vss}
T {42 fF hold, with 30 fF load kT/C is 0.34 mV diff} 1760 450 0 0 0.2 0.2 {}
