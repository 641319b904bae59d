* Huarail sequencer on the kit's cells at rest in OFF, supply current of each cell
.include $ROOT/spice/sequencer_io.spice
.include $ROOT/build/netlist/huarail_sequencer_probe.spice

* PD is high from power-up and the clock is stopped, as in power-down at rest. Only the last
* 2 us are kept, because every vector of the netlist is written.
.param vdd=1.2 trest=20u
vddseq vddseq 0 pwl(0 0 200n {vdd})
vddx vddx 0 pwl(0 0 200n {vdd})
vrst rst_src 0 pwl(0 0 300n 0 301n {vdd})
vpd pd_src 0 pwl(0 0 200n {vdd})
xpd pd pd_src vddx 0 sg13g2_buf_1
xrst rst_n rst_src vddx 0 sg13g2_buf_1
xseq 0 rst_n pd 0 bias_en div_en pump_en boost assist gate_en ready timeout vddseq 0 sequencer_io

.tran 10n {trest} {trest-2u} 20n uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata leakage.txt all
.endc
.end
