* anode-strobe analog core

.subckt pll_core vdd vss ref en_bias pre pfd_en ph_run ph_sel cal_up cal_dn oe
+ range band2 band1 band0 ip6 ip5 ip4 ip3 ip2 ip1 ip0 ii5 ii4 ii3 ii2 ii1 ii0
+ nload3 nload2 nload1 nload0 lim hold clkout fb fbq wide

* reference and bias
xbias vdd vss en_bias pre ibias vhalf bias
xphases vdd vss ref ph_run ph_sel sa sb ra rb hold phases

* detector, pumps and filter
xpfd vdd vss ref fb pfd_en up dn wide lim pfd
xcp vdd vss ibias up dn cal_up cal_dn ip6 ip5 ip4 ip3 ip2 ip1 ip0 ii5 ii4 ii3 ii2 ii1 ii0 vci vcp cp
xsrlf vdd vss vci vcp vhalf pre sa sb ra rb srlf

* oscillator, amplifier and divider
xring vdd vss vci vcp range band2 band1 band0 ring_out ring
xpva vdd vss ring_out pre oe clkout clkfb pva
xdivider vdd vss clkfb nload3 nload2 nload1 nload0 fb fbq divider

* estimated wire loads, 10 fF plus 0.1 fF/um of planned route
* ref 200 um, fb and fbq 150 um, vci 150 um, vcp 100 um, vhalf 100 um
xw_ref ref vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xw_fb fb vss sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1
xw_fbq fbq vss sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1
xw_vci vci vss sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1
xw_vcp vcp vss sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1
xw_vhalf vhalf vss sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1

* up, dn, ibias, phase lines, wide, lim and hold, 50 um each
xw_up up vss sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1
xw_dn dn vss sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1
xw_ibias ibias vss sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1
xw_sa sa vss sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1
xw_sb sb vss sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1
xw_ra ra vss sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1
xw_rb rb vss sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1
xw_wide wide vss sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1
xw_lim lim vss sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1
xw_hold hold vss sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1

* ring tap 30 um, clkfb 50 um
xw_ring_out ring_out vss sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 MF=1
xw_clkfb clkfb vss sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1

.ends pll_core
