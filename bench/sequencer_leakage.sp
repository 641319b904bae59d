* Huarail sequencer logic on the kit's cells, powered and at rest in ON, supply current of each cell
.include $ROOT/build/netlist/huarail_sequencer_probe.spice

* The logic runs from its own supply, as the header gives it while awake, with its vpp_ok input
* buffer. It wakes to ON on the bench's vpp_ok, and the clock then stops low, as the always-on clock
* gate stops it there. Only the last 2 us are kept, because every vector of the netlist is written.
.param vdd=1.2 tclk=50n nclk=70 trest=20u
.param tstop={nclk*tclk+trest}
vddsw vddsw 0 pwl(0 0 200n {vdd})
vddx vddx 0 pwl(0 0 200n {vdd})
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk} {nclk})
vrst rst_src 0 pwl(0 0 340n 0 341n {vdd})
vok ok_src 0 pwl(0 0 1.3u 0 1.32u {vdd})
xclk clk clk_src vddx 0 sg13g2_buf_4
xrst rst_n rst_src vddx 0 sg13g2_buf_1
xpd pd 0 vddx 0 sg13g2_buf_1
xok vpp_ok ok_src vddx 0 sg13g2_buf_1
xbuf_ok vpp_ok_sw vpp_ok vddsw 0 sg13g2_buf_1
xlogic clk rst_n pd vpp_ok_sw bias_en_n div_en_n pump_en_n boost_n assist_n gate_en_n ready_n timeout_n
+ idle clock_stop vddsw 0 huarail_sequencer

.tran 10n {tstop} {tstop-2u} 20n uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata leakage.txt all
rusage time
rusage tranpoints
.endc
.end
