v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_gen.sch    non-overlapping phases, strobes, deadlines and releases} -600 -400 0 0 0.5 0.5 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 -260 0 0 {name=p2 lab=EN}
C {opin.sym} -600 -220 0 0 {name=p3 lab=P1}
C {opin.sym} -600 -180 0 0 {name=p4 lab=P1E}
C {opin.sym} -600 -140 0 0 {name=p5 lab=P2}
C {opin.sym} -600 -100 0 0 {name=p6 lab=P2E}
C {opin.sym} -600 -60 0 0 {name=p7 lab=STB1}
C {opin.sym} -600 -20 0 0 {name=p8 lab=STB2}
C {opin.sym} -600 20 0 0 {name=p9 lab=DL1}
C {opin.sym} -600 60 0 0 {name=p10 lab=DL2}
C {opin.sym} -600 100 0 0 {name=p11 lab=AMP1}
C {opin.sym} -600 140 0 0 {name=p12 lab=AMP2}
C {opin.sym} -600 180 0 0 {name=p13 lab=ENR}
C {iopin.sym} -600 220 0 0 {name=p14 lab=VDDA}
C {iopin.sym} -600 260 0 0 {name=p15 lab=VSSA}
T {clock input} 0 500 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 2 0 {name=l1 lab=CLKB}
C {lab_pin.sym} -20 600 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 570 2 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 600 2 0 {name=l4 lab=VDDA}
T {drives the even gate and the register} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 2 0 {name=l5 lab=CLKB}
C {lab_pin.sym} 280 600 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 320 630 2 0 {name=l7 lab=VSSA}
C {lab_pin.sym} 320 600 2 0 {name=l8 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 570 2 0 {name=l9 lab=CLK}
C {lab_pin.sym} 600 630 2 0 {name=l10 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 570 2 0 {name=l11 lab=CLKB}
C {lab_pin.sym} 900 630 2 0 {name=l12 lab=VSSA}
T {enable register} 0 700 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MRN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 2 0 {name=l13 lab=MASTER}
C {lab_pin.sym} -20 800 0 0 {name=l14 lab=CLKB}
C {lab_pin.sym} 20 830 2 0 {name=l15 lab=EN}
C {lab_pin.sym} 20 800 2 0 {name=l16 lab=VSSA}
T {master open while CLK is low, 0.3 um against clock feedthrough} -60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MRP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 830 2 0 {name=l17 lab=MASTER}
C {lab_pin.sym} 280 800 0 0 {name=l18 lab=CLK}
C {lab_pin.sym} 320 770 2 0 {name=l19 lab=EN}
C {lab_pin.sym} 320 800 2 0 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MRP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 2 0 {name=l21 lab=MASTERB}
C {lab_pin.sym} 580 800 0 0 {name=l22 lab=MASTER}
C {lab_pin.sym} 620 770 2 0 {name=l23 lab=VDDA}
C {lab_pin.sym} 620 800 2 0 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MRN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 2 0 {name=l25 lab=MASTERB}
C {lab_pin.sym} 880 800 0 0 {name=l26 lab=MASTER}
C {lab_pin.sym} 920 830 2 0 {name=l27 lab=VSSA}
C {lab_pin.sym} 920 800 2 0 {name=l28 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MRP3 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 2 0 {name=l29 lab=MASTER}
C {lab_pin.sym} 1180 800 0 0 {name=l30 lab=MASTERB}
C {lab_pin.sym} 1220 770 2 0 {name=l31 lab=VDDA}
C {lab_pin.sym} 1220 800 2 0 {name=l32 lab=VDDA}
T {keeper, a tenth of the gate it fights} 1140 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MRN3 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 2 0 {name=l33 lab=MASTER}
C {lab_pin.sym} 1480 800 0 0 {name=l34 lab=MASTERB}
C {lab_pin.sym} 1520 830 2 0 {name=l35 lab=VSSA}
C {lab_pin.sym} 1520 800 2 0 {name=l36 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MRN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 2 0 {name=l37 lab=SLAVE}
C {lab_pin.sym} 1780 800 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 1820 830 2 0 {name=l39 lab=MASTERB}
C {lab_pin.sym} 1820 800 2 0 {name=l40 lab=VSSA}
T {slave open while CLK is high} 1740 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=MRP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 830 2 0 {name=l41 lab=SLAVE}
C {lab_pin.sym} 2080 800 0 0 {name=l42 lab=CLKB}
C {lab_pin.sym} 2120 770 2 0 {name=l43 lab=MASTERB}
C {lab_pin.sym} 2120 800 2 0 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1060 0 0 {name=MRP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1090 2 0 {name=l45 lab=ENR}
C {lab_pin.sym} -20 1060 0 0 {name=l46 lab=SLAVE}
C {lab_pin.sym} 20 1030 2 0 {name=l47 lab=VDDA}
C {lab_pin.sym} 20 1060 2 0 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1060 0 0 {name=MRN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1030 2 0 {name=l49 lab=ENR}
C {lab_pin.sym} 280 1060 0 0 {name=l50 lab=SLAVE}
C {lab_pin.sym} 320 1090 2 0 {name=l51 lab=VSSA}
C {lab_pin.sym} 320 1060 2 0 {name=l52 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1060 0 0 {name=MRP6 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1090 2 0 {name=l53 lab=SLAVE}
C {lab_pin.sym} 580 1060 0 0 {name=l54 lab=ENR}
C {lab_pin.sym} 620 1030 2 0 {name=l55 lab=VDDA}
C {lab_pin.sym} 620 1060 2 0 {name=l56 lab=VDDA}
T {keeper, a tenth of the gate it fights} 540 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1060 0 0 {name=MRN6 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1030 2 0 {name=l57 lab=SLAVE}
C {lab_pin.sym} 880 1060 0 0 {name=l58 lab=ENR}
C {lab_pin.sym} 920 1090 2 0 {name=l59 lab=VSSA}
C {lab_pin.sym} 920 1060 2 0 {name=l60 lab=VSSA}
T {odd phases} 0 1160 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1260 0 0 {name=MOP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 2 0 {name=l61 lab=ODDB}
C {lab_pin.sym} -20 1260 0 0 {name=l62 lab=CLK}
C {lab_pin.sym} 20 1230 2 0 {name=l63 lab=VDDA}
C {lab_pin.sym} 20 1260 2 0 {name=l64 lab=VDDA}
T {about 30 fF of driver gates} -60 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1260 0 0 {name=MOP2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1290 2 0 {name=l65 lab=ODDB}
C {lab_pin.sym} 280 1260 0 0 {name=l66 lab=MASTER}
C {lab_pin.sym} 320 1230 2 0 {name=l67 lab=VDDA}
C {lab_pin.sym} 320 1260 2 0 {name=l68 lab=VDDA}
T {MASTER holds the enable through the high half and avoids a race with ENR} 240 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1260 0 0 {name=MOP3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1290 2 0 {name=l69 lab=ODDB}
C {lab_pin.sym} 580 1260 0 0 {name=l70 lab=P2Y}
C {lab_pin.sym} 620 1230 2 0 {name=l71 lab=VDDA}
C {lab_pin.sym} 620 1260 2 0 {name=l72 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1260 0 0 {name=MON1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1230 2 0 {name=l73 lab=ODDB}
C {lab_pin.sym} 880 1260 0 0 {name=l74 lab=CLK}
C {lab_pin.sym} 920 1290 2 0 {name=l75 lab=ODD_X}
C {lab_pin.sym} 920 1260 2 0 {name=l76 lab=VSSA}
T {three in series} 840 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1260 0 0 {name=MON2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 2 0 {name=l77 lab=ODD_X}
C {lab_pin.sym} 1180 1260 0 0 {name=l78 lab=P2Y}
C {lab_pin.sym} 1220 1290 2 0 {name=l79 lab=ODD_Y}
C {lab_pin.sym} 1220 1260 2 0 {name=l80 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1260 0 0 {name=MON3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1230 2 0 {name=l81 lab=ODD_Y}
C {lab_pin.sym} 1480 1260 0 0 {name=l82 lab=MASTER}
C {lab_pin.sym} 1520 1290 2 0 {name=l83 lab=VSSA}
C {lab_pin.sym} 1520 1260 2 0 {name=l84 lab=VSSA}
T {MASTER at the foot: a stack node rising under it kicked MASTER 0.27 V past VDDA} 1440 1340 0 0 0.2 0.2 {}
T {waits for the late copy of the other phase} 1440 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1260 0 0 {name=CWODD model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 1230 2 0 {name=l85 lab=ODDB}
C {lab_pin.sym} 1800 1290 2 0 {name=l86 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1520 0 0 {name=MOP4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1550 2 0 {name=l87 lab=P1E}
C {lab_pin.sym} -20 1520 0 0 {name=l88 lab=ODDB}
C {lab_pin.sym} 20 1490 2 0 {name=l89 lab=VDDA}
C {lab_pin.sym} 20 1520 2 0 {name=l90 lab=VDDA}
T {150 fF in 80 ps} -60 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1520 0 0 {name=MON4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1490 2 0 {name=l91 lab=P1E}
C {lab_pin.sym} 280 1520 0 0 {name=l92 lab=ODDB}
C {lab_pin.sym} 320 1550 2 0 {name=l93 lab=VSSA}
C {lab_pin.sym} 320 1520 2 0 {name=l94 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1520 0 0 {name=MOP5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1550 2 0 {name=l95 lab=STB2}
C {lab_pin.sym} 580 1520 0 0 {name=l96 lab=STB2_READY_B}
C {lab_pin.sym} 620 1490 2 0 {name=l97 lab=VDDA}
C {lab_pin.sym} 620 1520 2 0 {name=l98 lab=VDDA}
T {drives four strobe inputs} 540 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1520 0 0 {name=MON5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1490 2 0 {name=l99 lab=STB2}
C {lab_pin.sym} 880 1520 0 0 {name=l100 lab=STB2_READY_B}
C {lab_pin.sym} 920 1550 2 0 {name=l101 lab=VSSA}
C {lab_pin.sym} 920 1520 2 0 {name=l102 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1520 0 0 {name=MOP6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1550 2 0 {name=l103 lab=P1Y}
C {lab_pin.sym} 1180 1520 0 0 {name=l104 lab=P1E}
C {lab_pin.sym} 1220 1490 2 0 {name=l105 lab=VDDA}
C {lab_pin.sym} 1220 1520 2 0 {name=l106 lab=VDDA}
T {late copy, skewed to trip early on the fall} 1140 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1520 0 0 {name=MON6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1490 2 0 {name=l107 lab=P1Y}
C {lab_pin.sym} 1480 1520 0 0 {name=l108 lab=P1E}
C {lab_pin.sym} 1520 1550 2 0 {name=l109 lab=VSSA}
C {lab_pin.sym} 1520 1520 2 0 {name=l110 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1520 0 0 {name=MOP7 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1550 2 0 {name=l111 lab=P1}
C {lab_pin.sym} 1780 1520 0 0 {name=l112 lab=ODDB}
C {lab_pin.sym} 1820 1490 2 0 {name=l113 lab=VDDA}
C {lab_pin.sym} 1820 1520 2 0 {name=l114 lab=VDDA}
T {rises with the early phase, falls 0.1 ns later} 1740 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1520 0 0 {name=MOP8 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1550 2 0 {name=l115 lab=P1}
C {lab_pin.sym} 2080 1520 0 0 {name=l116 lab=P1Y}
C {lab_pin.sym} 2120 1490 2 0 {name=l117 lab=VDDA}
C {lab_pin.sym} 2120 1520 2 0 {name=l118 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1780 0 0 {name=MON7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1750 2 0 {name=l119 lab=P1}
C {lab_pin.sym} -20 1780 0 0 {name=l120 lab=ODDB}
C {lab_pin.sym} 20 1810 2 0 {name=l121 lab=P1_Z}
C {lab_pin.sym} 20 1780 2 0 {name=l122 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1780 0 0 {name=MON8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1750 2 0 {name=l123 lab=P1_Z}
C {lab_pin.sym} 280 1780 0 0 {name=l124 lab=P1Y}
C {lab_pin.sym} 320 1810 2 0 {name=l125 lab=VSSA}
C {lab_pin.sym} 320 1780 2 0 {name=l126 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2040 0 0 {name=MOPDL2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 2 0 {name=l127 lab=DL2DR}
C {lab_pin.sym} -20 2040 0 0 {name=l128 lab=ODDB}
C {lab_pin.sym} 20 2010 2 0 {name=l129 lab=VDDA}
C {lab_pin.sym} 20 2040 2 0 {name=l130 lab=VDDA}
T {charges through the resistor} -60 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2040 0 0 {name=RDL2 w=0.5u l=26u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2010 2 0 {name=l131 lab=DL2DR}
C {lab_pin.sym} 300 2070 2 0 {name=l132 lab=DL2D}
T {RC sets 0.55 ns after the phase, less spread than gates} 240 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2040 0 0 {name=MONDL2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2010 2 0 {name=l133 lab=DL2D}
C {lab_pin.sym} 580 2040 0 0 {name=l134 lab=ODDB}
C {lab_pin.sym} 620 2070 2 0 {name=l135 lab=VSSA}
C {lab_pin.sym} 620 2040 2 0 {name=l136 lab=VSSA}
T {fast release} 540 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2040 0 0 {name=CDL2 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 900 2010 2 0 {name=l137 lab=DL2D}
C {lab_pin.sym} 900 2070 2 0 {name=l138 lab=VSSA}
T {20 fF, little power} 840 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2040 0 0 {name=MOPDL2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 2 0 {name=l139 lab=DL2B}
C {lab_pin.sym} 1180 2040 0 0 {name=l140 lab=DL2D}
C {lab_pin.sym} 1220 2010 2 0 {name=l141 lab=VDDA}
C {lab_pin.sym} 1220 2040 2 0 {name=l142 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2040 0 0 {name=MONDL2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2010 2 0 {name=l143 lab=DL2B}
C {lab_pin.sym} 1480 2040 0 0 {name=l144 lab=DL2D}
C {lab_pin.sym} 1520 2070 2 0 {name=l145 lab=VSSA}
C {lab_pin.sym} 1520 2040 2 0 {name=l146 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2040 0 0 {name=MOPDL2O l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2070 2 0 {name=l147 lab=DL2}
C {lab_pin.sym} 1780 2040 0 0 {name=l148 lab=DL2B}
C {lab_pin.sym} 1820 2010 2 0 {name=l149 lab=VDDA}
C {lab_pin.sym} 1820 2040 2 0 {name=l150 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2040 0 0 {name=MONDL2O l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2010 2 0 {name=l151 lab=DL2}
C {lab_pin.sym} 2080 2040 0 0 {name=l152 lab=DL2B}
C {lab_pin.sym} 2120 2070 2 0 {name=l153 lab=VSSA}
C {lab_pin.sym} 2120 2040 2 0 {name=l154 lab=VSSA}
T {falls before the next phase rises} 2040 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2300 0 0 {name=MOPAMP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2330 2 0 {name=l155 lab=AMP2DR}
C {lab_pin.sym} -20 2300 0 0 {name=l156 lab=ODDB}
C {lab_pin.sym} 20 2270 2 0 {name=l157 lab=VDDA}
C {lab_pin.sym} 20 2300 2 0 {name=l158 lab=VDDA}
T {charges through the resistor} -60 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2300 0 0 {name=RAMP2 w=0.5u l=58u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2270 2 0 {name=l159 lab=AMP2DR}
C {lab_pin.sym} 300 2330 2 0 {name=l160 lab=AMP2D}
T {RC sets 1.05 ns after the phase, less spread than gates} 240 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2300 0 0 {name=MONAMP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2270 2 0 {name=l161 lab=AMP2D}
C {lab_pin.sym} 580 2300 0 0 {name=l162 lab=ODDB}
C {lab_pin.sym} 620 2330 2 0 {name=l163 lab=VSSA}
C {lab_pin.sym} 620 2300 2 0 {name=l164 lab=VSSA}
T {fast release} 540 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2300 0 0 {name=CAMP2 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 900 2270 2 0 {name=l165 lab=AMP2D}
C {lab_pin.sym} 900 2330 2 0 {name=l166 lab=VSSA}
T {20 fF, little power} 840 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2300 0 0 {name=MOPAMP2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2330 2 0 {name=l167 lab=AMP2B}
C {lab_pin.sym} 1180 2300 0 0 {name=l168 lab=AMP2D}
C {lab_pin.sym} 1220 2270 2 0 {name=l169 lab=VDDA}
C {lab_pin.sym} 1220 2300 2 0 {name=l170 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2300 0 0 {name=MONAMP2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2270 2 0 {name=l171 lab=AMP2B}
C {lab_pin.sym} 1480 2300 0 0 {name=l172 lab=AMP2D}
C {lab_pin.sym} 1520 2330 2 0 {name=l173 lab=VSSA}
C {lab_pin.sym} 1520 2300 2 0 {name=l174 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2300 0 0 {name=MOPAMP2O l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2330 2 0 {name=l175 lab=AMP2}
C {lab_pin.sym} 1780 2300 0 0 {name=l176 lab=AMP2B}
C {lab_pin.sym} 1820 2270 2 0 {name=l177 lab=VDDA}
C {lab_pin.sym} 1820 2300 2 0 {name=l178 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2300 0 0 {name=MONAMP2O l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2270 2 0 {name=l179 lab=AMP2}
C {lab_pin.sym} 2080 2300 0 0 {name=l180 lab=AMP2B}
C {lab_pin.sym} 2120 2330 2 0 {name=l181 lab=VSSA}
C {lab_pin.sym} 2120 2300 2 0 {name=l182 lab=VSSA}
T {falls before the next phase rises} 2040 2350 0 0 0.2 0.2 {}
T {even phases} 0 2660 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2760 0 0 {name=MEP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2790 2 0 {name=l183 lab=EVENB}
C {lab_pin.sym} -20 2760 0 0 {name=l184 lab=CLKB}
C {lab_pin.sym} 20 2730 2 0 {name=l185 lab=VDDA}
C {lab_pin.sym} 20 2760 2 0 {name=l186 lab=VDDA}
T {about 30 fF of driver gates} -60 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2760 0 0 {name=MEP2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2790 2 0 {name=l187 lab=EVENB}
C {lab_pin.sym} 280 2760 0 0 {name=l188 lab=ENR}
C {lab_pin.sym} 320 2730 2 0 {name=l189 lab=VDDA}
C {lab_pin.sym} 320 2760 2 0 {name=l190 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2760 0 0 {name=MEP3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2790 2 0 {name=l191 lab=EVENB}
C {lab_pin.sym} 580 2760 0 0 {name=l192 lab=P1Y}
C {lab_pin.sym} 620 2730 2 0 {name=l193 lab=VDDA}
C {lab_pin.sym} 620 2760 2 0 {name=l194 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2760 0 0 {name=MEN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2730 2 0 {name=l195 lab=EVENB}
C {lab_pin.sym} 880 2760 0 0 {name=l196 lab=CLKB}
C {lab_pin.sym} 920 2790 2 0 {name=l197 lab=EVEN_X}
C {lab_pin.sym} 920 2760 2 0 {name=l198 lab=VSSA}
T {three in series} 840 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2760 0 0 {name=MEN2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2730 2 0 {name=l199 lab=EVEN_X}
C {lab_pin.sym} 1180 2760 0 0 {name=l200 lab=ENR}
C {lab_pin.sym} 1220 2790 2 0 {name=l201 lab=EVEN_Y}
C {lab_pin.sym} 1220 2760 2 0 {name=l202 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2760 0 0 {name=MEN3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2730 2 0 {name=l203 lab=EVEN_Y}
C {lab_pin.sym} 1480 2760 0 0 {name=l204 lab=P1Y}
C {lab_pin.sym} 1520 2790 2 0 {name=l205 lab=VSSA}
C {lab_pin.sym} 1520 2760 2 0 {name=l206 lab=VSSA}
T {waits for the late copy of the other phase} 1440 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 2760 0 0 {name=CWEVEN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 2730 2 0 {name=l207 lab=EVENB}
C {lab_pin.sym} 1800 2790 2 0 {name=l208 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3020 0 0 {name=MEP4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3050 2 0 {name=l209 lab=P2E}
C {lab_pin.sym} -20 3020 0 0 {name=l210 lab=EVENB}
C {lab_pin.sym} 20 2990 2 0 {name=l211 lab=VDDA}
C {lab_pin.sym} 20 3020 2 0 {name=l212 lab=VDDA}
T {150 fF in 80 ps} -60 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3020 0 0 {name=MEN4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2990 2 0 {name=l213 lab=P2E}
C {lab_pin.sym} 280 3020 0 0 {name=l214 lab=EVENB}
C {lab_pin.sym} 320 3050 2 0 {name=l215 lab=VSSA}
C {lab_pin.sym} 320 3020 2 0 {name=l216 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3020 0 0 {name=MEP5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3050 2 0 {name=l217 lab=STB1}
C {lab_pin.sym} 580 3020 0 0 {name=l218 lab=STB1_READY_B}
C {lab_pin.sym} 620 2990 2 0 {name=l219 lab=VDDA}
C {lab_pin.sym} 620 3020 2 0 {name=l220 lab=VDDA}
T {drives seven strobe inputs} 540 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3020 0 0 {name=MEN5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2990 2 0 {name=l221 lab=STB1}
C {lab_pin.sym} 880 3020 0 0 {name=l222 lab=STB1_READY_B}
C {lab_pin.sym} 920 3050 2 0 {name=l223 lab=VSSA}
C {lab_pin.sym} 920 3020 2 0 {name=l224 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3020 0 0 {name=MEP6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3050 2 0 {name=l225 lab=P2Y}
C {lab_pin.sym} 1180 3020 0 0 {name=l226 lab=P2E}
C {lab_pin.sym} 1220 2990 2 0 {name=l227 lab=VDDA}
C {lab_pin.sym} 1220 3020 2 0 {name=l228 lab=VDDA}
T {late copy, skewed to trip early on the fall} 1140 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3020 0 0 {name=MEN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2990 2 0 {name=l229 lab=P2Y}
C {lab_pin.sym} 1480 3020 0 0 {name=l230 lab=P2E}
C {lab_pin.sym} 1520 3050 2 0 {name=l231 lab=VSSA}
C {lab_pin.sym} 1520 3020 2 0 {name=l232 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3020 0 0 {name=MEP7 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3050 2 0 {name=l233 lab=P2}
C {lab_pin.sym} 1780 3020 0 0 {name=l234 lab=EVENB}
C {lab_pin.sym} 1820 2990 2 0 {name=l235 lab=VDDA}
C {lab_pin.sym} 1820 3020 2 0 {name=l236 lab=VDDA}
T {rises with the early phase, falls 0.1 ns later} 1740 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3020 0 0 {name=MEP8 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3050 2 0 {name=l237 lab=P2}
C {lab_pin.sym} 2080 3020 0 0 {name=l238 lab=P2Y}
C {lab_pin.sym} 2120 2990 2 0 {name=l239 lab=VDDA}
C {lab_pin.sym} 2120 3020 2 0 {name=l240 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3280 0 0 {name=MEN7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3250 2 0 {name=l241 lab=P2}
C {lab_pin.sym} -20 3280 0 0 {name=l242 lab=EVENB}
C {lab_pin.sym} 20 3310 2 0 {name=l243 lab=P2_Z}
C {lab_pin.sym} 20 3280 2 0 {name=l244 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3280 0 0 {name=MEN8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3250 2 0 {name=l245 lab=P2_Z}
C {lab_pin.sym} 280 3280 0 0 {name=l246 lab=P2Y}
C {lab_pin.sym} 320 3310 2 0 {name=l247 lab=VSSA}
C {lab_pin.sym} 320 3280 2 0 {name=l248 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3540 0 0 {name=MEPDL1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3570 2 0 {name=l249 lab=DL1DR}
C {lab_pin.sym} -20 3540 0 0 {name=l250 lab=EVENB}
C {lab_pin.sym} 20 3510 2 0 {name=l251 lab=VDDA}
C {lab_pin.sym} 20 3540 2 0 {name=l252 lab=VDDA}
T {charges through the resistor} -60 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 3540 0 0 {name=RDL1 w=0.5u l=26u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 3510 2 0 {name=l253 lab=DL1DR}
C {lab_pin.sym} 300 3570 2 0 {name=l254 lab=DL1D}
T {RC sets 0.55 ns after the phase, less spread than gates} 240 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3540 0 0 {name=MENDL1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3510 2 0 {name=l255 lab=DL1D}
C {lab_pin.sym} 580 3540 0 0 {name=l256 lab=EVENB}
C {lab_pin.sym} 620 3570 2 0 {name=l257 lab=VSSA}
C {lab_pin.sym} 620 3540 2 0 {name=l258 lab=VSSA}
T {fast release} 540 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 3540 0 0 {name=CDL1 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 900 3510 2 0 {name=l259 lab=DL1D}
C {lab_pin.sym} 900 3570 2 0 {name=l260 lab=VSSA}
T {20 fF, little power} 840 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3540 0 0 {name=MEPDL1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3570 2 0 {name=l261 lab=DL1B}
C {lab_pin.sym} 1180 3540 0 0 {name=l262 lab=DL1D}
C {lab_pin.sym} 1220 3510 2 0 {name=l263 lab=VDDA}
C {lab_pin.sym} 1220 3540 2 0 {name=l264 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3540 0 0 {name=MENDL1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3510 2 0 {name=l265 lab=DL1B}
C {lab_pin.sym} 1480 3540 0 0 {name=l266 lab=DL1D}
C {lab_pin.sym} 1520 3570 2 0 {name=l267 lab=VSSA}
C {lab_pin.sym} 1520 3540 2 0 {name=l268 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3540 0 0 {name=MEPDL1O l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3570 2 0 {name=l269 lab=DL1}
C {lab_pin.sym} 1780 3540 0 0 {name=l270 lab=DL1B}
C {lab_pin.sym} 1820 3510 2 0 {name=l271 lab=VDDA}
C {lab_pin.sym} 1820 3540 2 0 {name=l272 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3540 0 0 {name=MENDL1O l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3510 2 0 {name=l273 lab=DL1}
C {lab_pin.sym} 2080 3540 0 0 {name=l274 lab=DL1B}
C {lab_pin.sym} 2120 3570 2 0 {name=l275 lab=VSSA}
C {lab_pin.sym} 2120 3540 2 0 {name=l276 lab=VSSA}
T {falls before the next phase rises} 2040 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3800 0 0 {name=MEPAMP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3830 2 0 {name=l277 lab=AMP1DR}
C {lab_pin.sym} -20 3800 0 0 {name=l278 lab=EVENB}
C {lab_pin.sym} 20 3770 2 0 {name=l279 lab=VDDA}
C {lab_pin.sym} 20 3800 2 0 {name=l280 lab=VDDA}
T {charges through the resistor} -60 3850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 3800 0 0 {name=RAMP1 w=0.5u l=58u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 3770 2 0 {name=l281 lab=AMP1DR}
C {lab_pin.sym} 300 3830 2 0 {name=l282 lab=AMP1D}
T {RC sets 1.05 ns after the phase, less spread than gates} 240 3850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3800 0 0 {name=MENAMP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3770 2 0 {name=l283 lab=AMP1D}
C {lab_pin.sym} 580 3800 0 0 {name=l284 lab=EVENB}
C {lab_pin.sym} 620 3830 2 0 {name=l285 lab=VSSA}
C {lab_pin.sym} 620 3800 2 0 {name=l286 lab=VSSA}
T {fast release} 540 3850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 3800 0 0 {name=CAMP1 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 900 3770 2 0 {name=l287 lab=AMP1D}
C {lab_pin.sym} 900 3830 2 0 {name=l288 lab=VSSA}
T {20 fF, little power} 840 3850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3800 0 0 {name=MEPAMP1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3830 2 0 {name=l289 lab=AMP1B}
C {lab_pin.sym} 1180 3800 0 0 {name=l290 lab=AMP1D}
C {lab_pin.sym} 1220 3770 2 0 {name=l291 lab=VDDA}
C {lab_pin.sym} 1220 3800 2 0 {name=l292 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3800 0 0 {name=MENAMP1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3770 2 0 {name=l293 lab=AMP1B}
C {lab_pin.sym} 1480 3800 0 0 {name=l294 lab=AMP1D}
C {lab_pin.sym} 1520 3830 2 0 {name=l295 lab=VSSA}
C {lab_pin.sym} 1520 3800 2 0 {name=l296 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3800 0 0 {name=MEPAMP1O l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3830 2 0 {name=l297 lab=AMP1}
C {lab_pin.sym} 1780 3800 0 0 {name=l298 lab=AMP1B}
C {lab_pin.sym} 1820 3770 2 0 {name=l299 lab=VDDA}
C {lab_pin.sym} 1820 3800 2 0 {name=l300 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3800 0 0 {name=MENAMP1O l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3770 2 0 {name=l301 lab=AMP1}
C {lab_pin.sym} 2080 3800 0 0 {name=l302 lab=AMP1B}
C {lab_pin.sym} 2120 3830 2 0 {name=l303 lab=VSSA}
C {lab_pin.sym} 2120 3800 2 0 {name=l304 lab=VSSA}
T {falls before the next phase rises} 2040 3850 0 0 0.2 0.2 {}
T {strobe waits for the phase itself} 540 1700 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1780 0 0 {name=MOSTBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1810 2 0 {name=l305 lab=STB2_STACK}
C {lab_pin.sym} 580 1780 0 0 {name=l306 lab=ODDB}
C {lab_pin.sym} 620 1750 2 0 {name=l307 lab=VDDA}
C {lab_pin.sym} 620 1780 2 0 {name=l308 lab=VDDA}
T {1 um pair: stages 2 and 4 strobe 25 ps later} 540 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1780 0 0 {name=MOSTBP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1810 2 0 {name=l309 lab=STB2_READY}
C {lab_pin.sym} 880 1780 0 0 {name=l310 lab=P2}
C {lab_pin.sym} 920 1750 2 0 {name=l311 lab=STB2_STACK}
C {lab_pin.sym} 920 1780 2 0 {name=l312 lab=VDDA}
T {P2 arrives last, nearest the output} 840 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1780 0 0 {name=MOSTBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1750 2 0 {name=l313 lab=STB2_READY}
C {lab_pin.sym} 1180 1780 0 0 {name=l314 lab=ODDB}
C {lab_pin.sym} 1220 1810 2 0 {name=l315 lab=VSSA}
C {lab_pin.sym} 1220 1780 2 0 {name=l316 lab=VSSA}
T {quick reset at the phase end} 1140 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1780 0 0 {name=MOSTBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1750 2 0 {name=l317 lab=STB2_READY}
C {lab_pin.sym} 1480 1780 0 0 {name=l318 lab=P2}
C {lab_pin.sym} 1520 1810 2 0 {name=l319 lab=VSSA}
C {lab_pin.sym} 1520 1780 2 0 {name=l320 lab=VSSA}
T {same as the other input} 1440 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1780 0 0 {name=MOSTBP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1810 2 0 {name=l321 lab=STB2_READY_B}
C {lab_pin.sym} 1780 1780 0 0 {name=l322 lab=STB2_READY}
C {lab_pin.sym} 1820 1750 2 0 {name=l323 lab=VDDA}
C {lab_pin.sym} 1820 1780 2 0 {name=l324 lab=VDDA}
T {FO 3 into the driver} 1740 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1780 0 0 {name=MOSTBN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1750 2 0 {name=l325 lab=STB2_READY_B}
C {lab_pin.sym} 2080 1780 0 0 {name=l326 lab=STB2_READY}
C {lab_pin.sym} 2120 1810 2 0 {name=l327 lab=VSSA}
C {lab_pin.sym} 2120 1780 2 0 {name=l328 lab=VSSA}
T {half the PMOS, for a balanced edge} 2040 1830 0 0 0.2 0.2 {}
T {strobe waits for the phase itself} 540 3200 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3280 0 0 {name=MESTBP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3310 2 0 {name=l329 lab=STB1_STACK}
C {lab_pin.sym} 580 3280 0 0 {name=l330 lab=EVENB}
C {lab_pin.sym} 620 3250 2 0 {name=l331 lab=VDDA}
C {lab_pin.sym} 620 3280 2 0 {name=l332 lab=VDDA}
T {2 um pair: a later odd strobe misses the deadline at ss_cold} 540 3330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3280 0 0 {name=MESTBP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3310 2 0 {name=l333 lab=STB1_READY}
C {lab_pin.sym} 880 3280 0 0 {name=l334 lab=P1}
C {lab_pin.sym} 920 3250 2 0 {name=l335 lab=STB1_STACK}
C {lab_pin.sym} 920 3280 2 0 {name=l336 lab=VDDA}
T {P1 arrives last, nearest the output} 840 3330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3280 0 0 {name=MESTBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3250 2 0 {name=l337 lab=STB1_READY}
C {lab_pin.sym} 1180 3280 0 0 {name=l338 lab=EVENB}
C {lab_pin.sym} 1220 3310 2 0 {name=l339 lab=VSSA}
C {lab_pin.sym} 1220 3280 2 0 {name=l340 lab=VSSA}
T {quick reset at the phase end} 1140 3330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3280 0 0 {name=MESTBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3250 2 0 {name=l341 lab=STB1_READY}
C {lab_pin.sym} 1480 3280 0 0 {name=l342 lab=P1}
C {lab_pin.sym} 1520 3310 2 0 {name=l343 lab=VSSA}
C {lab_pin.sym} 1520 3280 2 0 {name=l344 lab=VSSA}
T {same as the other input} 1440 3330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3280 0 0 {name=MESTBP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3310 2 0 {name=l345 lab=STB1_READY_B}
C {lab_pin.sym} 1780 3280 0 0 {name=l346 lab=STB1_READY}
C {lab_pin.sym} 1820 3250 2 0 {name=l347 lab=VDDA}
C {lab_pin.sym} 1820 3280 2 0 {name=l348 lab=VDDA}
T {FO 3 into the driver} 1740 3330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3280 0 0 {name=MESTBN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3250 2 0 {name=l349 lab=STB1_READY_B}
C {lab_pin.sym} 2080 3280 0 0 {name=l350 lab=STB1_READY}
C {lab_pin.sym} 2120 3310 2 0 {name=l351 lab=VSSA}
C {lab_pin.sym} 2120 3280 2 0 {name=l352 lab=VSSA}
T {half the PMOS, for a balanced edge} 2040 3330 0 0 0.2 0.2 {}
T {asynchronous clear} 2340 700 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=MEP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 830 2 0 {name=l901 lab=ENB}
C {lab_pin.sym} 2380 800 0 0 {name=l902 lab=EN}
C {lab_pin.sym} 2420 770 2 0 {name=l903 lab=VDDA}
C {lab_pin.sym} 2420 800 2 0 {name=l904 lab=VDDA}
T {long, as it leaks while powered down} 2340 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 800 0 0 {name=MEN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 770 2 0 {name=l905 lab=ENB}
C {lab_pin.sym} 2680 800 0 0 {name=l906 lab=EN}
C {lab_pin.sym} 2720 830 2 0 {name=l907 lab=VSSA}
C {lab_pin.sym} 2720 800 2 0 {name=l908 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 800 0 0 {name=MCM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 770 2 0 {name=l909 lab=MASTER}
C {lab_pin.sym} 2980 800 0 0 {name=l910 lab=ENB}
C {lab_pin.sym} 3020 830 2 0 {name=l911 lab=VSSA}
C {lab_pin.sym} 3020 800 2 0 {name=l912 lab=VSSA}
T {clears MASTER, so that a release waits for a low clock} 2940 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 800 0 0 {name=MCS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 830 2 0 {name=l913 lab=SLAVE}
C {lab_pin.sym} 3280 800 0 0 {name=l914 lab=EN}
C {lab_pin.sym} 3320 770 2 0 {name=l915 lab=VDDA}
C {lab_pin.sym} 3320 800 2 0 {name=l916 lab=VDDA}
T {sets SLAVE, so ENR falls with the clock stopped at either level} 3240 850 0 0 0.2 0.2 {}
