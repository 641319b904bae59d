* Huarail pump start-up and open-circuit ratio
.param tclk=50n tstart=500n ncycles=200 nsettled=40

* SUPPLIES
vdd vdd 0 pwl(0 0 200n {vdd})
vddx vddx 0 pwl(0 0 200n {vdd})

* STIMULUS
vclk clk_src 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2-1n} {tclk})
ven en_src 0 pwl(0 0 300n 0 301n {vdd})
vok ok_src 0 0
xclk clk clk_src vddx 0 sg13g2_buf_4
xen pump_en en_src vddx 0 sg13g2_buf_1
xboost boost en_src vddx 0 sg13g2_buf_1
xassist_en assist en_src vddx 0 sg13g2_buf_1
xok vpp_ok ok_src vddx 0 sg13g2_buf_1

* PUMP UNDER LOAD
* The sink follows the supply ramp, because a real load cannot pull VPP below VSS.
xclkbuf clk pump_en vpp_ok boost assist ph1h ph2h ph1b ph2b ph1a ph2a vdd 0 clkbuf
xhold ph1h ph2h vpp vdd 0 doubler cfly=0.5p
xboost1 ph1b ph2b vpp vdd 0 doubler cfly=1p
xboost2 ph1b ph2b vpp vdd 0 doubler cfly=1p
xassist ph1a ph2a vpp vdd 0 doubler cfly=1p
xreservoir vpp 0 vppcap
iload vpp 0 pwl(0 0 200n 1u)
cgate vpp 0 10p

* OPEN-CIRCUIT COPY
* One more unit on the boost phases, with no reservoir and no load, settles within a few cycles.
* It adds 1.1 pF to the load of the boost drivers.
xopen ph1b ph2b vopen vdd 0 doubler cfly=0.5p

* RUN
.save v(vpp) v(vopen)
.tran 1n {tstart+ncycles*tclk+5n}
.meas tran start_v find v(vpp) at={tstart+ncycles*tclk}
.meas tran vpp_max_v max v(vpp)
.meas tran vopen_v avg v(vopen) from={tstart+(ncycles-nsettled)*tclk} to={tstart+ncycles*tclk}
.meas tran open_ratio param='vopen_v/vdd'
.end
