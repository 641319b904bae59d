* Huarail hold after wake, to the third burst start after READY
.include $ROOT/spice/huarail.spice
.include $ROOT/bench/macro_fixture.inc

* Two whole hold cycles after READY fit in 1,720 clock cycles at 100 nA and 680 at 1 uA
.param vdd=1.2 iload=100n
.param tclk=50n nclk=1e6 trelease=1u tstop={iload < 0.5u ? 86u : 34u}
vpd pd_src 0 pwl(0 0 200n {vdd} {trelease} {vdd} {trelease+1n} 0)

.tran 1n {tstop} 0 20n uic

.control
save pd vpp ready xdut.vpp_ok vdd#branch vddseq#branch
run
let vpp_ok = v(xdut.vpp_ok)
set wr_singlescale
set wr_vecnames
wrdata hold.txt ready vpp_ok vpp i(vdd) i(vddseq)
.endc
.end
