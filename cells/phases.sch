v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Filter switch phases} -400 -250 0 0 0.5 0.5 {}
T {ph_run and ph_sel are sampled on the rising edge of ref, so a freeze takes effect at the next edge.} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ph_run}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ph_sel}
C {opin.sym} -400 200 0 0 {name=p6 lab=sa}
C {opin.sym} -400 240 0 0 {name=p7 lab=sb}
C {opin.sym} -400 280 0 0 {name=p8 lab=ra}
C {opin.sym} -400 320 0 0 {name=p9 lab=rb}
C {ipin.sym} -400 360 0 0 {name=p10 lab=hold}
T {Next state} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MRIP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=run_b}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=ph_run}
C {lab_pin.sym} 20 -30 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l13 lab=vdd}
T {minimum, drives two gates} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MRIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l14 lab=run_b}
C {lab_pin.sym} -20 150 0 0 {name=l15 lab=ph_run}
C {lab_pin.sym} 20 180 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l17 lab=vss}
T {minimum, drives two gates} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MTN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l18 lab=d}
C {lab_pin.sym} 280 0 0 0 {name=l19 lab=ph_run}
C {lab_pin.sym} 320 30 0 1 {name=l20 lab=qn}
C {lab_pin.sym} 320 0 0 1 {name=l21 lab=vss}
T {toggle pass, 20 ns to settle} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=MTP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 180 0 1 {name=l22 lab=d}
C {lab_pin.sym} 280 150 0 0 {name=l23 lab=run_b}
C {lab_pin.sym} 320 120 0 1 {name=l24 lab=qn}
C {lab_pin.sym} 320 150 0 1 {name=l25 lab=vdd}
T {toggle pass} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MLN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l26 lab=d}
C {lab_pin.sym} 580 0 0 0 {name=l27 lab=run_b}
C {lab_pin.sym} 620 30 0 1 {name=l28 lab=ph_sel}
C {lab_pin.sym} 620 0 0 1 {name=l29 lab=vss}
T {load pass, 20 ns to settle} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=MLP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 180 0 1 {name=l30 lab=d}
C {lab_pin.sym} 580 150 0 0 {name=l31 lab=ph_run}
C {lab_pin.sym} 620 120 0 1 {name=l32 lab=ph_sel}
C {lab_pin.sym} 620 150 0 1 {name=l33 lab=vdd}
T {load pass} 640 190 0 0 0.2 0.2 {}
T {TSPC flip-flop, q low selects C2A} 0 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MP1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l34 lab=n1}
C {lab_pin.sym} -20 450 0 0 {name=l35 lab=d}
C {lab_pin.sym} 20 420 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 20 450 0 1 {name=l37 lab=vdd}
T {input stage, 2x n for mobility} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l38 lab=x}
C {lab_pin.sym} -20 600 0 0 {name=l39 lab=ref}
C {lab_pin.sym} 20 570 0 1 {name=l40 lab=n1}
C {lab_pin.sym} 20 600 0 1 {name=l41 lab=vdd}
T {input stage clock} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MN1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l42 lab=x}
C {lab_pin.sym} -20 750 0 0 {name=l43 lab=d}
C {lab_pin.sym} 20 780 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l45 lab=vss}
T {input stage} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 450 0 0 {name=MP3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 480 0 1 {name=l46 lab=y}
C {lab_pin.sym} 280 450 0 0 {name=l47 lab=ref}
C {lab_pin.sym} 320 420 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 320 450 0 1 {name=l49 lab=vdd}
T {precharge of y} 340 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MN2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l50 lab=y}
C {lab_pin.sym} 280 600 0 0 {name=l51 lab=x}
C {lab_pin.sym} 320 630 0 1 {name=l52 lab=n2}
C {lab_pin.sym} 320 600 0 1 {name=l53 lab=vss}
T {fast y discharge beats zb} 340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=MN3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l54 lab=n2}
C {lab_pin.sym} 280 750 0 0 {name=l55 lab=ref}
C {lab_pin.sym} 320 780 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 320 750 0 1 {name=l57 lab=vss}
T {fast y discharge beats zb} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 450 0 0 {name=MP4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 480 0 1 {name=l58 lab=zb}
C {lab_pin.sym} 580 450 0 0 {name=l59 lab=y}
C {lab_pin.sym} 620 420 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 620 450 0 1 {name=l61 lab=vdd}
T {output stage pull-up} 640 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MN4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l62 lab=zb}
C {lab_pin.sym} 580 600 0 0 {name=l63 lab=ref}
C {lab_pin.sym} 620 630 0 1 {name=l64 lab=n3}
C {lab_pin.sym} 620 600 0 1 {name=l65 lab=vss}
T {2/3 of y discharge, limits zb dip} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=MN5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l66 lab=n3}
C {lab_pin.sym} 580 750 0 0 {name=l67 lab=y}
C {lab_pin.sym} 620 780 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 620 750 0 1 {name=l69 lab=vss}
T {2/3 of y discharge, limits zb dip} 640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 450 0 0 {name=MQP L=0.15 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 480 0 1 {name=l70 lab=q}
C {lab_pin.sym} 880 450 0 0 {name=l71 lab=zb}
C {lab_pin.sym} 920 420 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 920 450 0 1 {name=l73 lab=vdd}
T {static q, drives two NAND pairs} 940 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MQN L=0.15 W=2.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l74 lab=q}
C {lab_pin.sym} 880 600 0 0 {name=l75 lab=zb}
C {lab_pin.sym} 920 630 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l77 lab=vss}
T {static q, drives two NAND pairs} 940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 750 0 0 {name=MQNP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 780 0 1 {name=l78 lab=qn}
C {lab_pin.sym} 880 750 0 0 {name=l79 lab=q}
C {lab_pin.sym} 920 720 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 920 750 0 1 {name=l81 lab=vdd}
T {qn for the toggle} 940 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MQNN L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l82 lab=qn}
C {lab_pin.sym} 880 900 0 0 {name=l83 lab=q}
C {lab_pin.sym} 920 930 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 920 900 0 1 {name=l85 lab=vss}
T {qn for the toggle} 940 940 0 0 0.2 0.2 {}
T {Non-overlap} 0 930 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1050 0 0 {name=MNSAPA L=0.15 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1080 0 1 {name=l86 lab=sa_n}
C {lab_pin.sym} -20 1050 0 0 {name=l87 lab=zb}
C {lab_pin.sym} 20 1020 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 20 1050 0 1 {name=l89 lab=vdd}
T {sa = q low and sb low} 40 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MNSAPB L=0.15 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l90 lab=sa_n}
C {lab_pin.sym} -20 1200 0 0 {name=l91 lab=sb_late_n}
C {lab_pin.sym} 20 1170 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l93 lab=vdd}
T {parallel pull-up} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1350 0 0 {name=MNSANA L=0.15 W=2.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1320 0 1 {name=l94 lab=sa_n}
C {lab_pin.sym} -20 1350 0 0 {name=l95 lab=zb}
C {lab_pin.sym} 20 1380 0 1 {name=l96 lab=sa_n_m}
C {lab_pin.sym} 20 1350 0 1 {name=l97 lab=vss}
T {series pair, early input on top} 40 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNSANB L=0.15 W=2.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l98 lab=sa_n_m}
C {lab_pin.sym} -20 1500 0 0 {name=l99 lab=sb_late_n}
C {lab_pin.sym} 20 1530 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l101 lab=vss}
T {series pair} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1050 0 0 {name=MNRBPA L=0.15 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1080 0 1 {name=l102 lab=rb_n}
C {lab_pin.sym} 280 1050 0 0 {name=l103 lab=zb}
C {lab_pin.sym} 320 1020 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 320 1050 0 1 {name=l105 lab=vdd}
T {twin of sa_n} 340 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MNRBPB L=0.15 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1230 0 1 {name=l106 lab=rb_n}
C {lab_pin.sym} 280 1200 0 0 {name=l107 lab=sb_late_n}
C {lab_pin.sym} 320 1170 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 320 1200 0 1 {name=l109 lab=vdd}
T {parallel pull-up} 340 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1350 0 0 {name=MNRBNA L=0.15 W=2.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1320 0 1 {name=l110 lab=rb_n}
C {lab_pin.sym} 280 1350 0 0 {name=l111 lab=zb}
C {lab_pin.sym} 320 1380 0 1 {name=l112 lab=rb_n_m}
C {lab_pin.sym} 320 1350 0 1 {name=l113 lab=vss}
T {series pair, early input on top} 340 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MNRBNB L=0.15 W=2.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l114 lab=rb_n_m}
C {lab_pin.sym} 280 1500 0 0 {name=l115 lab=sb_late_n}
C {lab_pin.sym} 320 1530 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 320 1500 0 1 {name=l117 lab=vss}
T {series pair} 340 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1050 0 0 {name=MNSBPA L=0.15 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1080 0 1 {name=l118 lab=sb_n}
C {lab_pin.sym} 580 1050 0 0 {name=l119 lab=q}
C {lab_pin.sym} 620 1020 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 620 1050 0 1 {name=l121 lab=vdd}
T {sb = q high and sa low} 640 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MNSBPB L=0.15 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1230 0 1 {name=l122 lab=sb_n}
C {lab_pin.sym} 580 1200 0 0 {name=l123 lab=sa_late_n}
C {lab_pin.sym} 620 1170 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 620 1200 0 1 {name=l125 lab=vdd}
T {parallel pull-up} 640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1350 0 0 {name=MNSBNA L=0.15 W=2.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1320 0 1 {name=l126 lab=sb_n}
C {lab_pin.sym} 580 1350 0 0 {name=l127 lab=q}
C {lab_pin.sym} 620 1380 0 1 {name=l128 lab=sb_n_m}
C {lab_pin.sym} 620 1350 0 1 {name=l129 lab=vss}
T {series pair, early input on top} 640 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MNSBNB L=0.15 W=2.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l130 lab=sb_n_m}
C {lab_pin.sym} 580 1500 0 0 {name=l131 lab=sa_late_n}
C {lab_pin.sym} 620 1530 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 620 1500 0 1 {name=l133 lab=vss}
T {series pair} 640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1050 0 0 {name=MNRAPA L=0.15 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1080 0 1 {name=l134 lab=ra_n}
C {lab_pin.sym} 880 1050 0 0 {name=l135 lab=q}
C {lab_pin.sym} 920 1020 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 920 1050 0 1 {name=l137 lab=vdd}
T {twin of sb_n} 940 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MNRAPB L=0.15 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1230 0 1 {name=l138 lab=ra_n}
C {lab_pin.sym} 880 1200 0 0 {name=l139 lab=sa_late_n}
C {lab_pin.sym} 920 1170 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 920 1200 0 1 {name=l141 lab=vdd}
T {parallel pull-up} 940 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1350 0 0 {name=MNRANA L=0.15 W=2.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1320 0 1 {name=l142 lab=ra_n}
C {lab_pin.sym} 880 1350 0 0 {name=l143 lab=q}
C {lab_pin.sym} 920 1380 0 1 {name=l144 lab=ra_n_m}
C {lab_pin.sym} 920 1350 0 1 {name=l145 lab=vss}
T {series pair, early input on top} 940 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MNRANB L=0.15 W=2.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l146 lab=ra_n_m}
C {lab_pin.sym} 880 1500 0 0 {name=l147 lab=sa_late_n}
C {lab_pin.sym} 920 1530 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 920 1500 0 1 {name=l149 lab=vss}
T {series pair} 940 1540 0 0 0.2 0.2 {}
T {Gap delay} 0 1680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MGA1P L=0.15 W=1.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l150 lab=sa_late}
C {lab_pin.sym} -20 1800 0 0 {name=l151 lab=sa_n}
C {lab_pin.sym} 20 1770 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l153 lab=vdd}
T {sets the 150 ps gap, p trimmed} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1950 0 0 {name=MGA1N L=0.15 W=1.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1920 0 1 {name=l154 lab=sa_late}
C {lab_pin.sym} -20 1950 0 0 {name=l155 lab=sa_n}
C {lab_pin.sym} 20 1980 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 20 1950 0 1 {name=l157 lab=vss}
T {sets the 150 ps gap, p trimmed} 40 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1800 0 0 {name=MGA2P L=0.15 W=3 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1830 0 1 {name=l158 lab=sa_late_n}
C {lab_pin.sym} 280 1800 0 0 {name=l159 lab=sa_late}
C {lab_pin.sym} 320 1770 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 320 1800 0 1 {name=l161 lab=vdd}
T {sets the 150 ps gap, p trimmed} 340 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1950 0 0 {name=MGA2N L=0.15 W=2.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1920 0 1 {name=l162 lab=sa_late_n}
C {lab_pin.sym} 280 1950 0 0 {name=l163 lab=sa_late}
C {lab_pin.sym} 320 1980 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 320 1950 0 1 {name=l165 lab=vss}
T {sets the 150 ps gap, p trimmed} 340 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=MGB1P L=0.15 W=1.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1830 0 1 {name=l166 lab=sb_late}
C {lab_pin.sym} 580 1800 0 0 {name=l167 lab=sb_n}
C {lab_pin.sym} 620 1770 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 620 1800 0 1 {name=l169 lab=vdd}
T {sets the 150 ps gap, p trimmed} 640 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1950 0 0 {name=MGB1N L=0.15 W=1.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1920 0 1 {name=l170 lab=sb_late}
C {lab_pin.sym} 580 1950 0 0 {name=l171 lab=sb_n}
C {lab_pin.sym} 620 1980 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 620 1950 0 1 {name=l173 lab=vss}
T {sets the 150 ps gap, p trimmed} 640 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1800 0 0 {name=MGB2P L=0.15 W=3 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1830 0 1 {name=l174 lab=sb_late_n}
C {lab_pin.sym} 880 1800 0 0 {name=l175 lab=sb_late}
C {lab_pin.sym} 920 1770 0 1 {name=l176 lab=vdd}
C {lab_pin.sym} 920 1800 0 1 {name=l177 lab=vdd}
T {sets the 150 ps gap, p trimmed} 940 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1950 0 0 {name=MGB2N L=0.15 W=2.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1920 0 1 {name=l178 lab=sb_late_n}
C {lab_pin.sym} 880 1950 0 0 {name=l179 lab=sb_late}
C {lab_pin.sym} 920 1980 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 920 1950 0 1 {name=l181 lab=vss}
T {sets the 150 ps gap, p trimmed} 940 1990 0 0 0.2 0.2 {}
T {Drivers} 0 2080 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MDSAP L=0.15 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l182 lab=sa}
C {lab_pin.sym} -20 2200 0 0 {name=l183 lab=sa_n}
C {lab_pin.sym} 20 2170 0 1 {name=l184 lab=vdd}
C {lab_pin.sym} 20 2200 0 1 {name=l185 lab=vdd}
T {about 30 fF of switch gates} 40 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2350 0 0 {name=MDSAN L=0.15 W=5.2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2320 0 1 {name=l186 lab=sa}
C {lab_pin.sym} -20 2350 0 0 {name=l187 lab=sa_n}
C {lab_pin.sym} 20 2380 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 20 2350 0 1 {name=l189 lab=vss}
T {about 30 fF of switch gates} 40 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2200 0 0 {name=MDRBP L=0.15 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2230 0 1 {name=l190 lab=rb}
C {lab_pin.sym} 280 2200 0 0 {name=l191 lab=rb_n}
C {lab_pin.sym} 320 2170 0 1 {name=l192 lab=vdd}
C {lab_pin.sym} 320 2200 0 1 {name=l193 lab=vdd}
T {same load as sa} 340 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2350 0 0 {name=MDRBN L=0.15 W=7.8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2320 0 1 {name=l194 lab=rb}
C {lab_pin.sym} 280 2350 0 0 {name=l195 lab=rb_n}
C {lab_pin.sym} 320 2380 0 1 {name=l196 lab=rb_m}
C {lab_pin.sym} 320 2350 0 1 {name=l197 lab=vss}
T {stacked on the hold device} 340 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2200 0 0 {name=MDSBP L=0.15 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2230 0 1 {name=l198 lab=sb}
C {lab_pin.sym} 580 2200 0 0 {name=l199 lab=sb_n}
C {lab_pin.sym} 620 2170 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 620 2200 0 1 {name=l201 lab=vdd}
T {about 30 fF of switch gates} 640 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2350 0 0 {name=MDSBN L=0.15 W=5.2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2320 0 1 {name=l202 lab=sb}
C {lab_pin.sym} 580 2350 0 0 {name=l203 lab=sb_n}
C {lab_pin.sym} 620 2380 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 620 2350 0 1 {name=l205 lab=vss}
T {about 30 fF of switch gates} 640 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2200 0 0 {name=MDRAP L=0.15 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2230 0 1 {name=l206 lab=ra}
C {lab_pin.sym} 880 2200 0 0 {name=l207 lab=ra_n}
C {lab_pin.sym} 920 2170 0 1 {name=l208 lab=vdd}
C {lab_pin.sym} 920 2200 0 1 {name=l209 lab=vdd}
T {same load as sb} 940 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2350 0 0 {name=MDRAN L=0.15 W=7.8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2320 0 1 {name=l210 lab=ra}
C {lab_pin.sym} 880 2350 0 0 {name=l211 lab=ra_n}
C {lab_pin.sym} 920 2380 0 1 {name=l212 lab=ra_m}
C {lab_pin.sym} 920 2350 0 1 {name=l213 lab=vss}
T {stacked on the hold device} 940 2390 0 0 0.2 0.2 {}
T {Hold after a reference loss} 0 2480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 2600 0 0 {name=MHIP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 2630 0 1 {name=lMHIPd lab=hold_b}
C {lab_pin.sym} 20 2600 0 0 {name=lMHIPg lab=hold}
C {lab_pin.sym} 60 2570 0 1 {name=lMHIPs lab=vdd}
C {lab_pin.sym} 60 2600 0 1 {name=lMHIPb lab=vdd}
T {static, four gates} 80 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 2750 0 0 {name=MHIN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 2720 0 1 {name=lMHINd lab=hold_b}
C {lab_pin.sym} 20 2750 0 0 {name=lMHINg lab=hold}
C {lab_pin.sym} 60 2780 0 1 {name=lMHINs lab=vss}
C {lab_pin.sym} 60 2750 0 1 {name=lMHINb lab=vss}
T {static, four gates} 80 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 2600 0 0 {name=MHRBP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 2630 0 1 {name=lMHRBPd lab=rb}
C {lab_pin.sym} 320 2600 0 0 {name=lMHRBPg lab=hold_b}
C {lab_pin.sym} 360 2570 0 1 {name=lMHRBPs lab=vdd}
C {lab_pin.sym} 360 2600 0 1 {name=lMHRBPb lab=vdd}
T {closes rb, no timing} 380 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 2750 0 0 {name=MHRBN L=0.15 W=15.6 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 2720 0 1 {name=lMHRBNd lab=rb_m}
C {lab_pin.sym} 320 2750 0 0 {name=lMHRBNg lab=hold_b}
C {lab_pin.sym} 360 2780 0 1 {name=lMHRBNs lab=vss}
C {lab_pin.sym} 360 2750 0 1 {name=lMHRBNb lab=vss}
T {2x, stack keeps the rb edge} 380 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 2600 0 0 {name=MHRAP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 2630 0 1 {name=lMHRAPd lab=ra}
C {lab_pin.sym} 920 2600 0 0 {name=lMHRAPg lab=hold_b}
C {lab_pin.sym} 960 2570 0 1 {name=lMHRAPs lab=vdd}
C {lab_pin.sym} 960 2600 0 1 {name=lMHRAPb lab=vdd}
T {closes ra, no timing} 980 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 2750 0 0 {name=MHRAN L=0.15 W=15.6 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 2720 0 1 {name=lMHRANd lab=ra_m}
C {lab_pin.sym} 920 2750 0 0 {name=lMHRANg lab=hold_b}
C {lab_pin.sym} 960 2780 0 1 {name=lMHRANs lab=vss}
C {lab_pin.sym} 960 2750 0 1 {name=lMHRANb lab=vss}
T {2x, stack keeps the ra edge} 980 2790 0 0 0.2 0.2 {}
