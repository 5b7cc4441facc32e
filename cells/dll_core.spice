* anode-strobe strobe DLL core

.subckt dll_core vdd vss clk dqs_in dll_en dll_pre dband1 dband0 clk90 dqs90 dwide early vwin dtick

* detector, pump and bias
xpd clk dll_pre d4 d5 half up dn dwide early dtick refb vdd vss dpd
xcp up dn dll_pre vq vp vctl vwin vdd vss dcp
xbias vctl dll_en vn vp vdd vss vq dbias

* Each stage is a cell and a kit buffer, so that every cell, the slaves' too, takes
* its input edge from the same buffer. The line's own input buffer is matched by one
* on the detector's reference, which carries a dummy first cell as its load.
xb0 half vss vss vdd vdd l0 sky130_fd_sc_hd__clkbuf_2
xbr refb mr vn vp dband0 dband1 vdd vss dcell
xl0 l0 vss vss vdd vdd lz sky130_fd_sc_hd__inv_1

* half's wire, trimmed so that refb rises one period after l0 at tt (-0.2 ps). The
* toggle's delay moves about 11 ps/fF of load on half
xw_half half vss sky130_fd_pr__cap_mim_m3_1 W=1.15 L=1.15 MF=1
xc1 l0 m1 vn vp dband0 dband1 vdd vss dcell
xo1 m1 vss vss vdd vdd d1 sky130_fd_sc_hd__clkbuf_2
xc2 d1 m2 vn vp dband0 dband1 vdd vss dcell
xo2 m2 vss vss vdd vdd d2 sky130_fd_sc_hd__clkbuf_2
xc3 d2 m3 vn vp dband0 dband1 vdd vss dcell
xo3 m3 vss vss vdd vdd d3 sky130_fd_sc_hd__clkbuf_2
xc4 d3 m4 vn vp dband0 dband1 vdd vss dcell
xo4 m4 vss vss vdd vdd d4 sky130_fd_sc_hd__clkbuf_2
xc5 d4 m5 vn vp dband0 dband1 vdd vss dcell
xo5 m5 vss vss vdd vdd d5 sky130_fd_sc_hd__clkbuf_2

* tap loads equal to the detector's input on d4, and the same on dqs_in
xl1 d1 vss vss vdd vdd l1 sky130_fd_sc_hd__inv_1
xl2 d2 vss vss vdd vdd l2 sky130_fd_sc_hd__inv_1
xl3 d3 vss vss vdd vdd l3 sky130_fd_sc_hd__inv_1
xls dqs_in vss vss vdd vdd ls sky130_fd_sc_hd__inv_1

* slaves, a stage each: the strobe, and the clock a quarter period late. dqs90
* carries the load of a tap, a dummy cell and a detector input, so that its buffer
* matches the master's
xs1 dqs_in ms vn vp dband0 dband1 vdd vss dcell
xso ms vss vss vdd vdd dqs90 sky130_fd_sc_hd__clkbuf_2
xsd dqs90 msd vn vp dband0 dband1 vdd vss dcell
xsl dqs90 vss vss vdd vdd lsl sky130_fd_sc_hd__inv_1
xk1 clk mk vn vp dband0 dband1 vdd vss dcell
xko mk vss vss vdd vdd clk90 sky130_fd_sc_hd__clkbuf_2

* estimated wire loads, 10 fF plus 0.1 fF/um of planned route
* vctl 100 um, vn and vp 150 um along the seven cells
xw_vctl vctl vss sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1
xw_vn vn vss sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1
xw_vp vp vss sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1

* up, dn and clk90, 50 um each
xw_up up vss sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1
xw_dn dn vss sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1
xw_clk90 clk90 vss sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1

.ends dll_core
