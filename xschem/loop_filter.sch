v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 40 0 0 {name=p2 lab=preset}
C {ipin.sym} -400 80 0 0 {name=p3 lab=psel0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=psel1}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=R1 L=20.06 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l7 lab=vctrl}
C {lab_pin.sym} 0 30 0 1 {name=l8 lab=c1}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=vss}
T {R = 4.9k, 1.41 wide like the bias Rs so gm R tracks; 0.89 of 5.5k to centre the bandwidth over corners} 60 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=30.2 L=30.2 MF=22 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l10 lab=c1}
C {lab_pin.sym} 200 30 0 1 {name=l11 lab=vss}
T {C1 = 40.5 pF (22 x 1.84 pF)} 260 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=37.38 L=37.38 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l12 lab=vctrl}
C {lab_pin.sym} 400 30 0 1 {name=l13 lab=vss}
T {C2 = 2.82 pF, 2.9 pF with wire load and switches} 460 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C3 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l14 lab=vctrl}
C {lab_pin.sym} 600 30 0 1 {name=l15 lab=vss}
T {wire load, est. 50 fF} 660 -40 0 0 0.15 0.15 {}
T {C1/C2 = 14, zero at 800 kHz} -20 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 0 0 0 {name=R10 L=11.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 900 30 0 1 {name=l17 lab=l15}
C {lab_pin.sym} 880 0 0 0 {name=l18 lab=vss}
T {6k unit, 50 uA ladder} 960 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 100 0 0 {name=R11 L=11.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 70 0 1 {name=l19 lab=l15}
C {lab_pin.sym} 900 130 0 1 {name=l20 lab=tap12}
C {lab_pin.sym} 880 100 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 200 0 0 {name=R12 L=11.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 170 0 1 {name=l22 lab=tap12}
C {lab_pin.sym} 900 230 0 1 {name=l23 lab=tap09}
C {lab_pin.sym} 880 200 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 300 0 0 {name=R13 L=11.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 270 0 1 {name=l25 lab=tap09}
C {lab_pin.sym} 900 330 0 1 {name=l26 lab=tap06}
C {lab_pin.sym} 880 300 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 400 0 0 {name=R14 L=11.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 370 0 1 {name=l28 lab=tap06}
C {lab_pin.sym} 900 430 0 1 {name=l29 lab=l03}
C {lab_pin.sym} 880 400 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 500 0 0 {name=R15 L=11.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 470 0 1 {name=l31 lab=l03}
C {lab_pin.sym} 900 530 0 1 {name=l32 lab=lfoot}
C {lab_pin.sym} 880 500 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 700 0 0 {name=M1 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 670 0 1 {name=l34 lab=lfoot}
C {lab_pin.sym} 900 730 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 860 700 0 0 {name=l36 lab=preset}
C {lab_pin.sym} 900 700 0 1 {name=l37 lab=vss}
T {ladder off with preset low, 40 ohm on} 940 660 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1300 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1260 0 0 0 {name=l38 lab=preset}
C {lab_pin.sym} 1340 0 0 1 {name=l39 lab=presetn}
C {sky130_stdcells/inv_1.sym} 1300 100 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1260 100 0 0 {name=l40 lab=psel0}
C {lab_pin.sym} 1340 100 0 1 {name=l41 lab=psel0n}
C {sky130_stdcells/inv_1.sym} 1300 200 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1260 200 0 0 {name=l42 lab=psel1}
C {lab_pin.sym} 1340 200 0 1 {name=l43 lab=psel1n}
C {sky130_stdcells/nor3_1.sym} 1300 350 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1240 310 0 0 {name=l44 lab=presetn}
C {lab_pin.sym} 1240 350 0 0 {name=l45 lab=psel1}
C {lab_pin.sym} 1240 390 0 0 {name=l46 lab=psel0}
C {lab_pin.sym} 1360 350 0 1 {name=l47 lab=sel06}
C {sky130_stdcells/nor3_1.sym} 1300 500 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1240 460 0 0 {name=l48 lab=presetn}
C {lab_pin.sym} 1240 500 0 0 {name=l49 lab=psel1}
C {lab_pin.sym} 1240 540 0 0 {name=l50 lab=psel0n}
C {lab_pin.sym} 1360 500 0 1 {name=l51 lab=sel09}
C {sky130_stdcells/nor2_1.sym} 1300 650 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1240 630 0 0 {name=l52 lab=presetn}
C {lab_pin.sym} 1240 670 0 0 {name=l53 lab=psel1n}
C {lab_pin.sym} 1360 650 0 1 {name=l54 lab=sel12}
T {psel 11 also gives 1.2 V} 1260 700 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1500 350 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 350 0 0 {name=l55 lab=sel06}
C {lab_pin.sym} 1540 350 0 1 {name=l56 lab=sel06n}
C {sky130_stdcells/inv_1.sym} 1500 500 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 500 0 0 {name=l57 lab=sel09}
C {lab_pin.sym} 1540 500 0 1 {name=l58 lab=sel09n}
C {sky130_stdcells/inv_1.sym} 1500 650 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 650 0 0 {name=l59 lab=sel12}
C {lab_pin.sym} 1540 650 0 1 {name=l60 lab=sel12n}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l61 lab=tap06}
C {lab_pin.sym} 1820 30 0 1 {name=l62 lab=vctrl}
C {lab_pin.sym} 1780 0 0 0 {name=l63 lab=sel06}
C {lab_pin.sym} 1820 0 0 1 {name=l64 lab=vss}
T {TG, PMOS wide for the 1.2 V tap, under 1k} 1860 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 150 0 0 {name=M3 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 120 0 1 {name=l65 lab=vctrl}
C {lab_pin.sym} 1820 180 0 1 {name=l66 lab=tap06}
C {lab_pin.sym} 1780 150 0 0 {name=l67 lab=sel06n}
C {lab_pin.sym} 1820 150 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l69 lab=tap09}
C {lab_pin.sym} 2120 30 0 1 {name=l70 lab=vctrl}
C {lab_pin.sym} 2080 0 0 0 {name=l71 lab=sel09}
C {lab_pin.sym} 2120 0 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 150 0 0 {name=M5 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 120 0 1 {name=l73 lab=vctrl}
C {lab_pin.sym} 2120 180 0 1 {name=l74 lab=tap09}
C {lab_pin.sym} 2080 150 0 0 {name=l75 lab=sel09n}
C {lab_pin.sym} 2120 150 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l77 lab=tap12}
C {lab_pin.sym} 2420 30 0 1 {name=l78 lab=vctrl}
C {lab_pin.sym} 2380 0 0 0 {name=l79 lab=sel12}
C {lab_pin.sym} 2420 0 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 150 0 0 {name=M7 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 120 0 1 {name=l81 lab=vctrl}
C {lab_pin.sym} 2420 180 0 1 {name=l82 lab=tap12}
C {lab_pin.sym} 2380 150 0 0 {name=l83 lab=sel12n}
C {lab_pin.sym} 2420 150 0 1 {name=l84 lab=vdd}
