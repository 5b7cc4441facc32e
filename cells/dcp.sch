v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DLL charge pump and window} -600 -1000 0 0 0.5 0.5 {}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=up}
C {ipin.sym} -600 -760 0 0 {name=p2 lab=dn}
C {ipin.sym} -600 -720 0 0 {name=p3 lab=pre}
C {ipin.sym} -600 -680 0 0 {name=p4 lab=vq}
C {ipin.sym} -600 -640 0 0 {name=p5 lab=vp}
C {iopin.sym} -600 -600 0 0 {name=p6 lab=vctl}
C {opin.sym} -600 -560 0 0 {name=p7 lab=vwin}
C {ipin.sym} -600 -520 0 0 {name=p8 lab=vdd}
C {ipin.sym} -600 -480 0 0 {name=p9 lab=vss}
T {Both currents are copied from vq, the bias's own diode for the pump, through identical nfet cells, so the pump's switching reaches neither vn nor vp} -600 -420 0 0 0.2 0.2 {}
T {Precharge gating} -20 -700 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 40 -600 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 0 -600 0 0 {name=l1 sel=true lab=pre}
C {lab_pin.sym} 80 -600 0 1 {name=l2 sel=true lab=pre_b}
T {static, drives the enable and precharge gates} 0 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=MEN L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -630 0 1 {name=l3 sel=true lab=en}
C {lab_pin.sym} 280 -600 0 0 {name=l4 sel=true lab=pre_b}
C {lab_pin.sym} 320 -570 0 1 {name=l5 sel=true lab=vss}
C {lab_pin.sym} 320 -600 0 1 {name=l6 sel=true lab=vss}
T {one source switch for all cells, so pre turns the pump off with no gate in the up or dn path. Wide, drops under 5 mV} 345 -580 0 0 0.2 0.2 {}
T {Up cell} -20 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MUC L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l7 sel=true lab=pg}
C {lab_pin.sym} -20 -200 0 0 {name=l8 sel=true lab=vcas}
C {lab_pin.sym} 20 -170 0 1 {name=l9 sel=true lab=up_m}
C {lab_pin.sym} 20 -200 0 1 {name=l10 sel=true lab=vss}
T {lvt cascode, holds the mirror's drain fixed down to 0.45 V of vctl; twice the keep-alive's for MUN's larger current} 45 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MUN L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l11 sel=true lab=up_m}
C {lab_pin.sym} -20 -100 0 0 {name=l12 sel=true lab=vq}
C {lab_pin.sym} 20 -70 0 1 {name=l13 sel=true lab=up_s}
C {lab_pin.sym} 20 -100 0 1 {name=l14 sel=true lab=vss}
T {as the bias's pump diode, so it carries I, half a cell's current. L = 2 against drain and length effects. At 1/6 the loop took 150 ns to move the line 100 ps from the preset, where the line's slope is 0.2 ns/V} 45 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MUS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l15 sel=true lab=up_s}
C {lab_pin.sym} -20 0 0 0 {name=l16 sel=true lab=up}
C {lab_pin.sym} 20 30 0 1 {name=l17 sel=true lab=en}
C {lab_pin.sym} 20 0 0 1 {name=l18 sel=true lab=vss}
T {source switch driven straight from up, about 250 Ohm} 45 20 0 0 0.2 0.2 {}
T {Down cell} 380 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=MDC L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l19 sel=true lab=vctl}
C {lab_pin.sym} 380 -200 0 0 {name=l20 sel=true lab=vcas}
C {lab_pin.sym} 420 -170 0 1 {name=l21 sel=true lab=dn_m}
C {lab_pin.sym} 420 -200 0 1 {name=l22 sel=true lab=vss}
T {as MUC} 445 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MDN L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l23 sel=true lab=dn_m}
C {lab_pin.sym} 380 -100 0 0 {name=l24 sel=true lab=vq}
C {lab_pin.sym} 420 -70 0 1 {name=l25 sel=true lab=dn_s}
C {lab_pin.sym} 420 -100 0 1 {name=l26 sel=true lab=vss}
T {as MUN} 445 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MDS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l27 sel=true lab=dn_s}
C {lab_pin.sym} 380 0 0 0 {name=l28 sel=true lab=dn}
C {lab_pin.sym} 420 30 0 1 {name=l29 sel=true lab=en}
C {lab_pin.sym} 420 0 0 1 {name=l30 sel=true lab=vss}
T {as MUS, so up and dn see the same gate load and switch alike} 445 20 0 0 0.2 0.2 {}
T {Keep-alive and its cancel} 780 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -200 0 0 {name=MKC L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l31 sel=true lab=pg}
C {lab_pin.sym} 780 -200 0 0 {name=l32 sel=true lab=vcas}
C {lab_pin.sym} 820 -170 0 1 {name=l33 sel=true lab=ka_m}
C {lab_pin.sym} 820 -200 0 1 {name=l34 sel=true lab=vss}
T {lvt cascode like MUC at half its width, for the keep-alive's small current} 845 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MKN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l35 sel=true lab=ka_m}
C {lab_pin.sym} 780 -100 0 0 {name=l36 sel=true lab=vq}
C {lab_pin.sym} 820 -70 0 1 {name=l37 sel=true lab=ka_s}
C {lab_pin.sym} 820 -100 0 1 {name=l38 sel=true lab=vss}
T {about 1/80 of MUN. It keeps the pfet mirror conducting between pulses, because a mirror that falls fully off returns its charge only over microseconds} 845 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MKS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l39 sel=true lab=ka_s}
C {lab_pin.sym} 780 0 0 0 {name=l40 sel=true lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l41 sel=true lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l42 sel=true lab=vss}
T {always on, matches the cell's switch; runs through precharge so pg is settled at release} 845 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=MBC L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l43 sel=true lab=vctl}
C {lab_pin.sym} 1180 -200 0 0 {name=l44 sel=true lab=vcas}
C {lab_pin.sym} 1220 -170 0 1 {name=l45 sel=true lab=kb_m}
C {lab_pin.sym} 1220 -200 0 1 {name=l46 sel=true lab=vss}
T {as MKC} 1245 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MBN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l47 sel=true lab=kb_m}
C {lab_pin.sym} 1180 -100 0 0 {name=l48 sel=true lab=vq}
C {lab_pin.sym} 1220 -70 0 1 {name=l49 sel=true lab=kb_s}
C {lab_pin.sym} 1220 -100 0 1 {name=l50 sel=true lab=vss}
T {as MKN, takes the keep-alive back out of vctl} 1245 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MBS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l51 sel=true lab=kb_s}
C {lab_pin.sym} 1180 0 0 0 {name=l52 sel=true lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l53 sel=true lab=en}
C {lab_pin.sym} 1220 0 0 1 {name=l54 sel=true lab=vss}
T {as MUS, off with the pump during precharge} 1245 20 0 0 0.2 0.2 {}
T {Up mirror} 1580 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MPD L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l55 sel=true lab=vdd}
C {lab_pin.sym} 1580 -200 0 0 {name=l56 sel=true lab=pg}
C {lab_pin.sym} 1620 -170 0 1 {name=l57 sel=true lab=pg}
C {lab_pin.sym} 1620 -200 0 1 {name=l58 sel=true lab=vdd}
T {wide for about 0.2 V of overdrive, so MPO keeps its current to 1.5 V of vctl at tt. L = 2 holds the drain error to about 2 %} 1645 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -60 0 0 {name=MPO L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -90 0 1 {name=l59 sel=true lab=vdd}
C {lab_pin.sym} 1580 -60 0 0 {name=l60 sel=true lab=pg}
C {lab_pin.sym} 1620 -30 0 1 {name=l61 sel=true lab=vctl}
C {lab_pin.sym} 1620 -60 0 1 {name=l62 sel=true lab=vdd}
T {as MPD} 1645 -40 0 0 0.2 0.2 {}
T {Cascode bias} 1980 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=MB4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l63 sel=true lab=vdd}
C {lab_pin.sym} 1980 -200 0 0 {name=l64 sel=true lab=pb}
C {lab_pin.sym} 2020 -170 0 1 {name=l65 sel=true lab=vcas}
C {lab_pin.sym} 2020 -200 0 1 {name=l66 sel=true lab=vdd}
T {copy of the window's fixed 1 uA} 2045 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -60 0 0 {name=MB5 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -90 0 1 {name=l67 sel=true lab=vcas}
C {lab_pin.sym} 1980 -60 0 0 {name=l68 sel=true lab=vcas}
C {lab_pin.sym} 2020 -30 0 1 {name=l69 sel=true lab=vss}
C {lab_pin.sym} 2020 -60 0 1 {name=l70 sel=true lab=vss}
T {long and narrow, puts vcas near 1.1 V and the mirror drains near 0.39 V} 2045 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -60 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 -90 0 1 {name=l71 sel=true lab=vcas}
C {lab_pin.sym} 2200 -30 0 1 {name=l72 sel=true lab=vss}
T {holds vcas against the cascodes' edge kicks} 2245 -40 0 0 0.2 0.2 {}
T {Loop capacitor and precharge} 2580 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -200 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -230 0 1 {name=l73 sel=true lab=vctl}
C {lab_pin.sym} 2600 -170 0 1 {name=l74 sel=true lab=vss}
T {1 pF with the wire, for a per-compare gain of 0.013 to 0.083 over the line's slope} 2645 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -200 0 0 {name=MPR L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 1 {name=l75 sel=true lab=vdd}
C {lab_pin.sym} 2780 -200 0 0 {name=l76 sel=true lab=pre_b}
C {lab_pin.sym} 2820 -170 0 1 {name=l77 sel=true lab=vctl}
C {lab_pin.sym} 2820 -200 0 1 {name=l78 sel=true lab=vdd}
T {narrow for a small release kick, L = 0.5 against hot leakage} 2845 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=C3 model=cap_mim_m3_1 W=4.2 L=4.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l79 sel=true lab=vctl}
C {lab_pin.sym} 2600 30 0 1 {name=l80 sel=true lab=vss}
T {wire, 200 um to the lines} 2645 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=C4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 1 {name=l81 sel=true lab=vq}
C {lab_pin.sym} 2800 30 0 1 {name=l82 sel=true lab=vss}
T {wire, 100 um} 2845 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 0 0 0 {name=C5 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 1 {name=l83 sel=true lab=vp}
C {lab_pin.sym} 3000 30 0 1 {name=l84 sel=true lab=vss}
T {wire, 100 um} 3045 20 0 0 0.2 0.2 {}
T {Window bias, fixed 1 uA} -20 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 400 0 0 {name=RB L=190 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l85 sel=true lab=vdd}
C {lab_pin.sym} 0 430 0 1 {name=l86 sel=true lab=nb}
C {lab_pin.sym} -20 400 0 0 {name=l87 sel=true lab=vss}
T {about 1.1 MOhm} 45 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MB1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l88 sel=true lab=nb}
C {lab_pin.sym} 180 400 0 0 {name=l89 sel=true lab=nb}
C {lab_pin.sym} 220 430 0 1 {name=l90 sel=true lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l91 sel=true lab=vss}
T {reference diode, long for matching at 1 uA} 245 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MB2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l92 sel=true lab=pb}
C {lab_pin.sym} 380 400 0 0 {name=l93 sel=true lab=nb}
C {lab_pin.sym} 420 430 0 1 {name=l94 sel=true lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l95 sel=true lab=vss}
T {as MB1} 445 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MB3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l96 sel=true lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l97 sel=true lab=pb}
C {lab_pin.sym} 620 430 0 1 {name=l98 sel=true lab=pb}
C {lab_pin.sym} 620 400 0 1 {name=l99 sel=true lab=vdd}
T {pfet reference for the low comparator} 645 420 0 0 0.2 0.2 {}
T {Window thresholds} 980 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 400 0 0 {name=RT L=40 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 370 0 1 {name=l100 sel=true lab=vdd}
C {lab_pin.sym} 1000 430 0 1 {name=l101 sel=true lab=vhi}
C {lab_pin.sym} 980 400 0 0 {name=l102 sel=true lab=vss}
T {vhi at 10/12 of vdd} 1045 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 500 0 0 {name=RM L=140 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 470 0 1 {name=l103 sel=true lab=vhi}
C {lab_pin.sym} 1000 530 0 1 {name=l104 sel=true lab=vlo}
C {lab_pin.sym} 980 500 0 0 {name=l105 sel=true lab=vss}
T {ladder near 1.3 uA} 1045 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 600 0 0 {name=RL L=60 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 570 0 1 {name=l106 sel=true lab=vlo}
C {lab_pin.sym} 1000 630 0 1 {name=l107 sel=true lab=vss}
C {lab_pin.sym} 980 600 0 0 {name=l108 sel=true lab=vss}
T {vlo at 3/12 of vdd} 1045 620 0 0 0.2 0.2 {}
T {High comparator, vctl against vhi} 1380 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=MH0 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l109 sel=true lab=ht}
C {lab_pin.sym} 1480 700 0 0 {name=l110 sel=true lab=nb}
C {lab_pin.sym} 1520 730 0 1 {name=l111 sel=true lab=vss}
C {lab_pin.sym} 1520 700 0 1 {name=l112 sel=true lab=vss}
T {tail, 1 uA} 1545 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MH1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l113 sel=true lab=ha}
C {lab_pin.sym} 1380 600 0 0 {name=l114 sel=true lab=vctl}
C {lab_pin.sym} 1420 630 0 1 {name=l115 sel=true lab=ht}
C {lab_pin.sym} 1420 600 0 1 {name=l116 sel=true lab=vss}
T {nfet pair for the high input} 1445 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MH2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l117 sel=true lab=hb}
C {lab_pin.sym} 1580 600 0 0 {name=l118 sel=true lab=vhi}
C {lab_pin.sym} 1620 630 0 1 {name=l119 sel=true lab=ht}
C {lab_pin.sym} 1620 600 0 1 {name=l120 sel=true lab=vss}
T {as MH1} 1645 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 400 0 0 {name=MH3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l121 sel=true lab=vdd}
C {lab_pin.sym} 1380 400 0 0 {name=l122 sel=true lab=ha}
C {lab_pin.sym} 1420 430 0 1 {name=l123 sel=true lab=ha}
C {lab_pin.sym} 1420 400 0 1 {name=l124 sel=true lab=vdd}
T {lvt diode load, keeps the pair out of triode with vctl at 1.5 V} 1445 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 0 {name=MH4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l125 sel=true lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l126 sel=true lab=hb}
C {lab_pin.sym} 1620 430 0 1 {name=l127 sel=true lab=hb}
C {lab_pin.sym} 1620 400 0 1 {name=l128 sel=true lab=vdd}
T {as MH3} 1645 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 500 0 0 {name=MH5 L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l129 sel=true lab=vdd}
C {lab_pin.sym} 1380 500 0 0 {name=l130 sel=true lab=hb}
C {lab_pin.sym} 1420 530 0 1 {name=l131 sel=true lab=ha}
C {lab_pin.sym} 1420 500 0 1 {name=l132 sel=true lab=vdd}
T {cross-coupled at 1.5 times the diode, sets the hysteresis} 1445 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 500 0 0 {name=MH6 L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l133 sel=true lab=vdd}
C {lab_pin.sym} 1580 500 0 0 {name=l134 sel=true lab=ha}
C {lab_pin.sym} 1620 530 0 1 {name=l135 sel=true lab=hb}
C {lab_pin.sym} 1620 500 0 1 {name=l136 sel=true lab=vdd}
T {as MH5} 1645 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 400 0 0 {name=MH7 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l137 sel=true lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=l138 sel=true lab=ha}
C {lab_pin.sym} 1820 430 0 1 {name=l139 sel=true lab=hi_o}
C {lab_pin.sym} 1820 400 0 1 {name=l140 sel=true lab=vdd}
T {second stage, high while vctl is above vhi} 1845 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MH8 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l141 sel=true lab=hi_o}
C {lab_pin.sym} 1780 600 0 0 {name=l142 sel=true lab=nb}
C {lab_pin.sym} 1820 630 0 1 {name=l143 sel=true lab=vss}
C {lab_pin.sym} 1820 600 0 1 {name=l144 sel=true lab=vss}
T {fixed 1 uA load} 1845 620 0 0 0.2 0.2 {}
T {Low comparator, vctl against vlo} 2380 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 400 0 0 {name=ML0 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 370 0 1 {name=l145 sel=true lab=vdd}
C {lab_pin.sym} 2480 400 0 0 {name=l146 sel=true lab=pb}
C {lab_pin.sym} 2520 430 0 1 {name=l147 sel=true lab=lt}
C {lab_pin.sym} 2520 400 0 1 {name=l148 sel=true lab=vdd}
T {tail, 1 uA} 2545 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 500 0 0 {name=ML1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l149 sel=true lab=lt}
C {lab_pin.sym} 2380 500 0 0 {name=l150 sel=true lab=vctl}
C {lab_pin.sym} 2420 530 0 1 {name=l151 sel=true lab=la}
C {lab_pin.sym} 2420 500 0 1 {name=l152 sel=true lab=lt}
T {pfet pair for the low input, own well against body effect} 2445 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 500 0 0 {name=ML2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 470 0 1 {name=l153 sel=true lab=lt}
C {lab_pin.sym} 2580 500 0 0 {name=l154 sel=true lab=vlo}
C {lab_pin.sym} 2620 530 0 1 {name=l155 sel=true lab=lb}
C {lab_pin.sym} 2620 500 0 1 {name=l156 sel=true lab=lt}
T {as ML1} 2645 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=ML3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 670 0 1 {name=l157 sel=true lab=la}
C {lab_pin.sym} 2380 700 0 0 {name=l158 sel=true lab=la}
C {lab_pin.sym} 2420 730 0 1 {name=l159 sel=true lab=vss}
C {lab_pin.sym} 2420 700 0 1 {name=l160 sel=true lab=vss}
T {diode load} 2445 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 700 0 0 {name=ML4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 670 0 1 {name=l161 sel=true lab=lb}
C {lab_pin.sym} 2580 700 0 0 {name=l162 sel=true lab=lb}
C {lab_pin.sym} 2620 730 0 1 {name=l163 sel=true lab=vss}
C {lab_pin.sym} 2620 700 0 1 {name=l164 sel=true lab=vss}
T {as ML3} 2645 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=ML5 L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l165 sel=true lab=la}
C {lab_pin.sym} 2380 800 0 0 {name=l166 sel=true lab=lb}
C {lab_pin.sym} 2420 830 0 1 {name=l167 sel=true lab=vss}
C {lab_pin.sym} 2420 800 0 1 {name=l168 sel=true lab=vss}
T {cross-coupled at 1.5 times the diode, sets the hysteresis} 2445 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 800 0 0 {name=ML6 L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l169 sel=true lab=lb}
C {lab_pin.sym} 2580 800 0 0 {name=l170 sel=true lab=la}
C {lab_pin.sym} 2620 830 0 1 {name=l171 sel=true lab=vss}
C {lab_pin.sym} 2620 800 0 1 {name=l172 sel=true lab=vss}
T {as ML5} 2645 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 700 0 0 {name=ML7 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 670 0 1 {name=l173 sel=true lab=lo_o}
C {lab_pin.sym} 2780 700 0 0 {name=l174 sel=true lab=la}
C {lab_pin.sym} 2820 730 0 1 {name=l175 sel=true lab=vss}
C {lab_pin.sym} 2820 700 0 1 {name=l176 sel=true lab=vss}
T {second stage, high while vctl is above vlo} 2845 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 500 0 0 {name=ML8 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 470 0 1 {name=l177 sel=true lab=vdd}
C {lab_pin.sym} 2780 500 0 0 {name=l178 sel=true lab=pb}
C {lab_pin.sym} 2820 530 0 1 {name=l179 sel=true lab=lo_o}
C {lab_pin.sym} 2820 500 0 1 {name=l180 sel=true lab=vdd}
T {fixed 1 uA load} 2845 520 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 3200 600 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3140 580 0 0 {name=l181 sel=true lab=hi_o}
C {lab_pin.sym} 3140 620 0 0 {name=l182 sel=true lab=lo_o}
C {lab_pin.sym} 3260 600 0 1 {name=l183 sel=true lab=vwin}
T {inside both limits} 3140 640 0 0 0.2 0.2 {}
