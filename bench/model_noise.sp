* Huarail detector noise with VPP between the thresholds, from .noise of the comparator and its divider
.param vref=0.6 vhold=2.455

* SUPPLIES
vvdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* VPP AND CONTROLS
vsource source 0 dc {vhold} ac 1
rsource source vpp 100
xreservoir vpp 0 vppcap
ven en 0 {vdd}
xshift_div en div_on div_enb vdd vpp 0 shifter

* REFERENCE AND BIAS
vref ref_source 0 {vref}
rref ref_source vref 10k
ibias 0 ibias 100n
rbias ibias 0 1g

* DETECTOR
xdivider vpp div_enb en tap vdd 0 divider
xcomparator tap vref ibias en vpp_ok vdd 0 comparator

* The latch's input pair output is the decision point, so its noise is referred to VPP
* through the gain at the lowest frequency. The tap noise alone shows that rhigh is noisy.
.control
noise v(xcomparator.right, xcomparator.left) vsource dec 10 10 1g
setplot noise1
let gain = onoise_spectrum[0] / inoise_spectrum[0]
setplot noise2
let latch_noise = onoise_total
echo "latch_noise_v = $&latch_noise"
echo "latch_gain_squared = $&noise1.gain"
noise v(tap) vsource dec 10 10 1g
setplot noise4
let tap_noise = onoise_total
echo "tap_noise_v = $&tap_noise"
.endc
.end
