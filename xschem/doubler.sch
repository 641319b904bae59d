v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STAGE 1: VDD TO mid} 0 -420 0 0 0.4 0.4 {}
T {W 4u/pF: wider conducts back in the dead time, 2.85 VDD open circuit lost at fast} 50 -275 0 0 0.2 0.2 {}
T {as MP1A} 450 -275 0 0 0.2 0.2 {}
T {W 3u/pF: p-well on the stage input, so no body effect} 50 -25 0 0 0.2 0.2 {}
T {as MN1A} 450 -25 0 0 0.2 0.2 {}
T {p-well and n-isolation of MN1A/B on the stage input; xd 0.6u keeps ngspice off the kit ln(0) branch} 250 180 0 0 0.2 0.2 {}
T {side solved from cfly with the kit area and edge terms, top plate on the switch side} 750 -275 0 0 0.2 0.2 {}
T {as C1A} 750 -75 0 0 0.2 0.2 {}
T {top plate and switch wiring, 2% of cfly} 750 125 0 0 0.2 0.2 {}
T {as CP1A} 750 275 0 0 0.2 0.2 {}
T {STAGE 2: mid TO VOUT} 900 -420 0 0 0.4 0.4 {}
T {W 4u/pF: wider conducts back in the dead time, 2.85 VDD open circuit lost at fast} 950 -275 0 0 0.2 0.2 {}
T {as MP2A} 1350 -275 0 0 0.2 0.2 {}
T {W 3u/pF: p-well on the stage input, so no body effect} 950 -25 0 0 0.2 0.2 {}
T {as MN2A} 1350 -25 0 0 0.2 0.2 {}
T {p-well and n-isolation of MN2A/B on the stage input; xd 0.6u keeps ngspice off the kit ln(0) branch} 1150 180 0 0 0.2 0.2 {}
T {side solved from cfly with the kit area and edge terms, top plate on the switch side} 1650 -275 0 0 0.2 0.2 {}
T {as C2A} 1650 -75 0 0 0.2 0.2 {}
T {top plate and switch wiring, 2% of cfly} 1650 125 0 0 0.2 0.2 {}
T {as CP2A} 1650 275 0 0 0.2 0.2 {}
T {PRECHARGE} 1800 -820 0 0 0.4 0.4 {}
T {starts mid at VDD-Vth so it never dips below VSS, off once pumping} 1850 -675 0 0 0.2 0.2 {}
T {as MS1, for VOUT} 2250 -675 0 0 0.2 0.2 {}
T {WIRE LOADS} 1800 -420 0 0 0.4 0.4 {}
T {inner node wiring} 1850 -275 0 0 0.2 0.2 {}
T {output wiring} 1850 -75 0 0 0.2 0.2 {}
T {two bottom plates and the clock wiring} 1850 125 0 0 0.2 0.2 {}
T {as CPPH1} 1850 325 0 0 0.2 0.2 {}
N 20 -280 20 -300 {lab=mid}
N -20 -250 -40 -250 {lab=b1}
N 20 -220 20 -200 {lab=a1}
N 20 -250 40 -250 {lab=mid}
N 420 -280 420 -300 {lab=mid}
N 380 -250 360 -250 {lab=a1}
N 420 -220 420 -200 {lab=b1}
N 420 -250 440 -250 {lab=mid}
N 20 -30 20 -50 {lab=a1}
N -20 0 -40 0 {lab=b1}
N 20 30 20 50 {lab=VDD}
N 20 0 40 0 {lab=VDD}
N 420 -30 420 -50 {lab=b1}
N 380 0 360 0 {lab=a1}
N 420 30 420 50 {lab=VDD}
N 420 0 440 0 {lab=VDD}
N 200 160 200 140 {lab=VDD}
N 200 220 220 220 {lab=VDD}
N 200 280 200 300 {lab=VSS}
N 700 -280 700 -300 {lab=a1}
N 700 -220 700 -200 {lab=PH1}
N 700 -80 700 -100 {lab=b1}
N 700 -20 700 0 {lab=PH2}
N 700 120 700 100 {lab=a1}
N 700 180 700 200 {lab=VSS}
N 700 270 700 250 {lab=b1}
N 700 330 700 350 {lab=VSS}
N 920 -280 920 -300 {lab=VOUT}
N 880 -250 860 -250 {lab=b2}
N 920 -220 920 -200 {lab=a2}
N 920 -250 940 -250 {lab=VOUT}
N 1320 -280 1320 -300 {lab=VOUT}
N 1280 -250 1260 -250 {lab=a2}
N 1320 -220 1320 -200 {lab=b2}
N 1320 -250 1340 -250 {lab=VOUT}
N 920 -30 920 -50 {lab=a2}
N 880 0 860 0 {lab=b2}
N 920 30 920 50 {lab=mid}
N 920 0 940 0 {lab=mid}
N 1320 -30 1320 -50 {lab=b2}
N 1280 0 1260 0 {lab=a2}
N 1320 30 1320 50 {lab=mid}
N 1320 0 1340 0 {lab=mid}
N 1100 160 1100 140 {lab=mid}
N 1100 220 1120 220 {lab=mid}
N 1100 280 1100 300 {lab=VSS}
N 1600 -280 1600 -300 {lab=a2}
N 1600 -220 1600 -200 {lab=PH1}
N 1600 -80 1600 -100 {lab=b2}
N 1600 -20 1600 0 {lab=PH2}
N 1600 120 1600 100 {lab=a2}
N 1600 180 1600 200 {lab=VSS}
N 1600 270 1600 250 {lab=b2}
N 1600 330 1600 350 {lab=VSS}
N 1820 -680 1820 -700 {lab=VDD}
N 1780 -650 1760 -650 {lab=VDD}
N 1820 -620 1820 -600 {lab=mid}
N 1820 -650 1840 -650 {lab=VSS}
N 2220 -680 2220 -700 {lab=VDD}
N 2180 -650 2160 -650 {lab=VDD}
N 2220 -620 2220 -600 {lab=VOUT}
N 2220 -650 2240 -650 {lab=VSS}
N 1800 -280 1800 -300 {lab=mid}
N 1800 -220 1800 -200 {lab=VSS}
N 1800 -80 1800 -100 {lab=VOUT}
N 1800 -20 1800 0 {lab=VSS}
N 1800 120 1800 100 {lab=PH1}
N 1800 180 1800 200 {lab=VSS}
N 1800 320 1800 300 {lab=PH2}
N 1800 380 1800 400 {lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=PH1}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=PH2}
C {opin.sym} -400 -220 0 0 {name=p3 lab=VOUT}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=MP1A
l=0.4u
w='4e-6*cfly/1e-12'
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -300 0 1 {name=l1 lab=mid}
C {lab_pin.sym} -40 -250 0 0 {name=l2 lab=b1}
C {lab_pin.sym} 20 -200 0 1 {name=l3 lab=a1}
C {lab_pin.sym} 40 -250 0 1 {name=l4 lab=mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -250 0 0 {name=MP1B
l=0.4u
w='4e-6*cfly/1e-12'
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -300 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 360 -250 0 0 {name=l6 lab=a1}
C {lab_pin.sym} 420 -200 0 1 {name=l7 lab=b1}
C {lab_pin.sym} 440 -250 0 1 {name=l8 lab=mid}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1A
l=0.45u
w='3e-6*cfly/1e-12'
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -50 0 1 {name=l9 lab=a1}
C {lab_pin.sym} -40 0 0 0 {name=l10 lab=b1}
C {lab_pin.sym} 20 50 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 40 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN1B
l=0.45u
w='3e-6*cfly/1e-12'
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -50 0 1 {name=l13 lab=b1}
C {lab_pin.sym} 360 0 0 0 {name=l14 lab=a1}
C {lab_pin.sym} 420 50 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 440 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/isolbox.sym} 200 220 0 0 {name=D1
model="isolbox xd=0.6u"
l=8u
w=8u
spiceprefix=X
}
C {lab_pin.sym} 200 140 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 220 220 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 200 300 0 1 {name=l19 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 -250 0 0 {name=C1A
model=cap_cmim
w='(sqrt(2.56e-32+6e-15*cfly)-1.6e-16)/3e-15*1e-6'
l='(sqrt(2.56e-32+6e-15*cfly)-1.6e-16)/3e-15*1e-6'
m=1
spiceprefix=X
}
C {lab_pin.sym} 700 -300 0 1 {name=l20 lab=a1}
C {lab_pin.sym} 700 -200 0 1 {name=l21 lab=PH1}
C {sg13g2_pr/cap_cmim.sym} 700 -50 0 0 {name=C1B
model=cap_cmim
w='(sqrt(2.56e-32+6e-15*cfly)-1.6e-16)/3e-15*1e-6'
l='(sqrt(2.56e-32+6e-15*cfly)-1.6e-16)/3e-15*1e-6'
m=1
spiceprefix=X
}
C {lab_pin.sym} 700 -100 0 1 {name=l22 lab=b1}
C {lab_pin.sym} 700 0 0 1 {name=l23 lab=PH2}
C {sg13g2_pr/cap_cpara.sym} 700 150 0 0 {name=CP1A
model=cparasitic
C='0.02*cfly'
spiceprefix=X
}
C {lab_pin.sym} 700 100 0 1 {name=l24 lab=a1}
C {lab_pin.sym} 700 200 0 1 {name=l25 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 300 0 0 {name=CP1B
model=cparasitic
C='0.02*cfly'
spiceprefix=X
}
C {lab_pin.sym} 700 250 0 1 {name=l26 lab=b1}
C {lab_pin.sym} 700 350 0 1 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -250 0 0 {name=MP2A
l=0.4u
w='4e-6*cfly/1e-12'
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -300 0 1 {name=l28 lab=VOUT}
C {lab_pin.sym} 860 -250 0 0 {name=l29 lab=b2}
C {lab_pin.sym} 920 -200 0 1 {name=l30 lab=a2}
C {lab_pin.sym} 940 -250 0 1 {name=l31 lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -250 0 0 {name=MP2B
l=0.4u
w='4e-6*cfly/1e-12'
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -300 0 1 {name=l32 lab=VOUT}
C {lab_pin.sym} 1260 -250 0 0 {name=l33 lab=a2}
C {lab_pin.sym} 1320 -200 0 1 {name=l34 lab=b2}
C {lab_pin.sym} 1340 -250 0 1 {name=l35 lab=VOUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN2A
l=0.45u
w='3e-6*cfly/1e-12'
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -50 0 1 {name=l36 lab=a2}
C {lab_pin.sym} 860 0 0 0 {name=l37 lab=b2}
C {lab_pin.sym} 920 50 0 1 {name=l38 lab=mid}
C {lab_pin.sym} 940 0 0 1 {name=l39 lab=mid}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MN2B
l=0.45u
w='3e-6*cfly/1e-12'
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -50 0 1 {name=l40 lab=b2}
C {lab_pin.sym} 1260 0 0 0 {name=l41 lab=a2}
C {lab_pin.sym} 1320 50 0 1 {name=l42 lab=mid}
C {lab_pin.sym} 1340 0 0 1 {name=l43 lab=mid}
C {sg13g2_pr/isolbox.sym} 1100 220 0 0 {name=D2
model="isolbox xd=0.6u"
l=8u
w=8u
spiceprefix=X
}
C {lab_pin.sym} 1100 140 0 1 {name=l44 lab=mid}
C {lab_pin.sym} 1120 220 0 1 {name=l45 lab=mid}
C {lab_pin.sym} 1100 300 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 -250 0 0 {name=C2A
model=cap_cmim
w='(sqrt(2.56e-32+6e-15*cfly)-1.6e-16)/3e-15*1e-6'
l='(sqrt(2.56e-32+6e-15*cfly)-1.6e-16)/3e-15*1e-6'
m=1
spiceprefix=X
}
C {lab_pin.sym} 1600 -300 0 1 {name=l47 lab=a2}
C {lab_pin.sym} 1600 -200 0 1 {name=l48 lab=PH1}
C {sg13g2_pr/cap_cmim.sym} 1600 -50 0 0 {name=C2B
model=cap_cmim
w='(sqrt(2.56e-32+6e-15*cfly)-1.6e-16)/3e-15*1e-6'
l='(sqrt(2.56e-32+6e-15*cfly)-1.6e-16)/3e-15*1e-6'
m=1
spiceprefix=X
}
C {lab_pin.sym} 1600 -100 0 1 {name=l49 lab=b2}
C {lab_pin.sym} 1600 0 0 1 {name=l50 lab=PH2}
C {sg13g2_pr/cap_cpara.sym} 1600 150 0 0 {name=CP2A
model=cparasitic
C='0.02*cfly'
spiceprefix=X
}
C {lab_pin.sym} 1600 100 0 1 {name=l51 lab=a2}
C {lab_pin.sym} 1600 200 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 300 0 0 {name=CP2B
model=cparasitic
C='0.02*cfly'
spiceprefix=X
}
C {lab_pin.sym} 1600 250 0 1 {name=l53 lab=b2}
C {lab_pin.sym} 1600 350 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -650 0 0 {name=MS1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -700 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1760 -650 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 1820 -600 0 1 {name=l57 lab=mid}
C {lab_pin.sym} 1840 -650 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -650 0 0 {name=MS2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -700 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 2160 -650 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 2220 -600 0 1 {name=l61 lab=VOUT}
C {lab_pin.sym} 2240 -650 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 -250 0 0 {name=CPMID
model=cparasitic
C='0.01*cfly'
spiceprefix=X
}
C {lab_pin.sym} 1800 -300 0 1 {name=l63 lab=mid}
C {lab_pin.sym} 1800 -200 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 -50 0 0 {name=CPOUT
model=cparasitic
C='0.01*cfly'
spiceprefix=X
}
C {lab_pin.sym} 1800 -100 0 1 {name=l65 lab=VOUT}
C {lab_pin.sym} 1800 0 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 150 0 0 {name=CPPH1
model=cparasitic
C='0.02*cfly'
spiceprefix=X
}
C {lab_pin.sym} 1800 100 0 1 {name=l67 lab=PH1}
C {lab_pin.sym} 1800 200 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 350 0 0 {name=CPPH2
model=cparasitic
C='0.02*cfly'
spiceprefix=X
}
C {lab_pin.sym} 1800 300 0 1 {name=l69 lab=PH2}
C {lab_pin.sym} 1800 400 0 1 {name=l70 lab=VSS}
