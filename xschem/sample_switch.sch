v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sample_switch.sch    bootstrapped bottom-plate and top-plate switches} -600 -400 0 0 0.5 0.5 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=VIN}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=TOP}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=VCMI}
C {iopin.sym} -600 -180 0 0 {name=p4 lab=B1}
C {iopin.sym} -600 -140 0 0 {name=p5 lab=B2}
C {iopin.sym} -600 -100 0 0 {name=p6 lab=B3}
C {iopin.sym} -600 -60 0 0 {name=p7 lab=B4}
C {iopin.sym} -600 -20 0 0 {name=p8 lab=BF}
C {iopin.sym} -600 20 0 0 {name=p9 lab=BK}
C {ipin.sym} -600 60 0 0 {name=p10 lab=TRK}
C {ipin.sym} -600 100 0 0 {name=p11 lab=SMP}
C {iopin.sym} -600 140 0 0 {name=p12 lab=VDDA}
C {iopin.sym} -600 180 0 0 {name=p13 lab=VSSA}
T {local complements} 0 -100 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 2 0 {name=l1 lab=TRKB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TRK}
C {lab_pin.sym} 20 -30 2 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VDDA}
T {drives 8 um of PMOS gates} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 2 0 {name=l5 lab=TRKB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=TRK}
C {lab_pin.sym} 320 30 2 0 {name=l7 lab=VSSA}
C {lab_pin.sym} 320 0 2 0 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 2 0 {name=l9 lab=SMPB}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=SMP}
C {lab_pin.sym} 620 -30 2 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 620 0 2 0 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 2 0 {name=l13 lab=SMPB}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=SMP}
C {lab_pin.sym} 920 30 2 0 {name=l15 lab=VSSA}
C {lab_pin.sym} 920 0 2 0 {name=l16 lab=VSSA}
T {track bootstrap} 0 160 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=CB1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 2 0 {name=l17 lab=BOOT}
C {lab_pin.sym} 0 290 2 0 {name=l18 lab=BASE}
T {150 fF against about 30 fF of gate load} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=MB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 230 2 0 {name=l19 lab=BASE}
C {lab_pin.sym} 280 260 0 0 {name=l20 lab=TRKB}
C {lab_pin.sym} 320 290 2 0 {name=l21 lab=VSSA}
C {lab_pin.sym} 320 260 2 0 {name=l22 lab=VSSA}
T {recharges CB1 in the hold} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 2 0 {name=l23 lab=BASE}
C {lab_pin.sym} 580 260 0 0 {name=l24 lab=GATE}
C {lab_pin.sym} 620 290 2 0 {name=l25 lab=VIN}
C {lab_pin.sym} 620 260 2 0 {name=l26 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=MB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 290 2 0 {name=l27 lab=BOOT}
C {lab_pin.sym} 880 260 0 0 {name=l28 lab=GATE}
C {lab_pin.sym} 920 230 2 0 {name=l29 lab=VDDA}
C {lab_pin.sym} 920 260 2 0 {name=l30 lab=BOOT}
T {well on BOOT} 840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 2 0 {name=l31 lab=GATE}
C {lab_pin.sym} 1180 260 0 0 {name=l32 lab=HOLD}
C {lab_pin.sym} 1220 230 2 0 {name=l33 lab=BOOT}
C {lab_pin.sym} 1220 260 2 0 {name=l34 lab=BOOT}
T {well on BOOT, 2 um for a 0.1 ns gate rise} 1140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=MB5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 230 2 0 {name=l35 lab=HOLD}
C {lab_pin.sym} 1480 260 0 0 {name=l36 lab=GATE}
C {lab_pin.sym} 1520 290 2 0 {name=l37 lab=BASE}
C {lab_pin.sym} 1520 260 2 0 {name=l38 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=MB6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 230 2 0 {name=l39 lab=HOLD}
C {lab_pin.sym} 1780 260 0 0 {name=l40 lab=TRK}
C {lab_pin.sym} 1820 290 2 0 {name=l41 lab=BASE}
C {lab_pin.sym} 1820 260 2 0 {name=l42 lab=VSSA}
T {starts the boost} 1740 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=MB7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 290 2 0 {name=l43 lab=HOLD}
C {lab_pin.sym} 2080 260 0 0 {name=l44 lab=TRK}
C {lab_pin.sym} 2120 230 2 0 {name=l45 lab=VDDA}
C {lab_pin.sym} 2120 260 2 0 {name=l46 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MB8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 2 0 {name=l47 lab=GATE}
C {lab_pin.sym} -20 520 0 0 {name=l48 lab=VDDA}
C {lab_pin.sym} 20 550 2 0 {name=l49 lab=CLAMP}
C {lab_pin.sym} 20 520 2 0 {name=l50 lab=VSSA}
T {cascode keeps VDS under VDDA} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MB9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 490 2 0 {name=l51 lab=CLAMP}
C {lab_pin.sym} 280 520 0 0 {name=l52 lab=TRKB}
C {lab_pin.sym} 320 550 2 0 {name=l53 lab=VSSA}
C {lab_pin.sym} 320 520 2 0 {name=l54 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=MB10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 550 2 0 {name=l55 lab=CLAMP}
C {lab_pin.sym} 580 520 0 0 {name=l56 lab=TRKB}
C {lab_pin.sym} 620 490 2 0 {name=l57 lab=VDDA}
C {lab_pin.sym} 620 520 2 0 {name=l58 lab=VDDA}
T {parks the cascode at VDDA} 540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 520 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 490 2 0 {name=l59 lab=GATE}
C {lab_pin.sym} 900 550 2 0 {name=l60 lab=VSSA}
T {bottom-plate gates} 0 680 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MS1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 2 0 {name=l61 lab=B1}
C {lab_pin.sym} -20 780 0 0 {name=l62 lab=GATE}
C {lab_pin.sym} 20 810 2 0 {name=l63 lab=VIN}
C {lab_pin.sym} 20 780 2 0 {name=l64 lab=VSSA}
T {80 ps with 25 fF at ss_cold} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 780 0 0 {name=MS2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 810 2 0 {name=l65 lab=VIN}
C {lab_pin.sym} 280 780 0 0 {name=l66 lab=TRKB}
C {lab_pin.sym} 320 750 2 0 {name=l67 lab=B1}
C {lab_pin.sym} 320 780 2 0 {name=l68 lab=VDDA}
T {helps above 0.7 V only} 240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=MS3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 750 2 0 {name=l69 lab=B2}
C {lab_pin.sym} 580 780 0 0 {name=l70 lab=GATE}
C {lab_pin.sym} 620 810 2 0 {name=l71 lab=VIN}
C {lab_pin.sym} 620 780 2 0 {name=l72 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 780 0 0 {name=MS4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 810 2 0 {name=l73 lab=VIN}
C {lab_pin.sym} 880 780 0 0 {name=l74 lab=TRKB}
C {lab_pin.sym} 920 750 2 0 {name=l75 lab=B2}
C {lab_pin.sym} 920 780 2 0 {name=l76 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=MS5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 2 0 {name=l77 lab=B3}
C {lab_pin.sym} 1180 780 0 0 {name=l78 lab=GATE}
C {lab_pin.sym} 1220 810 2 0 {name=l79 lab=VIN}
C {lab_pin.sym} 1220 780 2 0 {name=l80 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 780 0 0 {name=MS6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 810 2 0 {name=l81 lab=VIN}
C {lab_pin.sym} 1480 780 0 0 {name=l82 lab=TRKB}
C {lab_pin.sym} 1520 750 2 0 {name=l83 lab=B3}
C {lab_pin.sym} 1520 780 2 0 {name=l84 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 780 0 0 {name=MS7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 750 2 0 {name=l85 lab=B4}
C {lab_pin.sym} 1780 780 0 0 {name=l86 lab=GATE}
C {lab_pin.sym} 1820 810 2 0 {name=l87 lab=VIN}
C {lab_pin.sym} 1820 780 2 0 {name=l88 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 780 0 0 {name=MS8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 810 2 0 {name=l89 lab=VIN}
C {lab_pin.sym} 2080 780 0 0 {name=l90 lab=TRKB}
C {lab_pin.sym} 2120 750 2 0 {name=l91 lab=B4}
C {lab_pin.sym} 2120 780 2 0 {name=l92 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MS9 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 2 0 {name=l93 lab=BF}
C {lab_pin.sym} -20 1040 0 0 {name=l94 lab=GATE}
C {lab_pin.sym} 20 1070 2 0 {name=l95 lab=VIN}
C {lab_pin.sym} 20 1040 2 0 {name=l96 lab=VSSA}
T {4x the unit for 100 fF} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1040 0 0 {name=MS10 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1070 2 0 {name=l97 lab=VIN}
C {lab_pin.sym} 280 1040 0 0 {name=l98 lab=TRKB}
C {lab_pin.sym} 320 1010 2 0 {name=l99 lab=BF}
C {lab_pin.sym} 320 1040 2 0 {name=l100 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1040 0 0 {name=MS11 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1010 2 0 {name=l101 lab=BK}
C {lab_pin.sym} 580 1040 0 0 {name=l102 lab=GATE}
C {lab_pin.sym} 620 1070 2 0 {name=l103 lab=VIN}
C {lab_pin.sym} 620 1040 2 0 {name=l104 lab=VSSA}
T {120 fF of flash inputs} 540 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1040 0 0 {name=MS12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1070 2 0 {name=l105 lab=VIN}
C {lab_pin.sym} 880 1040 0 0 {name=l106 lab=TRKB}
C {lab_pin.sym} 920 1010 2 0 {name=l107 lab=BK}
C {lab_pin.sym} 920 1040 2 0 {name=l108 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 1200 1040 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 1010 2 0 {name=l109 lab=VIN}
C {lab_pin.sym} 1200 1070 2 0 {name=l110 lab=VSSA}
T {top-plate bootstrap} 0 1200 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CB2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 2 0 {name=l111 lab=TBOOT}
C {lab_pin.sym} 0 1330 2 0 {name=l112 lab=TBASE}
T {150 fF against about 25 fF of gate load} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=MT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1270 2 0 {name=l113 lab=TBASE}
C {lab_pin.sym} 280 1300 0 0 {name=l114 lab=SMPB}
C {lab_pin.sym} 320 1330 2 0 {name=l115 lab=VSSA}
C {lab_pin.sym} 320 1300 2 0 {name=l116 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=MT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 2 0 {name=l117 lab=TBASE}
C {lab_pin.sym} 580 1300 0 0 {name=l118 lab=TGATE}
C {lab_pin.sym} 620 1330 2 0 {name=l119 lab=VCMI}
C {lab_pin.sym} 620 1300 2 0 {name=l120 lab=VSSA}
T {draws a small kick from VCMI} 540 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1300 0 0 {name=MT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1330 2 0 {name=l121 lab=TBOOT}
C {lab_pin.sym} 880 1300 0 0 {name=l122 lab=TGATE}
C {lab_pin.sym} 920 1270 2 0 {name=l123 lab=VDDA}
C {lab_pin.sym} 920 1300 2 0 {name=l124 lab=TBOOT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=MT4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1330 2 0 {name=l125 lab=TGATE}
C {lab_pin.sym} 1180 1300 0 0 {name=l126 lab=THOLD}
C {lab_pin.sym} 1220 1270 2 0 {name=l127 lab=TBOOT}
C {lab_pin.sym} 1220 1300 2 0 {name=l128 lab=TBOOT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=MT5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 2 0 {name=l129 lab=THOLD}
C {lab_pin.sym} 1480 1300 0 0 {name=l130 lab=TGATE}
C {lab_pin.sym} 1520 1330 2 0 {name=l131 lab=TBASE}
C {lab_pin.sym} 1520 1300 2 0 {name=l132 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1300 0 0 {name=MT6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1270 2 0 {name=l133 lab=THOLD}
C {lab_pin.sym} 1780 1300 0 0 {name=l134 lab=SMP}
C {lab_pin.sym} 1820 1330 2 0 {name=l135 lab=TBASE}
C {lab_pin.sym} 1820 1300 2 0 {name=l136 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1300 0 0 {name=MT7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1330 2 0 {name=l137 lab=THOLD}
C {lab_pin.sym} 2080 1300 0 0 {name=l138 lab=SMP}
C {lab_pin.sym} 2120 1270 2 0 {name=l139 lab=VDDA}
C {lab_pin.sym} 2120 1300 2 0 {name=l140 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MT8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 2 0 {name=l141 lab=TGATE}
C {lab_pin.sym} -20 1560 0 0 {name=l142 lab=VDDA}
C {lab_pin.sym} 20 1590 2 0 {name=l143 lab=TCLAMP}
C {lab_pin.sym} 20 1560 2 0 {name=l144 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1560 0 0 {name=MT9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1530 2 0 {name=l145 lab=TCLAMP}
C {lab_pin.sym} 280 1560 0 0 {name=l146 lab=SMPB}
C {lab_pin.sym} 320 1590 2 0 {name=l147 lab=VSSA}
C {lab_pin.sym} 320 1560 2 0 {name=l148 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1560 0 0 {name=MT10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1590 2 0 {name=l149 lab=TCLAMP}
C {lab_pin.sym} 580 1560 0 0 {name=l150 lab=SMPB}
C {lab_pin.sym} 620 1530 2 0 {name=l151 lab=VDDA}
C {lab_pin.sym} 620 1560 2 0 {name=l152 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 900 1560 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1530 2 0 {name=l153 lab=TGATE}
C {lab_pin.sym} 900 1590 2 0 {name=l154 lab=VSSA}
T {top-plate switch} 0 1720 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MT11 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 2 0 {name=l155 lab=TOP}
C {lab_pin.sym} -20 1820 0 0 {name=l156 lab=TGATE}
C {lab_pin.sym} 20 1850 2 0 {name=l157 lab=VCMI}
C {lab_pin.sym} 20 1820 2 0 {name=l158 lab=VSSA}
T {boosted, since a plain gate is off near 0.5 V at ss_cold} -60 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1820 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 1790 2 0 {name=l159 lab=TOP}
C {lab_pin.sym} 300 1850 2 0 {name=l160 lab=VSSA}
