* Huarail pump with VPP forced: all four units at two levels, then the hold unit alone
.param tclk=50n tstart=300n settle=6 average=12
.param vlow=1.8 vhigh=2.6 vhold=2.45
.param tseg={(settle+average)*tclk}

* SUPPLIES
vdd vdd 0 pwl(0 0 200n {vdd})
vddx vddx 0 pwl(0 0 200n {vdd})

* STIMULUS
* The boost pair and the assist unit run in the first two segments, the hold unit in all three.
vclk clk_src 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2-1n} {tclk})
ven en_src 0 pwl(0 0 250n 0 251n {vdd})
vboost boost_src 0 pwl(0 0 250n 0 251n {vdd} {tstart+2*tseg-tclk/2} {vdd} {tstart+2*tseg-tclk/2+1n} 0)
vok ok_src 0 0
xclk clk clk_src vddx 0 sg13g2_buf_4
xen pump_en en_src vddx 0 sg13g2_buf_1
xboost boost boost_src vddx 0 sg13g2_buf_1
xassist_en assist boost_src vddx 0 sg13g2_buf_1
xok vpp_ok ok_src vddx 0 sg13g2_buf_1

* PUMP
xclkbuf clk pump_en vpp_ok boost assist ph1h ph2h ph1b ph2b ph1a ph2a vdd 0 clkbuf
xhold ph1h ph2h vpp vdd 0 doubler cfly=0.5p
xboost1 ph1b ph2b vpp vdd 0 doubler cfly=1p
xboost2 ph1b ph2b vpp vdd 0 doubler cfly=1p
xassist ph1a ph2a vpp vdd 0 doubler cfly=1p
xreservoir vpp 0 vppcap

* FORCED VPP
vforce force 0 pwl(0 0 200n 0 400n {vlow} {tstart+tseg} {vlow} {tstart+tseg+50n} {vhigh}
+ {tstart+2*tseg} {vhigh} {tstart+2*tseg+50n} {vhold})
rforce vpp force 100

* RUN
.save v(vpp) i(vforce) i(vdd)
.tran 1n {tstart+3*tseg}
.meas tran pump_low_a avg i(vforce) from={tstart+settle*tclk} to={tstart+tseg}
.meas tran supply_low_a avg i(vdd) from={tstart+settle*tclk} to={tstart+tseg}
.meas tran vpp_low_v avg v(vpp) from={tstart+settle*tclk} to={tstart+tseg}
.meas tran pump_high_a avg i(vforce) from={tstart+tseg+settle*tclk} to={tstart+2*tseg}
.meas tran supply_high_a avg i(vdd) from={tstart+tseg+settle*tclk} to={tstart+2*tseg}
.meas tran vpp_high_v avg v(vpp) from={tstart+tseg+settle*tclk} to={tstart+2*tseg}
.meas tran pump_hold_a avg i(vforce) from={tstart+2*tseg+settle*tclk} to={tstart+3*tseg}
.meas tran supply_hold_a avg i(vdd) from={tstart+2*tseg+settle*tclk} to={tstart+3*tseg}
.meas tran vpp_hold_v avg v(vpp) from={tstart+2*tseg+settle*tclk} to={tstart+3*tseg}
.end
