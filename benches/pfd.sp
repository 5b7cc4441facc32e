PFD testbench
.include header.spice
.include cells.spice

* Tighten reltol and the step because the default tolerances move the
* 2.5 ns delay by about 40 ps and skew the up and dn widths by up to 15 ps.
.option method=trap reltol=1e-4

* Power the cell alone from vsup, drivers and loads from vaux
vsup vdd 0 {vdd}
vaux aux 0 {vdd}

* Drive ref at 50 MHz, rising every 20 ns from 10 ns
vref ref_src 0 pulse({vdd} 0 10n 100p 100p 9.9n 20n)
xrefdrv ref_src 0 0 aux aux ref sky130_fd_sc_hd__inv_2

* Drive fb for two cycles at each phase error
vfb fb_src 0 pwl(0 {vdd}
* held in reset, fb 4 ns late
+ 14n {vdd} 14.1n 0 24n 0 24.1n {vdd}
+ 34n {vdd} 34.1n 0 44n 0 44.1n {vdd}
* error 0
+ 50n {vdd} 50.1n 0 60n 0 60.1n {vdd}
+ 70n {vdd} 70.1n 0 80n 0 80.1n {vdd}
* error +0.2 ns
+ 90.2n {vdd} 90.3n 0 100.2n 0 100.3n {vdd}
+ 110.2n {vdd} 110.3n 0 120.2n 0 120.3n {vdd}
* error -0.2 ns
+ 129.8n {vdd} 129.9n 0 139.8n 0 139.9n {vdd}
+ 149.8n {vdd} 149.9n 0 159.8n 0 159.9n {vdd}
* error +1 ns
+ 171n {vdd} 171.1n 0 181n 0 181.1n {vdd}
+ 191n {vdd} 191.1n 0 201n 0 201.1n {vdd}
* error -1 ns
+ 209n {vdd} 209.1n 0 219n 0 219.1n {vdd}
+ 229n {vdd} 229.1n 0 239n 0 239.1n {vdd}
* error +2 ns
+ 252n {vdd} 252.1n 0 262n 0 262.1n {vdd}
+ 272n {vdd} 272.1n 0 282n 0 282.1n {vdd}
* error -2 ns
+ 288n {vdd} 288.1n 0 298n 0 298.1n {vdd}
+ 308n {vdd} 308.1n 0 318n 0 318.1n {vdd}
* error +4 ns
+ 334n {vdd} 334.1n 0 344n 0 344.1n {vdd}
+ 354n {vdd} 354.1n 0 364n 0 364.1n {vdd}
* error -4 ns
+ 366n {vdd} 366.1n 0 376n 0 376.1n {vdd}
+ 386n {vdd} 386.1n 0 396n 0 396.1n {vdd}
* disabled, fb 4 ns early
+ 406n {vdd} 406.1n 0 416n 0 416.1n {vdd}
+ 426n {vdd} 426.1n 0 436n 0 436.1n {vdd}
* limited, error -12 ns
+ 458n {vdd} 458.1n 0 468n 0 468.1n {vdd}
+ 478n {vdd} 478.1n 0 488n 0 488.1n {vdd}
* limited, error +12 ns
+ 522n {vdd} 522.1n 0 532n 0 532.1n {vdd}
+ 542n {vdd} 542.1n 0 552n 0 552.1n {vdd})
xfbdrv fb_src 0 0 aux aux fb sky130_fd_sc_hd__inv_2

* Enable from 45 ns to 400 ns and again from 452 ns, so the early fb at 458 ns comes first
ven en_src 0 pwl(0 {vdd} 45n {vdd} 45.1n 0 400n 0 400.1n {vdd} 452n {vdd} 452.1n 0)
xendrv en_src 0 0 aux aux pfd_en sky130_fd_sc_hd__inv_2

* Limit pulses from 444 ns, as in lock
vlim lim_src 0 pwl(0 {vdd} 444n {vdd} 444.1n 0)
xlimdrv lim_src 0 0 aux aux lim sky130_fd_sc_hd__inv_2

xdut vdd 0 ref fb pfd_en up dn wide lim pfd

* Load up and dn with pump switch inputs and wire
xupload1 up 0 0 aux aux up_load1 sky130_fd_sc_hd__inv_2
xupload2 up 0 0 aux aux up_load2 sky130_fd_sc_hd__inv_2
xupload3 up 0 0 aux aux up_load3 sky130_fd_sc_hd__inv_2
xupload4 up 0 0 aux aux up_load4 sky130_fd_sc_hd__inv_2
xupwire up 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xdnload1 dn 0 0 aux aux dn_load1 sky130_fd_sc_hd__inv_2
xdnload2 dn 0 0 aux aux dn_load2 sky130_fd_sc_hd__inv_2
xdnload3 dn 0 0 aux aux dn_load3 sky130_fd_sc_hd__inv_2
xdnload4 dn 0 0 aux aux dn_load4 sky130_fd_sc_hd__inv_2
xdnwire dn 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Load wide with a synchroniser input and wire
xwideload wide 0 0 aux aux wide_load sky130_fd_sc_hd__inv_2
xwidewire wide 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

.control
set num_threads=1
save v(ref) v(fb) v(pfd_en) v(lim) v(up) v(dn) v(wide) v(vdd) i(vsup) v(xdut.up_fast) v(xdut.dn_fast)
tran 5p 550n 0 10p
let failures = 0

* read the supply for thresholds
let supply = -1
meas tran supply find v(vdd) at=1n
let half = supply / 2

* check the hold while pfd_en is low
let held = -1
meas tran held max v(up) from=1n to=44n
let held_dn = -1
meas tran held_dn max v(dn) from=1n to=44n
let held_wide = -1
meas tran held_wide max v(wide) from=1n to=44n
if held lt 0 or held_dn lt 0 or held_wide lt 0
  echo "ERROR: hold window not measured"
  let failures = failures + 1
end
let hold_ok = held lt half and held_dn lt half and held_wide lt half
echo "hold_ok = $&hold_ok"

* measure each error in the second cycle of its pair
let group = 0
foreach name 0 p0p2 m0p2 p1 m1 p2 m2 p4 m4
  let cycle_start = 10n + 20n * (3 + 2 * group) - 7n
  let sample = cycle_start + 15n
  let up_width = -1
  meas tran up_width trig v(up) val=$&half rise=1 td=$&cycle_start targ v(up) val=$&half fall=1 td=$&cycle_start
  let dn_width = -1
  meas tran dn_width trig v(dn) val=$&half rise=1 td=$&cycle_start targ v(dn) val=$&half fall=1 td=$&cycle_start
  let wide_level = -1
  meas tran wide_level find v(wide) at=$&sample
  if up_width lt 0 or dn_width lt 0 or wide_level lt 0
    echo "ERROR: error $name not measured"
    let failures = failures + 1
  end
  let up_ps = up_width * 1e12
  let dn_ps = dn_width * 1e12
  let wide_bit = wide_level gt half
  echo "up_ps_$name = $&up_ps"
  echo "dn_ps_$name = $&dn_ps"
  echo "wide_$name = $&wide_bit"
  if group eq 0
    let min_pulse_ps = up_ps
    if dn_ps lt up_ps
      let min_pulse_ps = dn_ps
    end
  end
  let group = group + 1
end
echo "min_pulse_ps = $&min_pulse_ps"

* measure the reset pulse at the flip-flops at zero error
let reset_width = -1
meas tran reset_width trig v(xdut.up_fast) val=$&half rise=1 td=68n targ v(xdut.up_fast) val=$&half fall=1 td=68n
if reset_width lt 0
  echo "ERROR: reset pulse not measured"
  let failures = failures + 1
end
let reset_pulse_ps = reset_width * 1e12
echo "reset_pulse_ps = $&reset_pulse_ps"

* measure the delay from ref and fb to the pump edges at zero error
let delay_up = -1
meas tran delay_up trig v(ref) val=$&half rise=1 td=68n targ v(up) val=$&half rise=1 td=68n
let delay_dn = -1
meas tran delay_dn trig v(fb) val=$&half rise=1 td=68n targ v(dn) val=$&half rise=1 td=68n
if delay_up lt 0 or delay_dn lt 0
  echo "ERROR: delay not measured"
  let failures = failures + 1
end
let delay_up_ns = delay_up * 1e9
let delay_dn_ns = delay_dn * 1e9
let delay_skew_ps = (delay_up - delay_dn) * 1e12
echo "delay_up_ns = $&delay_up_ns"
echo "delay_dn_ns = $&delay_dn_ns"
echo "delay_skew_ps = $&delay_skew_ps"

* check that disabling clears wide and holds the outputs
let off_up = -1
meas tran off_up max v(up) from=402n to=452n
let off_dn = -1
meas tran off_dn max v(dn) from=402n to=452n
let off_wide = -1
meas tran off_wide find v(wide) at=452n
if off_up lt 0 or off_dn lt 0 or off_wide lt 0
  echo "ERROR: disable window not measured"
  let failures = failures + 1
end
let disable_ok = off_up lt half and off_dn lt half and off_wide lt half
echo "disable_ok = $&disable_ok"

* measure the first limited pulse of each sign, 12 ns long at the flip-flops
let limit_dn = -1
meas tran limit_dn trig v(dn) val=$&half rise=1 td=452n targ v(dn) val=$&half fall=1 td=452n
let limit_up = -1
meas tran limit_up trig v(up) val=$&half rise=1 td=505n targ v(up) val=$&half fall=1 td=505n
if limit_up lt 0 or limit_dn lt 0
  echo "ERROR: limited pulses not measured"
  let failures = failures + 1
end
let limit_up_ns = limit_up * 1e9
let limit_dn_ns = limit_dn * 1e9
echo "limit_up_ns = $&limit_up_ns"
echo "limit_dn_ns = $&limit_dn_ns"

* measure the next pulse, which starts before the RC has discharged
let repeat_dn = -1
meas tran repeat_dn trig v(dn) val=$&half rise=1 td=475n targ v(dn) val=$&half fall=1 td=475n
let repeat_up = -1
meas tran repeat_up trig v(up) val=$&half rise=1 td=527n targ v(up) val=$&half fall=1 td=527n
if repeat_up lt 0 or repeat_dn lt 0
  echo "ERROR: repeated limited pulses not measured"
  let failures = failures + 1
end
let repeat_up_ns = repeat_up * 1e9
let repeat_dn_ns = repeat_dn * 1e9
echo "repeat_up_ns = $&repeat_up_ns"
echo "repeat_dn_ns = $&repeat_dn_ns"

* check that no limited pulse is followed by a runt before the next one
let limit_clean = 1
let window = 0
foreach node dn dn up up
  if window eq 0
    let from = 452n
    let to = 478n
  end
  if window eq 1
    let from = 475n
    let to = 505n
  end
  if window eq 2
    let from = 505n
    let to = 530n
  end
  if window eq 3
    let from = 527n
    let to = 550n
  end
  let end_time = -1
  meas tran end_time when v($node)=$&half fall=1 td=$&from
  let after = -1
  if end_time gt 0
    let settled = end_time + 0.2n
    meas tran after max v($node) from=$&settled to=$&to
  end
  if after lt 0
    echo "ERROR: end of limited pulse $&window not measured"
    let failures = failures + 1
  end
  if after ge 0.1 * supply
    let limit_clean = 0
  end
  let window = window + 1
end
echo "limit_clean = $&limit_clean"

* average the cell's supply power over the enabled cycles
let supply_current = 0
meas tran supply_current avg i(vsup) from=45n to=405n
if supply_current ge 0
  echo "ERROR: supply current not measured"
  let failures = failures + 1
end
let power_mw = -supply_current * supply * 1e3
echo "power_mw = $&power_mw"

if failures gt 0
  echo "ERROR: $&failures measurements failed"
  quit 1
end
quit 0
.endc
.end
