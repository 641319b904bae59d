Huarail level shifter and driver from power-up, three input cycles

* SUPPLIES
* VPP comes up after VDD, as the pump brings it up in the macro. The shifter
* and the driver have their own VPP sources so that the shifter's charge is
* measured alone.
vdd vdd 0 pwl(0 0 1u {vdd})
vvpp_shifter vpp_shifter 0 pwl(0 0 1u 0 2u {vpp})
vvpp_driver vpp_driver 0 pwl(0 0 1u 0 2u {vpp})

* INPUT
vsource source 0 pulse(0 {vdd} 3u 1n 1n 499n 1u)
xbuffer in source vdd 0 sg13g2_buf_1

* SHIFTER, DRIVER AND HEADER GATE
xshifter in out outb vdd vpp_shifter 0 shifter
xdriver out gate vpp_driver 0 driver
cgate gate 0 10p

.save v(in) v(out) i(vvpp_shifter)
.tran 0.1n 6u 0 5n uic

* DELAY
* Every edge counts, the first one after power-up included, because the
* restore pair is not primed yet.
.meas tran rise1 trig v(in) val={vdd/2} td=2.9u rise=1 targ v(out) val={vpp/2} td=2.9u rise=1
.meas tran fall1 trig v(in) val={vdd/2} td=2.9u fall=1 targ v(out) val={vpp/2} td=2.9u fall=1
.meas tran rise2 trig v(in) val={vdd/2} td=2.9u rise=2 targ v(out) val={vpp/2} td=2.9u rise=2
.meas tran fall2 trig v(in) val={vdd/2} td=2.9u fall=2 targ v(out) val={vpp/2} td=2.9u fall=2
.meas tran rise3 trig v(in) val={vdd/2} td=2.9u rise=3 targ v(out) val={vpp/2} td=2.9u rise=3
.meas tran fall3 trig v(in) val={vdd/2} td=2.9u fall=3 targ v(out) val={vpp/2} td=2.9u fall=3
.meas tran delay_ns param='max(max(max(rise1, fall1), max(rise2, fall2)), max(rise3, fall3))*1e9'
.meas tran delay_first_ns param='rise1*1e9'

* CHARGE
* One full cycle of the second input period, from mid-low to mid-low.
.meas tran vpp_charge integ i(vvpp_shifter) from=3.75u to=4.75u
.meas tran charge_pc param='-vpp_charge*1e12'

* STATIC CURRENT
.meas tran in_high_current avg i(vvpp_shifter) from=5.4u to=5.5u
.meas tran in_low_current avg i(vvpp_shifter) from=5.9u to=6u
.meas tran istatic_na param='max(abs(in_high_current), abs(in_low_current))*1e9'
.end
