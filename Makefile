# anode-strobe build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_FLAGS := -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists test clean

all: netlists synth layout

netlists: $(NETLISTS)

# Netlist one leaf cell
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem $(XSCHEM_FLAGS) -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@" >&2; rm -f $@; exit 1; }

.PHONY: layout

# Draw the ring from its Magic script, and extract it for the benches
layout: build/layout/ring.gds build/layout/ring.spice

build/layout/ring.gds: layout/ring.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ring.tcl < /dev/null
	@test -s $@ || { echo "no $@" >&2; exit 1; }

build/layout/ring.spice: build/layout/ring.gds layout/extract.tcl
	@rm -rf $@ build/layout/ext
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl < /dev/null
	@grep -q '^\.subckt ring ' $@ || { echo "no .subckt ring in $@" >&2; rm -f $@; exit 1; }
	@# Number the coupling capacitors in sorted order, because Magic writes them in the order
	@# of a hash on memory addresses, and a new order moves the solver's rounding between runs
	@{ sed '/^C[0-9]/,$$d' $@; grep '^C[0-9]' $@ | cut -d' ' -f2- | LC_ALL=C sort | \
	  awk '{ print "C" NR - 1, $$0 }'; sed -n '/^\.ends/,$$p' $@; } > $@.sorted
	@test $$(wc -l < $@) -eq $$(wc -l < $@.sorted) || { echo "capacitor sort lost lines of $@" >&2; exit 1; }
	@mv $@.sorted $@

test: netlists synth layout
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

.PHONY: signoff timing-run lock dr5 plots

signoff: netlists layout
	signoff run signoff/pll.toml
	signoff run signoff/ring.toml

# Time 200 ns of the whole transistor deck
timing-run: netlists
	benches/run_local.sh tt $(PYTHON) benches/loop.py timing

# Transistor lock run outside signoff
lock: netlists
	benches/run_local.sh $(CORNER) $(PYTHON) benches/loop.py lock

CORNER ?= tt

# Proportional charge against fb lead
dr5: netlists
	for corner in tt ss_hot ff_cold; do benches/run_local.sh $$corner $(PYTHON) benches/dr5.py || exit 1; done

plots: netlists layout
	$(PYTHON) benches/plots.py tuning lock phase_noise
	$${PYTHON_EXE:-python3} layout/plot.py

.PHONY: dr6 crossings offset

# Standing error of the detector, pumps and filter at the lock point
offset: netlists
	for corner in tt ss_hot ff_cold; do benches/run_local.sh $$corner $(PYTHON) benches/offset.py || exit 1; done

# Amplifier with oe low for 8 us, then high
dr6: netlists
	for corner in ss_hot ff_cold; do benches/run_local.sh $$corner $(PYTHON) benches/duty.py oe || exit 1; done

# Shortest block benches at the crossings, outside CI
crossings: netlists
	benches/crossings.sh

.PHONY: model vco-gains

# Ring gains and supply sensitivity in the bands nearest both targets, outside CI
vco-gains: netlists layout
	for corner in tt ss_hot ff_cold ss_cold; do benches/run_local.sh $$corner $(PYTHON) benches/vco.py gains || exit 1; done

# Loop model at each corner, outside signoff
model: netlists
	for corner in tt ss_hot ff_cold; do benches/run_local.sh $$corner $(PYTHON) benches/model.py || exit 1; done

.PHONY: synth logic

RTL := $(wildcard rtl/*.sv)

# Lint the logic, then synthesise it with no latch and no warning
synth:
	@mkdir -p build/rtl
	verilator --lint-only -Wall --top-module pll_ctrl $(RTL)
	iverilog -g2012 -Wall -o build/rtl/pll_ctrl.vvp -s pll_ctrl $(RTL) > build/rtl/iverilog.log 2>&1 || { cat build/rtl/iverilog.log; exit 1; }
	@! test -s build/rtl/iverilog.log || { cat build/rtl/iverilog.log; echo "synth: Icarus printed messages" >&2; exit 1; }
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -p 'read_slang $(RTL) --top pll_ctrl; synth -top pll_ctrl; check -assert; select -assert-none t:$$dlatch t:$$_DLATCH*; tee -q -o build/rtl/stat.txt stat'
	@# ABC's note that a mapped network holds no flip-flop is no design warning
	@! grep -iE '^warning|: warning|^ABC: warning' build/rtl/synth.log | grep -v 'The network is combinational' || { echo "synth: warnings above" >&2; exit 1; }
	@awk '/ cells$$/ { cells = $$1 } END { if (cells == "") exit 1; print "synth: cells = " cells }' build/rtl/stat.txt

# Logic bench and reset test
logic:
	$(PYTHON) benches/logic.py reset
	$(PYTHON) benches/logic.py

.PHONY: flow

# Place and route the logic with the stock flow on two cores, and print its figures
flow:
	$(PYTHON) benches/flow.py
