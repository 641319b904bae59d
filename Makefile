CELLS := clkbuf doubler vppcap divider comparator shifter driver
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM_HOME := $(CURDIR)/build/home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt 1'

PIP_STAMP := build/pip.stamp

.PHONY: all netlists rtl test wake clean

all: netlists rtl

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(XSCHEM_HOME)/.xschem build/netlist
	$(XSCHEM) -o $(CURDIR)/build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/clock_gate.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s sequencer -o $@ $^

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
