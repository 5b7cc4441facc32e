Divider count, delay, speed and power
.include header.spice
.include cells.spice

.option method=trap
.options num_threads=1
.param tper=1.25n b3=1 b2=1 b1=1 b0=1

* Split the supplies to meter the divider alone
Vdut vdd_dut 0 {vdd}
Vaux vdd_aux 0 {vdd}

* Drive the clock through a kit inverter from 80 ps source edges
Vclk clk_src 0 PULSE(0 {vdd} 0.2n 80p 80p {tper/2-80p} {tper})
Xclk clk_src 0 0 vdd_aux vdd_aux clk sky130_fd_sc_hd__inv_2

* Drive the load value through kit inverters
Vb3 nb3 0 {vdd*(1-b3)}
Vb2 nb2 0 {vdd*(1-b2)}
Vb1 nb1 0 {vdd*(1-b1)}
Vb0 nb0 0 {vdd*(1-b0)}
Xb3 nb3 0 0 vdd_aux vdd_aux nload3 sky130_fd_sc_hd__inv_1
Xb2 nb2 0 0 vdd_aux vdd_aux nload2 sky130_fd_sc_hd__inv_1
Xb1 nb1 0 0 vdd_aux vdd_aux nload1 sky130_fd_sc_hd__inv_1
Xb0 nb0 0 0 vdd_aux vdd_aux nload0 sky130_fd_sc_hd__inv_1

Xdut vdd_dut 0 clk nload3 nload2 nload1 nload0 fb fbq divider

* Load fb with the PFD clock pin, the logic and 20 fF of wire
Xpfd fb 0 0 vdd_aux vdd_aux pfd_in sky130_fd_sc_hd__inv_1
Xlogic fb 0 0 vdd_aux vdd_aux logic_in sky130_fd_sc_hd__inv_1
Xwire fb 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1

* Load fbq with two counter clocks and its wire
Xcount1 fbq 0 0 vdd_aux vdd_aux count1_in sky130_fd_sc_hd__inv_1
Xcount2 fbq 0 0 vdd_aux vdd_aux count2_in sky130_fd_sc_hd__inv_1
Xfbqwire fbq 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1

.control
set num_threads=1
save v(clk) v(fb) v(fbq) i(vdut)
let failures = 0

* Test at 1.8 GHz, the ff_cold limit of 1.25 times the fastest ring, at every
* corner because the deck cannot tell which corner it runs at.
let ftest = 1.8e9
let delay800 = 0
let per = 1.25e-9
let tstep = 25e-12
let tstop = 100e-9
let flow = 0
let fhigh = 4e9
let freq = 1e9
let ok = 0

* Measure each division ratio at 800 MHz. Every run starts from zero node
* voltages (uic), which skips a slow operating point whose dynamic nodes are
* arbitrary anyway. From zero the first fb edge comes after about 17 clocks.
alterparam tper = $&per
foreach n 4 8 12 16
  let m = $n - 1
  let b3 = floor(m/8)
  let b2 = floor((m - 8*b3)/4)
  let b1 = floor((m - 8*b3 - 4*b2)/2)
  let b0 = m - 8*b3 - 4*b2 - 2*b1
  alterparam b3 = $&b3
  alterparam b2 = $&b2
  alterparam b1 = $&b1
  alterparam b0 = $&b0
  reset
  let tstop = (3*$n + 28)*per
  let tstep = per/50
  tran $&tstep $&tstop uic
  let vh = v(vdd_dut)[0]/2
  let t2 = -1
  let t3 = -1
  let t4 = -1
  let tck = -1
  meas tran t2 when v(fb)=$&vh rise=2
  meas tran t3 when v(fb)=$&vh rise=3
  meas tran t4 when v(fb)=$&vh rise=4
  if t4 < 0
    echo error: fewer than four fb edges at N = $n
    let failures = failures + 1
    let t3 = 2*per
    let t4 = 3*per
  end
  let cycles_a = (t3 - t2)/per
  let cycles_b = (t4 - t3)/per
  let window = t3 - per
  meas tran tck when v(clk)=$&vh rise=1 td=$&window
  if tck < 0
    echo error: no clk edge before fb at N = $n
    let failures = failures + 1
  end
  let delay = (t3 - tck)*1e12
  if abs(cycles_b - cycles_a) > 0.1
    echo error: fb intervals differ at N = $n: $&cycles_a and $&cycles_b cycles
    let failures = failures + 1
  end
  if abs(cycles_a - $n) > 0.1
    echo error: fb interval is not N clock cycles at N = $n
    let failures = failures + 1
  end
  echo cycles_n$n = $&cycles_a
  echo delay_ps_n$n = $&delay

  * Duty of fbq at N = 4, where the logic counts both of its edges
  if $n = 4
    let q_rise = -1
    let q_fall = -1
    meas tran q_rise when v(fbq)=$&vh rise=1 td=$&t2
    meas tran q_fall when v(fbq)=$&vh fall=1 td=$&q_rise
    if q_rise < 0 or q_fall < 0
      echo error: no fbq edges at N = 4
      let failures = failures + 1
    else
      let fbq_duty_pct = 100*(q_fall - q_rise)/(4*per)
      echo fbq_duty_pct = $&fbq_duty_pct
      if abs(fbq_duty_pct - 50) > 5
        echo error: fbq duty is not near 50 %
        let failures = failures + 1
      end
    end
  end

  * Average supply power over two fb periods at N = 16
  if $n = 16
    let delay800 = t3 - tck
    let iavg = 1
    meas tran iavg avg i(vdut) from=$&t2 to=$&t4
    if iavg > 0
      echo error: power measurement failed
      let failures = failures + 1
    else
      let power = -iavg*2*vh*1e3
      echo power_mw = $&power
    end
  end
  destroy all
end

* Bisect the highest working clock at N = 16 between 1 and 4 GHz
alterparam b3 = 1
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 1
let flow = 0
let fhigh = 4e9
let freq = 1e9
repeat 7
  let per = 1/freq
  let tstep = per/50
  let tstop = per*76
  alterparam tper = $&per
  reset
  tran $&tstep $&tstop uic
  let vh = v(vdd_dut)[0]/2
  let t2 = -1
  let t3 = -1
  let t4 = -1
  meas tran t2 when v(fb)=$&vh rise=2
  meas tran t3 when v(fb)=$&vh rise=3
  meas tran t4 when v(fb)=$&vh rise=4
  let ok = 0
  if t4 > 0
    if abs((t3 - t2)/per - 16) < 0.1
      if abs((t4 - t3)/per - 16) < 0.1
        let ok = 1
      end
    end
  end
  destroy all
  if ok = 1
    let flow = freq
  else
    let fhigh = freq
  end
  if flow = 0
    break
  end
  let freq = (flow + fhigh)/2
end
let fmax_ghz = flow/1e9
echo f_max_ghz = $&fmax_ghz
if flow = 0
  echo error: N = 16 fails at 1 GHz
  let failures = failures + 1
end

* Measure N = 16 at the test frequency
let per = 1/ftest
let tstep = per/50
let tstop = per*76
alterparam tper = $&per
reset
tran $&tstep $&tstop uic
let vh = v(vdd_dut)[0]/2
let t2 = -1
let t3 = -1
let t4 = -1
let tck = -1
meas tran t2 when v(fb)=$&vh rise=2
meas tran t3 when v(fb)=$&vh rise=3
meas tran t4 when v(fb)=$&vh rise=4
if t4 < 0
  echo error: fewer than four fb edges at the test frequency
  let failures = failures + 1
else
  let cycles_a = (t3 - t2)/per
  let window = t3 - delay800 - per/2
  meas tran tck when v(clk)=$&vh rise=1 td=$&window
  if tck < 0
    echo error: no clk edge before fb at the test frequency
    let failures = failures + 1
  end
  let delay = (t3 - tck)*1e12
  let ftest_ghz = ftest/1e9
  echo f_test_ghz = $&ftest_ghz
  echo cycles_ftest = $&cycles_a
  echo delay_ftest_ps = $&delay
  if abs(cycles_a - 16) > 0.1
    echo error: fb interval is not 16 clock cycles at the test frequency
    let failures = failures + 1
  end
end

if failures > 0
  echo error: $&failures check(s) failed
  quit 1
end
quit 0
.endc
.end
