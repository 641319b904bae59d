level detector: divider and comparator, fast edges and slow threshold ramps
.param vdd=1.2
.param vpp=2.5

* SUPPLIES
vvdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* VPP FROM THE RESERVOIR
* The wake edges come first, a 1.6 V/us ramp from 0 V and a 0.43 V step down with a 5 ns edge.
* Then 10 mV/us up and down through both thresholds, 0.2 V/us up for the loop delay,
* a flat hold at 2.455 V and power-down. Last, VPP falls to its rest level of 0.88 V.
* The levels up to power-down follow VREF, as the thresholds do.
.param vref=0.6 scale={vref/0.6}
vsource source 0 pwl(0 0 1u 0 2.625u {2.6*scale} 4u {2.6*scale} 4.005u {2.17*scale} 6u {2.17*scale}
+ 6.1125u {2.35*scale} 30u {2.35*scale} 51u {2.56*scale} 53u {2.56*scale} 74u {2.35*scale} 76u {2.35*scale}
+ 77.25u {2.6*scale} 80u {2.6*scale} 80.725u {2.455*scale} 130u {2.455*scale} 131u 0.88 150u 0.88)
rsource source vpp 100
creservoir vpp 0 60p

* CONTROLS
* ENB follows VPP down, then floats to 0.23 V once VPP is too low for the shifter to hold it.
venb enb_source 0 pwl(0 0 120u 0 120.01u 2.455 130u 2.455 131u 0.88 135u 0.23)
renb enb_source enb 5k
ven en_source 0 pwl(0 0 0.1u 0 0.101u {vdd} 120u {vdd} 120.001u 0)
xenbuf en en_source vlogic 0 sg13g2_buf_1

* REFERENCE AND BIAS
* The bias generator is gated with EN, so its current stops at power-down.
vref ref_source 0 {vref}
rref ref_source vref 10k
ibias 0 ibias pwl(0 100n 120u 100n 120.01u 0)
rbias ibias 0 1g

* DETECTOR
xdivider vpp enb en tap vdd 0 divider
xcomparator tap vref ibias en vpp_ok vdd 0 comparator
xsync sync vpp_ok vlogic 0 sg13g2_inv_1
xclockgate gate_enable vpp_ok vlogic 0 sg13g2_inv_1

.control
save vpp tap vpp_ok vdd vvdd#branch vsource#branch
tran 5n 150u

* TAP ERROR
* Largest deviation of the tap from its settled share of VPP, from VPP passing 1.8 V
* on the fast ramp to 2 us after the step. The share is taken at the end of the flat hold.
meas tran vpp_settled find v(vpp) at=119u
meas tran tap_settled find v(tap) at=119u
let share = tap_settled / vpp_settled
let deviation = abs(v(tap) - share * v(vpp))
meas tran window_start when v(vpp)=1.8 rise=1
meas tran tap_error max deviation from=$&window_start to=6u
let tap_error_mv = 1000 * tap_error
echo "tap_error_mv = $&tap_error_mv"

* THRESHOLDS AT 10 MV/US
meas tran supply find v(vdd) at=1u
let half = supply / 2
meas tran vth_high_v find v(vpp) when v(vpp_ok)=$&half rise=1 td=30u
meas tran vth_low_v find v(vpp) when v(vpp_ok)=$&half fall=1 td=53u

* LOOP DELAY AT 0.2 V/US
* Measured from VPP passing vth_high_v, the threshold of the 10 mV/us ramp.
meas tran crossing when v(vpp)=$&vth_high_v rise=1 td=76u
meas tran flipped when v(vpp_ok)=$&half rise=1 td=76u
let loop_delay_ns = 1e9 * (flipped - crossing)
echo "loop_delay_ns = $&loop_delay_ns"

* SUPPLY CURRENT
* The larger of the two output states: VPP_OK low at 2.35 V, high at 2.455 V.
meas tran ivdd_low avg i(vvdd) from=74.5u to=76u
meas tran ivdd_high avg i(vvdd) from=100u to=119u
let ivdd_ua = -1e6 * (ivdd_low + ivdd_high - abs(ivdd_low - ivdd_high)) / 2
echo "ivdd_ua = $&ivdd_ua"

* POWER-DOWN
meas tran ivdd_off avg i(vvdd) from=125u to=129.9u
let ivdd_pd_na = -1e9 * ivdd_off
echo "ivdd_pd_na = $&ivdd_pd_na"
meas tran tap_off find v(tap) at=129.9u
let tap_off_mv = 1000 * abs(tap_off)
echo "tap_off_mv = $&tap_off_mv"
meas tran vpp_ok_off find v(vpp_ok) at=129.9u
let vpp_ok_off_mv = 1000 * abs(vpp_ok_off)
echo "vpp_ok_off_mv = $&vpp_ok_off_mv"

* POWER-DOWN AT REST
* The top switch conducts here, so only the guard keeps the divider from drawing current.
meas tran idiv_rest avg i(vsource) from=145u to=150u
let idiv_rest_na = -1e9 * idiv_rest
echo "idiv_rest_na = $&idiv_rest_na"
meas tran tap_rest find v(tap) at=150u
let tap_rest_mv = 1000 * abs(tap_rest)
echo "tap_rest_mv = $&tap_rest_mv"
.endc
.end
