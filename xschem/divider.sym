v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VPP dir=inout}
L 4 -100 -60 -80 -60 {}
T {VPP} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ENB dir=in}
L 4 -100 -20 -80 -20 {}
T {ENB} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=EN dir=in}
L 4 -100 20 -80 20 {}
T {EN} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=TAP dir=out}
L 4 100 -60 80 -60 {}
T {TAP} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VDD dir=inout}
L 4 100 -20 80 -20 {}
T {VDD} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
L 4 100 20 80 20 {}
T {VSS} 75 14 0 1 0.2 0.2 {}
T {@symname} -80 85 0 0 0.2 0.2 {}
T {@name} -80 -100 0 0 0.2 0.2 {}
