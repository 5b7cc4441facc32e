v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 80 0 0 {name=p3 lab=ref}
C {ipin.sym} -700 120 0 0 {name=p4 lab=fb}
C {ipin.sym} -700 160 0 0 {name=p5 lab=pfd_en}
C {opin.sym} -700 200 0 0 {name=p6 lab=up}
C {opin.sym} -700 240 0 0 {name=p7 lab=dn}
C {opin.sym} -700 280 0 0 {name=p8 lab=wide}
C {ipin.sym} -700 320 0 0 {name=p9 lab=lim}
T {Tristate core} -100 -120 0 0 0.3 0.3 {}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=XUP VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=rstb}
C {lab_pin.sym} 90 -20 0 1 {name=l4 lab=up_fast}
T {sets on ref} -60 45 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 0 160 0 0 {name=XDN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 140 0 0 {name=l5 lab=fb}
C {lab_pin.sym} -90 160 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -90 180 0 0 {name=l7 lab=rstb}
C {lab_pin.sym} 90 140 0 1 {name=l8 lab=dn_fast}
T {sets on fb} -60 205 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 300 0 0 0 {name=XBOTH VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 -20 0 0 {name=l9 lab=up_fast}
C {lab_pin.sym} 240 20 0 0 {name=l10 lab=dn_fast}
C {lab_pin.sym} 360 0 0 1 {name=l11 lab=both_b}
T {smallest gate, local load} 240 45 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd1_1.sym} 460 0 0 0 {name=XRD1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=both_b}
C {lab_pin.sym} 500 0 0 1 {name=l13 lab=both_b1}
T {reset delay, two stages} 400 30 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd1_1.sym} 580 0 0 0 {name=XRD2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 0 0 0 {name=l14 lab=both_b1}
C {lab_pin.sym} 620 0 0 1 {name=l15 lab=both_b_late}
T {about 0.13 ns each} 520 50 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 760 20 0 0 {name=XRST VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 700 0 0 0 {name=l16 lab=both_b_late}
C {lab_pin.sym} 700 40 0 0 {name=l17 lab=pfd_en}
C {lab_pin.sym} 820 20 0 1 {name=l18 lab=rstb}
T {pfd_en low holds reset} 700 65 0 0 0.2 0.2 {}
T {Up delay to the pump} -100 320 0 0 0.3 0.3 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 0 400 0 0 {name=XUPD1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 400 0 0 {name=l19 lab=up_fast}
C {lab_pin.sym} 40 400 0 1 {name=l20 lab=up_d1}
T {symmetric edges, keeps short pulses} -60 430 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 120 400 0 0 {name=XUPD2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 80 400 0 0 {name=l21 lab=up_d1}
C {lab_pin.sym} 160 400 0 1 {name=l22 lab=up_d2}
T {_1, one fanout} 60 455 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 240 400 0 0 {name=XUPD3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 200 400 0 0 {name=l23 lab=up_d2}
C {lab_pin.sym} 280 400 0 1 {name=l24 lab=up_d3}
T {_1, one fanout} 180 430 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 360 400 0 0 {name=XUPD4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 320 400 0 0 {name=l25 lab=up_d3}
C {lab_pin.sym} 400 400 0 1 {name=l26 lab=up_d4}
T {_1, one fanout} 300 455 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 480 400 0 0 {name=XUPD5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 440 400 0 0 {name=l27 lab=up_d4}
C {lab_pin.sym} 520 400 0 1 {name=l28 lab=up_d5}
T {_1, one fanout} 420 430 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 600 400 0 0 {name=XUPD6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 400 0 0 {name=l29 lab=up_d5}
C {lab_pin.sym} 640 400 0 1 {name=l30 lab=up_d6}
T {_1, one fanout} 540 455 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 720 400 0 0 {name=XUPD7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 680 400 0 0 {name=l31 lab=up_d6}
C {lab_pin.sym} 760 400 0 1 {name=l32 lab=up_d7}
T {inverted half cancels rise/fall skew} 660 430 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 840 400 0 0 {name=XUPD8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 800 400 0 0 {name=l33 lab=up_d7}
C {lab_pin.sym} 880 400 0 1 {name=l34 lab=up_d8}
T {symmetric edges, keeps short pulses} 780 455 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 960 400 0 0 {name=XUPD9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 920 400 0 0 {name=l35 lab=up_d8}
C {lab_pin.sym} 1000 400 0 1 {name=l36 lab=up_d9}
T {_1, one fanout} 900 430 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 1080 400 0 0 {name=XUPD10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1040 400 0 0 {name=l37 lab=up_d9}
C {lab_pin.sym} 1120 400 0 1 {name=l38 lab=up_d10}
T {_1, one fanout} 1020 455 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 1200 400 0 0 {name=XUPD11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 400 0 0 {name=l39 lab=up_d10}
C {lab_pin.sym} 1240 400 0 1 {name=l40 lab=up_d11}
T {_1, one fanout} 1140 430 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 1320 400 0 0 {name=XUPD12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1280 400 0 0 {name=l41 lab=up_d11}
C {lab_pin.sym} 1360 400 0 1 {name=l42 lab=up_d12}
T {_1, one fanout} 1260 455 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 1440 400 0 0 {name=XUPD13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1400 400 0 0 {name=l43 lab=up_d12}
C {lab_pin.sym} 1480 400 0 1 {name=l44 lab=up_d13}
T {_1, one fanout} 1380 430 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1560 400 0 0 {name=XUPD14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1520 400 0 0 {name=l45 lab=up_d13}
C {lab_pin.sym} 1600 400 0 1 {name=l46 lab=up_d14}
T {restores polarity} 1500 455 0 0 0.2 0.2 {}
T {Dn delay to the pump} -100 480 0 0 0.3 0.3 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 0 560 0 0 {name=XDND1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 560 0 0 {name=l49 lab=dn_fast}
C {lab_pin.sym} 40 560 0 1 {name=l50 lab=dn_d1}
T {symmetric edges, keeps short pulses} -60 590 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 120 560 0 0 {name=XDND2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 80 560 0 0 {name=l51 lab=dn_d1}
C {lab_pin.sym} 160 560 0 1 {name=l52 lab=dn_d2}
T {_1, one fanout} 60 615 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 240 560 0 0 {name=XDND3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 200 560 0 0 {name=l53 lab=dn_d2}
C {lab_pin.sym} 280 560 0 1 {name=l54 lab=dn_d3}
T {_1, one fanout} 180 590 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 360 560 0 0 {name=XDND4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 320 560 0 0 {name=l55 lab=dn_d3}
C {lab_pin.sym} 400 560 0 1 {name=l56 lab=dn_d4}
T {_1, one fanout} 300 615 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 480 560 0 0 {name=XDND5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 440 560 0 0 {name=l57 lab=dn_d4}
C {lab_pin.sym} 520 560 0 1 {name=l58 lab=dn_d5}
T {_1, one fanout} 420 590 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 600 560 0 0 {name=XDND6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 560 0 0 {name=l59 lab=dn_d5}
C {lab_pin.sym} 640 560 0 1 {name=l60 lab=dn_d6}
T {_1, one fanout} 540 615 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 720 560 0 0 {name=XDND7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 680 560 0 0 {name=l61 lab=dn_d6}
C {lab_pin.sym} 760 560 0 1 {name=l62 lab=dn_d7}
T {inverted half cancels rise/fall skew} 660 590 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 840 560 0 0 {name=XDND8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 800 560 0 0 {name=l63 lab=dn_d7}
C {lab_pin.sym} 880 560 0 1 {name=l64 lab=dn_d8}
T {symmetric edges, keeps short pulses} 780 615 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 960 560 0 0 {name=XDND9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 920 560 0 0 {name=l65 lab=dn_d8}
C {lab_pin.sym} 1000 560 0 1 {name=l66 lab=dn_d9}
T {_1, one fanout} 900 590 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 1080 560 0 0 {name=XDND10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1040 560 0 0 {name=l67 lab=dn_d9}
C {lab_pin.sym} 1120 560 0 1 {name=l68 lab=dn_d10}
T {_1, one fanout} 1020 615 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 1200 560 0 0 {name=XDND11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 560 0 0 {name=l69 lab=dn_d10}
C {lab_pin.sym} 1240 560 0 1 {name=l70 lab=dn_d11}
T {_1, one fanout} 1140 590 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 1320 560 0 0 {name=XDND12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1280 560 0 0 {name=l71 lab=dn_d11}
C {lab_pin.sym} 1360 560 0 1 {name=l72 lab=dn_d12}
T {_1, one fanout} 1260 615 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 1440 560 0 0 {name=XDND13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1400 560 0 0 {name=l73 lab=dn_d12}
C {lab_pin.sym} 1480 560 0 1 {name=l74 lab=dn_d13}
T {_1, one fanout} 1380 590 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1560 560 0 0 {name=XDND14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1520 560 0 0 {name=l75 lab=dn_d13}
C {lab_pin.sym} 1600 560 0 1 {name=l76 lab=dn_d14}
T {restores polarity} 1500 615 0 0 0.2 0.2 {}
T {Wide pulse detector} -100 720 0 0 0.3 0.3 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 800 0 0 {name=XREFD1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 800 0 0 {name=l79 lab=ref}
C {lab_pin.sym} 40 800 0 1 {name=l80 lab=ref_d1}
T {about 1 ns, clock edges only} -60 830 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 120 800 0 0 {name=XREFD2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 80 800 0 0 {name=l81 lab=ref_d1}
C {lab_pin.sym} 160 800 0 1 {name=l82 lab=ref_d2}
T {long-channel, never sees short pulses} 60 830 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 240 800 0 0 {name=XREFD3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 200 800 0 0 {name=l83 lab=ref_d2}
C {lab_pin.sym} 280 800 0 1 {name=l84 lab=ref_late}
T {_1, one fanout} 180 830 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 960 0 0 {name=XFBD1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 960 0 0 {name=l85 lab=fb}
C {lab_pin.sym} 40 960 0 1 {name=l86 lab=fb_d1}
T {about 1 ns, clock edges only} -60 990 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 120 960 0 0 {name=XFBD2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 80 960 0 0 {name=l87 lab=fb_d1}
C {lab_pin.sym} 160 960 0 1 {name=l88 lab=fb_d2}
T {long-channel, never sees short pulses} 60 990 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 240 960 0 0 {name=XFBD3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 200 960 0 0 {name=l89 lab=fb_d2}
C {lab_pin.sym} 280 960 0 1 {name=l90 lab=fb_late}
T {_1, one fanout} 180 990 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 600 820 0 0 {name=XWUP VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 510 800 0 0 {name=l91 lab=ref_late}
C {lab_pin.sym} 510 820 0 0 {name=l92 lab=up_fast}
C {lab_pin.sym} 510 840 0 0 {name=l93 lab=pfd_en}
C {lab_pin.sym} 690 800 0 1 {name=l94 lab=wide_up}
T {up still high 1 ns after ref} 540 865 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 600 980 0 0 {name=XWDN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 510 960 0 0 {name=l95 lab=fb_late}
C {lab_pin.sym} 510 980 0 0 {name=l96 lab=dn_fast}
C {lab_pin.sym} 510 1000 0 0 {name=l97 lab=pfd_en}
C {lab_pin.sym} 690 960 0 1 {name=l98 lab=wide_dn}
T {dn still high 1 ns after fb} 540 1025 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 900 900 0 0 {name=XWIDE VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 840 880 0 0 {name=l99 lab=wide_up}
C {lab_pin.sym} 840 920 0 0 {name=l100 lab=wide_dn}
C {lab_pin.sym} 960 900 0 1 {name=l101 lab=wide}
T {drives one synchroniser input} 840 945 0 0 0.2 0.2 {}
T {Pulse limit in lock} -100 1080 0 0 0.3 0.3 {}
C {sky130_stdcells/o21a_2.sym} 1720 400 0 0 {name=XUPOUT VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1640 360 0 0 {name=l201 lab=lim_b}
C {lab_pin.sym} 1640 400 0 0 {name=l202 lab=up_short}
C {lab_pin.sym} 1640 440 0 0 {name=l203 lab=up_d14}
C {lab_pin.sym} 1800 400 0 1 {name=l204 lab=up}
T {drives four pump switch inputs, ends a long pulse} 1660 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1900 330 0 0 {name=RUP W=0.4 L=80 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 300 0 1 {name=l205 lab=up_rcin}
C {lab_pin.sym} 1900 360 0 1 {name=l206 lab=up_rc}
T {9.6 kohm of linear poly} 1920 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 390 0 0 {name=CUP model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 2040 360 0 1 {name=l208 lab=up_rc}
C {lab_pin.sym} 2040 420 0 1 {name=l209 lab=vss}
T {3.5 to 7.7 ns, longer than the loop's own corrections} 2060 420 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2200 360 0 0 {name=XUPLONG VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2160 360 0 0 {name=l210 lab=up_rc}
C {lab_pin.sym} 2240 360 0 1 {name=l211 lab=up_short}
T {low once the pulse is long} 2160 390 0 0 0.2 0.2 {}
C {sky130_stdcells/o21a_2.sym} 1720 560 0 0 {name=XDNOUT VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1640 520 0 0 {name=l212 lab=lim_b}
C {lab_pin.sym} 1640 560 0 0 {name=l213 lab=dn_short}
C {lab_pin.sym} 1640 600 0 0 {name=l214 lab=dn_d14}
C {lab_pin.sym} 1800 560 0 1 {name=l215 lab=dn}
T {drives four pump switch inputs, ends a long pulse} 1660 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1900 490 0 0 {name=RDN W=0.4 L=80 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 460 0 1 {name=l216 lab=dn_rcin}
C {lab_pin.sym} 1900 520 0 1 {name=l217 lab=dn_rc}
T {9.6 kohm of linear poly} 1920 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 550 0 0 {name=CDN model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 2040 520 0 1 {name=l219 lab=dn_rc}
C {lab_pin.sym} 2040 580 0 1 {name=l220 lab=vss}
T {3.5 to 7.7 ns, longer than the loop's own corrections} 2060 580 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2200 520 0 0 {name=XDNLONG VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2160 520 0 0 {name=l221 lab=dn_rc}
C {lab_pin.sym} 2240 520 0 1 {name=l222 lab=dn_short}
T {low once the pulse is long} 2160 550 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 1160 0 0 {name=XLIM VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1160 0 0 {name=l223 lab=lim}
C {lab_pin.sym} 40 1160 0 1 {name=l224 lab=lim_b}
T {lim high lets the RC end a pulse} -40 1190 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1900 240 0 0 {name=XUPRCD VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1860 240 0 0 {name=luprcd1 lab=up_d13}
C {lab_pin.sym} 1940 240 0 1 {name=luprcd2 lab=up_rcin}
T {drives the RC off the delay line} 1860 260 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1900 400 0 0 {name=XDNRCD VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1860 400 0 0 {name=ldnrcd1 lab=dn_d13}
C {lab_pin.sym} 1940 400 0 1 {name=ldnrcd2 lab=dn_rcin}
T {drives the RC off the delay line} 1860 420 0 0 0.2 0.2 {}
