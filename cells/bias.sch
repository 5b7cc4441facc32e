v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pump bias and mid-supply reference} -600 -1000 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=en_bias}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=pre}
C {opin.sym} -400 -240 0 0 {name=p5 lab=ibias}
C {opin.sym} -400 -200 0 0 {name=p6 lab=vhalf}
T {Threshold-referenced current, Vgs(M1) over R1} -420 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M3 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l7 sel=true lab=pb}
C {lab_pin.sym} -20 -300 0 0 {name=l8 sel=true lab=pb}
C {lab_pin.sym} 20 -330 0 1 {name=l9 sel=true lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l10 sel=true lab=vdd}
T {lvt for headroom, long L} 45 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=M4 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l11 sel=true lab=x}
C {lab_pin.sym} 180 -300 0 0 {name=l12 sel=true lab=pb}
C {lab_pin.sym} 220 -330 0 1 {name=l13 sel=true lab=vdd}
C {lab_pin.sym} 220 -300 0 1 {name=l14 sel=true lab=vdd}
T {biases M1 at 10 uA} 245 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=M5 L=2 W=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l15 sel=true lab=ibias}
C {lab_pin.sym} 380 -300 0 0 {name=l16 sel=true lab=pb}
C {lab_pin.sym} 420 -330 0 1 {name=l17 sel=true lab=vdd}
C {lab_pin.sym} 420 -300 0 1 {name=l18 sel=true lab=vdd}
T {four units of M4, 40 uA, so the pumps' mirror gates slew fast from off} 445 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=M2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l19 sel=true lab=pb}
C {lab_pin.sym} -20 -100 0 0 {name=l20 sel=true lab=x}
C {lab_pin.sym} 20 -70 0 1 {name=l21 sel=true lab=vr}
C {lab_pin.sym} 20 -100 0 1 {name=l22 sel=true lab=vss}
T {lvt follower for headroom} 45 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l23 sel=true lab=x}
C {lab_pin.sym} 180 -100 0 0 {name=l24 sel=true lab=vr}
C {lab_pin.sym} 220 -70 0 1 {name=l25 sel=true lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=l26 sel=true lab=vss}
T {wide, Vgs near Vt} 245 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 100 0 0 {name=R1 L=9.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 1 {name=l27 sel=true lab=vr}
C {lab_pin.sym} 0 130 0 1 {name=l28 sel=true lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l29 sel=true lab=vss}
T {Vgs(M1) / 10 uA} 45 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 1 {name=l30 sel=true lab=x}
C {lab_pin.sym} 200 130 0 1 {name=l31 sel=true lab=vss}
T {loop compensation} 245 120 0 0 0.2 0.2 {}
T {Start-up and enable} 580 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M6 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l32 sel=true lab=start}
C {lab_pin.sym} 580 -300 0 0 {name=l33 sel=true lab=en_b}
C {lab_pin.sym} 620 -330 0 1 {name=l34 sel=true lab=vdd}
C {lab_pin.sym} 620 -300 0 1 {name=l35 sel=true lab=vdd}
T {weak pull-up, about 1 uA} 645 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l36 sel=true lab=start}
C {lab_pin.sym} 580 -100 0 0 {name=l37 sel=true lab=x}
C {lab_pin.sym} 620 -70 0 1 {name=l38 sel=true lab=vss}
C {lab_pin.sym} 620 -100 0 1 {name=l39 sel=true lab=vss}
T {x near 1.2 V once running} 645 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M8 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l40 sel=true lab=vdd}
C {lab_pin.sym} 780 -100 0 0 {name=l41 sel=true lab=start}
C {lab_pin.sym} 820 -70 0 1 {name=l42 sel=true lab=x}
C {lab_pin.sym} 820 -100 0 1 {name=l43 sel=true lab=vss}
T {lifts x out of the zero state} 845 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l44 sel=true lab=start}
C {lab_pin.sym} 780 100 0 0 {name=l45 sel=true lab=en_b}
C {lab_pin.sym} 820 130 0 1 {name=l46 sel=true lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l47 sel=true lab=vss}
T {holds start-up off} 845 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l48 sel=true lab=pb}
C {lab_pin.sym} 980 -300 0 0 {name=l49 sel=true lab=en_bias}
C {lab_pin.sym} 1020 -330 0 1 {name=l50 sel=true lab=vdd}
C {lab_pin.sym} 1020 -300 0 1 {name=l51 sel=true lab=vdd}
T {off: mirror gates to vdd} 1045 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l52 sel=true lab=x}
C {lab_pin.sym} 980 -100 0 0 {name=l53 sel=true lab=en_b}
C {lab_pin.sym} 1020 -70 0 1 {name=l54 sel=true lab=vss}
C {lab_pin.sym} 1020 -100 0 1 {name=l55 sel=true lab=vss}
T {off: x to vss} 1045 -80 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1000 100 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 100 0 0 {name=l56 sel=true lab=en_bias}
C {lab_pin.sym} 1040 100 0 1 {name=l57 sel=true lab=en_b}
T {unit cell, static} 1045 120 0 0 0.2 0.2 {}
T {Mid-supply reference} 1180 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 -300 0 0 {name=R2 L=9.75 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -330 0 1 {name=l58 sel=true lab=vdd}
C {lab_pin.sym} 1200 -270 0 1 {name=l59 sel=true lab=vhalf}
C {lab_pin.sym} 1180 -300 0 0 {name=l60 sel=true lab=vss}
T {3 kohm, a C2 reset kick carries under 7 % into later cycles} 1245 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 -100 0 0 {name=R3 L=9.75 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -130 0 1 {name=l61 sel=true lab=vhalf}
C {lab_pin.sym} 1200 -70 0 1 {name=l62 sel=true lab=vss}
C {lab_pin.sym} 1180 -100 0 0 {name=l63 sel=true lab=vss}
T {matches R2} 1245 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -200 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=18 spiceprefix=X}
C {lab_pin.sym} 1400 -230 0 1 {name=l64 sel=true lab=vdd}
C {lab_pin.sym} 1400 -170 0 1 {name=l65 sel=true lab=vhalf}
T {32 pF, reset level keeps 0.13 to 0.23 of a 10 MHz ripple against VDD} 1445 -180 0 0 0.2 0.2 {}
T {Precharge divider, about 1 kohm} 1580 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=M12 L=0.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -370 0 1 {name=l66 sel=true lab=ptop}
C {lab_pin.sym} 1580 -400 0 0 {name=l67 sel=true lab=pre_b}
C {lab_pin.sym} 1620 -430 0 1 {name=l68 sel=true lab=vdd}
C {lab_pin.sym} 1620 -400 0 1 {name=l69 sel=true lab=vdd}
T {L = 0.3 to cut hot leakage} 1645 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 -250 0 0 {name=R4 L=6.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -280 0 1 {name=l70 sel=true lab=ptop}
C {lab_pin.sym} 1600 -220 0 1 {name=l71 sel=true lab=vhalf}
C {lab_pin.sym} 1580 -250 0 0 {name=l72 sel=true lab=vss}
T {2 kohm, 450 uA while pre} 1645 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 -100 0 0 {name=R5 L=6.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -130 0 1 {name=l73 sel=true lab=vhalf}
C {lab_pin.sym} 1600 -70 0 1 {name=l74 sel=true lab=pbot}
C {lab_pin.sym} 1580 -100 0 0 {name=l75 sel=true lab=vss}
T {matches R4} 1645 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 50 0 0 {name=M13 L=0.3 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 20 0 1 {name=l76 sel=true lab=pbot}
C {lab_pin.sym} 1580 50 0 0 {name=l77 sel=true lab=pre}
C {lab_pin.sym} 1620 80 0 1 {name=l78 sel=true lab=vss}
C {lab_pin.sym} 1620 50 0 1 {name=l79 sel=true lab=vss}
T {L = 0.3 to cut hot leakage} 1645 70 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1800 -400 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1760 -400 0 0 {name=l80 sel=true lab=pre}
C {lab_pin.sym} 1840 -400 0 1 {name=l81 sel=true lab=pre_b}
T {unit cell, slow control} 1845 -380 0 0 0.2 0.2 {}
