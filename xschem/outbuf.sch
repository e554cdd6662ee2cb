v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=osc_p}
C {ipin.sym} -400 40 0 0 {name=p2 lab=osc_n}
C {opin.sym} -400 80 0 0 {name=p3 lab=out_p}
C {opin.sym} -400 120 0 0 {name=p4 lab=out_n}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ib}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=vdd}
T {20 uA reference diode} 60 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=M2 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 270 30 0 1 {name=l13 lab=nt}
C {lab_pin.sym} 230 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 270 0 0 1 {name=l15 lab=vdd}
T {40 uA to the NMOS diode} 310 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 200 0 0 {name=M3 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 170 0 1 {name=l16 lab=nt}
C {lab_pin.sym} 270 230 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 230 200 0 0 {name=l18 lab=nt}
C {lab_pin.sym} 270 200 0 1 {name=l19 lab=vss}
T {tail mirror diode} 310 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l20 lab=osc_p}
C {lab_pin.sym} 600 30 0 1 {name=l21 lab=gp}
T {200 fF, 10x the pair gate} 660 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l22 lab=osc_n}
C {lab_pin.sym} 800 30 0 1 {name=l23 lab=gn}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 200 0 0 {name=R1 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 1 {name=l24 lab=vcm}
C {lab_pin.sym} 600 230 0 1 {name=l25 lab=gp}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=vss}
T {20k, corner near 40 MHz} 660 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 200 0 0 {name=R2 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 1 {name=l27 lab=vcm}
C {lab_pin.sym} 800 230 0 1 {name=l28 lab=gn}
C {lab_pin.sym} 780 200 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=R3 L=69.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1000 30 0 1 {name=l31 lab=vcm}
C {lab_pin.sym} 980 0 0 0 {name=l32 lab=vss}
T {70k/110k divider, gate CM 1.1 V for tail headroom} 1060 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 200 0 0 {name=R4 L=109.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 170 0 1 {name=l33 lab=vcm}
C {lab_pin.sym} 1000 230 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=C3 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 70 0 1 {name=l36 lab=vcm}
C {lab_pin.sym} 1200 130 0 1 {name=l37 lab=vss}
T {0.5 pF decoupling} 1260 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 0 0 0 {name=R5 L=7.53 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1500 30 0 1 {name=l39 lab=s1n}
C {lab_pin.sym} 1480 0 0 0 {name=l40 lab=vss}
T {500 ohm, 0.4 V swing at 0.8 mA} 1560 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1700 0 0 0 {name=R6 L=7.53 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1700 30 0 1 {name=l42 lab=s1p}
C {lab_pin.sym} 1680 0 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M4 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l44 lab=s1n}
C {lab_pin.sym} 1520 230 0 1 {name=l45 lab=t1}
C {lab_pin.sym} 1480 200 0 0 {name=l46 lab=gp}
C {lab_pin.sym} 1520 200 0 1 {name=l47 lab=vss}
T {small pair for low tank load} 1560 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=M5 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l48 lab=s1p}
C {lab_pin.sym} 1720 230 0 1 {name=l49 lab=t1}
C {lab_pin.sym} 1680 200 0 0 {name=l50 lab=gn}
C {lab_pin.sym} 1720 200 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M6 L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l52 lab=t1}
C {lab_pin.sym} 1620 430 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=l54 lab=nt}
C {lab_pin.sym} 1620 400 0 1 {name=l55 lab=vss}
T {0.8 mA tail, 20x} 1660 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 0 0 0 {name=R7 L=3.12 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 2100 30 0 1 {name=l57 lab=out_n}
C {lab_pin.sym} 2080 0 0 0 {name=l58 lab=vss}
T {250 ohm, 20 ps into 80 fF} 2160 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2300 0 0 0 {name=R8 L=3.12 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -30 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2300 30 0 1 {name=l60 lab=out_p}
C {lab_pin.sym} 2280 0 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=M7 L=0.15 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l62 lab=out_n}
C {lab_pin.sym} 2120 230 0 1 {name=l63 lab=t2}
C {lab_pin.sym} 2080 200 0 0 {name=l64 lab=s1p}
C {lab_pin.sym} 2120 200 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=M8 L=0.15 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l66 lab=out_p}
C {lab_pin.sym} 2320 230 0 1 {name=l67 lab=t2}
C {lab_pin.sym} 2280 200 0 0 {name=l68 lab=s1n}
C {lab_pin.sym} 2320 200 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=M9 L=0.5 W=150 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l70 lab=t2}
C {lab_pin.sym} 2220 430 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2180 400 0 0 {name=l72 lab=nt}
C {lab_pin.sym} 2220 400 0 1 {name=l73 lab=vss}
T {2 mA tail, 50x} 2260 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 0 0 0 {name=C4 model=cap_mim_m3_1 W=2.09 L=2.09 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 1 {name=l74 lab=out_p}
C {lab_pin.sym} 2500 30 0 1 {name=l75 lab=vss}
T {wire load, est. 10 fF} 2560 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 0 0 0 {name=C5 model=cap_mim_m3_1 W=2.09 L=2.09 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 1 {name=l76 lab=out_n}
C {lab_pin.sym} 2700 30 0 1 {name=l77 lab=vss}
T {wire load, est. 10 fF} 2760 -40 0 0 0.15 0.15 {}
