v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VPP}
C {ipin.sym} -200 40 0 0 {name=p2 lab=ENB}
C {ipin.sym} -200 80 0 0 {name=p5 lab=EN}
C {opin.sym} -200 120 0 0 {name=p3 lab=TAP}
C {iopin.sym} -200 160 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 200 0 0 {name=p4 lab=VSS}
T {SWITCHES AND GUARD} 40 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=MTOP
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=MID}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=VPP}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VPP}
T {W 80u: with MGUARD, the step error of one 30u switch} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MCLEARTOP
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=TOP}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {W 1u: drains 10 pF in well under 1 us} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MCLEARTAP
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -30 0 1 {name=l9 lab=TAP}
C {lab_pin.sym} 680 0 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 720 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l12 lab=VSS}
T {W 1u: small, its leakage loads the tap} 640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MGUARD
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 1 {name=l47 lab=MID}
C {lab_pin.sym} 980 0 0 0 {name=l48 lab=GUARD}
C {lab_pin.sym} 1020 30 0 1 {name=l49 lab=TOP}
C {lab_pin.sym} 1020 0 0 1 {name=l50 lab=VPP}
T {W 80u: off, gate at VDD, while VPP is below VDD} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MGUARDP
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -30 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l52 lab=EN}
C {lab_pin.sym} 1320 30 0 1 {name=l53 lab=GUARD}
C {lab_pin.sym} 1320 0 0 1 {name=l54 lab=VDD}
T {guard driver: hv, pA off-leakage at fast, 85 C} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MGUARDN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 1 {name=l55 lab=GUARD}
C {lab_pin.sym} 1580 0 0 0 {name=l56 lab=EN}
C {lab_pin.sym} 1620 30 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l58 lab=VSS}
T {guard driver: hv, pA off-leakage at fast, 85 C} 1540 50 0 0 0.2 0.2 {}
T {UPPER STRING} 40 150 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 100 240 0 0 {name=R1
w=0.5u
l=260u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 210 0 0 {name=l13 lab=TOP}
C {lab_pin.sym} 100 270 0 0 {name=l14 lab=UPPER1}
T {upper segment, 842 kOhm} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 240 0 0 {name=R2
w=0.5u
l=260u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 210 0 0 {name=l15 lab=UPPER1}
C {lab_pin.sym} 400 270 0 0 {name=l16 lab=UPPER2}
T {upper segment, 842 kOhm} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 240 0 0 {name=R3
w=0.5u
l=260u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 210 0 0 {name=l17 lab=UPPER2}
C {lab_pin.sym} 700 270 0 0 {name=l18 lab=UPPER3}
T {upper segment, 842 kOhm} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 240 0 0 {name=R4
w=0.5u
l=260u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 210 0 0 {name=l19 lab=UPPER3}
C {lab_pin.sym} 1000 270 0 0 {name=l20 lab=UPPER4}
T {upper segment, 842 kOhm} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 240 0 0 {name=R5
w=0.5u
l=260u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 210 0 0 {name=l21 lab=UPPER4}
C {lab_pin.sym} 1300 270 0 0 {name=l22 lab=UPPER5}
T {upper segment, 842 kOhm} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 240 0 0 {name=R6
w=0.5u
l=260u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 210 0 0 {name=l23 lab=UPPER5}
C {lab_pin.sym} 1600 270 0 0 {name=l24 lab=UPPER6}
T {upper segment, 842 kOhm} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1900 240 0 0 {name=R7
w=0.5u
l=260u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1900 210 0 0 {name=l25 lab=UPPER6}
C {lab_pin.sym} 1900 270 0 0 {name=l26 lab=UPPER7}
T {upper segment, 842 kOhm} 1840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2200 240 0 0 {name=R8
w=0.5u
l=260u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2200 210 0 0 {name=l27 lab=UPPER7}
C {lab_pin.sym} 2200 270 0 0 {name=l28 lab=UPPER8}
T {upper segment, 842 kOhm} 2140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2500 240 0 0 {name=R9
w=0.5u
l=260u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2500 210 0 0 {name=l29 lab=UPPER8}
C {lab_pin.sym} 2500 270 0 0 {name=l30 lab=TAP}
T {upper segment, 842 kOhm} 2440 290 0 0 0.2 0.2 {}
T {LOWER STRING} 40 390 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 100 480 0 0 {name=R10
w=0.5u
l=252.27u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 450 0 0 {name=l31 lab=TAP}
C {lab_pin.sym} 100 510 0 0 {name=l32 lab=LOWER1}
T {lower segment, 817 kOhm: three of them make 0.2444 of the string} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 480 0 0 {name=R11
w=0.5u
l=252.27u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 450 0 0 {name=l33 lab=LOWER1}
C {lab_pin.sym} 400 510 0 0 {name=l34 lab=LOWER2}
T {lower segment, 817 kOhm: three of them make 0.2444 of the string} 340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 480 0 0 {name=R12
w=0.5u
l=252.27u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 450 0 0 {name=l35 lab=LOWER2}
C {lab_pin.sym} 700 510 0 0 {name=l36 lab=VSS}
T {lower segment, 817 kOhm: three of them make 0.2444 of the string} 640 530 0 0 0.2 0.2 {}
T {SPEED-UP CAPACITORS AND WIRE LOADS} 40 630 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 100 720 0 0 {name=CTOP
model=cap_cmim
w=40.5u
l=40.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 100 690 0 0 {name=l37 lab=TAP}
C {lab_pin.sym} 100 750 0 0 {name=l38 lab=TOP}
T {2.5 pF: ten times the string's own 0.3 pF} 40 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 720 0 0 {name=CBOTTOM
model=cap_cmim
w=69.74u
l=69.74u
m=1
spiceprefix=X}
C {lab_pin.sym} 400 690 0 0 {name=l39 lab=TAP}
C {lab_pin.sym} 400 750 0 0 {name=l40 lab=VSS}
T {7.3 pF: resistor ratio, less the tap's share of the string and the comparator input} 340 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 720 0 0 {name=CWTOP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 690 0 0 {name=l41 lab=TOP}
C {lab_pin.sym} 700 750 0 0 {name=l42 lab=VSS}
T {top plate run} 640 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 720 0 0 {name=CWTAP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 690 0 0 {name=l43 lab=TAP}
C {lab_pin.sym} 1000 750 0 0 {name=l44 lab=VSS}
T {tap run to the comparator} 940 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 720 0 0 {name=CWENB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 690 0 0 {name=l45 lab=ENB}
C {lab_pin.sym} 1300 750 0 0 {name=l46 lab=VSS}
T {run from the level shifter} 1240 770 0 0 0.2 0.2 {}
