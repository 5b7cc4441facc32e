v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sample-reset loop filter} -400 -250 0 0 0.5 0.5 {}
T {Every switch is lvt, because nfet_01v8 and pfet_01v8 are both off at mid-supply at ss, -40 C, 1.71 V.} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vci}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vcp}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vhalf}
C {ipin.sym} -400 200 0 0 {name=p6 lab=pre}
C {ipin.sym} -400 240 0 0 {name=p7 lab=sa}
C {ipin.sym} -400 280 0 0 {name=p8 lab=sb}
C {ipin.sym} -400 320 0 0 {name=p9 lab=ra}
C {ipin.sym} -400 360 0 0 {name=p10 lab=rb}
T {Loop filter capacitors} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=22 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l11 lab=vci}
C {lab_pin.sym} 0 30 0 1 {name=l12 lab=vdd}
T {22 x 1.82 pF = 40 pF integral cap} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C2A model=cap_mim_m3_1 W=19.85 L=19.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l13 lab=c2a}
C {lab_pin.sym} 300 30 0 1 {name=l14 lab=vdd}
T {0.80 pF proportional hold cap} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2B model=cap_mim_m3_1 W=19.85 L=19.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l15 lab=c2b}
C {lab_pin.sym} 600 30 0 1 {name=l16 lab=vdd}
T {0.80 pF, same as C2A} 640 40 0 0 0.2 0.2 {}
T {Precharge switch} 0 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MPN L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=vci}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=pre_on}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=vhalf}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=vss}
T {C1 within 1 mV in 0.3 us at ss_cold} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=MPP L=0.35 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l21 lab=vci}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=pre_off}
C {lab_pin.sym} 320 270 0 1 {name=l23 lab=vhalf}
C {lab_pin.sym} 320 300 0 1 {name=l24 lab=vdd}
T {shares the precharge current} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MIP1P L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l25 lab=pre_off}
C {lab_pin.sym} 580 300 0 0 {name=l26 lab=pre}
C {lab_pin.sym} 620 270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 620 300 0 1 {name=l28 lab=vdd}
T {pre complement, 0.3 us allowed} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=MIP1N L=0.15 W=1.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l29 lab=pre_off}
C {lab_pin.sym} 580 450 0 0 {name=l30 lab=pre}
C {lab_pin.sym} 620 480 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 450 0 1 {name=l32 lab=vss}
T {pre complement, 0.3 us allowed} 640 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MIP2P L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l33 lab=pre_on}
C {lab_pin.sym} 880 300 0 0 {name=l34 lab=pre_off}
C {lab_pin.sym} 920 270 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 920 300 0 1 {name=l36 lab=vdd}
T {pre true, 0.3 us allowed} 940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 450 0 0 {name=MIP2N L=0.15 W=1.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 420 0 1 {name=l37 lab=pre_on}
C {lab_pin.sym} 880 450 0 0 {name=l38 lab=pre_off}
C {lab_pin.sym} 920 480 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 920 450 0 1 {name=l40 lab=vss}
T {pre true, 0.3 us allowed} 940 490 0 0 0.2 0.2 {}
T {C2A switches} 0 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MSAN L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l41 lab=vcp}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=sa}
C {lab_pin.sym} 20 630 0 1 {name=l43 lab=c2a}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=vss}
T {40 uA drop near 10 mV at tt} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=MSAP L=0.35 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l45 lab=vcp}
C {lab_pin.sym} 280 600 0 0 {name=l46 lab=sa_b}
C {lab_pin.sym} 320 570 0 1 {name=l47 lab=c2a}
C {lab_pin.sym} 320 600 0 1 {name=l48 lab=vdd}
T {1.5x n width, trims injection} 340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MRAN L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l49 lab=vhalf}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=ra}
C {lab_pin.sym} 20 830 0 1 {name=l51 lab=c2a}
C {lab_pin.sym} 20 800 0 1 {name=l52 lab=vss}
T {C2 within 1 mV in 10 ns at ss_cold} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 800 0 0 {name=MRAP L=0.35 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 830 0 1 {name=l53 lab=vhalf}
C {lab_pin.sym} 280 800 0 0 {name=l54 lab=ra_b}
C {lab_pin.sym} 320 770 0 1 {name=l55 lab=c2a}
C {lab_pin.sym} 320 800 0 1 {name=l56 lab=vdd}
T {n width, opposes n injection} 340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MQAN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l57 lab=vhalf}
C {lab_pin.sym} -20 1000 0 0 {name=l58 lab=pre_on}
C {lab_pin.sym} 20 1030 0 1 {name=l59 lab=c2a}
C {lab_pin.sym} 20 1000 0 1 {name=l60 lab=vss}
T {precharge only, 0.3 us allowed} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1000 0 0 {name=MQAP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1030 0 1 {name=l61 lab=vhalf}
C {lab_pin.sym} 280 1000 0 0 {name=l62 lab=pre_off}
C {lab_pin.sym} 320 970 0 1 {name=l63 lab=c2a}
C {lab_pin.sym} 320 1000 0 1 {name=l64 lab=vdd}
T {precharge only} 340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MSAIP L=0.15 W=6 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l65 lab=sa_b}
C {lab_pin.sym} 580 600 0 0 {name=l66 lab=sa}
C {lab_pin.sym} 620 570 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 620 600 0 1 {name=l68 lab=vdd}
T {select complement, p trimmed for injection} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=MSAIN L=0.15 W=5.2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l69 lab=sa_b}
C {lab_pin.sym} 580 750 0 0 {name=l70 lab=sa}
C {lab_pin.sym} 620 780 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 620 750 0 1 {name=l72 lab=vss}
T {select complement, p trimmed for injection} 640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MRAIP L=0.15 W=3 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 630 0 1 {name=l73 lab=ra_b}
C {lab_pin.sym} 880 600 0 0 {name=l74 lab=ra}
C {lab_pin.sym} 920 570 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 920 600 0 1 {name=l76 lab=vdd}
T {reset complement, p trimmed for injection} 940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=MRAIN L=0.15 W=2.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l77 lab=ra_b}
C {lab_pin.sym} 880 750 0 0 {name=l78 lab=ra}
C {lab_pin.sym} 920 780 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 920 750 0 1 {name=l80 lab=vss}
T {reset complement, p trimmed for injection} 940 790 0 0 0.2 0.2 {}
T {C2B switches} 0 1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1300 0 0 {name=MSBN L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l81 lab=vcp}
C {lab_pin.sym} -20 1300 0 0 {name=l82 lab=sb}
C {lab_pin.sym} 20 1330 0 1 {name=l83 lab=c2b}
C {lab_pin.sym} 20 1300 0 1 {name=l84 lab=vss}
T {same as C2A: 40 uA drop near 10 mV at tt} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1300 0 0 {name=MSBP L=0.35 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1330 0 1 {name=l85 lab=vcp}
C {lab_pin.sym} 280 1300 0 0 {name=l86 lab=sb_b}
C {lab_pin.sym} 320 1270 0 1 {name=l87 lab=c2b}
C {lab_pin.sym} 320 1300 0 1 {name=l88 lab=vdd}
T {same as C2A: 1.5x n width, trims injection} 340 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=MRBN L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l89 lab=vhalf}
C {lab_pin.sym} -20 1500 0 0 {name=l90 lab=rb}
C {lab_pin.sym} 20 1530 0 1 {name=l91 lab=c2b}
C {lab_pin.sym} 20 1500 0 1 {name=l92 lab=vss}
T {same as C2A: C2 within 1 mV in 10 ns at ss_cold} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1500 0 0 {name=MRBP L=0.35 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1530 0 1 {name=l93 lab=vhalf}
C {lab_pin.sym} 280 1500 0 0 {name=l94 lab=rb_b}
C {lab_pin.sym} 320 1470 0 1 {name=l95 lab=c2b}
C {lab_pin.sym} 320 1500 0 1 {name=l96 lab=vdd}
T {same as C2A: n width, opposes n injection} 340 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1700 0 0 {name=MQBN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l97 lab=vhalf}
C {lab_pin.sym} -20 1700 0 0 {name=l98 lab=pre_on}
C {lab_pin.sym} 20 1730 0 1 {name=l99 lab=c2b}
C {lab_pin.sym} 20 1700 0 1 {name=l100 lab=vss}
T {same as C2A: precharge only, 0.3 us allowed} 40 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1700 0 0 {name=MQBP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1730 0 1 {name=l101 lab=vhalf}
C {lab_pin.sym} 280 1700 0 0 {name=l102 lab=pre_off}
C {lab_pin.sym} 320 1670 0 1 {name=l103 lab=c2b}
C {lab_pin.sym} 320 1700 0 1 {name=l104 lab=vdd}
T {same as C2A: precharge only} 340 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=MSBIP L=0.15 W=6 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1330 0 1 {name=l105 lab=sb_b}
C {lab_pin.sym} 580 1300 0 0 {name=l106 lab=sb}
C {lab_pin.sym} 620 1270 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 620 1300 0 1 {name=l108 lab=vdd}
T {select complement, p trimmed for injection} 640 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1450 0 0 {name=MSBIN L=0.15 W=5.2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1420 0 1 {name=l109 lab=sb_b}
C {lab_pin.sym} 580 1450 0 0 {name=l110 lab=sb}
C {lab_pin.sym} 620 1480 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 620 1450 0 1 {name=l112 lab=vss}
T {select complement, p trimmed for injection} 640 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1300 0 0 {name=MRBIP L=0.15 W=3 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1330 0 1 {name=l113 lab=rb_b}
C {lab_pin.sym} 880 1300 0 0 {name=l114 lab=rb}
C {lab_pin.sym} 920 1270 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 920 1300 0 1 {name=l116 lab=vdd}
T {reset complement, p trimmed for injection} 940 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1450 0 0 {name=MRBIN L=0.15 W=2.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1420 0 1 {name=l117 lab=rb_b}
C {lab_pin.sym} 880 1450 0 0 {name=l118 lab=rb}
C {lab_pin.sym} 920 1480 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 920 1450 0 1 {name=l120 lab=vss}
T {reset complement, p trimmed for injection} 940 1490 0 0 0.2 0.2 {}
