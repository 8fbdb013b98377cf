v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcmi_gen.sch    switched-capacitor reset level below VDDA} -400 -500 0 0 0.4 0.4 {}
C {opin.sym} -400 -400 0 0 {name=p1 lab=VCMI}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=P1}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=P2}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=ENR}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=VREFP}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=VREFN}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=VSSA}
T {local complements} -400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=MI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -420 0 0 0 {name=l2 lab=P1}
C {lab_pin.sym} -380 30 0 1 {name=l3 lab=P1B}
C {lab_pin.sym} -380 0 0 1 {name=l4 lab=VDDA}
T {drives 10 um of PMOS gate} -360 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 100 0 0 {name=MI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 70 0 1 {name=l5 lab=P1B}
C {lab_pin.sym} -420 100 0 0 {name=l6 lab=P1}
C {lab_pin.sym} -380 130 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} -380 100 0 1 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 0 0 0 {name=MI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -30 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} -170 0 0 0 {name=l10 lab=P2}
C {lab_pin.sym} -130 30 0 1 {name=l11 lab=P2B}
C {lab_pin.sym} -130 0 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 100 0 0 {name=MI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 70 0 1 {name=l13 lab=P2B}
C {lab_pin.sym} -170 100 0 0 {name=l14 lab=P2}
C {lab_pin.sym} -130 130 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} -130 100 0 1 {name=l16 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MIEP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 80 0 0 0 {name=l18 lab=ENR}
C {lab_pin.sym} 120 30 0 1 {name=l19 lab=ENRB}
C {lab_pin.sym} 120 0 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MIEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l21 lab=ENRB}
C {lab_pin.sym} 80 100 0 0 {name=l22 lab=ENR}
C {lab_pin.sym} 120 130 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 120 100 0 1 {name=l24 lab=VSSA}
T {pair A: charged in P1, shared in P2} 0 250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 350 0 0 {name=CAA model=cap_cmim w=22.6u l=22.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 320 0 0 {name=l25 lab=TOPA}
C {lab_pin.sym} 0 380 0 0 {name=l26 lab=BOTTOMA}
T {780 fF, charged to VREFP - VREFN} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 350 0 0 {name=CBA model=cap_cmim w=13.2u l=13.2u m=1 spiceprefix=X}
C {lab_pin.sym} 200 320 0 0 {name=l27 lab=VDDA}
C {lab_pin.sym} 200 380 0 0 {name=l28 lab=SHIFTA}
T {267 fF, sets 0.78 of 0.8 V with CA} 240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 550 0 0 {name=MA1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l29 lab=VREFP}
C {lab_pin.sym} -20 550 0 0 {name=l30 lab=P1B}
C {lab_pin.sym} 20 580 0 1 {name=l31 lab=TOPA}
C {lab_pin.sym} 20 550 0 1 {name=l32 lab=VDDA}
T {VSG of 1 V} 40 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 550 0 0 {name=MA2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 520 0 1 {name=l33 lab=BOTTOMA}
C {lab_pin.sym} 230 550 0 0 {name=l34 lab=P1}
C {lab_pin.sym} 270 580 0 1 {name=l35 lab=VREFN}
C {lab_pin.sym} 270 550 0 1 {name=l36 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 550 0 0 {name=MA3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 520 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 480 550 0 0 {name=l38 lab=P1B}
C {lab_pin.sym} 520 580 0 1 {name=l39 lab=SHIFTA}
C {lab_pin.sym} 520 550 0 1 {name=l40 lab=VDDA}
T {empties CB} 540 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 550 0 0 {name=MA4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 520 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 730 550 0 0 {name=l42 lab=P2B}
C {lab_pin.sym} 770 580 0 1 {name=l43 lab=TOPA}
C {lab_pin.sym} 770 550 0 1 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MA5 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l45 lab=BOTTOMA}
C {lab_pin.sym} -20 750 0 0 {name=l46 lab=P2}
C {lab_pin.sym} 20 780 0 1 {name=l47 lab=VCMI}
C {lab_pin.sym} 20 750 0 1 {name=l48 lab=VSSA}
T {0.8 kohm at ss_cold: VCMI sits 0.63 V under VDDA, where a PMOS would add nothing} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 750 0 0 {name=MA6 l=0.13u w=5.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 720 0 1 {name=l49 lab=SHIFTA}
C {lab_pin.sym} 480 750 0 0 {name=l50 lab=P2}
C {lab_pin.sym} 520 780 0 1 {name=l51 lab=VCMI}
C {lab_pin.sym} 520 750 0 1 {name=l52 lab=VSSA}
T {scaled to CB} 540 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 950 0 0 {name=MA7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 920 0 1 {name=l53 lab=VREFP}
C {lab_pin.sym} -20 950 0 0 {name=l54 lab=ENR}
C {lab_pin.sym} 20 980 0 1 {name=l55 lab=TOPA}
C {lab_pin.sym} 20 950 0 1 {name=l56 lab=VDDA}
T {disabled: pairs rest charged, so the first share after enable is a normal one} 40 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 950 0 0 {name=MA8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 920 0 1 {name=l57 lab=BOTTOMA}
C {lab_pin.sym} 230 950 0 0 {name=l58 lab=ENRB}
C {lab_pin.sym} 270 980 0 1 {name=l59 lab=VREFN}
C {lab_pin.sym} 270 950 0 1 {name=l60 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 950 0 0 {name=MA9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 920 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 480 950 0 0 {name=l62 lab=ENR}
C {lab_pin.sym} 520 980 0 1 {name=l63 lab=SHIFTA}
C {lab_pin.sym} 520 950 0 1 {name=l64 lab=VDDA}
T {pair B: charged in P2, shared in P1} 1300 250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1300 350 0 0 {name=CAB model=cap_cmim w=22.6u l=22.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 320 0 0 {name=l65 lab=TOPB}
C {lab_pin.sym} 1300 380 0 0 {name=l66 lab=BOTTOMB}
C {sg13g2_pr/cap_cmim.sym} 1500 350 0 0 {name=CBB model=cap_cmim w=13.2u l=13.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 320 0 0 {name=l67 lab=VDDA}
C {lab_pin.sym} 1500 380 0 0 {name=l68 lab=SHIFTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 550 0 0 {name=MB1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 520 0 1 {name=l69 lab=VREFP}
C {lab_pin.sym} 1280 550 0 0 {name=l70 lab=P2B}
C {lab_pin.sym} 1320 580 0 1 {name=l71 lab=TOPB}
C {lab_pin.sym} 1320 550 0 1 {name=l72 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 550 0 0 {name=MB2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 520 0 1 {name=l73 lab=BOTTOMB}
C {lab_pin.sym} 1530 550 0 0 {name=l74 lab=P2}
C {lab_pin.sym} 1570 580 0 1 {name=l75 lab=VREFN}
C {lab_pin.sym} 1570 550 0 1 {name=l76 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 550 0 0 {name=MB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 520 0 1 {name=l77 lab=VDDA}
C {lab_pin.sym} 1780 550 0 0 {name=l78 lab=P2B}
C {lab_pin.sym} 1820 580 0 1 {name=l79 lab=SHIFTB}
C {lab_pin.sym} 1820 550 0 1 {name=l80 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 550 0 0 {name=MB4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 520 0 1 {name=l81 lab=VDDA}
C {lab_pin.sym} 2030 550 0 0 {name=l82 lab=P1B}
C {lab_pin.sym} 2070 580 0 1 {name=l83 lab=TOPB}
C {lab_pin.sym} 2070 550 0 1 {name=l84 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 750 0 0 {name=MB5 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 720 0 1 {name=l85 lab=BOTTOMB}
C {lab_pin.sym} 1280 750 0 0 {name=l86 lab=P1}
C {lab_pin.sym} 1320 780 0 1 {name=l87 lab=VCMI}
C {lab_pin.sym} 1320 750 0 1 {name=l88 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 750 0 0 {name=MB6 l=0.13u w=5.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 720 0 1 {name=l89 lab=SHIFTB}
C {lab_pin.sym} 1780 750 0 0 {name=l90 lab=P1}
C {lab_pin.sym} 1820 780 0 1 {name=l91 lab=VCMI}
C {lab_pin.sym} 1820 750 0 1 {name=l92 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 950 0 0 {name=MB7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 920 0 1 {name=l93 lab=VREFP}
C {lab_pin.sym} 1280 950 0 0 {name=l94 lab=ENR}
C {lab_pin.sym} 1320 980 0 1 {name=l95 lab=TOPB}
C {lab_pin.sym} 1320 950 0 1 {name=l96 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 950 0 0 {name=MB8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 920 0 1 {name=l97 lab=BOTTOMB}
C {lab_pin.sym} 1530 950 0 0 {name=l98 lab=ENRB}
C {lab_pin.sym} 1570 980 0 1 {name=l99 lab=VREFN}
C {lab_pin.sym} 1570 950 0 1 {name=l100 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 950 0 0 {name=MB9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 920 0 1 {name=l101 lab=VDDA}
C {lab_pin.sym} 1780 950 0 0 {name=l102 lab=ENR}
C {lab_pin.sym} 1820 980 0 1 {name=l103 lab=SHIFTB}
C {lab_pin.sym} 1820 950 0 1 {name=l104 lab=VDDA}
T {hold and power-down} 0 1150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1250 0 0 {name=CH model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1220 0 0 {name=l105 lab=VCMI}
C {lab_pin.sym} 0 1280 0 0 {name=l106 lab=VSSA}
T {500 fF against the top-plate kicks} 40 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1250 0 0 {name=MCLAMP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 1 {name=l107 lab=VCMI}
C {lab_pin.sym} 280 1250 0 0 {name=l108 lab=ENRB}
C {lab_pin.sym} 320 1280 0 1 {name=l109 lab=VSSA}
C {lab_pin.sym} 320 1250 0 1 {name=l110 lab=VSSA}
T {VCMI at VSSA while disabled} 340 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1250 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 1220 0 0 {name=l111 lab=VCMI}
C {lab_pin.sym} 600 1280 0 0 {name=l112 lab=VSSA}
