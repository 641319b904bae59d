* Huarail sequencer with its kit buffers on VDDSEQ

.subckt sequencer_io CLK RST_N PD vpp_ok bias_en div_en pump_en boost assist gate_en READY TIMEOUT VDDSEQ VSS

* vpp_ok passes a kit buffer first, as the synchroniser's input cell would. Its slow edge made
* the RTL's input bridge chatter and the time step collapse.
xbuf_ok vpp_ok_seq vpp_ok VDDSEQ VSS sg13g2_buf_1
xlogic CLK RST_N PD vpp_ok_seq bias_en_a div_en_a pump_en_a boost_a assist_a gate_en_a ready_a timeout_a
+ VDDSEQ VSS huarail_sequencer

* OUTPUT BUFFERS
* They give the analog blocks real edges.
xbuf_bias bias_en bias_en_a VDDSEQ VSS sg13g2_buf_1
xbuf_div div_en div_en_a VDDSEQ VSS sg13g2_buf_1
xbuf_pump pump_en pump_en_a VDDSEQ VSS sg13g2_buf_1
xbuf_boost boost boost_a VDDSEQ VSS sg13g2_buf_1
xbuf_assist assist assist_a VDDSEQ VSS sg13g2_buf_1
xbuf_gate gate_en gate_en_a VDDSEQ VSS sg13g2_buf_1
xbuf_ready READY ready_a VDDSEQ VSS sg13g2_buf_2
xbuf_timeout TIMEOUT timeout_a VDDSEQ VSS sg13g2_buf_2

.ends sequencer_io
