v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 -60 130 60 130 {}
L 4 -60 -110 -60 130 {}
L 4 60 -110 60 130 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=CLK dir=in}
L 7 -80 -90 -60 -90 {}
T {CLK} -55 -96 0 0 0.2 0.2 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=PUMP_EN dir=in}
L 7 -80 -70 -60 -70 {}
T {PUMP_EN} -55 -76 0 0 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VPP_OK dir=in}
L 7 -80 -50 -60 -50 {}
T {VPP_OK} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=BOOST dir=in}
L 7 -80 -30 -60 -30 {}
T {BOOST} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ASSIST dir=in}
L 7 -80 -10 -60 -10 {}
T {ASSIST} -55 -16 0 0 0.2 0.2 {}
B 5 77.5 -92.5 82.5 -87.5 {name=PH1H dir=out}
L 7 60 -90 80 -90 {}
T {PH1H} 55 -96 0 1 0.2 0.2 {}
B 5 77.5 -72.5 82.5 -67.5 {name=PH2H dir=out}
L 7 60 -70 80 -70 {}
T {PH2H} 55 -76 0 1 0.2 0.2 {}
B 5 77.5 -52.5 82.5 -47.5 {name=PH1B dir=out}
L 7 60 -50 80 -50 {}
T {PH1B} 55 -56 0 1 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=PH2B dir=out}
L 7 60 -30 80 -30 {}
T {PH2B} 55 -36 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=PH1A dir=out}
L 7 60 -10 80 -10 {}
T {PH1A} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=PH2A dir=out}
L 7 60 10 80 10 {}
T {PH2A} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=VDD dir=inout}
L 7 60 30 80 30 {}
T {VDD} 55 24 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=VSS dir=inout}
L 7 60 50 80 50 {}
T {VSS} 55 44 0 1 0.2 0.2 {}
T {clkbuf} -40 -130 0 0 0.3 0.3 {}
T {@name} -40 134 0 0 0.2 0.2 {}
