* Huarail top level

.subckt huarail VDD VDDSEQ VSS CLK PD RST_N VREF IBIAS VPP GATE READY TIMEOUT

* SEQUENCER
* The RTL runs in Icarus behind bridges, and kit buffers on the sequencer's own supply
* give the analog blocks real edges. The input bridge has one threshold, because an
* unknown level between two thresholds gives Icarus two posedges for one clock edge.
* vpp_ok passes a kit buffer first: its slow edge at a single threshold made the bridge
* chatter and the time step collapse.
xbuf_ok vpp_ok_seq vpp_ok VDDSEQ VSS sg13g2_buf_1
aseq_in [CLK RST_N PD vpp_ok_seq] [clk_d rst_n_d pd_d vpp_ok_d] huarail_in
aseq [clk_d rst_n_d pd_d vpp_ok_d] [bias_en_d div_en_d pump_en_d boost_d assist_d gate_en_d ready_d timeout_d] huarail_sequencer
aseq_out [bias_en_d div_en_d pump_en_d boost_d assist_d gate_en_d ready_d timeout_d]
+ [bias_en_a div_en_a pump_en_a boost_a assist_a gate_en_a ready_a timeout_a] huarail_out
.model huarail_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model huarail_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
.model huarail_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)

xbuf_bias bias_en bias_en_a VDDSEQ VSS sg13g2_buf_1
xbuf_div div_en div_en_a VDDSEQ VSS sg13g2_buf_1
xbuf_pump pump_en pump_en_a VDDSEQ VSS sg13g2_buf_1
xbuf_boost boost boost_a VDDSEQ VSS sg13g2_buf_1
xbuf_assist assist assist_a VDDSEQ VSS sg13g2_buf_1
xbuf_gate gate_en gate_en_a VDDSEQ VSS sg13g2_buf_1
xbuf_ready READY ready_a VDDSEQ VSS sg13g2_buf_2
xbuf_timeout TIMEOUT timeout_a VDDSEQ VSS sg13g2_buf_2

* PUMP
* The assist unit runs with the boost pair in RAMP and alone in CONNECT until vpp_ok
* rises again, so VPP recovers from the gate's charge share at twice the hold unit's rate.
xclkbuf CLK pump_en vpp_ok boost assist ph1h ph2h ph1b ph2b ph1a ph2a VDD VSS clkbuf
xhold ph1h ph2h VPP VDD VSS doubler cfly=0.5p
xboost1 ph1b ph2b VPP VDD VSS doubler cfly=1p
xboost2 ph1b ph2b VPP VDD VSS doubler cfly=1p
xassist ph1a ph2a VPP VDD VSS doubler cfly=1p
xreservoir VPP VSS vppcap

* DETECTOR
xshift_div div_en div_on div_enb VDD VPP VSS shifter
xdivider VPP div_enb div_en tap VDD VSS divider
xcomparator tap VREF IBIAS bias_en vpp_ok VDD VSS comparator

* GATE PATH
xshift_gate gate_en gate_drive gate_driveb VDD VPP VSS shifter
xdriver gate_drive GATE VPP VSS driver

* WIRE LOADS
* Estimated for runs of 50 to 300 um between blocks at about 0.2 fF/um, before any layout.
xwire_clk CLK VSS cparasitic C=30f
xwire_vpp VPP VSS cparasitic C=60f
xwire_gate GATE VSS cparasitic C=40f
xwire_ph1h ph1h VSS cparasitic C=20f
xwire_ph2h ph2h VSS cparasitic C=20f
xwire_ph1b ph1b VSS cparasitic C=40f
xwire_ph2b ph2b VSS cparasitic C=40f
xwire_ph1a ph1a VSS cparasitic C=20f
xwire_ph2a ph2a VSS cparasitic C=20f
xwire_ok vpp_ok VSS cparasitic C=20f
xwire_tap tap VSS cparasitic C=5f
xwire_bias bias_en VSS cparasitic C=20f
xwire_div div_en VSS cparasitic C=20f
xwire_pump pump_en VSS cparasitic C=20f
xwire_boost boost VSS cparasitic C=20f
xwire_assist assist VSS cparasitic C=20f
xwire_gate_en gate_en VSS cparasitic C=20f
xwire_enb div_enb VSS cparasitic C=10f
xwire_drive gate_drive VSS cparasitic C=10f

.ends huarail
