* Huarail top level

.subckt huarail VDD VDDSEQ VSS CLK PD RST_N VREF IBIAS VPP GATE READY TIMEOUT

* SEQUENCER
* A deck includes sequencer_io from the RTL in Icarus (spice/sequencer_rtl.spice), or from the
* always-on cells, the header and the synthesised logic (spice/sequencer_cells.spice).
xsequencer CLK RST_N PD vpp_ok bias_en div_en pump_en boost assist gate_en READY TIMEOUT VDDSEQ VSS sequencer_io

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
