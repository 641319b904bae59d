* Huarail wake with CLK started 2 us after the PD release, RST_N released with CLK stopped
.include $ROOT/spice/huarail.spice
.include $ROOT/spice/sequencer_rtl.spice
.include $ROOT/bench/macro_fixture.inc

* RST_N is released at 300 ns by the fixture, before any CLK edge, so the logic's reset is taken
* from its level alone, as the netlist's flops take it.
.param vdd=1.2 iload=1u
.param tclk=50n nclk=1e6 trelease=1u tclock=3u tstop=13u
vpd pd_src 0 pwl(0 0 200n {vdd} {trelease} {vdd} {trelease+1n} 0)

.tran 1n {tstop} 0 20n uic

.control
save pd rst_n clk gate vpp ready xdut.vpp_ok xdut.gate_en xdut.bias_en xdut.pump_en
run
set wr_singlescale
set wr_vecnames
wrdata wake_late_clock.txt pd rst_n clk gate vpp ready
wrdata wake_late_clock_nodes.txt xdut.vpp_ok xdut.gate_en xdut.bias_en xdut.pump_en
.endc
.end
