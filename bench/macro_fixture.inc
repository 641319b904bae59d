* Huarail whole-circuit fixture

* SUPPLIES
* The sequencer has its own source so its current can be told apart.
vdd vdd 0 pwl(0 0 200n {vdd})
vddseq vddseq 0 pwl(0 0 200n {vdd})
vddx vddx 0 pwl(0 0 200n {vdd})

* STIMULUS
* Pulse sources through kit buffers on the bench's own supply give the ports real edges.
* The clock starts at tclock, which a deck may set after this file.
.param tclock=0
vclk clk_src 0 pulse(0 {vdd} {tclock} 1n 1n {tclk/2-1n} {tclk} {nclk})
vrst rst_src 0 pwl(0 0 300n 0 301n {vdd})
xclk clk clk_src vddx 0 sg13g2_buf_4
xpd pd pd_src vddx 0 sg13g2_buf_1
xrst rst_n rst_src vddx 0 sg13g2_buf_1
* A deck that sets vref_level after this file moves VREF, since the last .param wins.
.param vref_level=0.6
vref vref_src 0 pwl(0 0 200n {vref_level})
rref vref_src vref 10k
* IBIAS comes from a PMOS mirror on the bench supply, so the pin never rises above VDD
* while the macro's bias switch is open.
iref bias_ref 0 100n
xbias_ref bias_ref bias_ref vddx vddx sg13_lv_pmos w=2u l=4u ng=1 m=1
xbias_out ibias bias_ref vddx vddx sg13_lv_pmos w=2u l=4u ng=1 m=1

* MACRO AND LOADS
xdut vdd vddseq 0 clk pd rst_n vref ibias vpp gate ready timeout huarail
iload vpp 0 pwl(0 0 200n {iload})
cgate gate 0 10p
cready ready 0 20f
ctimeout timeout 0 20f
