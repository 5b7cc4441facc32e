v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DLL delay cell} -600 -700 0 0 0.5 0.5 {}
C {ipin.sym} -600 -560 0 0 {name=p1 lab=in}
C {opin.sym} -600 -520 0 0 {name=p2 lab=out}
C {ipin.sym} -600 -480 0 0 {name=p3 lab=vn}
C {ipin.sym} -600 -440 0 0 {name=p4 lab=vp}
C {ipin.sym} -600 -400 0 0 {name=p5 lab=b0}
C {ipin.sym} -600 -360 0 0 {name=p6 lab=b1}
C {iopin.sym} -600 -320 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -280 0 0 {name=p8 lab=vss}
T {Band select complements} -600 -200 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -500 -120 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -540 -120 0 0 {name=l1 sel=true lab=b0}
C {lab_pin.sym} -460 -120 0 1 {name=l2 sel=true lab=b0_n}
T {static, drives the pfet switch gates} -440 -140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -500 -40 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -540 -40 0 0 {name=l3 sel=true lab=b1}
C {lab_pin.sym} -460 -40 0 1 {name=l4 sel=true lab=b1_n}
T {static} -440 -60 0 0 0.2 0.2 {}
T {Stage 1} 0 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPS1 L=0.7 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l5 sel=true lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l6 sel=true lab=vp}
C {lab_pin.sym} 20 -370 0 1 {name=l7 sel=true lab=rail_p1}
C {lab_pin.sym} 20 -400 0 1 {name=l8 sel=true lab=vdd}
T {21 um2 holds the current mismatch to 1.0 % at 130 uA, the lowest lock current, where 0.7 um leaves 0.24 V of overdrive. The pfet diode in dbias copies it} 45 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPI1 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l9 sel=true lab=rail_p1}
C {lab_pin.sym} -20 -300 0 0 {name=l10 sel=true lab=in}
C {lab_pin.sym} 20 -270 0 1 {name=l11 sel=true lab=mid}
C {lab_pin.sym} 20 -300 0 1 {name=l12 sel=true lab=vdd}
T {small, since its gate is most of the load on mid: at 8 um the line needed 1.15 ns at full current, too near the 1.25 ns of 800 MHz, and drew 0.57 mA} 45 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MNI1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l13 sel=true lab=mid}
C {lab_pin.sym} -20 -200 0 0 {name=l14 sel=true lab=in}
C {lab_pin.sym} 20 -170 0 1 {name=l15 sel=true lab=rail_n1}
C {lab_pin.sym} 20 -200 0 1 {name=l16 sel=true lab=vss}
T {3/4 of the pull-up. The pfet turns off later on a slow edge than the nfet, so this ratio holds the four cells' rising and falling delays within 40 ps of each other at the lock points of every N at tt (open-loop map at 200 MHz). At 1 um the line ran 230 to 700 ps fast on falling edges in bands 2 and 3} 45 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNS1 L=0.7 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l17 sel=true lab=rail_n1}
C {lab_pin.sym} -20 -100 0 0 {name=l18 sel=true lab=vn}
C {lab_pin.sym} 20 -70 0 1 {name=l19 sel=true lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l20 sel=true lab=vss}
T {7 um2 holds the current mismatch to 1.1 % at 130 uA, the lowest lock current, where 0.7 um leaves 0.21 V of overdrive. The nfet diode in dbias copies it} 45 -110 0 0 0.2 0.2 {}
T {No cap on mid: the inner inverter's gate on mid stands against the wire and the buffer on out, so both inner nodes carry about the same load. With 4 um and 2 um inverters a 3 fF cap here moved the line's rising-less-falling delay in band 0 from -50 to +14 ps at vctl = 1 V} 45 30 0 0 0.2 0.2 {}
T {Stage 1 band bank} 300 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MTN01 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l23 sel=true lab=mid}
C {lab_pin.sym} 280 -400 0 0 {name=l24 sel=true lab=b0}
C {lab_pin.sym} 320 -370 0 1 {name=l25 sel=true lab=unit1}
C {lab_pin.sym} 320 -400 0 1 {name=l26 sel=true lab=vss}
T {unit switch with its pfet, about 1.5 kOhm on} 345 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MTP01 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l27 sel=true lab=unit1}
C {lab_pin.sym} 280 -300 0 0 {name=l28 sel=true lab=b0_n}
C {lab_pin.sym} 320 -270 0 1 {name=l29 sel=true lab=mid}
C {lab_pin.sym} 320 -300 0 1 {name=l30 sel=true lab=vdd}
T {The switch sits on the top plate because a bottom-plate switch left its plate floating and clamping on the falling edge, which made the cell delays depend on their history. Its on-resistance loses about 3 ps of the unit's delay, so 5 % of mismatch is 0.2 ps} 345 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -160 0 0 {name=CU1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -190 0 1 {name=l31 sel=true lab=unit1}
C {lab_pin.sym} 300 -130 0 1 {name=l32 sel=true lab=vss}
T {band unit, 8 fF, about 0.6 of the band 0 load} 345 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -40 0 0 {name=MTN11 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=l33 sel=true lab=mid}
C {lab_pin.sym} 280 -40 0 0 {name=l34 sel=true lab=b1}
C {lab_pin.sym} 320 -10 0 1 {name=l35 sel=true lab=pair1}
C {lab_pin.sym} 320 -40 0 1 {name=l36 sel=true lab=vss}
T {double switch for the double unit, same time constant} 345 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 60 0 0 {name=MTP11 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l37 sel=true lab=pair1}
C {lab_pin.sym} 280 60 0 0 {name=l38 sel=true lab=b1_n}
C {lab_pin.sym} 320 90 0 1 {name=l39 sel=true lab=mid}
C {lab_pin.sym} 320 60 0 1 {name=l40 sel=true lab=vdd}
T {double switch} 345 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=CD1 model=cap_mim_m3_1 W=2 L=2 MF=2 spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=l41 sel=true lab=pair1}
C {lab_pin.sym} 300 230 0 1 {name=l42 sel=true lab=vss}
T {band unit x2} 345 190 0 0 0.2 0.2 {}
T {Stage 2} 1100 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=MPS2 L=0.7 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=l43 sel=true lab=vdd}
C {lab_pin.sym} 1080 -400 0 0 {name=l44 sel=true lab=vp}
C {lab_pin.sym} 1120 -370 0 1 {name=l45 sel=true lab=rail_p2}
C {lab_pin.sym} 1120 -400 0 1 {name=l46 sel=true lab=vdd}
T {as stage 1} 1145 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MPI2 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l47 sel=true lab=rail_p2}
C {lab_pin.sym} 1080 -300 0 0 {name=l48 sel=true lab=mid}
C {lab_pin.sym} 1120 -270 0 1 {name=l49 sel=true lab=out}
C {lab_pin.sym} 1120 -300 0 1 {name=l50 sel=true lab=vdd}
T {as stage 1} 1145 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=MNI2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l51 sel=true lab=out}
C {lab_pin.sym} 1080 -200 0 0 {name=l52 sel=true lab=mid}
C {lab_pin.sym} 1120 -170 0 1 {name=l53 sel=true lab=rail_n2}
C {lab_pin.sym} 1120 -200 0 1 {name=l54 sel=true lab=vss}
T {as stage 1} 1145 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MNS2 L=0.7 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l55 sel=true lab=rail_n2}
C {lab_pin.sym} 1080 -100 0 0 {name=l56 sel=true lab=vn}
C {lab_pin.sym} 1120 -70 0 1 {name=l57 sel=true lab=vss}
C {lab_pin.sym} 1120 -100 0 1 {name=l58 sel=true lab=vss}
T {as stage 1} 1145 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 40 0 0 {name=CW2 model=cap_mim_m3_1 W=1.6 L=1.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 10 0 1 {name=l59 sel=true lab=out}
C {lab_pin.sym} 1100 70 0 1 {name=l60 sel=true lab=vss}
T {wire to the next cell, 30 um} 1145 30 0 0 0.2 0.2 {}
T {Stage 2 band bank} 1400 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=MTN02 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l61 sel=true lab=out}
C {lab_pin.sym} 1380 -400 0 0 {name=l62 sel=true lab=b0}
C {lab_pin.sym} 1420 -370 0 1 {name=l63 sel=true lab=unit2}
C {lab_pin.sym} 1420 -400 0 1 {name=l64 sel=true lab=vss}
T {as stage 1} 1445 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MTP02 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l65 sel=true lab=unit2}
C {lab_pin.sym} 1380 -300 0 0 {name=l66 sel=true lab=b0_n}
C {lab_pin.sym} 1420 -270 0 1 {name=l67 sel=true lab=out}
C {lab_pin.sym} 1420 -300 0 1 {name=l68 sel=true lab=vdd}
T {as stage 1} 1445 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -160 0 0 {name=CU2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -190 0 1 {name=l69 sel=true lab=unit2}
C {lab_pin.sym} 1400 -130 0 1 {name=l70 sel=true lab=vss}
T {band unit} 1445 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -40 0 0 {name=MTN12 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 1 {name=l71 sel=true lab=out}
C {lab_pin.sym} 1380 -40 0 0 {name=l72 sel=true lab=b1}
C {lab_pin.sym} 1420 -10 0 1 {name=l73 sel=true lab=pair2}
C {lab_pin.sym} 1420 -40 0 1 {name=l74 sel=true lab=vss}
T {double switch} 1445 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 60 0 0 {name=MTP12 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l75 sel=true lab=pair2}
C {lab_pin.sym} 1380 60 0 0 {name=l76 sel=true lab=b1_n}
C {lab_pin.sym} 1420 90 0 1 {name=l77 sel=true lab=out}
C {lab_pin.sym} 1420 60 0 1 {name=l78 sel=true lab=vdd}
T {double switch} 1445 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=CD2 model=cap_mim_m3_1 W=2 L=2 MF=2 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 1 {name=l79 sel=true lab=pair2}
C {lab_pin.sym} 1400 230 0 1 {name=l80 sel=true lab=vss}
T {band unit x2} 1445 190 0 0 0.2 0.2 {}
