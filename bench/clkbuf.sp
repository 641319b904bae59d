* Huarail clock buffer idle and gated, clock running, pump units as its load

* SUPPLIES
vdd vdd 0 pwl(0 0 200n {vdd})
vddx vddx 0 pwl(0 0 200n {vdd})
vvpp vpp 0 pwl(0 0 200n {vpp})

* STIMULUS
* PUMP_EN low to 2 us (OFF with the clock running), then high with VPP_OK high (hold, pump gated).
.param tclk=50n tstart=500n
vclk clk_src 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2-1n} {tclk})
ven en_src 0 pwl(0 0 2u 0 2.001u {vdd})
vok ok_src 0 pwl(0 0 1.9u 0 1.901u {vdd})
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
* Ten whole clock cycles in each state, the last before the change and the last of the run.
.save i(vdd) v(ph1h) v(ph2h)
.tran 1n {tstart+60*tclk}
.meas tran idle_a avg i(vdd) from={tstart+15*tclk} to={tstart+25*tclk}
.meas tran gated_a avg i(vdd) from={tstart+50*tclk} to={tstart+60*tclk}
.meas tran ph1h_gated max v(ph1h) from={tstart+50*tclk} to={tstart+60*tclk}
.meas tran ph2h_gated max v(ph2h) from={tstart+50*tclk} to={tstart+60*tclk}
.meas tran ph1h_idle max v(ph1h) from={tstart+15*tclk} to={tstart+25*tclk}
.meas tran ph2h_idle max v(ph2h) from={tstart+15*tclk} to={tstart+25*tclk}
.meas tran idle_ua param='-1e6*idle_a'
.meas tran gated_ua param='-1e6*gated_a'
.end
