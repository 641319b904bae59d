* Huarail sequencer from its RTL in Icarus, with kit buffers on VDDSEQ

.subckt sequencer_io CLK RST_N PD vpp_ok bias_en div_en pump_en boost assist gate_en READY TIMEOUT VDDSEQ VSS

* vpp_ok passes a kit buffer first, as the synchroniser's input cell would. Its slow edge made
* the RTL's input bridge chatter and the time step collapse.
xbuf_ok vpp_ok_seq vpp_ok VDDSEQ VSS sg13g2_buf_1

* RTL
* The input bridge has one threshold, because an unknown level between two thresholds gives
* Icarus two posedges for one clock edge. The bridges take the deck's vdd.
aseq_in [CLK RST_N PD vpp_ok_seq] [clk_d rst_n_d pd_d vpp_ok_d] huarail_in
aseq [clk_d rst_n_d pd_d vpp_ok_d] [bias_en_d div_en_d pump_en_d boost_d assist_d gate_en_d ready_d timeout_d] sequencer_rtl
aseq_out [bias_en_d div_en_d pump_en_d boost_d assist_d gate_en_d ready_d timeout_d]
+ [bias_en_a div_en_a pump_en_a boost_a assist_a gate_en_a ready_a timeout_a] huarail_out
.model huarail_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
.model huarail_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)

* OUTPUT BUFFERS
* They stand for the isolation gates and give the analog blocks real edges.
xbuf_bias bias_en bias_en_a VDDSEQ VSS sg13g2_buf_1
xbuf_div div_en div_en_a VDDSEQ VSS sg13g2_buf_1
xbuf_pump pump_en pump_en_a VDDSEQ VSS sg13g2_buf_1
xbuf_boost boost boost_a VDDSEQ VSS sg13g2_buf_1
xbuf_assist assist assist_a VDDSEQ VSS sg13g2_buf_1
xbuf_gate gate_en gate_en_a VDDSEQ VSS sg13g2_buf_1
xbuf_ready READY ready_a VDDSEQ VSS sg13g2_buf_2
xbuf_timeout TIMEOUT timeout_a VDDSEQ VSS sg13g2_buf_2

.ends sequencer_io
