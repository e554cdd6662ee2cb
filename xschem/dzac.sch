v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -700 -360 0 0 {name=p2 lab=com_q}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=passed}
C {ipin.sym} -700 -280 0 0 {name=p4 lab=n0_0}
C {ipin.sym} -700 -240 0 0 {name=p5 lab=n0_1}
C {ipin.sym} -700 -200 0 0 {name=p6 lab=n0_2}
C {ipin.sym} -700 -160 0 0 {name=p7 lab=dzac_en}
C {opin.sym} -700 -120 0 0 {name=p8 lab=en}
C {iopin.sym} -700 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -700 -40 0 0 {name=p10 lab=vss}
C {sky130_stdcells/clkbuf_2.sym} -400 -400 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 -400 0 0 {name=l11 lab=clk}
C {lab_pin.sym} -360 -400 0 1 {name=l12 lab=clki}
T {drives eight clock pins} -480 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -250 -370 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -250 -400 0 1 {name=l13 lab=clki}
C {lab_pin.sym} -250 -340 0 1 {name=l14 lab=vss}
T {wire load, est. 10 fF} -220 -380 0 0 0.2 0.2 {}
T {passed catch} -450 -250 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} -400 -150 0 0 {name=x21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 -150 0 0 {name=l15 lab=passed}
C {lab_pin.sym} -360 -150 0 1 {name=l16 lab=passed_late}
T {stretches the set past the capture time of q1, so a short pulse that ends near a clock edge is never cleared unseen} -480 -70 0 0 0.2 0.2 {}
C {sky130_stdcells/o21ai_1.sym} -200 -190 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -280 -230 0 0 {name=l17 lab=passed}
C {lab_pin.sym} -280 -190 0 0 {name=l18 lab=passed_late}
C {lab_pin.sym} -280 -150 0 0 {name=l19 lab=dzac_en}
C {lab_pin.sym} -120 -190 0 1 {name=l20 lab=catch_set_n}
C {sky130_stdcells/dfbbp_1.sym} 50 -190 0 0 {name=x23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 -220 0 0 {name=l21 lab=clki}
C {lab_pin.sym} -40 -200 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -40 -180 0 0 {name=l80 lab=dzac_en}
C {lab_pin.sym} -40 -160 0 0 {name=l23 lab=catch_set_n}
C {lab_pin.sym} 140 -220 0 1 {name=l24 lab=caught}
C {lab_pin.sym} 140 -200 0 1 {name=l81 lab=caught_n}
T {cleared by the first clock edge after the set is released, and held clear while dzac_en is low, so a power-up state never reaches en} -30 -120 0 0 0.2 0.2 {}
T {hit history} 250 -450 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 300 -380 0 0 {name=x24 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 240 -400 0 0 {name=l25 lab=com_q}
C {lab_pin.sym} 240 -360 0 0 {name=l26 lab=caught}
C {lab_pin.sym} 360 -380 0 1 {name=l27 lab=hit}
C {sky130_stdcells/dfrtp_1.sym} 630 -380 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 540 -400 0 0 {name=l28 lab=clki}
C {lab_pin.sym} 540 -380 0 0 {name=l29 lab=hit}
C {lab_pin.sym} 540 -360 0 0 {name=l30 lab=dzac_en}
C {lab_pin.sym} 720 -400 0 1 {name=l31 lab=q1}
C {sky130_stdcells/dfrtp_1.sym} 860 -380 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 770 -400 0 0 {name=l32 lab=clki}
C {lab_pin.sym} 770 -380 0 0 {name=l33 lab=q1}
C {lab_pin.sym} 770 -360 0 0 {name=l34 lab=dzac_en}
C {lab_pin.sym} 950 -400 0 1 {name=l35 lab=q2}
C {sky130_stdcells/dfrtp_1.sym} 1090 -380 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1000 -400 0 0 {name=l36 lab=clki}
C {lab_pin.sym} 1000 -380 0 0 {name=l37 lab=q2}
C {lab_pin.sym} 1000 -360 0 0 {name=l38 lab=dzac_en}
C {lab_pin.sym} 1180 -400 0 1 {name=l39 lab=q3}
C {sky130_stdcells/dfrtp_1.sym} 1320 -380 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1230 -400 0 0 {name=l40 lab=clki}
C {lab_pin.sym} 1230 -380 0 0 {name=l41 lab=q3}
C {lab_pin.sym} 1230 -360 0 0 {name=l42 lab=dzac_en}
C {lab_pin.sym} 1410 -400 0 1 {name=l43 lab=q4}
C {sky130_stdcells/dfrtp_1.sym} 1550 -380 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 -400 0 0 {name=l44 lab=clki}
C {lab_pin.sym} 1460 -380 0 0 {name=l45 lab=q4}
C {lab_pin.sym} 1460 -360 0 0 {name=l46 lab=dzac_en}
C {lab_pin.sym} 1640 -400 0 1 {name=l47 lab=q5}
C {sky130_stdcells/dfrtp_1.sym} 1780 -380 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1690 -400 0 0 {name=l48 lab=clki}
C {lab_pin.sym} 1690 -380 0 0 {name=l49 lab=q5}
C {lab_pin.sym} 1690 -360 0 0 {name=l50 lab=dzac_en}
C {lab_pin.sym} 1870 -400 0 1 {name=l51 lab=q6}
C {sky130_stdcells/dfrtp_1.sym} 2010 -380 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1920 -400 0 0 {name=l52 lab=clki}
C {lab_pin.sym} 1920 -380 0 0 {name=l53 lab=q6}
C {lab_pin.sym} 1920 -360 0 0 {name=l54 lab=dzac_en}
C {lab_pin.sym} 2100 -400 0 1 {name=l55 lab=q7}
T {only q1 samples the asynchronous catch} 600 -320 0 0 0.2 0.2 {}
T {N0 decode, 0 acts as 1} 250 -20 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 300 60 0 0 {name=x30 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 240 40 0 0 {name=l56 lab=n0_1}
C {lab_pin.sym} 240 80 0 0 {name=l57 lab=n0_2}
C {lab_pin.sym} 360 60 0 1 {name=l58 lab=ge2}
C {sky130_stdcells/a21o_1.sym} 550 60 0 0 {name=x31 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 470 20 0 0 {name=l59 lab=n0_1}
C {lab_pin.sym} 470 60 0 0 {name=l60 lab=n0_0}
C {lab_pin.sym} 470 100 0 0 {name=l61 lab=n0_2}
C {lab_pin.sym} 630 60 0 1 {name=l62 lab=ge3}
C {sky130_stdcells/o21a_1.sym} 800 60 0 0 {name=x32 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 720 20 0 0 {name=l63 lab=n0_1}
C {lab_pin.sym} 720 60 0 0 {name=l64 lab=n0_0}
C {lab_pin.sym} 720 100 0 0 {name=l65 lab=n0_2}
C {lab_pin.sym} 880 60 0 1 {name=l66 lab=ge5}
C {sky130_stdcells/and2_1.sym} 1050 60 0 0 {name=x33 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 990 40 0 0 {name=l67 lab=n0_1}
C {lab_pin.sym} 990 80 0 0 {name=l68 lab=n0_2}
C {lab_pin.sym} 1110 60 0 1 {name=l69 lab=ge6}
C {sky130_stdcells/and3_1.sym} 1300 60 0 0 {name=x34 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1240 20 0 0 {name=l70 lab=n0_0}
C {lab_pin.sym} 1240 60 0 0 {name=l71 lab=n0_1}
C {lab_pin.sym} 1240 100 0 0 {name=l72 lab=n0_2}
C {lab_pin.sym} 1360 60 0 1 {name=l73 lab=ge7}
T {window of the last N0 edges} 250 220 0 0 0.2 0.2 {}
C {sky130_stdcells/a22o_1.sym} 350 340 0 0 {name=x35 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 270 280 0 0 {name=l74 lab=q2}
C {lab_pin.sym} 270 320 0 0 {name=l75 lab=ge2}
C {lab_pin.sym} 270 360 0 0 {name=l76 lab=q3}
C {lab_pin.sym} 270 400 0 0 {name=l77 lab=ge3}
C {lab_pin.sym} 430 340 0 1 {name=l78 lab=held23}
C {sky130_stdcells/a22o_1.sym} 600 340 0 0 {name=x36 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 520 280 0 0 {name=l79 lab=q4}
C {lab_pin.sym} 520 320 0 0 {name=l80 lab=n0_2}
C {lab_pin.sym} 520 360 0 0 {name=l81 lab=q5}
C {lab_pin.sym} 520 400 0 0 {name=l82 lab=ge5}
C {lab_pin.sym} 680 340 0 1 {name=l83 lab=held45}
C {sky130_stdcells/a22o_1.sym} 850 340 0 0 {name=x37 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 770 280 0 0 {name=l84 lab=q6}
C {lab_pin.sym} 770 320 0 0 {name=l85 lab=ge6}
C {lab_pin.sym} 770 360 0 0 {name=l86 lab=q7}
C {lab_pin.sym} 770 400 0 0 {name=l87 lab=ge7}
C {lab_pin.sym} 930 340 0 1 {name=l88 lab=held67}
C {sky130_stdcells/or4_1.sym} 1100 340 0 0 {name=x38 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1040 280 0 0 {name=l89 lab=q1}
C {lab_pin.sym} 1040 320 0 0 {name=l90 lab=held23}
C {lab_pin.sym} 1040 360 0 0 {name=l91 lab=held45}
C {lab_pin.sym} 1040 400 0 0 {name=l92 lab=held67}
C {lab_pin.sym} 1160 340 0 1 {name=l93 lab=held}
C {sky130_stdcells/o21a_2.sym} 1350 340 0 0 {name=x39 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1270 300 0 0 {name=l94 lab=hit}
C {lab_pin.sym} 1270 340 0 0 {name=l95 lab=held}
C {lab_pin.sym} 1270 380 0 0 {name=l96 lab=dzac_en}
C {lab_pin.sym} 1430 340 0 1 {name=l97 lab=en}
T {com_q and the catch reach en through two gates} 1270 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 370 0 0 {name=C2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 340 0 1 {name=l98 lab=en}
C {lab_pin.sym} 1500 400 0 1 {name=l99 lab=vss}
T {wire load, est. 10 fF} 1530 360 0 0 0.2 0.2 {}
