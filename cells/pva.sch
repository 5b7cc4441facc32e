v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=pre}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=oe}
C {opin.sym} -300 -520 0 0 {name=p6 lab=clkout}
C {opin.sym} -300 -480 0 0 {name=p7 lab=clkfb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CAC model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=a}
T {AC coupling, >10x amp input} 60 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 200 0 0 {name=RB L=17.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l3 sig_type=std_logic lab=vb}
C {lab_pin.sym} 0 230 0 0 {name=l4 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 200 0 1 {name=l5 sig_type=std_logic lab=vss}
T {100k, 10 ns with CAC} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MA1P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=x}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=a}
C {lab_pin.sym} 320 0 0 0 {name=l9 sig_type=std_logic lab=vdd}
T {small input cap on ring tap} 360 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=MA1N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l10 sig_type=std_logic lab=x}
C {lab_pin.sym} 320 190 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 160 0 1 {name=l12 sig_type=std_logic lab=a}
C {lab_pin.sym} 320 160 0 0 {name=l13 sig_type=std_logic lab=vss}
T {small input cap on ring tap} 360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MA2P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l14 sig_type=std_logic lab=u}
C {lab_pin.sym} 620 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 1 {name=l16 sig_type=std_logic lab=x}
C {lab_pin.sym} 620 0 0 0 {name=l17 sig_type=std_logic lab=vdd}
T {drives both buffers} 660 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=MA2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l18 sig_type=std_logic lab=u}
C {lab_pin.sym} 620 190 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 160 0 1 {name=l20 sig_type=std_logic lab=x}
C {lab_pin.sym} 620 160 0 0 {name=l21 sig_type=std_logic lab=vss}
T {drives both buffers} 660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MA3P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l22 sig_type=std_logic lab=ub}
C {lab_pin.sym} 920 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 1 {name=l24 sig_type=std_logic lab=u}
C {lab_pin.sym} 920 0 0 0 {name=l25 sig_type=std_logic lab=vdd}
T {sense complement} 960 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=MA3N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 130 0 0 {name=l26 sig_type=std_logic lab=ub}
C {lab_pin.sym} 920 190 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 160 0 1 {name=l28 sig_type=std_logic lab=u}
C {lab_pin.sym} 920 160 0 0 {name=l29 sig_type=std_logic lab=vss}
T {sense complement} 960 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=CWU model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l30 sig_type=std_logic lab=u}
C {lab_pin.sym} 900 430 0 0 {name=l31 sig_type=std_logic lab=vss}
T {wire load on u, 10 fF} 960 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MF1P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l32 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 1220 -30 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 1 {name=l34 sig_type=std_logic lab=u}
C {lab_pin.sym} 1220 0 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {light load on u} 1260 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MF1N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l36 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 1220 190 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 160 0 1 {name=l38 sig_type=std_logic lab=u}
C {lab_pin.sym} 1220 160 0 0 {name=l39 sig_type=std_logic lab=vss}
T {light load on u} 1260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MF2P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l40 sig_type=std_logic lab=clkfb}
C {lab_pin.sym} 1520 -30 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 0 0 1 {name=l42 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 1520 0 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {divider input ~15 fF} 1560 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 160 0 0 {name=MF2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 130 0 0 {name=l44 sig_type=std_logic lab=clkfb}
C {lab_pin.sym} 1520 190 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 160 0 1 {name=l46 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 1520 160 0 0 {name=l47 sig_type=std_logic lab=vss}
T {divider input ~15 fF} 1560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MGPA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l48 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1820 -30 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 1 {name=l50 sig_type=std_logic lab=u}
C {lab_pin.sym} 1820 0 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {nand, matches A3 load} 1860 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MGPB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l52 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2120 -30 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 0 0 1 {name=l54 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 0 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {nand enable leg} 2160 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 160 0 0 {name=MGNA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 130 0 0 {name=l56 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1820 190 0 0 {name=l57 sig_type=std_logic lab=gm}
C {lab_pin.sym} 1780 160 0 1 {name=l58 sig_type=std_logic lab=u}
C {lab_pin.sym} 1820 160 0 0 {name=l59 sig_type=std_logic lab=vss}
T {stacked 2x for nand} 1860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=MGNB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 290 0 0 {name=l60 sig_type=std_logic lab=gm}
C {lab_pin.sym} 1820 350 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 320 0 1 {name=l62 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 320 0 0 {name=l63 sig_type=std_logic lab=vss}
T {enable at stack bottom} 1860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MB1P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l64 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2420 -30 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 0 0 1 {name=l66 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2420 0 0 0 {name=l67 sig_type=std_logic lab=vdd}
T {fanout ~2.5} 2460 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 160 0 0 {name=MB1N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 130 0 0 {name=l68 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2420 190 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 160 0 1 {name=l70 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2420 160 0 0 {name=l71 sig_type=std_logic lab=vss}
T {fanout ~2.5} 2460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MB2P L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 30 0 0 {name=l72 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2720 -30 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 0 0 1 {name=l74 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2720 0 0 0 {name=l75 sig_type=std_logic lab=vdd}
T {fanout ~2.5} 2760 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 160 0 0 {name=MB2N L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 130 0 0 {name=l76 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2720 190 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 160 0 1 {name=l78 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2720 160 0 0 {name=l79 sig_type=std_logic lab=vss}
T {fanout ~2.5} 2760 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MB3P L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l80 sig_type=std_logic lab=clkout}
C {lab_pin.sym} 3020 -30 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 0 0 1 {name=l82 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3020 0 0 0 {name=l83 sig_type=std_logic lab=vdd}
T {drives clkbuf_16 + 150 fF} 3060 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 160 0 0 {name=MB3N L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 130 0 0 {name=l84 sig_type=std_logic lab=clkout}
C {lab_pin.sym} 3020 190 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 160 0 1 {name=l86 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3020 160 0 0 {name=l87 sig_type=std_logic lab=vss}
T {drives clkbuf_16 + 150 fF} 3060 180 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1900 700 0 0 {name=XCK VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1860 700 0 1 {name=l88 sig_type=std_logic lab=u}
C {lab_pin.sym} 1940 700 0 0 {name=l89 sig_type=std_logic lab=ck}
T {clock on u falling} 1820 750 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 2300 700 0 0 {name=XS1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2210 690 0 1 {name=l90 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2210 710 0 1 {name=l91 sig_type=std_logic lab=oe}
C {lab_pin.sym} 2390 690 0 0 {name=l92 sig_type=std_logic lab=oe1}
T {sync stage 1} 2220 750 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 2700 700 0 0 {name=XS2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2610 690 0 1 {name=l93 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2610 710 0 1 {name=l94 sig_type=std_logic lab=oe1}
C {lab_pin.sym} 2790 690 0 0 {name=l95 sig_type=std_logic lab=en}
T {sync stage 2, en moves while u low} 2620 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 700 0 0 {name=RSU L=8.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 670 0 0 {name=l96 sig_type=std_logic lab=u}
C {lab_pin.sym} 0 730 0 0 {name=l97 sig_type=std_logic lab=su}
C {lab_pin.sym} -20 700 0 1 {name=l98 sig_type=std_logic lab=vss}
T {50k, 20 ns sense RC} 60 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CSU model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l99 sig_type=std_logic lab=su}
C {lab_pin.sym} 0 930 0 0 {name=l100 sig_type=std_logic lab=vss}
T {0.4 pF sense} 60 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 700 0 0 {name=RSB L=8.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 670 0 0 {name=l101 sig_type=std_logic lab=ub}
C {lab_pin.sym} 300 730 0 0 {name=l102 sig_type=std_logic lab=sb}
C {lab_pin.sym} 280 700 0 1 {name=l103 sig_type=std_logic lab=vss}
T {matched to RSU} 360 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 900 0 0 {name=CSB model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l104 sig_type=std_logic lab=sb}
C {lab_pin.sym} 300 930 0 0 {name=l105 sig_type=std_logic lab=vss}
T {matched to CSU} 360 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 700 0 0 {name=RT L=52 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 670 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 730 0 0 {name=l107 sig_type=std_logic lab=nb}
C {lab_pin.sym} 580 700 0 1 {name=l108 sig_type=std_logic lab=vss}
T {~300k tail reference} 660 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MTD L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l109 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 930 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 900 0 1 {name=l111 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 900 0 0 {name=l112 sig_type=std_logic lab=vss}
T {long L, tail mirror} 660 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1100 0 0 {name=MTL L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l113 sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 1130 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1100 0 1 {name=l115 sig_type=std_logic lab=nb}
C {lab_pin.sym} 920 1100 0 0 {name=l116 sig_type=std_logic lab=vss}
T {1:1 tail} 960 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 900 0 0 {name=MI1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l117 sig_type=std_logic lab=ml}
C {lab_pin.sym} 920 930 0 0 {name=l118 sig_type=std_logic lab=tail}
C {lab_pin.sym} 880 900 0 1 {name=l119 sig_type=std_logic lab=sb}
C {lab_pin.sym} 920 900 0 0 {name=l120 sig_type=std_logic lab=vss}
T {lvt: inputs at vdd/2, cold ss} 960 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 900 0 0 {name=MI2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l121 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1220 930 0 0 {name=l122 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 900 0 1 {name=l123 sig_type=std_logic lab=su}
C {lab_pin.sym} 1220 900 0 0 {name=l124 sig_type=std_logic lab=vss}
T {large WL, offset} 1260 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=MM1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 730 0 0 {name=l125 sig_type=std_logic lab=ml}
C {lab_pin.sym} 920 670 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 700 0 1 {name=l127 sig_type=std_logic lab=ml}
C {lab_pin.sym} 920 700 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {mirror, long L} 960 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=MM2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 730 0 0 {name=l129 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1220 670 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 700 0 1 {name=l131 sig_type=std_logic lab=ml}
C {lab_pin.sym} 1220 700 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {mirror, long L} 1260 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 900 0 0 {name=CI model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 870 0 0 {name=l133 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1500 930 0 0 {name=l134 sig_type=std_logic lab=vss}
T {integrator, loop UGF} 1560 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=MR1P L=2 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 930 0 0 {name=l135 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1820 870 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 900 0 1 {name=l137 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1820 900 0 0 {name=l138 sig_type=std_logic lab=vdd}
T {replica of A1, long L, low current} 1860 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1060 0 0 {name=MR1N L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 0 {name=l139 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1820 1090 0 0 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 1060 0 1 {name=l141 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1820 1060 0 0 {name=l142 sig_type=std_logic lab=vss}
T {replica of A1, long L, low current} 1860 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 900 0 0 {name=MPIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 930 0 0 {name=l143 sig_type=std_logic lab=preb}
C {lab_pin.sym} 2120 870 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 900 0 1 {name=l145 sig_type=std_logic lab=pre}
C {lab_pin.sym} 2120 900 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {pre complement} 2160 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1060 0 0 {name=MPIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 0 {name=l147 sig_type=std_logic lab=preb}
C {lab_pin.sym} 2120 1090 0 0 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 1060 0 1 {name=l149 sig_type=std_logic lab=pre}
C {lab_pin.sym} 2120 1060 0 0 {name=l150 sig_type=std_logic lab=vss}
T {pre complement} 2160 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1100 0 0 {name=MPN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 0 {name=l151 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2420 1130 0 0 {name=l152 sig_type=std_logic lab=vt}
C {lab_pin.sym} 2380 1100 0 1 {name=l153 sig_type=std_logic lab=pre}
C {lab_pin.sym} 2420 1100 0 0 {name=l154 sig_type=std_logic lab=vss}
T {preset switch} 2460 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MPP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 930 0 0 {name=l155 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2420 870 0 0 {name=l156 sig_type=std_logic lab=vt}
C {lab_pin.sym} 2380 900 0 1 {name=l157 sig_type=std_logic lab=preb}
C {lab_pin.sym} 2420 900 0 0 {name=l158 sig_type=std_logic lab=vdd}
T {preset switch} 2460 920 0 0 0.2 0.2 {}
