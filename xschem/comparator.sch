v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=TAP}
C {ipin.sym} -200 40 0 0 {name=p2 lab=VREF}
C {ipin.sym} -200 80 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -200 120 0 0 {name=p4 lab=EN}
C {opin.sym} -200 160 0 0 {name=p5 lab=VPP_OK}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VSS}
T {ENABLE} 40 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MENP
l=0.3u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=DISABLE}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VDD}
T {L 0.3u: a tenth of the leakage of minimum L at fast, 85 C} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MENN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=DISABLE}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {minimum L, because the long lv NMOS leaks more} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MHEAD
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 30 0 1 {name=l9 lab=SUPPLY}
C {lab_pin.sym} 680 0 0 0 {name=l10 lab=DISABLE}
C {lab_pin.sym} 720 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 720 0 0 1 {name=l12 lab=VDD}
T {header: under 1 nA off at fast, 85 C, mV drop at 0.4 uA} 640 50 0 0 0.2 0.2 {}
T {BIAS MIRROR} 40 150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 240 0 0 {name=MPASS
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 210 0 1 {name=l13 lab=BIAS}
C {lab_pin.sym} 80 240 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 120 270 0 1 {name=l15 lab=IBIAS}
C {lab_pin.sym} 120 240 0 1 {name=l16 lab=VSS}
T {passes IBIAS only while EN is high} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=MDIODE
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 210 0 1 {name=l17 lab=BIAS}
C {lab_pin.sym} 380 240 0 0 {name=l18 lab=BIAS}
C {lab_pin.sym} 420 270 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 240 0 1 {name=l20 lab=VSS}
T {mirror unit, 100 nA} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 240 0 0 {name=MCUT
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 210 0 1 {name=l21 lab=BIAS}
C {lab_pin.sym} 680 240 0 0 {name=l22 lab=DISABLE}
C {lab_pin.sym} 720 270 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 720 240 0 1 {name=l24 lab=VSS}
T {holds the mirror off in power-down} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 240 0 0 {name=MTAIL
l=4u
w=2u
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 210 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 980 240 0 0 {name=l26 lab=BIAS}
C {lab_pin.sym} 1020 270 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1020 240 0 1 {name=l28 lab=VSS}
T {three units, 340 nA with its higher VDS: sets the loop delay} 940 290 0 0 0.2 0.2 {}
T {INPUT PAIR AND HYSTERESIS LOAD} 40 390 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 480 0 0 {name=MREF
l=6u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 450 0 1 {name=l29 lab=LEFT}
C {lab_pin.sym} 80 480 0 0 {name=l30 lab=VREF}
C {lab_pin.sym} 120 510 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 120 480 0 1 {name=l32 lab=VSS}
T {36 um2 for offset, narrow to keep the latch nodes light} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=MIN
l=6u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 450 0 1 {name=l33 lab=RIGHT}
C {lab_pin.sym} 380 480 0 0 {name=l34 lab=TAP}
C {lab_pin.sym} 420 510 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 420 480 0 1 {name=l36 lab=VSS}
T {36 um2 for offset, narrow to keep the latch nodes light} 340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 480 0 0 {name=MLOADL
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 510 0 1 {name=l37 lab=LEFT}
C {lab_pin.sym} 680 480 0 0 {name=l38 lab=LEFT}
C {lab_pin.sym} 720 450 0 1 {name=l39 lab=SUPPLY}
C {lab_pin.sym} 720 480 0 1 {name=l40 lab=SUPPLY}
T {2 um2: larger loads slow the latch past 250 ns} 640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 480 0 0 {name=MLOADR
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 510 0 1 {name=l41 lab=RIGHT}
C {lab_pin.sym} 980 480 0 0 {name=l42 lab=RIGHT}
C {lab_pin.sym} 1020 450 0 1 {name=l43 lab=SUPPLY}
C {lab_pin.sym} 1020 480 0 1 {name=l44 lab=SUPPLY}
T {2 um2: larger loads slow the latch past 250 ns} 940 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 480 0 0 {name=MCROSSL
l=1u
w=2.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 510 0 1 {name=l45 lab=LEFT}
C {lab_pin.sym} 1280 480 0 0 {name=l46 lab=RIGHT}
C {lab_pin.sym} 1320 450 0 1 {name=l47 lab=SUPPLY}
C {lab_pin.sym} 1320 480 0 1 {name=l48 lab=SUPPLY}
T {1.3 times the load: about 14 mV of hysteresis} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 480 0 0 {name=MCROSSR
l=1u
w=2.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 510 0 1 {name=l49 lab=RIGHT}
C {lab_pin.sym} 1580 480 0 0 {name=l50 lab=LEFT}
C {lab_pin.sym} 1620 450 0 1 {name=l51 lab=SUPPLY}
C {lab_pin.sym} 1620 480 0 1 {name=l52 lab=SUPPLY}
T {1.3 times the load: about 14 mV of hysteresis} 1540 530 0 0 0.2 0.2 {}
T {OUTPUT STAGE AND INVERTERS} 40 630 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 720 0 0 {name=MOUTR
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 750 0 1 {name=l53 lab=DECIDE}
C {lab_pin.sym} 80 720 0 0 {name=l54 lab=RIGHT}
C {lab_pin.sym} 120 690 0 1 {name=l55 lab=SUPPLY}
C {lab_pin.sym} 120 720 0 1 {name=l56 lab=SUPPLY}
T {twice the load: fast rising edge} 40 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 720 0 0 {name=MSINK
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 690 0 1 {name=l57 lab=DECIDE}
C {lab_pin.sym} 380 720 0 0 {name=l58 lab=BIAS}
C {lab_pin.sym} 420 750 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 420 720 0 1 {name=l60 lab=VSS}
T {quarter unit, 25 nA: costs current only while high} 340 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 720 0 0 {name=MCLEAR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 690 0 1 {name=l61 lab=DECIDE}
C {lab_pin.sym} 680 720 0 0 {name=l62 lab=DISABLE}
C {lab_pin.sym} 720 750 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 720 720 0 1 {name=l64 lab=VSS}
T {holds VPP_OK low in power-down} 640 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 720 0 0 {name=MOKP
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 750 0 1 {name=l73 lab=VPP_OK}
C {lab_pin.sym} 1580 720 0 0 {name=l74 lab=DECIDE_B}
C {lab_pin.sym} 1620 690 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1620 720 0 1 {name=l76 lab=VDD}
T {drives the clock gate and the synchroniser} 1540 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 720 0 0 {name=MOKN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 690 0 1 {name=l77 lab=VPP_OK}
C {lab_pin.sym} 1880 720 0 0 {name=l78 lab=DECIDE_B}
C {lab_pin.sym} 1920 750 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1920 720 0 1 {name=l80 lab=VSS}
T {drives the clock gate and the synchroniser} 1840 770 0 0 0.2 0.2 {}
T {SCHMITT TRIGGER} 40 1100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1200 0 0 {name=MSTP1
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 1230 0 1 {name=lMSTP1d lab=SP}
C {lab_pin.sym} 80 1200 0 0 {name=lMSTP1g lab=DECIDE}
C {lab_pin.sym} 120 1170 0 1 {name=lMSTP1s lab=VDD}
C {lab_pin.sym} 120 1200 0 1 {name=lMSTP1b lab=VDD}
T {long and narrow: tens of nA while DECIDE crosses} 40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MSTP2
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1230 0 1 {name=lMSTP2d lab=DECIDE_B}
C {lab_pin.sym} 380 1200 0 0 {name=lMSTP2g lab=DECIDE}
C {lab_pin.sym} 420 1170 0 1 {name=lMSTP2s lab=SP}
C {lab_pin.sym} 420 1200 0 1 {name=lMSTP2b lab=VDD}
T {as MSTP1} 340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=MSTN2
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 1170 0 1 {name=lMSTN2d lab=DECIDE_B}
C {lab_pin.sym} 680 1200 0 0 {name=lMSTN2g lab=DECIDE}
C {lab_pin.sym} 720 1230 0 1 {name=lMSTN2s lab=SN}
C {lab_pin.sym} 720 1200 0 1 {name=lMSTN2b lab=VSS}
T {as MSTP1} 640 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MSTN1
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1170 0 1 {name=lMSTN1d lab=SN}
C {lab_pin.sym} 980 1200 0 0 {name=lMSTN1g lab=DECIDE}
C {lab_pin.sym} 1020 1230 0 1 {name=lMSTN1s lab=VSS}
C {lab_pin.sym} 1020 1200 0 1 {name=lMSTN1b lab=VSS}
T {as MSTP1} 940 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1200 0 0 {name=MFBP
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1230 0 1 {name=lMFBPd lab=VSS}
C {lab_pin.sym} 1280 1200 0 0 {name=lMFBPg lab=DECIDE_B}
C {lab_pin.sym} 1320 1170 0 1 {name=lMFBPs lab=SP}
C {lab_pin.sym} 1320 1200 0 1 {name=lMFBPb lab=VDD}
T {feedback: regenerates DECIDE_B on a slow DECIDE} 1240 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MFBN
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1170 0 1 {name=lMFBNd lab=VDD}
C {lab_pin.sym} 1580 1200 0 0 {name=lMFBNg lab=DECIDE_B}
C {lab_pin.sym} 1620 1230 0 1 {name=lMFBNs lab=SN}
C {lab_pin.sym} 1620 1200 0 1 {name=lMFBNb lab=VSS}
T {feedback: regenerates DECIDE_B on a slow DECIDE} 1540 1250 0 0 0.2 0.2 {}
T {WIRE LOADS} 40 870 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 100 960 0 0 {name=CWBIAS model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 930 0 0 {name=l81 lab=BIAS}
C {lab_pin.sym} 100 990 0 0 {name=l82 lab=VSS}
T {bias line} 40 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 960 0 0 {name=CWDISABLE model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 930 0 0 {name=l83 lab=DISABLE}
C {lab_pin.sym} 400 990 0 0 {name=l84 lab=VSS}
T {enable line} 340 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 960 0 0 {name=CWLEFT model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 930 0 0 {name=l85 lab=LEFT}
C {lab_pin.sym} 700 990 0 0 {name=l86 lab=VSS}
T {latch node} 640 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 960 0 0 {name=CWRIGHT model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 930 0 0 {name=l87 lab=RIGHT}
C {lab_pin.sym} 1000 990 0 0 {name=l88 lab=VSS}
T {latch node} 940 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 960 0 0 {name=CWDECIDE model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1300 930 0 0 {name=l89 lab=DECIDE}
C {lab_pin.sym} 1300 990 0 0 {name=l90 lab=VSS}
T {output stage} 1240 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 960 0 0 {name=CWOK model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 930 0 0 {name=l91 lab=VPP_OK}
C {lab_pin.sym} 1600 990 0 0 {name=l92 lab=VSS}
T {run to the clock buffer and the sequencer} 1540 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 1460 0 0 {name=CWSP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 100 1430 0 0 {name=lw0a lab=SP}
C {lab_pin.sym} 100 1490 0 0 {name=lw0b lab=VSS}
T {Schmitt stack} 40 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1460 0 0 {name=CWSN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 1430 0 0 {name=lw1a lab=SN}
C {lab_pin.sym} 400 1490 0 0 {name=lw1b lab=VSS}
T {Schmitt stack} 340 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 1460 0 0 {name=CWDECIDEB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 1430 0 0 {name=lw2a lab=DECIDE_B}
C {lab_pin.sym} 700 1490 0 0 {name=lw2b lab=VSS}
T {Schmitt output} 640 1510 0 0 0.2 0.2 {}
