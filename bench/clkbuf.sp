* Huarail clock buffer idle, gated and opened at points across the clock cycle, pump units as its load

* SUPPLIES
vdd vdd 0 pwl(0 0 200n {vdd})
vddx vddx 0 pwl(0 0 200n {vdd})
vvpp vpp 0 pwl(0 0 200n {vpp})

* STIMULUS
* PUMP_EN low to 2 us (OFF with the clock running), then high with VPP_OK high (hold, pump gated).
* From topen VPP_OK falls once every 8 cycles for 3 cycles, each time 1/12 of a cycle later
* against CLK, so the input gate opens at twelve points of the cycle and closes again in between.
.param tclk=50n tstart=500n topen=2.5u tslot={8*tclk} tlow={3*tclk}
.param tgated={topen+12*tslot+5*tclk}
vclk clk_src 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2-1n} {tclk})
ven en_src 0 pwl(0 0 2u 0 2.001u {vdd})
vok ok_src 0 pwl(0 0 1.9u 0 1.901u {vdd}
+ {topen+0*tslot+0.5*tclk/12} {vdd} {topen+0*tslot+0.5*tclk/12+1n} 0 {topen+0*tslot+tlow} 0 {topen+0*tslot+tlow+1n} {vdd}
+ {topen+1*tslot+1.5*tclk/12} {vdd} {topen+1*tslot+1.5*tclk/12+1n} 0 {topen+1*tslot+tlow} 0 {topen+1*tslot+tlow+1n} {vdd}
+ {topen+2*tslot+2.5*tclk/12} {vdd} {topen+2*tslot+2.5*tclk/12+1n} 0 {topen+2*tslot+tlow} 0 {topen+2*tslot+tlow+1n} {vdd}
+ {topen+3*tslot+3.5*tclk/12} {vdd} {topen+3*tslot+3.5*tclk/12+1n} 0 {topen+3*tslot+tlow} 0 {topen+3*tslot+tlow+1n} {vdd}
+ {topen+4*tslot+4.5*tclk/12} {vdd} {topen+4*tslot+4.5*tclk/12+1n} 0 {topen+4*tslot+tlow} 0 {topen+4*tslot+tlow+1n} {vdd}
+ {topen+5*tslot+5.5*tclk/12} {vdd} {topen+5*tslot+5.5*tclk/12+1n} 0 {topen+5*tslot+tlow} 0 {topen+5*tslot+tlow+1n} {vdd}
+ {topen+6*tslot+6.5*tclk/12} {vdd} {topen+6*tslot+6.5*tclk/12+1n} 0 {topen+6*tslot+tlow} 0 {topen+6*tslot+tlow+1n} {vdd}
+ {topen+7*tslot+7.5*tclk/12} {vdd} {topen+7*tslot+7.5*tclk/12+1n} 0 {topen+7*tslot+tlow} 0 {topen+7*tslot+tlow+1n} {vdd}
+ {topen+8*tslot+8.5*tclk/12} {vdd} {topen+8*tslot+8.5*tclk/12+1n} 0 {topen+8*tslot+tlow} 0 {topen+8*tslot+tlow+1n} {vdd}
+ {topen+9*tslot+9.5*tclk/12} {vdd} {topen+9*tslot+9.5*tclk/12+1n} 0 {topen+9*tslot+tlow} 0 {topen+9*tslot+tlow+1n} {vdd}
+ {topen+10*tslot+10.5*tclk/12} {vdd} {topen+10*tslot+10.5*tclk/12+1n} 0 {topen+10*tslot+tlow} 0 {topen+10*tslot+tlow+1n} {vdd}
+ {topen+11*tslot+11.5*tclk/12} {vdd} {topen+11*tslot+11.5*tclk/12+1n} 0 {topen+11*tslot+tlow} 0 {topen+11*tslot+tlow+1n} {vdd})
xclk clk clk_src vddx 0 sg13g2_buf_4
xen pump_en en_src vddx 0 sg13g2_buf_1
xok vpp_ok ok_src vddx 0 sg13g2_buf_1
xboost boost 0 vddx 0 sg13g2_buf_1
xassist assist 0 vddx 0 sg13g2_buf_1

* BUFFER AND ITS LOAD
xclkbuf clk pump_en vpp_ok boost assist ph1h ph2h ph1b ph2b ph1a ph2a vdd 0 clkbuf
xhold ph1h ph2h vpp vdd 0 doubler cfly=0.5p
xboost1 ph1b ph2b vpp vdd 0 doubler cfly=1p
xboost2 ph1b ph2b vpp vdd 0 doubler cfly=1p
xunit_assist ph1a ph2a vpp vdd 0 doubler cfly=1p
xreservoir vpp 0 vppcap

* RUN
* Ten whole clock cycles idle, and ten gated after the last opening has closed again.
.tran 1n {tgated+10*tclk}
.csparam tidle={tstart+15*tclk} tidle_end={tstart+25*tclk} tgate={tgated} tgate_end={tgated+10*tclk}
.meas tran ph1h_gated max v(ph1h) from={tgated} to={tgated+10*tclk}
.meas tran ph2h_gated max v(ph2h) from={tgated} to={tgated+10*tclk}
.meas tran ph1h_idle max v(ph1h) from={tstart+15*tclk} to={tstart+25*tclk}
.meas tran ph2h_idle max v(ph2h) from={tstart+15*tclk} to={tstart+25*tclk}

.control
save clk vpp_ok ph1h ph2h i(vdd)
run
* Currents into the buffer, in uA
meas tran idle_a avg i(vdd) from=$&tidle to=$&tidle_end
meas tran gated_a avg i(vdd) from=$&tgate to=$&tgate_end
let idle_ua = -1e6 * idle_a
let gated_ua = -1e6 * gated_a
print idle_ua gated_ua
set wr_singlescale
set wr_vecnames
wrdata clkbuf.txt clk vpp_ok ph1h ph2h
.endc
.end
