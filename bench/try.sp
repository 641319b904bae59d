driver quick look
.param vpp=2.5
vvpp vpp 0 {vpp}
vin in 0 pulse(0 {vdd} 10n 0.2n 0.2n 20n 40n)
xdut in gate vpp 0 driver
cg gate 0 10p
.tran 0.1n 100n
.meas tran tr trig v(in) val={vdd/2} rise=1 targ v(gate) val={vpp/2} rise=1
.end
