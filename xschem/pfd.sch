v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=fb}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=fll_on}
C {opin.sym} -300 -240 0 0 {name=p5 lab=up}
C {opin.sym} -300 -200 0 0 {name=p6 lab=dn}
C {opin.sym} -300 -160 0 0 {name=p7 lab=passed}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
T {three-state PFD, held in reset until armed} 0 -560 0 0 0.2 0.2 {}
T {armed on the first falling ref edge after fll_on rises, so the PFD's first edge is the nearer one:} 0 -760 0 0 0.2 0.2 {}
T {ref for fb in the first half period. An fb edge between fll_on and that fall is never taken.} 0 -740 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtn_1.sym} 100 -650 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 10 -670 0 0 {name=l238 lab=ref}
C {lab_pin.sym} 10 -650 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 10 -630 0 0 {name=l240 lab=fll_on}
C {lab_pin.sym} 190 -670 0 1 {name=l241 lab=armed}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -650 0 0 {name=C24 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -680 0 0 {name=l242 lab=armed}
C {lab_pin.sym} 400 -620 0 0 {name=l243 lab=vss}
T {wire load to the reset gate and both gate clears, est. 5 fF} 440 -610 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 100 -400 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 10 -420 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 10 -400 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 10 -380 0 0 {name=l12 lab=reset_b}
C {lab_pin.sym} 190 -420 0 1 {name=l13 lab=up_raw}
C {sky130_stdcells/dfrtp_1.sym} 100 -250 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 10 -270 0 0 {name=l14 lab=fb}
C {lab_pin.sym} 10 -250 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 10 -230 0 0 {name=l16 lab=reset_b}
C {lab_pin.sym} 190 -270 0 1 {name=l17 lab=down_raw}
C {sky130_stdcells/nand2_1.sym} 400 -330 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 -350 0 0 {name=l18 lab=up_raw}
C {lab_pin.sym} 340 -310 0 0 {name=l19 lab=down_raw}
C {lab_pin.sym} 460 -330 0 1 {name=l20 lab=both_b}
C {sky130_stdcells/inv_1.sym} 600 -330 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 -330 0 0 {name=l21 lab=both_b}
C {lab_pin.sym} 640 -330 0 1 {name=l22 lab=both_delay1}
C {sky130_stdcells/inv_1.sym} 750 -330 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 710 -330 0 0 {name=l23 lab=both_delay1}
C {lab_pin.sym} 790 -330 0 1 {name=l24 lab=both_delay2}
C {sky130_stdcells/and2_1.sym} 950 -330 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 890 -350 0 0 {name=l25 lab=both_delay2}
C {lab_pin.sym} 890 -310 0 0 {name=l26 lab=armed}
C {lab_pin.sym} 1010 -330 0 1 {name=l27 lab=reset_b}
T {reset delay, so both flops clear before either releases} 890 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -350 0 0 {name=C20 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -380 0 0 {name=l28 lab=up_raw}
C {lab_pin.sym} 1300 -320 0 0 {name=l29 lab=vss}
T {wire load, est. 5 fF} 1340 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -350 0 0 {name=C21 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -380 0 0 {name=l30 lab=down_raw}
C {lab_pin.sym} 1500 -320 0 0 {name=l31 lab=vss}
T {wire load, est. 5 fF} 1540 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -350 0 0 {name=C22 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -380 0 0 {name=l32 lab=reset_b}
C {lab_pin.sym} 1700 -320 0 0 {name=l33 lab=vss}
T {wire load, est. 5 fF} 1740 -310 0 0 0.2 0.2 {}
T {net error: UP and not DN, DN and not UP} 0 -160 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 400 -100 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 -120 0 0 {name=l34 lab=down_raw}
C {lab_pin.sym} 340 -80 0 0 {name=l35 lab=up_raw}
C {lab_pin.sym} 460 -100 0 1 {name=l36 lab=up_only}
C {sky130_stdcells/and2b_1.sym} 400 50 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 30 0 0 {name=l37 lab=up_raw}
C {lab_pin.sym} 340 70 0 0 {name=l38 lab=down_raw}
C {lab_pin.sym} 460 50 0 1 {name=l39 lab=down_only}
T {dead-zone gate, up} 0 220 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 100 300 0 0 {name=xup_inv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 300 0 0 {name=l40 lab=up_only}
C {lab_pin.sym} 140 300 0 1 {name=l41 lab=up_only_b}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l42 lab=up_early_top}
C {lab_pin.sym} 280 300 0 0 {name=l43 lab=up_only_b}
C {lab_pin.sym} 320 270 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 320 300 0 1 {name=l45 lab=vdd}
T {switch, Ron small against R} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 360 0 0 {name=R1 L=19.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 330 0 0 {name=l46 lab=up_early_top}
C {lab_pin.sym} 500 390 0 0 {name=l47 lab=up_early_ramp}
C {lab_pin.sym} 480 360 0 0 {name=l48 lab=vss}
T {L=19.6, about 23 kOhm, sets t_DZ = 2.5 ns with the varactor and the release branch's load} 540 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 430 0 0 {name=M2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 400 0 1 {name=l49 lab=up_early_ramp}
C {lab_pin.sym} 680 430 0 0 {name=l50 lab=up_only_b}
C {lab_pin.sym} 720 460 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 720 430 0 1 {name=l52 lab=vss}
T {resets the ramp to 0 V between pulses} 740 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 900 360 0 0 {name=C1 model=cap_var_lvt W=10 L=2.25 VM=1 spiceprefix=X}
C {lab_pin.sym} 900 330 0 0 {name=l53 lab=up_early_ramp}
C {lab_pin.sym} 900 390 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 860 380 0 0 {name=l55 lab=vss}
T {varactor (about 0.2 pF), not MIM: its C drops at ss and rises at ff,} 940 400 0 0 0.2 0.2 {}
T {which cancels the resistor spread (t_DZ within a few % over corners)} 940 420 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 360 0 0 {name=xup_early_done_b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 360 0 0 {name=l56 lab=up_early_ramp}
C {lab_pin.sym} 1240 360 0 1 {name=l57 lab=up_early_done_b}
T {inv_1 threshold, about 0.45 vdd} 1140 400 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1500 300 0 0 {name=xup_set VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1440 280 0 0 {name=l58 lab=up_only_b}
C {lab_pin.sym} 1440 320 0 0 {name=l59 lab=up_early_done_b}
C {lab_pin.sym} 1560 300 0 1 {name=l60 lab=up_set}
C {sky130_stdcells/nor2_1.sym} 1750 300 0 0 {name=xup_latch1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1690 280 0 0 {name=l61 lab=up_set}
C {lab_pin.sym} 1690 320 0 0 {name=l62 lab=up_flag}
C {lab_pin.sym} 1810 300 0 1 {name=l63 lab=up_flag_b}
C {sky130_stdcells/nor2_1.sym} 2000 300 0 0 {name=xup_latch2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1940 280 0 0 {name=l64 lab=up_clear}
C {lab_pin.sym} 1940 320 0 0 {name=l65 lab=up_flag_b}
C {lab_pin.sym} 2060 300 0 1 {name=l66 lab=up_flag}
C {sky130_stdcells/nand2_1.sym} 100 600 0 0 {name=xup_late VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 40 580 0 0 {name=l67 lab=up_flag}
C {lab_pin.sym} 40 620 0 0 {name=l68 lab=up_only_b}
C {lab_pin.sym} 160 600 0 1 {name=l69 lab=up_late_gate}
T {trailing timer runs while the flag is set and the pulse has ended} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M3 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l70 lab=up_late_top}
C {lab_pin.sym} 280 600 0 0 {name=l71 lab=up_late_gate}
C {lab_pin.sym} 320 570 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 320 600 0 1 {name=l73 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 660 0 0 {name=R3 L=19.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 630 0 0 {name=l74 lab=up_late_top}
C {lab_pin.sym} 500 690 0 0 {name=l75 lab=up_late_ramp}
C {lab_pin.sym} 480 660 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 730 0 0 {name=M4 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 700 0 1 {name=l77 lab=up_late_ramp}
C {lab_pin.sym} 680 730 0 0 {name=l78 lab=up_late_gate}
C {lab_pin.sym} 720 760 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 720 730 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 900 660 0 0 {name=C3 model=cap_var_lvt W=10 L=2.25 VM=1 spiceprefix=X}
C {lab_pin.sym} 900 630 0 0 {name=l81 lab=up_late_ramp}
C {lab_pin.sym} 900 690 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 860 680 0 0 {name=l83 lab=vss}
C {sky130_stdcells/inv_1.sym} 1200 660 0 0 {name=xup_late_done_b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 660 0 0 {name=l84 lab=up_late_ramp}
C {lab_pin.sym} 1240 660 0 1 {name=l85 lab=up_late_done_b}
T {matched copy of the up leading-edge timer (M1, R1, M2, C1)} 300 540 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1500 600 0 0 {name=xup_clear VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1440 580 0 0 {name=l86 lab=up_late_done_b}
C {lab_pin.sym} 1440 620 0 0 {name=l87 lab=armed}
C {lab_pin.sym} 1560 600 0 1 {name=l88 lab=up_clear}
T {dead-zone gate, down} 0 920 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 100 1000 0 0 {name=xdown_inv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 1000 0 0 {name=l89 lab=down_only}
C {lab_pin.sym} 140 1000 0 1 {name=l90 lab=down_only_b}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=M5 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1030 0 1 {name=l91 lab=down_early_top}
C {lab_pin.sym} 280 1000 0 0 {name=l92 lab=down_only_b}
C {lab_pin.sym} 320 970 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 320 1000 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1060 0 0 {name=R5 L=19.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 1030 0 0 {name=l95 lab=down_early_top}
C {lab_pin.sym} 500 1090 0 0 {name=l96 lab=down_early_ramp}
C {lab_pin.sym} 480 1060 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1130 0 0 {name=M6 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1100 0 1 {name=l98 lab=down_early_ramp}
C {lab_pin.sym} 680 1130 0 0 {name=l99 lab=down_only_b}
C {lab_pin.sym} 720 1160 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 720 1130 0 1 {name=l101 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 900 1060 0 0 {name=C5 model=cap_var_lvt W=10 L=2.25 VM=1 spiceprefix=X}
C {lab_pin.sym} 900 1030 0 0 {name=l102 lab=down_early_ramp}
C {lab_pin.sym} 900 1090 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 860 1080 0 0 {name=l104 lab=vss}
C {sky130_stdcells/inv_1.sym} 1200 1060 0 0 {name=xdown_early_done_b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 1060 0 0 {name=l105 lab=down_early_ramp}
C {lab_pin.sym} 1240 1060 0 1 {name=l106 lab=down_early_done_b}
T {matched copy of the up leading-edge timer (M1, R1, M2, C1)} 300 940 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1500 1000 0 0 {name=xdown_set VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1440 980 0 0 {name=l107 lab=down_only_b}
C {lab_pin.sym} 1440 1020 0 0 {name=l108 lab=down_early_done_b}
C {lab_pin.sym} 1560 1000 0 1 {name=l109 lab=down_set}
C {sky130_stdcells/nor2_1.sym} 1750 1000 0 0 {name=xdown_latch1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1690 980 0 0 {name=l110 lab=down_set}
C {lab_pin.sym} 1690 1020 0 0 {name=l111 lab=down_flag}
C {lab_pin.sym} 1810 1000 0 1 {name=l112 lab=down_flag_b}
C {sky130_stdcells/nor2_1.sym} 2000 1000 0 0 {name=xdown_latch2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1940 980 0 0 {name=l113 lab=down_clear}
C {lab_pin.sym} 1940 1020 0 0 {name=l114 lab=down_flag_b}
C {lab_pin.sym} 2060 1000 0 1 {name=l115 lab=down_flag}
C {sky130_stdcells/nand2_1.sym} 100 1300 0 0 {name=xdown_late VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 40 1280 0 0 {name=l116 lab=down_flag}
C {lab_pin.sym} 40 1320 0 0 {name=l117 lab=down_only_b}
C {lab_pin.sym} 160 1300 0 1 {name=l118 lab=down_late_gate}
T {trailing timer runs while the flag is set and the pulse has ended} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=M7 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1330 0 1 {name=l119 lab=down_late_top}
C {lab_pin.sym} 280 1300 0 0 {name=l120 lab=down_late_gate}
C {lab_pin.sym} 320 1270 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 320 1300 0 1 {name=l122 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1360 0 0 {name=R7 L=19.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 1330 0 0 {name=l123 lab=down_late_top}
C {lab_pin.sym} 500 1390 0 0 {name=l124 lab=down_late_ramp}
C {lab_pin.sym} 480 1360 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1430 0 0 {name=M8 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1400 0 1 {name=l126 lab=down_late_ramp}
C {lab_pin.sym} 680 1430 0 0 {name=l127 lab=down_late_gate}
C {lab_pin.sym} 720 1460 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 720 1430 0 1 {name=l129 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 900 1360 0 0 {name=C7 model=cap_var_lvt W=10 L=2.25 VM=1 spiceprefix=X}
C {lab_pin.sym} 900 1330 0 0 {name=l130 lab=down_late_ramp}
C {lab_pin.sym} 900 1390 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 860 1380 0 0 {name=l132 lab=vss}
C {sky130_stdcells/inv_1.sym} 1200 1360 0 0 {name=xdown_late_done_b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 1360 0 0 {name=l133 lab=down_late_ramp}
C {lab_pin.sym} 1240 1360 0 1 {name=l134 lab=down_late_done_b}
T {matched copy of the up leading-edge timer (M1, R1, M2, C1)} 300 1240 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1500 1300 0 0 {name=xdown_clear VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1440 1280 0 0 {name=l135 lab=down_late_done_b}
C {lab_pin.sym} 1440 1320 0 0 {name=l136 lab=armed}
C {lab_pin.sym} 1560 1300 0 1 {name=l137 lab=down_clear}
T {en high: raw PFD pulses; en low: gated whole pulses} 2300 220 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 2400 300 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2360 280 0 0 {name=l138 lab=up_flag}
C {lab_pin.sym} 2360 320 0 0 {name=l139 lab=up_raw}
C {lab_pin.sym} 2360 360 0 0 {name=l140 lab=en}
C {lab_pin.sym} 2440 300 0 1 {name=l141 lab=up}
C {sky130_stdcells/mux2_1.sym} 2400 1000 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2360 980 0 0 {name=l142 lab=down_flag}
C {lab_pin.sym} 2360 1020 0 0 {name=l143 lab=down_raw}
C {lab_pin.sym} 2360 1060 0 0 {name=l144 lab=en}
C {lab_pin.sym} 2440 1000 0 1 {name=l145 lab=dn}
C {sky130_stdcells/or2_1.sym} 2400 700 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2340 680 0 0 {name=l146 lab=up_flag}
C {lab_pin.sym} 2340 720 0 0 {name=l147 lab=down_flag}
C {lab_pin.sym} 2460 700 0 1 {name=l148 lab=passed}
C {code_shown.sym} 2300 1400 0 0 {name=s1 only_toplevel=false value=".nodeset v(up_early_ramp)=0 v(up_late_ramp)=0 v(down_early_ramp)=0 v(down_late_ramp)=0 v(armed)=0"}
T {starting guess only: a wild first iterate overflows the varactor model (cosh)} 2300 1360 0 0 0.2 0.2 {}
T {release threshold: while en is high each timer also charges through a second branch} 2700 220 0 0 0.2 0.2 {}
T {switch, Ron under 2% of the branch} 2840 340 0 0 0.2 0.2 {}
T {L=140, about 157 kOhm, in parallel with R1 gives t_rel = 0.91 t_DZ;} 3040 400 0 0 0.2 0.2 {}
T {same resistor type as R1, so the ratio holds over corners} 3040 420 0 0 0.2 0.2 {}
T {matched copies of M9 and R9 on the other three timers} 3040 640 0 0 0.2 0.2 {}
T {one inverter for the four switches} 2700 1660 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2800 1700 0 0 {name=xen_inv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2760 1700 0 0 {name=l200 lab=en}
C {lab_pin.sym} 2840 1700 0 1 {name=l201 lab=en_b}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=M9 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 330 0 1 {name=l202 lab=up_early_release_top}
C {lab_pin.sym} 2780 300 0 0 {name=l203 lab=en_b}
C {lab_pin.sym} 2820 270 0 1 {name=l204 lab=up_early_top}
C {lab_pin.sym} 2820 300 0 1 {name=l205 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 360 0 0 {name=R9 L=140 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 330 0 0 {name=l206 lab=up_early_release_top}
C {lab_pin.sym} 3000 390 0 0 {name=l207 lab=up_early_ramp}
C {lab_pin.sym} 2980 360 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=M10 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 630 0 1 {name=l209 lab=up_late_release_top}
C {lab_pin.sym} 2780 600 0 0 {name=l210 lab=en_b}
C {lab_pin.sym} 2820 570 0 1 {name=l211 lab=up_late_top}
C {lab_pin.sym} 2820 600 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 660 0 0 {name=R10 L=140 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 630 0 0 {name=l213 lab=up_late_release_top}
C {lab_pin.sym} 3000 690 0 0 {name=l214 lab=up_late_ramp}
C {lab_pin.sym} 2980 660 0 0 {name=l215 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1000 0 0 {name=M11 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1030 0 1 {name=l216 lab=down_early_release_top}
C {lab_pin.sym} 2780 1000 0 0 {name=l217 lab=en_b}
C {lab_pin.sym} 2820 970 0 1 {name=l218 lab=down_early_top}
C {lab_pin.sym} 2820 1000 0 1 {name=l219 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 1060 0 0 {name=R11 L=140 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 1030 0 0 {name=l220 lab=down_early_release_top}
C {lab_pin.sym} 3000 1090 0 0 {name=l221 lab=down_early_ramp}
C {lab_pin.sym} 2980 1060 0 0 {name=l222 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1300 0 0 {name=M12 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1330 0 1 {name=l223 lab=down_late_release_top}
C {lab_pin.sym} 2780 1300 0 0 {name=l224 lab=en_b}
C {lab_pin.sym} 2820 1270 0 1 {name=l225 lab=down_late_top}
C {lab_pin.sym} 2820 1300 0 1 {name=l226 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 1360 0 0 {name=R12 L=140 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 1330 0 0 {name=l227 lab=down_late_release_top}
C {lab_pin.sym} 3000 1390 0 0 {name=l228 lab=down_late_ramp}
C {lab_pin.sym} 2980 1360 0 0 {name=l229 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1730 0 0 {name=C23 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 1700 0 0 {name=l236 lab=en_b}
C {lab_pin.sym} 3000 1760 0 0 {name=l237 lab=vss}
T {wire load to the four switches, est. 5 fF} 3040 1770 0 0 0.2 0.2 {}
