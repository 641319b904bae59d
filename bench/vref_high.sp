* Huarail wake with VREF held at VDD, 1 uA on VPP, 10 pF on GATE, run on to VPP under 3.3 V
.include $ROOT/spice/huarail.spice
.include $ROOT/spice/sequencer_rtl.spice
.include $ROOT/bench/macro_fixture.inc

.param vdd=1.32 iload=1u
.param vref_level={vdd}
.param trelease=1u tstop=36u

* CLOCK
* The clock stops once TIMEOUT has taken the sequencer to OFF (256 cycles after release,
* then DRAIN), where its own clock gate and the clock buffer's sleep switch are shut anyway,
* so the slow decay of VPP on the load runs without clock edges.
.param tclk=50n nclk=300

vpd pd_src 0 pwl(0 0 200n {vdd} {trelease} {vdd} {trelease+1n} 0)

* A 20 ns largest step lets the quiet decay after OFF run in large steps. Every clock edge
* of the pumping part is still a breakpoint, and vpp_ok never switches here.
.tran 1n {tstop} 0 20n uic

.control
save pd gate vpp timeout xdut.vpp_ok xdut.pump_en xdut.gate_en
run
set wr_singlescale
set wr_vecnames
wrdata vref_high.txt pd timeout vpp gate
wrdata vref_high_nodes.txt xdut.vpp_ok xdut.pump_en xdut.gate_en
.endc
.end
