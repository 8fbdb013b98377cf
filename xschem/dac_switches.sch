v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_switches.sch    reference switches and boosted Cf flip switch} 0 -400 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=BP1}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=BP2}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=BP3}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=BP4}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=BPF}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=BN1}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=BN2}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=BN3}
C {iopin.sym} -400 20 0 0 {name=p9 lab=BN4}
C {iopin.sym} -400 60 0 0 {name=p10 lab=BNF}
C {iopin.sym} -400 100 0 0 {name=p11 lab=OUTP}
C {iopin.sym} -400 140 0 0 {name=p12 lab=OUTN}
C {ipin.sym} -400 180 0 0 {name=p13 lab=VREFP}
C {ipin.sym} -400 220 0 0 {name=p14 lab=VREFN}
C {ipin.sym} -400 260 0 0 {name=p15 lab=DUP}
C {ipin.sym} -400 300 0 0 {name=p16 lab=DDN}
C {ipin.sym} -400 340 0 0 {name=p17 lab=DL}
C {ipin.sym} -400 380 0 0 {name=p18 lab=FLIP}
C {iopin.sym} -400 420 0 0 {name=p19 lab=VDDA}
C {iopin.sym} -400 460 0 0 {name=p20 lab=VSSA}
T {deadline buffers} -100 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MPCONB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=connect_b}
C {lab_pin.sym} -20 -180 0 0 {name=l2 lab=DL}
C {lab_pin.sym} 20 -210 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 -180 0 1 {name=l4 lab=VDDA}
T {drives the decision NOR gates} 45 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MNCONB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l5 lab=connect_b}
C {lab_pin.sym} -20 -60 0 0 {name=l6 lab=DL}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 20 -60 0 1 {name=l8 lab=VSSA}
T {switch drivers} -100 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=MPAN2H l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=n2_high_b}
C {lab_pin.sym} -20 140 0 0 {name=l18 lab=DL}
C {lab_pin.sym} 20 110 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 20 140 0 1 {name=l20 lab=VDDA}
T {one stage from DL to the PMOS gate} 45 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 140 0 0 {name=MPBN2H l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 1 {name=l21 lab=n2_high_b}
C {lab_pin.sym} 220 140 0 0 {name=l22 lab=DDN}
C {lab_pin.sym} 260 110 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 260 140 0 1 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNAN2H l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=n2_high_b}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=DL}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=n2h_stack}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 260 0 0 {name=MNBN2H l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 230 0 1 {name=l29 lab=n2h_stack}
C {lab_pin.sym} 220 260 0 0 {name=l30 lab=DDN}
C {lab_pin.sym} 260 290 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 260 260 0 1 {name=l32 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 140 0 0 {name=MPP1L l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l33 lab=p1_low}
C {lab_pin.sym} 460 140 0 0 {name=l34 lab=n2_high_b}
C {lab_pin.sym} 500 110 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 500 140 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 260 0 0 {name=MNP1L l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 230 0 1 {name=l37 lab=p1_low}
C {lab_pin.sym} 460 260 0 0 {name=l38 lab=n2_high_b}
C {lab_pin.sym} 500 290 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 500 260 0 1 {name=l40 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 140 0 0 {name=MPAP2H l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l41 lab=p2_high_b}
C {lab_pin.sym} 940 140 0 0 {name=l42 lab=DL}
C {lab_pin.sym} 980 110 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 980 140 0 1 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 140 0 0 {name=MPBP2H l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l45 lab=p2_high_b}
C {lab_pin.sym} 1180 140 0 0 {name=l46 lab=DUP}
C {lab_pin.sym} 1220 110 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 1220 140 0 1 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=MNAP2H l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l49 lab=p2_high_b}
C {lab_pin.sym} 940 260 0 0 {name=l50 lab=DL}
C {lab_pin.sym} 980 290 0 1 {name=l51 lab=p2h_stack}
C {lab_pin.sym} 980 260 0 1 {name=l52 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MNBP2H l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l53 lab=p2h_stack}
C {lab_pin.sym} 1180 260 0 0 {name=l54 lab=DUP}
C {lab_pin.sym} 1220 290 0 1 {name=l55 lab=VSSA}
C {lab_pin.sym} 1220 260 0 1 {name=l56 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 140 0 0 {name=MPN1L l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l57 lab=n1_low}
C {lab_pin.sym} 1420 140 0 0 {name=l58 lab=p2_high_b}
C {lab_pin.sym} 1460 110 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 1460 140 0 1 {name=l60 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 260 0 0 {name=MNN1L l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 230 0 1 {name=l61 lab=n1_low}
C {lab_pin.sym} 1420 260 0 0 {name=l62 lab=p2_high_b}
C {lab_pin.sym} 1460 290 0 1 {name=l63 lab=VSSA}
C {lab_pin.sym} 1460 260 0 1 {name=l64 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPAN2L l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l65 lab=n2l_stack}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=DDN}
C {lab_pin.sym} 20 370 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=VDDA}
T {stacked PMOS 1.5 um for the NMOS gate} 45 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 400 0 0 {name=MPBN2L l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 430 0 1 {name=l69 lab=n2_low}
C {lab_pin.sym} 220 400 0 0 {name=l70 lab=connect_b}
C {lab_pin.sym} 260 370 0 1 {name=l71 lab=n2l_stack}
C {lab_pin.sym} 260 400 0 1 {name=l72 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNAN2L l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l73 lab=n2_low}
C {lab_pin.sym} -20 520 0 0 {name=l74 lab=DDN}
C {lab_pin.sym} 20 550 0 1 {name=l75 lab=VSSA}
C {lab_pin.sym} 20 520 0 1 {name=l76 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 520 0 0 {name=MNBN2L l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 490 0 1 {name=l77 lab=n2_low}
C {lab_pin.sym} 220 520 0 0 {name=l78 lab=connect_b}
C {lab_pin.sym} 260 550 0 1 {name=l79 lab=VSSA}
C {lab_pin.sym} 260 520 0 1 {name=l80 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 400 0 0 {name=MPP1H l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 430 0 1 {name=l81 lab=p1_high_b}
C {lab_pin.sym} 460 400 0 0 {name=l82 lab=n2_low}
C {lab_pin.sym} 500 370 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 500 400 0 1 {name=l84 lab=VDDA}
T {NMOS 1 um pulls the 5 um PMOS gate} 525 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 520 0 0 {name=MNP1H l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 490 0 1 {name=l85 lab=p1_high_b}
C {lab_pin.sym} 460 520 0 0 {name=l86 lab=n2_low}
C {lab_pin.sym} 500 550 0 1 {name=l87 lab=VSSA}
C {lab_pin.sym} 500 520 0 1 {name=l88 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 400 0 0 {name=MPAP2L l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 430 0 1 {name=l89 lab=p2l_stack}
C {lab_pin.sym} 940 400 0 0 {name=l90 lab=DUP}
C {lab_pin.sym} 980 370 0 1 {name=l91 lab=VDDA}
C {lab_pin.sym} 980 400 0 1 {name=l92 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPBP2L l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l93 lab=p2_low}
C {lab_pin.sym} 1180 400 0 0 {name=l94 lab=connect_b}
C {lab_pin.sym} 1220 370 0 1 {name=l95 lab=p2l_stack}
C {lab_pin.sym} 1220 400 0 1 {name=l96 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=MNAP2L l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l97 lab=p2_low}
C {lab_pin.sym} 940 520 0 0 {name=l98 lab=DUP}
C {lab_pin.sym} 980 550 0 1 {name=l99 lab=VSSA}
C {lab_pin.sym} 980 520 0 1 {name=l100 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MNBP2L l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l101 lab=p2_low}
C {lab_pin.sym} 1180 520 0 0 {name=l102 lab=connect_b}
C {lab_pin.sym} 1220 550 0 1 {name=l103 lab=VSSA}
C {lab_pin.sym} 1220 520 0 1 {name=l104 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=MPN1H l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 430 0 1 {name=l105 lab=n1_high_b}
C {lab_pin.sym} 1420 400 0 0 {name=l106 lab=p2_low}
C {lab_pin.sym} 1460 370 0 1 {name=l107 lab=VDDA}
C {lab_pin.sym} 1460 400 0 1 {name=l108 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 520 0 0 {name=MNN1H l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 490 0 1 {name=l109 lab=n1_high_b}
C {lab_pin.sym} 1420 520 0 0 {name=l110 lab=p2_low}
C {lab_pin.sym} 1460 550 0 1 {name=l111 lab=VSSA}
C {lab_pin.sym} 1460 520 0 1 {name=l112 lab=VSSA}
T {reference switches} -100 640 0 0 0.3 0.3 {}
T {U3 and U4 hold no decision, so they connect at the flip, 0.6 ns before DL, and the reference pins recover from their charge before the freeze.} 1860 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 760 0 0 {name=MSBP1H l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l113 lab=BP1}
C {lab_pin.sym} -20 760 0 0 {name=l114 lab=p1_high_b}
C {lab_pin.sym} 20 730 0 1 {name=l115 lab=VREFP}
C {lab_pin.sym} 20 760 0 1 {name=l116 lab=VDDA}
T {5 um: 25 fF to 1 mV in 0.4 ns} 45 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 760 0 0 {name=MSBP1L l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 730 0 1 {name=l117 lab=BP1}
C {lab_pin.sym} 220 760 0 0 {name=l118 lab=p1_low}
C {lab_pin.sym} 260 790 0 1 {name=l119 lab=VREFN}
C {lab_pin.sym} 260 760 0 1 {name=l120 lab=VSSA}
T {half width for VREFN} 285 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 760 0 0 {name=MSBN1H l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 790 0 1 {name=l121 lab=BN1}
C {lab_pin.sym} 460 760 0 0 {name=l122 lab=n1_high_b}
C {lab_pin.sym} 500 730 0 1 {name=l123 lab=VREFP}
C {lab_pin.sym} 500 760 0 1 {name=l124 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 760 0 0 {name=MSBN1L l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 730 0 1 {name=l125 lab=BN1}
C {lab_pin.sym} 700 760 0 0 {name=l126 lab=n1_low}
C {lab_pin.sym} 740 790 0 1 {name=l127 lab=VREFN}
C {lab_pin.sym} 740 760 0 1 {name=l128 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 760 0 0 {name=MSBP2H l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 790 0 1 {name=l129 lab=BP2}
C {lab_pin.sym} 940 760 0 0 {name=l130 lab=p2_high_b}
C {lab_pin.sym} 980 730 0 1 {name=l131 lab=VREFP}
C {lab_pin.sym} 980 760 0 1 {name=l132 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 760 0 0 {name=MSBP2L l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 730 0 1 {name=l133 lab=BP2}
C {lab_pin.sym} 1180 760 0 0 {name=l134 lab=p2_low}
C {lab_pin.sym} 1220 790 0 1 {name=l135 lab=VREFN}
C {lab_pin.sym} 1220 760 0 1 {name=l136 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 760 0 0 {name=MSBN2H l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 790 0 1 {name=l137 lab=BN2}
C {lab_pin.sym} 1420 760 0 0 {name=l138 lab=n2_high_b}
C {lab_pin.sym} 1460 730 0 1 {name=l139 lab=VREFP}
C {lab_pin.sym} 1460 760 0 1 {name=l140 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 760 0 0 {name=MSBN2L l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 730 0 1 {name=l141 lab=BN2}
C {lab_pin.sym} 1660 760 0 0 {name=l142 lab=n2_low}
C {lab_pin.sym} 1700 790 0 1 {name=l143 lab=VREFN}
C {lab_pin.sym} 1700 760 0 1 {name=l144 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 760 0 0 {name=MSBP3H l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 790 0 1 {name=l145 lab=BP3}
C {lab_pin.sym} 1900 760 0 0 {name=l146 lab=flip_b}
C {lab_pin.sym} 1940 730 0 1 {name=l147 lab=VREFP}
C {lab_pin.sym} 1940 760 0 1 {name=l148 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 760 0 0 {name=MSBN3H l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 790 0 1 {name=l149 lab=BN3}
C {lab_pin.sym} 2140 760 0 0 {name=l150 lab=flip_b}
C {lab_pin.sym} 2180 730 0 1 {name=l151 lab=VREFP}
C {lab_pin.sym} 2180 760 0 1 {name=l152 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 760 0 0 {name=MSBP4L l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 730 0 1 {name=l153 lab=BP4}
C {lab_pin.sym} 2380 760 0 0 {name=l154 lab=FLIP}
C {lab_pin.sym} 2420 790 0 1 {name=l155 lab=VREFN}
C {lab_pin.sym} 2420 760 0 1 {name=l156 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 760 0 0 {name=MSBN4L l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 730 0 1 {name=l157 lab=BN4}
C {lab_pin.sym} 2620 760 0 0 {name=l158 lab=FLIP}
C {lab_pin.sym} 2660 790 0 1 {name=l159 lab=VREFN}
C {lab_pin.sym} 2660 760 0 1 {name=l160 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 0 960 0 0 {name=CWBP1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 930 0 1 {name=l161 lab=BP1}
C {lab_pin.sym} 0 990 0 1 {name=l162 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 240 960 0 0 {name=CWBP2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 930 0 1 {name=l163 lab=BP2}
C {lab_pin.sym} 240 990 0 1 {name=l164 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 480 960 0 0 {name=CWBP3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 480 930 0 1 {name=l165 lab=BP3}
C {lab_pin.sym} 480 990 0 1 {name=l166 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 720 960 0 0 {name=CWBP4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 720 930 0 1 {name=l167 lab=BP4}
C {lab_pin.sym} 720 990 0 1 {name=l168 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 960 960 0 0 {name=CWBN1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 930 0 1 {name=l169 lab=BN1}
C {lab_pin.sym} 960 990 0 1 {name=l170 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1200 960 0 0 {name=CWBN2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 930 0 1 {name=l171 lab=BN2}
C {lab_pin.sym} 1200 990 0 1 {name=l172 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1440 960 0 0 {name=CWBN3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1440 930 0 1 {name=l173 lab=BN3}
C {lab_pin.sym} 1440 990 0 1 {name=l174 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1680 960 0 0 {name=CWBN4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 930 0 1 {name=l175 lab=BN4}
C {lab_pin.sym} 1680 990 0 1 {name=l176 lab=VSSA}
T {flip phase} -100 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1180 0 0 {name=MPFLIP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1210 0 1 {name=l177 lab=flip_b}
C {lab_pin.sym} -20 1180 0 0 {name=l178 lab=FLIP}
C {lab_pin.sym} 20 1150 0 1 {name=l179 lab=VDDA}
C {lab_pin.sym} 20 1180 0 1 {name=l180 lab=VDDA}
T {fast fall turns the PMOS switches on} 45 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MNFLIP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l181 lab=flip_b}
C {lab_pin.sym} -20 1300 0 0 {name=l182 lab=FLIP}
C {lab_pin.sym} 20 1330 0 1 {name=l183 lab=VSSA}
C {lab_pin.sym} 20 1300 0 1 {name=l184 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1180 0 0 {name=MPFLIP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1210 0 1 {name=l185 lab=flip_d}
C {lab_pin.sym} 220 1180 0 0 {name=l186 lab=flip_b}
C {lab_pin.sym} 260 1150 0 1 {name=l187 lab=VDDA}
C {lab_pin.sym} 260 1180 0 1 {name=l188 lab=VDDA}
T {lifts the kick capacitor} 285 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1300 0 0 {name=MNFLIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1270 0 1 {name=l189 lab=flip_d}
C {lab_pin.sym} 220 1300 0 0 {name=l190 lab=flip_b}
C {lab_pin.sym} 260 1330 0 1 {name=l191 lab=VSSA}
C {lab_pin.sym} 260 1300 0 1 {name=l192 lab=VSSA}
T {flip switches} -100 1440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MFLIPNP l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l193 lab=BPF}
C {lab_pin.sym} -20 1560 0 0 {name=l194 lab=boost}
C {lab_pin.sym} 20 1590 0 1 {name=l195 lab=OUTP}
C {lab_pin.sym} 20 1560 0 1 {name=l196 lab=VSSA}
T {boosted gate covers the low range} 45 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1560 0 0 {name=MFLIPPP l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1590 0 1 {name=l197 lab=BPF}
C {lab_pin.sym} 220 1560 0 0 {name=l198 lab=flip_b}
C {lab_pin.sym} 260 1530 0 1 {name=l199 lab=OUTP}
C {lab_pin.sym} 260 1560 0 1 {name=l200 lab=VDDA}
T {covers the top of the range} 285 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1560 0 0 {name=MFLIPNN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1530 0 1 {name=l201 lab=BNF}
C {lab_pin.sym} 460 1560 0 0 {name=l202 lab=boost}
C {lab_pin.sym} 500 1590 0 1 {name=l203 lab=OUTN}
C {lab_pin.sym} 500 1560 0 1 {name=l204 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1560 0 0 {name=MFLIPPN l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1590 0 1 {name=l205 lab=BNF}
C {lab_pin.sym} 700 1560 0 0 {name=l206 lab=flip_b}
C {lab_pin.sym} 740 1530 0 1 {name=l207 lab=OUTN}
C {lab_pin.sym} 740 1560 0 1 {name=l208 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 960 1560 0 0 {name=CWOUTP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 1530 0 1 {name=l209 lab=OUTP}
C {lab_pin.sym} 960 1590 0 1 {name=l210 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1200 1560 0 0 {name=CWOUTN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1530 0 1 {name=l211 lab=OUTN}
C {lab_pin.sym} 1200 1590 0 1 {name=l212 lab=VSSA}
T {gate kick} -100 1740 0 0 0.3 0.3 {}
T {The kick sets a fixed level, not a constant VGS: the gate reaches 1.95 V at ff_hot, so keep the kick capacitor no larger.} 45 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1860 0 0 {name=CKICK model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1830 0 1 {name=l213 lab=kick_top}
C {lab_pin.sym} 0 1890 0 1 {name=l214 lab=flip_d}
T {75 fF, about 4x the gate load} 45 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1860 0 0 {name=MRECHARGE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1890 0 1 {name=l215 lab=kick_top}
C {lab_pin.sym} 220 1860 0 0 {name=l216 lab=boost}
C {lab_pin.sym} 260 1830 0 1 {name=l217 lab=VDDA}
C {lab_pin.sym} 260 1860 0 1 {name=l218 lab=kick_top}
T {off once the gate is boosted} 285 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1860 0 0 {name=MSHARE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1890 0 1 {name=l219 lab=boost}
C {lab_pin.sym} 460 1860 0 0 {name=l220 lab=flip_b}
C {lab_pin.sym} 500 1830 0 1 {name=l221 lab=kick_top}
C {lab_pin.sym} 500 1860 0 1 {name=l222 lab=kick_top}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1860 0 0 {name=MRELEASE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1830 0 1 {name=l223 lab=boost}
C {lab_pin.sym} 700 1860 0 0 {name=l224 lab=VDDA}
C {lab_pin.sym} 740 1890 0 1 {name=l225 lab=flip_d}
C {lab_pin.sym} 740 1860 0 1 {name=l226 lab=VSSA}
T {gate at VDDA caps its stress} 765 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 1860 0 0 {name=CWBOOST model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 1830 0 1 {name=l227 lab=boost}
C {lab_pin.sym} 960 1890 0 1 {name=l228 lab=VSSA}
