v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=inn}
C {opin.sym} -400 -180 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
T {StrongARM latch} -60 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -380 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -410 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -180 -350 0 1 {name=l8 lab=outn}
C {lab_pin.sym} -220 -380 0 0 {name=l9 lab=clk}
C {lab_pin.sym} -180 -380 0 1 {name=l10 lab=vdd}
T {reset, min size} -130 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -350 0 1 {name=l12 lab=outn}
C {lab_pin.sym} -20 -380 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 20 -380 0 1 {name=l14 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -380 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -410 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 320 -350 0 1 {name=l16 lab=outp}
C {lab_pin.sym} 280 -380 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 320 -380 0 1 {name=l18 lab=vdd}
T {PMOS pair, W=1 sets regeneration} 370 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -380 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -410 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 520 -350 0 1 {name=l20 lab=outp}
C {lab_pin.sym} 480 -380 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 520 -380 0 1 {name=l22 lab=vdd}
T {reset, min size} 570 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -250 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 20 -190 0 1 {name=l24 lab=fn}
C {lab_pin.sym} -20 -220 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 20 -220 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -220 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -250 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 320 -190 0 1 {name=l28 lab=fp}
C {lab_pin.sym} 280 -220 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 320 -220 0 1 {name=l30 lab=vss}
T {NMOS pair} 370 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -120 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -150 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -180 -90 0 1 {name=l32 lab=fn}
C {lab_pin.sym} -220 -120 0 0 {name=l33 lab=clk}
C {lab_pin.sym} -180 -120 0 1 {name=l34 lab=vdd}
T {precharges fn and fp so no charge is left from the last decision} -130 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -120 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -150 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 520 -90 0 1 {name=l36 lab=fp}
C {lab_pin.sym} 480 -120 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 520 -120 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -60 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l39 lab=fn}
C {lab_pin.sym} 20 -30 0 1 {name=l40 lab=tail}
C {lab_pin.sym} -20 -60 0 0 {name=l41 lab=inp}
C {lab_pin.sym} 20 -60 0 1 {name=l42 lab=vss}
T {LVT for 0.6 V common mode. Small pair for low kick-back, L=0.3 for offset} 70 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -60 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l43 lab=fp}
C {lab_pin.sym} 320 -30 0 1 {name=l44 lab=tail}
C {lab_pin.sym} 280 -60 0 0 {name=l45 lab=inn}
C {lab_pin.sym} 320 -60 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 60 0 0 {name=M0 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 30 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 170 90 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 130 60 0 0 {name=l49 lab=clk}
C {lab_pin.sym} 170 60 0 1 {name=l50 lab=vss}
T {tail switch, W=4 for speed} 220 50 0 0 0.2 0.2 {}
T {SR latch holds the decision through reset} 700 -470 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 700 -380 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 660 -380 0 0 {name=l51 lab=outn}
C {lab_pin.sym} 740 -380 0 1 {name=l52 lab=setp}
C {sky130_stdcells/inv_1.sym} 700 -250 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 660 -250 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 740 -250 0 1 {name=l54 lab=resetp}
T {x3, x4 load outn and outp equally whatever the latch holds} 620 -200 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 850 -380 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 810 -380 0 0 {name=l55 lab=setp}
C {lab_pin.sym} 890 -380 0 1 {name=l56 lab=setn}
C {sky130_stdcells/inv_1.sym} 850 -250 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 810 -250 0 0 {name=l57 lab=resetp}
C {lab_pin.sym} 890 -250 0 1 {name=l58 lab=resetn}
C {sky130_stdcells/nand2_1.sym} 1050 -380 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 990 -400 0 0 {name=l59 lab=setn}
C {lab_pin.sym} 990 -360 0 0 {name=l60 lab=qb}
C {lab_pin.sym} 1110 -380 0 1 {name=l61 lab=out}
C {sky130_stdcells/nand2_1.sym} 1050 -250 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 990 -270 0 0 {name=l62 lab=resetn}
C {lab_pin.sym} 990 -230 0 0 {name=l63 lab=out}
C {lab_pin.sym} 1110 -250 0 1 {name=l64 lab=qb}
