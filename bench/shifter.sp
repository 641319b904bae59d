Huarail level shifter and driver from power-up, ten input cycles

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
tran 0.1n 13u 0 5n uic
meas tran supply find v(vdd) at=2.9u
meas tran rail find v(vpp_shifter) at=2.9u
let in_half = supply / 2
let out_half = rail / 2

* DELAY
* Every edge counts, the first one after power-up included, because the restore pair is
* not primed yet. The bootstrap nodes take about four cycles to charge to VDD, and the later
* edges are the slower ones at high VDD and low VPP.
let delay = 0
let edge = 1
while edge <= 10
  meas tran rise trig v(in) val=$&in_half td=2.9u rise=$&edge targ v(out) val=$&out_half td=2.9u rise=$&edge
  meas tran fall trig v(in) val=$&in_half td=2.9u fall=$&edge targ v(out) val=$&out_half td=2.9u fall=$&edge
  if edge = 1
    let delay_first_ns = 1e9 * rise
  end
  let delay = max(delay, max(rise, fall))
  let edge = edge + 1
end
let delay_ns = 1e9 * delay
echo "delay_ns = $&delay_ns"
echo "delay_first_ns = $&delay_first_ns"

* CHARGE
* One full cycle of the ninth input period, settled, from mid-low to mid-low.
meas tran vpp_charge integ i(vvpp_shifter) from=10.75u to=11.75u
let charge_pc = -1e12 * vpp_charge
echo "charge_pc = $&charge_pc"

* STATIC CURRENT
meas tran in_high_current avg i(vvpp_shifter) from=12.4u to=12.5u
meas tran in_low_current avg i(vvpp_shifter) from=12.9u to=13u
let istatic_na = 1e9 * max(abs(in_high_current), abs(in_low_current))
echo "istatic_na = $&istatic_na"

* WAVEFORMS FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata shifter.txt v(in) v(out) v(outb) v(gate)
.endc
.end
