cp and bias testbench
.include header.spice
.include cells.spice
.option method=trap

* supplies, drivers on their own rail
vsup vdd 0 pwl(0 0 20n {vdd})
vdrv vdrv 0 pwl(0 0 20n {vdd})
.param vmid={vdd/2} vlow=0.45 vhigh={vdd-0.45}

* blocks under test
xbias vdd 0 en_bias pre ibias_out vhalf bias
vunit ibias_out ibias_in 0
xcp vdd 0 ibias_in up dn cal_up cal_dn ip6 ip5 ip4 ip3 ip2 ip1 ip0 ii5 ii4 ii3 ii2 ii1 ii0 vci vcp cp

* pump currents, positive when sourced
vmeasp vcp vcp_load 0
vmeasi vci vci_load 0

* vhalf carries C1 during precharge
xc1 vdd vhalf sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=22 m=22

* outputs held at a level through kit resistors, with C2 and C1 to vdd
* up and dn together from 7.4 us, as while they overlap in lock, 1 us to settle at mid
vlevp levp 0 pwl(0n {vmid} 2500n {vmid} 2510n {vlow} 3500n {vlow} 3510n {vhigh} 4500n {vhigh} 4510n {vmid} 6100n {vmid} 6110n {vlow} 6700n {vlow} 6710n {vhigh} 7300n {vhigh} 7310n {vmid} 8400n {vmid} 8410n {vlow} 8900n {vlow} 8910n {vhigh} 9400n {vhigh})
vlevi levi 0 pwl(0n {vmid} 2500n {vmid} 2510n {vlow} 3500n {vlow} 3510n {vhigh} 4500n {vhigh} 4510n {vmid} 6100n {vmid} 6110n {vlow} 6700n {vlow} 6710n {vhigh} 7300n {vhigh} 7310n {vmid} 8400n {vmid} 8410n {vlow} 8900n {vlow} 8910n {vhigh} 9400n {vhigh})
xrp levp vcp_load 0 sky130_fd_pr__res_high_po_5p73 L=2 mult=1 m=1
xri levi vci_load 0 sky130_fd_pr__res_high_po_5p73 L=2 mult=1 m=1
xc2 vdd vcp_load sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xc3 vdd vci_load sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=22 m=22

* control inputs through kit inverters, 80 ps edges
vin_en_bias in_en_bias 0 pwl(0 0 7300n 0)
xdrv_en_bias in_en_bias 0 0 vdrv vdrv en_bias sky130_fd_sc_hd__inv_1
vin_pre in_pre 0 pwl(0n {vdd} 0n {vdd} 0.08n 0 300n 0 300.08n {vdd} 7300n {vdd})
xdrv_pre in_pre 0 0 vdrv vdrv pre sky130_fd_sc_hd__inv_1
vin_up in_up 0 pwl(0n {vdd} 1500n {vdd} 1500.08n 0 2000n 0 2000.08n {vdd} 2500n {vdd} 2500.08n 0 3000n 0 3000.08n {vdd} 3500n {vdd} 3500.08n 0 4000n 0 4000.08n {vdd} 5900n {vdd} 5900.08n 0 5900.45n 0 5900.53n {vdd} 5920n {vdd} 5920.08n 0 5920.45n 0 5920.53n {vdd} 5940n {vdd} 5940.08n 0 5940.45n 0 5940.53n {vdd} 5960n {vdd} 5960.08n 0 5960.45n 0 5960.53n {vdd} 5980n {vdd} 5980.08n 0 5980.45n 0 5980.53n {vdd} 6000n {vdd} 6000.08n 0 6000.45n 0 6000.53n {vdd} 6020n {vdd} 6020.08n 0 6020.45n 0 6020.53n {vdd} 6040n {vdd} 6040.08n 0 6040.45n 0 6040.53n {vdd} 6060n {vdd} 6060.08n 0 6060.45n 0 6060.53n {vdd} 6080n {vdd} 6080.08n 0 6080.45n 0 6080.53n {vdd} 6500n {vdd} 6500.08n 0 6500.45n 0 6500.53n {vdd} 6520n {vdd} 6520.08n 0 6520.45n 0 6520.53n {vdd} 6540n {vdd} 6540.08n 0 6540.45n 0 6540.53n {vdd} 6560n {vdd} 6560.08n 0 6560.45n 0 6560.53n {vdd} 6580n {vdd} 6580.08n 0 6580.45n 0 6580.53n {vdd} 6600n {vdd} 6600.08n 0 6600.45n 0 6600.53n {vdd} 6620n {vdd} 6620.08n 0 6620.45n 0 6620.53n {vdd} 6640n {vdd} 6640.08n 0 6640.45n 0 6640.53n {vdd} 6660n {vdd} 6660.08n 0 6660.45n 0 6660.53n {vdd} 6680n {vdd} 6680.08n 0 6680.45n 0 6680.53n {vdd} 7100n {vdd} 7100.08n 0 7100.45n 0 7100.53n {vdd} 7120n {vdd} 7120.08n 0 7120.45n 0 7120.53n {vdd} 7140n {vdd} 7140.08n 0 7140.45n 0 7140.53n {vdd} 7160n {vdd} 7160.08n 0 7160.45n 0 7160.53n {vdd} 7180n {vdd} 7180.08n 0 7180.45n 0 7180.53n {vdd} 7200n {vdd} 7200.08n 0 7200.45n 0 7200.53n {vdd} 7220n {vdd} 7220.08n 0 7220.45n 0 7220.53n {vdd} 7240n {vdd} 7240.08n 0 7240.45n 0 7240.53n {vdd} 7260n {vdd} 7260.08n 0 7260.45n 0 7260.53n {vdd} 7280n {vdd} 7280.08n 0 7280.45n 0 7280.53n {vdd} 7300n {vdd} 7400n {vdd} 7400.08n 0 9400n 0)
xdrv_up in_up 0 0 vdrv vdrv up sky130_fd_sc_hd__inv_1
vin_dn in_dn 0 pwl(0n {vdd} 2000n {vdd} 2000.08n 0 2500n 0 2500.08n {vdd} 3000n {vdd} 3000.08n 0 3500n 0 3500.08n {vdd} 4000n {vdd} 4000.08n 0 4500n 0 4500.08n {vdd} 5900n {vdd} 5900.08n 0 5900.45n 0 5900.53n {vdd} 5920n {vdd} 5920.08n 0 5920.45n 0 5920.53n {vdd} 5940n {vdd} 5940.08n 0 5940.45n 0 5940.53n {vdd} 5960n {vdd} 5960.08n 0 5960.45n 0 5960.53n {vdd} 5980n {vdd} 5980.08n 0 5980.45n 0 5980.53n {vdd} 6000n {vdd} 6000.08n 0 6000.45n 0 6000.53n {vdd} 6020n {vdd} 6020.08n 0 6020.45n 0 6020.53n {vdd} 6040n {vdd} 6040.08n 0 6040.45n 0 6040.53n {vdd} 6060n {vdd} 6060.08n 0 6060.45n 0 6060.53n {vdd} 6080n {vdd} 6080.08n 0 6080.45n 0 6080.53n {vdd} 6500n {vdd} 6500.08n 0 6500.45n 0 6500.53n {vdd} 6520n {vdd} 6520.08n 0 6520.45n 0 6520.53n {vdd} 6540n {vdd} 6540.08n 0 6540.45n 0 6540.53n {vdd} 6560n {vdd} 6560.08n 0 6560.45n 0 6560.53n {vdd} 6580n {vdd} 6580.08n 0 6580.45n 0 6580.53n {vdd} 6600n {vdd} 6600.08n 0 6600.45n 0 6600.53n {vdd} 6620n {vdd} 6620.08n 0 6620.45n 0 6620.53n {vdd} 6640n {vdd} 6640.08n 0 6640.45n 0 6640.53n {vdd} 6660n {vdd} 6660.08n 0 6660.45n 0 6660.53n {vdd} 6680n {vdd} 6680.08n 0 6680.45n 0 6680.53n {vdd} 7100n {vdd} 7100.08n 0 7100.45n 0 7100.53n {vdd} 7120n {vdd} 7120.08n 0 7120.45n 0 7120.53n {vdd} 7140n {vdd} 7140.08n 0 7140.45n 0 7140.53n {vdd} 7160n {vdd} 7160.08n 0 7160.45n 0 7160.53n {vdd} 7180n {vdd} 7180.08n 0 7180.45n 0 7180.53n {vdd} 7200n {vdd} 7200.08n 0 7200.45n 0 7200.53n {vdd} 7220n {vdd} 7220.08n 0 7220.45n 0 7220.53n {vdd} 7240n {vdd} 7240.08n 0 7240.45n 0 7240.53n {vdd} 7260n {vdd} 7260.08n 0 7260.45n 0 7260.53n {vdd} 7280n {vdd} 7280.08n 0 7280.45n 0 7280.53n {vdd} 7300n {vdd} 7400n {vdd} 7400.08n 0 9400n 0)
xdrv_dn in_dn 0 0 vdrv vdrv dn sky130_fd_sc_hd__inv_1
vin_cal_up in_cal_up 0 pwl(0n {vdd} 4500n {vdd} 4500.08n 0 5000n 0 5000.08n {vdd} 7300n {vdd})
xdrv_cal_up in_cal_up 0 0 vdrv vdrv cal_up sky130_fd_sc_hd__inv_1
vin_cal_dn in_cal_dn 0 pwl(0n {vdd} 5000n {vdd} 5000.08n 0 5500n 0 5500.08n {vdd} 7300n {vdd})
xdrv_cal_dn in_cal_dn 0 0 vdrv vdrv cal_dn sky130_fd_sc_hd__inv_1

* pump codes, 21 and 13 from 5.55 us, back at 7.32 us for the overlap windows
* override ip_code and ii_code to check other codes
.param ip_code=40 ii_code=30
.func code_in(code, weight) {vdd * (1 - floor(code / weight) + 2 * floor(code / (2 * weight)))}
vin_ip6 in_ip6 0 pwl(0n {code_in(ip_code, 64)} 5550n {code_in(ip_code, 64)} 5550.08n {code_in(21, 64)} 7320n {code_in(21, 64)} 7320.08n {code_in(ip_code, 64)} 9400n {code_in(ip_code, 64)})
xdrv_ip6 in_ip6 0 0 vdrv vdrv ip6 sky130_fd_sc_hd__inv_1
vin_ip5 in_ip5 0 pwl(0n {code_in(ip_code, 32)} 5550n {code_in(ip_code, 32)} 5550.08n {code_in(21, 32)} 7320n {code_in(21, 32)} 7320.08n {code_in(ip_code, 32)} 9400n {code_in(ip_code, 32)})
xdrv_ip5 in_ip5 0 0 vdrv vdrv ip5 sky130_fd_sc_hd__inv_1
vin_ip4 in_ip4 0 pwl(0n {code_in(ip_code, 16)} 5550n {code_in(ip_code, 16)} 5550.08n {code_in(21, 16)} 7320n {code_in(21, 16)} 7320.08n {code_in(ip_code, 16)} 9400n {code_in(ip_code, 16)})
xdrv_ip4 in_ip4 0 0 vdrv vdrv ip4 sky130_fd_sc_hd__inv_1
vin_ip3 in_ip3 0 pwl(0n {code_in(ip_code, 8)} 5550n {code_in(ip_code, 8)} 5550.08n {code_in(21, 8)} 7320n {code_in(21, 8)} 7320.08n {code_in(ip_code, 8)} 9400n {code_in(ip_code, 8)})
xdrv_ip3 in_ip3 0 0 vdrv vdrv ip3 sky130_fd_sc_hd__inv_1
vin_ip2 in_ip2 0 pwl(0n {code_in(ip_code, 4)} 5550n {code_in(ip_code, 4)} 5550.08n {code_in(21, 4)} 7320n {code_in(21, 4)} 7320.08n {code_in(ip_code, 4)} 9400n {code_in(ip_code, 4)})
xdrv_ip2 in_ip2 0 0 vdrv vdrv ip2 sky130_fd_sc_hd__inv_1
vin_ip1 in_ip1 0 pwl(0n {code_in(ip_code, 2)} 5550n {code_in(ip_code, 2)} 5550.08n {code_in(21, 2)} 7320n {code_in(21, 2)} 7320.08n {code_in(ip_code, 2)} 9400n {code_in(ip_code, 2)})
xdrv_ip1 in_ip1 0 0 vdrv vdrv ip1 sky130_fd_sc_hd__inv_1
vin_ip0 in_ip0 0 pwl(0n {code_in(ip_code, 1)} 5550n {code_in(ip_code, 1)} 5550.08n {code_in(21, 1)} 7320n {code_in(21, 1)} 7320.08n {code_in(ip_code, 1)} 9400n {code_in(ip_code, 1)})
xdrv_ip0 in_ip0 0 0 vdrv vdrv ip0 sky130_fd_sc_hd__inv_1
vin_ii5 in_ii5 0 pwl(0n {code_in(ii_code, 32)} 5550n {code_in(ii_code, 32)} 5550.08n {code_in(13, 32)} 7320n {code_in(13, 32)} 7320.08n {code_in(ii_code, 32)} 9400n {code_in(ii_code, 32)})
xdrv_ii5 in_ii5 0 0 vdrv vdrv ii5 sky130_fd_sc_hd__inv_1
vin_ii4 in_ii4 0 pwl(0n {code_in(ii_code, 16)} 5550n {code_in(ii_code, 16)} 5550.08n {code_in(13, 16)} 7320n {code_in(13, 16)} 7320.08n {code_in(ii_code, 16)} 9400n {code_in(ii_code, 16)})
xdrv_ii4 in_ii4 0 0 vdrv vdrv ii4 sky130_fd_sc_hd__inv_1
vin_ii3 in_ii3 0 pwl(0n {code_in(ii_code, 8)} 5550n {code_in(ii_code, 8)} 5550.08n {code_in(13, 8)} 7320n {code_in(13, 8)} 7320.08n {code_in(ii_code, 8)} 9400n {code_in(ii_code, 8)})
xdrv_ii3 in_ii3 0 0 vdrv vdrv ii3 sky130_fd_sc_hd__inv_1
vin_ii2 in_ii2 0 pwl(0n {code_in(ii_code, 4)} 5550n {code_in(ii_code, 4)} 5550.08n {code_in(13, 4)} 7320n {code_in(13, 4)} 7320.08n {code_in(ii_code, 4)} 9400n {code_in(ii_code, 4)})
xdrv_ii2 in_ii2 0 0 vdrv vdrv ii2 sky130_fd_sc_hd__inv_1
vin_ii1 in_ii1 0 pwl(0n {code_in(ii_code, 2)} 5550n {code_in(ii_code, 2)} 5550.08n {code_in(13, 2)} 7320n {code_in(13, 2)} 7320.08n {code_in(ii_code, 2)} 9400n {code_in(ii_code, 2)})
xdrv_ii1 in_ii1 0 0 vdrv vdrv ii1 sky130_fd_sc_hd__inv_1
vin_ii0 in_ii0 0 pwl(0n {code_in(ii_code, 1)} 5550n {code_in(ii_code, 1)} 5550.08n {code_in(13, 1)} 7320n {code_in(13, 1)} 7320.08n {code_in(ii_code, 1)} 9400n {code_in(ii_code, 1)})
xdrv_ii0 in_ii0 0 0 vdrv vdrv ii0 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
echo "cp: transient, 9.4u"
tran 0.1n 9.4u 0 0.1n
if ( length(time) < 100 )
  echo "error: transient did not run"
  quit 1
end

* measure windows, each with a sentinel
let names_ok = 1
let sent = 1e30
let vh_pre = sent
let vh_end = sent
let vdd_end = sent
let isup = sent
let iunit = sent
let p_idle = sent
let i_idle = sent
let p_up_mid = sent
let p_dn_mid = sent
let p_up_low = sent
let p_dn_low = sent
let p_up_high = sent
let p_dn_high = sent
let i_up_mid = sent
let i_dn_mid = sent
let i_up_low = sent
let i_dn_low = sent
let i_up_high = sent
let i_dn_high = sent
let p_cal_up = sent
let p_cal_dn = sent
let i_cal_up = sent
let i_cal_dn = sent
let qp_mid = sent
let qi_mid = sent
let bp_mid = sent
let bi_mid = sent
let qp_low = sent
let qi_low = sent
let bp_low = sent
let bi_low = sent
let qp_high = sent
let qi_high = sent
let bp_high = sent
let bi_high = sent
let vp_low = sent
let vp_high = sent
let op_mid = sent
let op_low = sent
let op_high = sent
let oi_mid = sent
let oi_low = sent
let oi_high = sent
meas tran vh_pre find v(vhalf) at=0.3u
meas tran vh_end avg v(vhalf) from=5.5u to=5.8u
meas tran vdd_end find v(vdd) at=5.8u
meas tran isup avg i(vsup) from=1.2u to=1.5u
meas tran iunit avg i(vunit) from=1.2u to=1.5u
meas tran p_idle avg i(vmeasp) from=1.2u to=1.5u
meas tran i_idle avg i(vmeasi) from=1.2u to=1.5u
meas tran p_up_mid avg i(vmeasp) from=1.75u to=2.0u
meas tran i_up_mid avg i(vmeasi) from=1.75u to=2.0u
meas tran p_dn_mid avg i(vmeasp) from=2.25u to=2.5u
meas tran i_dn_mid avg i(vmeasi) from=2.25u to=2.5u
meas tran p_up_low avg i(vmeasp) from=2.75u to=3.0u
meas tran i_up_low avg i(vmeasi) from=2.75u to=3.0u
meas tran p_dn_low avg i(vmeasp) from=3.25u to=3.5u
meas tran i_dn_low avg i(vmeasi) from=3.25u to=3.5u
meas tran p_up_high avg i(vmeasp) from=3.75u to=4.0u
meas tran i_up_high avg i(vmeasi) from=3.75u to=4.0u
meas tran p_dn_high avg i(vmeasp) from=4.25u to=4.5u
meas tran i_dn_high avg i(vmeasi) from=4.25u to=4.5u
meas tran p_cal_up avg i(vmeasp) from=4.75u to=5.0u
meas tran i_cal_up avg i(vmeasi) from=4.75u to=5.0u
meas tran p_cal_dn avg i(vmeasp) from=5.25u to=5.5u
meas tran i_cal_dn avg i(vmeasi) from=5.25u to=5.5u
meas tran vp_low avg v(vcp) from=2.75u to=3.5u
meas tran vp_high avg v(vcp) from=3.75u to=4.5u
meas tran op_mid avg i(vmeasp) from=8.15u to=8.4u
meas tran oi_mid avg i(vmeasi) from=8.15u to=8.4u
meas tran op_low avg i(vmeasp) from=8.65u to=8.9u
meas tran oi_low avg i(vmeasi) from=8.65u to=8.9u
meas tran op_high avg i(vmeasp) from=9.15u to=9.4u
meas tran oi_high avg i(vmeasi) from=9.15u to=9.4u
meas tran qp_mid integ i(vmeasp) from=5890n to=6090n
meas tran qi_mid integ i(vmeasi) from=5890n to=6090n
meas tran bp_mid integ i(vmeasp) from=5690n to=5890n
meas tran bi_mid integ i(vmeasi) from=5690n to=5890n
meas tran qp_low integ i(vmeasp) from=6490n to=6690n
meas tran qi_low integ i(vmeasi) from=6490n to=6690n
meas tran bp_low integ i(vmeasp) from=6290n to=6490n
meas tran bi_low integ i(vmeasi) from=6290n to=6490n
meas tran qp_high integ i(vmeasp) from=7090n to=7290n
meas tran qi_high integ i(vmeasi) from=7090n to=7290n
meas tran bp_high integ i(vmeasp) from=6890n to=7090n
meas tran bi_high integ i(vmeasi) from=6890n to=7090n
let failed = 0
if ( vh_pre > 1e29 )
  let failed = 1
end
if ( vh_end > 1e29 )
  let failed = 1
end
if ( vdd_end > 1e29 )
  let failed = 1
end
if ( isup > 1e29 )
  let failed = 1
end
if ( iunit > 1e29 )
  let failed = 1
end
if ( p_idle > 1e29 )
  let failed = 1
end
if ( i_idle > 1e29 )
  let failed = 1
end
if ( p_up_mid > 1e29 )
  let failed = 1
end
if ( p_dn_mid > 1e29 )
  let failed = 1
end
if ( p_up_low > 1e29 )
  let failed = 1
end
if ( p_dn_low > 1e29 )
  let failed = 1
end
if ( p_up_high > 1e29 )
  let failed = 1
end
if ( p_dn_high > 1e29 )
  let failed = 1
end
if ( i_up_mid > 1e29 )
  let failed = 1
end
if ( i_dn_mid > 1e29 )
  let failed = 1
end
if ( i_up_low > 1e29 )
  let failed = 1
end
if ( i_dn_low > 1e29 )
  let failed = 1
end
if ( i_up_high > 1e29 )
  let failed = 1
end
if ( i_dn_high > 1e29 )
  let failed = 1
end
if ( p_cal_up > 1e29 )
  let failed = 1
end
if ( p_cal_dn > 1e29 )
  let failed = 1
end
if ( i_cal_up > 1e29 )
  let failed = 1
end
if ( i_cal_dn > 1e29 )
  let failed = 1
end
if ( qp_mid > 1e29 )
  let failed = 1
end
if ( qi_mid > 1e29 )
  let failed = 1
end
if ( bp_mid > 1e29 )
  let failed = 1
end
if ( bi_mid > 1e29 )
  let failed = 1
end
if ( qp_low > 1e29 )
  let failed = 1
end
if ( qi_low > 1e29 )
  let failed = 1
end
if ( bp_low > 1e29 )
  let failed = 1
end
if ( bi_low > 1e29 )
  let failed = 1
end
if ( qp_high > 1e29 )
  let failed = 1
end
if ( qi_high > 1e29 )
  let failed = 1
end
if ( bp_high > 1e29 )
  let failed = 1
end
if ( bi_high > 1e29 )
  let failed = 1
end
if ( vp_low > 1e29 )
  let failed = 1
end
if ( vp_high > 1e29 )
  let failed = 1
end
if ( op_mid > 1e29 )
  let failed = 1
end
if ( op_low > 1e29 )
  let failed = 1
end
if ( op_high > 1e29 )
  let failed = 1
end
if ( oi_mid > 1e29 )
  let failed = 1
end
if ( oi_low > 1e29 )
  let failed = 1
end
if ( oi_high > 1e29 )
  let failed = 1
end
if ( failed > 0 )
  echo "error: a measurement failed"
  quit 1
end

* currents in uA, up sinks and dn sources
let ip_up_mid = -(p_up_mid - p_idle) * 1e6
let ip_dn_mid = (p_dn_mid - p_idle) * 1e6
let ip_up_low = -(p_up_low - p_idle) * 1e6
let ip_dn_low = (p_dn_low - p_idle) * 1e6
let ip_up_high = -(p_up_high - p_idle) * 1e6
let ip_dn_high = (p_dn_high - p_idle) * 1e6
let ii_up_mid = -(i_up_mid - i_idle) * 1e6
let ii_dn_mid = (i_dn_mid - i_idle) * 1e6
let ii_up_low = -(i_up_low - i_idle) * 1e6
let ii_dn_low = (i_dn_low - i_idle) * 1e6
let ii_up_high = -(i_up_high - i_idle) * 1e6
let ii_dn_high = (i_dn_high - i_idle) * 1e6
let ipcal_up = -(p_cal_up - p_idle) * 1e6
let ipcal_dn = (p_cal_dn - p_idle) * 1e6
let iical = (abs(i_cal_up - i_idle) + abs(i_cal_dn - i_idle)) * 1e6
if ( ip_up_mid < 1 )
  let failed = 1
end
if ( ip_dn_mid < 1 )
  let failed = 1
end
if ( ip_up_low < 1 )
  let failed = 1
end
if ( ip_dn_low < 1 )
  let failed = 1
end
if ( ip_up_high < 1 )
  let failed = 1
end
if ( ip_dn_high < 1 )
  let failed = 1
end
if ( ii_up_mid < 1 )
  let failed = 1
end
if ( ii_dn_mid < 1 )
  let failed = 1
end
if ( ii_up_low < 1 )
  let failed = 1
end
if ( ii_dn_low < 1 )
  let failed = 1
end
if ( ii_up_high < 1 )
  let failed = 1
end
if ( ii_dn_high < 1 )
  let failed = 1
end
if ( ipcal_up < 1 )
  let failed = 1
end
if ( ipcal_dn < 1 )
  let failed = 1
end
if ( failed > 0 )
  echo "error: a pump current is missing or has the wrong sign"
  quit 1
end

* mismatch of the single-sided currents, dn against up, at each level
* The idle side collapses in a single-sided window and kicks the mirror gates, so dn
* may not have settled here. The overlap windows give the mismatch as it acts in lock.
let mm_p_mid = 200 * (ip_dn_mid - ip_up_mid) / (ip_dn_mid + ip_up_mid)
let mm_p_low = 200 * (ip_dn_low - ip_up_low) / (ip_dn_low + ip_up_low)
let mm_p_high = 200 * (ip_dn_high - ip_up_high) / (ip_dn_high + ip_up_high)
let mm_i_mid = 200 * (ii_dn_mid - ii_up_mid) / (ii_dn_mid + ii_up_mid)
let mm_i_low = 200 * (ii_dn_low - ii_up_low) / (ii_dn_low + ii_up_low)
let mm_i_high = 200 * (ii_dn_high - ii_up_high) / (ii_dn_high + ii_up_high)
* mismatch from the net current while up and dn overlap
let om_p_mid = 200 * (op_mid - p_idle) * 1e6 / (ip_dn_mid + ip_up_mid)
let om_p_low = 200 * (op_low - p_idle) * 1e6 / (ip_dn_low + ip_up_low)
let om_p_high = 200 * (op_high - p_idle) * 1e6 / (ip_dn_high + ip_up_high)
let om_i_mid = 200 * (oi_mid - i_idle) * 1e6 / (ii_dn_mid + ii_up_mid)
let om_i_low = 200 * (oi_low - i_idle) * 1e6 / (ii_dn_low + ii_up_low)
let om_i_high = 200 * (oi_high - i_idle) * 1e6 / (ii_dn_high + ii_up_high)
let overlap_mismatch = 0
if ( abs(om_p_mid) > overlap_mismatch )
  let overlap_mismatch = abs(om_p_mid)
end
if ( abs(om_p_low) > overlap_mismatch )
  let overlap_mismatch = abs(om_p_low)
end
if ( abs(om_p_high) > overlap_mismatch )
  let overlap_mismatch = abs(om_p_high)
end
if ( abs(om_i_mid) > overlap_mismatch )
  let overlap_mismatch = abs(om_i_mid)
end
if ( abs(om_i_low) > overlap_mismatch )
  let overlap_mismatch = abs(om_i_low)
end
if ( abs(om_i_high) > overlap_mismatch )
  let overlap_mismatch = abs(om_i_high)
end

let mismatch = 0
if ( abs(mm_p_mid) > mismatch )
  let mismatch = abs(mm_p_mid)
end
if ( abs(mm_p_low) > mismatch )
  let mismatch = abs(mm_p_low)
end
if ( abs(mm_p_high) > mismatch )
  let mismatch = abs(mm_p_high)
end
if ( abs(mm_i_mid) > mismatch )
  let mismatch = abs(mm_i_mid)
end
if ( abs(mm_i_low) > mismatch )
  let mismatch = abs(mm_i_low)
end
if ( abs(mm_i_high) > mismatch )
  let mismatch = abs(mm_i_high)
end

* current error over the output range, against the mid level
let ip_dev = 0
if ( abs(ip_up_low - ip_up_mid) > ip_dev )
  let ip_dev = abs(ip_up_low - ip_up_mid)
end
if ( abs(ip_up_high - ip_up_mid) > ip_dev )
  let ip_dev = abs(ip_up_high - ip_up_mid)
end
if ( abs(ip_dn_low - ip_dn_mid) > ip_dev )
  let ip_dev = abs(ip_dn_low - ip_dn_mid)
end
if ( abs(ip_dn_high - ip_dn_mid) > ip_dev )
  let ip_dev = abs(ip_dn_high - ip_dn_mid)
end
let ip_err = 100 * ip_dev / ((ip_up_mid + ip_dn_mid) / 2)
let ii_dev = 0
if ( abs(ii_up_low - ii_up_mid) > ii_dev )
  let ii_dev = abs(ii_up_low - ii_up_mid)
end
if ( abs(ii_up_high - ii_up_mid) > ii_dev )
  let ii_dev = abs(ii_up_high - ii_up_mid)
end
if ( abs(ii_dn_low - ii_dn_mid) > ii_dev )
  let ii_dev = abs(ii_dn_low - ii_dn_mid)
end
if ( abs(ii_dn_high - ii_dn_mid) > ii_dev )
  let ii_dev = abs(ii_dn_high - ii_dn_mid)
end
let ii_err = 100 * ii_dev / ((ii_up_mid + ii_dn_mid) / 2)

* net charge of simultaneous 0.45 ns up and dn pulses at ip = 21, ii = 13, per pulse
let charge_prop = (qp_mid - bp_mid) / 10 * 1e15
let charge_int = (qi_mid - bi_mid) / 10 * 1e15
let charge_prop_low = (qp_low - bp_low) / 10 * 1e15
let charge_int_low = (qi_low - bi_low) / 10 * 1e15
let charge_prop_high = (qp_high - bp_high) / 10 * 1e15
let charge_int_high = (qi_high - bi_high) / 10 * 1e15
let leak_prop = bp_mid / 200e-9 * 1e9
let leak_int = bi_mid / 200e-9 * 1e9

let ip = (ip_up_mid + ip_dn_mid) / 2
let ii = (ii_up_mid + ii_dn_mid) / 2
let unit = iunit / 10 * 1e6
let power = -isup * vdd_end * 1e3
let vhalf_err = (vh_end - vdd_end / 2) * 1e3
let pre_err = (vh_pre - vdd_end / 2) * 1e3

echo "ip_ua = $&ip"
echo "ip_up_ua = $&ip_up_mid"
echo "ip_dn_ua = $&ip_dn_mid"
echo "ii_ua = $&ii"
echo "ii_up_ua = $&ii_up_mid"
echo "ii_dn_ua = $&ii_dn_mid"
echo "ip_cal_up_ua = $&ipcal_up"
echo "ip_cal_dn_ua = $&ipcal_dn"
echo "ii_during_cal_ua = $&iical"
echo "mismatch_pct = $&mismatch"
echo "mismatch_p_mid_pct = $&mm_p_mid"
echo "mismatch_p_low_pct = $&mm_p_low"
echo "mismatch_p_high_pct = $&mm_p_high"
echo "mismatch_i_mid_pct = $&mm_i_mid"
echo "mismatch_i_low_pct = $&mm_i_low"
echo "mismatch_i_high_pct = $&mm_i_high"
echo "overlap_mismatch_pct = $&overlap_mismatch"
echo "overlap_mismatch_p_mid_pct = $&om_p_mid"
echo "overlap_mismatch_p_low_pct = $&om_p_low"
echo "overlap_mismatch_p_high_pct = $&om_p_high"
echo "overlap_mismatch_i_mid_pct = $&om_i_mid"
echo "overlap_mismatch_i_low_pct = $&om_i_low"
echo "overlap_mismatch_i_high_pct = $&om_i_high"
echo "ip_range_err_pct = $&ip_err"
echo "ii_range_err_pct = $&ii_err"
echo "vcp_low_v = $&vp_low"
echo "vcp_high_v = $&vp_high"
echo "charge_prop_fc = $&charge_prop"
echo "charge_int_fc = $&charge_int"
echo "charge_prop_low_fc = $&charge_prop_low"
echo "charge_int_low_fc = $&charge_int_low"
echo "charge_prop_high_fc = $&charge_prop_high"
echo "charge_int_high_fc = $&charge_int_high"
echo "leak_prop_na = $&leak_prop"
echo "leak_int_na = $&leak_int"
echo "unit_ua = $&unit"
echo "vhalf_v = $&vh_end"
echo "vhalf_err_mv = $&vhalf_err"
echo "precharge_err_mv = $&pre_err"
echo "power_mw = $&power"
.endc

.end
