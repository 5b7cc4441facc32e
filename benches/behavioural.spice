* Behavioural oscillator and divider

* Bench-only stand-in for ring, pva and divider, fitted at one corner. It serves
* the settling run of the two-run form, never pll_core.
* f = f_lock - k_i (vci - vci_lock) - k_p (vcp - vcp_lock), in GHz at ctl.
.subckt osc_div_behavioural vdd vss vci vcp ring_out clkout clkfb fb fbq
+ f_lock=800e6 vci_lock=0.9 vcp_lock=0.9 k_i=800e6 k_p=270e6 n=16 phase=0 high=1.8 c_vcp=0.3e-12

* Gate load of the ring's proportional devices
cvcp vcp vdd {c_vcp}

* Control voltage in GHz
bctl ctl vss v = max(0.05, min(3.0, (f_lock - k_i*(v(vci, vss) - vci_lock)
+ - k_p*(v(vcp, vss) - vcp_lock))/1e9))

* Oscillator and divider as events
aosc ctl osc_d osc_model
.model osc_model d_osc(cntl_array=[0.01 3.0] freq_array=[1.0e7 3.0e9] duty_cycle=0.5
+ init_phase={phase} rise_delay=1e-12 fall_delay=1e-12)
adiv osc_d fb_d div_model
.model div_model d_fdiv(div_factor={n} high_cycles={n/2} i_count=0
+ rise_delay=1e-12 fall_delay=1e-12)

* Divider output with real edges
adac [fb_d] [fb_raw] dac_model
.model dac_model dac_bridge(out_low=0 out_high={high} out_undef={high/2}
+ t_rise=60e-12 t_fall=60e-12)
xfb fb_raw vss vss vdd vdd fb_b sky130_fd_sc_hd__inv_2
xfb2 fb_b vss vss vdd vdd fb sky130_fd_sc_hd__inv_2

* Oscillator outputs held low, so the run steps at reference edges only
rring ring_out vss 1k
rclkout clkout vss 1k
rclkfb clkfb vss 1k
rfbq fbq vss 1k
.ends osc_div_behavioural
