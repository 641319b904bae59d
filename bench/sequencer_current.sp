* Huarail sequencer on the kit's cells: sleep, a wake from sleep, ON and DRAIN, with a TIMEOUT first
.include $ROOT/spice/sequencer_cells.spice
.include $ROOT/build/netlist/huarail_sequencer.spice

* PHASES
* PD is high from power-up, so the logic goes to sleep once reset is released. CLK stops nrun cycles
* later and runs again at trun, still in sleep. Then, in phases 2 and 3, PD falls at twake for a wake
* from sleep, with vpp_ok as the comparator gives it on a shortened RAMP, and READY. In phase 3 PD
* rises again in ON at tdown, and DRAIN leads back to sleep. With timeout_wake=1, PD is low from
* power-up with vpp_ok low, so the first wake ends in TIMEOUT, and PD rises at tclear to clear it.
* Each run stops once its phases are done, because a clock cycle costs about 10 s of CPU.
.param vdd=1.2 phases=3 timeout_wake=0
.param tclk=50n trst=340n trest=40u tmax=20n
.param tclear={(0.75+280*timeout_wake)*tclk} nrun={floor(tclear/tclk)+14}
.param trun={nrun*tclk+trest} twake={trun+18.75*tclk} tdown={twake+76*tclk}
.param tstop={phases < 1.5 ? twake : (phases < 2.5 ? twake+64*tclk : tdown+18*tclk)}
.param tramp=1.2u tshare=1.5u trecover=1.8u

* SUPPLIES
vddseq vddseq 0 pwl(0 0 200n {vdd})
vddx vddx 0 pwl(0 0 200n {vdd})

* STIMULUS
* Pulse sources through kit buffers on the bench's own supply give the ports real edges. The two
* CLK sources in series never pulse at the same time.
vclk clk_src clk_late pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk} {nrun})
vclk_late clk_late 0 pulse(0 {vdd} {trun} 1n 1n {tclk/2-1n} {tclk})
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
vpd pd_src 0 pwl(0 {vdd*(1-timeout_wake)} {tclear} {vdd*(1-timeout_wake)} {tclear+1n} {vdd}
+ {twake} {vdd} {twake+1n} 0 {tdown} 0 {tdown+1n} {vdd})
vok ok_src 0 pwl(0 0 {twake+tramp} 0 {twake+tramp+20n} {vdd} {twake+tshare} {vdd} {twake+tshare+20n} 0
+ {twake+trecover} 0 {twake+trecover+20n} {vdd} {tdown+10*tclk} {vdd} {tdown+10*tclk+20n} 0)
xclk clk clk_src vddx 0 sg13g2_buf_4
xpd pd pd_src vddx 0 sg13g2_buf_1
xrst rst_n rst_src vddx 0 sg13g2_buf_1
xok vpp_ok ok_src vddx 0 sg13g2_buf_1

* SEQUENCER AND LOADS
* Each output drives 20 fF of wire to its block and about 5 fF of input gates there.
xseq clk rst_n pd vpp_ok bias_en div_en pump_en boost assist gate_en ready timeout vddseq 0 sequencer_io
xload_bias bias_en 0 cparasitic C=25f
xload_div div_en 0 cparasitic C=25f
xload_pump pump_en 0 cparasitic C=25f
xload_boost boost 0 cparasitic C=25f
xload_assist assist 0 cparasitic C=25f
xload_gate gate_en 0 cparasitic C=25f
cready ready 0 20f
ctimeout timeout 0 20f

* The largest step matters only in the stopped-clock rest, because every CLK corner is a breakpoint.
* With 100 ns the kit build stopped with "timestep too small" on the first CLK edge after the rest.
.tran 1n {tstop} 0 {tmax} uic

.control
save clk pd ready timeout xseq.vddsw xseq.sleep vddseq#branch
run
let vddsw = v(xseq.vddsw)
let sleep = v(xseq.sleep)
set wr_singlescale
set wr_vecnames
wrdata sequencer_current.txt clk pd ready timeout vddsw sleep i(vddseq)
rusage time
rusage tranpoints
.endc
.end
