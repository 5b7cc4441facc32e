* phases and srlf testbench

.include header.spice
.include cells.spice
.option method=trap

* supplies, the phases block on its own source for power
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
vvdrv vdrv 0 {vdd}
vvss vss 0 0

* reference, 50 MHz, 100 ps edges behind a kit gate, stopped high from 718 ns
vrefsrc refsrc 0 pulse({vdd} 0 9.95n 100p 100p 9.9n 20n)
vrefon refon 0 pwl(0 {vdd} 718n {vdd} 718.1n 0)
xrefdrv refsrc refon vss vss vdrv vdrv ref sky130_fd_sc_hd__nand2_2

* control levels change just after a ref edge, as from ref-clocked logic
vpresrc presrc 0 pwl(0 0 292n 0 292.1n {vdd})
vrunsrc runsrc 0 pwl(0 {vdd} 332n {vdd} 332.1n 0 572n 0 572.1n {vdd} 612n {vdd} 612.1n 0)
vselsrc selsrc 0 pwl(0 {vdd} 572n {vdd} 572.1n 0)
xpredrv presrc vss vss vdrv vdrv pre sky130_fd_sc_hd__inv_1
xrundrv runsrc vss vss vdrv vdrv ph_run sky130_fd_sc_hd__inv_1
xseldrv selsrc vss vss vdrv vdrv ph_sel sky130_fd_sc_hd__inv_1

* hold from 740 ns, as the monitor trips some fb edges after the last reference edge
vholdsrc holdsrc 0 pwl(0 {vdd} 740n {vdd} 740.1n 0)
xholddrv holdsrc vss vss vdrv vdrv hold sky130_fd_sc_hd__inv_1

* vhalf through about 1 kohm with 5.5 pF of decoupling, standing for the bias output
vhalfsrc halfsrc 0 {vdd/2}
xrhalf halfsrc vhalf vss sky130_fd_pr__res_high_po_1p41 L=3.3 mult=1 m=1
xchalf vhalf vdd sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=3 m=3

* blocks under test
xphases vddp vss ref ph_run ph_sel sa sb ra rb hold phases
xsrlf vdd vss vci vcp vhalf pre sa sb ra rb srlf

* wire loads on the phase nets and vcp
xwsa sa vss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
xwsb sb vss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
xwra ra vss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
xwrb rb vss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
xwref ref vss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
xwhold hold vss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
xwvcp vcp vss sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=1 m=1

* ring starving gates on vcp and vci
xgp1 vdd vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 mult=5 m=5
xgi1 vdd vci vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.032 nrs=0.032 sa=0 sb=0 sd=0 mult=5 m=5

* proportional pump, 40 uA for 4 ns at ref + 3 ns in a +, 0, - pattern
ipump 0 vcp pwl(
+ 0 0 353n 0 353.1n 40u 357.0n 40u
+ 357.1n 0 393n 0 393.1n -40u 397.0n -40u
+ 397.1n 0 413n 0 413.1n 40u 417.0n 40u
+ 417.1n 0 453n 0 453.1n -40u 457.0n -40u
+ 457.1n 0 473n 0 473.1n 40u 477.0n 40u
+ 477.1n 0 513n 0 513.1n -40u 517.0n -40u
+ 517.1n 0 533n 0 533.1n 40u 537.0n 40u
+ 537.1n 0 573n 0 573.1n -40u 577.0n -40u
+ 577.1n 0 713n 0 713.1n 40u 717.0n 40u 717.1n 0)

* start C1 away from vhalf to see the precharge
.ic v(vci)=0

.control
set num_threads=1
tran 20p 780n
let failed = 0

* supply and thresholds
meas tran vsupply find v(vdd) at=1n
let vmid = vsupply / 2
let vdone = 0.9 * vsupply
let vlow = 0.1 * vsupply

* precharge of C1 through the 1 kohm source
let precharge_error_mv = -1e6
let vci_off = v(vci) - v(vhalf)
let c2a_off = v(xsrlf.c2a) - v(vhalf)
let c2b_off = v(xsrlf.c2b) - v(vhalf)
let vcp_off = v(vcp) - v(vhalf)
meas tran precharge_error_mv find vci_off at=291n
let precharge_error_mv = 1000 * precharge_error_mv

* swaps: ref edge time and direction (1 hands over from C2A to C2B)
compose swaps values 350n 370n 390n 410n 430n 450n 470n 490n 510n 530n 550n 570n 590n 630n 650n 670n 690n
compose to_b values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
let count = length(swaps)
let gap_ss = vector(count)
let gap_sa_ra = vector(count)
let gap_sb_rb = vector(count)
let swap_time = vector(count)
let reset_end = vector(count)
let reset_10ns = vector(count)

let k = 0
while k lt count
  let t0 = swaps[k]
  let t1 = t0 + 3n
  let tr = t0 - 10n
  if to_b[k] gt 0
    set s_out = sa
    set r_out = rb
    set s_in = sb
    set r_in = ra
    set cap_in = c2b_off
    set s_in_b = xsrlf.sb_b
    set r_in_b = xsrlf.ra_b
  else
    set s_out = sb
    set r_out = ra
    set s_in = sa
    set r_in = rb
    set cap_in = c2a_off
    set s_in_b = xsrlf.sa_b
    set r_in_b = xsrlf.rb_b
  end

  * measure each edge, flag any that is missing
  let tref = -1
  let tso = -1
  let tro = -1
  let tsi = -1
  let tri = -1
  let tsid = -1
  let trid = -1
  let tsbd = -1
  let trbd = -1
  meas tran tref when v(ref)=$&vmid rise=1 from=$&t0 to=$&t1
  meas tran tso when v($s_out)=$&vmid fall=1 from=$&t0 to=$&t1
  meas tran tro when v($r_out)=$&vmid fall=1 from=$&t0 to=$&t1
  meas tran tsi when v($s_in)=$&vmid rise=1 from=$&t0 to=$&t1
  meas tran tri when v($r_in)=$&vmid rise=1 from=$&t0 to=$&t1
  meas tran tsid when v($s_in)=$&vdone rise=1 from=$&t0 to=$&t1
  meas tran trid when v($r_in)=$&vdone rise=1 from=$&t0 to=$&t1
  meas tran tsbd when v($s_in_b)=$&vlow fall=1 from=$&t0 to=$&t1
  meas tran trbd when v($r_in_b)=$&vlow fall=1 from=$&t0 to=$&t1
  if (tref lt 0) | (tso lt 0) | (tro lt 0) | (tsi lt 0) | (tri lt 0) | (tsid lt 0) | (trid lt 0) | (tsbd lt 0) | (trbd lt 0)
    echo "ERROR: missing edge at swap $&k"
    let failed = failed + 1
  end
  let gap_ss[k] = tsi - tso
  if to_b[k] gt 0
    let gap_sa_ra[k] = tri - tso
    let gap_sb_rb[k] = tsi - tro
  else
    let gap_sb_rb[k] = tri - tso
    let gap_sa_ra[k] = tsi - tro
  end
  let done = vector(4)
  let done[0] = tsid
  let done[1] = trid
  let done[2] = tsbd
  let done[3] = trbd
  let swap_time[k] = vecmax(done) - tref

  * incoming C2 against vhalf at the end of its reset and 10 ns into it
  let verr = 1e9
  let verr10 = 1e9
  meas tran verr find $cap_in at=$&t0
  meas tran verr10 find $cap_in at=$&tr
  if (abs(verr) gt 1e8) | (abs(verr10) gt 1e8)
    echo "ERROR: reset error not measured at swap $&k"
    let failed = failed + 1
  end
  let reset_end[k] = abs(verr)
  let reset_10ns[k] = abs(verr10)
  let k = k + 1
end

* sentinels for the single measurements below
let vdrop_b = 1e9
let vdrop_a = 1e9
let kick_max = 1e9
let kick_min = 1e9
let iphases = 1e9
let fsa1 = 1e9
let fra1 = 1e9
let fsb1 = 1e9
let frb1 = 1e9
let fsa2 = 1e9
let fra2 = 1e9
let fsb2 = 1e9
let frb2 = 1e9
let g1 = 1e9
let g2 = 1e9
let g3 = 1e9
let g4 = 1e9
let g5 = 1e9
let g6 = 1e9
let g7 = 1e9
let g8 = 1e9

* vcp against vhalf after swaps that follow a cycle without pump charge
compose inj_times values 392.5n 452.5n 512.5n 572.5n
let inj = vector(4)
let k = 0
while k lt 4
  let t = inj_times[k]
  let vinj = 1e9
  meas tran vinj find vcp_off at=$&t
  if abs(vinj) gt 1e8
    echo "ERROR: vcp not measured after swap $&k"
    let failed = failed + 1
  end
  let inj[k] = vinj
  let k = k + 1
end
let inject_b_mv = 1000 * inj[0]
if abs(inj[2]) gt abs(inj[0])
  let inject_b_mv = 1000 * inj[2]
end
let inject_a_mv = 1000 * inj[1]
if abs(inj[3]) gt abs(inj[1])
  let inject_a_mv = 1000 * inj[3]
end

* frozen levels: C2A held before the run, C2B held after ph_sel = 1
meas tran fsa1 find v(sa) at=330n
meas tran fra1 find v(ra) at=330n
meas tran fsb1 find v(sb) at=330n
meas tran frb1 find v(rb) at=330n
meas tran fsa2 find v(sa) at=625n
meas tran fra2 find v(ra) at=625n
meas tran fsb2 find v(sb) at=625n
meas tran frb2 find v(rb) at=625n
let lo = 0.1 * vsupply

* worst excursion of any phase while frozen, ph_sel = 0 then ph_sel = 1
meas tran g1 max v(sb) from=20n to=330n
meas tran g2 max v(ra) from=20n to=330n
meas tran g3 min v(sa) from=20n to=330n
meas tran g4 min v(rb) from=20n to=330n
meas tran g5 max v(sa) from=595n to=628n
meas tran g6 max v(rb) from=595n to=628n
meas tran g7 min v(sb) from=595n to=628n
meas tran g8 min v(ra) from=595n to=628n
let glitch = vector(8)
let glitch[0] = g1
let glitch[1] = g2
let glitch[2] = vsupply - g3
let glitch[3] = vsupply - g4
let glitch[4] = g5
let glitch[5] = g6
let glitch[6] = vsupply - g7
let glitch[7] = vsupply - g8
let freeze_glitch_mv = 1000 * vecmax(glitch)
let freeze_ok = (fsa1 gt vdone) & (fra1 lt lo) & (fsb1 lt lo) & (frb1 gt vdone) & (fsa2 lt lo) & (fra2 gt vdone) & (fsb2 gt vdone) & (frb2 lt lo)

* drop across the select switch late in a 40 uA pulse, on C2B then C2A
let drop_b = v(vcp) - v(xsrlf.c2b)
let drop_a = v(vcp) - v(xsrlf.c2a)
meas tran vdrop_b find drop_b at=356.5n
meas tran vdrop_a find drop_a at=416.5n
let select_drop_mv = 1000 * vdrop_b
if abs(vdrop_a) gt abs(vdrop_b)
  let select_drop_mv = 1000 * vdrop_a
end

* largest kick of vhalf from the resets
let kick = v(vhalf) - v(halfsrc)
meas tran kick_max max kick from=350n to=580n
meas tran kick_min min kick from=350n to=580n
let vhalf_kick_mv = 1000 * kick_max
if abs(kick_min) gt kick_max
  let vhalf_kick_mv = 1000 * kick_min
end

* vcp against vhalf before and after hold, with the reference stopped
let hold_before = 1e9
let hold_after = 1e9
let hold_at = -1
let hold_settled = -1
let vcp_abs = abs(vcp_off)
meas tran hold_before find vcp_off at=739n
meas tran hold_after find vcp_off at=775n
meas tran hold_at when v(hold)=$&vmid rise=1 from=735n
meas tran hold_settled when vcp_abs=5m fall=1 from=740n
if (abs(hold_before) gt 1e8) | (abs(hold_after) gt 1e8) | (hold_at lt 0) | (hold_settled lt 0)
  echo "ERROR: hold not measured"
  let failed = failed + 1
end
let hold_before_mv = 1000 * hold_before
let hold_after_mv = 1000 * hold_after
let hold_settle_ns = 1e9 * (hold_settled - hold_at)
echo "hold_before_mv = $&hold_before_mv"
echo "hold_after_mv = $&hold_after_mv"
echo "hold_settle_ns = $&hold_settle_ns"

* phases supply over five toggle periods
meas tran iphases avg i(vvddp) from=360n to=560n
let power_mw = -1000 * iphases * vsupply

* stop on any measurement that did not happen
let single = vector(21)
let single[0] = abs(vdrop_b)
let single[1] = abs(vdrop_a)
let single[2] = abs(kick_max)
let single[3] = abs(kick_min)
let single[4] = abs(iphases)
let single[5] = abs(fsa1)
let single[6] = abs(fra1)
let single[7] = abs(fsb1)
let single[8] = abs(frb1)
let single[9] = abs(fsa2)
let single[10] = abs(fra2)
let single[11] = abs(fsb2)
let single[12] = abs(frb2)
let single[13] = abs(g1)
let single[14] = abs(g2)
let single[15] = abs(g3)
let single[16] = abs(g4)
let single[17] = abs(g5)
let single[18] = abs(g6)
let single[19] = abs(g7)
let single[20] = abs(g8)
if vecmax(single) gt 1e8
  echo "ERROR: a single measurement failed"
  let failed = failed + 1
end

let gap_sa_sb_ps = 1e12 * vecmin(gap_ss)
let gap_sa_ra_ps = 1e12 * vecmin(gap_sa_ra)
let gap_sb_rb_ps = 1e12 * vecmin(gap_sb_rb)
let swap_done_ps = 1e12 * vecmax(swap_time)
let reset_error_mv = 1000 * vecmax(reset_end)
let reset_error_10ns_mv = 1000 * vecmax(reset_10ns)
let inject_mv = inject_b_mv
if abs(inject_a_mv) gt abs(inject_b_mv)
  let inject_mv = inject_a_mv
end

echo "gap_sa_sb_ps = $&gap_sa_sb_ps"
echo "gap_sa_ra_ps = $&gap_sa_ra_ps"
echo "gap_sb_rb_ps = $&gap_sb_rb_ps"
echo "swap_done_ps = $&swap_done_ps"
echo "reset_error_mv = $&reset_error_mv"
echo "reset_error_10ns_mv = $&reset_error_10ns_mv"
echo "inject_a_mv = $&inject_a_mv"
echo "inject_b_mv = $&inject_b_mv"
echo "inject_mv = $&inject_mv"
echo "select_drop_mv = $&select_drop_mv"
echo "vhalf_kick_mv = $&vhalf_kick_mv"
echo "precharge_error_mv = $&precharge_error_mv"
echo "freeze_ok = $&freeze_ok"
echo "freeze_glitch_mv = $&freeze_glitch_mv"
echo "power_mw = $&power_mw"

if (failed gt 0) | (freeze_ok lt 1) | (freeze_glitch_mv gt 100 * vsupply) | (precharge_error_mv lt -1e5)
  echo "ERROR: phases bench failed"
  quit 1
end
quit 0
.endc
.end
