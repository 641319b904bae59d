v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 -100 40 -80 {lab=VPP}
N 40 -80 40 -50 {lab=VPP}
N 40 -20 40 20 {lab=MID}
N 40 80 40 100 {lab=VSS}
N 0 -50 0 50 {lab=IN}
N -60 0 0 0 {lab=IN}
N 40 0 200 0 {lab=MID}
N 200 -50 200 50 {lab=MID}
N 240 -20 240 20 {lab=GATE}
N 240 0 320 0 {lab=GATE}
N 240 -100 240 -80 {lab=VPP}
N 240 80 240 100 {lab=VSS}
N -60 -100 240 -100 {lab=VPP}
N -60 100 240 100 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -50 0 0 {name=MP1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 50 0 0 {name=MN1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -50 0 0 {name=MP2
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 50 0 0 {name=MN2
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 40 -50 0 1 {name=l1 lab=VPP}
C {lab_pin.sym} 40 50 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 240 -50 0 1 {name=l3 lab=VPP}
C {lab_pin.sym} 240 50 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 200 0 0 1 {name=l5 lab=MID}
C {ipin.sym} -60 0 0 0 {name=p1 lab=IN}
C {opin.sym} 320 0 0 0 {name=p2 lab=GATE}
C {iopin.sym} -60 -100 0 1 {name=p3 lab=VPP}
C {iopin.sym} -60 100 0 1 {name=p4 lab=VSS}
T {W 1u: small, its gate loads the shifter} -80 -160 0 0 0.2 0.2 {}
T {W 0.5u: small, its gate loads the shifter} -80 130 0 0 0.2 0.2 {}
T {W 20u: 10 pF gate rises in 13 ns at slow, 0 C} 200 -160 0 0 0.2 0.2 {}
T {W 10u: 10 pF gate falls in 7 ns at slow, 0 C} 200 130 0 0 0.2 0.2 {}
