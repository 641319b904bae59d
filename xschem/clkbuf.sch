v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ALWAYS ON: SLEEP SWITCH} 0 -1080 0 0 0.4 0.4 {}
T {drives the 600u switch gate in a few ns} 50 -875 0 0 0.2 0.2 {}
T {off in power-down, leakage only} 50 -575 0 0 0.2 0.2 {}
T {W 600u: 200u drooped the rail 0.35 V on boost edges at typical} 350 -875 0 0 0.2 0.2 {}
T {holds PH1H low while the drivers are unpowered} 650 -575 0 0 0.2 0.2 {}
T {as MZ1} 900 -575 0 0 0.2 0.2 {}
T {as MZ1} 1150 -575 0 0 0.2 0.2 {}
T {as MZ1} 1400 -575 0 0 0.2 0.2 {}
T {switch gate wiring} 1850 -425 0 0 0.2 0.2 {}
T {switched rail} 2050 -425 0 0 0.2 0.2 {}
T {ENABLE AND CLOCK} 0 -180 0 0 0.4 0.4 {}
T {minimum} 50 25 0 0 0.2 0.2 {}
T {minimum} 50 325 0 0 0.2 0.2 {}
T {minimum, static input} 350 25 0 0 0.2 0.2 {}
T {as MPEN1} 600 25 0 0 0.2 0.2 {}
T {minimum, static input} 350 325 0 0 0.2 0.2 {}
T {as MNEN1} 600 475 0 0 0.2 0.2 {}
T {small: toggles every cycle, also when gated} 950 25 0 0 0.2 0.2 {}
T {small: every fF here costs 24 nA} 950 325 0 0 0.2 0.2 {}
T {local wiring} 1250 475 0 0 0.2 0.2 {}
T {LATCH 1: SAMPLES THE ENABLE WHILE CLK IS LOW} 0 720 0 0 0.4 0.4 {}
T {minimum, small clock load} 50 1225 0 0 0.2 0.2 {}
T {minimum, small clock load} 50 925 0 0 0.2 0.2 {}
T {minimum} 350 925 0 0 0.2 0.2 {}
T {minimum} 350 1225 0 0 0.2 0.2 {}
T {keeper, L 0.26u so the pass gate wins} 650 775 0 0 0.2 0.2 {}
T {keeper clock} 650 975 0 0 0.2 0.2 {}
T {keeper clock} 650 1175 0 0 0.2 0.2 {}
T {keeper, L 0.26u so the pass gate wins} 650 1375 0 0 0.2 0.2 {}
T {local wiring} 950 1375 0 0 0.2 0.2 {}
T {LATCH 2: HOLDS THE ENABLE OF PHASE 2 WHILE CLK IS LOW} 0 1620 0 0 0.4 0.4 {}
T {minimum, small clock load} 50 2125 0 0 0.2 0.2 {}
T {minimum, small clock load} 50 1825 0 0 0.2 0.2 {}
T {minimum} 350 1825 0 0 0.2 0.2 {}
T {minimum} 350 2125 0 0 0.2 0.2 {}
T {keeper, as MPK1A} 650 1675 0 0 0.2 0.2 {}
T {keeper clock} 650 1875 0 0 0.2 0.2 {}
T {keeper clock} 650 2075 0 0 0.2 0.2 {}
T {keeper, as MNK1A} 650 2275 0 0 0.2 0.2 {}
T {local wiring} 950 2275 0 0 0.2 0.2 {}
T {NON-OVERLAP: EACH PHASE WAITS FOR THE OTHER TO FALL AT ITS OUTPUT} 0 2520 0 0 0.4 0.4 {}
T {three in series drive the first driver stage} 50 2525 0 0 0.2 0.2 {}
T {as MPG1A} 50 2725 0 0 0.2 0.2 {}
T {as MPG1A} 50 2925 0 0 0.2 0.2 {}
T {small clock load} 50 3125 0 0 0.2 0.2 {}
T {as MNG1A} 300 3125 0 0 0.2 0.2 {}
T {as MNG1A} 550 3125 0 0 0.2 0.2 {}
T {three in series drive the first driver stage} 850 2525 0 0 0.2 0.2 {}
T {as MPG2A} 850 2725 0 0 0.2 0.2 {}
T {as MPG2A} 850 2925 0 0 0.2 0.2 {}
T {small clock load} 850 3125 0 0 0.2 0.2 {}
T {as MNG2A} 1100 3125 0 0 0.2 0.2 {}
T {as MNG2A} 1350 3125 0 0 0.2 0.2 {}
T {L 1.2u sets the dead time} 1650 2725 0 0 0.2 0.2 {}
T {L 1.2u sets the dead time} 1650 3025 0 0 0.2 0.2 {}
T {as MPD1A} 1950 2725 0 0 0.2 0.2 {}
T {as MND1A} 1950 3025 0 0 0.2 0.2 {}
T {L 1.2u sets the dead time} 2250 2725 0 0 0.2 0.2 {}
T {L 1.2u sets the dead time} 2250 3025 0 0 0.2 0.2 {}
T {as MPD2A} 2550 2725 0 0 0.2 0.2 {}
T {as MND2A} 2550 3025 0 0 0.2 0.2 {}
T {HOLD DRIVERS: 0.5 PF UNIT, ABOUT 1.1 PF A PHASE} 0 3420 0 0 0.4 0.4 {}
T {fan-out 6} 50 3625 0 0 0.2 0.2 {}
T {fan-out 6} 50 3925 0 0 0.2 0.2 {}
T {W 12u: 0.5 ns edge into 1.1 pF} 350 3625 0 0 0.2 0.2 {}
T {W 6u: 0.5 ns edge into 1.1 pF} 350 3925 0 0 0.2 0.2 {}
T {fan-out 6} 650 3625 0 0 0.2 0.2 {}
T {fan-out 6} 650 3925 0 0 0.2 0.2 {}
T {W 12u: 0.5 ns edge into 1.1 pF} 950 3625 0 0 0.2 0.2 {}
T {W 6u: 0.5 ns edge into 1.1 pF} 950 3925 0 0 0.2 0.2 {}
T {route to the hold unit} 1250 4075 0 0 0.2 0.2 {}
T {route to the hold unit} 1450 4075 0 0 0.2 0.2 {}
T {BOOST DRIVERS: THREE 1 PF UNITS, ABOUT 6.2 PF A PHASE} 0 4320 0 0 0.4 0.4 {}
T {gate by BOOST} 50 4525 0 0 0.2 0.2 {}
T {as MPB1A} 300 4525 0 0 0.2 0.2 {}
T {gate by BOOST} 50 4825 0 0 0.2 0.2 {}
T {as MNB1A} 300 4975 0 0 0.2 0.2 {}
T {fan-out 3} 600 4525 0 0 0.2 0.2 {}
T {fan-out 3} 600 4825 0 0 0.2 0.2 {}
T {fan-out 3} 900 4525 0 0 0.2 0.2 {}
T {fan-out 3} 900 4825 0 0 0.2 0.2 {}
T {W 40u: 1 ns edge into 6.2 pF} 1200 4525 0 0 0.2 0.2 {}
T {W 20u: 1 ns edge into 6.2 pF} 1200 4825 0 0 0.2 0.2 {}
T {gate by BOOST} 1500 4525 0 0 0.2 0.2 {}
T {as MPB2A} 1750 4525 0 0 0.2 0.2 {}
T {gate by BOOST} 1500 4825 0 0 0.2 0.2 {}
T {as MNB2A} 1750 4975 0 0 0.2 0.2 {}
T {fan-out 3} 2050 4525 0 0 0.2 0.2 {}
T {fan-out 3} 2050 4825 0 0 0.2 0.2 {}
T {fan-out 3} 2350 4525 0 0 0.2 0.2 {}
T {fan-out 3} 2350 4825 0 0 0.2 0.2 {}
T {W 40u: 1 ns edge into 6.2 pF} 2650 4525 0 0 0.2 0.2 {}
T {W 20u: 1 ns edge into 6.2 pF} 2650 4825 0 0 0.2 0.2 {}
T {route to three boost units} 2950 4975 0 0 0.2 0.2 {}
T {route to three boost units} 3150 4975 0 0 0.2 0.2 {}
N 20 -880 20 -900 {lab=VDD}
N -20 -850 -40 -850 {lab=PUMP_EN}
N 20 -820 20 -800 {lab=sleep}
N 20 -850 40 -850 {lab=VDD}
N 20 -580 20 -600 {lab=sleep}
N -20 -550 -40 -550 {lab=PUMP_EN}
N 20 -520 20 -500 {lab=VSS}
N 20 -550 40 -550 {lab=VSS}
N 320 -880 320 -900 {lab=VDD}
N 280 -850 260 -850 {lab=sleep}
N 320 -820 320 -800 {lab=vddl}
N 320 -850 340 -850 {lab=VDD}
N 620 -580 620 -600 {lab=PH1H}
N 580 -550 560 -550 {lab=sleep}
N 620 -520 620 -500 {lab=VSS}
N 620 -550 640 -550 {lab=VSS}
N 870 -580 870 -600 {lab=PH2H}
N 830 -550 810 -550 {lab=sleep}
N 870 -520 870 -500 {lab=VSS}
N 870 -550 890 -550 {lab=VSS}
N 1120 -580 1120 -600 {lab=PH1B}
N 1080 -550 1060 -550 {lab=sleep}
N 1120 -520 1120 -500 {lab=VSS}
N 1120 -550 1140 -550 {lab=VSS}
N 1370 -580 1370 -600 {lab=PH2B}
N 1330 -550 1310 -550 {lab=sleep}
N 1370 -520 1370 -500 {lab=VSS}
N 1370 -550 1390 -550 {lab=VSS}
N 1800 -430 1800 -450 {lab=sleep}
N 1800 -370 1800 -350 {lab=VSS}
N 2000 -430 2000 -450 {lab=vddl}
N 2000 -370 2000 -350 {lab=VSS}
N 20 20 20 0 {lab=vddl}
N -20 50 -40 50 {lab=VPP_OK}
N 20 80 20 100 {lab=okb}
N 20 50 40 50 {lab=vddl}
N 20 320 20 300 {lab=okb}
N -20 350 -40 350 {lab=VPP_OK}
N 20 380 20 400 {lab=VSS}
N 20 350 40 350 {lab=VSS}
N 320 20 320 0 {lab=vddl}
N 280 50 260 50 {lab=PUMP_EN}
N 320 80 320 100 {lab=enb}
N 320 50 340 50 {lab=vddl}
N 570 20 570 0 {lab=vddl}
N 530 50 510 50 {lab=okb}
N 570 80 570 100 {lab=enb}
N 570 50 590 50 {lab=vddl}
N 320 320 320 300 {lab=enb}
N 280 350 260 350 {lab=PUMP_EN}
N 320 380 320 400 {lab=nen}
N 320 350 340 350 {lab=VSS}
N 570 470 570 450 {lab=nen}
N 530 500 510 500 {lab=okb}
N 570 530 570 550 {lab=VSS}
N 570 500 590 500 {lab=VSS}
N 920 20 920 0 {lab=vddl}
N 880 50 860 50 {lab=CLK}
N 920 80 920 100 {lab=clkb}
N 920 50 940 50 {lab=vddl}
N 920 320 920 300 {lab=clkb}
N 880 350 860 350 {lab=CLK}
N 920 380 920 400 {lab=VSS}
N 920 350 940 350 {lab=VSS}
N 1200 470 1200 450 {lab=clkb}
N 1200 530 1200 550 {lab=VSS}
N 20 1220 20 1200 {lab=x1}
N -20 1250 -40 1250 {lab=clkb}
N 20 1280 20 1300 {lab=enb}
N 20 1250 40 1250 {lab=VSS}
N 20 920 20 900 {lab=enb}
N -20 950 -40 950 {lab=CLK}
N 20 980 20 1000 {lab=x1}
N 20 950 40 950 {lab=vddl}
N 320 920 320 900 {lab=vddl}
N 280 950 260 950 {lab=x1}
N 320 980 320 1000 {lab=e1}
N 320 950 340 950 {lab=vddl}
N 320 1220 320 1200 {lab=e1}
N 280 1250 260 1250 {lab=x1}
N 320 1280 320 1300 {lab=VSS}
N 320 1250 340 1250 {lab=VSS}
N 620 770 620 750 {lab=vddl}
N 580 800 560 800 {lab=e1}
N 620 830 620 850 {lab=k1p}
N 620 800 640 800 {lab=vddl}
N 620 970 620 950 {lab=k1p}
N 580 1000 560 1000 {lab=clkb}
N 620 1030 620 1050 {lab=x1}
N 620 1000 640 1000 {lab=vddl}
N 620 1170 620 1150 {lab=x1}
N 580 1200 560 1200 {lab=CLK}
N 620 1230 620 1250 {lab=k1n}
N 620 1200 640 1200 {lab=VSS}
N 620 1370 620 1350 {lab=k1n}
N 580 1400 560 1400 {lab=e1}
N 620 1430 620 1450 {lab=VSS}
N 620 1400 640 1400 {lab=VSS}
N 900 1370 900 1350 {lab=x1}
N 900 1430 900 1450 {lab=VSS}
N 20 2120 20 2100 {lab=x2}
N -20 2150 -40 2150 {lab=CLK}
N 20 2180 20 2200 {lab=e1}
N 20 2150 40 2150 {lab=VSS}
N 20 1820 20 1800 {lab=e1}
N -20 1850 -40 1850 {lab=clkb}
N 20 1880 20 1900 {lab=x2}
N 20 1850 40 1850 {lab=vddl}
N 320 1820 320 1800 {lab=vddl}
N 280 1850 260 1850 {lab=x2}
N 320 1880 320 1900 {lab=e2n}
N 320 1850 340 1850 {lab=vddl}
N 320 2120 320 2100 {lab=e2n}
N 280 2150 260 2150 {lab=x2}
N 320 2180 320 2200 {lab=VSS}
N 320 2150 340 2150 {lab=VSS}
N 620 1670 620 1650 {lab=vddl}
N 580 1700 560 1700 {lab=e2n}
N 620 1730 620 1750 {lab=k2p}
N 620 1700 640 1700 {lab=vddl}
N 620 1870 620 1850 {lab=k2p}
N 580 1900 560 1900 {lab=CLK}
N 620 1930 620 1950 {lab=x2}
N 620 1900 640 1900 {lab=vddl}
N 620 2070 620 2050 {lab=x2}
N 580 2100 560 2100 {lab=clkb}
N 620 2130 620 2150 {lab=k2n}
N 620 2100 640 2100 {lab=VSS}
N 620 2270 620 2250 {lab=k2n}
N 580 2300 560 2300 {lab=e2n}
N 620 2330 620 2350 {lab=VSS}
N 620 2300 640 2300 {lab=VSS}
N 900 2270 900 2250 {lab=x2}
N 900 2330 900 2350 {lab=VSS}
N 20 2520 20 2500 {lab=vddl}
N -20 2550 -40 2550 {lab=clkb}
N 20 2580 20 2600 {lab=g1a}
N 20 2550 40 2550 {lab=vddl}
N 20 2720 20 2700 {lab=g1a}
N -20 2750 -40 2750 {lab=x1}
N 20 2780 20 2800 {lab=g1b}
N 20 2750 40 2750 {lab=vddl}
N 20 2920 20 2900 {lab=g1b}
N -20 2950 -40 2950 {lab=d2}
N 20 2980 20 3000 {lab=p1}
N 20 2950 40 2950 {lab=vddl}
N 20 3120 20 3100 {lab=p1}
N -20 3150 -40 3150 {lab=clkb}
N 20 3180 20 3200 {lab=VSS}
N 20 3150 40 3150 {lab=VSS}
N 270 3120 270 3100 {lab=p1}
N 230 3150 210 3150 {lab=x1}
N 270 3180 270 3200 {lab=VSS}
N 270 3150 290 3150 {lab=VSS}
N 520 3120 520 3100 {lab=p1}
N 480 3150 460 3150 {lab=d2}
N 520 3180 520 3200 {lab=VSS}
N 520 3150 540 3150 {lab=VSS}
N 820 2520 820 2500 {lab=vddl}
N 780 2550 760 2550 {lab=CLK}
N 820 2580 820 2600 {lab=g2a}
N 820 2550 840 2550 {lab=vddl}
N 820 2720 820 2700 {lab=g2a}
N 780 2750 760 2750 {lab=e2n}
N 820 2780 820 2800 {lab=g2b}
N 820 2750 840 2750 {lab=vddl}
N 820 2920 820 2900 {lab=g2b}
N 780 2950 760 2950 {lab=d1}
N 820 2980 820 3000 {lab=p2}
N 820 2950 840 2950 {lab=vddl}
N 820 3120 820 3100 {lab=p2}
N 780 3150 760 3150 {lab=CLK}
N 820 3180 820 3200 {lab=VSS}
N 820 3150 840 3150 {lab=VSS}
N 1070 3120 1070 3100 {lab=p2}
N 1030 3150 1010 3150 {lab=e2n}
N 1070 3180 1070 3200 {lab=VSS}
N 1070 3150 1090 3150 {lab=VSS}
N 1320 3120 1320 3100 {lab=p2}
N 1280 3150 1260 3150 {lab=d1}
N 1320 3180 1320 3200 {lab=VSS}
N 1320 3150 1340 3150 {lab=VSS}
N 1620 2720 1620 2700 {lab=vddl}
N 1580 2750 1560 2750 {lab=PH1H}
N 1620 2780 1620 2800 {lab=dl1}
N 1620 2750 1640 2750 {lab=vddl}
N 1620 3020 1620 3000 {lab=dl1}
N 1580 3050 1560 3050 {lab=PH1H}
N 1620 3080 1620 3100 {lab=VSS}
N 1620 3050 1640 3050 {lab=VSS}
N 1920 2720 1920 2700 {lab=vddl}
N 1880 2750 1860 2750 {lab=dl1}
N 1920 2780 1920 2800 {lab=d1}
N 1920 2750 1940 2750 {lab=vddl}
N 1920 3020 1920 3000 {lab=d1}
N 1880 3050 1860 3050 {lab=dl1}
N 1920 3080 1920 3100 {lab=VSS}
N 1920 3050 1940 3050 {lab=VSS}
N 2220 2720 2220 2700 {lab=vddl}
N 2180 2750 2160 2750 {lab=PH2H}
N 2220 2780 2220 2800 {lab=dl2}
N 2220 2750 2240 2750 {lab=vddl}
N 2220 3020 2220 3000 {lab=dl2}
N 2180 3050 2160 3050 {lab=PH2H}
N 2220 3080 2220 3100 {lab=VSS}
N 2220 3050 2240 3050 {lab=VSS}
N 2520 2720 2520 2700 {lab=vddl}
N 2480 2750 2460 2750 {lab=dl2}
N 2520 2780 2520 2800 {lab=d2}
N 2520 2750 2540 2750 {lab=vddl}
N 2520 3020 2520 3000 {lab=d2}
N 2480 3050 2460 3050 {lab=dl2}
N 2520 3080 2520 3100 {lab=VSS}
N 2520 3050 2540 3050 {lab=VSS}
N 20 3620 20 3600 {lab=vddl}
N -20 3650 -40 3650 {lab=p1}
N 20 3680 20 3700 {lab=h1}
N 20 3650 40 3650 {lab=vddl}
N 20 3920 20 3900 {lab=h1}
N -20 3950 -40 3950 {lab=p1}
N 20 3980 20 4000 {lab=VSS}
N 20 3950 40 3950 {lab=VSS}
N 320 3620 320 3600 {lab=vddl}
N 280 3650 260 3650 {lab=h1}
N 320 3680 320 3700 {lab=PH1H}
N 320 3650 340 3650 {lab=vddl}
N 320 3920 320 3900 {lab=PH1H}
N 280 3950 260 3950 {lab=h1}
N 320 3980 320 4000 {lab=VSS}
N 320 3950 340 3950 {lab=VSS}
N 620 3620 620 3600 {lab=vddl}
N 580 3650 560 3650 {lab=p2}
N 620 3680 620 3700 {lab=h2}
N 620 3650 640 3650 {lab=vddl}
N 620 3920 620 3900 {lab=h2}
N 580 3950 560 3950 {lab=p2}
N 620 3980 620 4000 {lab=VSS}
N 620 3950 640 3950 {lab=VSS}
N 920 3620 920 3600 {lab=vddl}
N 880 3650 860 3650 {lab=h2}
N 920 3680 920 3700 {lab=PH2H}
N 920 3650 940 3650 {lab=vddl}
N 920 3920 920 3900 {lab=PH2H}
N 880 3950 860 3950 {lab=h2}
N 920 3980 920 4000 {lab=VSS}
N 920 3950 940 3950 {lab=VSS}
N 1200 4070 1200 4050 {lab=PH1H}
N 1200 4130 1200 4150 {lab=VSS}
N 1400 4070 1400 4050 {lab=PH2H}
N 1400 4130 1400 4150 {lab=VSS}
N 20 4520 20 4500 {lab=vddl}
N -20 4550 -40 4550 {lab=p1}
N 20 4580 20 4600 {lab=b1n}
N 20 4550 40 4550 {lab=vddl}
N 270 4520 270 4500 {lab=vddl}
N 230 4550 210 4550 {lab=BOOST}
N 270 4580 270 4600 {lab=b1n}
N 270 4550 290 4550 {lab=vddl}
N 20 4820 20 4800 {lab=b1n}
N -20 4850 -40 4850 {lab=p1}
N 20 4880 20 4900 {lab=nb1}
N 20 4850 40 4850 {lab=VSS}
N 270 4970 270 4950 {lab=nb1}
N 230 5000 210 5000 {lab=BOOST}
N 270 5030 270 5050 {lab=VSS}
N 270 5000 290 5000 {lab=VSS}
N 570 4520 570 4500 {lab=vddl}
N 530 4550 510 4550 {lab=b1n}
N 570 4580 570 4600 {lab=b1c}
N 570 4550 590 4550 {lab=vddl}
N 570 4820 570 4800 {lab=b1c}
N 530 4850 510 4850 {lab=b1n}
N 570 4880 570 4900 {lab=VSS}
N 570 4850 590 4850 {lab=VSS}
N 870 4520 870 4500 {lab=vddl}
N 830 4550 810 4550 {lab=b1c}
N 870 4580 870 4600 {lab=b1d}
N 870 4550 890 4550 {lab=vddl}
N 870 4820 870 4800 {lab=b1d}
N 830 4850 810 4850 {lab=b1c}
N 870 4880 870 4900 {lab=VSS}
N 870 4850 890 4850 {lab=VSS}
N 1170 4520 1170 4500 {lab=vddl}
N 1130 4550 1110 4550 {lab=b1d}
N 1170 4580 1170 4600 {lab=PH1B}
N 1170 4550 1190 4550 {lab=vddl}
N 1170 4820 1170 4800 {lab=PH1B}
N 1130 4850 1110 4850 {lab=b1d}
N 1170 4880 1170 4900 {lab=VSS}
N 1170 4850 1190 4850 {lab=VSS}
N 1470 4520 1470 4500 {lab=vddl}
N 1430 4550 1410 4550 {lab=p2}
N 1470 4580 1470 4600 {lab=b2n}
N 1470 4550 1490 4550 {lab=vddl}
N 1720 4520 1720 4500 {lab=vddl}
N 1680 4550 1660 4550 {lab=BOOST}
N 1720 4580 1720 4600 {lab=b2n}
N 1720 4550 1740 4550 {lab=vddl}
N 1470 4820 1470 4800 {lab=b2n}
N 1430 4850 1410 4850 {lab=p2}
N 1470 4880 1470 4900 {lab=nb2}
N 1470 4850 1490 4850 {lab=VSS}
N 1720 4970 1720 4950 {lab=nb2}
N 1680 5000 1660 5000 {lab=BOOST}
N 1720 5030 1720 5050 {lab=VSS}
N 1720 5000 1740 5000 {lab=VSS}
N 2020 4520 2020 4500 {lab=vddl}
N 1980 4550 1960 4550 {lab=b2n}
N 2020 4580 2020 4600 {lab=b2c}
N 2020 4550 2040 4550 {lab=vddl}
N 2020 4820 2020 4800 {lab=b2c}
N 1980 4850 1960 4850 {lab=b2n}
N 2020 4880 2020 4900 {lab=VSS}
N 2020 4850 2040 4850 {lab=VSS}
N 2320 4520 2320 4500 {lab=vddl}
N 2280 4550 2260 4550 {lab=b2c}
N 2320 4580 2320 4600 {lab=b2d}
N 2320 4550 2340 4550 {lab=vddl}
N 2320 4820 2320 4800 {lab=b2d}
N 2280 4850 2260 4850 {lab=b2c}
N 2320 4880 2320 4900 {lab=VSS}
N 2320 4850 2340 4850 {lab=VSS}
N 2620 4520 2620 4500 {lab=vddl}
N 2580 4550 2560 4550 {lab=b2d}
N 2620 4580 2620 4600 {lab=PH2B}
N 2620 4550 2640 4550 {lab=vddl}
N 2620 4820 2620 4800 {lab=PH2B}
N 2580 4850 2560 4850 {lab=b2d}
N 2620 4880 2620 4900 {lab=VSS}
N 2620 4850 2640 4850 {lab=VSS}
N 2900 4970 2900 4950 {lab=PH1B}
N 2900 5030 2900 5050 {lab=VSS}
N 3100 4970 3100 4950 {lab=PH2B}
N 3100 5030 3100 5050 {lab=VSS}
C {ipin.sym} -500 -600 0 0 {name=p1 lab=CLK}
C {ipin.sym} -500 -560 0 0 {name=p2 lab=PUMP_EN}
C {ipin.sym} -500 -520 0 0 {name=p3 lab=VPP_OK}
C {ipin.sym} -500 -480 0 0 {name=p4 lab=BOOST}
C {opin.sym} -500 -440 0 0 {name=p5 lab=PH1H}
C {opin.sym} -500 -400 0 0 {name=p6 lab=PH2H}
C {opin.sym} -500 -360 0 0 {name=p7 lab=PH1B}
C {opin.sym} -500 -320 0 0 {name=p8 lab=PH2B}
C {iopin.sym} -500 -280 0 0 {name=p9 lab=VDD}
C {iopin.sym} -500 -240 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -850 0 0 {name=MPSLP
l=0.26u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -900 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -40 -850 0 0 {name=l2 lab=PUMP_EN}
C {lab_pin.sym} 20 -800 0 1 {name=l3 lab=sleep}
C {lab_pin.sym} 40 -850 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -550 0 0 {name=MNSLP
l=0.26u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -600 0 1 {name=l5 lab=sleep}
C {lab_pin.sym} -40 -550 0 0 {name=l6 lab=PUMP_EN}
C {lab_pin.sym} 20 -500 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 40 -550 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -850 0 0 {name=MSW
l=0.4u
w=600u
ng=60
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -900 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 260 -850 0 0 {name=l10 lab=sleep}
C {lab_pin.sym} 320 -800 0 1 {name=l11 lab=vddl}
C {lab_pin.sym} 340 -850 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -550 0 0 {name=MZ1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -600 0 1 {name=l13 lab=PH1H}
C {lab_pin.sym} 560 -550 0 0 {name=l14 lab=sleep}
C {lab_pin.sym} 620 -500 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 640 -550 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -550 0 0 {name=MZ2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 870 -600 0 1 {name=l17 lab=PH2H}
C {lab_pin.sym} 810 -550 0 0 {name=l18 lab=sleep}
C {lab_pin.sym} 870 -500 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 890 -550 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -550 0 0 {name=MZ3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -600 0 1 {name=l21 lab=PH1B}
C {lab_pin.sym} 1060 -550 0 0 {name=l22 lab=sleep}
C {lab_pin.sym} 1120 -500 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1140 -550 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -550 0 0 {name=MZ4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1370 -600 0 1 {name=l25 lab=PH2B}
C {lab_pin.sym} 1310 -550 0 0 {name=l26 lab=sleep}
C {lab_pin.sym} 1370 -500 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1390 -550 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 -400 0 0 {name=CPSLP
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 1800 -450 0 1 {name=l29 lab=sleep}
C {lab_pin.sym} 1800 -350 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 -400 0 0 {name=CPVDDL
model=cparasitic
C=100f
spiceprefix=X
}
C {lab_pin.sym} 2000 -450 0 1 {name=l31 lab=vddl}
C {lab_pin.sym} 2000 -350 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 50 0 0 {name=MPOK
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 0 0 1 {name=l33 lab=vddl}
C {lab_pin.sym} -40 50 0 0 {name=l34 lab=VPP_OK}
C {lab_pin.sym} 20 100 0 1 {name=l35 lab=okb}
C {lab_pin.sym} 40 50 0 1 {name=l36 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=MNOK
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 300 0 1 {name=l37 lab=okb}
C {lab_pin.sym} -40 350 0 0 {name=l38 lab=VPP_OK}
C {lab_pin.sym} 20 400 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 40 350 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 50 0 0 {name=MPEN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 0 0 1 {name=l41 lab=vddl}
C {lab_pin.sym} 260 50 0 0 {name=l42 lab=PUMP_EN}
C {lab_pin.sym} 320 100 0 1 {name=l43 lab=enb}
C {lab_pin.sym} 340 50 0 1 {name=l44 lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 50 0 0 {name=MPEN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 570 0 0 1 {name=l45 lab=vddl}
C {lab_pin.sym} 510 50 0 0 {name=l46 lab=okb}
C {lab_pin.sym} 570 100 0 1 {name=l47 lab=enb}
C {lab_pin.sym} 590 50 0 1 {name=l48 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 350 0 0 {name=MNEN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 300 0 1 {name=l49 lab=enb}
C {lab_pin.sym} 260 350 0 0 {name=l50 lab=PUMP_EN}
C {lab_pin.sym} 320 400 0 1 {name=l51 lab=nen}
C {lab_pin.sym} 340 350 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 500 0 0 {name=MNEN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 570 450 0 1 {name=l53 lab=nen}
C {lab_pin.sym} 510 500 0 0 {name=l54 lab=okb}
C {lab_pin.sym} 570 550 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 590 500 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 50 0 0 {name=MPCK
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 0 0 1 {name=l57 lab=vddl}
C {lab_pin.sym} 860 50 0 0 {name=l58 lab=CLK}
C {lab_pin.sym} 920 100 0 1 {name=l59 lab=clkb}
C {lab_pin.sym} 940 50 0 1 {name=l60 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 350 0 0 {name=MNCK
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 300 0 1 {name=l61 lab=clkb}
C {lab_pin.sym} 860 350 0 0 {name=l62 lab=CLK}
C {lab_pin.sym} 920 400 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 940 350 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 500 0 0 {name=CPCLKB
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1200 450 0 1 {name=l65 lab=clkb}
C {lab_pin.sym} 1200 550 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=MNT1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1200 0 1 {name=l67 lab=x1}
C {lab_pin.sym} -40 1250 0 0 {name=l68 lab=clkb}
C {lab_pin.sym} 20 1300 0 1 {name=l69 lab=enb}
C {lab_pin.sym} 40 1250 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 950 0 0 {name=MPT1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 900 0 1 {name=l71 lab=enb}
C {lab_pin.sym} -40 950 0 0 {name=l72 lab=CLK}
C {lab_pin.sym} 20 1000 0 1 {name=l73 lab=x1}
C {lab_pin.sym} 40 950 0 1 {name=l74 lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 950 0 0 {name=MPL1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 900 0 1 {name=l75 lab=vddl}
C {lab_pin.sym} 260 950 0 0 {name=l76 lab=x1}
C {lab_pin.sym} 320 1000 0 1 {name=l77 lab=e1}
C {lab_pin.sym} 340 950 0 1 {name=l78 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1250 0 0 {name=MNL1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 1200 0 1 {name=l79 lab=e1}
C {lab_pin.sym} 260 1250 0 0 {name=l80 lab=x1}
C {lab_pin.sym} 320 1300 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 340 1250 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MPK1A
l=0.26u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 750 0 1 {name=l83 lab=vddl}
C {lab_pin.sym} 560 800 0 0 {name=l84 lab=e1}
C {lab_pin.sym} 620 850 0 1 {name=l85 lab=k1p}
C {lab_pin.sym} 640 800 0 1 {name=l86 lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MPK1B
l=0.26u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 950 0 1 {name=l87 lab=k1p}
C {lab_pin.sym} 560 1000 0 0 {name=l88 lab=clkb}
C {lab_pin.sym} 620 1050 0 1 {name=l89 lab=x1}
C {lab_pin.sym} 640 1000 0 1 {name=l90 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MNK1B
l=0.26u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1150 0 1 {name=l91 lab=x1}
C {lab_pin.sym} 560 1200 0 0 {name=l92 lab=CLK}
C {lab_pin.sym} 620 1250 0 1 {name=l93 lab=k1n}
C {lab_pin.sym} 640 1200 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MNK1A
l=0.26u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1350 0 1 {name=l95 lab=k1n}
C {lab_pin.sym} 560 1400 0 0 {name=l96 lab=e1}
C {lab_pin.sym} 620 1450 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 640 1400 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 1400 0 0 {name=CPX1
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 900 1350 0 1 {name=l99 lab=x1}
C {lab_pin.sym} 900 1450 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2150 0 0 {name=MNT2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2100 0 1 {name=l101 lab=x2}
C {lab_pin.sym} -40 2150 0 0 {name=l102 lab=CLK}
C {lab_pin.sym} 20 2200 0 1 {name=l103 lab=e1}
C {lab_pin.sym} 40 2150 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1850 0 0 {name=MPT2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1800 0 1 {name=l105 lab=e1}
C {lab_pin.sym} -40 1850 0 0 {name=l106 lab=clkb}
C {lab_pin.sym} 20 1900 0 1 {name=l107 lab=x2}
C {lab_pin.sym} 40 1850 0 1 {name=l108 lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1850 0 0 {name=MPL2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 1800 0 1 {name=l109 lab=vddl}
C {lab_pin.sym} 260 1850 0 0 {name=l110 lab=x2}
C {lab_pin.sym} 320 1900 0 1 {name=l111 lab=e2n}
C {lab_pin.sym} 340 1850 0 1 {name=l112 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2150 0 0 {name=MNL2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 2100 0 1 {name=l113 lab=e2n}
C {lab_pin.sym} 260 2150 0 0 {name=l114 lab=x2}
C {lab_pin.sym} 320 2200 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 340 2150 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1700 0 0 {name=MPK2A
l=0.26u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1650 0 1 {name=l117 lab=vddl}
C {lab_pin.sym} 560 1700 0 0 {name=l118 lab=e2n}
C {lab_pin.sym} 620 1750 0 1 {name=l119 lab=k2p}
C {lab_pin.sym} 640 1700 0 1 {name=l120 lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1900 0 0 {name=MPK2B
l=0.26u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1850 0 1 {name=l121 lab=k2p}
C {lab_pin.sym} 560 1900 0 0 {name=l122 lab=CLK}
C {lab_pin.sym} 620 1950 0 1 {name=l123 lab=x2}
C {lab_pin.sym} 640 1900 0 1 {name=l124 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2100 0 0 {name=MNK2B
l=0.26u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 2050 0 1 {name=l125 lab=x2}
C {lab_pin.sym} 560 2100 0 0 {name=l126 lab=clkb}
C {lab_pin.sym} 620 2150 0 1 {name=l127 lab=k2n}
C {lab_pin.sym} 640 2100 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2300 0 0 {name=MNK2A
l=0.26u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 2250 0 1 {name=l129 lab=k2n}
C {lab_pin.sym} 560 2300 0 0 {name=l130 lab=e2n}
C {lab_pin.sym} 620 2350 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 640 2300 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 2300 0 0 {name=CPX2
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 900 2250 0 1 {name=l133 lab=x2}
C {lab_pin.sym} 900 2350 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2550 0 0 {name=MPG1A
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2500 0 1 {name=l135 lab=vddl}
C {lab_pin.sym} -40 2550 0 0 {name=l136 lab=clkb}
C {lab_pin.sym} 20 2600 0 1 {name=l137 lab=g1a}
C {lab_pin.sym} 40 2550 0 1 {name=l138 lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2750 0 0 {name=MPG1B
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2700 0 1 {name=l139 lab=g1a}
C {lab_pin.sym} -40 2750 0 0 {name=l140 lab=x1}
C {lab_pin.sym} 20 2800 0 1 {name=l141 lab=g1b}
C {lab_pin.sym} 40 2750 0 1 {name=l142 lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2950 0 0 {name=MPG1C
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2900 0 1 {name=l143 lab=g1b}
C {lab_pin.sym} -40 2950 0 0 {name=l144 lab=d2}
C {lab_pin.sym} 20 3000 0 1 {name=l145 lab=p1}
C {lab_pin.sym} 40 2950 0 1 {name=l146 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3150 0 0 {name=MNG1A
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3100 0 1 {name=l147 lab=p1}
C {lab_pin.sym} -40 3150 0 0 {name=l148 lab=clkb}
C {lab_pin.sym} 20 3200 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 40 3150 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 3150 0 0 {name=MNG1B
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 270 3100 0 1 {name=l151 lab=p1}
C {lab_pin.sym} 210 3150 0 0 {name=l152 lab=x1}
C {lab_pin.sym} 270 3200 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 290 3150 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3150 0 0 {name=MNG1C
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 3100 0 1 {name=l155 lab=p1}
C {lab_pin.sym} 460 3150 0 0 {name=l156 lab=d2}
C {lab_pin.sym} 520 3200 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 540 3150 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2550 0 0 {name=MPG2A
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 2500 0 1 {name=l159 lab=vddl}
C {lab_pin.sym} 760 2550 0 0 {name=l160 lab=CLK}
C {lab_pin.sym} 820 2600 0 1 {name=l161 lab=g2a}
C {lab_pin.sym} 840 2550 0 1 {name=l162 lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2750 0 0 {name=MPG2B
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 2700 0 1 {name=l163 lab=g2a}
C {lab_pin.sym} 760 2750 0 0 {name=l164 lab=e2n}
C {lab_pin.sym} 820 2800 0 1 {name=l165 lab=g2b}
C {lab_pin.sym} 840 2750 0 1 {name=l166 lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2950 0 0 {name=MPG2C
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 2900 0 1 {name=l167 lab=g2b}
C {lab_pin.sym} 760 2950 0 0 {name=l168 lab=d1}
C {lab_pin.sym} 820 3000 0 1 {name=l169 lab=p2}
C {lab_pin.sym} 840 2950 0 1 {name=l170 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3150 0 0 {name=MNG2A
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 3100 0 1 {name=l171 lab=p2}
C {lab_pin.sym} 760 3150 0 0 {name=l172 lab=CLK}
C {lab_pin.sym} 820 3200 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 840 3150 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 3150 0 0 {name=MNG2B
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1070 3100 0 1 {name=l175 lab=p2}
C {lab_pin.sym} 1010 3150 0 0 {name=l176 lab=e2n}
C {lab_pin.sym} 1070 3200 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 1090 3150 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3150 0 0 {name=MNG2C
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 3100 0 1 {name=l179 lab=p2}
C {lab_pin.sym} 1260 3150 0 0 {name=l180 lab=d1}
C {lab_pin.sym} 1320 3200 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 1340 3150 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2750 0 0 {name=MPD1A
l=1.2u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 2700 0 1 {name=l183 lab=vddl}
C {lab_pin.sym} 1560 2750 0 0 {name=l184 lab=PH1H}
C {lab_pin.sym} 1620 2800 0 1 {name=l185 lab=dl1}
C {lab_pin.sym} 1640 2750 0 1 {name=l186 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3050 0 0 {name=MND1A
l=1.2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 3000 0 1 {name=l187 lab=dl1}
C {lab_pin.sym} 1560 3050 0 0 {name=l188 lab=PH1H}
C {lab_pin.sym} 1620 3100 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 1640 3050 0 1 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 2750 0 0 {name=MPD1B
l=1.2u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 2700 0 1 {name=l191 lab=vddl}
C {lab_pin.sym} 1860 2750 0 0 {name=l192 lab=dl1}
C {lab_pin.sym} 1920 2800 0 1 {name=l193 lab=d1}
C {lab_pin.sym} 1940 2750 0 1 {name=l194 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 3050 0 0 {name=MND1B
l=1.2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 3000 0 1 {name=l195 lab=d1}
C {lab_pin.sym} 1860 3050 0 0 {name=l196 lab=dl1}
C {lab_pin.sym} 1920 3100 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 1940 3050 0 1 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2750 0 0 {name=MPD2A
l=1.2u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 2700 0 1 {name=l199 lab=vddl}
C {lab_pin.sym} 2160 2750 0 0 {name=l200 lab=PH2H}
C {lab_pin.sym} 2220 2800 0 1 {name=l201 lab=dl2}
C {lab_pin.sym} 2240 2750 0 1 {name=l202 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 3050 0 0 {name=MND2A
l=1.2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 3000 0 1 {name=l203 lab=dl2}
C {lab_pin.sym} 2160 3050 0 0 {name=l204 lab=PH2H}
C {lab_pin.sym} 2220 3100 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 2240 3050 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2750 0 0 {name=MPD2B
l=1.2u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2520 2700 0 1 {name=l207 lab=vddl}
C {lab_pin.sym} 2460 2750 0 0 {name=l208 lab=dl2}
C {lab_pin.sym} 2520 2800 0 1 {name=l209 lab=d2}
C {lab_pin.sym} 2540 2750 0 1 {name=l210 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 3050 0 0 {name=MND2B
l=1.2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 3000 0 1 {name=l211 lab=d2}
C {lab_pin.sym} 2460 3050 0 0 {name=l212 lab=dl2}
C {lab_pin.sym} 2520 3100 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 2540 3050 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3650 0 0 {name=MPH1A
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 3600 0 1 {name=l215 lab=vddl}
C {lab_pin.sym} -40 3650 0 0 {name=l216 lab=p1}
C {lab_pin.sym} 20 3700 0 1 {name=l217 lab=h1}
C {lab_pin.sym} 40 3650 0 1 {name=l218 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3950 0 0 {name=MNH1A
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3900 0 1 {name=l219 lab=h1}
C {lab_pin.sym} -40 3950 0 0 {name=l220 lab=p1}
C {lab_pin.sym} 20 4000 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 40 3950 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3650 0 0 {name=MPH1B
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 3600 0 1 {name=l223 lab=vddl}
C {lab_pin.sym} 260 3650 0 0 {name=l224 lab=h1}
C {lab_pin.sym} 320 3700 0 1 {name=l225 lab=PH1H}
C {lab_pin.sym} 340 3650 0 1 {name=l226 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3950 0 0 {name=MNH1B
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 3900 0 1 {name=l227 lab=PH1H}
C {lab_pin.sym} 260 3950 0 0 {name=l228 lab=h1}
C {lab_pin.sym} 320 4000 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 340 3950 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3650 0 0 {name=MPH2A
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 3600 0 1 {name=l231 lab=vddl}
C {lab_pin.sym} 560 3650 0 0 {name=l232 lab=p2}
C {lab_pin.sym} 620 3700 0 1 {name=l233 lab=h2}
C {lab_pin.sym} 640 3650 0 1 {name=l234 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3950 0 0 {name=MNH2A
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 3900 0 1 {name=l235 lab=h2}
C {lab_pin.sym} 560 3950 0 0 {name=l236 lab=p2}
C {lab_pin.sym} 620 4000 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 640 3950 0 1 {name=l238 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3650 0 0 {name=MPH2B
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 3600 0 1 {name=l239 lab=vddl}
C {lab_pin.sym} 860 3650 0 0 {name=l240 lab=h2}
C {lab_pin.sym} 920 3700 0 1 {name=l241 lab=PH2H}
C {lab_pin.sym} 940 3650 0 1 {name=l242 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3950 0 0 {name=MNH2B
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 3900 0 1 {name=l243 lab=PH2H}
C {lab_pin.sym} 860 3950 0 0 {name=l244 lab=h2}
C {lab_pin.sym} 920 4000 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 940 3950 0 1 {name=l246 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 4100 0 0 {name=CPH1
model=cparasitic
C=50f
spiceprefix=X
}
C {lab_pin.sym} 1200 4050 0 1 {name=l247 lab=PH1H}
C {lab_pin.sym} 1200 4150 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 4100 0 0 {name=CPH2
model=cparasitic
C=50f
spiceprefix=X
}
C {lab_pin.sym} 1400 4050 0 1 {name=l249 lab=PH2H}
C {lab_pin.sym} 1400 4150 0 1 {name=l250 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4550 0 0 {name=MPB1A
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 4500 0 1 {name=l251 lab=vddl}
C {lab_pin.sym} -40 4550 0 0 {name=l252 lab=p1}
C {lab_pin.sym} 20 4600 0 1 {name=l253 lab=b1n}
C {lab_pin.sym} 40 4550 0 1 {name=l254 lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 4550 0 0 {name=MPB1B
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 270 4500 0 1 {name=l255 lab=vddl}
C {lab_pin.sym} 210 4550 0 0 {name=l256 lab=BOOST}
C {lab_pin.sym} 270 4600 0 1 {name=l257 lab=b1n}
C {lab_pin.sym} 290 4550 0 1 {name=l258 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4850 0 0 {name=MNB1A
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 4800 0 1 {name=l259 lab=b1n}
C {lab_pin.sym} -40 4850 0 0 {name=l260 lab=p1}
C {lab_pin.sym} 20 4900 0 1 {name=l261 lab=nb1}
C {lab_pin.sym} 40 4850 0 1 {name=l262 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 5000 0 0 {name=MNB1B
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 270 4950 0 1 {name=l263 lab=nb1}
C {lab_pin.sym} 210 5000 0 0 {name=l264 lab=BOOST}
C {lab_pin.sym} 270 5050 0 1 {name=l265 lab=VSS}
C {lab_pin.sym} 290 5000 0 1 {name=l266 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 4550 0 0 {name=MPB1C
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 570 4500 0 1 {name=l267 lab=vddl}
C {lab_pin.sym} 510 4550 0 0 {name=l268 lab=b1n}
C {lab_pin.sym} 570 4600 0 1 {name=l269 lab=b1c}
C {lab_pin.sym} 590 4550 0 1 {name=l270 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 4850 0 0 {name=MNB1C
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 570 4800 0 1 {name=l271 lab=b1c}
C {lab_pin.sym} 510 4850 0 0 {name=l272 lab=b1n}
C {lab_pin.sym} 570 4900 0 1 {name=l273 lab=VSS}
C {lab_pin.sym} 590 4850 0 1 {name=l274 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 4550 0 0 {name=MPB1D
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 870 4500 0 1 {name=l275 lab=vddl}
C {lab_pin.sym} 810 4550 0 0 {name=l276 lab=b1c}
C {lab_pin.sym} 870 4600 0 1 {name=l277 lab=b1d}
C {lab_pin.sym} 890 4550 0 1 {name=l278 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 4850 0 0 {name=MNB1D
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 870 4800 0 1 {name=l279 lab=b1d}
C {lab_pin.sym} 810 4850 0 0 {name=l280 lab=b1c}
C {lab_pin.sym} 870 4900 0 1 {name=l281 lab=VSS}
C {lab_pin.sym} 890 4850 0 1 {name=l282 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 4550 0 0 {name=MPB1E
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1170 4500 0 1 {name=l283 lab=vddl}
C {lab_pin.sym} 1110 4550 0 0 {name=l284 lab=b1d}
C {lab_pin.sym} 1170 4600 0 1 {name=l285 lab=PH1B}
C {lab_pin.sym} 1190 4550 0 1 {name=l286 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 4850 0 0 {name=MNB1E
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1170 4800 0 1 {name=l287 lab=PH1B}
C {lab_pin.sym} 1110 4850 0 0 {name=l288 lab=b1d}
C {lab_pin.sym} 1170 4900 0 1 {name=l289 lab=VSS}
C {lab_pin.sym} 1190 4850 0 1 {name=l290 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 4550 0 0 {name=MPB2A
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1470 4500 0 1 {name=l291 lab=vddl}
C {lab_pin.sym} 1410 4550 0 0 {name=l292 lab=p2}
C {lab_pin.sym} 1470 4600 0 1 {name=l293 lab=b2n}
C {lab_pin.sym} 1490 4550 0 1 {name=l294 lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 4550 0 0 {name=MPB2B
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 4500 0 1 {name=l295 lab=vddl}
C {lab_pin.sym} 1660 4550 0 0 {name=l296 lab=BOOST}
C {lab_pin.sym} 1720 4600 0 1 {name=l297 lab=b2n}
C {lab_pin.sym} 1740 4550 0 1 {name=l298 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 4850 0 0 {name=MNB2A
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1470 4800 0 1 {name=l299 lab=b2n}
C {lab_pin.sym} 1410 4850 0 0 {name=l300 lab=p2}
C {lab_pin.sym} 1470 4900 0 1 {name=l301 lab=nb2}
C {lab_pin.sym} 1490 4850 0 1 {name=l302 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 5000 0 0 {name=MNB2B
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 4950 0 1 {name=l303 lab=nb2}
C {lab_pin.sym} 1660 5000 0 0 {name=l304 lab=BOOST}
C {lab_pin.sym} 1720 5050 0 1 {name=l305 lab=VSS}
C {lab_pin.sym} 1740 5000 0 1 {name=l306 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 4550 0 0 {name=MPB2C
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 4500 0 1 {name=l307 lab=vddl}
C {lab_pin.sym} 1960 4550 0 0 {name=l308 lab=b2n}
C {lab_pin.sym} 2020 4600 0 1 {name=l309 lab=b2c}
C {lab_pin.sym} 2040 4550 0 1 {name=l310 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4850 0 0 {name=MNB2C
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 4800 0 1 {name=l311 lab=b2c}
C {lab_pin.sym} 1960 4850 0 0 {name=l312 lab=b2n}
C {lab_pin.sym} 2020 4900 0 1 {name=l313 lab=VSS}
C {lab_pin.sym} 2040 4850 0 1 {name=l314 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 4550 0 0 {name=MPB2D
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2320 4500 0 1 {name=l315 lab=vddl}
C {lab_pin.sym} 2260 4550 0 0 {name=l316 lab=b2c}
C {lab_pin.sym} 2320 4600 0 1 {name=l317 lab=b2d}
C {lab_pin.sym} 2340 4550 0 1 {name=l318 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 4850 0 0 {name=MNB2D
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2320 4800 0 1 {name=l319 lab=b2d}
C {lab_pin.sym} 2260 4850 0 0 {name=l320 lab=b2c}
C {lab_pin.sym} 2320 4900 0 1 {name=l321 lab=VSS}
C {lab_pin.sym} 2340 4850 0 1 {name=l322 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 4550 0 0 {name=MPB2E
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 4500 0 1 {name=l323 lab=vddl}
C {lab_pin.sym} 2560 4550 0 0 {name=l324 lab=b2d}
C {lab_pin.sym} 2620 4600 0 1 {name=l325 lab=PH2B}
C {lab_pin.sym} 2640 4550 0 1 {name=l326 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 4850 0 0 {name=MNB2E
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 4800 0 1 {name=l327 lab=PH2B}
C {lab_pin.sym} 2560 4850 0 0 {name=l328 lab=b2d}
C {lab_pin.sym} 2620 4900 0 1 {name=l329 lab=VSS}
C {lab_pin.sym} 2640 4850 0 1 {name=l330 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2900 5000 0 0 {name=CPB1
model=cparasitic
C=100f
spiceprefix=X
}
C {lab_pin.sym} 2900 4950 0 1 {name=l331 lab=PH1B}
C {lab_pin.sym} 2900 5050 0 1 {name=l332 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3100 5000 0 0 {name=CPB2
model=cparasitic
C=100f
spiceprefix=X
}
C {lab_pin.sym} 3100 4950 0 1 {name=l333 lab=PH2B}
C {lab_pin.sym} 3100 5050 0 1 {name=l334 lab=VSS}
