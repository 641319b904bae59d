* Huarail gate path: shifter and driver charging and discharging the 10 pF gate from a held VPP
.param vhold=2.45 tedge=0.3u

* SUPPLIES
vvdd vdd 0 pwl(0 0 200n {vdd})
vlogic vlogic 0 pwl(0 0 200n {vdd})
vsource source 0 pwl(0 0 200n {vhold})
rsource source vpp 10

* GATE PATH
ven en_source 0 pwl(0 0 {tedge} 0 {tedge+1n} {vdd} {3*tedge} {vdd} {3*tedge+1n} 0)
xenbuf gate_en en_source vlogic 0 sg13g2_buf_1
xshift_gate gate_en gate_drive gate_driveb vdd vpp 0 shifter
xdriver gate_drive gate vpp 0 driver
cgate gate 0 10p

.tran 0.1n {5*tedge} 0 2n
.meas tran enable_up when v(gate_en)='vdd/2' rise=1 td={tedge-50n}
.meas tran gate_10 when v(gate)='0.1*vhold' rise=1 td={tedge-50n}
.meas tran gate_90 when v(gate)='0.9*vhold' rise=1 td={tedge-50n}
.meas tran gate_charge integ i(vsource) from={tedge} to={tedge+200n}
.meas tran enable_down when v(gate_en)='vdd/2' fall=1 td={3*tedge-50n}
.meas tran gate_down_90 when v(gate)='0.9*vhold' fall=1 td={3*tedge-50n}
.meas tran gate_down_10 when v(gate)='0.1*vhold' fall=1 td={3*tedge-50n}
.end
