CELLS := clkbuf doubler vppcap divider comparator shifter driver seqswitch
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM_HOME := $(CURDIR)/build/home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt 1'

PIP_STAMP := build/pip.stamp

all: netlists rtl sequencer-netlist psp103 layout

.PHONY: all netlists rtl sequencer-netlist psp103 layout layout-png test wake hold-plot shifter-plot sequencer-bench model-plots clean


netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(XSCHEM_HOME)/.xschem build/netlist
	$(XSCHEM) -o $(CURDIR)/build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

rtl: build/rtl/sequencer.vvp

# The whole-circuit benches co-simulate the sequencer through its bench-side wrapper
SEQUENCER_RTL := rtl/sequencer_top.sv rtl/always_on.sv rtl/sequencer.sv rtl/clock_gate.sv

build/rtl/sequencer.vvp: tb/sequencer_cosim.sv $(SEQUENCER_RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -s sequencer_cosim -o $@ $^

export PDK_ROOT ?= /opt/pdk

# The sequencer's logic on the kit's cells: the stock flow's synthesis, the netlist that flow/flow.py
# places and routes, written as SPICE for the power-down and sequencer current benches. The always-on
# cells around it are hand-written in spice/sequencer_cells.spice.
FLOW_HOME ?= /opt/orfs/flow
SEQUENCER_SYNTH := build/synth/results/ihp-sg13g2/huarail_sequencer/base/1_2_yosys.v
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

sequencer-netlist: build/netlist/huarail_sequencer.spice build/netlist/huarail_sequencer_probe.spice

$(SEQUENCER_SYNTH): rtl/sequencer.sv flow/config.mk flow/constraint.sdc
	rm -rf build/synth
	mkdir -p build/synth
	HUARAIL_ROOT=$(CURDIR) NUM_CORES=1 $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		WORK_HOME=$(CURDIR)/build/synth synth > build/synth/synth.log 2>&1 || { tail -20 build/synth/synth.log; exit 1; }
	@test -s $@ || { echo "the flow wrote no $@"; exit 1; }

build/netlist/huarail_sequencer.spice: $(SEQUENCER_SYNTH) flow/spice_netlist.py
	python3 flow/spice_netlist.py $< $(STDCELL_SPICE) $@

# The same netlist with a 0 V source in each cell's VDD, for the leakage of each cell
build/netlist/huarail_sequencer_probe.spice: $(SEQUENCER_SYNTH) flow/spice_netlist.py
	python3 flow/spice_netlist.py --probe $< $(STDCELL_SPICE) $@

# PSP103 with voltage limiting, built from the kit's source and the project's patch
PSP103_SOURCE := $(PDK_ROOT)/ihp-sg13g2/libs.tech/verilog-a/psp103

psp103: build/psp103/psp103.osdi

build/psp103/psp103.osdi: spice/psp103_limiting.patch
	rm -rf build/psp103/psp103
	mkdir -p build/psp103/psp103
	cp $(PSP103_SOURCE)/*.va $(PSP103_SOURCE)/*.include build/psp103/psp103/
	chmod -R u+w build/psp103/psp103
	patch -s -d build/psp103 -p0 < $<
	cd build/psp103/psp103 && openvaf-r -D__NGSPICE__ --target_cpu generic -o ../psp103.osdi psp103.va > ../openvaf.log 2>&1 \
		|| { tail -20 ../openvaf.log; exit 1; }

# Drawn core: Magic writes the GDS of shifter and driver
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout/shifter.gds build/layout/driver.gds

layout: $(LAYOUT)

$(LAYOUT) &: layout/core.tcl
	@mkdir -p build/layout
	rm -f $(LAYOUT)
	$(MAGIC) layout/core.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@! grep -i -B2 -A2 "^error" build/layout/magic.log
	@for gds in $(LAYOUT); do test -s $$gds || { echo "Magic wrote no $$gds"; exit 1; }; done

# doc/shifter_layout.png is generated here from the drawn shifter
layout-png: build/layout/shifter.gds
	klayout -zz -rd gds=$< -rd png=doc/shifter_layout.png -rd width=900 -rd height=640 -r layout/render.py

$(PIP_STAMP): requirements.txt
	@mkdir -p build
	python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@touch $@

test: rtl $(PIP_STAMP)
	python3 -m pytest -q tests

# Whole-circuit wake at typical and its picture (doc/wake_typical.png is made here)
wake: all $(PIP_STAMP)
	signoff sim signoff/huarail.toml wake --corner typical
	python3 bench/plot_wake.py build/signoff/huarail.sim.wake/spec/wake/typical/wake/wake.txt doc/wake_typical.png

# Hold at typical with 100 nA and its picture (doc/hold_typical.png is made here)
hold-plot: all $(PIP_STAMP)
	signoff sim signoff/huarail.toml hold --corner typical --at iload=100n --samples 0
	python3 bench/plot_hold.py build/signoff/huarail.sim.hold/spec/hold/typical_iload_100n/hold/hold.txt doc/hold_typical.png

# Shifter and driver edges at slow_cold (doc/shifter_edges.png is made here)
shifter-plot: all $(PIP_STAMP)
	signoff sim signoff/huarail.toml shifter --corner slow_cold
	python3 bench/plot_shifter.py build/signoff/huarail.sim.shifter/spec/shifter/slow_cold/shifter.txt doc/shifter_edges.png

# Sequencer against the loop model in cocotb and Icarus
sequencer-bench: rtl $(PIP_STAMP)
	python3 tb/cocotb/run.py --build-dir build/cocotb

clean:
	rm -rf build

# MODEL
# The model fitted at typical against the wake bench over load and clock, and against the hold bench.
# doc/model_wake.png is generated here. The 10 MHz run is longer, because its READY comes later.
# A run that misses a row of its own still serves, so make goes on and the script judges the files.
MODEL_RUNS := build/signoff/model_plots

model-plots: all $(PIP_STAMP)
	-signoff sim signoff/huarail.toml model --corner typical --out $(MODEL_RUNS)/model
	-signoff sim signoff/huarail.toml wake --corner typical --at iload=100n,1u,2u --out $(MODEL_RUNS)/load
	-signoff sim signoff/huarail.toml wake --corner typical --at tclk=100n --at tstop=24u --out $(MODEL_RUNS)/clock_10
	-signoff sim signoff/huarail.toml wake --corner typical --at tclk=25n --at tstop=10u --out $(MODEL_RUNS)/clock_40
	-signoff sim signoff/huarail.toml hold --corner typical --samples 0 --out $(MODEL_RUNS)/hold
	python3 bench/model_plots.py $(MODEL_RUNS)/model/spec/model/typical/model.json \
		--wake-runs $(MODEL_RUNS)/load $(MODEL_RUNS)/clock_10 $(MODEL_RUNS)/clock_40 \
		--hold-runs $(MODEL_RUNS)/hold/spec/hold --png doc/model_wake.png > $(MODEL_RUNS)/summary.md
	cat $(MODEL_RUNS)/summary.md

# Sequencer on the kit's cells through a wake that ends in TIMEOUT, then PD to clear it and sleep.
# The 256 waking cycles cost about 50 CPU minutes, so this runs outside CI and its result is recorded.
.PHONY: sequencer-timeout
sequencer-timeout: all
	signoff sim signoff/huarail.toml sequencer_current --corner typical --at timeout_wake=1 --at phases=1 \
		--out build/signoff/sequencer_timeout

# Sequencer through the kit's OpenROAD flow, with its slack and route figures
.PHONY: flow
flow:
	python3 flow/flow.py

# CORNER CROSSINGS
# The block benches at the crossings of the specification's ranges, outside CI, with the shifter
# also at its two slow_cold points of the shifter delay rows. Any failed run stops the target.
CROSSING_RUNS := build/signoff/crossings

.PHONY: crossings
crossings: all
	signoff sim bench/crossings.toml shifter -j 3 --out $(CROSSING_RUNS)/shifter
	signoff sim bench/crossings.toml comparator -j 3 --out $(CROSSING_RUNS)/comparator
	signoff sim bench/crossings.toml pump -j 3 --out $(CROSSING_RUNS)/pump
	signoff sim bench/crossings.toml clkbuf -j 3 --out $(CROSSING_RUNS)/clkbuf
	signoff sim bench/crossings.toml shifter -j 2 --corner slow_hot,slow_cold_fast_passives \
		--at vpp=3.0 --out $(CROSSING_RUNS)/shifter_vpp_peak
	signoff sim bench/crossings.toml shifter -j 2 --corner slow_hot,slow_cold_fast_passives \
		--at vdd=1.32 --at vpp=2.3 --out $(CROSSING_RUNS)/shifter_low_vpp
