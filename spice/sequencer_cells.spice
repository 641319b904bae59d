* Huarail sequencer on the kit's cells: always-on control on VDDSEQ, logic on its switched rail

.subckt sequencer_io CLK RST_N PD vpp_ok bias_en div_en pump_en boost assist gate_en READY TIMEOUT VDDSEQ VSS

* SWITCHED RAIL
xswitch sleep VDDSW VDDSEQ VSS seqswitch
xbuf_ok vpp_ok_seq vpp_ok VDDSW VSS sg13g2_buf_1
xlogic gclk logic_rst_n PD vpp_ok_seq bias_en_n div_en_n pump_en_n boost_n assist_n gate_en_n ready_n timeout_n
+ idle clock_stop VDDSW VSS huarail_sequencer

* SLEEP LATCH
* Reset-dominant NOR latch: PD low or RST_N low clears sleep at once. idle is isolated high while
* pg is low, because the logic is then held in its resting reset.
xstop stop PD RST_N VDDSEQ VSS sg13g2_nand2_1
xsleep_set sleep_n idle pg_n sleep VDDSEQ VSS sg13g2_nor3_1
xsleep_reset sleep stop sleep_n VDDSEQ VSS sg13g2_nor2_1

* CLOCK GATE
* Open while pg is low, so the power-good pair gets its edges, and shut in sleep.
xenable gate_enable clock_stop pg sleep VDDSEQ VSS sg13g2_a21oi_1
xgate gclk CLK gate_enable VDDSEQ VSS sg13g2_lgcp_1

* POWER GOOD
* The reset gates and the isolation gates are NOR3 cells with sleep or pg_n on two inputs, so two off
* PMOS stand in series in each while asleep. One leaks 1.3 nA there at fast_hot against 4.8 nA for a
* NOR2, and with the shared RST_N inverter they take about 35 nA off the sleep current.
xrst_n_inv rst RST_N VDDSEQ VSS sg13g2_inv_1
xpg_reset pg_rst_n sleep sleep rst VDDSEQ VSS sg13g2_nor3_1
xpg_first pg_first gclk VDDSEQ pg_rst_n VDDSEQ VSS sg13g2_dfrbpq_1
xpg pg pg_n gclk pg_first pg_rst_n VDDSEQ VSS sg13g2_dfrbp_1
xlogic_reset logic_rst_n pg_n pg_n rst VDDSEQ VSS sg13g2_nor3_1

* ISOLATION
* The logic's outputs are active low and read as OFF while pg is low.
xiso_bias bias_en pg_n pg_n bias_en_n VDDSEQ VSS sg13g2_nor3_1
xiso_div div_en pg_n pg_n div_en_n VDDSEQ VSS sg13g2_nor3_1
xiso_pump pump_en pg_n pg_n pump_en_n VDDSEQ VSS sg13g2_nor3_1
xiso_boost boost pg_n pg_n boost_n VDDSEQ VSS sg13g2_nor3_1
xiso_assist assist pg_n pg_n assist_n VDDSEQ VSS sg13g2_nor3_1
xiso_gate gate_en pg_n pg_n gate_en_n VDDSEQ VSS sg13g2_nor3_1
xiso_ready READY pg_n pg_n ready_n VDDSEQ VSS sg13g2_nor3_1
xiso_timeout TIMEOUT pg_n pg_n timeout_n VDDSEQ VSS sg13g2_nor3_1

* WIRE LOADS
xwire_sleep sleep VSS cparasitic C=10f
xwire_gclk gclk VSS cparasitic C=20f
xwire_pg_n pg_n VSS cparasitic C=15f

.ends sequencer_io
