* Huarail hold unit with VPP forced at two levels of the hold range, and its open-circuit voltage
.param tclk=50n tstart=300n settle=5 average=10
.param vlow=2.3 vhigh=2.6
.param tseg={(settle+average)*tclk}

* SUPPLIES
vdd vdd 0 pwl(0 0 200n {vdd})
vddx vddx 0 pwl(0 0 200n {vdd})

* STIMULUS
vclk clk_src 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2-1n} {tclk})
* The boost phases run the open-circuit copy in the second segment only, so the supply
* current of the first segment is that of the hold unit alone.
ven en_src 0 pwl(0 0 250n 0 251n {vdd})
vboost boost_src 0 pwl(0 0 {tstart+tseg-tclk/2} 0 {tstart+tseg-tclk/2+1n} {vdd})
voff off_src 0 0
xclk clk clk_src vddx 0 sg13g2_buf_4
xen pump_en en_src vddx 0 sg13g2_buf_1
xboost boost boost_src vddx 0 sg13g2_buf_1
xassist_en assist off_src vddx 0 sg13g2_buf_1
xok vpp_ok off_src vddx 0 sg13g2_buf_1

* PUMP
xclkbuf clk pump_en vpp_ok boost assist ph1h ph2h ph1b ph2b ph1a ph2a vdd 0 clkbuf
xhold ph1h ph2h vpp vdd 0 doubler cfly=0.5p
xreservoir vpp 0 vppcap

* OPEN-CIRCUIT COPY
* A hold unit with no load on the boost phases, which drive nothing else here.
xopen ph1b ph2b vopen vdd 0 doubler cfly=0.5p

* FORCED VPP
vforce force 0 pwl(0 0 200n 0 {tstart} {vlow} {tstart+tseg} {vlow} {tstart+tseg+50n} {vhigh})
rforce vpp force 100

.save v(vpp) v(vopen) i(vforce) i(vdd)
.tran 1n {tstart+2*tseg}
.meas tran pump_low_a avg i(vforce) from={tstart+settle*tclk} to={tstart+tseg}
.meas tran vpp_low_v avg v(vpp) from={tstart+settle*tclk} to={tstart+tseg}
.meas tran pump_high_a avg i(vforce) from={tstart+tseg+settle*tclk} to={tstart+2*tseg}
.meas tran vpp_high_v avg v(vpp) from={tstart+tseg+settle*tclk} to={tstart+2*tseg}
.meas tran supply_low_a avg i(vdd) from={tstart+settle*tclk} to={tstart+tseg}
.meas tran vopen_v avg v(vopen) from={tstart+2*tseg-5*tclk} to={tstart+2*tseg}
.end
