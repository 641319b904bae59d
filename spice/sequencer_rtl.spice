* Huarail sequencer logic from the RTL, in Icarus

* The input bridge has one threshold, because an unknown level between two thresholds gives
* Icarus two posedges for one clock edge. VDD and VSS are unused: the bridges take the deck's vdd.
.subckt huarail_sequencer clk rst_n pd vpp_ok bias_en div_en pump_en boost assist gate_en ready timeout VDD VSS
aseq_in [clk rst_n pd vpp_ok] [clk_d rst_n_d pd_d vpp_ok_d] huarail_in
aseq [clk_d rst_n_d pd_d vpp_ok_d] [bias_en_d div_en_d pump_en_d boost_d assist_d gate_en_d ready_d timeout_d] sequencer_rtl
aseq_out [bias_en_d div_en_d pump_en_d boost_d assist_d gate_en_d ready_d timeout_d]
+ [bias_en div_en pump_en boost assist gate_en ready timeout] huarail_out
.model huarail_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
.model huarail_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)
.ends huarail_sequencer
