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
T {three-state PFD} 0 -560 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 100 -400 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 10 -420 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 10 -400 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 10 -380 0 0 {name=l12 lab=rstb}
C {lab_pin.sym} 190 -420 0 1 {name=l13 lab=upq}
C {sky130_stdcells/dfrtp_1.sym} 100 -250 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 10 -270 0 0 {name=l14 lab=fb}
C {lab_pin.sym} 10 -250 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 10 -230 0 0 {name=l16 lab=rstb}
C {lab_pin.sym} 190 -270 0 1 {name=l17 lab=dnq}
C {sky130_stdcells/nand2_1.sym} 400 -330 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 -350 0 0 {name=l18 lab=upq}
C {lab_pin.sym} 340 -310 0 0 {name=l19 lab=dnq}
C {lab_pin.sym} 460 -330 0 1 {name=l20 lab=both_b}
C {sky130_stdcells/inv_1.sym} 600 -330 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 -330 0 0 {name=l21 lab=both_b}
C {lab_pin.sym} 640 -330 0 1 {name=l22 lab=both_d1}
C {sky130_stdcells/inv_1.sym} 750 -330 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 710 -330 0 0 {name=l23 lab=both_d1}
C {lab_pin.sym} 790 -330 0 1 {name=l24 lab=both_d2}
C {sky130_stdcells/and2_1.sym} 950 -330 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 890 -350 0 0 {name=l25 lab=both_d2}
C {lab_pin.sym} 890 -310 0 0 {name=l26 lab=fll_on}
C {lab_pin.sym} 1010 -330 0 1 {name=l27 lab=rstb}
T {two inverters of reset delay so both flops clear} 890 -290 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 400 -100 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 -120 0 0 {name=l28 lab=dnq}
C {lab_pin.sym} 340 -80 0 0 {name=l29 lab=upq}
C {lab_pin.sym} 460 -100 0 1 {name=l30 lab=upnet}
C {sky130_stdcells/and2b_1.sym} 400 50 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 30 0 0 {name=l31 lab=upq}
C {lab_pin.sym} 340 70 0 0 {name=l32 lab=dnq}
C {lab_pin.sym} 460 50 0 1 {name=l33 lab=dnnet}
T {dead-zone delay, up} 0 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 400 0 0 {name=R1 L=6.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 370 0 0 {name=l34 lab=upnet}
C {lab_pin.sym} 100 430 0 0 {name=l35 lab=u_rc1}
C {lab_pin.sym} 80 400 0 0 {name=l36 lab=vss}
T {6 um, with C sets a quarter of t_DZ} 140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 460 0 0 {name=C1 model=cap_mim_m3_1 W=7.0 L=7.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l37 lab=u_rc1}
C {lab_pin.sym} 220 490 0 0 {name=l38 lab=vss}
T {7x7 um MIM} 260 500 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 400 0 0 {name=xu1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 400 0 0 {name=l39 lab=u_rc1}
C {lab_pin.sym} 440 400 0 1 {name=l40 lab=u_d1}
C {sky130_fd_pr/res_high_po_0p35.sym} 550 400 0 0 {name=R2 L=6.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 550 370 0 0 {name=l41 lab=u_d1}
C {lab_pin.sym} 550 430 0 0 {name=l42 lab=u_rc2}
C {lab_pin.sym} 530 400 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 670 460 0 0 {name=C2 model=cap_mim_m3_1 W=7.0 L=7.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 670 430 0 0 {name=l44 lab=u_rc2}
C {lab_pin.sym} 670 490 0 0 {name=l45 lab=vss}
C {sky130_stdcells/inv_1.sym} 850 400 0 0 {name=xu2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 810 400 0 0 {name=l46 lab=u_rc2}
C {lab_pin.sym} 890 400 0 1 {name=l47 lab=u_d2}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 400 0 0 {name=R3 L=6.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 370 0 0 {name=l48 lab=u_d2}
C {lab_pin.sym} 1000 430 0 0 {name=l49 lab=u_rc3}
C {lab_pin.sym} 980 400 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 460 0 0 {name=C3 model=cap_mim_m3_1 W=7.0 L=7.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 430 0 0 {name=l51 lab=u_rc3}
C {lab_pin.sym} 1120 490 0 0 {name=l52 lab=vss}
C {sky130_stdcells/inv_1.sym} 1300 400 0 0 {name=xu3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1260 400 0 0 {name=l53 lab=u_rc3}
C {lab_pin.sym} 1340 400 0 1 {name=l54 lab=u_d3}
C {sky130_fd_pr/res_high_po_0p35.sym} 1450 400 0 0 {name=R4 L=6.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1450 370 0 0 {name=l55 lab=u_d3}
C {lab_pin.sym} 1450 430 0 0 {name=l56 lab=u_rc4}
C {lab_pin.sym} 1430 400 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1570 460 0 0 {name=C4 model=cap_mim_m3_1 W=7.0 L=7.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1570 430 0 0 {name=l58 lab=u_rc4}
C {lab_pin.sym} 1570 490 0 0 {name=l59 lab=vss}
C {sky130_stdcells/inv_1.sym} 1750 400 0 0 {name=xu4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1710 400 0 0 {name=l60 lab=u_rc4}
C {lab_pin.sym} 1790 400 0 1 {name=l61 lab=u_del}
C {sky130_stdcells/clkdlybuf4s15_1.sym} 100 600 0 0 {name=xu_b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 600 0 0 {name=l62 lab=u_del}
C {lab_pin.sym} 140 600 0 1 {name=l63 lab=u_late}
T {covers the flag set time} 40 640 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 350 600 0 0 {name=xu_s VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 290 580 0 0 {name=l64 lab=upnet}
C {lab_pin.sym} 290 620 0 0 {name=l65 lab=u_del}
C {lab_pin.sym} 410 600 0 1 {name=l66 lab=u_set}
C {sky130_stdcells/nor2_1.sym} 600 600 0 0 {name=xu_r VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 540 580 0 0 {name=l67 lab=upnet}
C {lab_pin.sym} 540 620 0 0 {name=l68 lab=u_late}
C {lab_pin.sym} 660 600 0 1 {name=l69 lab=u_clr}
C {sky130_stdcells/nor2_1.sym} 850 600 0 0 {name=xu_l1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 790 580 0 0 {name=l70 lab=u_set}
C {lab_pin.sym} 790 620 0 0 {name=l71 lab=u_flag}
C {lab_pin.sym} 910 600 0 1 {name=l72 lab=u_flagb}
C {sky130_stdcells/nor2_1.sym} 1100 600 0 0 {name=xu_l2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1040 580 0 0 {name=l73 lab=u_clr}
C {lab_pin.sym} 1040 620 0 0 {name=l74 lab=u_flagb}
C {lab_pin.sym} 1160 600 0 1 {name=l75 lab=u_flag}
C {sky130_stdcells/and2_1.sym} 1350 600 0 0 {name=xu_g VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1290 580 0 0 {name=l76 lab=u_late}
C {lab_pin.sym} 1290 620 0 0 {name=l77 lab=u_flag}
C {lab_pin.sym} 1410 600 0 1 {name=l78 lab=u_gated}
T {dead-zone delay, down} 0 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 900 0 0 {name=R5 L=6.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 870 0 0 {name=l79 lab=dnnet}
C {lab_pin.sym} 100 930 0 0 {name=l80 lab=d_rc1}
C {lab_pin.sym} 80 900 0 0 {name=l81 lab=vss}
T {6 um, with C sets a quarter of t_DZ} 140 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 960 0 0 {name=C5 model=cap_mim_m3_1 W=7.0 L=7.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=l82 lab=d_rc1}
C {lab_pin.sym} 220 990 0 0 {name=l83 lab=vss}
T {7x7 um MIM} 260 1000 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 900 0 0 {name=xd1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 900 0 0 {name=l84 lab=d_rc1}
C {lab_pin.sym} 440 900 0 1 {name=l85 lab=d_d1}
C {sky130_fd_pr/res_high_po_0p35.sym} 550 900 0 0 {name=R6 L=6.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 550 870 0 0 {name=l86 lab=d_d1}
C {lab_pin.sym} 550 930 0 0 {name=l87 lab=d_rc2}
C {lab_pin.sym} 530 900 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 670 960 0 0 {name=C6 model=cap_mim_m3_1 W=7.0 L=7.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 670 930 0 0 {name=l89 lab=d_rc2}
C {lab_pin.sym} 670 990 0 0 {name=l90 lab=vss}
C {sky130_stdcells/inv_1.sym} 850 900 0 0 {name=xd2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 810 900 0 0 {name=l91 lab=d_rc2}
C {lab_pin.sym} 890 900 0 1 {name=l92 lab=d_d2}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 900 0 0 {name=R7 L=6.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 870 0 0 {name=l93 lab=d_d2}
C {lab_pin.sym} 1000 930 0 0 {name=l94 lab=d_rc3}
C {lab_pin.sym} 980 900 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 960 0 0 {name=C7 model=cap_mim_m3_1 W=7.0 L=7.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 930 0 0 {name=l96 lab=d_rc3}
C {lab_pin.sym} 1120 990 0 0 {name=l97 lab=vss}
C {sky130_stdcells/inv_1.sym} 1300 900 0 0 {name=xd3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1260 900 0 0 {name=l98 lab=d_rc3}
C {lab_pin.sym} 1340 900 0 1 {name=l99 lab=d_d3}
C {sky130_fd_pr/res_high_po_0p35.sym} 1450 900 0 0 {name=R8 L=6.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1450 870 0 0 {name=l100 lab=d_d3}
C {lab_pin.sym} 1450 930 0 0 {name=l101 lab=d_rc4}
C {lab_pin.sym} 1430 900 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1570 960 0 0 {name=C8 model=cap_mim_m3_1 W=7.0 L=7.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1570 930 0 0 {name=l103 lab=d_rc4}
C {lab_pin.sym} 1570 990 0 0 {name=l104 lab=vss}
C {sky130_stdcells/inv_1.sym} 1750 900 0 0 {name=xd4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1710 900 0 0 {name=l105 lab=d_rc4}
C {lab_pin.sym} 1790 900 0 1 {name=l106 lab=d_del}
C {sky130_stdcells/clkdlybuf4s15_1.sym} 100 1100 0 0 {name=xd_b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 1100 0 0 {name=l107 lab=d_del}
C {lab_pin.sym} 140 1100 0 1 {name=l108 lab=d_late}
T {covers the flag set time} 40 1140 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 350 1100 0 0 {name=xd_s VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 290 1080 0 0 {name=l109 lab=dnnet}
C {lab_pin.sym} 290 1120 0 0 {name=l110 lab=d_del}
C {lab_pin.sym} 410 1100 0 1 {name=l111 lab=d_set}
C {sky130_stdcells/nor2_1.sym} 600 1100 0 0 {name=xd_r VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 540 1080 0 0 {name=l112 lab=dnnet}
C {lab_pin.sym} 540 1120 0 0 {name=l113 lab=d_late}
C {lab_pin.sym} 660 1100 0 1 {name=l114 lab=d_clr}
C {sky130_stdcells/nor2_1.sym} 850 1100 0 0 {name=xd_l1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 790 1080 0 0 {name=l115 lab=d_set}
C {lab_pin.sym} 790 1120 0 0 {name=l116 lab=d_flag}
C {lab_pin.sym} 910 1100 0 1 {name=l117 lab=d_flagb}
C {sky130_stdcells/nor2_1.sym} 1100 1100 0 0 {name=xd_l2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1040 1080 0 0 {name=l118 lab=d_clr}
C {lab_pin.sym} 1040 1120 0 0 {name=l119 lab=d_flagb}
C {lab_pin.sym} 1160 1100 0 1 {name=l120 lab=d_flag}
C {sky130_stdcells/and2_1.sym} 1350 1100 0 0 {name=xd_g VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1290 1080 0 0 {name=l121 lab=d_late}
C {lab_pin.sym} 1290 1120 0 0 {name=l122 lab=d_flag}
C {lab_pin.sym} 1410 1100 0 1 {name=l123 lab=d_gated}
C {sky130_stdcells/mux2_1.sym} 1800 400 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1760 380 0 0 {name=l124 lab=u_gated}
C {lab_pin.sym} 1760 420 0 0 {name=l125 lab=upq}
C {lab_pin.sym} 1760 460 0 0 {name=l126 lab=en}
C {lab_pin.sym} 1840 400 0 1 {name=l127 lab=up}
C {sky130_stdcells/mux2_1.sym} 1800 600 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1760 580 0 0 {name=l128 lab=d_gated}
C {lab_pin.sym} 1760 620 0 0 {name=l129 lab=dnq}
C {lab_pin.sym} 1760 660 0 0 {name=l130 lab=en}
C {lab_pin.sym} 1840 600 0 1 {name=l131 lab=dn}
C {sky130_stdcells/or2_1.sym} 1800 800 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1740 780 0 0 {name=l132 lab=u_flag}
C {lab_pin.sym} 1740 820 0 0 {name=l133 lab=d_flag}
C {lab_pin.sym} 1860 800 0 1 {name=l134 lab=passed}
