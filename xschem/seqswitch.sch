v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=SLEEP}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VDDSW}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VDDSEQ}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
T {HEADER} 40 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=MHEADER
l=0.4u
w=40u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 0 0 0 {name=l1 lab=SLEEP}
C {lab_pin.sym} 120 -30 0 1 {name=l2 lab=VDDSEQ}
C {lab_pin.sym} 120 0 0 1 {name=l3 lab=VDDSEQ}
C {lab_pin.sym} 120 30 0 1 {name=l4 lab=VDDSW}
T {W 40u: 8 mV average drop in a wake at slow_cold, 20u/0.45u gave 20 mV} 40 50 0 0 0.2 0.2 {}
T {DECOUPLING} 340 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CSW
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=VDDSW}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=CSW2
model=cap_cmim
w=70.7u
l=70.7u
m=1
spiceprefix=X
}
C {lab_pin.sym} 480 -30 0 1 {name=l9 lab=VDDSW}
C {lab_pin.sym} 480 30 0 1 {name=l10 lab=VSS}
T {70.7u square, 7.5 pF, under the 8 pF kit cell. Two droop 6.3% at a clock edge at fast_hot, one drooped 10.1%} 340 50 0 0 0.2 0.2 {}
T {as CSW} 470 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CPSW
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 600 -30 0 1 {name=l7 lab=VDDSW}
C {lab_pin.sym} 600 30 0 1 {name=l8 lab=VSS}
T {VDDSW wiring} 540 50 0 0 0.2 0.2 {}
