* Huarail detector: VPP ramps of several slopes through both thresholds
.param vref=0.6

* SUPPLIES
vvdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* VPP FROM THE RESERVOIR
* Rising ramps at 0.01, 0.1, 0.3 and 1 V/us and falling ramps at 0.01, 0.1, 0.3 and 0.03 V/us,
* with 1 us flats between them. The falling ramps run far below the threshold, because the
* comparator's falling edge lags by up to a microsecond.
vsource source 0 pwl(0 0 1u 0 3u 2.36 5u 2.36 23u 2.54 24u 2.54 42u 2.36 43u 2.36 45.4u 2.60
+ 46.4u 2.60 50.4u 2.20 51.4u 2.20 53u 2.68 54u 2.68 56.4u 1.96 57.4u 1.96 58.2u 2.76 59.2u 2.76
+ 59.4u 2.52 60.4u 2.52 69.4u 2.25 70u 2.25)
rsource source vpp 100
xreservoir vpp 0 vppcap

* CONTROLS
ven en_source 0 pwl(0 0 0.1u 0 0.101u {vdd})
xenbuf en en_source vlogic 0 sg13g2_buf_1
xshift_div en div_on div_enb vdd vpp 0 shifter

* REFERENCE AND BIAS
vref ref_source 0 {vref}
rref ref_source vref 10k
ibias 0 ibias 100n
rbias ibias 0 1g

* DETECTOR
xdivider vpp div_enb en tap vdd 0 divider
xcomparator tap vref ibias en vpp_ok vdd 0 comparator
xsync sync vpp_ok vlogic 0 sg13g2_inv_1
xclockgate gate_enable vpp_ok vlogic 0 sg13g2_inv_1

.control
save vpp vpp_ok vvdd#branch vsource#branch
tran 5n 70u
set wr_singlescale
set wr_vecnames
wrdata detector.txt vpp vpp_ok i(vvdd) i(vsource)
.endc
.end
