v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {70.7u square: 7.5 pF, under the 8 pF kit cell} 50 -25 0 0 0.2 0.2 {}
T {as C1} 250 -25 0 0 0.2 0.2 {}
T {as C1} 450 -25 0 0 0.2 0.2 {}
T {as C1} 650 -25 0 0 0.2 0.2 {}
T {as C1} 850 -25 0 0 0.2 0.2 {}
T {as C1} 1050 -25 0 0 0.2 0.2 {}
T {as C1} 1250 -25 0 0 0.2 0.2 {}
T {as C1} 1450 -25 0 0 0.2 0.2 {}
T {VPP wiring} 1750 -25 0 0 0.2 0.2 {}
N 0 -30 0 -50 {lab=VPP}
N 0 30 0 50 {lab=VSS}
N 200 -30 200 -50 {lab=VPP}
N 200 30 200 50 {lab=VSS}
N 400 -30 400 -50 {lab=VPP}
N 400 30 400 50 {lab=VSS}
N 600 -30 600 -50 {lab=VPP}
N 600 30 600 50 {lab=VSS}
N 800 -30 800 -50 {lab=VPP}
N 800 30 800 50 {lab=VSS}
N 1000 -30 1000 -50 {lab=VPP}
N 1000 30 1000 50 {lab=VSS}
N 1200 -30 1200 -50 {lab=VPP}
N 1200 30 1200 50 {lab=VSS}
N 1400 -30 1400 -50 {lab=VPP}
N 1400 30 1400 50 {lab=VSS}
N 1700 -30 1700 -50 {lab=VPP}
N 1700 30 1700 50 {lab=VSS}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=VPP}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -50 0 1 {name=l1 lab=VPP}
C {lab_pin.sym} 0 50 0 1 {name=l2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 -50 0 1 {name=l3 lab=VPP}
C {lab_pin.sym} 200 50 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C3
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 -50 0 1 {name=l5 lab=VPP}
C {lab_pin.sym} 400 50 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C4
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 -50 0 1 {name=l7 lab=VPP}
C {lab_pin.sym} 600 50 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C5
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 -50 0 1 {name=l9 lab=VPP}
C {lab_pin.sym} 800 50 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C6
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 -50 0 1 {name=l11 lab=VPP}
C {lab_pin.sym} 1000 50 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C7
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 -50 0 1 {name=l13 lab=VPP}
C {lab_pin.sym} 1200 50 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C8
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1400 -50 0 1 {name=l15 lab=VPP}
C {lab_pin.sym} 1400 50 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=CPVPP
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 1700 -50 0 1 {name=l17 lab=VPP}
C {lab_pin.sym} 1700 50 0 1 {name=l18 lab=VSS}
