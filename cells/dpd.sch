v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DLL phase detector} -900 -200 0 0 0.5 0.5 {}
C {ipin.sym} -900 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -900 40 0 0 {name=p2 lab=pre}
C {ipin.sym} -900 80 0 0 {name=p3 lab=d4}
C {ipin.sym} -900 120 0 0 {name=p4 lab=d5}
C {opin.sym} -900 160 0 0 {name=p5 lab=half}
C {opin.sym} -900 200 0 0 {name=p6 lab=up}
C {opin.sym} -900 240 0 0 {name=p7 lab=dn}
C {opin.sym} -900 280 0 0 {name=p8 lab=dwide}
C {opin.sym} -900 320 0 0 {name=p9 lab=early}
C {opin.sym} -900 360 0 0 {name=p10 lab=dtick}
C {opin.sym} -900 380 0 0 {name=p13 lab=refb}
C {iopin.sym} -900 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -900 440 0 0 {name=p12 lab=vss}
T {Half clock and reference edge} -100 -120 0 0 0.3 0.3 {}
C {sky130_stdcells/dfxbp_1.sym} 0 0 0 0 {name=XTOG VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -10 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -90 10 0 0 {name=l2 lab=half_b}
C {lab_pin.sym} 90 -10 0 1 {name=l3 lab=half}
C {lab_pin.sym} 90 10 0 1 {name=l4 lab=half_b}
T {toggle, Q only feeds the line} -60 35 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxbp_1.sym} 0 160 0 0 {name=XREF VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 150 0 0 {name=l5 lab=clk}
C {lab_pin.sym} -90 170 0 0 {name=l6 lab=half}
C {lab_pin.sym} 90 150 0 1 {name=l7 lab=ref}
C {lab_pin.sym} 90 170 0 1 {name=l8 lab=ref_b}
T {same cell as the toggle, Q rises one period after half} -60 195 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 300 160 0 0 {name=XQNLOAD VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 140 0 0 {name=l9 lab=ref_b}
C {lab_pin.sym} 240 180 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 360 160 0 1 {name=l11 lab=ref_b_load}
T {dummy, matches the arm gate on half_b} 240 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 330 0 0 {name=CREF model=cap_mim_m3_1 W=1.12 L=1.12 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 300 0 1 {name=l12 lab=ref}
C {lab_pin.sym} 300 360 0 1 {name=l13 lab=vss}
T {wire, 20 um, trimmed to half's load} 320 350 0 0 0.2 0.2 {}
T {Start control} -100 400 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 0 440 0 0 {name=XPREB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 440 0 0 {name=l14 lab=pre}
C {lab_pin.sym} 40 440 0 1 {name=l15 lab=pre_b}
T {local inverter, eight reset inputs} -40 465 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 300 560 0 0 {name=XARMD VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 540 0 0 {name=l16 lab=half_b}
C {lab_pin.sym} 240 580 0 0 {name=l17 lab=arm}
C {lab_pin.sym} 360 560 0 1 {name=l18 lab=arm_next}
T {holds arm once set} 240 605 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 0 580 0 0 {name=XARM VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 560 0 0 {name=l19 lab=clk}
C {lab_pin.sym} -90 580 0 0 {name=l20 lab=arm_next}
C {lab_pin.sym} -90 600 0 0 {name=l21 lab=pre_b}
C {lab_pin.sym} 90 560 0 1 {name=l22 lab=arm}
T {sets on the clock edge that raises half} -60 625 0 0 0.2 0.2 {}
T {Arm on clk with half rising, not on d4. The arm is then settled a whole line delay before the d4 edge it enables, while a flop clocked by d4 would race the next reference edge.} -100 660 0 0 0.2 0.2 {}
T {Tristate detector} 700 -120 0 0 0.3 0.3 {}
C {sky130_stdcells/clkbuf_2.sym} 300 -20 0 0 {name=XREFB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 -20 0 0 {name=l120 lab=ref}
C {lab_pin.sym} 340 -20 0 1 {name=l121 lab=refb}
T {the line's input buffer, so the reference carries its delay too. refb leaves the block for a load equal to the first cell's} 240 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 460 -20 0 0 {name=XREFCK1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 420 -20 0 0 {name=l106 lab=refb}
C {lab_pin.sym} 500 -20 0 1 {name=l107 lab=ref_clk_b}
T {least edge-time pull of the kit's small gates} 400 5 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 580 -20 0 0 {name=XREFCK2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 -20 0 0 {name=l110 lab=ref_clk_b}
C {lab_pin.sym} 620 -20 0 1 {name=l111 lab=ref_clk}
T {restores polarity} 540 5 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 460 140 0 0 {name=XD4CK1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 420 140 0 0 {name=l108 lab=d4}
C {lab_pin.sym} 500 140 0 1 {name=l109 lab=d4_clk_b}
T {same cell as XREFCK1} 400 165 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 580 140 0 0 {name=XD4CK2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 140 0 0 {name=l112 lab=d4_clk_b}
C {lab_pin.sym} 620 140 0 1 {name=l113 lab=d4_clk}
T {restores polarity} 540 165 0 0 0.2 0.2 {}
T {Both clock inputs go through the same two inverters. The first stage still adds about 0.08 ps of delay for every ps by which its input edge is slower, so d4 must arrive with an edge near the reference edge of 120 ps (10 to 90 %).} 500 240 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 800 0 0 0 {name=XUP VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 710 -20 0 0 {name=l23 lab=ref_clk}
C {lab_pin.sym} 710 0 0 0 {name=l24 lab=arm}
C {lab_pin.sym} 710 20 0 0 {name=l25 lab=rstb}
C {lab_pin.sym} 890 -20 0 1 {name=l26 lab=up_fast}
T {sets on the reference edge} 740 45 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 800 160 0 0 {name=XDN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 710 140 0 0 {name=l27 lab=d4_clk}
C {lab_pin.sym} 710 160 0 0 {name=l28 lab=arm}
C {lab_pin.sym} 710 180 0 0 {name=l29 lab=rstb}
C {lab_pin.sym} 890 140 0 1 {name=l30 lab=dn_fast}
T {sets on d4, same cell and load as XUP} 740 205 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1100 0 0 0 {name=XBOTH VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1040 -20 0 0 {name=l31 lab=up_fast}
C {lab_pin.sym} 1040 20 0 0 {name=l32 lab=dn_fast}
C {lab_pin.sym} 1160 0 0 1 {name=l33 lab=both_b}
T {smallest gate, local load} 1040 45 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 1300 0 0 0 {name=XRD VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1260 0 0 0 {name=l34 lab=both_b}
C {lab_pin.sym} 1340 0 0 1 {name=l35 lab=both_b_late}
T {reset delay, short both-on time} 1240 30 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 1500 0 0 0 {name=XRST VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1440 -20 0 0 {name=l36 lab=both_b_late}
C {lab_pin.sym} 1440 20 0 0 {name=l37 lab=pre_b}
C {lab_pin.sym} 1560 0 0 1 {name=l38 lab=rstb}
T {pre holds reset} 1440 45 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 1100 160 0 0 {name=XUPB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1060 160 0 0 {name=l39 lab=up_fast}
C {lab_pin.sym} 1140 160 0 1 {name=l40 lab=up}
T {drives the pump's switch inputs} 1060 185 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 1100 260 0 0 {name=XDNB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1060 260 0 0 {name=l41 lab=dn_fast}
C {lab_pin.sym} 1140 260 0 1 {name=l42 lab=dn}
T {matches XUPB} 1060 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 190 0 0 {name=CUPW model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 160 0 1 {name=l43 lab=up_fast}
C {lab_pin.sym} 1300 220 0 1 {name=l44 lab=vss}
T {wire, 10 um} 1320 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 190 0 0 {name=CDNW model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1450 160 0 1 {name=l45 lab=dn_fast}
C {lab_pin.sym} 1450 220 0 1 {name=l46 lab=vss}
T {wire, 10 um} 1470 210 0 0 0.2 0.2 {}
T {Wide compare} 700 400 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_1.sym} 800 500 0 0 {name=XUPE VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 500 0 0 {name=l47 lab=up_fast}
C {lab_pin.sym} 840 500 0 1 {name=l48 lab=up_edge}
T {direct path} 760 525 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 800 600 0 0 {name=XUPL VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 600 0 0 {name=l49 lab=up_fast}
C {lab_pin.sym} 840 600 0 1 {name=l50 lab=up_late}
T {same buffer, slowed by XUPLD} 760 625 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 800 700 0 0 {name=XDNE VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 700 0 0 {name=l51 lab=dn_fast}
C {lab_pin.sym} 840 700 0 1 {name=l52 lab=dn_edge}
T {direct path} 760 725 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 800 800 0 0 {name=XDNL VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 800 0 0 {name=l53 lab=dn_fast}
C {lab_pin.sym} 840 800 0 1 {name=l54 lab=dn_late}
T {same buffer, slowed by XDNLD} 760 825 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 960 600 0 0 {name=XUPLD VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 920 600 0 0 {name=l55 lab=up_late}
C {lab_pin.sym} 1000 600 0 1 {name=l56 lab=up_late_load}
T {load only, sets the 28 ps threshold} 920 650 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 960 800 0 0 {name=XDNLD VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 920 800 0 0 {name=l57 lab=dn_late}
C {lab_pin.sym} 1000 800 0 1 {name=l58 lab=dn_late_load}
T {load only, matches XUPLD} 920 850 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1200 500 0 0 {name=XUPW VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 480 0 0 {name=l59 lab=up_late}
C {lab_pin.sym} 1140 520 0 0 {name=l60 lab=up_hold}
C {lab_pin.sym} 1260 500 0 1 {name=l61 lab=up_wide_b}
T {arbiter, low if up_late wins} 1140 545 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1200 600 0 0 {name=XUPH VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 580 0 0 {name=l62 lab=dn_edge}
C {lab_pin.sym} 1140 620 0 0 {name=l63 lab=up_wide_b}
C {lab_pin.sym} 1260 600 0 1 {name=l64 lab=up_hold}
T {arbiter, same cell} 1140 645 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1200 700 0 0 {name=XDNW VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 680 0 0 {name=l65 lab=dn_late}
C {lab_pin.sym} 1140 720 0 0 {name=l66 lab=dn_hold}
C {lab_pin.sym} 1260 700 0 1 {name=l67 lab=dn_wide_b}
T {arbiter, low if dn_late wins} 1140 745 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1200 800 0 0 {name=XDNH VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 780 0 0 {name=l68 lab=up_edge}
C {lab_pin.sym} 1140 820 0 0 {name=l69 lab=dn_wide_b}
C {lab_pin.sym} 1260 800 0 1 {name=l70 lab=dn_hold}
T {arbiter, same cell} 1140 845 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1450 650 0 0 {name=XWIDE VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1390 630 0 0 {name=l71 lab=up_wide_b}
C {lab_pin.sym} 1390 670 0 0 {name=l72 lab=dn_wide_b}
C {lab_pin.sym} 1510 650 0 1 {name=l73 lab=wide_next}
T {either side wide} 1390 695 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtn_1.sym} 1700 650 0 0 {name=XWCAP VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1610 630 0 0 {name=l74 lab=wide_clk_b}
C {lab_pin.sym} 1610 650 0 0 {name=l75 lab=wide_next}
C {lab_pin.sym} 1610 670 0 0 {name=l76 lab=pre_b}
C {lab_pin.sym} 1790 630 0 1 {name=l77 lab=dwide}
T {holds each compare's result} 1640 695 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd1_1.sym} 1500 500 0 0 {name=XWD1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 500 0 0 {name=l114 lab=both_b}
C {lab_pin.sym} 1540 500 0 1 {name=l115 lab=wide_clk_b1}
T {capture delay, off the reset path} 1440 525 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd1_1.sym} 1650 500 0 0 {name=XWD2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1610 500 0 0 {name=l116 lab=wide_clk_b1}
C {lab_pin.sym} 1690 500 0 1 {name=l117 lab=wide_clk_b}
T {second stage} 1590 525 0 0 0.2 0.2 {}
T {Capture two gate delays after both flops are set. The arbiters need that long to settle, and the reset clears them only after a further reset-to-output delay.} 700 900 0 0 0.2 0.2 {}
T {Early sampler} 700 1000 0 0 0.3 0.3 {}
C {sky130_stdcells/dfxtp_1.sym} 800 1100 0 0 {name=XEARLY VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 710 1090 0 0 {name=l78 lab=ref_clk}
C {lab_pin.sym} 710 1110 0 0 {name=l79 lab=d5}
C {lab_pin.sym} 890 1090 0 1 {name=l80 lab=early}
T {high while d5 leads the reference. Clocked where XUP is, after the reference's buffer and inverters, as d4 reaches XDN through the line's own. Clocked from ref, it read a line of 0.75 T as not early at tt, so N = 16 found no band} 740 1135 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 1200 1100 0 0 {name=XREFLD VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1110 1090 0 0 {name=l200 lab=ref}
C {lab_pin.sym} 1110 1110 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 1290 1090 0 1 {name=l202 lab=ref_load}
T {load only, keeps ref's load as trimmed} 1140 1135 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 1600 1100 0 0 {name=XD4LD VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1510 1090 0 0 {name=l203 lab=d4_clk}
C {lab_pin.sym} 1510 1110 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 1690 1090 0 1 {name=l205 lab=d4_load}
T {load only, matches XEARLY on ref_clk} 1540 1135 0 0 0.2 0.2 {}
T {Compare count} 700 1250 0 0 0.3 0.3 {}
C {sky130_stdcells/dfrbp_1.sym} 800 1350 0 0 {name=XCNT1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 710 1330 0 0 {name=l81 lab=both_b_late}
C {lab_pin.sym} 710 1350 0 0 {name=l82 lab=count1_b}
C {lab_pin.sym} 710 1370 0 0 {name=l83 lab=pre_b}
C {lab_pin.sym} 890 1330 0 1 {name=l84 lab=count1}
C {lab_pin.sym} 890 1350 0 1 {name=l85 lab=count1_b}
T {counts at the end of each reset} 740 1395 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 1100 1350 0 0 {name=XCNT2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1010 1330 0 0 {name=l86 lab=count1_b}
C {lab_pin.sym} 1010 1350 0 0 {name=l87 lab=count2_b}
C {lab_pin.sym} 1010 1370 0 0 {name=l88 lab=pre_b}
C {lab_pin.sym} 1190 1330 0 1 {name=l89 lab=count2}
C {lab_pin.sym} 1190 1350 0 1 {name=l90 lab=count2_b}
T {ripple stage} 1040 1395 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 1400 1350 0 0 {name=XCNT3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1310 1330 0 0 {name=l91 lab=count2_b}
C {lab_pin.sym} 1310 1350 0 0 {name=l92 lab=count3_b}
C {lab_pin.sym} 1310 1370 0 0 {name=l93 lab=pre_b}
C {lab_pin.sym} 1490 1330 0 1 {name=l94 lab=count3}
C {lab_pin.sym} 1490 1350 0 1 {name=l95 lab=count3_b}
T {ripple stage} 1340 1395 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 1700 1350 0 0 {name=XCNT4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1610 1330 0 0 {name=l96 lab=count3_b}
C {lab_pin.sym} 1610 1350 0 0 {name=l97 lab=count4_b}
C {lab_pin.sym} 1610 1370 0 0 {name=l98 lab=pre_b}
C {lab_pin.sym} 1790 1330 0 1 {name=l99 lab=count4}
C {lab_pin.sym} 1790 1350 0 1 {name=l100 lab=count4_b}
T {ripple stage} 1640 1395 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 2000 1350 0 0 {name=XCNT5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1910 1330 0 0 {name=l101 lab=count4_b}
C {lab_pin.sym} 1910 1350 0 0 {name=l102 lab=count5_b}
C {lab_pin.sym} 1910 1370 0 0 {name=l103 lab=pre_b}
C {lab_pin.sym} 2090 1330 0 1 {name=l104 lab=dtick}
C {lab_pin.sym} 2090 1350 0 1 {name=l105 lab=count5_b}
T {toggles every 16 compares} 1940 1395 0 0 0.2 0.2 {}
