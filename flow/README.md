# pll_ctrl place and route

The control logic `pll_ctrl` is placed and routed on sky130hd by the stock
OpenROAD flow scripts in `$FLOW_HOME`. The flow reads every file in `rtl/`
through Yosys' built-in slang front end, as `make synth` does, and times the
slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty of the PDK in one session.
It runs on two cores, or on `FLOW_CORES` if you set it.

| file | contents |
|---|---|
| `run.sh` | runs the flow into a work folder |
| `config.mk` | design configuration of the stock flow |
| `constraint.sdc` | clocks, port budgets, derates |
| `post_cts.tcl` | timing repair after the clock tree |
| `final_report.tcl` | worst slack of each corner, after extraction |
| `lock_power.tcl` | power in lock at tt from a gate-level run's activity |

## Running the flow

    flow/run.sh /path/to/work

The work folder holds the flow's `logs`, `objects`, `reports` and `results`
folders and `flow.log`, and the script clears those folders first. You can
give the folder in `FLOW_WORK` instead. `make flow` runs the flow through its
bench into `build/flow` and prints the figures below. Under signoff the bench
`flow` writes into its own run folder. A run took 15 minutes on two cores under
signoff and 10.5 minutes on six cores alone, most of it in detailed routing.

## Constraints

| clock | port | period (ns) | domain |
|---|---|---|---|
| `clk_ref` | `clk_ref` | 20 | sequencer, lock detector, trim, both edges |
| `fb` | `fb` | 3.3 | slip windows, reference-loss monitor |
| `fbq` | `fbq` | 3.3, 50 % duty | calibration counts on both edges |
| `clk_host` | `clk_host` | 10 | registers |

The `fbq` clock is created only when the RTL has the port. It reaches the
calibration counters through their clock gate, so the counters are timed on
`fbq`, and OpenSTA checks the gate's enables against it as clock gating
checks. The four clocks are asynchronous groups, because every crossing
between them ends in a two-flop synchroniser or a handshake (see the document
pll_ctrl, section Timing).
Setup uncertainty is 0.2 ns and hold uncertainty 0.05 ns on every clock. Cells
and nets are derated by 5 % early and late.

| ports | clock | delay, max / min |
|---|---|---|
| `host_sel`, `host_write`, `host_addr`, `host_wdata` (in) | `clk_host` | 20 % of the period / 0 |
| `host_rdata`, `lost`, `ref_lost` (out) | `clk_host` | 20 % of the period / 0 |
| analog controls, `lock`, `cal_error` (out) | `clk_ref` | 20 % of the period / 0 |
| `dll_en`, `dll_pre`, `dband`, `dll_lock`, `dll_error` (out) | `clk_ref` | 20 % of the period / 0 |
| `pfd_en`, `oe`, `lock`, `dll_lock`, `hold` (out) | `fb` | 20 % of the period / 0 |
| `rst_n`, `wide`, `early`, `dwide`, `vwin`, `dtick` (in) | none | 5 ns from the pin, no hold check |

Port delays count from the mean clock arrival at the registers, through
`at_mean_arrival` of signoff's `sdc.tcl`. Before the clock tree is built they
count from the clock port. Inputs are driven by `sky130_fd_sc_hd__buf_4`, and
every output carries 10 fF.

## Flow settings

The core is sized for 35 % utilisation, and cells are placed at a density of
0.45. Synthesis keeps every module larger
than 50 NAND2 equivalents as its own block, so that ABC maps the short `fb`
and `fbq` paths for delay on their own and not around the divider's long path.
It also leaves the adders to ABC in place of the PDK's ripple adders.

The clock trees are built without latency balancing (`-no_insertion_delay`).
The stock flow would otherwise treat the `fbq` clock gates as macros and delay
the gate's three flip-flops to match the gated trees behind the gates. That
delay comes out of the half period in which each enable must reach its gate
(the `gated clock` path group). No data path runs between the gate's
flip-flops and the counters, so the skew between them does no harm.

The flow skips its own repair after the clock tree. `post_cts.tcl` sources
the SDC again with `::clock_tree_built` set, so the port budgets follow the
built tree, and then repairs setup and hold and legalises the placement. The
SDC path is passed in `CONSTRAINT_SDC`, because the flow unsets `SDC_FILE` by
that step. Setup is repaired to a margin of 0.05 ns and hold to 0.1 ns at
both corners.

The stock reports give one worst slack over both corners together.
`final_report.tcl` runs at the end of the final report, on the extracted
parasitics, and writes each corner's slack by path group to
`reports/sky130hd/pll_ctrl/base/6_corners.rpt`.

## Figures

`benches/flow.py` runs the flow and prints these figures, each read from the
flow's own logs and reports. It exits non-zero if any file or figure is
missing or cannot be parsed. `python3 benches/flow.py --read` only reads the
folder of an earlier run (`SIGNOFF_DIR`, or `build/flow`).

| figure | source |
|---|---|
| `route_violations` | last count of the detailed router in `5_2_route.log` |
| `derate_pct` | smaller of the early and late derates in `6_final.sdc` |
| `setup_slack_slow_ns`, `hold_slack_slow_ns` | worst path group in `6_corners.rpt` |
| `setup_slack_fast_ns`, `hold_slack_fast_ns` | worst path group in `6_corners.rpt` |
| `cells` | cell usage in `6_report.log`, less taps, fill, end caps and antenna diodes |
| `area_um2` | design area in `6_report.log` |
| `power_mw` | total power in `6_finish.rpt`, the higher of the two corners |
| `logic_power_mw` | total power in lock at tt, in `activity/power.rpt` |
| `logic_power_sequential_mw`, `logic_power_combinational_mw`, `logic_power_clock_mw` | the same by group |

`power_mw` is OpenSTA's estimate with its default switching activity, at the
slow and the fast Liberty. Every clock toggles at its constrained rate at once
(`fb` and `fbq` at 3.3 ns), every other input 0.1 times in each period of the
fastest clock, and the activity of the logic's nets is propagated from those.
It is a vectorless bound and says nothing about lock, where `fb` runs at
50 MHz and the calibration counters stand still.

## Power in lock

After the flow, the bench simulates the final netlist (`6_final.v`) in Icarus
with the PDK's Verilog models of sky130_fd_sc_hd, functional with a unit delay
of 50 ps on the flip-flops only. The testbench `benches/logic/activity_tb.sv`
closes the loop through the model core (`model/pll_core.sv`, as the logic bench does) at the nominal figures,
enables the DLL and then the PLL at N = 16, where `fbq` runs fastest, and waits for lock. The
DLL runs on the logic bench's stand-in for `dll_core` (`benches/logic/dll_core_model.sv`), and
the testbench waits up to 5 us more for `dll_lock`. It
then lets the loop settle for 0.5 us and dumps a VCD of the next 2 us, and it
counts each clock's edges over that interval. The run fails if `lock` or `oe`
falls inside it.

`lock_power.tcl` reads the tt Liberty (tt_025C_1v80), the final netlist and its
parasitics (`6_final.spef`) into OpenSTA, creates each clock at the period
counted in the interval, reads the VCD and reports power by group. The bench
prints the interval, the clock rates and the number of annotated pins in its
log, and it fails if more than 1 % of the pins are left without activity from
the VCD. Glitches are not seen in a functional run, so the combinational figure
can be a little low. `python3 benches/flow.py --lock` repeats this step alone
on the folder of an earlier run.
