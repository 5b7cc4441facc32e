* Behavioural quarter-cycle DLL loop

* Set the clock, band, pump and run length
* The pump current follows the clock because the band's delay slope follows the
* period, which keeps the per-compare gain near 0.07 at every frequency.
.param freq=800meg
.param cell_min={0.17/freq}
.param cell_ratio=2.2
.param ipump={70u*freq/800meg}
.param cloop=1p
.param vlo=0.4
.param vhi=1.4
.param pre_cycles=20
.param compares=100

* Derive the period and run length
.param period={1/freq}
.param cell_max={cell_min*cell_ratio}
.param tpre={pre_cycles*period}
.param tstop={tpre+(2*compares+3)*period}
.csparam period={period}
.csparam tpre={tpre}
.csparam compares={compares}
.csparam pre_cycles={pre_cycles}

* Delay both edges by one cell
* The ramp crosses its midpoint one cell delay after either input edge. It needs
* two cell delays to reach its far end, so the cell delay must stay under T/2.
.subckt dcell in out rate
bsel sel 0 v = 0.5*(1+tanh((v(in)-0.9)/0.05))
cramp ramp 0 1p
bramp 0 ramp i = 1p*1e9*v(rate)*tanh((v(sel)-v(ramp))/0.02)
bout out 0 v = 0.9*(1+tanh((v(ramp)-0.5)/0.02))
.ends dcell

* Compare the line with the reference after pre
* The dn flop samples the inverted pre, so the first line edge after pre sets dn.
* The up flop samples the arm flop, so no reference edge counts before that edge.
* The and gate holds both outputs on for 20 ps before the clear.
.subckt detector line ref pre up dn
aline [line ref pre] [line_d ref_d pre_d] adc
aarm one line_d null pre_d armed null dff
adn pre_n line_d null clear dn_d null dff
aup armed ref_d null clear up_d null dff
aclear [pre_d both] clear or2
aboth [up_d dn_d] both and2
anot pre_d pre_n inv
apu one pullup
aout [up_d dn_d] [up dn] dac
.ends detector

* Define the event models
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=20p t_fall=20p)
.model dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model tff d_tff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model and2 d_and(rise_delay=20p fall_delay=1e-12)
.model or2 d_or(rise_delay=1e-12 fall_delay=1e-12)
.model inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model pullup d_pullup(load=0)

* Make clk, the clk/2 toggle and the reference edge
* The bridge reads a crossing at the next time point, so clk has 2 ps edges to
* keep half and ref within a picosecond of one period apart. The reference goes
* through the same bridges as the line, so both detector inputs see equal edges.
vclk clk 0 pulse(0 1.8 {period/2} 2p 2p {period/2-2p} {period})
aclk [clk] [clk_d] adc
apu one pullup
ahalf one clk_d null null half_d null tff
aref half_d clk_d null null ref_d null dff
aline [half_d ref_d] [half ref] dac

* Release the precharge
vpre pre 0 pwl(0 1.8 {tpre} 1.8 {tpre+20p} 0)

* Map vctl to the ramp rate in V per ns
brate rate 0 v = 0.5e-9/max({cell_min}, min({cell_max},
+ {cell_max}-({cell_max}-{cell_min})*(v(vctl)-{vlo})/({vhi}-{vlo})))

* Build the master line and sampler tap
x1 half d1 rate dcell
x2 d1 d2 rate dcell
x3 d2 d3 rate dcell
x4 d3 d4 rate dcell
x5 d4 d5 rate dcell

* Compare d4 with the reference
xdet d4 ref pre up dn detector

* Pump into the loop capacitor and precharge to the minimum-delay end
* Cut the pump current near either rail to model its compliance.
cloop vctl 0 {cloop}
bpump 0 vctl i = {ipump}*(v(up)/1.8*0.5*(1-tanh((v(vctl)-1.75)/0.02))
+ - v(dn)/1.8*0.5*(1+tanh((v(vctl)-0.05)/0.02)))
bpre 0 vctl i = 10m*v(pre)/1.8*({vhi}-v(vctl))
.ic v(vctl)={vhi}

.tran {period/8} {tstop} uic

.control
set num_threads=1
run
rusage accept

* Collect the line delay of every compare after pre
let count = 0
let failures = 0
let delays = vector(compares+2)
let edge = 1
let edges = pre_cycles/2 + compares + 2
while edge <= edges
  let line_delay = -1
  let line_time = -1
  meas tran line_delay trig v(half) val=0.9 rise=$&edge targ v(d4) val=0.9 rise=$&edge
  meas tran line_time when v(d4)=0.9 rise=$&edge
  if line_delay <= 0
    let failures = failures + 1
  end
  if line_time <= 0
    let failures = failures + 1
  end
  if line_time > tpre
    let delays[count] = line_delay
    let count = count + 1
  end
  if count >= compares
    break
  end
  let edge = edge + 1
end

* Check the reference against the line input
let last_edge = edge
let ref_offset = -1
meas tran ref_offset trig v(half) val=0.9 rise=$&last_edge targ v(ref) val=0.9 rise=$&last_edge
if ref_offset <= 0
  let failures = failures + 1
end
let ref_offset_ps = (ref_offset - period)*1e12

* Estimate the per-compare gain
let gain = 0
let index = 1
while index < 5
  let gain = gain + (1 - (delays[index+1] - period)/(delays[index] - period))/4
  let index = index + 1
end

* Count compares to within 5 degrees of quarter error
let quarter_deg = (delays - period)/period*90
let settle = 0
let index = 0
while index < count
  if abs(quarter_deg[index]) > 5
    let settle = index + 2
  end
  let index = index + 1
end
let settled = 1
if settle > count
  let settled = 0
  let settle = -1
end
if settle = 0
  let settle = 1
end

* Average the last ten compares
let tail = 0
let index = count - 10
while index < count
  let tail = tail + delays[index]
  let index = index + 1
end
let final_delay = tail/10
let static_ps = (final_delay - period)*1e12
let static_deg = (final_delay - period)/period*90
let final_periods = final_delay/period
let start_periods = delays[0]/period
let false_lock = 0
if abs(final_periods - 3) < 0.25
  let false_lock = 1
end
let vctl_final = v(vctl)[length(v(vctl))-1]
let freq_mhz = 1e-6/period

* Print the figures
echo "dll_behavioural figures"
echo "freq_mhz = $&freq_mhz"
echo "compares = $&count"
echo "start_delay_periods = $&start_periods"
echo "loop_gain = $&gain"
echo "settle_compares = $&settle"
echo "settled = $&settled"
echo "final_delay_periods = $&final_periods"
echo "static_error_ps = $&static_ps"
echo "static_error_deg = $&static_deg"
echo "ref_offset_ps = $&ref_offset_ps"
echo "vctl_final = $&vctl_final"
echo "false_lock = $&false_lock"
echo "measure_failures = $&failures"
quit
.endc

.end
