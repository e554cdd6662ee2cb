v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=dn}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vctrl}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=ib}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
T {bias mirrors from the 20 uA at ib} 0 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=M1 L=1.0 W=24.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -370 0 1 {name=l7 lab=ib}
C {lab_pin.sym} 80 -400 0 0 {name=l8 lab=ib}
C {lab_pin.sym} 120 -430 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 120 -400 0 1 {name=l10 lab=vdd}
T {unit PMOS, L=1 for output resistance} 140 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M2 L=1.0 W=24.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -370 0 1 {name=l11 lab=nbias}
C {lab_pin.sym} 380 -400 0 0 {name=l12 lab=ib}
C {lab_pin.sym} 420 -430 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 420 -400 0 1 {name=l14 lab=vdd}
T {20 uA to the NMOS diode} 440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -400 0 0 {name=M3 L=1.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l15 lab=nbias}
C {lab_pin.sym} 680 -400 0 0 {name=l16 lab=nbias}
C {lab_pin.sym} 720 -370 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 720 -400 0 1 {name=l18 lab=vss}
T {unit NMOS, L=1 for output resistance} 740 -360 0 0 0.2 0.2 {}
T {current sources, 160 uA} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -50 0 0 {name=M4 L=1.0 W=24.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -20 0 1 {name=l19 lab=source_drain}
C {lab_pin.sym} 80 -50 0 0 {name=l20 lab=ib}
C {lab_pin.sym} 120 -80 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 120 -50 0 1 {name=l22 lab=vdd}
T {8 units, 160 uA, W for 0.2 V saturation at vctrl = 1.3 V} 140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=M5 L=1.0 W=4.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l23 lab=sink_drain}
C {lab_pin.sym} 380 -50 0 0 {name=l24 lab=nbias}
C {lab_pin.sym} 420 -20 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 420 -50 0 1 {name=l26 lab=vss}
T {8 units, 160 uA} 440 -10 0 0 0.2 0.2 {}
T {steering switches: the idle current goes to the dump node} 0 140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 100 300 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 300 0 0 {name=l27 lab=up}
C {lab_pin.sym} 140 300 0 1 {name=l28 lab=up_b}
T {complements for the switch pairs} 40 340 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 300 300 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 300 0 0 {name=l29 lab=dn}
C {lab_pin.sym} 340 300 0 1 {name=l30 lab=dn_b}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M6 L=0.15 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l31 lab=vctrl}
C {lab_pin.sym} 580 300 0 0 {name=l32 lab=up_b}
C {lab_pin.sym} 620 270 0 1 {name=l33 lab=source_drain}
C {lab_pin.sym} 620 300 0 1 {name=l34 lab=vdd}
T {on while up is high, W for 0.1 V drop at 160 uA} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M7 L=0.15 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l35 lab=dump}
C {lab_pin.sym} 880 300 0 0 {name=l36 lab=up}
C {lab_pin.sym} 920 270 0 1 {name=l37 lab=source_drain}
C {lab_pin.sym} 920 300 0 1 {name=l38 lab=vdd}
T {matched dump switch} 940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=M8 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 520 0 1 {name=l39 lab=vctrl}
C {lab_pin.sym} 580 550 0 0 {name=l40 lab=dn}
C {lab_pin.sym} 620 580 0 1 {name=l41 lab=sink_drain}
C {lab_pin.sym} 620 550 0 1 {name=l42 lab=vss}
T {on while dn is high} 640 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 550 0 0 {name=M9 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 520 0 1 {name=l43 lab=dump}
C {lab_pin.sym} 880 550 0 0 {name=l44 lab=dn_b}
C {lab_pin.sym} 920 580 0 1 {name=l45 lab=sink_drain}
C {lab_pin.sym} 920 550 0 1 {name=l46 lab=vss}
T {matched dump switch} 940 590 0 0 0.2 0.2 {}
T {dump buffer, unity-gain follower of vctrl} 1200 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 400 0 0 {name=M10 L=0.5 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l47 lab=follow_mirror}
C {lab_pin.sym} 1280 400 0 0 {name=l48 lab=vctrl}
C {lab_pin.sym} 1320 430 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 1320 400 0 1 {name=l50 lab=vss}
T {LVT pair keeps the tail out of triode at vctrl = 0.5 V} 1340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 400 0 0 {name=M11 L=0.5 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l51 lab=dump}
C {lab_pin.sym} 1580 400 0 0 {name=l52 lab=dump}
C {lab_pin.sym} 1620 430 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 1620 400 0 1 {name=l54 lab=vss}
T {matched to M10} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=M12 L=0.5 W=16.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l55 lab=follow_mirror}
C {lab_pin.sym} 1280 200 0 0 {name=l56 lab=follow_mirror}
C {lab_pin.sym} 1320 170 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1320 200 0 1 {name=l58 lab=vdd}
T {mirror load, W for 80 uA at 0.3 V overdrive} 1340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=M13 L=0.5 W=16.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l59 lab=dump}
C {lab_pin.sym} 1580 200 0 0 {name=l60 lab=follow_mirror}
C {lab_pin.sym} 1620 170 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1620 200 0 1 {name=l62 lab=vdd}
T {matched to M12} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 650 0 0 {name=M14 L=1.0 W=4.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 620 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 1430 650 0 0 {name=l64 lab=nbias}
C {lab_pin.sym} 1470 680 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1470 650 0 1 {name=l66 lab=vss}
T {8 units, 160 uA tail} 1490 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 400 0 0 {name=C1 model=cap_mim_m3_1 W=28.0 L=28.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 370 0 0 {name=l67 lab=dump}
C {lab_pin.sym} 1900 430 0 0 {name=l68 lab=vss}
T {holds the dump node through a pulse (1585 fF)} 1940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 900 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 870 0 0 {name=l69 lab=ib}
C {lab_pin.sym} 100 930 0 0 {name=l70 lab=vss}
T {wire load, est. 20 fF, bias line from the bias cell} 140 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 900 0 0 {name=C3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 870 0 0 {name=l71 lab=vctrl}
C {lab_pin.sym} 500 930 0 0 {name=l72 lab=vss}
T {wire load, est. 20 fF, route to the loop filter} 540 940 0 0 0.2 0.2 {}
