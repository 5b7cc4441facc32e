v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vci}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vcp}
C {ipin.sym} -400 160 0 0 {name=p5 lab=band2}
C {ipin.sym} -400 200 0 0 {name=p6 lab=band1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=band0}
C {opin.sym} -400 280 0 0 {name=p8 lab=out}
T {Stage 1} -40 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MI1 L=1.0 W=31.8 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=vvirt}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=vci}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {integral, long L for supply rejection} 50 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 0 0 0 {name=MP1 L=1.0 W=10.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 30 0 0 {name=l5 lab=vvirt}
C {lab_pin.sym} 220 0 0 1 {name=l6 lab=vcp}
C {lab_pin.sym} 260 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=vdd}
T {a third of the integral gain} 290 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MQ1 L=0.35 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l9 lab=s1}
C {lab_pin.sym} -20 160 0 1 {name=l10 lab=out}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=vvirt}
C {lab_pin.sym} 20 160 0 0 {name=l12 lab=vvirt}
T {lvt keeps vvirt low} 50 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 280 0 0 {name=MN1 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l13 lab=s1}
C {lab_pin.sym} -20 280 0 1 {name=l14 lab=out}
C {lab_pin.sym} 20 310 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=l16 lab=vss}
T {lvt, half the pull-up} 50 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 420 0 0 {name=CB10 model=cap_mim_m3_1 W=5.6 L=5.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 390 0 1 {name=l17 lab=s1}
C {lab_pin.sym} 0 450 0 1 {name=l18 lab=b10}
T {band unit x1} 20 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 480 0 0 {name=MS10 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 450 0 0 {name=l19 lab=b10}
C {lab_pin.sym} 220 480 0 1 {name=l20 lab=band0}
C {lab_pin.sym} 260 510 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 260 480 0 0 {name=l22 lab=vss}
T {switch x1, R small against unit cap} 290 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 580 0 0 {name=CB11 model=cap_mim_m3_1 W=5.6 L=5.6 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 550 0 1 {name=l23 lab=s1}
C {lab_pin.sym} 0 610 0 1 {name=l24 lab=b11}
T {band unit x2} 20 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 640 0 0 {name=MS11 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 610 0 0 {name=l25 lab=b11}
C {lab_pin.sym} 220 640 0 1 {name=l26 lab=band1}
C {lab_pin.sym} 260 670 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 260 640 0 0 {name=l28 lab=vss}
T {switch x2, R small against unit cap} 290 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 740 0 0 {name=CB12 model=cap_mim_m3_1 W=5.6 L=5.6 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 710 0 1 {name=l29 lab=s1}
C {lab_pin.sym} 0 770 0 1 {name=l30 lab=b12}
T {band unit x4} 20 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 800 0 0 {name=MS12 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=l31 lab=b12}
C {lab_pin.sym} 220 800 0 1 {name=l32 lab=band2}
C {lab_pin.sym} 260 830 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 260 800 0 0 {name=l34 lab=vss}
T {switch x4, R small against unit cap} 290 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 920 0 0 {name=CW1 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 890 0 1 {name=l35 lab=s1}
C {lab_pin.sym} 0 950 0 1 {name=l36 lab=vss}
T {wire 40 um} 20 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 920 0 0 {name=CD1 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 890 0 1 {name=l37 lab=s1}
C {lab_pin.sym} 240 950 0 1 {name=l38 lab=vss}
T {dummy for tap load} 260 910 0 0 0.2 0.2 {}
T {Stage 2} 440 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=MI2 L=1.0 W=31.8 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l39 lab=vvirt}
C {lab_pin.sym} 460 0 0 1 {name=l40 lab=vci}
C {lab_pin.sym} 500 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l42 lab=vdd}
T {integral, long L for supply rejection} 530 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=MP2 L=1.0 W=10.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l43 lab=vvirt}
C {lab_pin.sym} 700 0 0 1 {name=l44 lab=vcp}
C {lab_pin.sym} 740 -30 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l46 lab=vdd}
T {a third of the integral gain} 770 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 160 0 0 {name=MQ2 L=0.35 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 190 0 0 {name=l47 lab=s2}
C {lab_pin.sym} 460 160 0 1 {name=l48 lab=s1}
C {lab_pin.sym} 500 130 0 0 {name=l49 lab=vvirt}
C {lab_pin.sym} 500 160 0 0 {name=l50 lab=vvirt}
T {lvt keeps vvirt low} 530 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 280 0 0 {name=MN2 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 250 0 0 {name=l51 lab=s2}
C {lab_pin.sym} 460 280 0 1 {name=l52 lab=s1}
C {lab_pin.sym} 500 310 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 500 280 0 0 {name=l54 lab=vss}
T {lvt, half the pull-up} 530 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 420 0 0 {name=CB20 model=cap_mim_m3_1 W=5.6 L=5.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 390 0 1 {name=l55 lab=s2}
C {lab_pin.sym} 480 450 0 1 {name=l56 lab=b20}
T {band unit x1} 500 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 480 0 0 {name=MS20 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 450 0 0 {name=l57 lab=b20}
C {lab_pin.sym} 700 480 0 1 {name=l58 lab=band0}
C {lab_pin.sym} 740 510 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 740 480 0 0 {name=l60 lab=vss}
T {switch x1, R small against unit cap} 770 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 580 0 0 {name=CB21 model=cap_mim_m3_1 W=5.6 L=5.6 MF=2 spiceprefix=X}
C {lab_pin.sym} 480 550 0 1 {name=l61 lab=s2}
C {lab_pin.sym} 480 610 0 1 {name=l62 lab=b21}
T {band unit x2} 500 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 640 0 0 {name=MS21 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 610 0 0 {name=l63 lab=b21}
C {lab_pin.sym} 700 640 0 1 {name=l64 lab=band1}
C {lab_pin.sym} 740 670 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 740 640 0 0 {name=l66 lab=vss}
T {switch x2, R small against unit cap} 770 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 740 0 0 {name=CB22 model=cap_mim_m3_1 W=5.6 L=5.6 MF=4 spiceprefix=X}
C {lab_pin.sym} 480 710 0 1 {name=l67 lab=s2}
C {lab_pin.sym} 480 770 0 1 {name=l68 lab=b22}
T {band unit x4} 500 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=MS22 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l69 lab=b22}
C {lab_pin.sym} 700 800 0 1 {name=l70 lab=band2}
C {lab_pin.sym} 740 830 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 740 800 0 0 {name=l72 lab=vss}
T {switch x4, R small against unit cap} 770 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 920 0 0 {name=CW2 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 890 0 1 {name=l73 lab=s2}
C {lab_pin.sym} 480 950 0 1 {name=l74 lab=vss}
T {wire 40 um} 500 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 920 0 0 {name=CD2 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 890 0 1 {name=l75 lab=s2}
C {lab_pin.sym} 720 950 0 1 {name=l76 lab=vss}
T {dummy for tap load} 740 910 0 0 0.2 0.2 {}
T {Stage 3} 920 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=MI3 L=1.0 W=31.8 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l77 lab=vvirt}
C {lab_pin.sym} 940 0 0 1 {name=l78 lab=vci}
C {lab_pin.sym} 980 -30 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l80 lab=vdd}
T {integral, long L for supply rejection} 1010 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MP3 L=1.0 W=10.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l81 lab=vvirt}
C {lab_pin.sym} 1180 0 0 1 {name=l82 lab=vcp}
C {lab_pin.sym} 1220 -30 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l84 lab=vdd}
T {a third of the integral gain} 1250 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 160 0 0 {name=MQ3 L=0.35 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 190 0 0 {name=l85 lab=s3}
C {lab_pin.sym} 940 160 0 1 {name=l86 lab=s2}
C {lab_pin.sym} 980 130 0 0 {name=l87 lab=vvirt}
C {lab_pin.sym} 980 160 0 0 {name=l88 lab=vvirt}
T {lvt keeps vvirt low} 1010 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 280 0 0 {name=MN3 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=l89 lab=s3}
C {lab_pin.sym} 940 280 0 1 {name=l90 lab=s2}
C {lab_pin.sym} 980 310 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 980 280 0 0 {name=l92 lab=vss}
T {lvt, half the pull-up} 1010 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 420 0 0 {name=CB30 model=cap_mim_m3_1 W=5.6 L=5.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 390 0 1 {name=l93 lab=s3}
C {lab_pin.sym} 960 450 0 1 {name=l94 lab=b30}
T {band unit x1} 980 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MS30 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l95 lab=b30}
C {lab_pin.sym} 1180 480 0 1 {name=l96 lab=band0}
C {lab_pin.sym} 1220 510 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1220 480 0 0 {name=l98 lab=vss}
T {switch x1, R small against unit cap} 1250 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 580 0 0 {name=CB31 model=cap_mim_m3_1 W=5.6 L=5.6 MF=2 spiceprefix=X}
C {lab_pin.sym} 960 550 0 1 {name=l99 lab=s3}
C {lab_pin.sym} 960 610 0 1 {name=l100 lab=b31}
T {band unit x2} 980 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=MS31 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 610 0 0 {name=l101 lab=b31}
C {lab_pin.sym} 1180 640 0 1 {name=l102 lab=band1}
C {lab_pin.sym} 1220 670 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1220 640 0 0 {name=l104 lab=vss}
T {switch x2, R small against unit cap} 1250 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 740 0 0 {name=CB32 model=cap_mim_m3_1 W=5.6 L=5.6 MF=4 spiceprefix=X}
C {lab_pin.sym} 960 710 0 1 {name=l105 lab=s3}
C {lab_pin.sym} 960 770 0 1 {name=l106 lab=b32}
T {band unit x4} 980 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MS32 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l107 lab=b32}
C {lab_pin.sym} 1180 800 0 1 {name=l108 lab=band2}
C {lab_pin.sym} 1220 830 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l110 lab=vss}
T {switch x4, R small against unit cap} 1250 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 920 0 0 {name=CW3 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 890 0 1 {name=l111 lab=s3}
C {lab_pin.sym} 960 950 0 1 {name=l112 lab=vss}
T {wire 40 um} 980 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 920 0 0 {name=CD3 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 890 0 1 {name=l113 lab=s3}
C {lab_pin.sym} 1200 950 0 1 {name=l114 lab=vss}
T {dummy for tap load} 1220 910 0 0 0.2 0.2 {}
T {Stage 4} 1400 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 0 0 0 {name=MI4 L=1.0 W=31.8 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 30 0 0 {name=l115 lab=vvirt}
C {lab_pin.sym} 1420 0 0 1 {name=l116 lab=vci}
C {lab_pin.sym} 1460 -30 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1460 0 0 0 {name=l118 lab=vdd}
T {integral, long L for supply rejection} 1490 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=MP4 L=1.0 W=10.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l119 lab=vvirt}
C {lab_pin.sym} 1660 0 0 1 {name=l120 lab=vcp}
C {lab_pin.sym} 1700 -30 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l122 lab=vdd}
T {a third of the integral gain} 1730 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 160 0 0 {name=MQ4 L=0.35 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 190 0 0 {name=l123 lab=s4}
C {lab_pin.sym} 1420 160 0 1 {name=l124 lab=s3}
C {lab_pin.sym} 1460 130 0 0 {name=l125 lab=vvirt}
C {lab_pin.sym} 1460 160 0 0 {name=l126 lab=vvirt}
T {lvt keeps vvirt low} 1490 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 280 0 0 {name=MN4 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 250 0 0 {name=l127 lab=s4}
C {lab_pin.sym} 1420 280 0 1 {name=l128 lab=s3}
C {lab_pin.sym} 1460 310 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 1460 280 0 0 {name=l130 lab=vss}
T {lvt, half the pull-up} 1490 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 420 0 0 {name=CB40 model=cap_mim_m3_1 W=5.6 L=5.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 390 0 1 {name=l131 lab=s4}
C {lab_pin.sym} 1440 450 0 1 {name=l132 lab=b40}
T {band unit x1} 1460 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=MS40 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 450 0 0 {name=l133 lab=b40}
C {lab_pin.sym} 1660 480 0 1 {name=l134 lab=band0}
C {lab_pin.sym} 1700 510 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1700 480 0 0 {name=l136 lab=vss}
T {switch x1, R small against unit cap} 1730 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 580 0 0 {name=CB41 model=cap_mim_m3_1 W=5.6 L=5.6 MF=2 spiceprefix=X}
C {lab_pin.sym} 1440 550 0 1 {name=l137 lab=s4}
C {lab_pin.sym} 1440 610 0 1 {name=l138 lab=b41}
T {band unit x2} 1460 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 640 0 0 {name=MS41 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 610 0 0 {name=l139 lab=b41}
C {lab_pin.sym} 1660 640 0 1 {name=l140 lab=band1}
C {lab_pin.sym} 1700 670 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 1700 640 0 0 {name=l142 lab=vss}
T {switch x2, R small against unit cap} 1730 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 740 0 0 {name=CB42 model=cap_mim_m3_1 W=5.6 L=5.6 MF=4 spiceprefix=X}
C {lab_pin.sym} 1440 710 0 1 {name=l143 lab=s4}
C {lab_pin.sym} 1440 770 0 1 {name=l144 lab=b42}
T {band unit x4} 1460 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 800 0 0 {name=MS42 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 770 0 0 {name=l145 lab=b42}
C {lab_pin.sym} 1660 800 0 1 {name=l146 lab=band2}
C {lab_pin.sym} 1700 830 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1700 800 0 0 {name=l148 lab=vss}
T {switch x4, R small against unit cap} 1730 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 920 0 0 {name=CW4 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 890 0 1 {name=l149 lab=s4}
C {lab_pin.sym} 1440 950 0 1 {name=l150 lab=vss}
T {wire 40 um} 1460 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 920 0 0 {name=CD4 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 890 0 1 {name=l151 lab=s4}
C {lab_pin.sym} 1680 950 0 1 {name=l152 lab=vss}
T {dummy for tap load} 1700 910 0 0 0.2 0.2 {}
T {Stage 5} 1880 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 0 0 0 {name=MI5 L=1.0 W=31.8 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 30 0 0 {name=l153 lab=vvirt}
C {lab_pin.sym} 1900 0 0 1 {name=l154 lab=vci}
C {lab_pin.sym} 1940 -30 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1940 0 0 0 {name=l156 lab=vdd}
T {integral, long L for supply rejection} 1970 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 0 0 0 {name=MP5 L=1.0 W=10.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 30 0 0 {name=l157 lab=vvirt}
C {lab_pin.sym} 2140 0 0 1 {name=l158 lab=vcp}
C {lab_pin.sym} 2180 -30 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 2180 0 0 0 {name=l160 lab=vdd}
T {a third of the integral gain} 2210 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 160 0 0 {name=MQ5 L=0.35 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 190 0 0 {name=l161 lab=out}
C {lab_pin.sym} 1900 160 0 1 {name=l162 lab=s4}
C {lab_pin.sym} 1940 130 0 0 {name=l163 lab=vvirt}
C {lab_pin.sym} 1940 160 0 0 {name=l164 lab=vvirt}
T {lvt keeps vvirt low} 1970 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 280 0 0 {name=MN5 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 250 0 0 {name=l165 lab=out}
C {lab_pin.sym} 1900 280 0 1 {name=l166 lab=s4}
C {lab_pin.sym} 1940 310 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1940 280 0 0 {name=l168 lab=vss}
T {lvt, half the pull-up} 1970 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 420 0 0 {name=CB50 model=cap_mim_m3_1 W=5.6 L=5.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 390 0 1 {name=l169 lab=out}
C {lab_pin.sym} 1920 450 0 1 {name=l170 lab=b50}
T {band unit x1} 1940 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 480 0 0 {name=MS50 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 450 0 0 {name=l171 lab=b50}
C {lab_pin.sym} 2140 480 0 1 {name=l172 lab=band0}
C {lab_pin.sym} 2180 510 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 2180 480 0 0 {name=l174 lab=vss}
T {switch x1, R small against unit cap} 2210 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 580 0 0 {name=CB51 model=cap_mim_m3_1 W=5.6 L=5.6 MF=2 spiceprefix=X}
C {lab_pin.sym} 1920 550 0 1 {name=l175 lab=out}
C {lab_pin.sym} 1920 610 0 1 {name=l176 lab=b51}
T {band unit x2} 1940 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 640 0 0 {name=MS51 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 610 0 0 {name=l177 lab=b51}
C {lab_pin.sym} 2140 640 0 1 {name=l178 lab=band1}
C {lab_pin.sym} 2180 670 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 2180 640 0 0 {name=l180 lab=vss}
T {switch x2, R small against unit cap} 2210 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 740 0 0 {name=CB52 model=cap_mim_m3_1 W=5.6 L=5.6 MF=4 spiceprefix=X}
C {lab_pin.sym} 1920 710 0 1 {name=l181 lab=out}
C {lab_pin.sym} 1920 770 0 1 {name=l182 lab=b52}
T {band unit x4} 1940 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 800 0 0 {name=MS52 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 770 0 0 {name=l183 lab=b52}
C {lab_pin.sym} 2140 800 0 1 {name=l184 lab=band2}
C {lab_pin.sym} 2180 830 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 2180 800 0 0 {name=l186 lab=vss}
T {switch x4, R small against unit cap} 2210 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 920 0 0 {name=CW5 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 890 0 1 {name=l187 lab=out}
C {lab_pin.sym} 1920 950 0 1 {name=l188 lab=vss}
T {wire 40 um} 1940 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 300 0 0 {name=CDEC model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {lab_pin.sym} -240 270 0 1 {name=l189 lab=vvirt}
C {lab_pin.sym} -240 330 0 1 {name=l190 lab=vss}
T {vvirt decoupling} -220 290 0 0 0.2 0.2 {}
