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
C {ipin.sym} -400 160 0 0 {name=p9 lab=range}
C {ipin.sym} -400 200 0 0 {name=p5 lab=band2}
C {ipin.sym} -400 240 0 0 {name=p6 lab=band1}
C {ipin.sym} -400 280 0 0 {name=p7 lab=band0}
C {opin.sym} -400 320 0 0 {name=p8 lab=out}
T {Range inverter} -280 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -240 -640 0 0 {name=MRP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -670 0 0 {name=l0_1 lab=vdd}
C {lab_pin.sym} -260 -640 0 1 {name=l0_2 lab=range}
C {lab_pin.sym} -220 -610 0 0 {name=l0_3 lab=range_n}
C {lab_pin.sym} -220 -640 0 0 {name=l0_4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -240 -520 0 0 {name=MRN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -550 0 0 {name=l0_5 lab=range_n}
C {lab_pin.sym} -260 -520 0 1 {name=l0_6 lab=range}
C {lab_pin.sym} -220 -490 0 0 {name=l0_7 lab=vss}
C {lab_pin.sym} -220 -520 0 0 {name=l0_8 lab=vss}
T {drives the five switch gates, about 0.3 pF, in well under a reference period} -200 -600 0 0 0.2 0.2 {}
T {Stage 1} -40 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -640 0 0 {name=MH1 L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -670 0 0 {name=l1_h1 lab=vdd}
C {lab_pin.sym} -20 -640 0 1 {name=l1_h2 lab=range_n}
C {lab_pin.sym} 20 -610 0 0 {name=l1_h3 lab=boost1}
C {lab_pin.sym} 20 -640 0 0 {name=l1_h4 lab=vdd}
T {high-range switch, wide so its drop stays small beside the resistors below} 50 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 120 -520 0 0 {name=RDR1 W=2 L=10 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 120 -550 0 0 {name=l1_h5 lab=boost1}
C {lab_pin.sym} 120 -490 0 0 {name=l1_h6 lab=srcr1}
C {lab_pin.sym} 100 -520 0 1 {name=l1_h7 lab=vss}
T {high-range degeneration, as the low range} 150 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MIR1 L=0.7 W=84 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l1_h8 lab=vvirt}
C {lab_pin.sym} -20 -400 0 1 {name=l1_h9 lab=vci}
C {lab_pin.sym} 20 -430 0 0 {name=l1_h10 lab=srcr1}
C {lab_pin.sym} 20 -400 0 0 {name=l1_h11 lab=srcr1}
T {high-range integral at the low range length, whose current follows its drain less near the triode edge when hot; twice the low range width keeps the slow-cold reach to 800 MHz} 50 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 360 -520 0 0 {name=RPR1 W=2 L=30 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 360 -550 0 0 {name=l1_h12 lab=boost1}
C {lab_pin.sym} 360 -490 0 0 {name=l1_h13 lab=srcpr1}
C {lab_pin.sym} 340 -520 0 1 {name=l1_h14 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -400 0 0 {name=MPR1 L=0.5 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -370 0 0 {name=l1_h15 lab=vvirt}
C {lab_pin.sym} 220 -400 0 1 {name=l1_h16 lab=vcp}
C {lab_pin.sym} 260 -430 0 0 {name=l1_h17 lab=srcpr1}
C {lab_pin.sym} 260 -400 0 0 {name=l1_h18 lab=srcpr1}
T {high-range proportional, a third of the integral, so K_P keeps its share of K_I in both ranges; its 7 um2 of gate loads vcp even when off} 290 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 120 -140 0 0 {name=RD1 W=2 L=10 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 120 -170 0 0 {name=l1_1 lab=vdd}
C {lab_pin.sym} 120 -110 0 0 {name=l1_2 lab=src1}
C {lab_pin.sym} 100 -140 0 1 {name=l1_3 lab=vss}
T {integral degeneration, about 0.6 kOhm of n-diffusion, which rises with temperature and spreads less than poly} 150 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MI1 L=0.7 W=42 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1_4 lab=vvirt}
C {lab_pin.sym} -20 0 0 1 {name=l1_5 lab=vci}
C {lab_pin.sym} 20 -30 0 0 {name=l1_6 lab=src1}
C {lab_pin.sym} 20 0 0 0 {name=l1_7 lab=src1}
T {integral, 3x the proportional W/L, twice minimum L} 50 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 360 -140 0 0 {name=RP1 W=2 L=30 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 360 -170 0 0 {name=l1_r1 lab=vdd}
C {lab_pin.sym} 360 -110 0 0 {name=l1_r2 lab=srcp1}
C {lab_pin.sym} 340 -140 0 1 {name=l1_r3 lab=vss}
T {proportional degeneration, 3x the integral's for a third of its width, so its gain no longer falls as vci pulls src down} 390 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 0 0 0 {name=MP1 L=0.7 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 30 0 0 {name=l1_8 lab=vvirt}
C {lab_pin.sym} 220 0 0 1 {name=l1_9 lab=vcp}
C {lab_pin.sym} 260 -30 0 0 {name=l1_10 lab=srcp1}
C {lab_pin.sym} 260 0 0 0 {name=l1_11 lab=srcp1}
T {a third of the integral gain, short L keeps the vcp load low} 290 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MQ1 L=0.35 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l1_12 lab=s1}
C {lab_pin.sym} -20 160 0 1 {name=l1_13 lab=out}
C {lab_pin.sym} 20 130 0 0 {name=l1_14 lab=vvirt}
C {lab_pin.sym} 20 160 0 0 {name=l1_15 lab=vvirt}
T {lvt and wide, keeps vvirt low for starving headroom at 1.71 V, 125 C} 50 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 280 0 0 {name=MN1 L=0.15 W=28 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l1_16 lab=s1}
C {lab_pin.sym} -20 280 0 1 {name=l1_17 lab=out}
C {lab_pin.sym} 20 310 0 0 {name=l1_18 lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=l1_19 lab=vss}
T {lvt, 0.7 of the pull-up, holds vvirt down at ff_hot_low} 50 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 420 0 0 {name=CB10 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 390 0 1 {name=l1_20 lab=s1}
C {lab_pin.sym} 0 450 0 1 {name=l1_21 lab=b10}
T {band unit x1, about 0.7 of the band 0 load} 20 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 480 0 0 {name=MS10 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 450 0 0 {name=l1_22 lab=b10}
C {lab_pin.sym} 220 480 0 1 {name=l1_23 lab=band0}
C {lab_pin.sym} 260 510 0 0 {name=l1_24 lab=vss}
C {lab_pin.sym} 260 480 0 0 {name=l1_25 lab=vss}
T {switch x1, 2 um so the off drains add little to band 0} 290 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 580 0 0 {name=CB11 model=cap_mim_m3_1 W=8 L=8 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 550 0 1 {name=l1_26 lab=s1}
C {lab_pin.sym} 0 610 0 1 {name=l1_27 lab=b11}
T {band unit x2} 20 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 640 0 0 {name=MS11 L=0.15 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 610 0 0 {name=l1_28 lab=b11}
C {lab_pin.sym} 220 640 0 1 {name=l1_29 lab=band1}
C {lab_pin.sym} 260 670 0 0 {name=l1_30 lab=vss}
C {lab_pin.sym} 260 640 0 0 {name=l1_31 lab=vss}
T {switch x2} 290 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 740 0 0 {name=CB12 model=cap_mim_m3_1 W=8 L=8 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 710 0 1 {name=l1_32 lab=s1}
C {lab_pin.sym} 0 770 0 1 {name=l1_33 lab=b12}
T {band unit x4} 20 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 800 0 0 {name=MS12 L=0.15 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=l1_34 lab=b12}
C {lab_pin.sym} 220 800 0 1 {name=l1_35 lab=band2}
C {lab_pin.sym} 260 830 0 0 {name=l1_36 lab=vss}
C {lab_pin.sym} 260 800 0 0 {name=l1_37 lab=vss}
T {switch x4} 290 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 920 0 0 {name=CD1 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 890 0 1 {name=l1_40 lab=s1}
C {lab_pin.sym} 240 950 0 1 {name=l1_41 lab=vss}
T {dummy for tap load} 260 910 0 0 0.2 0.2 {}
T {Stage 2} 440 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -640 0 0 {name=MH2 L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -670 0 0 {name=l2_h1 lab=vdd}
C {lab_pin.sym} 460 -640 0 1 {name=l2_h2 lab=range_n}
C {lab_pin.sym} 500 -610 0 0 {name=l2_h3 lab=boost2}
C {lab_pin.sym} 500 -640 0 0 {name=l2_h4 lab=vdd}
T {high-range switch} 530 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 600 -520 0 0 {name=RDR2 W=2 L=10 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 600 -550 0 0 {name=l2_h5 lab=boost2}
C {lab_pin.sym} 600 -490 0 0 {name=l2_h6 lab=srcr2}
C {lab_pin.sym} 580 -520 0 1 {name=l2_h7 lab=vss}
T {high-range degeneration} 630 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -400 0 0 {name=MIR2 L=0.7 W=84 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -370 0 0 {name=l2_h8 lab=vvirt}
C {lab_pin.sym} 460 -400 0 1 {name=l2_h9 lab=vci}
C {lab_pin.sym} 500 -430 0 0 {name=l2_h10 lab=srcr2}
C {lab_pin.sym} 500 -400 0 0 {name=l2_h11 lab=srcr2}
T {high-range integral} 530 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 840 -520 0 0 {name=RPR2 W=2 L=30 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 840 -550 0 0 {name=l2_h12 lab=boost2}
C {lab_pin.sym} 840 -490 0 0 {name=l2_h13 lab=srcpr2}
C {lab_pin.sym} 820 -520 0 1 {name=l2_h14 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -400 0 0 {name=MPR2 L=0.5 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -370 0 0 {name=l2_h15 lab=vvirt}
C {lab_pin.sym} 700 -400 0 1 {name=l2_h16 lab=vcp}
C {lab_pin.sym} 740 -430 0 0 {name=l2_h17 lab=srcpr2}
C {lab_pin.sym} 740 -400 0 0 {name=l2_h18 lab=srcpr2}
T {high-range proportional} 770 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 600 -140 0 0 {name=RD2 W=2 L=10 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 600 -170 0 0 {name=l2_1 lab=vdd}
C {lab_pin.sym} 600 -110 0 0 {name=l2_2 lab=src2}
C {lab_pin.sym} 580 -140 0 1 {name=l2_3 lab=vss}
T {integral degeneration} 630 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=MI2 L=0.7 W=42 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l2_4 lab=vvirt}
C {lab_pin.sym} 460 0 0 1 {name=l2_5 lab=vci}
C {lab_pin.sym} 500 -30 0 0 {name=l2_6 lab=src2}
C {lab_pin.sym} 500 0 0 0 {name=l2_7 lab=src2}
T {integral} 530 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 840 -140 0 0 {name=RP2 W=2 L=30 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 840 -170 0 0 {name=l2_r1 lab=vdd}
C {lab_pin.sym} 840 -110 0 0 {name=l2_r2 lab=srcp2}
C {lab_pin.sym} 820 -140 0 1 {name=l2_r3 lab=vss}
T {proportional degeneration} 870 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=MP2 L=0.7 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l2_8 lab=vvirt}
C {lab_pin.sym} 700 0 0 1 {name=l2_9 lab=vcp}
C {lab_pin.sym} 740 -30 0 0 {name=l2_10 lab=srcp2}
C {lab_pin.sym} 740 0 0 0 {name=l2_11 lab=srcp2}
T {proportional} 770 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 160 0 0 {name=MQ2 L=0.35 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 190 0 0 {name=l2_12 lab=s2}
C {lab_pin.sym} 460 160 0 1 {name=l2_13 lab=s1}
C {lab_pin.sym} 500 130 0 0 {name=l2_14 lab=vvirt}
C {lab_pin.sym} 500 160 0 0 {name=l2_15 lab=vvirt}
T {as stage 1} 530 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 280 0 0 {name=MN2 L=0.15 W=28 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 250 0 0 {name=l2_16 lab=s2}
C {lab_pin.sym} 460 280 0 1 {name=l2_17 lab=s1}
C {lab_pin.sym} 500 310 0 0 {name=l2_18 lab=vss}
C {lab_pin.sym} 500 280 0 0 {name=l2_19 lab=vss}
T {lvt, 0.7 of the pull-up, holds vvirt down at ff_hot_low} 530 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 420 0 0 {name=CB20 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 390 0 1 {name=l2_20 lab=s2}
C {lab_pin.sym} 480 450 0 1 {name=l2_21 lab=b20}
T {band unit x1} 500 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 480 0 0 {name=MS20 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 450 0 0 {name=l2_22 lab=b20}
C {lab_pin.sym} 700 480 0 1 {name=l2_23 lab=band0}
C {lab_pin.sym} 740 510 0 0 {name=l2_24 lab=vss}
C {lab_pin.sym} 740 480 0 0 {name=l2_25 lab=vss}
T {switch x1} 770 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 580 0 0 {name=CB21 model=cap_mim_m3_1 W=8 L=8 MF=2 spiceprefix=X}
C {lab_pin.sym} 480 550 0 1 {name=l2_26 lab=s2}
C {lab_pin.sym} 480 610 0 1 {name=l2_27 lab=b21}
T {band unit x2} 500 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 640 0 0 {name=MS21 L=0.15 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 610 0 0 {name=l2_28 lab=b21}
C {lab_pin.sym} 700 640 0 1 {name=l2_29 lab=band1}
C {lab_pin.sym} 740 670 0 0 {name=l2_30 lab=vss}
C {lab_pin.sym} 740 640 0 0 {name=l2_31 lab=vss}
T {switch x2} 770 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 740 0 0 {name=CB22 model=cap_mim_m3_1 W=8 L=8 MF=4 spiceprefix=X}
C {lab_pin.sym} 480 710 0 1 {name=l2_32 lab=s2}
C {lab_pin.sym} 480 770 0 1 {name=l2_33 lab=b22}
T {band unit x4} 500 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=MS22 L=0.15 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l2_34 lab=b22}
C {lab_pin.sym} 700 800 0 1 {name=l2_35 lab=band2}
C {lab_pin.sym} 740 830 0 0 {name=l2_36 lab=vss}
C {lab_pin.sym} 740 800 0 0 {name=l2_37 lab=vss}
T {switch x4} 770 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 920 0 0 {name=CD2 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 890 0 1 {name=l2_40 lab=s2}
C {lab_pin.sym} 720 950 0 1 {name=l2_41 lab=vss}
T {dummy for tap load} 740 910 0 0 0.2 0.2 {}
T {Stage 3} 920 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -640 0 0 {name=MH3 L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -670 0 0 {name=l3_h1 lab=vdd}
C {lab_pin.sym} 940 -640 0 1 {name=l3_h2 lab=range_n}
C {lab_pin.sym} 980 -610 0 0 {name=l3_h3 lab=boost3}
C {lab_pin.sym} 980 -640 0 0 {name=l3_h4 lab=vdd}
T {high-range switch} 1010 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 1080 -520 0 0 {name=RDR3 W=2 L=10 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -550 0 0 {name=l3_h5 lab=boost3}
C {lab_pin.sym} 1080 -490 0 0 {name=l3_h6 lab=srcr3}
C {lab_pin.sym} 1060 -520 0 1 {name=l3_h7 lab=vss}
T {high-range degeneration} 1110 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -400 0 0 {name=MIR3 L=0.7 W=84 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -370 0 0 {name=l3_h8 lab=vvirt}
C {lab_pin.sym} 940 -400 0 1 {name=l3_h9 lab=vci}
C {lab_pin.sym} 980 -430 0 0 {name=l3_h10 lab=srcr3}
C {lab_pin.sym} 980 -400 0 0 {name=l3_h11 lab=srcr3}
T {high-range integral} 1010 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 1320 -520 0 0 {name=RPR3 W=2 L=30 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 1320 -550 0 0 {name=l3_h12 lab=boost3}
C {lab_pin.sym} 1320 -490 0 0 {name=l3_h13 lab=srcpr3}
C {lab_pin.sym} 1300 -520 0 1 {name=l3_h14 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=MPR3 L=0.5 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 0 {name=l3_h15 lab=vvirt}
C {lab_pin.sym} 1180 -400 0 1 {name=l3_h16 lab=vcp}
C {lab_pin.sym} 1220 -430 0 0 {name=l3_h17 lab=srcpr3}
C {lab_pin.sym} 1220 -400 0 0 {name=l3_h18 lab=srcpr3}
T {high-range proportional} 1250 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 1080 -140 0 0 {name=RD3 W=2 L=10 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -170 0 0 {name=l3_1 lab=vdd}
C {lab_pin.sym} 1080 -110 0 0 {name=l3_2 lab=src3}
C {lab_pin.sym} 1060 -140 0 1 {name=l3_3 lab=vss}
T {integral degeneration} 1110 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=MI3 L=0.7 W=42 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l3_4 lab=vvirt}
C {lab_pin.sym} 940 0 0 1 {name=l3_5 lab=vci}
C {lab_pin.sym} 980 -30 0 0 {name=l3_6 lab=src3}
C {lab_pin.sym} 980 0 0 0 {name=l3_7 lab=src3}
T {integral} 1010 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 1320 -140 0 0 {name=RP3 W=2 L=30 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 1320 -170 0 0 {name=l3_r1 lab=vdd}
C {lab_pin.sym} 1320 -110 0 0 {name=l3_r2 lab=srcp3}
C {lab_pin.sym} 1300 -140 0 1 {name=l3_r3 lab=vss}
T {proportional degeneration} 1350 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MP3 L=0.7 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l3_8 lab=vvirt}
C {lab_pin.sym} 1180 0 0 1 {name=l3_9 lab=vcp}
C {lab_pin.sym} 1220 -30 0 0 {name=l3_10 lab=srcp3}
C {lab_pin.sym} 1220 0 0 0 {name=l3_11 lab=srcp3}
T {proportional} 1250 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 160 0 0 {name=MQ3 L=0.35 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 190 0 0 {name=l3_12 lab=s3}
C {lab_pin.sym} 940 160 0 1 {name=l3_13 lab=s2}
C {lab_pin.sym} 980 130 0 0 {name=l3_14 lab=vvirt}
C {lab_pin.sym} 980 160 0 0 {name=l3_15 lab=vvirt}
T {as stage 1} 1010 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 280 0 0 {name=MN3 L=0.15 W=28 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=l3_16 lab=s3}
C {lab_pin.sym} 940 280 0 1 {name=l3_17 lab=s2}
C {lab_pin.sym} 980 310 0 0 {name=l3_18 lab=vss}
C {lab_pin.sym} 980 280 0 0 {name=l3_19 lab=vss}
T {lvt, 0.7 of the pull-up, holds vvirt down at ff_hot_low} 1010 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 420 0 0 {name=CB30 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 390 0 1 {name=l3_20 lab=s3}
C {lab_pin.sym} 960 450 0 1 {name=l3_21 lab=b30}
T {band unit x1} 980 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MS30 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l3_22 lab=b30}
C {lab_pin.sym} 1180 480 0 1 {name=l3_23 lab=band0}
C {lab_pin.sym} 1220 510 0 0 {name=l3_24 lab=vss}
C {lab_pin.sym} 1220 480 0 0 {name=l3_25 lab=vss}
T {switch x1} 1250 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 580 0 0 {name=CB31 model=cap_mim_m3_1 W=8 L=8 MF=2 spiceprefix=X}
C {lab_pin.sym} 960 550 0 1 {name=l3_26 lab=s3}
C {lab_pin.sym} 960 610 0 1 {name=l3_27 lab=b31}
T {band unit x2} 980 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=MS31 L=0.15 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 610 0 0 {name=l3_28 lab=b31}
C {lab_pin.sym} 1180 640 0 1 {name=l3_29 lab=band1}
C {lab_pin.sym} 1220 670 0 0 {name=l3_30 lab=vss}
C {lab_pin.sym} 1220 640 0 0 {name=l3_31 lab=vss}
T {switch x2} 1250 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 740 0 0 {name=CB32 model=cap_mim_m3_1 W=8 L=8 MF=4 spiceprefix=X}
C {lab_pin.sym} 960 710 0 1 {name=l3_32 lab=s3}
C {lab_pin.sym} 960 770 0 1 {name=l3_33 lab=b32}
T {band unit x4} 980 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MS32 L=0.15 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l3_34 lab=b32}
C {lab_pin.sym} 1180 800 0 1 {name=l3_35 lab=band2}
C {lab_pin.sym} 1220 830 0 0 {name=l3_36 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l3_37 lab=vss}
T {switch x4} 1250 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 920 0 0 {name=CD3 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 890 0 1 {name=l3_40 lab=s3}
C {lab_pin.sym} 1200 950 0 1 {name=l3_41 lab=vss}
T {dummy for tap load} 1220 910 0 0 0.2 0.2 {}
T {Stage 4} 1400 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -640 0 0 {name=MH4 L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 -670 0 0 {name=l4_h1 lab=vdd}
C {lab_pin.sym} 1420 -640 0 1 {name=l4_h2 lab=range_n}
C {lab_pin.sym} 1460 -610 0 0 {name=l4_h3 lab=boost4}
C {lab_pin.sym} 1460 -640 0 0 {name=l4_h4 lab=vdd}
T {high-range switch} 1490 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 1560 -520 0 0 {name=RDR4 W=2 L=10 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -550 0 0 {name=l4_h5 lab=boost4}
C {lab_pin.sym} 1560 -490 0 0 {name=l4_h6 lab=srcr4}
C {lab_pin.sym} 1540 -520 0 1 {name=l4_h7 lab=vss}
T {high-range degeneration} 1590 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -400 0 0 {name=MIR4 L=0.7 W=84 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 -370 0 0 {name=l4_h8 lab=vvirt}
C {lab_pin.sym} 1420 -400 0 1 {name=l4_h9 lab=vci}
C {lab_pin.sym} 1460 -430 0 0 {name=l4_h10 lab=srcr4}
C {lab_pin.sym} 1460 -400 0 0 {name=l4_h11 lab=srcr4}
T {high-range integral} 1490 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 1800 -520 0 0 {name=RPR4 W=2 L=30 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -550 0 0 {name=l4_h12 lab=boost4}
C {lab_pin.sym} 1800 -490 0 0 {name=l4_h13 lab=srcpr4}
C {lab_pin.sym} 1780 -520 0 1 {name=l4_h14 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -400 0 0 {name=MPR4 L=0.5 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 -370 0 0 {name=l4_h15 lab=vvirt}
C {lab_pin.sym} 1660 -400 0 1 {name=l4_h16 lab=vcp}
C {lab_pin.sym} 1700 -430 0 0 {name=l4_h17 lab=srcpr4}
C {lab_pin.sym} 1700 -400 0 0 {name=l4_h18 lab=srcpr4}
T {high-range proportional} 1730 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 1560 -140 0 0 {name=RD4 W=2 L=10 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -170 0 0 {name=l4_1 lab=vdd}
C {lab_pin.sym} 1560 -110 0 0 {name=l4_2 lab=src4}
C {lab_pin.sym} 1540 -140 0 1 {name=l4_3 lab=vss}
T {integral degeneration} 1590 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 0 0 0 {name=MI4 L=0.7 W=42 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 30 0 0 {name=l4_4 lab=vvirt}
C {lab_pin.sym} 1420 0 0 1 {name=l4_5 lab=vci}
C {lab_pin.sym} 1460 -30 0 0 {name=l4_6 lab=src4}
C {lab_pin.sym} 1460 0 0 0 {name=l4_7 lab=src4}
T {integral} 1490 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 1800 -140 0 0 {name=RP4 W=2 L=30 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -170 0 0 {name=l4_r1 lab=vdd}
C {lab_pin.sym} 1800 -110 0 0 {name=l4_r2 lab=srcp4}
C {lab_pin.sym} 1780 -140 0 1 {name=l4_r3 lab=vss}
T {proportional degeneration} 1830 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=MP4 L=0.7 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l4_8 lab=vvirt}
C {lab_pin.sym} 1660 0 0 1 {name=l4_9 lab=vcp}
C {lab_pin.sym} 1700 -30 0 0 {name=l4_10 lab=srcp4}
C {lab_pin.sym} 1700 0 0 0 {name=l4_11 lab=srcp4}
T {proportional} 1730 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 160 0 0 {name=MQ4 L=0.35 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 190 0 0 {name=l4_12 lab=s4}
C {lab_pin.sym} 1420 160 0 1 {name=l4_13 lab=s3}
C {lab_pin.sym} 1460 130 0 0 {name=l4_14 lab=vvirt}
C {lab_pin.sym} 1460 160 0 0 {name=l4_15 lab=vvirt}
T {as stage 1} 1490 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 280 0 0 {name=MN4 L=0.15 W=28 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 250 0 0 {name=l4_16 lab=s4}
C {lab_pin.sym} 1420 280 0 1 {name=l4_17 lab=s3}
C {lab_pin.sym} 1460 310 0 0 {name=l4_18 lab=vss}
C {lab_pin.sym} 1460 280 0 0 {name=l4_19 lab=vss}
T {lvt, 0.7 of the pull-up, holds vvirt down at ff_hot_low} 1490 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 420 0 0 {name=CB40 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 390 0 1 {name=l4_20 lab=s4}
C {lab_pin.sym} 1440 450 0 1 {name=l4_21 lab=b40}
T {band unit x1} 1460 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=MS40 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 450 0 0 {name=l4_22 lab=b40}
C {lab_pin.sym} 1660 480 0 1 {name=l4_23 lab=band0}
C {lab_pin.sym} 1700 510 0 0 {name=l4_24 lab=vss}
C {lab_pin.sym} 1700 480 0 0 {name=l4_25 lab=vss}
T {switch x1} 1730 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 580 0 0 {name=CB41 model=cap_mim_m3_1 W=8 L=8 MF=2 spiceprefix=X}
C {lab_pin.sym} 1440 550 0 1 {name=l4_26 lab=s4}
C {lab_pin.sym} 1440 610 0 1 {name=l4_27 lab=b41}
T {band unit x2} 1460 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 640 0 0 {name=MS41 L=0.15 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 610 0 0 {name=l4_28 lab=b41}
C {lab_pin.sym} 1660 640 0 1 {name=l4_29 lab=band1}
C {lab_pin.sym} 1700 670 0 0 {name=l4_30 lab=vss}
C {lab_pin.sym} 1700 640 0 0 {name=l4_31 lab=vss}
T {switch x2} 1730 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 740 0 0 {name=CB42 model=cap_mim_m3_1 W=8 L=8 MF=4 spiceprefix=X}
C {lab_pin.sym} 1440 710 0 1 {name=l4_32 lab=s4}
C {lab_pin.sym} 1440 770 0 1 {name=l4_33 lab=b42}
T {band unit x4} 1460 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 800 0 0 {name=MS42 L=0.15 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 770 0 0 {name=l4_34 lab=b42}
C {lab_pin.sym} 1660 800 0 1 {name=l4_35 lab=band2}
C {lab_pin.sym} 1700 830 0 0 {name=l4_36 lab=vss}
C {lab_pin.sym} 1700 800 0 0 {name=l4_37 lab=vss}
T {switch x4} 1730 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 920 0 0 {name=CD4 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 890 0 1 {name=l4_40 lab=s4}
C {lab_pin.sym} 1680 950 0 1 {name=l4_41 lab=vss}
T {dummy for tap load} 1700 910 0 0 0.2 0.2 {}
T {Stage 5} 1880 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -640 0 0 {name=MH5 L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 -670 0 0 {name=l5_h1 lab=vdd}
C {lab_pin.sym} 1900 -640 0 1 {name=l5_h2 lab=range_n}
C {lab_pin.sym} 1940 -610 0 0 {name=l5_h3 lab=boost5}
C {lab_pin.sym} 1940 -640 0 0 {name=l5_h4 lab=vdd}
T {high-range switch} 1970 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 2040 -520 0 0 {name=RDR5 W=2 L=10 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 2040 -550 0 0 {name=l5_h5 lab=boost5}
C {lab_pin.sym} 2040 -490 0 0 {name=l5_h6 lab=srcr5}
C {lab_pin.sym} 2020 -520 0 1 {name=l5_h7 lab=vss}
T {high-range degeneration} 2070 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -400 0 0 {name=MIR5 L=0.7 W=84 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 -370 0 0 {name=l5_h8 lab=vvirt}
C {lab_pin.sym} 1900 -400 0 1 {name=l5_h9 lab=vci}
C {lab_pin.sym} 1940 -430 0 0 {name=l5_h10 lab=srcr5}
C {lab_pin.sym} 1940 -400 0 0 {name=l5_h11 lab=srcr5}
T {high-range integral} 1970 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 2280 -520 0 0 {name=RPR5 W=2 L=30 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 2280 -550 0 0 {name=l5_h12 lab=boost5}
C {lab_pin.sym} 2280 -490 0 0 {name=l5_h13 lab=srcpr5}
C {lab_pin.sym} 2260 -520 0 1 {name=l5_h14 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -400 0 0 {name=MPR5 L=0.5 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 -370 0 0 {name=l5_h15 lab=vvirt}
C {lab_pin.sym} 2140 -400 0 1 {name=l5_h16 lab=vcp}
C {lab_pin.sym} 2180 -430 0 0 {name=l5_h17 lab=srcpr5}
C {lab_pin.sym} 2180 -400 0 0 {name=l5_h18 lab=srcpr5}
T {high-range proportional} 2210 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 2040 -140 0 0 {name=RD5 W=2 L=10 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 2040 -170 0 0 {name=l5_1 lab=vdd}
C {lab_pin.sym} 2040 -110 0 0 {name=l5_2 lab=src5}
C {lab_pin.sym} 2020 -140 0 1 {name=l5_3 lab=vss}
T {integral degeneration} 2070 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 0 0 0 {name=MI5 L=0.7 W=42 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 30 0 0 {name=l5_4 lab=vvirt}
C {lab_pin.sym} 1900 0 0 1 {name=l5_5 lab=vci}
C {lab_pin.sym} 1940 -30 0 0 {name=l5_6 lab=src5}
C {lab_pin.sym} 1940 0 0 0 {name=l5_7 lab=src5}
T {integral} 1970 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 2280 -140 0 0 {name=RP5 W=2 L=30 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 2280 -170 0 0 {name=l5_r1 lab=vdd}
C {lab_pin.sym} 2280 -110 0 0 {name=l5_r2 lab=srcp5}
C {lab_pin.sym} 2260 -140 0 1 {name=l5_r3 lab=vss}
T {proportional degeneration} 2310 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 0 0 0 {name=MP5 L=0.7 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 30 0 0 {name=l5_8 lab=vvirt}
C {lab_pin.sym} 2140 0 0 1 {name=l5_9 lab=vcp}
C {lab_pin.sym} 2180 -30 0 0 {name=l5_10 lab=srcp5}
C {lab_pin.sym} 2180 0 0 0 {name=l5_11 lab=srcp5}
T {proportional} 2210 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 160 0 0 {name=MQ5 L=0.35 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 190 0 0 {name=l5_12 lab=out}
C {lab_pin.sym} 1900 160 0 1 {name=l5_13 lab=s4}
C {lab_pin.sym} 1940 130 0 0 {name=l5_14 lab=vvirt}
C {lab_pin.sym} 1940 160 0 0 {name=l5_15 lab=vvirt}
T {as stage 1} 1970 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 280 0 0 {name=MN5 L=0.15 W=28 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 250 0 0 {name=l5_16 lab=out}
C {lab_pin.sym} 1900 280 0 1 {name=l5_17 lab=s4}
C {lab_pin.sym} 1940 310 0 0 {name=l5_18 lab=vss}
C {lab_pin.sym} 1940 280 0 0 {name=l5_19 lab=vss}
T {lvt, 0.7 of the pull-up, holds vvirt down at ff_hot_low} 1970 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 420 0 0 {name=CB50 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 390 0 1 {name=l5_20 lab=out}
C {lab_pin.sym} 1920 450 0 1 {name=l5_21 lab=b50}
T {band unit x1} 1940 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 480 0 0 {name=MS50 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 450 0 0 {name=l5_22 lab=b50}
C {lab_pin.sym} 2140 480 0 1 {name=l5_23 lab=band0}
C {lab_pin.sym} 2180 510 0 0 {name=l5_24 lab=vss}
C {lab_pin.sym} 2180 480 0 0 {name=l5_25 lab=vss}
T {switch x1} 2210 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 580 0 0 {name=CB51 model=cap_mim_m3_1 W=8 L=8 MF=2 spiceprefix=X}
C {lab_pin.sym} 1920 550 0 1 {name=l5_26 lab=out}
C {lab_pin.sym} 1920 610 0 1 {name=l5_27 lab=b51}
T {band unit x2} 1940 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 640 0 0 {name=MS51 L=0.15 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 610 0 0 {name=l5_28 lab=b51}
C {lab_pin.sym} 2140 640 0 1 {name=l5_29 lab=band1}
C {lab_pin.sym} 2180 670 0 0 {name=l5_30 lab=vss}
C {lab_pin.sym} 2180 640 0 0 {name=l5_31 lab=vss}
T {switch x2} 2210 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 740 0 0 {name=CB52 model=cap_mim_m3_1 W=8 L=8 MF=4 spiceprefix=X}
C {lab_pin.sym} 1920 710 0 1 {name=l5_32 lab=out}
C {lab_pin.sym} 1920 770 0 1 {name=l5_33 lab=b52}
T {band unit x4} 1940 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 800 0 0 {name=MS52 L=0.15 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 770 0 0 {name=l5_34 lab=b52}
C {lab_pin.sym} 2140 800 0 1 {name=l5_35 lab=band2}
C {lab_pin.sym} 2180 830 0 0 {name=l5_36 lab=vss}
C {lab_pin.sym} 2180 800 0 0 {name=l5_37 lab=vss}
T {switch x4} 2210 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 300 0 0 {name=CDEC model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {lab_pin.sym} -240 270 0 1 {name=l6_1 lab=vvirt}
C {lab_pin.sym} -240 330 0 1 {name=l6_2 lab=vss}
T {vvirt decoupling} -220 290 0 0 0.2 0.2 {}
