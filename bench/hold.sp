* Huarail hold after wake, to the third burst start after READY
.include $ROOT/spice/huarail.spice
.include $ROOT/spice/sequencer_rtl.spice
.include $ROOT/bench/macro_fixture.inc

* Two whole hold cycles after READY fit in 1,720 clock cycles at 100 nA and 680 at 1 uA
.param vdd=1.2 iload=100n
.param tclk=50n nclk=1e6 trelease=1u tstop={iload < 0.5u ? 86u : 34u}
.csparam tend={tstop}
vpd pd_src 0 pwl(0 0 200n {vdd} {trelease} {vdd} {trelease+1n} 0)

.tran 1n {tstop} 0 20n uic

.control
save pd vpp ready xdut.vpp_ok vdd#branch vddseq#branch

* READY, then three burst starts
* The stop levels lie outside vdd/2 at every supply, so each edge has passed vdd/2, where it is
* measured, before the run stops. A run that reaches tstop is never resumed, because resume would
* start it again from zero.
stop when v(ready) > 0.9
run
let burst = 0
while burst < 3
  if time[length(time) - 1] > 0.9999 * tend
    break
  end
  delete all
  stop when v(xdut.vpp_ok) > 0.9
  resume
  if time[length(time) - 1] > 0.9999 * tend
    break
  end
  delete all
  stop when v(xdut.vpp_ok) < 0.3
  resume
  let burst = burst + 1
end
delete all

let vpp_ok = v(xdut.vpp_ok)
set wr_singlescale
set wr_vecnames
wrdata hold.txt pd ready vpp_ok vpp i(vdd) i(vddseq)
.endc
.end
