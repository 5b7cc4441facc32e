v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Filter switch phases} -400 -250 0 0 0.5 0.5 {}
T {ph_run and ph_sel are sampled on the rising edge of ref, so a freeze takes effect at the next edge.} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ph_run}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ph_sel}
C {opin.sym} -400 200 0 0 {name=p6 lab=sa}
C {opin.sym} -400 240 0 0 {name=p7 lab=sb}
C {opin.sym} -400 280 0 0 {name=p8 lab=ra}
C {opin.sym} -400 320 0 0 {name=p9 lab=rb}
T {Next state} 0 -120 0 0 0.3 0.3 {}
C {sky130_stdcells/mux2_1.sym} 0 0 0 0 {name=XMUX VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 -20 0 0 {name=l10 lab=ph_sel}
C {lab_pin.sym} -40 20 0 0 {name=l11 lab=qn}
C {lab_pin.sym} -40 60 0 0 {name=l12 lab=ph_run}
C {lab_pin.sym} 40 0 0 1 {name=l13 lab=d}
T {toggle, or load ph_sel when frozen} 40 40 0 0 0.2 0.2 {}
T {TSPC flip-flop, q low selects C2A} 0 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l14 lab=n1}
C {lab_pin.sym} -20 300 0 0 {name=l15 lab=d}
C {lab_pin.sym} 20 270 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l17 lab=vdd}
T {input stage, 2x n for mobility} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MP2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l18 lab=x}
C {lab_pin.sym} -20 450 0 0 {name=l19 lab=ref}
C {lab_pin.sym} 20 420 0 1 {name=l20 lab=n1}
C {lab_pin.sym} 20 450 0 1 {name=l21 lab=vdd}
T {input stage clock} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l22 lab=x}
C {lab_pin.sym} -20 600 0 0 {name=l23 lab=d}
C {lab_pin.sym} 20 630 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l25 lab=vss}
T {input stage} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MP3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l26 lab=y}
C {lab_pin.sym} 280 300 0 0 {name=l27 lab=ref}
C {lab_pin.sym} 320 270 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 320 300 0 1 {name=l29 lab=vdd}
T {precharge of y} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=MN2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l30 lab=y}
C {lab_pin.sym} 280 450 0 0 {name=l31 lab=x}
C {lab_pin.sym} 320 480 0 1 {name=l32 lab=n2}
C {lab_pin.sym} 320 450 0 1 {name=l33 lab=vss}
T {fast y discharge beats zb} 340 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MN3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l34 lab=n2}
C {lab_pin.sym} 280 600 0 0 {name=l35 lab=ref}
C {lab_pin.sym} 320 630 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l37 lab=vss}
T {fast y discharge beats zb} 340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MP4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l38 lab=zb}
C {lab_pin.sym} 580 300 0 0 {name=l39 lab=y}
C {lab_pin.sym} 620 270 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 620 300 0 1 {name=l41 lab=vdd}
T {output stage pull-up} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=MN4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l42 lab=zb}
C {lab_pin.sym} 580 450 0 0 {name=l43 lab=ref}
C {lab_pin.sym} 620 480 0 1 {name=l44 lab=n3}
C {lab_pin.sym} 620 450 0 1 {name=l45 lab=vss}
T {2/3 of y discharge, limits zb dip} 640 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MN5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l46 lab=n3}
C {lab_pin.sym} 580 600 0 0 {name=l47 lab=y}
C {lab_pin.sym} 620 630 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l49 lab=vss}
T {2/3 of y discharge, limits zb dip} 640 640 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 900 300 0 0 {name=XQ VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 860 300 0 0 {name=l50 lab=zb}
C {lab_pin.sym} 940 300 0 1 {name=l51 lab=q}
T {static q} 940 340 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 900 450 0 0 {name=XQN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 860 450 0 0 {name=l52 lab=q}
C {lab_pin.sym} 940 450 0 1 {name=l53 lab=qn}
T {qn for the toggle} 940 490 0 0 0.2 0.2 {}
T {Non-overlap} 0 780 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_4.sym} 0 900 0 0 {name=XNSA VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 880 0 0 {name=l54 lab=zb}
C {lab_pin.sym} -60 920 0 0 {name=l55 lab=sb_late_n}
C {lab_pin.sym} 60 900 0 1 {name=l56 lab=sa_n}
T {sa = q low and sb low} 40 940 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_4.sym} 0 1050 0 0 {name=XNRB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1030 0 0 {name=l57 lab=zb}
C {lab_pin.sym} -60 1070 0 0 {name=l58 lab=sb_late_n}
C {lab_pin.sym} 60 1050 0 1 {name=l59 lab=rb_n}
T {twin of XNSA} 40 1090 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_4.sym} 0 1250 0 0 {name=XNSB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1230 0 0 {name=l60 lab=q}
C {lab_pin.sym} -60 1270 0 0 {name=l61 lab=sa_late_n}
C {lab_pin.sym} 60 1250 0 1 {name=l62 lab=sb_n}
T {sb = q high and sa low} 40 1290 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_4.sym} 0 1400 0 0 {name=XNRA VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1380 0 0 {name=l63 lab=q}
C {lab_pin.sym} -60 1420 0 0 {name=l64 lab=sa_late_n}
C {lab_pin.sym} 60 1400 0 1 {name=l65 lab=ra_n}
T {twin of XNSB} 40 1440 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 300 1250 0 0 {name=XGA1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 1250 0 0 {name=l66 lab=sa_n}
C {lab_pin.sym} 340 1250 0 1 {name=l67 lab=sa_late}
T {sets the 150 ps gap} 340 1290 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 500 1250 0 0 {name=XGA2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 1250 0 0 {name=l68 lab=sa_late}
C {lab_pin.sym} 540 1250 0 1 {name=l69 lab=sa_late_n}
T {sets the 150 ps gap} 540 1290 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 300 900 0 0 {name=XGB1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 900 0 0 {name=l70 lab=sb_n}
C {lab_pin.sym} 340 900 0 1 {name=l71 lab=sb_late}
T {sets the 150 ps gap} 340 940 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 500 900 0 0 {name=XGB2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 900 0 0 {name=l72 lab=sb_late}
C {lab_pin.sym} 540 900 0 1 {name=l73 lab=sb_late_n}
T {sets the 150 ps gap} 540 940 0 0 0.2 0.2 {}
T {Drivers} 800 780 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_8.sym} 800 900 0 0 {name=XDSA VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 900 0 0 {name=l74 lab=sa_n}
C {lab_pin.sym} 840 900 0 1 {name=l75 lab=sa}
T {about 30 fF of switch gates} 840 940 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_8.sym} 800 1050 0 0 {name=XDRB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 1050 0 0 {name=l76 lab=rb_n}
C {lab_pin.sym} 840 1050 0 1 {name=l77 lab=rb}
T {same load as sa} 840 1090 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_8.sym} 800 1250 0 0 {name=XDSB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 1250 0 0 {name=l78 lab=sb_n}
C {lab_pin.sym} 840 1250 0 1 {name=l79 lab=sb}
T {about 30 fF of switch gates} 840 1290 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_8.sym} 800 1400 0 0 {name=XDRA VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 1400 0 0 {name=l80 lab=ra_n}
C {lab_pin.sym} 840 1400 0 1 {name=l81 lab=ra}
T {same load as sb} 840 1440 0 0 0.2 0.2 {}
