v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=pd}
C {opin.sym} -400 40 0 0 {name=p2 lab=ib_osc}
C {opin.sym} -400 80 0 0 {name=p3 lab=ib_div}
C {opin.sym} -400 120 0 0 {name=p4 lab=ib_pump}
C {opin.sym} -400 160 0 0 {name=p5 lab=ib_pbuf}
C {opin.sym} -400 200 0 0 {name=p6 lab=ib_fll}
C {opin.sym} -400 240 0 0 {name=p7 lab=ib_buf}
C {opin.sym} -400 280 0 0 {name=p8 lab=vvar}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l11 lab=nb}
C {lab_pin.sym} 20 230 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 20 200 0 1 {name=l14 lab=vss}
T {10 uA, L=2 for matching} 60 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M2 L=2 W=128 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l15 lab=nd2}
C {lab_pin.sym} 320 330 0 1 {name=l16 lab=ns}
C {lab_pin.sym} 280 300 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 320 300 0 1 {name=l18 lab=vss}
T {K = 16} 360 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M19 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l19 lab=pg}
C {lab_pin.sym} 320 180 0 1 {name=l20 lab=nd2}
C {lab_pin.sym} 280 150 0 0 {name=l21 lab=vcas}
C {lab_pin.sym} 320 150 0 1 {name=l22 lab=vss}
T {cascode, holds M2 drain near 0.3 V against DIBL} 360 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 450 0 0 {name=R1 L=50.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 320 420 0 1 {name=l23 lab=ns}
C {lab_pin.sym} 320 480 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 300 450 0 0 {name=l25 lab=vss}
T {Rs for 10 uA, gm of M1 = 1.5/Rs at K = 16, same width as the loop filter R} 380 410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3 L=4 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l27 lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l28 lab=pg}
C {lab_pin.sym} 20 0 0 1 {name=l29 lab=vdd}
T {PMOS mirror, L=4 against DIBL, W/L=20 for Vsg near 1.1 V} 60 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M4 L=4 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l31 lab=pg}
C {lab_pin.sym} 280 0 0 0 {name=l32 lab=pg}
C {lab_pin.sym} 320 0 0 1 {name=l33 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M5 L=16 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l35 lab=st}
C {lab_pin.sym} 580 0 0 0 {name=l36 lab=pd}
C {lab_pin.sym} 620 0 0 1 {name=l37 lab=vdd}
T {weak pull-up, under 0.5 uA} 660 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M6 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l38 lab=st}
C {lab_pin.sym} 620 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l40 lab=nb}
C {lab_pin.sym} 620 200 0 1 {name=l41 lab=vss}
T {holds st low once nb is up, wide for cold ss where nb is near Vth} 660 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M7 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l42 lab=pg}
C {lab_pin.sym} 820 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l44 lab=st}
C {lab_pin.sym} 820 200 0 1 {name=l45 lab=vss}
T {kicks pg low at power-up} 860 160 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1100 -200 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1060 -200 0 0 {name=l46 lab=pd}
C {lab_pin.sym} 1140 -200 0 1 {name=l47 lab=pdn}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l49 lab=pg}
C {lab_pin.sym} 980 0 0 0 {name=l50 lab=pdn}
C {lab_pin.sym} 1020 0 0 1 {name=l51 lab=vdd}
T {pd: PMOS gates to vdd} 1060 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l52 lab=nb}
C {lab_pin.sym} 1020 230 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=pd}
C {lab_pin.sym} 1020 200 0 1 {name=l55 lab=vss}
T {pd: NMOS gates to vss} 1060 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l56 lab=st}
C {lab_pin.sym} 1220 230 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=pd}
C {lab_pin.sym} 1220 200 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l60 lab=nref}
C {lab_pin.sym} 1420 230 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=pd}
C {lab_pin.sym} 1420 200 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l64 lab=vcas}
C {lab_pin.sym} 1620 230 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l66 lab=pd}
C {lab_pin.sym} 1620 200 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M13 L=4 W=160 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l69 lab=nref}
C {lab_pin.sym} -20 600 0 0 {name=l70 lab=pg}
C {lab_pin.sym} 20 600 0 1 {name=l71 lab=vdd}
T {20 uA into the sink reference} 60 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M14 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l72 lab=nref}
C {lab_pin.sym} 20 830 0 1 {name=l73 lab=nm0}
C {lab_pin.sym} -20 800 0 0 {name=l74 lab=vcas}
C {lab_pin.sym} 20 800 0 1 {name=l75 lab=vss}
T {low-voltage cascode reference} 60 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M15 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l76 lab=nm0}
C {lab_pin.sym} 20 1030 0 1 {name=l77 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l78 lab=nref}
C {lab_pin.sym} 20 1000 0 1 {name=l79 lab=vss}
T {W=32 L=2, Vdsat near 0.1 V at 20 uA} 60 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M16 L=4 W=40.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 320 630 0 1 {name=l81 lab=vcas}
C {lab_pin.sym} 280 600 0 0 {name=l82 lab=pg}
C {lab_pin.sym} 320 600 0 1 {name=l83 lab=vdd}
T {5 uA for the cascode bias} 360 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M17 L=3.0 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l84 lab=vcas}
C {lab_pin.sym} 320 830 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l86 lab=vcas}
C {lab_pin.sym} 320 800 0 1 {name=l87 lab=vss}
T {narrow diode, vcas near 0.93 V} 360 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M18 L=4 W=160 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 620 630 0 1 {name=l89 lab=vvar}
C {lab_pin.sym} 580 600 0 0 {name=l90 lab=pg}
C {lab_pin.sym} 620 600 0 1 {name=l91 lab=vdd}
T {20 uA into the diode stack} 660 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M33 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l92 lab=vvar}
C {lab_pin.sym} 620 830 0 1 {name=l93 lab=nv}
C {lab_pin.sym} 580 800 0 0 {name=l94 lab=vvar}
C {lab_pin.sym} 620 800 0 1 {name=l161 lab=vss}
T {upper diode} 680 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=M32 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l95 lab=nv}
C {lab_pin.sym} 620 1030 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 580 1000 0 0 {name=l97 lab=nv}
C {lab_pin.sym} 620 1000 0 1 {name=l98 lab=vss}
T {lower diode. Two wide diodes near weak inversion give vvar near 1.3 V falling about 0.9 mV/C,
which keeps a band on its vctrl point as the tank slows by about 58 kHz/C at 60 MHz/V} 660 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=C1 model=cap_mim_m3_1 W=35.2 L=35.2 MF=2 spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l99 lab=vvar}
C {lab_pin.sym} 800 830 0 1 {name=l100 lab=vss}
T {5 pF, filters vvar noise} 860 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=M20 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l101 lab=ib_osc}
C {lab_pin.sym} 1020 830 0 1 {name=l102 lab=nm1}
C {lab_pin.sym} 980 800 0 0 {name=l103 lab=vcas}
C {lab_pin.sym} 1020 800 0 1 {name=l104 lab=vss}
T {cascode, 98% of the current down to 0.2 V} 1060 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=M21 L=2 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l105 lab=nm1}
C {lab_pin.sym} 1020 1030 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 980 1000 0 0 {name=l107 lab=nref}
C {lab_pin.sym} 1020 1000 0 1 {name=l108 lab=vss}
T {9 uA of the beta multiplier current, rising with temperature. M38 adds about 14 uA falling with it} 1060 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1200 0 0 {name=C2 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 1 {name=l109 lab=ib_osc}
C {lab_pin.sym} 1100 1230 0 1 {name=l110 lab=vss}
T {wire load, est. 30 fF} 1160 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 800 0 0 {name=M22 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 770 0 1 {name=l111 lab=ib_div}
C {lab_pin.sym} 1270 830 0 1 {name=l112 lab=nm2}
C {lab_pin.sym} 1230 800 0 0 {name=l113 lab=vcas}
C {lab_pin.sym} 1270 800 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 1000 0 0 {name=M23 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 970 0 1 {name=l115 lab=nm2}
C {lab_pin.sym} 1270 1030 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 1230 1000 0 0 {name=l117 lab=nref}
C {lab_pin.sym} 1270 1000 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 1200 0 0 {name=C3 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1350 1170 0 1 {name=l119 lab=ib_div}
C {lab_pin.sym} 1350 1230 0 1 {name=l120 lab=vss}
T {wire load, est. 30 fF} 1410 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=M24 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l121 lab=ib_pump}
C {lab_pin.sym} 1520 830 0 1 {name=l122 lab=nm3}
C {lab_pin.sym} 1480 800 0 0 {name=l123 lab=vcas}
C {lab_pin.sym} 1520 800 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=M25 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l125 lab=nm3}
C {lab_pin.sym} 1520 1030 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1480 1000 0 0 {name=l127 lab=nref}
C {lab_pin.sym} 1520 1000 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1200 0 0 {name=C4 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 1 {name=l129 lab=ib_pump}
C {lab_pin.sym} 1600 1230 0 1 {name=l130 lab=vss}
T {wire load, est. 30 fF} 1660 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 800 0 0 {name=M26 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 770 0 1 {name=l131 lab=ib_pbuf}
C {lab_pin.sym} 1770 830 0 1 {name=l132 lab=nm4}
C {lab_pin.sym} 1730 800 0 0 {name=l133 lab=vcas}
C {lab_pin.sym} 1770 800 0 1 {name=l134 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1750 1000 0 0 {name=M27 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 970 0 1 {name=l135 lab=nm4}
C {lab_pin.sym} 1770 1030 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 1730 1000 0 0 {name=l137 lab=nref}
C {lab_pin.sym} 1770 1000 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 1200 0 0 {name=C5 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1850 1170 0 1 {name=l139 lab=ib_pbuf}
C {lab_pin.sym} 1850 1230 0 1 {name=l140 lab=vss}
T {wire load, est. 30 fF} 1910 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=M28 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l141 lab=ib_fll}
C {lab_pin.sym} 2020 830 0 1 {name=l142 lab=nm5}
C {lab_pin.sym} 1980 800 0 0 {name=l143 lab=vcas}
C {lab_pin.sym} 2020 800 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=M29 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l145 lab=nm5}
C {lab_pin.sym} 2020 1030 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1980 1000 0 0 {name=l147 lab=nref}
C {lab_pin.sym} 2020 1000 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1200 0 0 {name=C6 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 1 {name=l149 lab=ib_fll}
C {lab_pin.sym} 2100 1230 0 1 {name=l150 lab=vss}
T {wire load, est. 30 fF} 2160 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 800 0 0 {name=M30 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 770 0 1 {name=l151 lab=ib_buf}
C {lab_pin.sym} 2270 830 0 1 {name=l152 lab=nm6}
C {lab_pin.sym} 2230 800 0 0 {name=l153 lab=vcas}
C {lab_pin.sym} 2270 800 0 1 {name=l154 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2250 1000 0 0 {name=M31 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 970 0 1 {name=l155 lab=nm6}
C {lab_pin.sym} 2270 1030 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 2230 1000 0 0 {name=l157 lab=nref}
C {lab_pin.sym} 2270 1000 0 1 {name=l158 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2350 1200 0 0 {name=C7 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2350 1170 0 1 {name=l159 lab=ib_buf}
C {lab_pin.sym} 2350 1230 0 1 {name=l160 lab=vss}
T {wire load, est. 30 fF} 2410 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=M34 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l162 lab=pc}
C {lab_pin.sym} 2820 630 0 1 {name=l163 lab=nc}
C {lab_pin.sym} 2780 600 0 0 {name=l164 lab=vvar}
C {lab_pin.sym} 2820 600 0 1 {name=l165 lab=vss}
T {follower, L=4 against DIBL} 2860 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2820 800 0 0 {name=R3 L=100 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2820 770 0 1 {name=l166 lab=nc}
C {lab_pin.sym} 2820 830 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2800 800 0 0 {name=l168 lab=vss}
T {24k. vvar less the follower Vgs, about 0.34 V, falls with temperature, so this current
falls by about 0.2%/C and cancels the rise of the beta multiplier copy in M21. A tail current that
followed the beta multiplier grew 50% from -40 to 125 C, and the larger swing lowered the tank by 15 MHz} 2860 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 600 0 0 {name=M35 L=4 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 570 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 3120 630 0 1 {name=l170 lab=pc}
C {lab_pin.sym} 3080 600 0 0 {name=l171 lab=pc}
C {lab_pin.sym} 3120 600 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 600 0 0 {name=M36 L=4 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 570 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 3320 630 0 1 {name=l174 lab=nc2}
C {lab_pin.sym} 3280 600 0 0 {name=l175 lab=pc}
C {lab_pin.sym} 3320 600 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 800 0 0 {name=M37 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 770 0 1 {name=l177 lab=nc2}
C {lab_pin.sym} 3320 830 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 3280 800 0 0 {name=l179 lab=nc2}
C {lab_pin.sym} 3320 800 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 800 0 0 {name=M38 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 770 0 1 {name=l181 lab=nm1}
C {lab_pin.sym} 3520 830 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 3480 800 0 0 {name=l183 lab=nc2}
C {lab_pin.sym} 3520 800 0 1 {name=l184 lab=vss}
T {low-Vt mirror, so the follower keeps 0.4 V of drain headroom at 1.71 V. M38 joins M21 under the cascode M20} 3140 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1000 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 970 0 1 {name=l185 lab=vvar}
C {lab_pin.sym} 2820 1030 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 2780 1000 0 0 {name=l187 lab=pd}
C {lab_pin.sym} 2820 1000 0 1 {name=l188 lab=vss}
T {pd: empties vvar, which would otherwise keep the follower on for microseconds} 2860 960 0 0 0.15 0.15 {}
