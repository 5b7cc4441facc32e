Ring alone: fastest band at the fast end of the usable integral control

* acct prints the accepted time points, which count the bench's work
.option method=trap acct

* Ring from its own supply, the load's inverter from another
vring vdd 0 {vdd}
vaux aux 0 {vdd}

* The usable integral control runs from 0.45 V to VDD - 0.45 V, and a
* lower gate voltage starves less, so 0.45 V is its fast end. The
* proportional control rests at VDD/2, the high current range is on, and
* band code 0 switches no band unit in, which is the fastest band.
vci vci 0 0.45
vcp vcp 0 {vdd/2}
vrange range 0 {vdd}
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0

xring vdd 0 vci vcp range band2 band1 band0 tap ring

* Load as in the loop: the tap wire of pll_core, and the amplifier's input
* gates (2 um and 1 um at 0.15 um behind 7 x 7 um of coupling MIM) as the
* kit's inv_2, whose input gates are 2 um and 1.3 um
xw_tap tap 0 sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 MF=1
xload tap 0 0 aux aux tapx sky130_fd_sc_hd__inv_2

* A tap held low at the start is no consistent state of five inverters,
* so the ring starts at once
.ic v(tap)=0

.tran 2p 120n 0 5p

* The first 40 rising edges let the decoupled virtual supply settle; the
* period is the mean of the next 40
.meas tran t_a when v(tap)=0.5 rise=40
.meas tran t_b when v(tap)=0.5 rise=80
.meas tran f_top_mhz param='40 / (t_b - t_a) * 1e-6'

.end
