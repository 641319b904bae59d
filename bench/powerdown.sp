* Huarail power-down at rest, then after a wake, with the sequencer on the kit's cells
.include $ROOT/spice/huarail.spice
.include $ROOT/spice/sequencer_cells.spice
.include $ROOT/build/netlist/huarail_sequencer.spice
.include $ROOT/bench/macro_fixture.inc

* PD is high from power-up and the clock is stopped until four cycles before the release, so VPP
* settles through the doublers' precharge devices and the sequencer sleeps. PD rises again soon
* after READY, and the clock runs 32 cycles more, as the interface allows.
.param vdd=1.2 iload=0
.param tclk=50n trest=600u trelease={trest+0.5u} tclock={trelease-200n} nclk=1e6
.param tready=20u tdelay=100n tafter=8u tstop={trelease+tready+tdelay+tafter}
.csparam vdd={vdd} tclk={tclk} tclock={tclock} trelease={trelease} tdelay={tdelay} tafter={tafter} tend={tstop}
vpd pd_src 0 pwl(0 0 200n {vdd} {trelease} {vdd} {trelease+1n} 0)

* VPP LOAD
* 1 uA while awake. The tile's consumers of VPP are off in power-down, so none there.
iawake vpp 0 pwl(0 0 {trelease} 0 {trelease+10n} 1u)

* The clock's edges set the step while it runs, so the 1 us largest step acts only on the quiet
* rest and on the power-down after the wake, and keeps the rest under 800 time points.
.tran 10n {tstop} 0 1u uic

.control
save pd gate vpp ready clk xdut.tap vdd#branch vddseq#branch xdut.xsequencer.sleep xdut.xsequencer.pg xdut.xsequencer.vddsw
set configured = $reltol

* REST
* Each stop is deleted before the next resume, because a condition that stays true stops the run
* again at once. A run that reaches tstop is never resumed, because resume would start it from zero.
stop when time > $&tclock
run
delete all

* WAKE TO READY
* The clocked part runs at reltol 2e-3, because each time point of the synthesised netlist costs
* about 0.13 s of CPU. No figure is read while the clock runs, and the configured tolerance is back
* before the power-down after the wake settles. Against a run at reltol 1e-4 (fast_hot, 20 us rest),
* READY came two cycles early and the VDD current after the wake read 3% high. At 3e-3 the wake
* itself went wrong.
if time[length(time) - 1] < 0.9999 * tend
  option reltol=2e-3
  stop when v(ready) > 0.9
  resume
  delete all
end

* PD AGAIN
* PD, the load and the clock's count are written once READY is seen, so the wake is timed by the
* design and not by a fixed time. The new corners of the PD source get stops of their own, because
* its breakpoints were set before.
if time[length(time) - 1] < 0.9999 * tend
  let released = trelease + 1n
  let loaded = trelease + 10n
  let down = time[length(time) - 1] + tdelay
  let edge = down + 1n
  let unloaded = down + 10n
  let cycles = floor((down - tclock) / tclk) + 32
  let quiet = tclock + cycles * tclk
  let finish = down + tafter
  let width = tclk / 2 - 1n
  alter @vpd[pwl] = [ 0 0 200n $&vdd $&trelease $&vdd $&released 0 $&down 0 $&edge $&vdd ]
  alter @iawake[pwl] = [ 0 0 $&trelease 0 $&loaded 1u $&down 1u $&unloaded 0 ]
  alter @vclk[pulse] = [ 0 $&vdd $&tclock 1n 1n $&width $&tclk $&cycles ]
  stop when time > $&down
  resume
  delete all
  stop when time > $&edge
  resume
  delete all
  stop when time > $&quiet
  resume
  delete all
  option reltol=$configured
  stop when time > $&finish
  resume
  delete all
end

let tap = v(xdut.tap)
let sleep = v(xdut.xsequencer.sleep)
let pg = v(xdut.xsequencer.pg)
let vddsw = v(xdut.xsequencer.vddsw)
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt pd clk gate vpp ready tap i(vdd) i(vddseq)
wrdata powerdown_nodes.txt sleep pg vddsw
.endc
.end
