v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=osc_p}
C {iopin.sym} -400 40 0 0 {name=p2 lab=osc_n}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ct}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vctrl}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vvar}
C {ipin.sym} -400 200 0 0 {name=p6 lab=band0}
C {ipin.sym} -400 240 0 0 {name=p7 lab=band1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=band2}
C {ipin.sym} -400 320 0 0 {name=p9 lab=band3}
C {ipin.sym} -400 360 0 0 {name=p10 lab=ib}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vss}
T {Tail source} 0 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M3 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -570 0 1 {name=l2 lab=ib}
C {lab_pin.sym} -20 -600 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
T {diode for the 20 uA reference, L=0.5 for matching} 60 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=M4 L=0.5 W=5 nf=1 mult=240 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 420 -570 0 1 {name=l6 lab=ct}
C {lab_pin.sym} 380 -600 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 420 -600 0 1 {name=l8 lab=vdd}
T {240 units, 4.9 mA tail} 460 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -600 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -630 0 1 {name=l9 lab=ib}
C {lab_pin.sym} 800 -570 0 1 {name=l10 lab=vdd}
T {mirror gate filter, 0.8 pF} 860 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -600 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -630 0 1 {name=l11 lab=ct}
C {lab_pin.sym} 1100 -570 0 1 {name=l12 lab=vss}
T {shorts tail noise at 2f0} 1160 -610 0 0 0.2 0.2 {}
T {Cross-coupled pair} 0 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.2 W=150 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l13 lab=osc_p}
C {lab_pin.sym} 20 -270 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -20 -300 0 0 {name=l15 lab=osc_n}
C {lab_pin.sym} 20 -300 0 1 {name=l16 lab=vss}
T {gm 23 mS at slow for loop gain 2.9 (2.5 in band 15), L=0.2 for lower gds} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=M2 L=0.2 W=150 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l17 lab=osc_n}
C {lab_pin.sym} 420 -270 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 380 -300 0 0 {name=l19 lab=osc_p}
C {lab_pin.sym} 420 -300 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=C3 model=cap_mim_m3_1 W=17.485 L=17.485 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 1 {name=l21 lab=osc_p}
C {lab_pin.sym} 800 -270 0 1 {name=l22 lab=osc_n}
T {fixed 0.6 pF, sets the top band} 860 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -300 0 0 {name=C4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 1 {name=l23 lab=osc_p}
C {lab_pin.sym} 1100 -270 0 1 {name=l24 lab=vss}
T {wire load, est. 20 fF} 1160 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -300 0 0 {name=C5 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -330 0 1 {name=l25 lab=osc_n}
C {lab_pin.sym} 1400 -270 0 1 {name=l26 lab=vss}
T {wire load, est. 20 fF} 1460 -310 0 0 0.2 0.2 {}
T {Band bank, code 1 adds the capacitor} 0 -100 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 0 0 0 {name=l27 lab=band0}
C {lab_pin.sym} 40 0 0 1 {name=l28 lab=bias0}
T {switch nodes to vdd when off} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C10 model=cap_mim_m3_1 W=5.0 L=5.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l29 lab=osc_p}
C {lab_pin.sym} 300 30 0 1 {name=l30 lab=bot0a}
T {unit 58 fF, binary weights} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C11 model=cap_mim_m3_1 W=5.0 L=5.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l31 lab=osc_n}
C {lab_pin.sym} 500 30 0 1 {name=l32 lab=bot0b}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M10 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l33 lab=bot0a}
C {lab_pin.sym} 820 30 0 1 {name=l34 lab=bot0b}
C {lab_pin.sym} 780 0 0 0 {name=l35 lab=band0}
C {lab_pin.sym} 820 0 0 1 {name=l36 lab=vss}
T {Ron 68 ohm a unit, Q about 25 with its capacitor} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=R10 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l37 lab=bot0a}
C {lab_pin.sym} 1200 30 0 1 {name=l38 lab=bias0}
C {lab_pin.sym} 1180 0 0 0 {name=l39 lab=vss}
T {19 k, keeps the bank Q} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 0 0 0 {name=R11 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l40 lab=bot0b}
C {lab_pin.sym} 1400 30 0 1 {name=l41 lab=bias0}
C {lab_pin.sym} 1380 0 0 0 {name=l42 lab=vss}
C {sky130_stdcells/inv_1.sym} 0 300 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 300 0 0 {name=l43 lab=band1}
C {lab_pin.sym} 40 300 0 1 {name=l44 lab=bias1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=C12 model=cap_mim_m3_1 W=5.0 L=5.0 MF=2 spiceprefix=X}
C {lab_pin.sym} 300 270 0 1 {name=l45 lab=osc_p}
C {lab_pin.sym} 300 330 0 1 {name=l46 lab=bot1a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 300 0 0 {name=C13 model=cap_mim_m3_1 W=5.0 L=5.0 MF=2 spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=l47 lab=osc_n}
C {lab_pin.sym} 500 330 0 1 {name=l48 lab=bot1b}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M11 L=0.15 W=12 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l49 lab=bot1a}
C {lab_pin.sym} 820 330 0 1 {name=l50 lab=bot1b}
C {lab_pin.sym} 780 300 0 0 {name=l51 lab=band1}
C {lab_pin.sym} 820 300 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 300 0 0 {name=R12 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 270 0 1 {name=l53 lab=bot1a}
C {lab_pin.sym} 1200 330 0 1 {name=l54 lab=bias1}
C {lab_pin.sym} 1180 300 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 300 0 0 {name=R13 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 270 0 1 {name=l56 lab=bot1b}
C {lab_pin.sym} 1400 330 0 1 {name=l57 lab=bias1}
C {lab_pin.sym} 1380 300 0 0 {name=l58 lab=vss}
C {sky130_stdcells/inv_1.sym} 0 600 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 600 0 0 {name=l59 lab=band2}
C {lab_pin.sym} 40 600 0 1 {name=l60 lab=bias2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=C14 model=cap_mim_m3_1 W=5.0 L=5.0 MF=4 spiceprefix=X}
C {lab_pin.sym} 300 570 0 1 {name=l61 lab=osc_p}
C {lab_pin.sym} 300 630 0 1 {name=l62 lab=bot2a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 600 0 0 {name=C15 model=cap_mim_m3_1 W=5.0 L=5.0 MF=4 spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l63 lab=osc_n}
C {lab_pin.sym} 500 630 0 1 {name=l64 lab=bot2b}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M12 L=0.15 W=12 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l65 lab=bot2a}
C {lab_pin.sym} 820 630 0 1 {name=l66 lab=bot2b}
C {lab_pin.sym} 780 600 0 0 {name=l67 lab=band2}
C {lab_pin.sym} 820 600 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 600 0 0 {name=R14 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 1 {name=l69 lab=bot2a}
C {lab_pin.sym} 1200 630 0 1 {name=l70 lab=bias2}
C {lab_pin.sym} 1180 600 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 600 0 0 {name=R15 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 570 0 1 {name=l72 lab=bot2b}
C {lab_pin.sym} 1400 630 0 1 {name=l73 lab=bias2}
C {lab_pin.sym} 1380 600 0 0 {name=l74 lab=vss}
C {sky130_stdcells/inv_1.sym} 0 900 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 900 0 0 {name=l75 lab=band3}
C {lab_pin.sym} 40 900 0 1 {name=l76 lab=bias3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 900 0 0 {name=C16 model=cap_mim_m3_1 W=5.0 L=5.0 MF=8 spiceprefix=X}
C {lab_pin.sym} 300 870 0 1 {name=l77 lab=osc_p}
C {lab_pin.sym} 300 930 0 1 {name=l78 lab=bot3a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 900 0 0 {name=C17 model=cap_mim_m3_1 W=5.0 L=5.0 MF=8 spiceprefix=X}
C {lab_pin.sym} 500 870 0 1 {name=l79 lab=osc_n}
C {lab_pin.sym} 500 930 0 1 {name=l80 lab=bot3b}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M13 L=0.15 W=12 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l81 lab=bot3a}
C {lab_pin.sym} 820 930 0 1 {name=l82 lab=bot3b}
C {lab_pin.sym} 780 900 0 0 {name=l83 lab=band3}
C {lab_pin.sym} 820 900 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 900 0 0 {name=R16 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 870 0 1 {name=l85 lab=bot3a}
C {lab_pin.sym} 1200 930 0 1 {name=l86 lab=bias3}
C {lab_pin.sym} 1180 900 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 900 0 0 {name=R17 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 870 0 1 {name=l88 lab=bot3b}
C {lab_pin.sym} 1400 930 0 1 {name=l89 lab=bias3}
C {lab_pin.sym} 1380 900 0 0 {name=l90 lab=vss}
T {Varactors across the differential swing, gate coupled to one side at vvar and well to the other at vctrl. Each finger sees twice the single-ended swing, which spreads Kvco evenly over 0.5 to 1.3 V} 0 1150 0 0 0.2 0.2 {}
T {format overridden on C40 and C41: the kit symbol passes VM as both VM and m, so ngspice would square the finger count} 0 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=C30 model=cap_mim_m3_1 W=19.6 L=19.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l201 lab=osc_p}
C {lab_pin.sym} 0 1430 0 1 {name=l202 lab=gateap}
T {gate coupling, 0.8 pF} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1400 0 0 {name=C31 model=cap_mim_m3_1 W=19.6 L=19.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1370 0 1 {name=l203 lab=osc_n}
C {lab_pin.sym} 300 1430 0 1 {name=l204 lab=gatean}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1700 0 0 {name=C32 model=cap_mim_m3_1 W=19.6 L=19.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1670 0 1 {name=l205 lab=osc_n}
C {lab_pin.sym} 0 1730 0 1 {name=l206 lab=welln}
T {well coupling, 0.8 pF} 60 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1700 0 0 {name=C33 model=cap_mim_m3_1 W=19.6 L=19.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1670 0 1 {name=l207 lab=osc_p}
C {lab_pin.sym} 300 1730 0 1 {name=l208 lab=wellp}
C {sky130_fd_pr/cap_var_lvt.sym} 600 1400 0 0 {name=C40 model=cap_var_lvt W=1 L=0.18 VM=46 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 600 1370 0 1 {name=l209 lab=gateap}
C {lab_pin.sym} 560 1420 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 600 1430 0 1 {name=l211 lab=welln}
T {46 fingers, about 47 MHz of span a band at tt} 660 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1100 1400 0 0 {name=C41 model=cap_var_lvt W=1 L=0.18 VM=46 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 1100 1370 0 1 {name=l212 lab=gatean}
C {lab_pin.sym} 1060 1420 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 1100 1430 0 1 {name=l214 lab=wellp}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1400 0 0 {name=R30 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1370 0 1 {name=l215 lab=vvar}
C {lab_pin.sym} 1400 1430 0 1 {name=l216 lab=gateap}
C {lab_pin.sym} 1380 1400 0 0 {name=l217 lab=vss}
T {5.6 k gate feed} 1460 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 1400 0 0 {name=R31 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 1370 0 1 {name=l218 lab=vvar}
C {lab_pin.sym} 1700 1430 0 1 {name=l219 lab=gatean}
C {lab_pin.sym} 1680 1400 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1700 0 0 {name=R32 L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1670 0 1 {name=l221 lab=vctrl}
C {lab_pin.sym} 1400 1730 0 1 {name=l222 lab=welln}
C {lab_pin.sym} 1380 1700 0 0 {name=l223 lab=vss}
T {3 k well feed, a pole near 60 MHz in the loop} 1460 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 1700 0 0 {name=R33 L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 1670 0 1 {name=l224 lab=vctrl}
C {lab_pin.sym} 1700 1730 0 1 {name=l225 lab=wellp}
C {lab_pin.sym} 1680 1700 0 0 {name=l226 lab=vss}
C {code_shown.sym} -400 400 0 0 {name=s1 only_toplevel=false value=".nodeset v(gateap)=1.3 v(gatean)=1.3 v(wellp)=0.9 v(welln)=0.9"}
T {Operating-point hint only. Without it the varactor model's cosh overflows during gmin stepping and the run reports an error.} -400 460 0 0 0.3 0.3 {}
