CELLS := clkbuf doubler vppcap divider comparator shifter driver
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM_HOME := $(CURDIR)/build/home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists rtl test wake clean

all: netlists rtl

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(XSCHEM_HOME)/.xschem build/netlist
	$(XSCHEM) -o $(CURDIR)/build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/clock_gate.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s sequencer -o $@ $^

test: rtl
	python3 -m pytest -q tests

# Whole-circuit wake at typical and its picture (doc/wake_typical.png is made here)
wake: all
	signoff sim signoff/huarail.toml wake --corner typical
	python3 bench/plot_wake.py build/signoff/huarail.sim.wake/spec/wake/typical/wake.txt doc/wake_typical.png

clean:
	rm -rf build
