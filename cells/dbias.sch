v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Delay line bias} -600 -1000 0 0 0.5 0.5 {}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=vctl}
C {ipin.sym} -600 -760 0 0 {name=p2 lab=en}
C {opin.sym} -600 -720 0 0 {name=p3 lab=vn}
C {opin.sym} -600 -680 0 0 {name=p4 lab=vp}
C {ipin.sym} -600 -640 0 0 {name=p5 lab=vdd}
C {ipin.sym} -600 -600 0 0 {name=p6 lab=vss}
C {opin.sym} -600 -560 0 0 {name=p7 lab=vq}
T {Control to current, degenerated} -420 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -300 0 0 {name=M1 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -270 0 1 {name=l1 sel=true lab=pg}
C {lab_pin.sym} -420 -300 0 0 {name=l2 sel=true lab=pg}
C {lab_pin.sym} -380 -330 0 1 {name=l3 sel=true lab=vdd}
C {lab_pin.sym} -380 -300 0 1 {name=l4 sel=true lab=vdd}
T {lvt for M2's drain headroom, L = 1 to match M4} -355 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -150 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -180 0 1 {name=l5 sel=true lab=pg}
C {lab_pin.sym} -420 -150 0 0 {name=l6 sel=true lab=en}
C {lab_pin.sym} -380 -120 0 1 {name=l7 sel=true lab=dg}
C {lab_pin.sym} -380 -150 0 1 {name=l8 sel=true lab=vss}
T {enable, in the drain so it adds nothing to R1} -355 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 0 0 0 {name=M2 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l9 sel=true lab=dg}
C {lab_pin.sym} -420 0 0 0 {name=l10 sel=true lab=vctl}
C {lab_pin.sym} -380 30 0 1 {name=l11 sel=true lab=src}
C {lab_pin.sym} -380 0 0 1 {name=l12 sel=true lab=vss}
T {lvt, conducts from about 0.5 V. Its threshold falls when hot, which offsets R1's rise} -355 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -400 150 0 0 {name=R1 L=8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -400 120 0 1 {name=l13 sel=true lab=src}
C {lab_pin.sym} -400 180 0 1 {name=l14 sel=true lab=vss}
C {lab_pin.sym} -420 150 0 0 {name=l15 sel=true lab=vss}
T {4.2 kohm, 2 I = 130 uA per cell at vctl = 1 V, high_po for its small positive tempco} -355 170 0 0 0.2 0.2 {}
T {Replica diodes, the cell's starving devices} 0 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M4 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l16 sel=true lab=vn}
C {lab_pin.sym} -20 -300 0 0 {name=l17 sel=true lab=pg}
C {lab_pin.sym} 20 -330 0 1 {name=l18 sel=true lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l19 sel=true lab=vdd}
T {as M1, I into the NMOS diode} 45 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M5 L=0.7 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l20 sel=true lab=vn}
C {lab_pin.sym} -20 -100 0 0 {name=l21 sel=true lab=vn}
C {lab_pin.sym} 20 -70 0 1 {name=l22 sel=true lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l23 sel=true lab=vss}
T {half the cell's NMOS starving device in the same 5 um fingers, so each cell draws 2 I. At full size the bias drew 2.5 times a cell's current, 0.56 mW at the 800 MHz lock point} 45 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M6 L=0.7 W=15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l24 sel=true lab=vp}
C {lab_pin.sym} 180 -300 0 0 {name=l25 sel=true lab=vp}
C {lab_pin.sym} 220 -330 0 1 {name=l26 sel=true lab=vdd}
C {lab_pin.sym} 220 -300 0 1 {name=l27 sel=true lab=vdd}
T {half the cell's PMOS starving device, same fingers} 245 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M7 L=0.7 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l28 sel=true lab=vp}
C {lab_pin.sym} 180 -100 0 0 {name=l29 sel=true lab=vn}
C {lab_pin.sym} 220 -70 0 1 {name=l30 sel=true lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=l31 sel=true lab=vss}
T {as M5, so M6 carries M5's current and vp's cells match vn's} 245 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 1 {name=l32 sel=true lab=vn}
C {lab_pin.sym} 0 130 0 1 {name=l33 sel=true lab=vss}
T {wire, 300 um along the line} 45 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 1 {name=l34 sel=true lab=vp}
C {lab_pin.sym} 200 130 0 1 {name=l35 sel=true lab=vss}
T {wire, 300 um along the line} 245 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l50 sel=true lab=vn}
C {lab_pin.sym} 0 330 0 1 {name=l51 sel=true lab=vss}
T {2 pF against the cells' switching kicks. More slows the step response past 20 ns} 45 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
C {lab_pin.sym} 200 270 0 1 {name=l52 sel=true lab=vp}
C {lab_pin.sym} 200 330 0 1 {name=l53 sel=true lab=vdd}
T {2 pF to vdd, so vp rides the supply} 245 320 0 0 0.2 0.2 {}
T {Off state} 600 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l36 sel=true lab=pg}
C {lab_pin.sym} 580 -300 0 0 {name=l37 sel=true lab=en}
C {lab_pin.sym} 620 -330 0 1 {name=l38 sel=true lab=vdd}
C {lab_pin.sym} 620 -300 0 1 {name=l39 sel=true lab=vdd}
T {mirror gates to vdd} 645 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l40 sel=true lab=vp}
C {lab_pin.sym} 780 -300 0 0 {name=l41 sel=true lab=en}
C {lab_pin.sym} 820 -330 0 1 {name=l42 sel=true lab=vdd}
C {lab_pin.sym} 820 -300 0 1 {name=l43 sel=true lab=vdd}
T {vp to vdd, lines' PMOS off} 845 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l44 sel=true lab=vn}
C {lab_pin.sym} 780 -100 0 0 {name=l45 sel=true lab=en_b}
C {lab_pin.sym} 820 -70 0 1 {name=l46 sel=true lab=vss}
C {lab_pin.sym} 820 -100 0 1 {name=l47 sel=true lab=vss}
T {vn to vss, lines' NMOS off} 845 -80 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 600 100 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 100 0 0 {name=l48 sel=true lab=en}
C {lab_pin.sym} 640 100 0 1 {name=l49 sel=true lab=en_b}
T {unit cell, static} 645 120 0 0 0.2 0.2 {}
T {Pump bias} 1000 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=M11 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l60 sel=true lab=vq}
C {lab_pin.sym} 980 -300 0 0 {name=l61 sel=true lab=pg}
C {lab_pin.sym} 1020 -330 0 1 {name=l62 sel=true lab=vdd}
C {lab_pin.sym} 1020 -300 0 1 {name=l63 sel=true lab=vdd}
T {as M1, I into the pump's diode} 1045 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M12 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l64 sel=true lab=vq}
C {lab_pin.sym} 980 -100 0 0 {name=l65 sel=true lab=vq}
C {lab_pin.sym} 1020 -70 0 1 {name=l66 sel=true lab=vss}
C {lab_pin.sym} 1020 -100 0 1 {name=l67 sel=true lab=vss}
T {the pump cells' current devices, so each pump cell carries I, half a cell's current. The pump has its own diode because its switches kicked vn by 24 mV at each compare when its cells hung on vn} 1045 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 100 0 0 {name=C5 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l68 sel=true lab=vq}
C {lab_pin.sym} 1000 130 0 1 {name=l69 sel=true lab=vss}
T {0.5 pF against the pump's switch kicks} 1045 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l70 sel=true lab=vq}
C {lab_pin.sym} 1180 -100 0 0 {name=l71 sel=true lab=en_b}
C {lab_pin.sym} 1220 -70 0 1 {name=l72 sel=true lab=vss}
C {lab_pin.sym} 1220 -100 0 1 {name=l73 sel=true lab=vss}
T {vq to vss, pump off} 1245 -80 0 0 0.2 0.2 {}
