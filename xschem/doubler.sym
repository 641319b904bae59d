v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @cfly=1p @symname cfly=@cfly"
template="name=x1 cfly=1p"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=PH1 dir=in}
L 7 -80 -40 -60 -40 {}
T {PH1} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PH2 dir=in}
L 7 -80 -20 -60 -20 {}
T {PH2} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=VOUT dir=out}
L 7 60 -40 80 -40 {}
T {VOUT} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VDD dir=inout}
L 7 60 -20 80 -20 {}
T {VDD} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=VSS dir=inout}
L 7 60 0 80 0 {}
T {VSS} 55 -6 0 1 0.2 0.2 {}
T {doubler} -40 -80 0 0 0.3 0.3 {}
T {@name} -40 64 0 0 0.2 0.2 {}
T {The @cfly=1p token writes the default onto the .subckt line of the netlisted schematic.} -60 90 0 0 0.15 0.15 {}
