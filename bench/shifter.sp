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

.control
save in out outb gate vdd vpp_shifter vvpp_shifter#branch
tran 0.1n 6u 0 5n uic
meas tran supply find v(vdd) at=2.9u
meas tran rail find v(vpp_shifter) at=2.9u
let in_half = supply / 2
let out_half = rail / 2

* DELAY
* Every edge counts, the first one after power-up included, because the
* restore pair is not primed yet.
meas tran rise1 trig v(in) val=$&in_half td=2.9u rise=1 targ v(out) val=$&out_half td=2.9u rise=1
meas tran fall1 trig v(in) val=$&in_half td=2.9u fall=1 targ v(out) val=$&out_half td=2.9u fall=1
meas tran rise2 trig v(in) val=$&in_half td=2.9u rise=2 targ v(out) val=$&out_half td=2.9u rise=2
meas tran fall2 trig v(in) val=$&in_half td=2.9u fall=2 targ v(out) val=$&out_half td=2.9u fall=2
meas tran rise3 trig v(in) val=$&in_half td=2.9u rise=3 targ v(out) val=$&out_half td=2.9u rise=3
meas tran fall3 trig v(in) val=$&in_half td=2.9u fall=3 targ v(out) val=$&out_half td=2.9u fall=3
let delay_ns = 1e9 * max(max(max(rise1, fall1), max(rise2, fall2)), max(rise3, fall3))
echo "delay_ns = $&delay_ns"
let delay_first_ns = 1e9 * rise1
echo "delay_first_ns = $&delay_first_ns"

* CHARGE
* One full cycle of the second input period, from mid-low to mid-low.
meas tran vpp_charge integ i(vvpp_shifter) from=3.75u to=4.75u
let charge_pc = -1e12 * vpp_charge
echo "charge_pc = $&charge_pc"

* STATIC CURRENT
meas tran in_high_current avg i(vvpp_shifter) from=5.4u to=5.5u
meas tran in_low_current avg i(vvpp_shifter) from=5.9u to=6u
let istatic_na = 1e9 * max(abs(in_high_current), abs(in_low_current))
echo "istatic_na = $&istatic_na"

* WAVEFORMS FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata shifter.txt v(in) v(out) v(outb) v(gate)
.endc
.end
