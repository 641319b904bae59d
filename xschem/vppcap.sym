v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
B 5 77.5 -12.5 82.5 -7.5 {name=VPP dir=inout}
L 7 60 -10 80 -10 {}
T {VPP} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=VSS dir=inout}
L 7 60 10 80 10 {}
T {VSS} 55 4 0 1 0.2 0.2 {}
T {vppcap} -40 -50 0 0 0.3 0.3 {}
T {@name} -40 34 0 0 0.2 0.2 {}
