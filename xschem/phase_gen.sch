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
T {clock input} 0 -100 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPCI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 2 0 {name=l1 lab=CLKB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -30 2 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VDDA}
T {light load on the 50 ohm clock} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNCI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 2 0 {name=l5 lab=CLKB}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 20 180 2 0 {name=l7 lab=VSSA}
C {lab_pin.sym} 20 150 2 0 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPCI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 2 0 {name=l9 lab=CK}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=CLKB}
C {lab_pin.sym} 320 -30 2 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 320 0 2 0 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MNCI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 2 0 {name=l13 lab=CK}
C {lab_pin.sym} 280 150 0 0 {name=l14 lab=CLKB}
C {lab_pin.sym} 320 180 2 0 {name=l15 lab=VSSA}
C {lab_pin.sym} 320 150 2 0 {name=l16 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 -30 2 0 {name=l17 lab=CK}
C {lab_pin.sym} 600 30 2 0 {name=l18 lab=VSSA}
T {enable register} 0 310 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 410 0 0 {name=MNRM1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 380 2 0 {name=l19 lab=EN}
C {lab_pin.sym} -20 410 0 0 {name=l20 lab=CLKB}
C {lab_pin.sym} 20 440 2 0 {name=l21 lab=MASTER}
C {lab_pin.sym} 20 410 2 0 {name=l22 lab=VSSA}
T {static register, minimum size} -60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=MPRM1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 590 2 0 {name=l23 lab=EN}
C {lab_pin.sym} -20 560 0 0 {name=l24 lab=CK}
C {lab_pin.sym} 20 530 2 0 {name=l25 lab=MASTER}
C {lab_pin.sym} 20 560 2 0 {name=l26 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 410 0 0 {name=MPRM2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 440 2 0 {name=l27 lab=MASTERB}
C {lab_pin.sym} 280 410 0 0 {name=l28 lab=MASTER}
C {lab_pin.sym} 320 380 2 0 {name=l29 lab=VDDA}
C {lab_pin.sym} 320 410 2 0 {name=l30 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 560 0 0 {name=MNRM2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 530 2 0 {name=l31 lab=MASTERB}
C {lab_pin.sym} 280 560 0 0 {name=l32 lab=MASTER}
C {lab_pin.sym} 320 590 2 0 {name=l33 lab=VSSA}
C {lab_pin.sym} 320 560 2 0 {name=l34 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 410 0 0 {name=MPRM3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 440 2 0 {name=l35 lab=MASTERF}
C {lab_pin.sym} 580 410 0 0 {name=l36 lab=MASTERB}
C {lab_pin.sym} 620 380 2 0 {name=l37 lab=VDDA}
C {lab_pin.sym} 620 410 2 0 {name=l38 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 560 0 0 {name=MNRM3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 530 2 0 {name=l39 lab=MASTERF}
C {lab_pin.sym} 580 560 0 0 {name=l40 lab=MASTERB}
C {lab_pin.sym} 620 590 2 0 {name=l41 lab=VSSA}
C {lab_pin.sym} 620 560 2 0 {name=l42 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 410 0 0 {name=MNRM4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 380 2 0 {name=l43 lab=MASTERF}
C {lab_pin.sym} 880 410 0 0 {name=l44 lab=CK}
C {lab_pin.sym} 920 440 2 0 {name=l45 lab=MASTER}
C {lab_pin.sym} 920 410 2 0 {name=l46 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 560 0 0 {name=MPRM4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 590 2 0 {name=l47 lab=MASTERF}
C {lab_pin.sym} 880 560 0 0 {name=l48 lab=CLKB}
C {lab_pin.sym} 920 530 2 0 {name=l49 lab=MASTER}
C {lab_pin.sym} 920 560 2 0 {name=l50 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 410 0 0 {name=MNRS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 380 2 0 {name=l51 lab=MASTERB}
C {lab_pin.sym} 1180 410 0 0 {name=l52 lab=CK}
C {lab_pin.sym} 1220 440 2 0 {name=l53 lab=SLAVE}
C {lab_pin.sym} 1220 410 2 0 {name=l54 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 560 0 0 {name=MPRS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 590 2 0 {name=l55 lab=MASTERB}
C {lab_pin.sym} 1180 560 0 0 {name=l56 lab=CLKB}
C {lab_pin.sym} 1220 530 2 0 {name=l57 lab=SLAVE}
C {lab_pin.sym} 1220 560 2 0 {name=l58 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 410 0 0 {name=MPRS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 440 2 0 {name=l59 lab=ENR}
C {lab_pin.sym} 1480 410 0 0 {name=l60 lab=SLAVE}
C {lab_pin.sym} 1520 380 2 0 {name=l61 lab=VDDA}
C {lab_pin.sym} 1520 410 2 0 {name=l62 lab=VDDA}
T {one logic input on ENR} 1440 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 560 0 0 {name=MNRS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 530 2 0 {name=l63 lab=ENR}
C {lab_pin.sym} 1480 560 0 0 {name=l64 lab=SLAVE}
C {lab_pin.sym} 1520 590 2 0 {name=l65 lab=VSSA}
C {lab_pin.sym} 1520 560 2 0 {name=l66 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 410 0 0 {name=MPRS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 440 2 0 {name=l67 lab=ENB}
C {lab_pin.sym} 1780 410 0 0 {name=l68 lab=ENR}
C {lab_pin.sym} 1820 380 2 0 {name=l69 lab=VDDA}
C {lab_pin.sym} 1820 410 2 0 {name=l70 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 560 0 0 {name=MNRS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 530 2 0 {name=l71 lab=ENB}
C {lab_pin.sym} 1780 560 0 0 {name=l72 lab=ENR}
C {lab_pin.sym} 1820 590 2 0 {name=l73 lab=VSSA}
C {lab_pin.sym} 1820 560 2 0 {name=l74 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 410 0 0 {name=MNRS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 380 2 0 {name=l75 lab=ENB}
C {lab_pin.sym} 2080 410 0 0 {name=l76 lab=CLKB}
C {lab_pin.sym} 2120 440 2 0 {name=l77 lab=SLAVE}
C {lab_pin.sym} 2120 410 2 0 {name=l78 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 560 0 0 {name=MPRS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 590 2 0 {name=l79 lab=ENB}
C {lab_pin.sym} 2080 560 0 0 {name=l80 lab=CK}
C {lab_pin.sym} 2120 530 2 0 {name=l81 lab=SLAVE}
C {lab_pin.sym} 2120 560 2 0 {name=l82 lab=VDDA}
T {non-overlap loop} 0 720 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 820 0 0 {name=MPL1A l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 2 0 {name=l83 lab=L1_MID}
C {lab_pin.sym} -20 820 0 0 {name=l84 lab=ENB}
C {lab_pin.sym} 20 790 2 0 {name=l85 lab=VDDA}
C {lab_pin.sym} 20 820 2 0 {name=l86 lab=VDDA}
T {stack of three, wide for a short gap} -60 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 970 0 0 {name=MPL1B l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1000 2 0 {name=l87 lab=L1_MID2}
C {lab_pin.sym} -20 970 0 0 {name=l88 lab=CLKB}
C {lab_pin.sym} 20 940 2 0 {name=l89 lab=L1_MID}
C {lab_pin.sym} 20 970 2 0 {name=l90 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MPL1C l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 2 0 {name=l91 lab=ODD}
C {lab_pin.sym} -20 1120 0 0 {name=l92 lab=P2}
C {lab_pin.sym} 20 1090 2 0 {name=l93 lab=L1_MID2}
C {lab_pin.sym} 20 1120 2 0 {name=l94 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1270 0 0 {name=MNL1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1240 2 0 {name=l95 lab=ODD}
C {lab_pin.sym} -20 1270 0 0 {name=l96 lab=ENB}
C {lab_pin.sym} 20 1300 2 0 {name=l97 lab=VSSA}
C {lab_pin.sym} 20 1270 2 0 {name=l98 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1420 0 0 {name=MNL1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1390 2 0 {name=l99 lab=ODD}
C {lab_pin.sym} -20 1420 0 0 {name=l100 lab=CLKB}
C {lab_pin.sym} 20 1450 2 0 {name=l101 lab=VSSA}
C {lab_pin.sym} 20 1420 2 0 {name=l102 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1570 0 0 {name=MNL1C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1540 2 0 {name=l103 lab=ODD}
C {lab_pin.sym} -20 1570 0 0 {name=l104 lab=P2}
C {lab_pin.sym} 20 1600 2 0 {name=l105 lab=VSSA}
C {lab_pin.sym} 20 1570 2 0 {name=l106 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 820 0 0 {name=MPL2A l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 850 2 0 {name=l107 lab=L2_MID}
C {lab_pin.sym} 280 820 0 0 {name=l108 lab=ENB}
C {lab_pin.sym} 320 790 2 0 {name=l109 lab=VDDA}
C {lab_pin.sym} 320 820 2 0 {name=l110 lab=VDDA}
T {taps the pin to save two stages} 240 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 970 0 0 {name=MPL2B l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1000 2 0 {name=l111 lab=L2_MID2}
C {lab_pin.sym} 280 970 0 0 {name=l112 lab=CLK}
C {lab_pin.sym} 320 940 2 0 {name=l113 lab=L2_MID}
C {lab_pin.sym} 320 970 2 0 {name=l114 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1120 0 0 {name=MPL2C l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1150 2 0 {name=l115 lab=EVEN}
C {lab_pin.sym} 280 1120 0 0 {name=l116 lab=P1}
C {lab_pin.sym} 320 1090 2 0 {name=l117 lab=L2_MID2}
C {lab_pin.sym} 320 1120 2 0 {name=l118 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1270 0 0 {name=MNL2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1240 2 0 {name=l119 lab=EVEN}
C {lab_pin.sym} 280 1270 0 0 {name=l120 lab=ENB}
C {lab_pin.sym} 320 1300 2 0 {name=l121 lab=VSSA}
C {lab_pin.sym} 320 1270 2 0 {name=l122 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1420 0 0 {name=MNL2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1390 2 0 {name=l123 lab=EVEN}
C {lab_pin.sym} 280 1420 0 0 {name=l124 lab=CLK}
C {lab_pin.sym} 320 1450 2 0 {name=l125 lab=VSSA}
C {lab_pin.sym} 320 1420 2 0 {name=l126 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1570 0 0 {name=MNL2C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1540 2 0 {name=l127 lab=EVEN}
C {lab_pin.sym} 280 1570 0 0 {name=l128 lab=P1}
C {lab_pin.sym} 320 1600 2 0 {name=l129 lab=VSSA}
C {lab_pin.sym} 320 1570 2 0 {name=l130 lab=VSSA}
T {odd phases} 0 1730 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1830 0 0 {name=MPO1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1860 2 0 {name=l131 lab=ODDB}
C {lab_pin.sym} -20 1830 0 0 {name=l132 lab=ODD}
C {lab_pin.sym} 20 1800 2 0 {name=l133 lab=VDDA}
C {lab_pin.sym} 20 1830 2 0 {name=l134 lab=VDDA}
T {fanout 4 into the driver} -60 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=MNO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 2 0 {name=l135 lab=ODDB}
C {lab_pin.sym} -20 1980 0 0 {name=l136 lab=ODD}
C {lab_pin.sym} 20 2010 2 0 {name=l137 lab=VSSA}
C {lab_pin.sym} 20 1980 2 0 {name=l138 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1830 0 0 {name=MPO2 l=0.18u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1860 2 0 {name=l139 lab=P1E}
C {lab_pin.sym} 280 1830 0 0 {name=l140 lab=ODDB}
C {lab_pin.sym} 320 1800 2 0 {name=l141 lab=VDDA}
C {lab_pin.sym} 320 1830 2 0 {name=l142 lab=VDDA}
T {150 fF loads, long PMOS for a third of the leakage} 240 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1980 0 0 {name=MNO2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1950 2 0 {name=l143 lab=P1E}
C {lab_pin.sym} 280 1980 0 0 {name=l144 lab=ODDB}
C {lab_pin.sym} 320 2010 2 0 {name=l145 lab=VSSA}
C {lab_pin.sym} 320 1980 2 0 {name=l146 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1830 0 0 {name=MPO3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1860 2 0 {name=l147 lab=ODDX}
C {lab_pin.sym} 580 1830 0 0 {name=l148 lab=ODD}
C {lab_pin.sym} 620 1800 2 0 {name=l149 lab=VDDA}
C {lab_pin.sym} 620 1830 2 0 {name=l150 lab=VDDA}
T {P1 falls 0.1 ns after P1E} 540 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1980 0 0 {name=MNO3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1950 2 0 {name=l151 lab=ODDX}
C {lab_pin.sym} 580 1980 0 0 {name=l152 lab=ODD}
C {lab_pin.sym} 620 2010 2 0 {name=l153 lab=VSSA}
C {lab_pin.sym} 620 1980 2 0 {name=l154 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1830 0 0 {name=MPO4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1860 2 0 {name=l155 lab=ODDD}
C {lab_pin.sym} 880 1830 0 0 {name=l156 lab=ODDX}
C {lab_pin.sym} 920 1800 2 0 {name=l157 lab=VDDA}
C {lab_pin.sym} 920 1830 2 0 {name=l158 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1980 0 0 {name=MNO4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1950 2 0 {name=l159 lab=ODDD}
C {lab_pin.sym} 880 1980 0 0 {name=l160 lab=ODDX}
C {lab_pin.sym} 920 2010 2 0 {name=l161 lab=VSSA}
C {lab_pin.sym} 920 1980 2 0 {name=l162 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1830 0 0 {name=MPO5A l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1860 2 0 {name=l163 lab=O5_MID}
C {lab_pin.sym} 1180 1830 0 0 {name=l164 lab=ODD}
C {lab_pin.sym} 1220 1800 2 0 {name=l165 lab=VDDA}
C {lab_pin.sym} 1220 1830 2 0 {name=l166 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1980 0 0 {name=MPO5B l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2010 2 0 {name=l167 lab=P1B}
C {lab_pin.sym} 1180 1980 0 0 {name=l168 lab=ODDD}
C {lab_pin.sym} 1220 1950 2 0 {name=l169 lab=O5_MID}
C {lab_pin.sym} 1220 1980 2 0 {name=l170 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2130 0 0 {name=MNO5A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2100 2 0 {name=l171 lab=P1B}
C {lab_pin.sym} 1180 2130 0 0 {name=l172 lab=ODD}
C {lab_pin.sym} 1220 2160 2 0 {name=l173 lab=VSSA}
C {lab_pin.sym} 1220 2130 2 0 {name=l174 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2280 0 0 {name=MNO5B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2250 2 0 {name=l175 lab=P1B}
C {lab_pin.sym} 1180 2280 0 0 {name=l176 lab=ODDD}
C {lab_pin.sym} 1220 2310 2 0 {name=l177 lab=VSSA}
C {lab_pin.sym} 1220 2280 2 0 {name=l178 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1830 0 0 {name=MPO6 l=0.18u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1860 2 0 {name=l179 lab=P1}
C {lab_pin.sym} 1480 1830 0 0 {name=l180 lab=P1B}
C {lab_pin.sym} 1520 1800 2 0 {name=l181 lab=VDDA}
C {lab_pin.sym} 1520 1830 2 0 {name=l182 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1980 0 0 {name=MNO6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1950 2 0 {name=l183 lab=P1}
C {lab_pin.sym} 1480 1980 0 0 {name=l184 lab=P1B}
C {lab_pin.sym} 1520 2010 2 0 {name=l185 lab=VSSA}
C {lab_pin.sym} 1520 1980 2 0 {name=l186 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1830 0 0 {name=MPO9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1860 2 0 {name=l187 lab=P1Y}
C {lab_pin.sym} 1780 1830 0 0 {name=l188 lab=P1}
C {lab_pin.sym} 1820 1800 2 0 {name=l189 lab=VDDA}
C {lab_pin.sym} 1820 1830 2 0 {name=l190 lab=VDDA}
T {deadline pair with 6 fF loads} 1740 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1980 0 0 {name=MNO9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1950 2 0 {name=l191 lab=P1Y}
C {lab_pin.sym} 1780 1980 0 0 {name=l192 lab=P1}
C {lab_pin.sym} 1820 2010 2 0 {name=l193 lab=VSSA}
C {lab_pin.sym} 1820 1980 2 0 {name=l194 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 2100 1830 0 0 {name=CO2 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1800 2 0 {name=l195 lab=P1Y}
C {lab_pin.sym} 2100 1860 2 0 {name=l196 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2540 0 0 {name=MPO10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 2 0 {name=l197 lab=P1DD}
C {lab_pin.sym} -20 2540 0 0 {name=l198 lab=P1Y}
C {lab_pin.sym} 20 2510 2 0 {name=l199 lab=VDDA}
C {lab_pin.sym} 20 2540 2 0 {name=l200 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2690 0 0 {name=MNO10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2660 2 0 {name=l201 lab=P1DD}
C {lab_pin.sym} -20 2690 0 0 {name=l202 lab=P1Y}
C {lab_pin.sym} 20 2720 2 0 {name=l203 lab=VSSA}
C {lab_pin.sym} 20 2690 2 0 {name=l204 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 300 2540 0 0 {name=CO3 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 300 2510 2 0 {name=l205 lab=P1DD}
C {lab_pin.sym} 300 2570 2 0 {name=l206 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2540 0 0 {name=MPO13 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2570 2 0 {name=l207 lab=P1U}
C {lab_pin.sym} 580 2540 0 0 {name=l208 lab=P1DD}
C {lab_pin.sym} 620 2510 2 0 {name=l209 lab=VDDA}
C {lab_pin.sym} 620 2540 2 0 {name=l210 lab=VDDA}
T {long gates for the 0.5 ns release} 540 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2690 0 0 {name=MNO13 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2660 2 0 {name=l211 lab=P1U}
C {lab_pin.sym} 580 2690 0 0 {name=l212 lab=P1DD}
C {lab_pin.sym} 620 2720 2 0 {name=l213 lab=VSSA}
C {lab_pin.sym} 620 2690 2 0 {name=l214 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 900 2540 0 0 {name=CO6 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 900 2510 2 0 {name=l215 lab=P1U}
C {lab_pin.sym} 900 2570 2 0 {name=l216 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2540 0 0 {name=MPO14 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 2 0 {name=l217 lab=P1AMP}
C {lab_pin.sym} 1180 2540 0 0 {name=l218 lab=P1U}
C {lab_pin.sym} 1220 2510 2 0 {name=l219 lab=VDDA}
C {lab_pin.sym} 1220 2540 2 0 {name=l220 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2690 0 0 {name=MNO14 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2660 2 0 {name=l221 lab=P1AMP}
C {lab_pin.sym} 1180 2690 0 0 {name=l222 lab=P1U}
C {lab_pin.sym} 1220 2720 2 0 {name=l223 lab=VSSA}
C {lab_pin.sym} 1220 2690 2 0 {name=l224 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 1500 2540 0 0 {name=CO7 model=cap_cmim w=1.5u l=1.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2510 2 0 {name=l225 lab=P1AMP}
C {lab_pin.sym} 1500 2570 2 0 {name=l226 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2540 0 0 {name=MPO15A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2570 2 0 {name=l227 lab=DL2B}
C {lab_pin.sym} 1780 2540 0 0 {name=l228 lab=P1}
C {lab_pin.sym} 1820 2510 2 0 {name=l229 lab=VDDA}
C {lab_pin.sym} 1820 2540 2 0 {name=l230 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2690 0 0 {name=MPO15B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2720 2 0 {name=l231 lab=DL2B}
C {lab_pin.sym} 1780 2690 0 0 {name=l232 lab=P1DD}
C {lab_pin.sym} 1820 2660 2 0 {name=l233 lab=VDDA}
C {lab_pin.sym} 1820 2690 2 0 {name=l234 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2840 0 0 {name=MNO15A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2810 2 0 {name=l235 lab=DL2B}
C {lab_pin.sym} 1780 2840 0 0 {name=l236 lab=P1}
C {lab_pin.sym} 1820 2870 2 0 {name=l237 lab=O15_MID}
C {lab_pin.sym} 1820 2840 2 0 {name=l238 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2990 0 0 {name=MNO15B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2960 2 0 {name=l239 lab=O15_MID}
C {lab_pin.sym} 1780 2990 0 0 {name=l240 lab=P1DD}
C {lab_pin.sym} 1820 3020 2 0 {name=l241 lab=VSSA}
C {lab_pin.sym} 1820 2990 2 0 {name=l242 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2540 0 0 {name=MPO16 l=0.18u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2570 2 0 {name=l243 lab=DL2}
C {lab_pin.sym} 2080 2540 0 0 {name=l244 lab=DL2B}
C {lab_pin.sym} 2120 2510 2 0 {name=l245 lab=VDDA}
C {lab_pin.sym} 2120 2540 2 0 {name=l246 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2690 0 0 {name=MNO16 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2660 2 0 {name=l247 lab=DL2}
C {lab_pin.sym} 2080 2690 0 0 {name=l248 lab=DL2B}
C {lab_pin.sym} 2120 2720 2 0 {name=l249 lab=VSSA}
C {lab_pin.sym} 2120 2690 2 0 {name=l250 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3250 0 0 {name=MPO17A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3280 2 0 {name=l251 lab=AMP2B}
C {lab_pin.sym} -20 3250 0 0 {name=l252 lab=P1}
C {lab_pin.sym} 20 3220 2 0 {name=l253 lab=VDDA}
C {lab_pin.sym} 20 3250 2 0 {name=l254 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3400 0 0 {name=MPO17B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3430 2 0 {name=l255 lab=AMP2B}
C {lab_pin.sym} -20 3400 0 0 {name=l256 lab=P1AMP}
C {lab_pin.sym} 20 3370 2 0 {name=l257 lab=VDDA}
C {lab_pin.sym} 20 3400 2 0 {name=l258 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3550 0 0 {name=MNO17A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3520 2 0 {name=l259 lab=AMP2B}
C {lab_pin.sym} -20 3550 0 0 {name=l260 lab=P1}
C {lab_pin.sym} 20 3580 2 0 {name=l261 lab=O17_MID}
C {lab_pin.sym} 20 3550 2 0 {name=l262 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3700 0 0 {name=MNO17B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3670 2 0 {name=l263 lab=O17_MID}
C {lab_pin.sym} -20 3700 0 0 {name=l264 lab=P1AMP}
C {lab_pin.sym} 20 3730 2 0 {name=l265 lab=VSSA}
C {lab_pin.sym} 20 3700 2 0 {name=l266 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3250 0 0 {name=MPO18 l=0.18u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3280 2 0 {name=l267 lab=AMP2}
C {lab_pin.sym} 280 3250 0 0 {name=l268 lab=AMP2B}
C {lab_pin.sym} 320 3220 2 0 {name=l269 lab=VDDA}
C {lab_pin.sym} 320 3250 2 0 {name=l270 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3400 0 0 {name=MNO18 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3370 2 0 {name=l271 lab=AMP2}
C {lab_pin.sym} 280 3400 0 0 {name=l272 lab=AMP2B}
C {lab_pin.sym} 320 3430 2 0 {name=l273 lab=VSSA}
C {lab_pin.sym} 320 3400 2 0 {name=l274 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3250 0 0 {name=MPO19A l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3280 2 0 {name=l275 lab=O19_MID}
C {lab_pin.sym} 580 3250 0 0 {name=l276 lab=P1DD}
C {lab_pin.sym} 620 3220 2 0 {name=l277 lab=VDDA}
C {lab_pin.sym} 620 3250 2 0 {name=l278 lab=VDDA}
T {holds the strobe across the gap} 540 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3400 0 0 {name=MPO19B l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3430 2 0 {name=l279 lab=O19_MID2}
C {lab_pin.sym} 580 3400 0 0 {name=l280 lab=EVEN}
C {lab_pin.sym} 620 3370 2 0 {name=l281 lab=O19_MID}
C {lab_pin.sym} 620 3400 2 0 {name=l282 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3550 0 0 {name=MPO19C l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3580 2 0 {name=l283 lab=STB1Y}
C {lab_pin.sym} 580 3550 0 0 {name=l284 lab=P2}
C {lab_pin.sym} 620 3520 2 0 {name=l285 lab=O19_MID2}
C {lab_pin.sym} 620 3550 2 0 {name=l286 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3700 0 0 {name=MNO19A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3670 2 0 {name=l287 lab=STB1Y}
C {lab_pin.sym} 580 3700 0 0 {name=l288 lab=P1DD}
C {lab_pin.sym} 620 3730 2 0 {name=l289 lab=VSSA}
C {lab_pin.sym} 620 3700 2 0 {name=l290 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3850 0 0 {name=MNO19B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3820 2 0 {name=l291 lab=STB1Y}
C {lab_pin.sym} 580 3850 0 0 {name=l292 lab=EVEN}
C {lab_pin.sym} 620 3880 2 0 {name=l293 lab=VSSA}
C {lab_pin.sym} 620 3850 2 0 {name=l294 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4000 0 0 {name=MNO19C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3970 2 0 {name=l295 lab=STB1Y}
C {lab_pin.sym} 580 4000 0 0 {name=l296 lab=P2}
C {lab_pin.sym} 620 4030 2 0 {name=l297 lab=VSSA}
C {lab_pin.sym} 620 4000 2 0 {name=l298 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3250 0 0 {name=MPO20A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3280 2 0 {name=l299 lab=O20_MID}
C {lab_pin.sym} 880 3250 0 0 {name=l300 lab=P1}
C {lab_pin.sym} 920 3220 2 0 {name=l301 lab=VDDA}
C {lab_pin.sym} 920 3250 2 0 {name=l302 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3400 0 0 {name=MPO20B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3430 2 0 {name=l303 lab=STB1A}
C {lab_pin.sym} 880 3400 0 0 {name=l304 lab=STB1Y}
C {lab_pin.sym} 920 3370 2 0 {name=l305 lab=O20_MID}
C {lab_pin.sym} 920 3400 2 0 {name=l306 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3550 0 0 {name=MNO20A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3520 2 0 {name=l307 lab=STB1A}
C {lab_pin.sym} 880 3550 0 0 {name=l308 lab=P1}
C {lab_pin.sym} 920 3580 2 0 {name=l309 lab=VSSA}
C {lab_pin.sym} 920 3550 2 0 {name=l310 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3700 0 0 {name=MNO20B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3670 2 0 {name=l311 lab=STB1A}
C {lab_pin.sym} 880 3700 0 0 {name=l312 lab=STB1Y}
C {lab_pin.sym} 920 3730 2 0 {name=l313 lab=VSSA}
C {lab_pin.sym} 920 3700 2 0 {name=l314 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3250 0 0 {name=MPO21 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3280 2 0 {name=l315 lab=STB1B}
C {lab_pin.sym} 1180 3250 0 0 {name=l316 lab=STB1A}
C {lab_pin.sym} 1220 3220 2 0 {name=l317 lab=VDDA}
C {lab_pin.sym} 1220 3250 2 0 {name=l318 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3400 0 0 {name=MNO21 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3370 2 0 {name=l319 lab=STB1B}
C {lab_pin.sym} 1180 3400 0 0 {name=l320 lab=STB1A}
C {lab_pin.sym} 1220 3430 2 0 {name=l321 lab=VSSA}
C {lab_pin.sym} 1220 3400 2 0 {name=l322 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3250 0 0 {name=MPO22 l=0.18u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3280 2 0 {name=l323 lab=STB1}
C {lab_pin.sym} 1480 3250 0 0 {name=l324 lab=STB1B}
C {lab_pin.sym} 1520 3220 2 0 {name=l325 lab=VDDA}
C {lab_pin.sym} 1520 3250 2 0 {name=l326 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3400 0 0 {name=MNO22 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3370 2 0 {name=l327 lab=STB1}
C {lab_pin.sym} 1480 3400 0 0 {name=l328 lab=STB1B}
C {lab_pin.sym} 1520 3430 2 0 {name=l329 lab=VSSA}
C {lab_pin.sym} 1520 3400 2 0 {name=l330 lab=VSSA}
T {even phases} 0 4160 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4260 0 0 {name=MPE1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4290 2 0 {name=l331 lab=EVENB}
C {lab_pin.sym} -20 4260 0 0 {name=l332 lab=EVEN}
C {lab_pin.sym} 20 4230 2 0 {name=l333 lab=VDDA}
C {lab_pin.sym} 20 4260 2 0 {name=l334 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4410 0 0 {name=MNE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4380 2 0 {name=l335 lab=EVENB}
C {lab_pin.sym} -20 4410 0 0 {name=l336 lab=EVEN}
C {lab_pin.sym} 20 4440 2 0 {name=l337 lab=VSSA}
C {lab_pin.sym} 20 4410 2 0 {name=l338 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4260 0 0 {name=MPE2 l=0.18u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4290 2 0 {name=l339 lab=P2E}
C {lab_pin.sym} 280 4260 0 0 {name=l340 lab=EVENB}
C {lab_pin.sym} 320 4230 2 0 {name=l341 lab=VDDA}
C {lab_pin.sym} 320 4260 2 0 {name=l342 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4410 0 0 {name=MNE2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4380 2 0 {name=l343 lab=P2E}
C {lab_pin.sym} 280 4410 0 0 {name=l344 lab=EVENB}
C {lab_pin.sym} 320 4440 2 0 {name=l345 lab=VSSA}
C {lab_pin.sym} 320 4410 2 0 {name=l346 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4260 0 0 {name=MPE3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4290 2 0 {name=l347 lab=EVENX}
C {lab_pin.sym} 580 4260 0 0 {name=l348 lab=EVEN}
C {lab_pin.sym} 620 4230 2 0 {name=l349 lab=VDDA}
C {lab_pin.sym} 620 4260 2 0 {name=l350 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4410 0 0 {name=MNE3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4380 2 0 {name=l351 lab=EVENX}
C {lab_pin.sym} 580 4410 0 0 {name=l352 lab=EVEN}
C {lab_pin.sym} 620 4440 2 0 {name=l353 lab=VSSA}
C {lab_pin.sym} 620 4410 2 0 {name=l354 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4260 0 0 {name=MPE4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 4290 2 0 {name=l355 lab=EVEND}
C {lab_pin.sym} 880 4260 0 0 {name=l356 lab=EVENX}
C {lab_pin.sym} 920 4230 2 0 {name=l357 lab=VDDA}
C {lab_pin.sym} 920 4260 2 0 {name=l358 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4410 0 0 {name=MNE4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4380 2 0 {name=l359 lab=EVEND}
C {lab_pin.sym} 880 4410 0 0 {name=l360 lab=EVENX}
C {lab_pin.sym} 920 4440 2 0 {name=l361 lab=VSSA}
C {lab_pin.sym} 920 4410 2 0 {name=l362 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4260 0 0 {name=MPE5A l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 4290 2 0 {name=l363 lab=E5_MID}
C {lab_pin.sym} 1180 4260 0 0 {name=l364 lab=EVEN}
C {lab_pin.sym} 1220 4230 2 0 {name=l365 lab=VDDA}
C {lab_pin.sym} 1220 4260 2 0 {name=l366 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4410 0 0 {name=MPE5B l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 4440 2 0 {name=l367 lab=P2B}
C {lab_pin.sym} 1180 4410 0 0 {name=l368 lab=EVEND}
C {lab_pin.sym} 1220 4380 2 0 {name=l369 lab=E5_MID}
C {lab_pin.sym} 1220 4410 2 0 {name=l370 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4560 0 0 {name=MNE5A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4530 2 0 {name=l371 lab=P2B}
C {lab_pin.sym} 1180 4560 0 0 {name=l372 lab=EVEN}
C {lab_pin.sym} 1220 4590 2 0 {name=l373 lab=VSSA}
C {lab_pin.sym} 1220 4560 2 0 {name=l374 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4710 0 0 {name=MNE5B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4680 2 0 {name=l375 lab=P2B}
C {lab_pin.sym} 1180 4710 0 0 {name=l376 lab=EVEND}
C {lab_pin.sym} 1220 4740 2 0 {name=l377 lab=VSSA}
C {lab_pin.sym} 1220 4710 2 0 {name=l378 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 4260 0 0 {name=MPE6 l=0.18u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 4290 2 0 {name=l379 lab=P2}
C {lab_pin.sym} 1480 4260 0 0 {name=l380 lab=P2B}
C {lab_pin.sym} 1520 4230 2 0 {name=l381 lab=VDDA}
C {lab_pin.sym} 1520 4260 2 0 {name=l382 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4410 0 0 {name=MNE6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4380 2 0 {name=l383 lab=P2}
C {lab_pin.sym} 1480 4410 0 0 {name=l384 lab=P2B}
C {lab_pin.sym} 1520 4440 2 0 {name=l385 lab=VSSA}
C {lab_pin.sym} 1520 4410 2 0 {name=l386 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4260 0 0 {name=MPE9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 4290 2 0 {name=l387 lab=P2Y}
C {lab_pin.sym} 1780 4260 0 0 {name=l388 lab=P2}
C {lab_pin.sym} 1820 4230 2 0 {name=l389 lab=VDDA}
C {lab_pin.sym} 1820 4260 2 0 {name=l390 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4410 0 0 {name=MNE9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4380 2 0 {name=l391 lab=P2Y}
C {lab_pin.sym} 1780 4410 0 0 {name=l392 lab=P2}
C {lab_pin.sym} 1820 4440 2 0 {name=l393 lab=VSSA}
C {lab_pin.sym} 1820 4410 2 0 {name=l394 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 2100 4260 0 0 {name=CE2 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 4230 2 0 {name=l395 lab=P2Y}
C {lab_pin.sym} 2100 4290 2 0 {name=l396 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4970 0 0 {name=MPE10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5000 2 0 {name=l397 lab=P2DD}
C {lab_pin.sym} -20 4970 0 0 {name=l398 lab=P2Y}
C {lab_pin.sym} 20 4940 2 0 {name=l399 lab=VDDA}
C {lab_pin.sym} 20 4970 2 0 {name=l400 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5120 0 0 {name=MNE10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5090 2 0 {name=l401 lab=P2DD}
C {lab_pin.sym} -20 5120 0 0 {name=l402 lab=P2Y}
C {lab_pin.sym} 20 5150 2 0 {name=l403 lab=VSSA}
C {lab_pin.sym} 20 5120 2 0 {name=l404 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 300 4970 0 0 {name=CE3 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 300 4940 2 0 {name=l405 lab=P2DD}
C {lab_pin.sym} 300 5000 2 0 {name=l406 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4970 0 0 {name=MPE13 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 5000 2 0 {name=l407 lab=P2U}
C {lab_pin.sym} 580 4970 0 0 {name=l408 lab=P2DD}
C {lab_pin.sym} 620 4940 2 0 {name=l409 lab=VDDA}
C {lab_pin.sym} 620 4970 2 0 {name=l410 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 5120 0 0 {name=MNE13 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 5090 2 0 {name=l411 lab=P2U}
C {lab_pin.sym} 580 5120 0 0 {name=l412 lab=P2DD}
C {lab_pin.sym} 620 5150 2 0 {name=l413 lab=VSSA}
C {lab_pin.sym} 620 5120 2 0 {name=l414 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 900 4970 0 0 {name=CE6 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 900 4940 2 0 {name=l415 lab=P2U}
C {lab_pin.sym} 900 5000 2 0 {name=l416 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4970 0 0 {name=MPE14 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 5000 2 0 {name=l417 lab=P2AMP}
C {lab_pin.sym} 1180 4970 0 0 {name=l418 lab=P2U}
C {lab_pin.sym} 1220 4940 2 0 {name=l419 lab=VDDA}
C {lab_pin.sym} 1220 4970 2 0 {name=l420 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 5120 0 0 {name=MNE14 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 5090 2 0 {name=l421 lab=P2AMP}
C {lab_pin.sym} 1180 5120 0 0 {name=l422 lab=P2U}
C {lab_pin.sym} 1220 5150 2 0 {name=l423 lab=VSSA}
C {lab_pin.sym} 1220 5120 2 0 {name=l424 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 1500 4970 0 0 {name=CE7 model=cap_cmim w=1.5u l=1.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 4940 2 0 {name=l425 lab=P2AMP}
C {lab_pin.sym} 1500 5000 2 0 {name=l426 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4970 0 0 {name=MPE15A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 5000 2 0 {name=l427 lab=DL1B}
C {lab_pin.sym} 1780 4970 0 0 {name=l428 lab=P2}
C {lab_pin.sym} 1820 4940 2 0 {name=l429 lab=VDDA}
C {lab_pin.sym} 1820 4970 2 0 {name=l430 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 5120 0 0 {name=MPE15B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 5150 2 0 {name=l431 lab=DL1B}
C {lab_pin.sym} 1780 5120 0 0 {name=l432 lab=P2DD}
C {lab_pin.sym} 1820 5090 2 0 {name=l433 lab=VDDA}
C {lab_pin.sym} 1820 5120 2 0 {name=l434 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 5270 0 0 {name=MNE15A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 5240 2 0 {name=l435 lab=DL1B}
C {lab_pin.sym} 1780 5270 0 0 {name=l436 lab=P2}
C {lab_pin.sym} 1820 5300 2 0 {name=l437 lab=E15_MID}
C {lab_pin.sym} 1820 5270 2 0 {name=l438 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 5420 0 0 {name=MNE15B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 5390 2 0 {name=l439 lab=E15_MID}
C {lab_pin.sym} 1780 5420 0 0 {name=l440 lab=P2DD}
C {lab_pin.sym} 1820 5450 2 0 {name=l441 lab=VSSA}
C {lab_pin.sym} 1820 5420 2 0 {name=l442 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4970 0 0 {name=MPE16 l=0.18u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 5000 2 0 {name=l443 lab=DL1}
C {lab_pin.sym} 2080 4970 0 0 {name=l444 lab=DL1B}
C {lab_pin.sym} 2120 4940 2 0 {name=l445 lab=VDDA}
C {lab_pin.sym} 2120 4970 2 0 {name=l446 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 5120 0 0 {name=MNE16 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 5090 2 0 {name=l447 lab=DL1}
C {lab_pin.sym} 2080 5120 0 0 {name=l448 lab=DL1B}
C {lab_pin.sym} 2120 5150 2 0 {name=l449 lab=VSSA}
C {lab_pin.sym} 2120 5120 2 0 {name=l450 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5680 0 0 {name=MPE17A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5710 2 0 {name=l451 lab=AMP1B}
C {lab_pin.sym} -20 5680 0 0 {name=l452 lab=P2}
C {lab_pin.sym} 20 5650 2 0 {name=l453 lab=VDDA}
C {lab_pin.sym} 20 5680 2 0 {name=l454 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5830 0 0 {name=MPE17B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5860 2 0 {name=l455 lab=AMP1B}
C {lab_pin.sym} -20 5830 0 0 {name=l456 lab=P2AMP}
C {lab_pin.sym} 20 5800 2 0 {name=l457 lab=VDDA}
C {lab_pin.sym} 20 5830 2 0 {name=l458 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5980 0 0 {name=MNE17A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5950 2 0 {name=l459 lab=AMP1B}
C {lab_pin.sym} -20 5980 0 0 {name=l460 lab=P2}
C {lab_pin.sym} 20 6010 2 0 {name=l461 lab=E17_MID}
C {lab_pin.sym} 20 5980 2 0 {name=l462 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6130 0 0 {name=MNE17B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6100 2 0 {name=l463 lab=E17_MID}
C {lab_pin.sym} -20 6130 0 0 {name=l464 lab=P2AMP}
C {lab_pin.sym} 20 6160 2 0 {name=l465 lab=VSSA}
C {lab_pin.sym} 20 6130 2 0 {name=l466 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 5680 0 0 {name=MPE18 l=0.18u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 5710 2 0 {name=l467 lab=AMP1}
C {lab_pin.sym} 280 5680 0 0 {name=l468 lab=AMP1B}
C {lab_pin.sym} 320 5650 2 0 {name=l469 lab=VDDA}
C {lab_pin.sym} 320 5680 2 0 {name=l470 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 5830 0 0 {name=MNE18 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 5800 2 0 {name=l471 lab=AMP1}
C {lab_pin.sym} 280 5830 0 0 {name=l472 lab=AMP1B}
C {lab_pin.sym} 320 5860 2 0 {name=l473 lab=VSSA}
C {lab_pin.sym} 320 5830 2 0 {name=l474 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 5680 0 0 {name=MPE19A l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 5710 2 0 {name=l475 lab=E19_MID}
C {lab_pin.sym} 580 5680 0 0 {name=l476 lab=P2DD}
C {lab_pin.sym} 620 5650 2 0 {name=l477 lab=VDDA}
C {lab_pin.sym} 620 5680 2 0 {name=l478 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 5830 0 0 {name=MPE19B l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 5860 2 0 {name=l479 lab=E19_MID2}
C {lab_pin.sym} 580 5830 0 0 {name=l480 lab=ODD}
C {lab_pin.sym} 620 5800 2 0 {name=l481 lab=E19_MID}
C {lab_pin.sym} 620 5830 2 0 {name=l482 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 5980 0 0 {name=MPE19C l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 6010 2 0 {name=l483 lab=STB2Y}
C {lab_pin.sym} 580 5980 0 0 {name=l484 lab=P1}
C {lab_pin.sym} 620 5950 2 0 {name=l485 lab=E19_MID2}
C {lab_pin.sym} 620 5980 2 0 {name=l486 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 6130 0 0 {name=MNE19A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 6100 2 0 {name=l487 lab=STB2Y}
C {lab_pin.sym} 580 6130 0 0 {name=l488 lab=P2DD}
C {lab_pin.sym} 620 6160 2 0 {name=l489 lab=VSSA}
C {lab_pin.sym} 620 6130 2 0 {name=l490 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 6280 0 0 {name=MNE19B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 6250 2 0 {name=l491 lab=STB2Y}
C {lab_pin.sym} 580 6280 0 0 {name=l492 lab=ODD}
C {lab_pin.sym} 620 6310 2 0 {name=l493 lab=VSSA}
C {lab_pin.sym} 620 6280 2 0 {name=l494 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 6430 0 0 {name=MNE19C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 6400 2 0 {name=l495 lab=STB2Y}
C {lab_pin.sym} 580 6430 0 0 {name=l496 lab=P1}
C {lab_pin.sym} 620 6460 2 0 {name=l497 lab=VSSA}
C {lab_pin.sym} 620 6430 2 0 {name=l498 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 5680 0 0 {name=MPE20A l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 5710 2 0 {name=l499 lab=E20_MID}
C {lab_pin.sym} 880 5680 0 0 {name=l500 lab=P2}
C {lab_pin.sym} 920 5650 2 0 {name=l501 lab=VDDA}
C {lab_pin.sym} 920 5680 2 0 {name=l502 lab=VDDA}
T {no strobe after the last P2} 840 5730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 5830 0 0 {name=MPE20B l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 5860 2 0 {name=l503 lab=E20_MID2}
C {lab_pin.sym} 880 5830 0 0 {name=l504 lab=STB2Y}
C {lab_pin.sym} 920 5800 2 0 {name=l505 lab=E20_MID}
C {lab_pin.sym} 920 5830 2 0 {name=l506 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 5980 0 0 {name=MPE20C l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 6010 2 0 {name=l507 lab=STB2A}
C {lab_pin.sym} 880 5980 0 0 {name=l508 lab=ENB}
C {lab_pin.sym} 920 5950 2 0 {name=l509 lab=E20_MID2}
C {lab_pin.sym} 920 5980 2 0 {name=l510 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 6130 0 0 {name=MNE20A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 6100 2 0 {name=l511 lab=STB2A}
C {lab_pin.sym} 880 6130 0 0 {name=l512 lab=P2}
C {lab_pin.sym} 920 6160 2 0 {name=l513 lab=VSSA}
C {lab_pin.sym} 920 6130 2 0 {name=l514 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 6280 0 0 {name=MNE20B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 6250 2 0 {name=l515 lab=STB2A}
C {lab_pin.sym} 880 6280 0 0 {name=l516 lab=STB2Y}
C {lab_pin.sym} 920 6310 2 0 {name=l517 lab=VSSA}
C {lab_pin.sym} 920 6280 2 0 {name=l518 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 6430 0 0 {name=MNE20C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 6400 2 0 {name=l519 lab=STB2A}
C {lab_pin.sym} 880 6430 0 0 {name=l520 lab=ENB}
C {lab_pin.sym} 920 6460 2 0 {name=l521 lab=VSSA}
C {lab_pin.sym} 920 6430 2 0 {name=l522 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 5680 0 0 {name=MPE21 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 5710 2 0 {name=l523 lab=STB2B}
C {lab_pin.sym} 1180 5680 0 0 {name=l524 lab=STB2A}
C {lab_pin.sym} 1220 5650 2 0 {name=l525 lab=VDDA}
C {lab_pin.sym} 1220 5680 2 0 {name=l526 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 5830 0 0 {name=MNE21 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 5800 2 0 {name=l527 lab=STB2B}
C {lab_pin.sym} 1180 5830 0 0 {name=l528 lab=STB2A}
C {lab_pin.sym} 1220 5860 2 0 {name=l529 lab=VSSA}
C {lab_pin.sym} 1220 5830 2 0 {name=l530 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 5680 0 0 {name=MPE22 l=0.18u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 5710 2 0 {name=l531 lab=STB2}
C {lab_pin.sym} 1480 5680 0 0 {name=l532 lab=STB2B}
C {lab_pin.sym} 1520 5650 2 0 {name=l533 lab=VDDA}
C {lab_pin.sym} 1520 5680 2 0 {name=l534 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 5830 0 0 {name=MNE22 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 5800 2 0 {name=l535 lab=STB2}
C {lab_pin.sym} 1480 5830 0 0 {name=l536 lab=STB2B}
C {lab_pin.sym} 1520 5860 2 0 {name=l537 lab=VSSA}
C {lab_pin.sym} 1520 5830 2 0 {name=l538 lab=VSSA}
