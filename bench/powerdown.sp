* Huarail power-down at rest, then after a wake
.include $ROOT/spice/huarail.spice
.include $ROOT/spice/sequencer_rtl.spice
.include $ROOT/bench/macro_fixture.inc

* PD is high from power-up and the clock is stopped until just before the release, so VPP
* settles through the doublers' precharge devices. The clock then runs until 32 cycles after
* PD rises again, as the interface allows.
.param vdd=1.2 iload=0
.param tclk=50n trest=600u trelease={trest+0.5u} tdown={trelease+10u} tstop={tdown+8u}
.param tclock={trelease-0.5u} nclk={floor((tdown-tclock)/tclk)+32}
vpd pd_src 0 pwl(0 0 200n {vdd} {trelease} {vdd} {trelease+1n} 0 {tdown} 0 {tdown+1n} {vdd})

* VPP LOAD
* 1 uA while awake. The tile's consumers of VPP are off in power-down, so none there.
iawake vpp 0 pwl(0 0 {trelease} 0 {trelease+10n} 1u {tdown} 1u {tdown+10n} 0)

* A 20 ns largest step keeps the quiet rest cheap. It is no larger because ngspice sets the
* smallest step at 1e-11 of the largest: with 200 ns the typical run stopped with
* "timestep too small" 5.3 us into the wake.
.tran 10n {tstop} 0 20n uic

.control
save pd gate vpp ready xdut.tap vdd#branch vddseq#branch
run
let tap = v(xdut.tap)
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt pd gate vpp ready tap i(vdd) i(vddseq)
.endc
.end
