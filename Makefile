CELLS := clkbuf doubler vppcap divider comparator shifter driver
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM_HOME := $(CURDIR)/build/home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt 1'

PIP_STAMP := build/pip.stamp

.PHONY: all netlists rtl layout layout-png test wake clean

all: netlists rtl layout

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(XSCHEM_HOME)/.xschem build/netlist
	$(XSCHEM) -o $(CURDIR)/build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/clock_gate.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s sequencer -o $@ $^

# Drawn core: Magic writes the GDS of shifter and driver
export PDK_ROOT ?= /opt/pdk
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
	python3 bench/plot_wake.py build/signoff/huarail.sim.wake/spec/wake/typical/wake.txt doc/wake_typical.png

clean:
	rm -rf build

# Sequencer through the kit's OpenROAD flow, with its slack and route figures
.PHONY: flow
flow:
	python3 flow/flow.py
