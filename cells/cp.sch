v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge pumps} -600 -1000 0 0 0.5 0.5 {}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=vdd}
C {ipin.sym} -600 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -720 0 0 {name=p3 lab=ibias}
C {ipin.sym} -600 -680 0 0 {name=p4 lab=up}
C {ipin.sym} -600 -640 0 0 {name=p5 lab=dn}
C {ipin.sym} -600 -600 0 0 {name=p6 lab=cal_up}
C {ipin.sym} -600 -560 0 0 {name=p7 lab=cal_dn}
C {ipin.sym} -600 -520 0 0 {name=p8 lab=ip6}
C {ipin.sym} -600 -480 0 0 {name=p9 lab=ip5}
C {ipin.sym} -600 -440 0 0 {name=p10 lab=ip4}
C {ipin.sym} -600 -400 0 0 {name=p11 lab=ip3}
C {ipin.sym} -600 -360 0 0 {name=p12 lab=ip2}
C {ipin.sym} -600 -320 0 0 {name=p13 lab=ip1}
C {ipin.sym} -600 -280 0 0 {name=p14 lab=ip0}
C {ipin.sym} -600 -240 0 0 {name=p15 lab=ii5}
C {ipin.sym} -600 -200 0 0 {name=p16 lab=ii4}
C {ipin.sym} -600 -160 0 0 {name=p17 lab=ii3}
C {ipin.sym} -600 -120 0 0 {name=p18 lab=ii2}
C {ipin.sym} -600 -80 0 0 {name=p19 lab=ii1}
C {ipin.sym} -600 -40 0 0 {name=p20 lab=ii0}
C {opin.sym} -600 0 0 0 {name=p21 lab=vci}
C {opin.sym} -600 40 0 0 {name=p22 lab=vcp}
T {Unit mirrors, 1 uA a unit} -420 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -600 0 0 {name=M1 L=4 W=2 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -630 0 1 {name=l23 sel=true lab=ibias}
C {lab_pin.sym} -420 -600 0 0 {name=l24 sel=true lab=ibias}
C {lab_pin.sym} -380 -570 0 1 {name=l25 sel=true lab=vss}
C {lab_pin.sym} -380 -600 0 1 {name=l26 sel=true lab=vss}
T {10 units take ibias} -355 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -600 0 0 {name=M2 L=4 W=2 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -630 0 1 {name=l27 sel=true lab=pbias}
C {lab_pin.sym} -220 -600 0 0 {name=l28 sel=true lab=ibias}
C {lab_pin.sym} -180 -570 0 1 {name=l29 sel=true lab=vss}
C {lab_pin.sym} -180 -600 0 1 {name=l30 sel=true lab=vss}
T {10 units feed M3} -155 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -800 0 0 {name=M3 L=4 W=4 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -770 0 1 {name=l31 sel=true lab=pbias}
C {lab_pin.sym} -220 -800 0 0 {name=l32 sel=true lab=pbias}
C {lab_pin.sym} -180 -830 0 1 {name=l33 sel=true lab=vdd}
C {lab_pin.sym} -180 -800 0 1 {name=l34 sel=true lab=vdd}
T {lvt for headroom at 0.45 V} -155 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -400 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 -430 0 1 {name=l35 sel=true lab=ibias}
C {lab_pin.sym} -400 -370 0 1 {name=l36 sel=true lab=vss}
T {wire, 100 um} -355 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -400 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 -430 0 1 {name=l37 sel=true lab=pbias}
C {lab_pin.sym} -200 -370 0 1 {name=l38 sel=true lab=vss}
T {wire, 100 um} -155 -380 0 0 0.2 0.2 {}
T {Proportional pump legs} 0 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M10 L=4 W=4 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l39 sel=true lab=srcp6}
C {lab_pin.sym} -20 -200 0 0 {name=l40 sel=true lab=pbias}
C {lab_pin.sym} 20 -230 0 1 {name=l41 sel=true lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l42 sel=true lab=vdd}
T {64 units, L = 4 for ro} 45 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M11 L=0.5 W=1 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l43 sel=true lab=src_p}
C {lab_pin.sym} -20 -100 0 0 {name=l44 sel=true lab=ip6_b}
C {lab_pin.sym} 20 -130 0 1 {name=l45 sel=true lab=srcp6}
C {lab_pin.sym} 20 -100 0 1 {name=l46 sel=true lab=vdd}
T {code switch, L = 0.5 against hot leakage} 45 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M12 L=0.5 W=0.5 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l47 sel=true lab=sink_p}
C {lab_pin.sym} -20 0 0 0 {name=l48 sel=true lab=ip6}
C {lab_pin.sym} 20 30 0 1 {name=l49 sel=true lab=sinkp6}
C {lab_pin.sym} 20 0 0 1 {name=l50 sel=true lab=vss}
T {code switch, L = 0.5 against hot leakage} 45 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M13 L=4 W=2 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l51 sel=true lab=sinkp6}
C {lab_pin.sym} -20 100 0 0 {name=l52 sel=true lab=ibias}
C {lab_pin.sym} 20 130 0 1 {name=l53 sel=true lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l54 sel=true lab=vss}
T {64 units} 45 120 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 220 0 0 {name=xp6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 220 0 0 {name=l55 sel=true lab=ip6}
C {lab_pin.sym} 40 220 0 1 {name=l56 sel=true lab=ip6_b}
T {unit cell, static} 45 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=M14 L=4 W=4 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l57 sel=true lab=srcp5}
C {lab_pin.sym} 180 -200 0 0 {name=l58 sel=true lab=pbias}
C {lab_pin.sym} 220 -230 0 1 {name=l59 sel=true lab=vdd}
C {lab_pin.sym} 220 -200 0 1 {name=l60 sel=true lab=vdd}
T {32 units, L = 4 for ro} 245 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M15 L=0.5 W=1 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l61 sel=true lab=src_p}
C {lab_pin.sym} 180 -100 0 0 {name=l62 sel=true lab=ip5_b}
C {lab_pin.sym} 220 -130 0 1 {name=l63 sel=true lab=srcp5}
C {lab_pin.sym} 220 -100 0 1 {name=l64 sel=true lab=vdd}
T {code switch, L = 0.5 against hot leakage} 245 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M16 L=0.5 W=0.5 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l65 sel=true lab=sink_p}
C {lab_pin.sym} 180 0 0 0 {name=l66 sel=true lab=ip5}
C {lab_pin.sym} 220 30 0 1 {name=l67 sel=true lab=sinkp5}
C {lab_pin.sym} 220 0 0 1 {name=l68 sel=true lab=vss}
T {code switch, L = 0.5 against hot leakage} 245 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M17 L=4 W=2 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l69 sel=true lab=sinkp5}
C {lab_pin.sym} 180 100 0 0 {name=l70 sel=true lab=ibias}
C {lab_pin.sym} 220 130 0 1 {name=l71 sel=true lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l72 sel=true lab=vss}
T {32 units} 245 120 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 220 0 0 {name=xp5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 220 0 0 {name=l73 sel=true lab=ip5}
C {lab_pin.sym} 240 220 0 1 {name=l74 sel=true lab=ip5_b}
T {unit cell, static} 245 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M18 L=4 W=4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l75 sel=true lab=srcp4}
C {lab_pin.sym} 380 -200 0 0 {name=l76 sel=true lab=pbias}
C {lab_pin.sym} 420 -230 0 1 {name=l77 sel=true lab=vdd}
C {lab_pin.sym} 420 -200 0 1 {name=l78 sel=true lab=vdd}
T {16 units, L = 4 for ro} 445 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M19 L=0.5 W=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l79 sel=true lab=src_p}
C {lab_pin.sym} 380 -100 0 0 {name=l80 sel=true lab=ip4_b}
C {lab_pin.sym} 420 -130 0 1 {name=l81 sel=true lab=srcp4}
C {lab_pin.sym} 420 -100 0 1 {name=l82 sel=true lab=vdd}
T {code switch, L = 0.5 against hot leakage} 445 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M20 L=0.5 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l83 sel=true lab=sink_p}
C {lab_pin.sym} 380 0 0 0 {name=l84 sel=true lab=ip4}
C {lab_pin.sym} 420 30 0 1 {name=l85 sel=true lab=sinkp4}
C {lab_pin.sym} 420 0 0 1 {name=l86 sel=true lab=vss}
T {code switch, L = 0.5 against hot leakage} 445 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M21 L=4 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l87 sel=true lab=sinkp4}
C {lab_pin.sym} 380 100 0 0 {name=l88 sel=true lab=ibias}
C {lab_pin.sym} 420 130 0 1 {name=l89 sel=true lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l90 sel=true lab=vss}
T {16 units} 445 120 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 220 0 0 {name=xp4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 220 0 0 {name=l91 sel=true lab=ip4}
C {lab_pin.sym} 440 220 0 1 {name=l92 sel=true lab=ip4_b}
T {unit cell, static} 445 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=M22 L=4 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l93 sel=true lab=srcp3}
C {lab_pin.sym} 580 -200 0 0 {name=l94 sel=true lab=pbias}
C {lab_pin.sym} 620 -230 0 1 {name=l95 sel=true lab=vdd}
C {lab_pin.sym} 620 -200 0 1 {name=l96 sel=true lab=vdd}
T {8 units, L = 4 for ro} 645 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M23 L=0.5 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l97 sel=true lab=src_p}
C {lab_pin.sym} 580 -100 0 0 {name=l98 sel=true lab=ip3_b}
C {lab_pin.sym} 620 -130 0 1 {name=l99 sel=true lab=srcp3}
C {lab_pin.sym} 620 -100 0 1 {name=l100 sel=true lab=vdd}
T {code switch, L = 0.5 against hot leakage} 645 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M24 L=0.5 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l101 sel=true lab=sink_p}
C {lab_pin.sym} 580 0 0 0 {name=l102 sel=true lab=ip3}
C {lab_pin.sym} 620 30 0 1 {name=l103 sel=true lab=sinkp3}
C {lab_pin.sym} 620 0 0 1 {name=l104 sel=true lab=vss}
T {code switch, L = 0.5 against hot leakage} 645 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M25 L=4 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l105 sel=true lab=sinkp3}
C {lab_pin.sym} 580 100 0 0 {name=l106 sel=true lab=ibias}
C {lab_pin.sym} 620 130 0 1 {name=l107 sel=true lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l108 sel=true lab=vss}
T {8 units} 645 120 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 600 220 0 0 {name=xp3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 220 0 0 {name=l109 sel=true lab=ip3}
C {lab_pin.sym} 640 220 0 1 {name=l110 sel=true lab=ip3_b}
T {unit cell, static} 645 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=M26 L=4 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -170 0 1 {name=l111 sel=true lab=srcp2}
C {lab_pin.sym} 780 -200 0 0 {name=l112 sel=true lab=pbias}
C {lab_pin.sym} 820 -230 0 1 {name=l113 sel=true lab=vdd}
C {lab_pin.sym} 820 -200 0 1 {name=l114 sel=true lab=vdd}
T {4 units, L = 4 for ro} 845 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M27 L=0.5 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=l115 sel=true lab=src_p}
C {lab_pin.sym} 780 -100 0 0 {name=l116 sel=true lab=ip2_b}
C {lab_pin.sym} 820 -130 0 1 {name=l117 sel=true lab=srcp2}
C {lab_pin.sym} 820 -100 0 1 {name=l118 sel=true lab=vdd}
T {code switch, L = 0.5 against hot leakage} 845 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M28 L=0.5 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l119 sel=true lab=sink_p}
C {lab_pin.sym} 780 0 0 0 {name=l120 sel=true lab=ip2}
C {lab_pin.sym} 820 30 0 1 {name=l121 sel=true lab=sinkp2}
C {lab_pin.sym} 820 0 0 1 {name=l122 sel=true lab=vss}
T {code switch, L = 0.5 against hot leakage} 845 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M29 L=4 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l123 sel=true lab=sinkp2}
C {lab_pin.sym} 780 100 0 0 {name=l124 sel=true lab=ibias}
C {lab_pin.sym} 820 130 0 1 {name=l125 sel=true lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l126 sel=true lab=vss}
T {4 units} 845 120 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 220 0 0 {name=xp2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 220 0 0 {name=l127 sel=true lab=ip2}
C {lab_pin.sym} 840 220 0 1 {name=l128 sel=true lab=ip2_b}
T {unit cell, static} 845 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=M30 L=4 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 1 {name=l129 sel=true lab=srcp1}
C {lab_pin.sym} 980 -200 0 0 {name=l130 sel=true lab=pbias}
C {lab_pin.sym} 1020 -230 0 1 {name=l131 sel=true lab=vdd}
C {lab_pin.sym} 1020 -200 0 1 {name=l132 sel=true lab=vdd}
T {2 units, L = 4 for ro} 1045 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=M31 L=0.5 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 1 {name=l133 sel=true lab=src_p}
C {lab_pin.sym} 980 -100 0 0 {name=l134 sel=true lab=ip1_b}
C {lab_pin.sym} 1020 -130 0 1 {name=l135 sel=true lab=srcp1}
C {lab_pin.sym} 1020 -100 0 1 {name=l136 sel=true lab=vdd}
T {code switch, L = 0.5 against hot leakage} 1045 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M32 L=0.5 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l137 sel=true lab=sink_p}
C {lab_pin.sym} 980 0 0 0 {name=l138 sel=true lab=ip1}
C {lab_pin.sym} 1020 30 0 1 {name=l139 sel=true lab=sinkp1}
C {lab_pin.sym} 1020 0 0 1 {name=l140 sel=true lab=vss}
T {code switch, L = 0.5 against hot leakage} 1045 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M33 L=4 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l141 sel=true lab=sinkp1}
C {lab_pin.sym} 980 100 0 0 {name=l142 sel=true lab=ibias}
C {lab_pin.sym} 1020 130 0 1 {name=l143 sel=true lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l144 sel=true lab=vss}
T {2 units} 1045 120 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1000 220 0 0 {name=xp1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 220 0 0 {name=l145 sel=true lab=ip1}
C {lab_pin.sym} 1040 220 0 1 {name=l146 sel=true lab=ip1_b}
T {unit cell, static} 1045 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=M34 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 1 {name=l147 sel=true lab=srcp0}
C {lab_pin.sym} 1180 -200 0 0 {name=l148 sel=true lab=pbias}
C {lab_pin.sym} 1220 -230 0 1 {name=l149 sel=true lab=vdd}
C {lab_pin.sym} 1220 -200 0 1 {name=l150 sel=true lab=vdd}
T {1 units, L = 4 for ro} 1245 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M35 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 1 {name=l151 sel=true lab=src_p}
C {lab_pin.sym} 1180 -100 0 0 {name=l152 sel=true lab=ip0_b}
C {lab_pin.sym} 1220 -130 0 1 {name=l153 sel=true lab=srcp0}
C {lab_pin.sym} 1220 -100 0 1 {name=l154 sel=true lab=vdd}
T {code switch, L = 0.5 against hot leakage} 1245 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M36 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l155 sel=true lab=sink_p}
C {lab_pin.sym} 1180 0 0 0 {name=l156 sel=true lab=ip0}
C {lab_pin.sym} 1220 30 0 1 {name=l157 sel=true lab=sinkp0}
C {lab_pin.sym} 1220 0 0 1 {name=l158 sel=true lab=vss}
T {code switch, L = 0.5 against hot leakage} 1245 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M37 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l159 sel=true lab=sinkp0}
C {lab_pin.sym} 1180 100 0 0 {name=l160 sel=true lab=ibias}
C {lab_pin.sym} 1220 130 0 1 {name=l161 sel=true lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l162 sel=true lab=vss}
T {1 units} 1245 120 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 220 0 0 {name=xp0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 220 0 0 {name=l163 sel=true lab=ip0}
C {lab_pin.sym} 1240 220 0 1 {name=l164 sel=true lab=ip0_b}
T {unit cell, static} 1245 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -100 0 0 {name=C3 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -130 0 1 {name=l165 sel=true lab=src_p}
C {lab_pin.sym} 1500 -70 0 1 {name=l166 sel=true lab=vss}
T {wire, 20 um} 1545 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C4 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l167 sel=true lab=sink_p}
C {lab_pin.sym} 1500 30 0 1 {name=l168 sel=true lab=vss}
T {wire, 20 um} 1545 20 0 0 0.2 0.2 {}
T {Steering to vcp} 1700 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=M38 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -170 0 1 {name=l169 sel=true lab=vcp}
C {lab_pin.sym} 1680 -200 0 0 {name=l170 sel=true lab=dnp_b}
C {lab_pin.sym} 1720 -230 0 1 {name=l171 sel=true lab=src_p}
C {lab_pin.sym} 1720 -200 0 1 {name=l172 sel=true lab=vdd}
T {Lmin, fast edges} 1745 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -200 0 0 {name=M39 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -170 0 1 {name=l173 sel=true lab=vss}
C {lab_pin.sym} 1880 -200 0 0 {name=l174 sel=true lab=dnp}
C {lab_pin.sym} 1920 -230 0 1 {name=l175 sel=true lab=src_p}
C {lab_pin.sym} 1920 -200 0 1 {name=l176 sel=true lab=vdd}
T {dump keeps source on} 1945 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=M40 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -170 0 1 {name=l177 sel=true lab=vcp}
C {lab_pin.sym} 2080 -200 0 0 {name=l178 sel=true lab=dnp}
C {lab_pin.sym} 2120 -230 0 1 {name=l179 sel=true lab=vcp}
C {lab_pin.sym} 2120 -200 0 1 {name=l180 sel=true lab=vdd}
T {half-size dummy} 2145 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M41 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l181 sel=true lab=vcp}
C {lab_pin.sym} 1680 0 0 0 {name=l182 sel=true lab=upp}
C {lab_pin.sym} 1720 30 0 1 {name=l183 sel=true lab=sink_p}
C {lab_pin.sym} 1720 0 0 1 {name=l184 sel=true lab=vss}
T {Lmin, fast edges} 1745 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=M42 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l185 sel=true lab=vdd}
C {lab_pin.sym} 1880 0 0 0 {name=l186 sel=true lab=upp_b}
C {lab_pin.sym} 1920 30 0 1 {name=l187 sel=true lab=sink_p}
C {lab_pin.sym} 1920 0 0 1 {name=l188 sel=true lab=vss}
T {dump keeps sink on} 1945 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l189 sel=true lab=vcp}
C {lab_pin.sym} 2080 0 0 0 {name=l190 sel=true lab=upp_b}
C {lab_pin.sym} 2120 30 0 1 {name=l191 sel=true lab=vcp}
C {lab_pin.sym} 2120 0 0 1 {name=l192 sel=true lab=vss}
T {half-size dummy} 2145 20 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 2400 -200 0 0 {name=xnup VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2340 -220 0 0 {name=l193 sel=true lab=up}
C {lab_pin.sym} 2340 -180 0 0 {name=l194 sel=true lab=cal_up}
C {lab_pin.sym} 2460 -200 0 1 {name=l195 sel=true lab=upp_b}
T {unit cell, equal depth} 2445 -180 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2600 -200 0 0 {name=xiup VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2560 -200 0 0 {name=l196 sel=true lab=upp_b}
C {lab_pin.sym} 2640 -200 0 1 {name=l197 sel=true lab=upp}
T {unit cell} 2645 -180 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 2400 0 0 0 {name=xndp VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2340 -20 0 0 {name=l198 sel=true lab=dn}
C {lab_pin.sym} 2340 20 0 0 {name=l199 sel=true lab=cal_dn}
C {lab_pin.sym} 2460 0 0 1 {name=l200 sel=true lab=dnp_b}
T {unit cell, equal depth} 2445 20 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2600 0 0 0 {name=xidp VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2560 0 0 0 {name=l201 sel=true lab=dnp_b}
C {lab_pin.sym} 2640 0 0 1 {name=l202 sel=true lab=dnp}
T {unit cell} 2645 20 0 0 0.2 0.2 {}
T {Integral pump legs} 0 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=M44 L=4 W=4 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l203 sel=true lab=srci5}
C {lab_pin.sym} -20 500 0 0 {name=l204 sel=true lab=pbias}
C {lab_pin.sym} 20 470 0 1 {name=l205 sel=true lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l206 sel=true lab=vdd}
T {32 units, L = 4 for ro} 45 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M45 L=0.5 W=1 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l207 sel=true lab=src_i}
C {lab_pin.sym} -20 600 0 0 {name=l208 sel=true lab=ii5_b}
C {lab_pin.sym} 20 570 0 1 {name=l209 sel=true lab=srci5}
C {lab_pin.sym} 20 600 0 1 {name=l210 sel=true lab=vdd}
T {code switch, L = 0.5 against hot leakage} 45 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M46 L=0.5 W=0.5 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l211 sel=true lab=sink_i}
C {lab_pin.sym} -20 700 0 0 {name=l212 sel=true lab=ii5}
C {lab_pin.sym} 20 730 0 1 {name=l213 sel=true lab=sinki5}
C {lab_pin.sym} 20 700 0 1 {name=l214 sel=true lab=vss}
T {code switch, L = 0.5 against hot leakage} 45 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M47 L=4 W=2 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l215 sel=true lab=sinki5}
C {lab_pin.sym} -20 800 0 0 {name=l216 sel=true lab=ibias}
C {lab_pin.sym} 20 830 0 1 {name=l217 sel=true lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l218 sel=true lab=vss}
T {32 units} 45 820 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 920 0 0 {name=xi5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 920 0 0 {name=l219 sel=true lab=ii5}
C {lab_pin.sym} 40 920 0 1 {name=l220 sel=true lab=ii5_b}
T {unit cell, static} 45 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 500 0 0 {name=M48 L=4 W=4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l221 sel=true lab=srci4}
C {lab_pin.sym} 180 500 0 0 {name=l222 sel=true lab=pbias}
C {lab_pin.sym} 220 470 0 1 {name=l223 sel=true lab=vdd}
C {lab_pin.sym} 220 500 0 1 {name=l224 sel=true lab=vdd}
T {16 units, L = 4 for ro} 245 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M49 L=0.5 W=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l225 sel=true lab=src_i}
C {lab_pin.sym} 180 600 0 0 {name=l226 sel=true lab=ii4_b}
C {lab_pin.sym} 220 570 0 1 {name=l227 sel=true lab=srci4}
C {lab_pin.sym} 220 600 0 1 {name=l228 sel=true lab=vdd}
T {code switch, L = 0.5 against hot leakage} 245 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M50 L=0.5 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l229 sel=true lab=sink_i}
C {lab_pin.sym} 180 700 0 0 {name=l230 sel=true lab=ii4}
C {lab_pin.sym} 220 730 0 1 {name=l231 sel=true lab=sinki4}
C {lab_pin.sym} 220 700 0 1 {name=l232 sel=true lab=vss}
T {code switch, L = 0.5 against hot leakage} 245 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M51 L=4 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l233 sel=true lab=sinki4}
C {lab_pin.sym} 180 800 0 0 {name=l234 sel=true lab=ibias}
C {lab_pin.sym} 220 830 0 1 {name=l235 sel=true lab=vss}
C {lab_pin.sym} 220 800 0 1 {name=l236 sel=true lab=vss}
T {16 units} 245 820 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 920 0 0 {name=xi4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 920 0 0 {name=l237 sel=true lab=ii4}
C {lab_pin.sym} 240 920 0 1 {name=l238 sel=true lab=ii4_b}
T {unit cell, static} 245 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=M52 L=4 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l239 sel=true lab=srci3}
C {lab_pin.sym} 380 500 0 0 {name=l240 sel=true lab=pbias}
C {lab_pin.sym} 420 470 0 1 {name=l241 sel=true lab=vdd}
C {lab_pin.sym} 420 500 0 1 {name=l242 sel=true lab=vdd}
T {8 units, L = 4 for ro} 445 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M53 L=0.5 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l243 sel=true lab=src_i}
C {lab_pin.sym} 380 600 0 0 {name=l244 sel=true lab=ii3_b}
C {lab_pin.sym} 420 570 0 1 {name=l245 sel=true lab=srci3}
C {lab_pin.sym} 420 600 0 1 {name=l246 sel=true lab=vdd}
T {code switch, L = 0.5 against hot leakage} 445 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M54 L=0.5 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l247 sel=true lab=sink_i}
C {lab_pin.sym} 380 700 0 0 {name=l248 sel=true lab=ii3}
C {lab_pin.sym} 420 730 0 1 {name=l249 sel=true lab=sinki3}
C {lab_pin.sym} 420 700 0 1 {name=l250 sel=true lab=vss}
T {code switch, L = 0.5 against hot leakage} 445 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M55 L=4 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l251 sel=true lab=sinki3}
C {lab_pin.sym} 380 800 0 0 {name=l252 sel=true lab=ibias}
C {lab_pin.sym} 420 830 0 1 {name=l253 sel=true lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l254 sel=true lab=vss}
T {8 units} 445 820 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 920 0 0 {name=xi3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 920 0 0 {name=l255 sel=true lab=ii3}
C {lab_pin.sym} 440 920 0 1 {name=l256 sel=true lab=ii3_b}
T {unit cell, static} 445 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 500 0 0 {name=M56 L=4 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l257 sel=true lab=srci2}
C {lab_pin.sym} 580 500 0 0 {name=l258 sel=true lab=pbias}
C {lab_pin.sym} 620 470 0 1 {name=l259 sel=true lab=vdd}
C {lab_pin.sym} 620 500 0 1 {name=l260 sel=true lab=vdd}
T {4 units, L = 4 for ro} 645 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M57 L=0.5 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l261 sel=true lab=src_i}
C {lab_pin.sym} 580 600 0 0 {name=l262 sel=true lab=ii2_b}
C {lab_pin.sym} 620 570 0 1 {name=l263 sel=true lab=srci2}
C {lab_pin.sym} 620 600 0 1 {name=l264 sel=true lab=vdd}
T {code switch, L = 0.5 against hot leakage} 645 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M58 L=0.5 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l265 sel=true lab=sink_i}
C {lab_pin.sym} 580 700 0 0 {name=l266 sel=true lab=ii2}
C {lab_pin.sym} 620 730 0 1 {name=l267 sel=true lab=sinki2}
C {lab_pin.sym} 620 700 0 1 {name=l268 sel=true lab=vss}
T {code switch, L = 0.5 against hot leakage} 645 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M59 L=4 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l269 sel=true lab=sinki2}
C {lab_pin.sym} 580 800 0 0 {name=l270 sel=true lab=ibias}
C {lab_pin.sym} 620 830 0 1 {name=l271 sel=true lab=vss}
C {lab_pin.sym} 620 800 0 1 {name=l272 sel=true lab=vss}
T {4 units} 645 820 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 600 920 0 0 {name=xi2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 920 0 0 {name=l273 sel=true lab=ii2}
C {lab_pin.sym} 640 920 0 1 {name=l274 sel=true lab=ii2_b}
T {unit cell, static} 645 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 500 0 0 {name=M60 L=4 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l275 sel=true lab=srci1}
C {lab_pin.sym} 780 500 0 0 {name=l276 sel=true lab=pbias}
C {lab_pin.sym} 820 470 0 1 {name=l277 sel=true lab=vdd}
C {lab_pin.sym} 820 500 0 1 {name=l278 sel=true lab=vdd}
T {2 units, L = 4 for ro} 845 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M61 L=0.5 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l279 sel=true lab=src_i}
C {lab_pin.sym} 780 600 0 0 {name=l280 sel=true lab=ii1_b}
C {lab_pin.sym} 820 570 0 1 {name=l281 sel=true lab=srci1}
C {lab_pin.sym} 820 600 0 1 {name=l282 sel=true lab=vdd}
T {code switch, L = 0.5 against hot leakage} 845 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=M62 L=0.5 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l283 sel=true lab=sink_i}
C {lab_pin.sym} 780 700 0 0 {name=l284 sel=true lab=ii1}
C {lab_pin.sym} 820 730 0 1 {name=l285 sel=true lab=sinki1}
C {lab_pin.sym} 820 700 0 1 {name=l286 sel=true lab=vss}
T {code switch, L = 0.5 against hot leakage} 845 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M63 L=4 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l287 sel=true lab=sinki1}
C {lab_pin.sym} 780 800 0 0 {name=l288 sel=true lab=ibias}
C {lab_pin.sym} 820 830 0 1 {name=l289 sel=true lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l290 sel=true lab=vss}
T {2 units} 845 820 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 920 0 0 {name=xi1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 920 0 0 {name=l291 sel=true lab=ii1}
C {lab_pin.sym} 840 920 0 1 {name=l292 sel=true lab=ii1_b}
T {unit cell, static} 845 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 500 0 0 {name=M64 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 530 0 1 {name=l293 sel=true lab=srci0}
C {lab_pin.sym} 980 500 0 0 {name=l294 sel=true lab=pbias}
C {lab_pin.sym} 1020 470 0 1 {name=l295 sel=true lab=vdd}
C {lab_pin.sym} 1020 500 0 1 {name=l296 sel=true lab=vdd}
T {1 units, L = 4 for ro} 1045 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=M65 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l297 sel=true lab=src_i}
C {lab_pin.sym} 980 600 0 0 {name=l298 sel=true lab=ii0_b}
C {lab_pin.sym} 1020 570 0 1 {name=l299 sel=true lab=srci0}
C {lab_pin.sym} 1020 600 0 1 {name=l300 sel=true lab=vdd}
T {code switch, L = 0.5 against hot leakage} 1045 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=M66 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l301 sel=true lab=sink_i}
C {lab_pin.sym} 980 700 0 0 {name=l302 sel=true lab=ii0}
C {lab_pin.sym} 1020 730 0 1 {name=l303 sel=true lab=sinki0}
C {lab_pin.sym} 1020 700 0 1 {name=l304 sel=true lab=vss}
T {code switch, L = 0.5 against hot leakage} 1045 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=M67 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l305 sel=true lab=sinki0}
C {lab_pin.sym} 980 800 0 0 {name=l306 sel=true lab=ibias}
C {lab_pin.sym} 1020 830 0 1 {name=l307 sel=true lab=vss}
C {lab_pin.sym} 1020 800 0 1 {name=l308 sel=true lab=vss}
T {1 units} 1045 820 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1000 920 0 0 {name=xi0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 920 0 0 {name=l309 sel=true lab=ii0}
C {lab_pin.sym} 1040 920 0 1 {name=l310 sel=true lab=ii0_b}
T {unit cell, static} 1045 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=C5 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 1 {name=l311 sel=true lab=src_i}
C {lab_pin.sym} 1500 630 0 1 {name=l312 sel=true lab=vss}
T {wire, 20 um} 1545 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 700 0 0 {name=C6 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 670 0 1 {name=l313 sel=true lab=sink_i}
C {lab_pin.sym} 1500 730 0 1 {name=l314 sel=true lab=vss}
T {wire, 20 um} 1545 720 0 0 0.2 0.2 {}
T {Steering to vci} 1700 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 500 0 0 {name=M68 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 530 0 1 {name=l315 sel=true lab=vci}
C {lab_pin.sym} 1680 500 0 0 {name=l316 sel=true lab=dni_b}
C {lab_pin.sym} 1720 470 0 1 {name=l317 sel=true lab=src_i}
C {lab_pin.sym} 1720 500 0 1 {name=l318 sel=true lab=vdd}
T {Lmin, fast edges} 1745 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 500 0 0 {name=M69 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 530 0 1 {name=l319 sel=true lab=vss}
C {lab_pin.sym} 1880 500 0 0 {name=l320 sel=true lab=dni}
C {lab_pin.sym} 1920 470 0 1 {name=l321 sel=true lab=src_i}
C {lab_pin.sym} 1920 500 0 1 {name=l322 sel=true lab=vdd}
T {dump keeps source on} 1945 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 500 0 0 {name=M70 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 530 0 1 {name=l323 sel=true lab=vci}
C {lab_pin.sym} 2080 500 0 0 {name=l324 sel=true lab=dni}
C {lab_pin.sym} 2120 470 0 1 {name=l325 sel=true lab=vci}
C {lab_pin.sym} 2120 500 0 1 {name=l326 sel=true lab=vdd}
T {half-size dummy} 2145 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 700 0 0 {name=M71 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 670 0 1 {name=l327 sel=true lab=vci}
C {lab_pin.sym} 1680 700 0 0 {name=l328 sel=true lab=upi}
C {lab_pin.sym} 1720 730 0 1 {name=l329 sel=true lab=sink_i}
C {lab_pin.sym} 1720 700 0 1 {name=l330 sel=true lab=vss}
T {Lmin, fast edges} 1745 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 700 0 0 {name=M72 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 670 0 1 {name=l331 sel=true lab=vdd}
C {lab_pin.sym} 1880 700 0 0 {name=l332 sel=true lab=upi_b}
C {lab_pin.sym} 1920 730 0 1 {name=l333 sel=true lab=sink_i}
C {lab_pin.sym} 1920 700 0 1 {name=l334 sel=true lab=vss}
T {dump keeps sink on} 1945 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 700 0 0 {name=M73 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 670 0 1 {name=l335 sel=true lab=vci}
C {lab_pin.sym} 2080 700 0 0 {name=l336 sel=true lab=upi_b}
C {lab_pin.sym} 2120 730 0 1 {name=l337 sel=true lab=vci}
C {lab_pin.sym} 2120 700 0 1 {name=l338 sel=true lab=vss}
T {half-size dummy} 2145 720 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 2400 500 0 0 {name=xnui VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2340 480 0 0 {name=l339 sel=true lab=up}
C {lab_pin.sym} 2340 520 0 0 {name=l340 sel=true lab=vss}
C {lab_pin.sym} 2460 500 0 1 {name=l341 sel=true lab=upi_b}
T {unit cell, equal depth} 2445 520 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2600 500 0 0 {name=xiui VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2560 500 0 0 {name=l342 sel=true lab=upi_b}
C {lab_pin.sym} 2640 500 0 1 {name=l343 sel=true lab=upi}
T {unit cell} 2645 520 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 2400 700 0 0 {name=xndi VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2340 680 0 0 {name=l344 sel=true lab=dn}
C {lab_pin.sym} 2340 720 0 0 {name=l345 sel=true lab=vss}
C {lab_pin.sym} 2460 700 0 1 {name=l346 sel=true lab=dni_b}
T {unit cell, equal depth} 2445 720 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2600 700 0 0 {name=xidi VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2560 700 0 0 {name=l347 sel=true lab=dni_b}
C {lab_pin.sym} 2640 700 0 1 {name=l348 sel=true lab=dni}
T {unit cell} 2645 720 0 0 0.2 0.2 {}
