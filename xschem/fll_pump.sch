v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -440 0 0 {name=p2 lab=dn}
C {iopin.sym} -400 -400 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 -360 0 0 {name=p4 lab=tpul0}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=tpul1}
C {ipin.sym} -400 -280 0 0 {name=p6 lab=tpul2}
C {iopin.sym} -400 -240 0 0 {name=p7 lab=ib}
C {ipin.sym} -400 -120 0 0 {name=p10 lab=vref}
C {iopin.sym} -400 -200 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=vss}
T {V/I converter: vdd - vref across RV, so a unit follows the pump's g_m times the divider's swing} 0 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 -1000 0 0 {name=RV L=165 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -1030 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 100 -970 0 1 {name=l302 lab=vs}
C {lab_pin.sym} 80 -1000 0 0 {name=l303 lab=vss}
T {about 39 k: 0.65 V gives 16.5 uA a unit, 6.9 I_sspd,max / n at tt, so the corners spread inside 5.3 to 8. Same type as the constant-gm resistor of the pump bias} 140 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -1000 0 0 {name=M40 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -1030 0 1 {name=l304 lab=vs}
C {lab_pin.sym} 380 -1000 0 0 {name=l305 lab=ota_out}
C {lab_pin.sym} 420 -970 0 1 {name=l306 lab=nbias}
C {lab_pin.sym} 420 -1000 0 1 {name=l307 lab=vss}
T {pass device, lvt so the amplifier output stays below 1.4 V at 1.71 V} 440 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -1000 0 0 {name=M41 L=1.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -1030 0 1 {name=l308 lab=nbias}
C {lab_pin.sym} 680 -1000 0 0 {name=l309 lab=nbias}
C {lab_pin.sym} 720 -970 0 1 {name=l310 lab=vss}
C {lab_pin.sym} 720 -1000 0 1 {name=l311 lab=vss}
T {unit NMOS diode, the sinks' reference} 740 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1000 0 0 {name=M42 L=1.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1030 0 1 {name=l312 lab=pbias}
C {lab_pin.sym} 980 -1000 0 0 {name=l313 lab=nbias}
C {lab_pin.sym} 1020 -970 0 1 {name=l314 lab=vss}
C {lab_pin.sym} 1020 -1000 0 1 {name=l315 lab=vss}
T {1:1 copy into the PMOS diode} 1040 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -1000 0 0 {name=M43 L=1.0 W=24.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -1030 0 1 {name=l316 lab=vdd}
C {lab_pin.sym} 1280 -1000 0 0 {name=l317 lab=pbias}
C {lab_pin.sym} 1320 -970 0 1 {name=l318 lab=pbias}
C {lab_pin.sym} 1320 -1000 0 1 {name=l319 lab=vdd}
T {unit PMOS diode, the sources' reference} 1340 -960 0 0 0.2 0.2 {}
T {amplifier: holds vs at vref} 0 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -750 0 0 {name=M44 L=1.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -780 0 1 {name=l320 lab=ota_tail}
C {lab_pin.sym} 80 -750 0 0 {name=l321 lab=ntail}
C {lab_pin.sym} 120 -720 0 1 {name=l322 lab=vss}
C {lab_pin.sym} 120 -750 0 1 {name=l323 lab=vss}
T {tail, 20 uA} 140 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -750 0 0 {name=M45 L=1.0 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -780 0 1 {name=l324 lab=ota_out}
C {lab_pin.sym} 380 -750 0 0 {name=l325 lab=vref}
C {lab_pin.sym} 420 -720 0 1 {name=l326 lab=ota_tail}
C {lab_pin.sym} 420 -750 0 1 {name=l327 lab=vss}
T {pair, vref side} 440 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -750 0 0 {name=M46 L=1.0 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -780 0 1 {name=l328 lab=ota_mirror}
C {lab_pin.sym} 680 -750 0 0 {name=l329 lab=vs}
C {lab_pin.sym} 720 -720 0 1 {name=l330 lab=ota_tail}
C {lab_pin.sym} 720 -750 0 1 {name=l331 lab=vss}
T {pair, vs side} 740 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -750 0 0 {name=M47 L=1.0 W=16.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -780 0 1 {name=l332 lab=vdd}
C {lab_pin.sym} 980 -750 0 0 {name=l333 lab=ota_mirror}
C {lab_pin.sym} 1020 -720 0 1 {name=l334 lab=ota_out}
C {lab_pin.sym} 1020 -750 0 1 {name=l335 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -750 0 0 {name=M48 L=1.0 W=16.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -780 0 1 {name=l336 lab=vdd}
C {lab_pin.sym} 1280 -750 0 0 {name=l337 lab=ota_mirror}
C {lab_pin.sym} 1320 -720 0 1 {name=l338 lab=ota_mirror}
C {lab_pin.sym} 1320 -750 0 1 {name=l339 lab=vdd}
T {mirror load, lvt so the vs side keeps its pair in saturation} 1040 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -750 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -780 0 1 {name=l340 lab=ota_out}
C {lab_pin.sym} 1600 -720 0 1 {name=l341 lab=vss}
T {0.8 pF, dominant pole of the V/I loop} 1640 -710 0 0 0.2 0.2 {}
T {amplifier bias from the 20 uA at ib} 0 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=M1 L=1.0 W=24.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -400 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 120 -370 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 120 -400 0 1 {name=l4 lab=vdd}
T {bias diode, 20 uA} 140 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M2 L=1.0 W=24.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 420 -370 0 1 {name=l7 lab=ntail}
C {lab_pin.sym} 420 -400 0 1 {name=l8 lab=vdd}
T {20 uA to the tail diode} 440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -400 0 0 {name=M3 L=1.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l9 lab=ntail}
C {lab_pin.sym} 680 -400 0 0 {name=l10 lab=ntail}
C {lab_pin.sym} 720 -370 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 720 -400 0 1 {name=l12 lab=vss}
T {tail diode} 740 -360 0 0 0.2 0.2 {}
T {current sources, one unit each of the V/I current, 5 + tpul of them on} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -50 0 0 {name=M4 L=1.0 W=24.0 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -80 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 80 -50 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 120 -20 0 1 {name=l15 lab=source_drain}
C {lab_pin.sym} 120 -50 0 1 {name=l16 lab=vdd}
T {5 units always on, W for 0.2 V saturation at vctrl = 1.3 V} 140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -50 0 0 {name=M15 L=1.0 W=24.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 380 -50 0 0 {name=l18 lab=pgate0}
C {lab_pin.sym} 420 -20 0 1 {name=l19 lab=source_drain}
C {lab_pin.sym} 420 -50 0 1 {name=l20 lab=vdd}
T {1 unit, tpul0} 440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -50 0 0 {name=M16 L=1.0 W=24.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -80 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 680 -50 0 0 {name=l22 lab=pgate1}
C {lab_pin.sym} 720 -20 0 1 {name=l23 lab=source_drain}
C {lab_pin.sym} 720 -50 0 1 {name=l24 lab=vdd}
T {2 units, tpul1} 740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -50 0 0 {name=M17 L=1.0 W=24.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -80 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 980 -50 0 0 {name=l26 lab=pgate2}
C {lab_pin.sym} 1020 -20 0 1 {name=l27 lab=source_drain}
C {lab_pin.sym} 1020 -50 0 1 {name=l28 lab=vdd}
T {4 units, tpul2} 1040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=M5 L=1.0 W=4.0 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 120 0 1 {name=l29 lab=sink_drain}
C {lab_pin.sym} 80 150 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 120 180 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 120 150 0 1 {name=l32 lab=vss}
T {5 units always on} 140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=M18 L=1.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l33 lab=sink_drain}
C {lab_pin.sym} 380 150 0 0 {name=l34 lab=ngate0}
C {lab_pin.sym} 420 180 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 420 150 0 1 {name=l36 lab=vss}
T {1 unit, tpul0} 440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=M19 L=1.0 W=4.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l37 lab=sink_drain}
C {lab_pin.sym} 680 150 0 0 {name=l38 lab=ngate1}
C {lab_pin.sym} 720 180 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 720 150 0 1 {name=l40 lab=vss}
T {2 units, tpul1} 740 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=M20 L=1.0 W=4.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l41 lab=sink_drain}
C {lab_pin.sym} 980 150 0 0 {name=l42 lab=ngate2}
C {lab_pin.sym} 1020 180 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1020 150 0 1 {name=l44 lab=vss}
T {4 units, tpul2} 1040 190 0 0 0.2 0.2 {}
T {group gates: mirror bias when enabled, else off} 1300 -560 0 0 0.2 0.2 {}
T {The gate switches carry no DC current, so they add no mirror error.} 1300 -530 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1400 -450 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1360 -450 0 0 {name=l45 lab=tpul0}
C {lab_pin.sym} 1440 -450 0 1 {name=l46 lab=tpul0_b}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M24 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l47 lab=pbias}
C {lab_pin.sym} 1380 -300 0 0 {name=l48 lab=tpul0_b}
C {lab_pin.sym} 1420 -270 0 1 {name=l49 lab=pgate0}
C {lab_pin.sym} 1420 -300 0 1 {name=l50 lab=vdd}
T {pass, min size (static)} 1440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=M25 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1680 -300 0 0 {name=l52 lab=tpul0}
C {lab_pin.sym} 1720 -270 0 1 {name=l53 lab=pgate0}
C {lab_pin.sym} 1720 -300 0 1 {name=l54 lab=vdd}
T {pull-up, source group off} 1740 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=M26 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l55 lab=nbias}
C {lab_pin.sym} 1380 -100 0 0 {name=l56 lab=tpul0}
C {lab_pin.sym} 1420 -70 0 1 {name=l57 lab=ngate0}
C {lab_pin.sym} 1420 -100 0 1 {name=l58 lab=vss}
T {pass, min size (static)} 1440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=M27 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 1 {name=l59 lab=ngate0}
C {lab_pin.sym} 1680 -100 0 0 {name=l60 lab=tpul0_b}
C {lab_pin.sym} 1720 -70 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1720 -100 0 1 {name=l62 lab=vss}
T {pull-down, sink and tail group off} 1740 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2100 -450 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2060 -450 0 0 {name=l63 lab=tpul1}
C {lab_pin.sym} 2140 -450 0 1 {name=l64 lab=tpul1_b}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=M28 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l65 lab=pbias}
C {lab_pin.sym} 2080 -300 0 0 {name=l66 lab=tpul1_b}
C {lab_pin.sym} 2120 -270 0 1 {name=l67 lab=pgate1}
C {lab_pin.sym} 2120 -300 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=M29 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2380 -300 0 0 {name=l70 lab=tpul1}
C {lab_pin.sym} 2420 -270 0 1 {name=l71 lab=pgate1}
C {lab_pin.sym} 2420 -300 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=M30 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=l73 lab=nbias}
C {lab_pin.sym} 2080 -100 0 0 {name=l74 lab=tpul1}
C {lab_pin.sym} 2120 -70 0 1 {name=l75 lab=ngate1}
C {lab_pin.sym} 2120 -100 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=M31 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l77 lab=ngate1}
C {lab_pin.sym} 2380 -100 0 0 {name=l78 lab=tpul1_b}
C {lab_pin.sym} 2420 -70 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2420 -100 0 1 {name=l80 lab=vss}
C {sky130_stdcells/inv_1.sym} 2800 -450 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2760 -450 0 0 {name=l81 lab=tpul2}
C {lab_pin.sym} 2840 -450 0 1 {name=l82 lab=tpul2_b}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -300 0 0 {name=M32 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 1 {name=l83 lab=pbias}
C {lab_pin.sym} 2780 -300 0 0 {name=l84 lab=tpul2_b}
C {lab_pin.sym} 2820 -270 0 1 {name=l85 lab=pgate2}
C {lab_pin.sym} 2820 -300 0 1 {name=l86 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -300 0 0 {name=M33 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -330 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 3080 -300 0 0 {name=l88 lab=tpul2}
C {lab_pin.sym} 3120 -270 0 1 {name=l89 lab=pgate2}
C {lab_pin.sym} 3120 -300 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -100 0 0 {name=M34 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 1 {name=l91 lab=nbias}
C {lab_pin.sym} 2780 -100 0 0 {name=l92 lab=tpul2}
C {lab_pin.sym} 2820 -70 0 1 {name=l93 lab=ngate2}
C {lab_pin.sym} 2820 -100 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -100 0 0 {name=M35 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -130 0 1 {name=l95 lab=ngate2}
C {lab_pin.sym} 3080 -100 0 0 {name=l96 lab=tpul2_b}
C {lab_pin.sym} 3120 -70 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 3120 -100 0 1 {name=l98 lab=vss}
T {steering switches: the idle current goes to the dump node} 0 340 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 100 500 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 500 0 0 {name=l99 lab=up}
C {lab_pin.sym} 140 500 0 1 {name=l100 lab=up_b}
T {complements for the switch pairs} 40 540 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 300 500 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 500 0 0 {name=l101 lab=dn}
C {lab_pin.sym} 340 500 0 1 {name=l102 lab=dn_b}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=M6 L=0.15 W=12.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l103 lab=source_drain}
C {lab_pin.sym} 580 500 0 0 {name=l104 lab=up_b}
C {lab_pin.sym} 620 530 0 1 {name=l105 lab=vctrl}
C {lab_pin.sym} 620 500 0 1 {name=l106 lab=vdd}
T {on while up is high, W keeps the source saturated at vctrl = 1.3 V and 240 uA} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=M7 L=0.15 W=12.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l107 lab=source_drain}
C {lab_pin.sym} 880 500 0 0 {name=l108 lab=up}
C {lab_pin.sym} 920 530 0 1 {name=l109 lab=dump}
C {lab_pin.sym} 920 500 0 1 {name=l110 lab=vdd}
T {matched dump switch} 940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=M8 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l111 lab=vctrl}
C {lab_pin.sym} 580 750 0 0 {name=l112 lab=dn}
C {lab_pin.sym} 620 780 0 1 {name=l113 lab=sink_drain}
C {lab_pin.sym} 620 750 0 1 {name=l114 lab=vss}
T {on while dn is high, W keeps the sink saturated at vctrl = 0.5 V and 240 uA} 640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=M9 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l115 lab=dump}
C {lab_pin.sym} 880 750 0 0 {name=l116 lab=dn_b}
C {lab_pin.sym} 920 780 0 1 {name=l117 lab=sink_drain}
C {lab_pin.sym} 920 750 0 1 {name=l118 lab=vss}
T {matched dump switch} 940 790 0 0 0.2 0.2 {}
T {dump buffer, unity-gain follower of vctrl} 1200 340 0 0 0.2 0.2 {}
T {The tail follows the pump current, so the buffer can source or sink the whole idle current.} 1200 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 600 0 0 {name=M10 L=0.5 W=12.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l119 lab=follow_mirror}
C {lab_pin.sym} 1280 600 0 0 {name=l120 lab=vctrl}
C {lab_pin.sym} 1320 630 0 1 {name=l121 lab=tail}
C {lab_pin.sym} 1320 600 0 1 {name=l122 lab=vss}
T {LVT pair for headroom at low vctrl, W for 120 uA a side} 1340 640 0 0 0.2 0.2 {}
T {The tail drops out of saturation below about 0.85 V, which weakens the buffer. The pulsed charge still held within 2% at 0.5 V (tt, schematic).} 1340 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=M11 L=0.5 W=12.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l123 lab=dump}
C {lab_pin.sym} 1580 600 0 0 {name=l124 lab=dump}
C {lab_pin.sym} 1620 630 0 1 {name=l125 lab=tail}
C {lab_pin.sym} 1620 600 0 1 {name=l126 lab=vss}
T {matched to M10} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=M12 L=0.5 W=24.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1280 400 0 0 {name=l128 lab=follow_mirror}
C {lab_pin.sym} 1320 430 0 1 {name=l129 lab=follow_mirror}
C {lab_pin.sym} 1320 400 0 1 {name=l130 lab=vdd}
T {mirror load, W for 120 uA at 0.3 V overdrive} 1340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=M13 L=0.5 W=24.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l132 lab=follow_mirror}
C {lab_pin.sym} 1620 430 0 1 {name=l133 lab=dump}
C {lab_pin.sym} 1620 400 0 1 {name=l134 lab=vdd}
T {matched to M12} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 850 0 0 {name=M14 L=1.0 W=4.0 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 820 0 1 {name=l135 lab=tail}
C {lab_pin.sym} 1280 850 0 0 {name=l136 lab=nbias}
C {lab_pin.sym} 1320 880 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1320 850 0 1 {name=l138 lab=vss}
T {tail, 5 units always on} 1340 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 850 0 0 {name=M21 L=1.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 820 0 1 {name=l139 lab=tail}
C {lab_pin.sym} 1580 850 0 0 {name=l140 lab=ngate0}
C {lab_pin.sym} 1620 880 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1620 850 0 1 {name=l142 lab=vss}
T {1 unit, tpul0} 1640 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 850 0 0 {name=M22 L=1.0 W=4.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 820 0 1 {name=l143 lab=tail}
C {lab_pin.sym} 1880 850 0 0 {name=l144 lab=ngate1}
C {lab_pin.sym} 1920 880 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 1920 850 0 1 {name=l146 lab=vss}
T {2 units, tpul1} 1940 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 850 0 0 {name=M23 L=1.0 W=4.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 820 0 1 {name=l147 lab=tail}
C {lab_pin.sym} 2180 850 0 0 {name=l148 lab=ngate2}
C {lab_pin.sym} 2220 880 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 2220 850 0 1 {name=l150 lab=vss}
T {4 units, tpul2} 2240 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 600 0 0 {name=C1 model=cap_mim_m3_1 W=34.0 L=34.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 570 0 0 {name=l151 lab=dump}
C {lab_pin.sym} 1900 630 0 0 {name=l152 lab=vss}
T {holds the dump node through a 240 uA pulse (2338 fF)} 1940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1100 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 1070 0 0 {name=l153 lab=ib}
C {lab_pin.sym} 100 1130 0 0 {name=l154 lab=vss}
T {wire load, est. 20 fF, bias line from the bias cell} 140 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1100 0 0 {name=C3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 1070 0 0 {name=l155 lab=vctrl}
C {lab_pin.sym} 500 1130 0 0 {name=l156 lab=vss}
T {wire load, est. 20 fF, route to the loop filter} 540 1140 0 0 0.2 0.2 {}
