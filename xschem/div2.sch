v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2: CML quadrature divide-by-2} 40 -120 0 0 0.4 0.4 {}
C {ipin.sym} 80 0 0 0 {name=p1 lab=osc_p}
C {ipin.sym} 80 40 0 0 {name=p2 lab=osc_n}
C {ipin.sym} 80 80 0 0 {name=p3 lab=ib}
C {opin.sym} 80 120 0 0 {name=p4 lab=i_p}
C {opin.sym} 80 160 0 0 {name=p5 lab=i_n}
C {opin.sym} 80 200 0 0 {name=p6 lab=q_p}
C {opin.sym} 80 240 0 0 {name=p7 lab=q_n}
C {opin.sym} 80 360 0 0 {name=p10 lab=vref}
C {iopin.sym} 80 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} 80 320 0 0 {name=p9 lab=vss}
T {bias from ib} 200 30 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MPB L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 380 100 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 420 130 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 420 100 0 1 {name=l4 lab=vdd}
T {diode, W for 20 uA at 1.2 V Vsg} 340 150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 100 0 0 {name=MPM L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 70 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 700 100 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 740 130 0 1 {name=l7 lab=nbias}
C {lab_pin.sym} 740 100 0 1 {name=l8 lab=vdd}
T {1:1 copy into the NMOS diode} 660 150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 100 0 0 {name=MNB L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} 1020 100 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 1060 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 100 0 1 {name=l12 lab=vss}
T {NMOS diode, L=0.5 to match the sinks} 980 150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 100 0 0 {name=MNO L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 70 0 1 {name=l13 lab=ota_tail}
C {lab_pin.sym} 1340 100 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 1380 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1380 100 0 1 {name=l16 lab=vss}
T {OTA tail, 20 uA} 1300 150 0 0 0.18 0.18 {}
T {replica reference and clock bias} 200 290 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 360 0 0 {name=RL1 L=55.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 400 390 0 1 {name=l18 lab=vref}
C {lab_pin.sym} 380 360 0 0 {name=l19 lab=vss}
T {ladder top, vref = 0.64 vdd holds the replica drain at the latch level} 340 410 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 360 0 0 {name=RL2 L=5.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 330 0 1 {name=l20 lab=vref}
C {lab_pin.sym} 720 390 0 1 {name=l21 lab=vcb}
C {lab_pin.sym} 700 360 0 0 {name=l22 lab=vss}
T {ladder middle, shortened with the top to hold vcb and 180 k total} 660 410 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 360 0 0 {name=RL3 L=93.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 330 0 1 {name=l23 lab=vcb}
C {lab_pin.sym} 1040 390 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1020 360 0 0 {name=l25 lab=vss}
T {ladder bottom, clock bias 1.08 V} 980 410 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 360 0 0 {name=CVR model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1360 330 0 1 {name=l26 lab=vref}
C {lab_pin.sym} 1360 390 0 1 {name=l27 lab=vss}
T {vref filter, 0.45 pF} 1300 410 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 360 0 0 {name=CVB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 330 0 1 {name=l28 lab=vcb}
C {lab_pin.sym} 1680 390 0 1 {name=l29 lab=vss}
T {vcb decoupling, 0.8 pF} 1620 410 0 0 0.18 0.18 {}
T {replica bias} 200 550 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 620 0 0 {name=MPR L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 590 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 380 620 0 0 {name=l31 lab=ib}
C {lab_pin.sym} 420 650 0 1 {name=l32 lab=rep}
C {lab_pin.sym} 420 620 0 1 {name=l33 lab=vdd}
T {replica current, 5 x ib = 100 uA, which the latch tails take times the triode ratio of MRT} 340 670 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 880 0 0 {name=MRD L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 850 0 1 {name=l54 lab=rep}
C {lab_pin.sym} 1020 880 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1060 910 0 1 {name=l56 lab=rs1}
C {lab_pin.sym} 1060 880 0 1 {name=l57 lab=vss}
T {data device, fully on; with MRC sets how deep MRT sits in triode} 980 930 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 880 0 0 {name=MRC L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 850 0 1 {name=l58 lab=rs1}
C {lab_pin.sym} 1340 880 0 0 {name=l59 lab=vref}
C {lab_pin.sym} 1380 910 0 1 {name=l60 lab=rt1}
C {lab_pin.sym} 1380 880 0 1 {name=l61 lab=vss}
T {clock device, gate at vref. Narrower than 1/8 of the latch on purpose, so MRT is in triode and the latch tails carry more at slow} 1300 930 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 880 0 0 {name=MRT L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 850 0 1 {name=l62 lab=rt1}
C {lab_pin.sym} 1660 880 0 0 {name=l63 lab=vtail}
C {lab_pin.sym} 1700 910 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1700 880 0 1 {name=l65 lab=vss}
T {replica tail, one unit, 1/8 of a latch} 1620 930 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 880 0 0 {name=MO1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 850 0 1 {name=l66 lab=ota_m}
C {lab_pin.sym} 1980 880 0 0 {name=l67 lab=rep}
C {lab_pin.sym} 2020 910 0 1 {name=l68 lab=ota_tail}
C {lab_pin.sym} 2020 880 0 1 {name=l69 lab=vss}
T {OTA pair, rep on the diode side} 1940 930 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1140 0 0 {name=MO2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1110 0 1 {name=l70 lab=vtail}
C {lab_pin.sym} 380 1140 0 0 {name=l71 lab=vref}
C {lab_pin.sym} 420 1170 0 1 {name=l72 lab=ota_tail}
C {lab_pin.sym} 420 1140 0 1 {name=l73 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1140 0 0 {name=MO3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1110 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 700 1140 0 0 {name=l75 lab=ota_m}
C {lab_pin.sym} 740 1170 0 1 {name=l76 lab=ota_m}
C {lab_pin.sym} 740 1140 0 1 {name=l77 lab=vdd}
T {OTA mirror} 660 1190 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1140 0 0 {name=MO4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1110 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1020 1140 0 0 {name=l79 lab=ota_m}
C {lab_pin.sym} 1060 1170 0 1 {name=l80 lab=vtail}
C {lab_pin.sym} 1060 1140 0 1 {name=l81 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 1140 0 0 {name=CTL model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1360 1110 0 1 {name=l82 lab=vtail}
C {lab_pin.sym} 1360 1170 0 1 {name=l83 lab=vss}
T {dominant pole, 1.8 pF, also holds vtail against the 2f tail ripple} 1300 1190 0 0 0.18 0.18 {}
T {clock input} 200 1330 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1400 0 0 {name=CCP model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1370 0 1 {name=l84 lab=osc_p}
C {lab_pin.sym} 400 1430 0 1 {name=l85 lab=ck_p}
T {AC coupling, 0.4 pF against about 40 fF of clock gates} 340 1450 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1400 0 0 {name=CCN model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 1370 0 1 {name=l86 lab=osc_n}
C {lab_pin.sym} 720 1430 0 1 {name=l87 lab=ck_n}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1400 0 0 {name=RCP L=17 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1370 0 1 {name=l88 lab=vcb}
C {lab_pin.sym} 1040 1430 0 1 {name=l89 lab=ck_p}
C {lab_pin.sym} 1020 1400 0 0 {name=l90 lab=vss}
T {20 k bias feed, corner 20 MHz} 980 1450 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 1400 0 0 {name=RCN L=17 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 1370 0 1 {name=l91 lab=vcb}
C {lab_pin.sym} 1360 1430 0 1 {name=l92 lab=ck_n}
C {lab_pin.sym} 1340 1400 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1400 0 0 {name=CWP model=cap_mim_m3_1 W=1.4 L=1.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 1370 0 1 {name=l94 lab=ck_p}
C {lab_pin.sym} 1680 1430 0 1 {name=l95 lab=vss}
T {wire load, est. 5 fF} 1620 1450 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1400 0 0 {name=CWN model=cap_mim_m3_1 W=1.4 L=1.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1370 0 1 {name=l96 lab=ck_n}
C {lab_pin.sym} 2000 1430 0 1 {name=l97 lab=vss}
T {wire load, est. 5 fF} 1940 1450 0 0 0.18 0.18 {}
T {latch A, tracks on ck_p} 200 1590 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1660 0 0 {name=MTA L=0.5 W=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1630 0 1 {name=l98 lab=tA}
C {lab_pin.sym} 380 1660 0 0 {name=l99 lab=vtail}
C {lab_pin.sym} 420 1690 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 420 1660 0 1 {name=l101 lab=vss}
T {tail, 8 units, L=0.5 for output resistance} 340 1710 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1660 0 0 {name=MCA1 L=0.15 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1630 0 1 {name=l102 lab=trkA}
C {lab_pin.sym} 700 1660 0 0 {name=l103 lab=ck_p}
C {lab_pin.sym} 740 1690 0 1 {name=l104 lab=tA}
C {lab_pin.sym} 740 1660 0 1 {name=l105 lab=vss}
T {clock pair, lvt for headroom, W=30 brings fast down to tt} 660 1710 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1660 0 0 {name=MCA2 L=0.15 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1630 0 1 {name=l106 lab=hldA}
C {lab_pin.sym} 1020 1660 0 0 {name=l107 lab=ck_n}
C {lab_pin.sym} 1060 1690 0 1 {name=l108 lab=tA}
C {lab_pin.sym} 1060 1660 0 1 {name=l109 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 1660 0 0 {name=MDA1 L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 1630 0 1 {name=l110 lab=la_n}
C {lab_pin.sym} 1340 1660 0 0 {name=l111 lab=lb_n}
C {lab_pin.sym} 1380 1690 0 1 {name=l112 lab=trkA}
C {lab_pin.sym} 1380 1660 0 1 {name=l113 lab=vss}
T {data pair, W=24} 1300 1710 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 1660 0 0 {name=MDA2 L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1630 0 1 {name=l114 lab=la_p}
C {lab_pin.sym} 1660 1660 0 0 {name=l115 lab=lb_p}
C {lab_pin.sym} 1700 1690 0 1 {name=l116 lab=trkA}
C {lab_pin.sym} 1700 1660 0 1 {name=l117 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1660 0 0 {name=MXA1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1630 0 1 {name=l118 lab=la_n}
C {lab_pin.sym} 1980 1660 0 0 {name=l119 lab=la_p}
C {lab_pin.sym} 2020 1690 0 1 {name=l120 lab=hldA}
C {lab_pin.sym} 2020 1660 0 1 {name=l121 lab=vss}
T {cross pair, gm R about 3} 1940 1710 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1920 0 0 {name=MXA2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1890 0 1 {name=l122 lab=la_p}
C {lab_pin.sym} 380 1920 0 0 {name=l123 lab=la_n}
C {lab_pin.sym} 420 1950 0 1 {name=l124 lab=hldA}
C {lab_pin.sym} 420 1920 0 1 {name=l125 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 1920 0 0 {name=RLAP L=5.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 720 1890 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 720 1950 0 1 {name=l127 lab=la_p}
C {lab_pin.sym} 700 1920 0 0 {name=l128 lab=vss}
T {load, 0.85 k} 660 1970 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1040 1920 0 0 {name=RLAN L=5.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1890 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1040 1950 0 1 {name=l130 lab=la_n}
C {lab_pin.sym} 1020 1920 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 1920 0 0 {name=CWAP model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 1360 1890 0 1 {name=l132 lab=la_p}
C {lab_pin.sym} 1360 1950 0 1 {name=l133 lab=vss}
T {wire load, est. 3 fF} 1300 1970 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1920 0 0 {name=CWAN model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 1890 0 1 {name=l134 lab=la_n}
C {lab_pin.sym} 1680 1950 0 1 {name=l135 lab=vss}
T {wire load, est. 3 fF} 1620 1970 0 0 0.18 0.18 {}
T {latch B, tracks on ck_n} 200 2110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2180 0 0 {name=MTB L=0.5 W=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2150 0 1 {name=l136 lab=tB}
C {lab_pin.sym} 380 2180 0 0 {name=l137 lab=vtail}
C {lab_pin.sym} 420 2210 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 420 2180 0 1 {name=l139 lab=vss}
T {tail, 8 units, L=0.5 for output resistance} 340 2230 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 2180 0 0 {name=MCB1 L=0.15 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2150 0 1 {name=l140 lab=trkB}
C {lab_pin.sym} 700 2180 0 0 {name=l141 lab=ck_n}
C {lab_pin.sym} 740 2210 0 1 {name=l142 lab=tB}
C {lab_pin.sym} 740 2180 0 1 {name=l143 lab=vss}
T {clock pair, lvt for headroom, W=30 brings fast down to tt} 660 2230 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2180 0 0 {name=MCB2 L=0.15 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2150 0 1 {name=l144 lab=hldB}
C {lab_pin.sym} 1020 2180 0 0 {name=l145 lab=ck_p}
C {lab_pin.sym} 1060 2210 0 1 {name=l146 lab=tB}
C {lab_pin.sym} 1060 2180 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 2180 0 0 {name=MDB1 L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 2150 0 1 {name=l148 lab=lb_n}
C {lab_pin.sym} 1340 2180 0 0 {name=l149 lab=la_p}
C {lab_pin.sym} 1380 2210 0 1 {name=l150 lab=trkB}
C {lab_pin.sym} 1380 2180 0 1 {name=l151 lab=vss}
T {data pair, W=24} 1300 2230 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 2180 0 0 {name=MDB2 L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 2150 0 1 {name=l152 lab=lb_p}
C {lab_pin.sym} 1660 2180 0 0 {name=l153 lab=la_n}
C {lab_pin.sym} 1700 2210 0 1 {name=l154 lab=trkB}
C {lab_pin.sym} 1700 2180 0 1 {name=l155 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 2180 0 0 {name=MXB1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2150 0 1 {name=l156 lab=lb_n}
C {lab_pin.sym} 1980 2180 0 0 {name=l157 lab=lb_p}
C {lab_pin.sym} 2020 2210 0 1 {name=l158 lab=hldB}
C {lab_pin.sym} 2020 2180 0 1 {name=l159 lab=vss}
T {cross pair, gm R about 3} 1940 2230 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2440 0 0 {name=MXB2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2410 0 1 {name=l160 lab=lb_p}
C {lab_pin.sym} 380 2440 0 0 {name=l161 lab=lb_n}
C {lab_pin.sym} 420 2470 0 1 {name=l162 lab=hldB}
C {lab_pin.sym} 420 2440 0 1 {name=l163 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 2440 0 0 {name=RLBP L=5.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 720 2410 0 1 {name=l164 lab=vdd}
C {lab_pin.sym} 720 2470 0 1 {name=l165 lab=lb_p}
C {lab_pin.sym} 700 2440 0 0 {name=l166 lab=vss}
T {load, 0.85 k} 660 2490 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1040 2440 0 0 {name=RLBN L=5.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 2410 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1040 2470 0 1 {name=l168 lab=lb_n}
C {lab_pin.sym} 1020 2440 0 0 {name=l169 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 2440 0 0 {name=CWBP model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 1360 2410 0 1 {name=l170 lab=lb_p}
C {lab_pin.sym} 1360 2470 0 1 {name=l171 lab=vss}
T {wire load, est. 3 fF} 1300 2490 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 2440 0 0 {name=CWBN model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 2410 0 1 {name=l172 lab=lb_n}
C {lab_pin.sym} 1680 2470 0 1 {name=l173 lab=vss}
T {wire load, est. 3 fF} 1620 2490 0 0 0.18 0.18 {}
T {output followers} 200 2630 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2700 0 0 {name=MF_i_p L=0.15 W=25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2670 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 380 2700 0 0 {name=l175 lab=la_p}
C {lab_pin.sym} 420 2730 0 1 {name=l176 lab=i_p}
C {lab_pin.sym} 420 2700 0 1 {name=l177 lab=vss}
T {follower, lvt and W=25 for low Vgs} 340 2750 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2700 0 0 {name=MK_i_p L=0.5 W=2 nf=1 mult=25 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2670 0 1 {name=l178 lab=i_p}
C {lab_pin.sym} 700 2700 0 0 {name=l179 lab=nbias}
C {lab_pin.sym} 740 2730 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 740 2700 0 1 {name=l181 lab=vss}
T {sink, 25 x 20 uA, slews 130 fF at 1.6 GHz} 660 2750 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2700 0 0 {name=MF_i_n L=0.15 W=25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2670 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 1020 2700 0 0 {name=l183 lab=la_n}
C {lab_pin.sym} 1060 2730 0 1 {name=l184 lab=i_n}
C {lab_pin.sym} 1060 2700 0 1 {name=l185 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2700 0 0 {name=MK_i_n L=0.5 W=2 nf=1 mult=25 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2670 0 1 {name=l186 lab=i_n}
C {lab_pin.sym} 1340 2700 0 0 {name=l187 lab=nbias}
C {lab_pin.sym} 1380 2730 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 1380 2700 0 1 {name=l189 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 2700 0 0 {name=MF_q_p L=0.15 W=25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 2670 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 1660 2700 0 0 {name=l191 lab=lb_p}
C {lab_pin.sym} 1700 2730 0 1 {name=l192 lab=q_p}
C {lab_pin.sym} 1700 2700 0 1 {name=l193 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2700 0 0 {name=MK_q_p L=0.5 W=2 nf=1 mult=25 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2670 0 1 {name=l194 lab=q_p}
C {lab_pin.sym} 1980 2700 0 0 {name=l195 lab=nbias}
C {lab_pin.sym} 2020 2730 0 1 {name=l196 lab=vss}
C {lab_pin.sym} 2020 2700 0 1 {name=l197 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2960 0 0 {name=MF_q_n L=0.15 W=25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2930 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 380 2960 0 0 {name=l199 lab=lb_n}
C {lab_pin.sym} 420 2990 0 1 {name=l200 lab=q_n}
C {lab_pin.sym} 420 2960 0 1 {name=l201 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 2960 0 0 {name=MK_q_n L=0.5 W=2 nf=1 mult=25 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2930 0 1 {name=l202 lab=q_n}
C {lab_pin.sym} 700 2960 0 0 {name=l203 lab=nbias}
C {lab_pin.sym} 740 2990 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 740 2960 0 1 {name=l205 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1920 0 0 {name=CLAP L=3.6 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1920 0 0 {name=l206 lab=la_p}
C {lab_pin.sym} 2020 1890 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2020 1950 0 1 {name=l206s lab=vss}
C {lab_pin.sym} 2020 1920 0 1 {name=l206b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2320 1920 0 0 {name=CLAN L=3.6 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 1920 0 0 {name=l208 lab=la_n}
C {lab_pin.sym} 2340 1890 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 2340 1950 0 1 {name=l208s lab=vss}
C {lab_pin.sym} 2340 1920 0 1 {name=l208b lab=vss}
T {shaping load, gate oxide near 0.1 pF. It falls at ss where the MIM rises, so the slope I/C holds over the corners} 1940 1970 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2440 0 0 {name=CLBP L=3.6 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 2440 0 0 {name=l210 lab=lb_p}
C {lab_pin.sym} 2020 2410 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 2020 2470 0 1 {name=l210s lab=vss}
C {lab_pin.sym} 2020 2440 0 1 {name=l210b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2320 2440 0 0 {name=CLBN L=3.6 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 2440 0 0 {name=l212 lab=lb_n}
C {lab_pin.sym} 2340 2410 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 2340 2470 0 1 {name=l212s lab=vss}
C {lab_pin.sym} 2340 2440 0 1 {name=l212b lab=vss}
T {shaping load, gate oxide near 0.1 pF. It falls at ss where the MIM rises, so the slope I/C holds over the corners} 1940 2490 0 0 0.18 0.18 {}
