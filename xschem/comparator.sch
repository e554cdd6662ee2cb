v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1000 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -1000 -260 0 0 {name=p2 lab=inp}
C {ipin.sym} -1000 -220 0 0 {name=p3 lab=inn}
C {opin.sym} -1000 -180 0 0 {name=p4 lab=out}
C {iopin.sym} -1000 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -1000 -100 0 0 {name=p6 lab=vss}
C {sky130_stdcells/inv_2.sym} -800 60 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -840 60 0 0 {name=l7 lab=clk}
C {lab_pin.sym} -760 60 0 1 {name=l8 lab=clkb}
T {inv_2 for the tail and four resets, so clk sees one gate} -880 100 0 0 0.2 0.2 {}
T {StrongARM latch, PMOS input for the 0.6 V end of the common mode} -60 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 -420 0 0 {name=M0 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -450 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 170 -390 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 130 -420 0 0 {name=l11 lab=clkb}
C {lab_pin.sym} 170 -420 0 1 {name=l12 lab=vdd}
T {tail switch, W=4 keeps its drop small} 220 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -310 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -340 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 20 -280 0 1 {name=l14 lab=fn}
C {lab_pin.sym} -20 -310 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 20 -310 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -310 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -340 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 320 -280 0 1 {name=l18 lab=fp}
C {lab_pin.sym} 280 -310 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 320 -310 0 1 {name=l20 lab=vdd}
T {M1, M2: W=2 L=0.15, a small pair for low kick-back,} -720 -340 0 0 0.2 0.2 {}
T {twice the current of 1/0.3 for the same gate area} -720 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -190 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -220 0 1 {name=l21 lab=fn}
C {lab_pin.sym} 20 -160 0 1 {name=l22 lab=outn}
C {lab_pin.sym} -20 -190 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 20 -190 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -190 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -220 0 1 {name=l25 lab=fp}
C {lab_pin.sym} 320 -160 0 1 {name=l26 lab=outp}
C {lab_pin.sym} 280 -190 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 320 -190 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -70 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 20 -40 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -20 -70 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 20 -70 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -70 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -100 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 320 -40 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 280 -70 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 320 -70 0 1 {name=l36 lab=vss}
T {M3 to M6: cross-coupled pair, W=1 sets the regeneration} -720 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 -230 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 -260 0 1 {name=l37 lab=fn}
C {lab_pin.sym} -230 -200 0 1 {name=l38 lab=vss}
C {lab_pin.sym} -270 -230 0 0 {name=l39 lab=clkb}
C {lab_pin.sym} -230 -230 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 550 -230 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 -260 0 1 {name=l41 lab=fp}
C {lab_pin.sym} 570 -200 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 530 -230 0 0 {name=l43 lab=clkb}
C {lab_pin.sym} 570 -230 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -250 -10 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 -40 0 1 {name=l45 lab=outn}
C {lab_pin.sym} -230 20 0 1 {name=l46 lab=vss}
C {lab_pin.sym} -270 -10 0 0 {name=l47 lab=clkb}
C {lab_pin.sym} -230 -10 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 550 -10 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 -40 0 1 {name=l49 lab=outp}
C {lab_pin.sym} 570 20 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 530 -10 0 0 {name=l51 lab=clkb}
C {lab_pin.sym} 570 -10 0 1 {name=l52 lab=vss}
T {M9, M10 clear fn and fp so no charge is left from the last decision} -720 -250 0 0 0.2 0.2 {}
T {M7 to M10: reset, min size} -720 -30 0 0 0.2 0.2 {}
T {outp rises when inp > inn} 800 -500 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 850 -400 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 810 -400 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 890 -400 0 1 {name=l54 lab=setn}
C {sky130_stdcells/inv_1.sym} 850 -270 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 810 -270 0 0 {name=l55 lab=outn}
C {lab_pin.sym} 890 -270 0 1 {name=l56 lab=resetn}
T {x3, x4 load outp and outn equally whatever the latch holds} 780 -200 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1050 -400 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 990 -420 0 0 {name=l57 lab=setn}
C {lab_pin.sym} 990 -380 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 1110 -400 0 1 {name=l59 lab=out}
C {sky130_stdcells/nand2_1.sym} 1050 -270 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 990 -290 0 0 {name=l60 lab=resetn}
C {lab_pin.sym} 990 -250 0 0 {name=l61 lab=out}
C {lab_pin.sym} 1110 -270 0 1 {name=l62 lab=qb}
