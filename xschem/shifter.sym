v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT dir=out}
B 5 77.5 17.5 82.5 22.5 {name=OUTB dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDD dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VPP dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {IN} -55 -6 0 0 0.2 0.2 {}
T {OUT} 55 -26 0 1 0.2 0.2 {}
T {OUTB} 55 14 0 1 0.2 0.2 {}
T {VDD} -30 -55 0 0 0.2 0.2 {}
T {VPP} 10 -55 0 0 0.2 0.2 {}
T {VSS} -10 42 0 0 0.2 0.2 {}
T {@symname} -25 -30 0 0 0.25 0.25 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
