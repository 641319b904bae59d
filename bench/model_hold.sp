* Huarail hold unit with VPP forced at two levels of the hold range, the open-circuit voltage of a unit, and the gated pump's idle current
.param tclk=50n tstart=300n settle=4 average=6 open=15 idle=12
.param vlow=2.3 vhigh=2.6 vhold=2.45
.param tseg={(settle+average)*tclk}
.param tidle={tstart+tseg+open*tclk}

* SUPPLIES
vdd vdd 0 pwl(0 0 200n {vdd})
vddx vddx 0 pwl(0 0 200n {vdd})

* STIMULUS
vclk clk_src 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2-1n} {tclk})
* The boost phases run the open-circuit copy in the second segment only, so the supply
* current of the first segment is that of the hold unit alone. The copy needs about 15 cycles to settle.
* In the third segment vpp_ok gates the pump as in hold.
ven en_src 0 pwl(0 0 250n 0 251n {vdd})
vboost boost_src 0 pwl(0 0 {tstart+tseg+tclk/2} 0 {tstart+tseg+tclk/2+1n} {vdd} {tidle+tclk/2} {vdd} {tidle+tclk/2+1n} 0)
vok ok_src 0 pwl(0 0 {tidle+tclk/2} 0 {tidle+tclk/2+1n} {vdd})
voff off_src 0 0
xclk clk clk_src vddx 0 sg13g2_buf_4
xen pump_en en_src vddx 0 sg13g2_buf_1
xboost boost boost_src vddx 0 sg13g2_buf_1
xassist_en assist off_src vddx 0 sg13g2_buf_1
xok vpp_ok ok_src vddx 0 sg13g2_buf_1

* PUMP
xclkbuf clk pump_en vpp_ok boost assist ph1h ph2h ph1b ph2b ph1a ph2a vdd 0 clkbuf
xhold ph1h ph2h vpp vdd 0 doubler cfly=0.5p
xreservoir vpp 0 vppcap

* OPEN-CIRCUIT COPY
* A hold unit with no load on the boost phases, which drive nothing else here.
xopen ph1b ph2b vopen vdd 0 doubler cfly=0.5p

* FORCED VPP
vforce force 0 pwl(0 0 200n 0 {tstart} {vlow} {tstart+tseg} {vlow} {tstart+tseg+50n} {vhigh}
+ {tidle} {vhigh} {tidle+50n} {vhold})
rforce vpp force 100

* RUN
* The idle current is taken over the second half of the gated segment, after most of the tail of the last burst.
.save v(vpp) v(vopen) i(vforce) i(vdd)
.tran 1n {tidle+idle*tclk}
.meas tran pump_low_a avg i(vforce) from={tstart+settle*tclk} to={tstart+tseg}
.meas tran vpp_low_v avg v(vpp) from={tstart+settle*tclk} to={tstart+tseg}
.meas tran pump_high_a avg i(vforce) from={tidle-average*tclk} to={tidle}
.meas tran vpp_high_v avg v(vpp) from={tidle-average*tclk} to={tidle}
.meas tran supply_low_a avg i(vdd) from={tstart+settle*tclk} to={tstart+tseg}
.meas tran vopen_v avg v(vopen) from={tidle-5*tclk} to={tidle}
.meas tran idle_a avg i(vdd) from={tidle+idle*tclk/2} to={tidle+idle*tclk}
.end
