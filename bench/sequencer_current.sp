* Huarail sequencer on the kit's cells, supply current through a wake, in ON and in OFF
.include $ROOT/spice/sequencer_io.spice
.include $ROOT/build/netlist/huarail_sequencer.spice

.param vdd=1.2
.param tclk=50n trelease=1u tramp=2.2u tshare=2.5u trecover=2.8u tdown=5u tstop=7u

* SUPPLIES
vddseq vddseq 0 pwl(0 0 200n {vdd})
vddx vddx 0 pwl(0 0 200n {vdd})

* STIMULUS
* vpp_ok as the comparator gives it in a wake, on a shortened RAMP: it rises at the end of
* RAMP, falls late after the charge share and rises again once the rail has recovered.
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
vrst rst_src 0 pwl(0 0 300n 0 301n {vdd})
vpd pd_src 0 pwl(0 0 200n {vdd} {trelease} {vdd} {trelease+1n} 0 {tdown} 0 {tdown+1n} {vdd})
vok ok_src 0 pwl(0 0 {tramp} 0 {tramp+20n} {vdd} {tshare} {vdd} {tshare+20n} 0 {trecover} 0 {trecover+20n} {vdd})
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

.csparam vdd={vdd} trelease={trelease} tclk={tclk} tdown={tdown} tstop={tstop}

.control
save ready timeout vddseq#branch
tran 1n $&tstop 0 5n uic

* READY AND TIMEOUT
let half = vdd / 2
meas tran ready_at when v(ready)=$&half rise=1
let ready_us = (ready_at - trelease) * 1e6
meas tran timeout_max_v max v(timeout) from=$&trelease to=$&tstop
echo "ready_us = $&ready_us"

* CURRENTS
* ON and OFF are averaged over 20 whole clock cycles from a rising CLK edge.
let on_start = tdown - 20 * tclk
let off_start = tstop - 20 * tclk
meas tran wake_a avg i(vddseq) from=$&trelease to=$&ready_at
meas tran on_a avg i(vddseq) from=$&on_start to=$&tdown
meas tran off_a avg i(vddseq) from=$&off_start to=$&tstop
meas tran ready_off_max_v max v(ready) from=$&off_start to=$&tstop
let iseq_wake_ua = -1e6 * wake_a
let iseq_on_ua = -1e6 * on_a
let iseq_off_na = -1e9 * off_a
echo "iseq_wake_ua = $&iseq_wake_ua"
echo "iseq_on_ua = $&iseq_on_ua"
echo "iseq_off_na = $&iseq_off_na"
.endc
.end
