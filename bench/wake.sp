* Huarail wake from all nodes at 0 V, 1 uA on VPP, 10 pF on GATE
.include $ROOT/spice/huarail.spice
.include $ROOT/spice/sequencer_rtl.spice
.include $ROOT/bench/macro_fixture.inc

.param vdd=1.2 iload=1u
.param tclk=50n nclk=1e6 trelease=1u tstop=14u
vpd pd_src 0 pwl(0 0 200n {vdd} {trelease} {vdd} {trelease+1n} 0)

.tran 1n {tstop} 0 20n uic

.control
save pd gate vpp ready timeout xdut.vpp_ok xdut.gate_en xdut.assist xdut.ph1a xdut.ph1b xdut.ph1h
run
set wr_singlescale
set wr_vecnames
wrdata wake.txt pd gate vpp ready
wrdata wake_nodes.txt xdut.vpp_ok xdut.gate_en xdut.assist xdut.ph1a xdut.ph1b xdut.ph1h
.endc
.end
