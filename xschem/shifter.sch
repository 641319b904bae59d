v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 240 -360 280 -360 {lab=OUT}
N 240 -240 280 -240 {lab=BOOT1}
N 240 -100 280 -100 {lab=IN}
N 320 -330 320 -270 {lab=X1}
N 320 -210 320 -130 {lab=OUTB}
N 940 -360 980 -360 {lab=OUTB}
N 940 -240 980 -240 {lab=BOOT2}
N 940 -100 980 -100 {lab=INB}
N 1020 -330 1020 -270 {lab=X2}
N 1020 -210 1020 -130 {lab=OUT}
N -820 -120 -780 -120 {lab=BOOT2}
N -240 -120 -200 -120 {lab=BOOT1}
N -820 300 -780 300 {lab=IN}
N -820 420 -780 420 {lab=IN}
N -740 330 -740 390 {lab=INB}
C {ipin.sym} -900 -560 0 0 {name=p1 lab=IN}
C {opin.sym} -900 -530 0 0 {name=p2 lab=OUT}
C {opin.sym} -900 -500 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -900 -470 0 0 {name=p4 lab=VDD}
C {iopin.sym} -900 -440 0 0 {name=p5 lab=VPP}
C {iopin.sym} -900 -410 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -360 0 0 {name=MP1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -390 0 1 {name=l1 lab=VPP}
C {lab_pin.sym} 320 -330 0 1 {name=l2 lab=X1}
C {lab_pin.sym} 240 -360 0 0 {name=l3 lab=OUT}
C {lab_pin.sym} 320 -360 0 1 {name=l4 lab=VPP}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -240 0 0 {name=MB1
l=0.4u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -270 0 1 {name=l5 lab=X1}
C {lab_pin.sym} 320 -210 0 1 {name=l6 lab=OUTB}
C {lab_pin.sym} 240 -240 0 0 {name=l7 lab=BOOT1}
C {lab_pin.sym} 320 -240 0 1 {name=l8 lab=VPP}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MN1
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=OUTB}
C {lab_pin.sym} 320 -70 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 240 -100 0 0 {name=l11 lab=IN}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -360 0 0 {name=MP2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -390 0 1 {name=l15 lab=VPP}
C {lab_pin.sym} 1020 -330 0 1 {name=l16 lab=X2}
C {lab_pin.sym} 940 -360 0 0 {name=l17 lab=OUTB}
C {lab_pin.sym} 1020 -360 0 1 {name=l18 lab=VPP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -240 0 0 {name=MB2
l=0.4u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -270 0 1 {name=l19 lab=X2}
C {lab_pin.sym} 1020 -210 0 1 {name=l20 lab=OUT}
C {lab_pin.sym} 940 -240 0 0 {name=l21 lab=BOOT2}
C {lab_pin.sym} 1020 -240 0 1 {name=l22 lab=VPP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=MN2
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -130 0 1 {name=l23 lab=OUT}
C {lab_pin.sym} 1020 -70 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 940 -100 0 0 {name=l25 lab=INB}
C {lab_pin.sym} 1020 -100 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -760 -120 0 0 {name=MR1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -740 -150 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -740 -90 0 1 {name=l30 lab=BOOT1}
C {lab_pin.sym} -820 -120 0 0 {name=l31 lab=BOOT2}
C {lab_pin.sym} -740 -120 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -740 40 0 0 {name=C1
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X
}
C {lab_pin.sym} -740 10 0 0 {name=l33 lab=BOOT1}
C {lab_pin.sym} -740 70 0 0 {name=l34 lab=IN}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 -120 0 0 {name=MR2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -160 -150 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -160 -90 0 1 {name=l38 lab=BOOT2}
C {lab_pin.sym} -240 -120 0 0 {name=l39 lab=BOOT1}
C {lab_pin.sym} -160 -120 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -160 40 0 0 {name=C2
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X
}
C {lab_pin.sym} -160 10 0 0 {name=l41 lab=BOOT2}
C {lab_pin.sym} -160 70 0 0 {name=l42 lab=INB}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 300 0 0 {name=MIP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -740 270 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} -740 330 0 1 {name=l46 lab=INB}
C {lab_pin.sym} -820 300 0 0 {name=l47 lab=IN}
C {lab_pin.sym} -740 300 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 420 0 0 {name=MIN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -740 390 0 1 {name=l49 lab=INB}
C {lab_pin.sym} -740 450 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} -820 420 0 0 {name=l51 lab=IN}
C {lab_pin.sym} -740 420 0 1 {name=l52 lab=VSS}
T {LATCH AND BLOCKING STACKS} 240 -500 0 0 0.3 0.3 {}
T {W 0.5u: weak, the pull-down wins unblocked at 3.0 V, slow, 0 C} 410 -370 0 0 0.2 0.2 {}
T {W 4u: sets the rise at VPP 2.3 V, VDD 1.32 V, slow, 0 C} 410 -250 0 0 0.2 0.2 {}
T {W 4u: output at 0.1 V against the open pull-up, 3.0 V, slow, 0 C} 410 -110 0 0 0.2 0.2 {}
T {W 0.5u: weak, the pull-down wins unblocked at 3.0 V, slow, 0 C} 1110 -370 0 0 0.2 0.2 {}
T {W 4u: sets the rise at VPP 2.3 V, VDD 1.32 V, slow, 0 C} 1110 -250 0 0 0.2 0.2 {}
T {W 4u: output at 0.1 V against the open pull-up, 3.0 V, slow, 0 C} 1110 -110 0 0 0.2 0.2 {}
T {BOOTSTRAP AND RESTORE} -800 -230 0 0 0.3 0.3 {}
T {minimum: tops up the boot node only} -650 -130 0 0 0.2 0.2 {}
T {about 40 fF, three times the boot node, bottom plate on the input} -780 100 0 0 0.2 0.2 {}
T {minimum: tops up the boot node only} -70 -130 0 0 0.2 0.2 {}
T {about 40 fF, three times the boot node, bottom plate on the input} -200 100 0 0 0.2 0.2 {}
T {INPUT INVERTER} -800 230 0 0 0.3 0.3 {}
T {drives MN2 and C2, about 55 fF} -650 290 0 0 0.2 0.2 {}
T {1 nA off-leakage at fast, 1.32 V, 85 C} -650 410 0 0 0.2 0.2 {}
