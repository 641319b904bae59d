* Huarail rail: precharge level, all units pumping from it, then the rail discharged with the pump idle
.param tclk=50n tclock=1u nramp=36 isink=50u tsink=300n

* SUPPLIES
vdd vdd 0 pwl(0 0 200n {vdd})
vddx vddx 0 pwl(0 0 200n {vdd})

* STIMULUS
* vpp_ok rises while CLK is high, so the pump stops at the next rising edge, and the clock
* buffer idles as in hold while the rail is discharged.
.param tidle={tclock+nramp*tclk-tclk/2}
vclk clk_src 0 pulse(0 {vdd} {tclock} 1n 1n {tclk/2-1n} {tclk})
ven en_src 0 pwl(0 0 {tclock-100n} 0 {tclock-99n} {vdd})
vok ok_src 0 pwl(0 0 {tidle} 0 {tidle+1n} {vdd})
vdiv div_src 0 pwl(0 0 300n 0 301n {vdd})
vgate gate_src 0 0
xclk clk clk_src vddx 0 sg13g2_buf_4
xen pump_en en_src vddx 0 sg13g2_buf_1
xboost boost en_src vddx 0 sg13g2_buf_1
xassist_en assist en_src vddx 0 sg13g2_buf_1
xok vpp_ok ok_src vddx 0 sg13g2_buf_1
xdiv div_en div_src vddx 0 sg13g2_buf_1
xgate gate_en gate_src vddx 0 sg13g2_buf_1

* PUMP
xclkbuf clk pump_en vpp_ok boost assist ph1h ph2h ph1b ph2b ph1a ph2a vdd 0 clkbuf
xhold ph1h ph2h vpp vdd 0 doubler cfly=0.5p
xboost1 ph1b ph2b vpp vdd 0 doubler cfly=1p
xboost2 ph1b ph2b vpp vdd 0 doubler cfly=1p
xassist ph1a ph2a vpp vdd 0 doubler cfly=1p
xreservoir vpp 0 vppcap

* EVERYTHING ELSE ON VPP
xshift_div div_en div_on div_enb vdd vpp 0 shifter
xdivider vpp div_enb div_en tap vdd 0 divider
xshift_gate gate_en gate_drive gate_driveb vdd vpp 0 shifter
xdriver gate_drive gate vpp 0 driver
cgate gate 0 10p

* LOADS
.param tsinkstart={tclock+nramp*tclk+100n}
iload vpp 0 pwl(0 0 200n 1u)
isink vpp 0 pwl(0 0 {tsinkstart} 0 {tsinkstart+1n} {isink} {tsinkstart+tsink} {isink} {tsinkstart+tsink+1n} 0)

.tran 1n {tsinkstart+tsink+50n}

.control
save vpp
run
set wr_singlescale
set wr_vecnames
wrdata rail.txt vpp
.endc
.end
