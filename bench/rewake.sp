* Huarail wake cancelled by PD at the RAMP peak, then a second wake, 100 nA on VPP
.include $ROOT/spice/huarail.spice
.include $ROOT/spice/sequencer_rtl.spice
.include $ROOT/bench/macro_fixture.inc

.param vdd=1.2 iload=100n
.param tclk=50n nclk=1e6 trelease=1u tstop=16u
* VPP at which PD rises, the detector's nominal upper threshold
.param vtrip=2.485
.csparam vdd={vdd}
.csparam vtrip={vtrip}
.csparam tend={tstop}
vpd pd_src pd_cancel pwl(0 0 200n {vdd} {trelease} {vdd} {trelease+1n} 0)
* The cancelling PD pulse is written into this source once VPP reaches vtrip in RAMP.
vcancel pd_cancel 0 pwl(0 0 1 0)

.tran 1n {tstop} 0 20n uic

.control
save pd gate vpp ready timeout xdut.vpp_ok xdut.gate_en xdut.boost

* RAMP OF THE FIRST WAKE
* Each stop is deleted before the next resume, because a condition that stays true stops the run
* again at once. A run that reaches tstop is never resumed, because resume would start it from zero.
stop when v(xdut.boost) > 0.9
run
let step = 0
if time[length(time) - 1] < 0.9999 * tend
  delete all
  stop when v(vpp) > $&vtrip
  resume
  let step = 1
end

* CANCELLING PULSE
* The source's own breakpoints were set before the pulse was written, so each corner of the pulse
* gets a stop of its own, which puts a time point on it.
if step = 1
  if time[length(time) - 1] < 0.9999 * tend
    delete all
    let rise = time[length(time) - 1]
    let high = rise + 1n
    let fall = rise + 1u
    let low = fall + 1n
    alter @vcancel[pwl] = [ 0 0 $&rise 0 $&high $&vdd $&fall $&vdd $&low 0 ]
    let corners = vector(3)
    let corners[0] = high
    let corners[1] = fall
    let corners[2] = low
    let index = 0
    while index < 3
      let mark = corners[index]
      stop when time > $&mark
      resume
      delete all
      if time[length(time) - 1] > 0.9999 * tend
        break
      end
      let index = index + 1
    end
    let step = 2
  end
end

* SECOND WAKE TO READY, THEN 10 CYCLES
if step = 2
  if time[length(time) - 1] < 0.9999 * tend
    stop when v(ready) > 0.9
    resume
    delete all
  end
  if time[length(time) - 1] < 0.9999 * tend
    let finish = time[length(time) - 1] + 500n
    stop when time > $&finish
    resume
    delete all
  end
end

let vpp_ok = v(xdut.vpp_ok)
let gate_en = v(xdut.gate_en)
set wr_singlescale
set wr_vecnames
wrdata rewake.txt pd gate vpp ready timeout vpp_ok gate_en
.endc
.end
