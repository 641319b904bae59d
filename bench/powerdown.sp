* Huarail power-down after wake and hold
.include $ROOT/spice/huarail.spice
.include $ROOT/bench/macro_fixture.inc

* The clock stops 32 cycles after PD rises, as the interface allows.
.param vdd=1.2 iload=1u
.param tclk=50n trelease=1u tdown=12u tstop=20u nclk={floor(tdown/tclk)+32}
vpd pd_src 0 pwl(0 0 200n {vdd} {trelease} {vdd} {trelease+1n} 0 {tdown} 0 {tdown+1n} {vdd})

.tran 1n {tstop} uic

.control
save pd gate vpp ready vdd#branch vddseq#branch
run
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt pd gate vpp ready i(vdd) i(vddseq)
.endc
.end
