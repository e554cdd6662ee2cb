v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div16: CML-to-CMOS stage and four TSPC toggle stages} 40 -120 0 0 0.4 0.4 {}
C {ipin.sym} 80 0 0 0 {name=p1 lab=i_p}
C {ipin.sym} 80 40 0 0 {name=p2 lab=i_n}
C {ipin.sym} 80 80 0 0 {name=p3 lab=ref}
C {ipin.sym} 80 120 0 0 {name=p4 lab=div_rst}
C {opin.sym} 80 160 0 0 {name=p5 lab=fb}
C {iopin.sym} 80 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} 80 240 0 0 {name=p7 lab=vss}
T {CML to CMOS} 200 30 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=CCI model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 1 {name=l1 lab=i_p}
C {lab_pin.sym} 400 130 0 1 {name=l2 lab=x0}
T {AC coupling, 55 fF} 340 150 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 100 0 0 {name=RFB L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 70 0 1 {name=l3 lab=x0}
C {lab_pin.sym} 720 130 0 1 {name=l4 lab=x1}
C {lab_pin.sym} 700 100 0 0 {name=l5 lab=vss}
T {self bias, 35 k, corner 80 MHz} 660 150 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 100 0 0 {name=CDN model=cap_mim_m3_1 W=2.0 L=2.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 70 0 1 {name=l6 lab=i_n}
C {lab_pin.sym} 1040 130 0 1 {name=l7 lab=vss}
T {i_n dummy, matches the i_p input, 9 fF} 980 150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l8 lab=x1}
C {lab_pin.sym} 380 360 0 0 {name=l9 lab=x0}
C {lab_pin.sym} 420 390 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 420 360 0 1 {name=l11 lab=vss}
T {self-biased gain stage, wide PMOS puts the trip point near 0.9 V} 340 410 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 360 0 0 {name=MP1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 330 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 700 360 0 0 {name=l13 lab=x0}
C {lab_pin.sym} 740 390 0 1 {name=l14 lab=x1}
C {lab_pin.sym} 740 360 0 1 {name=l15 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 360 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 330 0 1 {name=l16 lab=x2}
C {lab_pin.sym} 1020 360 0 0 {name=l17 lab=x1}
C {lab_pin.sym} 1060 390 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1060 360 0 1 {name=l19 lab=vss}
T {squarer} 980 410 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 360 0 0 {name=MP2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 330 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1340 360 0 0 {name=l21 lab=x1}
C {lab_pin.sym} 1380 390 0 1 {name=l22 lab=x2}
C {lab_pin.sym} 1380 360 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 360 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 330 0 1 {name=l24 lab=x3}
C {lab_pin.sym} 1660 360 0 0 {name=l25 lab=x2}
C {lab_pin.sym} 1700 390 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1700 360 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 360 0 0 {name=MP3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1980 360 0 0 {name=l29 lab=x2}
C {lab_pin.sym} 2020 390 0 1 {name=l30 lab=x3}
C {lab_pin.sym} 2020 360 0 1 {name=l31 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 620 0 0 {name=MN4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 590 0 1 {name=l32 lab=x4}
C {lab_pin.sym} 380 620 0 0 {name=l33 lab=x3}
C {lab_pin.sym} 420 650 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 420 620 0 1 {name=l35 lab=vss}
T {drives the clock gate with full-swing edges} 340 670 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 620 0 0 {name=MP4 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 590 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 700 620 0 0 {name=l37 lab=x3}
C {lab_pin.sym} 740 650 0 1 {name=l38 lab=x4}
C {lab_pin.sym} 740 620 0 1 {name=l39 lab=vdd}
T {reset sync and clock gate} 200 810 0 0 0.3 0.3 {}
C {sky130_stdcells/dfstp_1.sym} 400 880 0 0 {name=XSYNC VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 310 860 0 0 {name=l40 lab=ref}
C {lab_pin.sym} 310 880 0 0 {name=l41 lab=div_rst}
C {lab_pin.sym} 310 900 0 0 {name=l48 lab=div_rst_b}
C {lab_pin.sym} 490 860 0 1 {name=l42 lab=rst}
T {sets the reset at once, releases it on a ref edge} 340 930 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_1.sym} 200 1000 0 0 {name=XRSTIN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 1000 0 0 {name=l49 lab=div_rst}
C {lab_pin.sym} 240 1000 0 1 {name=l50 lab=div_rst_b}
C {sky130_stdcells/inv_1.sym} 720 880 0 0 {name=XRSTB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 680 880 0 0 {name=l43 lab=rst}
C {lab_pin.sym} 760 880 0 1 {name=l44 lab=rstb}
C {sky130_stdcells/dlclkp_2.sym} 400 1140 0 0 {name=XGATE VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 310 1130 0 0 {name=l45 lab=x4}
C {lab_pin.sym} 310 1150 0 0 {name=l46 lab=rstb}
C {lab_pin.sym} 490 1130 0 1 {name=l47 lab=ck1}
T {glitch-free clock gate, opens on a whole pulse} 340 1190 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1140 0 0 {name=CWC model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 1110 0 1 {name=l48 lab=ck1}
C {lab_pin.sym} 720 1170 0 1 {name=l49 lab=vss}
T {wire load, est. 3 fF} 660 1190 0 0 0.18 0.18 {}
T {toggle stage 1} 200 1330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=MP1_1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 380 1400 0 0 {name=l51 lab=s1}
C {lab_pin.sym} 420 1430 0 1 {name=l52 lab=pm1}
C {lab_pin.sym} 420 1400 0 1 {name=l53 lab=vdd}
T {TSPC toggle, Qb fed back, full size for 2 GHz and up} 340 1450 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1400 0 0 {name=MP2_1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1370 0 1 {name=l54 lab=pm1}
C {lab_pin.sym} 700 1400 0 0 {name=l55 lab=ck1}
C {lab_pin.sym} 740 1430 0 1 {name=l56 lab=a1}
C {lab_pin.sym} 740 1400 0 1 {name=l57 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1400 0 0 {name=MN1_1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l58 lab=a1}
C {lab_pin.sym} 1020 1400 0 0 {name=l59 lab=s1}
C {lab_pin.sym} 1060 1430 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1060 1400 0 1 {name=l61 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1400 0 0 {name=MP3_1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1370 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1340 1400 0 0 {name=l63 lab=ck1}
C {lab_pin.sym} 1380 1430 0 1 {name=l64 lab=b1}
C {lab_pin.sym} 1380 1400 0 1 {name=l65 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1400 0 0 {name=MN2_1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1370 0 1 {name=l66 lab=b1}
C {lab_pin.sym} 1660 1400 0 0 {name=l67 lab=a1}
C {lab_pin.sym} 1700 1430 0 1 {name=l68 lab=nm1}
C {lab_pin.sym} 1700 1400 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1400 0 0 {name=MN3_1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l70 lab=nm1}
C {lab_pin.sym} 1980 1400 0 0 {name=l71 lab=ck1}
C {lab_pin.sym} 2020 1430 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 2020 1400 0 1 {name=l73 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1660 0 0 {name=MP4_1 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1630 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 380 1660 0 0 {name=l75 lab=b1}
C {lab_pin.sym} 420 1690 0 1 {name=l76 lab=s1}
C {lab_pin.sym} 420 1660 0 1 {name=l77 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1660 0 0 {name=MN4_1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1630 0 1 {name=l78 lab=s1}
C {lab_pin.sym} 700 1660 0 0 {name=l79 lab=ck1}
C {lab_pin.sym} 740 1690 0 1 {name=l80 lab=om1}
C {lab_pin.sym} 740 1660 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1660 0 0 {name=MN5_1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1630 0 1 {name=l82 lab=om1}
C {lab_pin.sym} 1020 1660 0 0 {name=l83 lab=b1}
C {lab_pin.sym} 1060 1690 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1060 1660 0 1 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1660 0 0 {name=MNR_1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1630 0 1 {name=l86 lab=s1}
C {lab_pin.sym} 1340 1660 0 0 {name=l87 lab=rst}
C {lab_pin.sym} 1380 1690 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1380 1660 0 1 {name=l89 lab=vss}
T {reset, holds Qb low} 1300 1710 0 0 0.18 0.18 {}
T {toggle stage 2} 200 1850 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1920 0 0 {name=MP1_2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1890 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 380 1920 0 0 {name=l91 lab=s2}
C {lab_pin.sym} 420 1950 0 1 {name=l92 lab=pm2}
C {lab_pin.sym} 420 1920 0 1 {name=l93 lab=vdd}
T {later stages at 3/4 size} 340 1970 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1920 0 0 {name=MP2_2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1890 0 1 {name=l94 lab=pm2}
C {lab_pin.sym} 700 1920 0 0 {name=l95 lab=s1}
C {lab_pin.sym} 740 1950 0 1 {name=l96 lab=a2}
C {lab_pin.sym} 740 1920 0 1 {name=l97 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1920 0 0 {name=MN1_2 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1890 0 1 {name=l98 lab=a2}
C {lab_pin.sym} 1020 1920 0 0 {name=l99 lab=s2}
C {lab_pin.sym} 1060 1950 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 1060 1920 0 1 {name=l101 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1920 0 0 {name=MP3_2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1890 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1340 1920 0 0 {name=l103 lab=s1}
C {lab_pin.sym} 1380 1950 0 1 {name=l104 lab=b2}
C {lab_pin.sym} 1380 1920 0 1 {name=l105 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1920 0 0 {name=MN2_2 L=0.15 W=1.12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1890 0 1 {name=l106 lab=b2}
C {lab_pin.sym} 1660 1920 0 0 {name=l107 lab=a2}
C {lab_pin.sym} 1700 1950 0 1 {name=l108 lab=nm2}
C {lab_pin.sym} 1700 1920 0 1 {name=l109 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1920 0 0 {name=MN3_2 L=0.15 W=1.12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1890 0 1 {name=l110 lab=nm2}
C {lab_pin.sym} 1980 1920 0 0 {name=l111 lab=s1}
C {lab_pin.sym} 2020 1950 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 2020 1920 0 1 {name=l113 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2180 0 0 {name=MP4_2 L=0.15 W=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2150 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 380 2180 0 0 {name=l115 lab=b2}
C {lab_pin.sym} 420 2210 0 1 {name=l116 lab=s2}
C {lab_pin.sym} 420 2180 0 1 {name=l117 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 2180 0 0 {name=MN4_2 L=0.15 W=1.12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2150 0 1 {name=l118 lab=s2}
C {lab_pin.sym} 700 2180 0 0 {name=l119 lab=s1}
C {lab_pin.sym} 740 2210 0 1 {name=l120 lab=om2}
C {lab_pin.sym} 740 2180 0 1 {name=l121 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2180 0 0 {name=MN5_2 L=0.15 W=1.12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2150 0 1 {name=l122 lab=om2}
C {lab_pin.sym} 1020 2180 0 0 {name=l123 lab=b2}
C {lab_pin.sym} 1060 2210 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 1060 2180 0 1 {name=l125 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2180 0 0 {name=MNR_2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2150 0 1 {name=l126 lab=s2}
C {lab_pin.sym} 1340 2180 0 0 {name=l127 lab=rst}
C {lab_pin.sym} 1380 2210 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 1380 2180 0 1 {name=l129 lab=vss}
T {toggle stage 3} 200 2370 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2440 0 0 {name=MP1_3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2410 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 380 2440 0 0 {name=l131 lab=s3}
C {lab_pin.sym} 420 2470 0 1 {name=l132 lab=pm3}
C {lab_pin.sym} 420 2440 0 1 {name=l133 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 2440 0 0 {name=MP2_3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2410 0 1 {name=l134 lab=pm3}
C {lab_pin.sym} 700 2440 0 0 {name=l135 lab=s2}
C {lab_pin.sym} 740 2470 0 1 {name=l136 lab=a3}
C {lab_pin.sym} 740 2440 0 1 {name=l137 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2440 0 0 {name=MN1_3 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2410 0 1 {name=l138 lab=a3}
C {lab_pin.sym} 1020 2440 0 0 {name=l139 lab=s3}
C {lab_pin.sym} 1060 2470 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 1060 2440 0 1 {name=l141 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 2440 0 0 {name=MP3_3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2410 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 1340 2440 0 0 {name=l143 lab=s2}
C {lab_pin.sym} 1380 2470 0 1 {name=l144 lab=b3}
C {lab_pin.sym} 1380 2440 0 1 {name=l145 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2440 0 0 {name=MN2_3 L=0.15 W=1.12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2410 0 1 {name=l146 lab=b3}
C {lab_pin.sym} 1660 2440 0 0 {name=l147 lab=a3}
C {lab_pin.sym} 1700 2470 0 1 {name=l148 lab=nm3}
C {lab_pin.sym} 1700 2440 0 1 {name=l149 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2440 0 0 {name=MN3_3 L=0.15 W=1.12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2410 0 1 {name=l150 lab=nm3}
C {lab_pin.sym} 1980 2440 0 0 {name=l151 lab=s2}
C {lab_pin.sym} 2020 2470 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 2020 2440 0 1 {name=l153 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2700 0 0 {name=MP4_3 L=0.15 W=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2670 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 380 2700 0 0 {name=l155 lab=b3}
C {lab_pin.sym} 420 2730 0 1 {name=l156 lab=s3}
C {lab_pin.sym} 420 2700 0 1 {name=l157 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 2700 0 0 {name=MN4_3 L=0.15 W=1.12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2670 0 1 {name=l158 lab=s3}
C {lab_pin.sym} 700 2700 0 0 {name=l159 lab=s2}
C {lab_pin.sym} 740 2730 0 1 {name=l160 lab=om3}
C {lab_pin.sym} 740 2700 0 1 {name=l161 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2700 0 0 {name=MN5_3 L=0.15 W=1.12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2670 0 1 {name=l162 lab=om3}
C {lab_pin.sym} 1020 2700 0 0 {name=l163 lab=b3}
C {lab_pin.sym} 1060 2730 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 1060 2700 0 1 {name=l165 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2700 0 0 {name=MNR_3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2670 0 1 {name=l166 lab=s3}
C {lab_pin.sym} 1340 2700 0 0 {name=l167 lab=rst}
C {lab_pin.sym} 1380 2730 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 1380 2700 0 1 {name=l169 lab=vss}
T {toggle stage 4} 200 2890 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2960 0 0 {name=MP1_4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2930 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 380 2960 0 0 {name=l171 lab=s4}
C {lab_pin.sym} 420 2990 0 1 {name=l172 lab=pm4}
C {lab_pin.sym} 420 2960 0 1 {name=l173 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 2960 0 0 {name=MP2_4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2930 0 1 {name=l174 lab=pm4}
C {lab_pin.sym} 700 2960 0 0 {name=l175 lab=s3}
C {lab_pin.sym} 740 2990 0 1 {name=l176 lab=a4}
C {lab_pin.sym} 740 2960 0 1 {name=l177 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2960 0 0 {name=MN1_4 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2930 0 1 {name=l178 lab=a4}
C {lab_pin.sym} 1020 2960 0 0 {name=l179 lab=s4}
C {lab_pin.sym} 1060 2990 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 1060 2960 0 1 {name=l181 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 2960 0 0 {name=MP3_4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2930 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 1340 2960 0 0 {name=l183 lab=s3}
C {lab_pin.sym} 1380 2990 0 1 {name=l184 lab=b4}
C {lab_pin.sym} 1380 2960 0 1 {name=l185 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2960 0 0 {name=MN2_4 L=0.15 W=1.12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2930 0 1 {name=l186 lab=b4}
C {lab_pin.sym} 1660 2960 0 0 {name=l187 lab=a4}
C {lab_pin.sym} 1700 2990 0 1 {name=l188 lab=nm4}
C {lab_pin.sym} 1700 2960 0 1 {name=l189 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2960 0 0 {name=MN3_4 L=0.15 W=1.12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2930 0 1 {name=l190 lab=nm4}
C {lab_pin.sym} 1980 2960 0 0 {name=l191 lab=s3}
C {lab_pin.sym} 2020 2990 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 2020 2960 0 1 {name=l193 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 3220 0 0 {name=MP4_4 L=0.15 W=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3190 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 380 3220 0 0 {name=l195 lab=b4}
C {lab_pin.sym} 420 3250 0 1 {name=l196 lab=s4}
C {lab_pin.sym} 420 3220 0 1 {name=l197 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 3220 0 0 {name=MN4_4 L=0.15 W=1.12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3190 0 1 {name=l198 lab=s4}
C {lab_pin.sym} 700 3220 0 0 {name=l199 lab=s3}
C {lab_pin.sym} 740 3250 0 1 {name=l200 lab=om4}
C {lab_pin.sym} 740 3220 0 1 {name=l201 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3220 0 0 {name=MN5_4 L=0.15 W=1.12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3190 0 1 {name=l202 lab=om4}
C {lab_pin.sym} 1020 3220 0 0 {name=l203 lab=b4}
C {lab_pin.sym} 1060 3250 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 1060 3220 0 1 {name=l205 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 3220 0 0 {name=MNR_4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 3190 0 1 {name=l206 lab=s4}
C {lab_pin.sym} 1340 3220 0 0 {name=l207 lab=rst}
C {lab_pin.sym} 1380 3250 0 1 {name=l208 lab=vss}
C {lab_pin.sym} 1380 3220 0 1 {name=l209 lab=vss}
T {output buffer} 200 3410 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 400 3480 0 0 {name=XOB1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 3480 0 0 {name=l210 lab=s4}
C {lab_pin.sym} 440 3480 0 1 {name=l211 lab=fbb}
T {keeps the PFD load off the last stage} 340 3530 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_2.sym} 720 3480 0 0 {name=XOB2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 680 3480 0 0 {name=l212 lab=fbb}
C {lab_pin.sym} 760 3480 0 1 {name=l213 lab=fb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 3480 0 0 {name=CWF model=cap_mim_m3_1 W=1.4 L=1.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 3450 0 1 {name=l214 lab=fb}
C {lab_pin.sym} 1040 3510 0 1 {name=l215 lab=vss}
T {wire load, est. 5 fF} 980 3530 0 0 0.18 0.18 {}
