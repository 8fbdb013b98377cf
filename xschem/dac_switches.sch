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
T {decision decode} -100 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MPDDN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l1 lab=ddn_b}
C {lab_pin.sym} -20 -80 0 0 {name=l2 lab=DDN}
C {lab_pin.sym} 20 -110 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 -80 0 1 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -80 0 0 {name=MNDDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -110 0 1 {name=l5 lab=ddn_b}
C {lab_pin.sym} 220 -80 0 0 {name=l6 lab=DDN}
C {lab_pin.sym} 260 -50 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 260 -80 0 1 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -80 0 0 {name=MPDUP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -50 0 1 {name=l9 lab=dup_b}
C {lab_pin.sym} 460 -80 0 0 {name=l10 lab=DUP}
C {lab_pin.sym} 500 -110 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 500 -80 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -80 0 0 {name=MNDUP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -110 0 1 {name=l13 lab=dup_b}
C {lab_pin.sym} 700 -80 0 0 {name=l14 lab=DUP}
C {lab_pin.sym} 740 -50 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 740 -80 0 1 {name=l16 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -80 0 0 {name=MPAUP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -50 0 1 {name=l17 lab=up_b}
C {lab_pin.sym} 940 -80 0 0 {name=l18 lab=DUP}
C {lab_pin.sym} 980 -110 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 980 -80 0 1 {name=l20 lab=VDDA}
T {both set counts as d = 0} 1005 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -80 0 0 {name=MPBUP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -50 0 1 {name=l21 lab=up_b}
C {lab_pin.sym} 1180 -80 0 0 {name=l22 lab=ddn_b}
C {lab_pin.sym} 1220 -110 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 1220 -80 0 1 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -80 0 0 {name=MNAUP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -110 0 1 {name=l25 lab=up_b}
C {lab_pin.sym} 1420 -80 0 0 {name=l26 lab=DUP}
C {lab_pin.sym} 1460 -50 0 1 {name=l27 lab=up_stack}
C {lab_pin.sym} 1460 -80 0 1 {name=l28 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -80 0 0 {name=MNBUP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -110 0 1 {name=l29 lab=up_stack}
C {lab_pin.sym} 1660 -80 0 0 {name=l30 lab=ddn_b}
C {lab_pin.sym} 1700 -50 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 1700 -80 0 1 {name=l32 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -80 0 0 {name=MPUP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -50 0 1 {name=l33 lab=up}
C {lab_pin.sym} 1900 -80 0 0 {name=l34 lab=up_b}
C {lab_pin.sym} 1940 -110 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 1940 -80 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -80 0 0 {name=MNUP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -110 0 1 {name=l37 lab=up}
C {lab_pin.sym} 2140 -80 0 0 {name=l38 lab=up_b}
C {lab_pin.sym} 2180 -50 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 2180 -80 0 1 {name=l40 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=MPADOWN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l41 lab=down_b}
C {lab_pin.sym} -20 140 0 0 {name=l42 lab=DDN}
C {lab_pin.sym} 20 110 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 20 140 0 1 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 140 0 0 {name=MPBDOWN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 1 {name=l45 lab=down_b}
C {lab_pin.sym} 220 140 0 0 {name=l46 lab=dup_b}
C {lab_pin.sym} 260 110 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 260 140 0 1 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 140 0 0 {name=MNADOWN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 110 0 1 {name=l49 lab=down_b}
C {lab_pin.sym} 460 140 0 0 {name=l50 lab=DDN}
C {lab_pin.sym} 500 170 0 1 {name=l51 lab=down_stack}
C {lab_pin.sym} 500 140 0 1 {name=l52 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 140 0 0 {name=MNBDOWN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 110 0 1 {name=l53 lab=down_stack}
C {lab_pin.sym} 700 140 0 0 {name=l54 lab=dup_b}
C {lab_pin.sym} 740 170 0 1 {name=l55 lab=VSSA}
C {lab_pin.sym} 740 140 0 1 {name=l56 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 140 0 0 {name=MPDOWN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l57 lab=down}
C {lab_pin.sym} 940 140 0 0 {name=l58 lab=down_b}
C {lab_pin.sym} 980 110 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 980 140 0 1 {name=l60 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 140 0 0 {name=MNDOWN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 110 0 1 {name=l61 lab=down}
C {lab_pin.sym} 1180 140 0 0 {name=l62 lab=down_b}
C {lab_pin.sym} 1220 170 0 1 {name=l63 lab=VSSA}
C {lab_pin.sym} 1220 140 0 1 {name=l64 lab=VSSA}
T {connect delay} -100 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MPDL1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l65 lab=deadline_1}
C {lab_pin.sym} -20 360 0 0 {name=l66 lab=DL}
C {lab_pin.sym} 20 330 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 20 360 0 1 {name=l68 lab=VDDA}
T {connect delay, shorter than the decision latch output} 45 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 360 0 0 {name=MNDL1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 330 0 1 {name=l69 lab=deadline_1}
C {lab_pin.sym} 220 360 0 0 {name=l70 lab=DL}
C {lab_pin.sym} 260 390 0 1 {name=l71 lab=VSSA}
C {lab_pin.sym} 260 360 0 1 {name=l72 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 360 0 0 {name=MPDL2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 390 0 1 {name=l73 lab=deadline_2}
C {lab_pin.sym} 460 360 0 0 {name=l74 lab=deadline_1}
C {lab_pin.sym} 500 330 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} 500 360 0 1 {name=l76 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 360 0 0 {name=MNDL2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 330 0 1 {name=l77 lab=deadline_2}
C {lab_pin.sym} 700 360 0 0 {name=l78 lab=deadline_1}
C {lab_pin.sym} 740 390 0 1 {name=l79 lab=VSSA}
C {lab_pin.sym} 740 360 0 1 {name=l80 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 360 0 0 {name=MPDL3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 390 0 1 {name=l81 lab=connect_b}
C {lab_pin.sym} 940 360 0 0 {name=l82 lab=deadline_2}
C {lab_pin.sym} 980 330 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 980 360 0 1 {name=l84 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=MNDL3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l85 lab=connect_b}
C {lab_pin.sym} 1180 360 0 0 {name=l86 lab=deadline_2}
C {lab_pin.sym} 1220 390 0 1 {name=l87 lab=VSSA}
C {lab_pin.sym} 1220 360 0 1 {name=l88 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 360 0 0 {name=MPDL4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 390 0 1 {name=l89 lab=connect}
C {lab_pin.sym} 1420 360 0 0 {name=l90 lab=connect_b}
C {lab_pin.sym} 1460 330 0 1 {name=l91 lab=VDDA}
C {lab_pin.sym} 1460 360 0 1 {name=l92 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 360 0 0 {name=MNDL4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 330 0 1 {name=l93 lab=connect}
C {lab_pin.sym} 1660 360 0 0 {name=l94 lab=connect_b}
C {lab_pin.sym} 1700 390 0 1 {name=l95 lab=VSSA}
C {lab_pin.sym} 1700 360 0 1 {name=l96 lab=VSSA}
T {switch drivers} -100 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 580 0 0 {name=MPAP1H l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l97 lab=p1_high_b}
C {lab_pin.sym} -20 580 0 0 {name=l98 lab=connect}
C {lab_pin.sym} 20 550 0 1 {name=l99 lab=VDDA}
C {lab_pin.sym} 20 580 0 1 {name=l100 lab=VDDA}
T {NAND drives 4 um PMOS} 45 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 580 0 0 {name=MPBP1H l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 610 0 1 {name=l101 lab=p1_high_b}
C {lab_pin.sym} 220 580 0 0 {name=l102 lab=down_b}
C {lab_pin.sym} 260 550 0 1 {name=l103 lab=VDDA}
C {lab_pin.sym} 260 580 0 1 {name=l104 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 580 0 0 {name=MNAP1H l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 550 0 1 {name=l105 lab=p1_high_b}
C {lab_pin.sym} 460 580 0 0 {name=l106 lab=connect}
C {lab_pin.sym} 500 610 0 1 {name=l107 lab=p1h_stack}
C {lab_pin.sym} 500 580 0 1 {name=l108 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 580 0 0 {name=MNBP1H l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 550 0 1 {name=l109 lab=p1h_stack}
C {lab_pin.sym} 700 580 0 0 {name=l110 lab=down_b}
C {lab_pin.sym} 740 610 0 1 {name=l111 lab=VSSA}
C {lab_pin.sym} 740 580 0 1 {name=l112 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 580 0 0 {name=MPAP1L l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 610 0 1 {name=l113 lab=p1l_stack}
C {lab_pin.sym} 940 580 0 0 {name=l114 lab=connect_b}
C {lab_pin.sym} 980 550 0 1 {name=l115 lab=VDDA}
C {lab_pin.sym} 980 580 0 1 {name=l116 lab=VDDA}
T {NOR drives 2 um NMOS} 1005 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 580 0 0 {name=MPBP1L l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 1 {name=l117 lab=p1_low}
C {lab_pin.sym} 1180 580 0 0 {name=l118 lab=down_b}
C {lab_pin.sym} 1220 550 0 1 {name=l119 lab=p1l_stack}
C {lab_pin.sym} 1220 580 0 1 {name=l120 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 580 0 0 {name=MNAP1L l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 550 0 1 {name=l121 lab=p1_low}
C {lab_pin.sym} 1420 580 0 0 {name=l122 lab=connect_b}
C {lab_pin.sym} 1460 610 0 1 {name=l123 lab=VSSA}
C {lab_pin.sym} 1460 580 0 1 {name=l124 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 580 0 0 {name=MNBP1L l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 550 0 1 {name=l125 lab=p1_low}
C {lab_pin.sym} 1660 580 0 0 {name=l126 lab=down_b}
C {lab_pin.sym} 1700 610 0 1 {name=l127 lab=VSSA}
C {lab_pin.sym} 1700 580 0 1 {name=l128 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPAN1H l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l129 lab=n1_high_b}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=connect}
C {lab_pin.sym} 20 770 0 1 {name=l131 lab=VDDA}
C {lab_pin.sym} 20 800 0 1 {name=l132 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 800 0 0 {name=MPBN1H l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 830 0 1 {name=l133 lab=n1_high_b}
C {lab_pin.sym} 220 800 0 0 {name=l134 lab=up_b}
C {lab_pin.sym} 260 770 0 1 {name=l135 lab=VDDA}
C {lab_pin.sym} 260 800 0 1 {name=l136 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 800 0 0 {name=MNAN1H l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 770 0 1 {name=l137 lab=n1_high_b}
C {lab_pin.sym} 460 800 0 0 {name=l138 lab=connect}
C {lab_pin.sym} 500 830 0 1 {name=l139 lab=n1h_stack}
C {lab_pin.sym} 500 800 0 1 {name=l140 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=MNBN1H l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l141 lab=n1h_stack}
C {lab_pin.sym} 700 800 0 0 {name=l142 lab=up_b}
C {lab_pin.sym} 740 830 0 1 {name=l143 lab=VSSA}
C {lab_pin.sym} 740 800 0 1 {name=l144 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 800 0 0 {name=MPAN1L l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 830 0 1 {name=l145 lab=n1l_stack}
C {lab_pin.sym} 940 800 0 0 {name=l146 lab=connect_b}
C {lab_pin.sym} 980 770 0 1 {name=l147 lab=VDDA}
C {lab_pin.sym} 980 800 0 1 {name=l148 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MPBN1L l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 1 {name=l149 lab=n1_low}
C {lab_pin.sym} 1180 800 0 0 {name=l150 lab=up_b}
C {lab_pin.sym} 1220 770 0 1 {name=l151 lab=n1l_stack}
C {lab_pin.sym} 1220 800 0 1 {name=l152 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 800 0 0 {name=MNAN1L l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 1 {name=l153 lab=n1_low}
C {lab_pin.sym} 1420 800 0 0 {name=l154 lab=connect_b}
C {lab_pin.sym} 1460 830 0 1 {name=l155 lab=VSSA}
C {lab_pin.sym} 1460 800 0 1 {name=l156 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 800 0 0 {name=MNBN1L l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 770 0 1 {name=l157 lab=n1_low}
C {lab_pin.sym} 1660 800 0 0 {name=l158 lab=up_b}
C {lab_pin.sym} 1700 830 0 1 {name=l159 lab=VSSA}
C {lab_pin.sym} 1700 800 0 1 {name=l160 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1020 0 0 {name=MPAP2H l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l161 lab=p2_high_b}
C {lab_pin.sym} -20 1020 0 0 {name=l162 lab=connect}
C {lab_pin.sym} 20 990 0 1 {name=l163 lab=VDDA}
C {lab_pin.sym} 20 1020 0 1 {name=l164 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1020 0 0 {name=MPBP2H l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1050 0 1 {name=l165 lab=p2_high_b}
C {lab_pin.sym} 220 1020 0 0 {name=l166 lab=up}
C {lab_pin.sym} 260 990 0 1 {name=l167 lab=VDDA}
C {lab_pin.sym} 260 1020 0 1 {name=l168 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1020 0 0 {name=MNAP2H l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 990 0 1 {name=l169 lab=p2_high_b}
C {lab_pin.sym} 460 1020 0 0 {name=l170 lab=connect}
C {lab_pin.sym} 500 1050 0 1 {name=l171 lab=p2h_stack}
C {lab_pin.sym} 500 1020 0 1 {name=l172 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1020 0 0 {name=MNBP2H l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 990 0 1 {name=l173 lab=p2h_stack}
C {lab_pin.sym} 700 1020 0 0 {name=l174 lab=up}
C {lab_pin.sym} 740 1050 0 1 {name=l175 lab=VSSA}
C {lab_pin.sym} 740 1020 0 1 {name=l176 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1020 0 0 {name=MPAP2L l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1050 0 1 {name=l177 lab=p2l_stack}
C {lab_pin.sym} 940 1020 0 0 {name=l178 lab=connect_b}
C {lab_pin.sym} 980 990 0 1 {name=l179 lab=VDDA}
C {lab_pin.sym} 980 1020 0 1 {name=l180 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1020 0 0 {name=MPBP2L l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1050 0 1 {name=l181 lab=p2_low}
C {lab_pin.sym} 1180 1020 0 0 {name=l182 lab=up}
C {lab_pin.sym} 1220 990 0 1 {name=l183 lab=p2l_stack}
C {lab_pin.sym} 1220 1020 0 1 {name=l184 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1020 0 0 {name=MNAP2L l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 990 0 1 {name=l185 lab=p2_low}
C {lab_pin.sym} 1420 1020 0 0 {name=l186 lab=connect_b}
C {lab_pin.sym} 1460 1050 0 1 {name=l187 lab=VSSA}
C {lab_pin.sym} 1460 1020 0 1 {name=l188 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1020 0 0 {name=MNBP2L l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 990 0 1 {name=l189 lab=p2_low}
C {lab_pin.sym} 1660 1020 0 0 {name=l190 lab=up}
C {lab_pin.sym} 1700 1050 0 1 {name=l191 lab=VSSA}
C {lab_pin.sym} 1700 1020 0 1 {name=l192 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1240 0 0 {name=MPAN2H l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l193 lab=n2_high_b}
C {lab_pin.sym} -20 1240 0 0 {name=l194 lab=connect}
C {lab_pin.sym} 20 1210 0 1 {name=l195 lab=VDDA}
C {lab_pin.sym} 20 1240 0 1 {name=l196 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1240 0 0 {name=MPBN2H l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1270 0 1 {name=l197 lab=n2_high_b}
C {lab_pin.sym} 220 1240 0 0 {name=l198 lab=down}
C {lab_pin.sym} 260 1210 0 1 {name=l199 lab=VDDA}
C {lab_pin.sym} 260 1240 0 1 {name=l200 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1240 0 0 {name=MNAN2H l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1210 0 1 {name=l201 lab=n2_high_b}
C {lab_pin.sym} 460 1240 0 0 {name=l202 lab=connect}
C {lab_pin.sym} 500 1270 0 1 {name=l203 lab=n2h_stack}
C {lab_pin.sym} 500 1240 0 1 {name=l204 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1240 0 0 {name=MNBN2H l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1210 0 1 {name=l205 lab=n2h_stack}
C {lab_pin.sym} 700 1240 0 0 {name=l206 lab=down}
C {lab_pin.sym} 740 1270 0 1 {name=l207 lab=VSSA}
C {lab_pin.sym} 740 1240 0 1 {name=l208 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1240 0 0 {name=MPAN2L l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1270 0 1 {name=l209 lab=n2l_stack}
C {lab_pin.sym} 940 1240 0 0 {name=l210 lab=connect_b}
C {lab_pin.sym} 980 1210 0 1 {name=l211 lab=VDDA}
C {lab_pin.sym} 980 1240 0 1 {name=l212 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1240 0 0 {name=MPBN2L l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l213 lab=n2_low}
C {lab_pin.sym} 1180 1240 0 0 {name=l214 lab=down}
C {lab_pin.sym} 1220 1210 0 1 {name=l215 lab=n2l_stack}
C {lab_pin.sym} 1220 1240 0 1 {name=l216 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1240 0 0 {name=MNAN2L l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1210 0 1 {name=l217 lab=n2_low}
C {lab_pin.sym} 1420 1240 0 0 {name=l218 lab=connect_b}
C {lab_pin.sym} 1460 1270 0 1 {name=l219 lab=VSSA}
C {lab_pin.sym} 1460 1240 0 1 {name=l220 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1240 0 0 {name=MNBN2L l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1210 0 1 {name=l221 lab=n2_low}
C {lab_pin.sym} 1660 1240 0 0 {name=l222 lab=down}
C {lab_pin.sym} 1700 1270 0 1 {name=l223 lab=VSSA}
C {lab_pin.sym} 1700 1240 0 1 {name=l224 lab=VSSA}
T {reference switches} -100 1340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1460 0 0 {name=MP1H l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1490 0 1 {name=l225 lab=BP1}
C {lab_pin.sym} -20 1460 0 0 {name=l226 lab=p1_high_b}
C {lab_pin.sym} 20 1430 0 1 {name=l227 lab=VREFP}
C {lab_pin.sym} 20 1460 0 1 {name=l228 lab=VDDA}
T {4 um: 25 fF settles in 0.4 ns at ss_cold} 45 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1460 0 0 {name=MP1L l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1430 0 1 {name=l229 lab=BP1}
C {lab_pin.sym} 220 1460 0 0 {name=l230 lab=p1_low}
C {lab_pin.sym} 260 1490 0 1 {name=l231 lab=VREFN}
C {lab_pin.sym} 260 1460 0 1 {name=l232 lab=VSSA}
T {2 um: same for VREFN} 285 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1460 0 0 {name=MN1H l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1490 0 1 {name=l233 lab=BN1}
C {lab_pin.sym} 460 1460 0 0 {name=l234 lab=n1_high_b}
C {lab_pin.sym} 500 1430 0 1 {name=l235 lab=VREFP}
C {lab_pin.sym} 500 1460 0 1 {name=l236 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1460 0 0 {name=MN1L l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1430 0 1 {name=l237 lab=BN1}
C {lab_pin.sym} 700 1460 0 0 {name=l238 lab=n1_low}
C {lab_pin.sym} 740 1490 0 1 {name=l239 lab=VREFN}
C {lab_pin.sym} 740 1460 0 1 {name=l240 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1460 0 0 {name=MP2H l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1490 0 1 {name=l241 lab=BP2}
C {lab_pin.sym} 940 1460 0 0 {name=l242 lab=p2_high_b}
C {lab_pin.sym} 980 1430 0 1 {name=l243 lab=VREFP}
C {lab_pin.sym} 980 1460 0 1 {name=l244 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1460 0 0 {name=MP2L l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 1 {name=l245 lab=BP2}
C {lab_pin.sym} 1180 1460 0 0 {name=l246 lab=p2_low}
C {lab_pin.sym} 1220 1490 0 1 {name=l247 lab=VREFN}
C {lab_pin.sym} 1220 1460 0 1 {name=l248 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1460 0 0 {name=MN2H l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1490 0 1 {name=l249 lab=BN2}
C {lab_pin.sym} 1420 1460 0 0 {name=l250 lab=n2_high_b}
C {lab_pin.sym} 1460 1430 0 1 {name=l251 lab=VREFP}
C {lab_pin.sym} 1460 1460 0 1 {name=l252 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1460 0 0 {name=MN2L l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1430 0 1 {name=l253 lab=BN2}
C {lab_pin.sym} 1660 1460 0 0 {name=l254 lab=n2_low}
C {lab_pin.sym} 1700 1490 0 1 {name=l255 lab=VREFN}
C {lab_pin.sym} 1700 1460 0 1 {name=l256 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1680 0 0 {name=MP3H l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1710 0 1 {name=l257 lab=BP3}
C {lab_pin.sym} -20 1680 0 0 {name=l258 lab=connect_b}
C {lab_pin.sym} 20 1650 0 1 {name=l259 lab=VREFP}
C {lab_pin.sym} 20 1680 0 1 {name=l260 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1680 0 0 {name=MN3H l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1710 0 1 {name=l261 lab=BN3}
C {lab_pin.sym} 220 1680 0 0 {name=l262 lab=connect_b}
C {lab_pin.sym} 260 1650 0 1 {name=l263 lab=VREFP}
C {lab_pin.sym} 260 1680 0 1 {name=l264 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1680 0 0 {name=MP4L l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1650 0 1 {name=l265 lab=BP4}
C {lab_pin.sym} 460 1680 0 0 {name=l266 lab=connect}
C {lab_pin.sym} 500 1710 0 1 {name=l267 lab=VREFN}
C {lab_pin.sym} 500 1680 0 1 {name=l268 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1680 0 0 {name=MN4L l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1650 0 1 {name=l269 lab=BN4}
C {lab_pin.sym} 700 1680 0 0 {name=l270 lab=connect}
C {lab_pin.sym} 740 1710 0 1 {name=l271 lab=VREFN}
C {lab_pin.sym} 740 1680 0 1 {name=l272 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 960 1680 0 0 {name=CWBP1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 1650 0 1 {name=l273 lab=BP1}
C {lab_pin.sym} 960 1710 0 1 {name=l274 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1200 1680 0 0 {name=CWBP2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1650 0 1 {name=l275 lab=BP2}
C {lab_pin.sym} 1200 1710 0 1 {name=l276 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1440 1680 0 0 {name=CWBP3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1440 1650 0 1 {name=l277 lab=BP3}
C {lab_pin.sym} 1440 1710 0 1 {name=l278 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1680 1680 0 0 {name=CWBP4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 1650 0 1 {name=l279 lab=BP4}
C {lab_pin.sym} 1680 1710 0 1 {name=l280 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1920 1680 0 0 {name=CWBN1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1920 1650 0 1 {name=l281 lab=BN1}
C {lab_pin.sym} 1920 1710 0 1 {name=l282 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 2160 1680 0 0 {name=CWBN2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2160 1650 0 1 {name=l283 lab=BN2}
C {lab_pin.sym} 2160 1710 0 1 {name=l284 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 2400 1680 0 0 {name=CWBN3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 1650 0 1 {name=l285 lab=BN3}
C {lab_pin.sym} 2400 1710 0 1 {name=l286 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 2640 1680 0 0 {name=CWBN4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2640 1650 0 1 {name=l287 lab=BN4}
C {lab_pin.sym} 2640 1710 0 1 {name=l288 lab=VSSA}
T {flip phase} -100 1780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MPFLIP1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 1 {name=l289 lab=flip_b}
C {lab_pin.sym} -20 1900 0 0 {name=l290 lab=FLIP}
C {lab_pin.sym} 20 1870 0 1 {name=l291 lab=VDDA}
C {lab_pin.sym} 20 1900 0 1 {name=l292 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1900 0 0 {name=MNFLIP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1870 0 1 {name=l293 lab=flip_b}
C {lab_pin.sym} 220 1900 0 0 {name=l294 lab=FLIP}
C {lab_pin.sym} 260 1930 0 1 {name=l295 lab=VSSA}
C {lab_pin.sym} 260 1900 0 1 {name=l296 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1900 0 0 {name=MPFLIP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1930 0 1 {name=l297 lab=flip_d}
C {lab_pin.sym} 460 1900 0 0 {name=l298 lab=flip_b}
C {lab_pin.sym} 500 1870 0 1 {name=l299 lab=VDDA}
C {lab_pin.sym} 500 1900 0 1 {name=l300 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1900 0 0 {name=MNFLIP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1870 0 1 {name=l301 lab=flip_d}
C {lab_pin.sym} 700 1900 0 0 {name=l302 lab=flip_b}
C {lab_pin.sym} 740 1930 0 1 {name=l303 lab=VSSA}
C {lab_pin.sym} 740 1900 0 1 {name=l304 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 960 1900 0 0 {name=CWOUTP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 1870 0 1 {name=l305 lab=OUTP}
C {lab_pin.sym} 960 1930 0 1 {name=l306 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1200 1900 0 0 {name=CWOUTN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1870 0 1 {name=l307 lab=OUTN}
C {lab_pin.sym} 1200 1930 0 1 {name=l308 lab=VSSA}
T {boosted flip switch, P side} -100 2000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2120 0 0 {name=MFLIPNP l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2090 0 1 {name=l309 lab=BPF}
C {lab_pin.sym} -20 2120 0 0 {name=l310 lab=boost_gate_p}
C {lab_pin.sym} 20 2150 0 1 {name=l311 lab=OUTP}
C {lab_pin.sym} 20 2120 0 1 {name=l312 lab=VSSA}
T {6 um at VDDA gate drive: under 300 ohm mid-range} 45 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2120 0 0 {name=MFLIPPP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2150 0 1 {name=l313 lab=BPF}
C {lab_pin.sym} 220 2120 0 0 {name=l314 lab=flip_b}
C {lab_pin.sym} 260 2090 0 1 {name=l315 lab=OUTP}
C {lab_pin.sym} 260 2120 0 1 {name=l316 lab=VDDA}
T {covers the top of the range} 285 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 2120 0 0 {name=CBOOSTP model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 480 2090 0 1 {name=l317 lab=boost_top_p}
C {lab_pin.sym} 480 2150 0 1 {name=l318 lab=boost_bottom_p}
T {97 fF, 7x the switch gate load} 525 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2120 0 0 {name=MBOTTOMP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2090 0 1 {name=l319 lab=boost_bottom_p}
C {lab_pin.sym} 700 2120 0 0 {name=l320 lab=flip_b}
C {lab_pin.sym} 740 2150 0 1 {name=l321 lab=VSSA}
C {lab_pin.sym} 740 2120 0 1 {name=l322 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2120 0 0 {name=MTOPP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2150 0 1 {name=l323 lab=boost_top_p}
C {lab_pin.sym} 940 2120 0 0 {name=l324 lab=boost_gate_p}
C {lab_pin.sym} 980 2090 0 1 {name=l325 lab=VDDA}
C {lab_pin.sym} 980 2120 0 1 {name=l326 lab=boost_top_p}
T {well on the boosted node} 1005 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=MBOOSTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l327 lab=boost_gate_p}
C {lab_pin.sym} -20 2340 0 0 {name=l328 lab=boost_control_p}
C {lab_pin.sym} 20 2310 0 1 {name=l329 lab=boost_top_p}
C {lab_pin.sym} 20 2340 0 1 {name=l330 lab=boost_top_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2340 0 0 {name=MCONTROLPP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2370 0 1 {name=l331 lab=boost_control_p}
C {lab_pin.sym} 220 2340 0 0 {name=l332 lab=flip_d}
C {lab_pin.sym} 260 2310 0 1 {name=l333 lab=VDDA}
C {lab_pin.sym} 260 2340 0 1 {name=l334 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2340 0 0 {name=MCONTROLNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2310 0 1 {name=l335 lab=boost_control_p}
C {lab_pin.sym} 460 2340 0 0 {name=l336 lab=flip_d}
C {lab_pin.sym} 500 2370 0 1 {name=l337 lab=boost_bottom_p}
C {lab_pin.sym} 500 2340 0 1 {name=l338 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2340 0 0 {name=MFOLLOWP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2310 0 1 {name=l339 lab=boost_bottom_p}
C {lab_pin.sym} 700 2340 0 0 {name=l340 lab=boost_gate_p}
C {lab_pin.sym} 740 2370 0 1 {name=l341 lab=OUTP}
C {lab_pin.sym} 740 2340 0 1 {name=l342 lab=VSSA}
T {bottom plate follows the output} 765 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2340 0 0 {name=MCASCODEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2310 0 1 {name=l343 lab=boost_gate_p}
C {lab_pin.sym} 940 2340 0 0 {name=l344 lab=VDDA}
C {lab_pin.sym} 980 2370 0 1 {name=l345 lab=boost_release_p}
C {lab_pin.sym} 980 2340 0 1 {name=l346 lab=VSSA}
T {cascode keeps the boosted gate off the release device} 1005 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2340 0 0 {name=MRELEASEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2310 0 1 {name=l347 lab=boost_release_p}
C {lab_pin.sym} 1180 2340 0 0 {name=l348 lab=flip_b}
C {lab_pin.sym} 1220 2370 0 1 {name=l349 lab=VSSA}
C {lab_pin.sym} 1220 2340 0 1 {name=l350 lab=VSSA}
T {boosted flip switch, N side} -100 2440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2560 0 0 {name=MFLIPNN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2530 0 1 {name=l351 lab=BNF}
C {lab_pin.sym} -20 2560 0 0 {name=l352 lab=boost_gate_n}
C {lab_pin.sym} 20 2590 0 1 {name=l353 lab=OUTN}
C {lab_pin.sym} 20 2560 0 1 {name=l354 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2560 0 0 {name=MFLIPPN l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2590 0 1 {name=l355 lab=BNF}
C {lab_pin.sym} 220 2560 0 0 {name=l356 lab=flip_b}
C {lab_pin.sym} 260 2530 0 1 {name=l357 lab=OUTN}
C {lab_pin.sym} 260 2560 0 1 {name=l358 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 480 2560 0 0 {name=CBOOSTN model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 480 2530 0 1 {name=l359 lab=boost_top_n}
C {lab_pin.sym} 480 2590 0 1 {name=l360 lab=boost_bottom_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2560 0 0 {name=MBOTTOMN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2530 0 1 {name=l361 lab=boost_bottom_n}
C {lab_pin.sym} 700 2560 0 0 {name=l362 lab=flip_b}
C {lab_pin.sym} 740 2590 0 1 {name=l363 lab=VSSA}
C {lab_pin.sym} 740 2560 0 1 {name=l364 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2560 0 0 {name=MTOPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2590 0 1 {name=l365 lab=boost_top_n}
C {lab_pin.sym} 940 2560 0 0 {name=l366 lab=boost_gate_n}
C {lab_pin.sym} 980 2530 0 1 {name=l367 lab=VDDA}
C {lab_pin.sym} 980 2560 0 1 {name=l368 lab=boost_top_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2780 0 0 {name=MBOOSTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2810 0 1 {name=l369 lab=boost_gate_n}
C {lab_pin.sym} -20 2780 0 0 {name=l370 lab=boost_control_n}
C {lab_pin.sym} 20 2750 0 1 {name=l371 lab=boost_top_n}
C {lab_pin.sym} 20 2780 0 1 {name=l372 lab=boost_top_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2780 0 0 {name=MCONTROLPN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2810 0 1 {name=l373 lab=boost_control_n}
C {lab_pin.sym} 220 2780 0 0 {name=l374 lab=flip_d}
C {lab_pin.sym} 260 2750 0 1 {name=l375 lab=VDDA}
C {lab_pin.sym} 260 2780 0 1 {name=l376 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2780 0 0 {name=MCONTROLNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2750 0 1 {name=l377 lab=boost_control_n}
C {lab_pin.sym} 460 2780 0 0 {name=l378 lab=flip_d}
C {lab_pin.sym} 500 2810 0 1 {name=l379 lab=boost_bottom_n}
C {lab_pin.sym} 500 2780 0 1 {name=l380 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2780 0 0 {name=MFOLLOWN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2750 0 1 {name=l381 lab=boost_bottom_n}
C {lab_pin.sym} 700 2780 0 0 {name=l382 lab=boost_gate_n}
C {lab_pin.sym} 740 2810 0 1 {name=l383 lab=OUTN}
C {lab_pin.sym} 740 2780 0 1 {name=l384 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2780 0 0 {name=MCASCODEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2750 0 1 {name=l385 lab=boost_gate_n}
C {lab_pin.sym} 940 2780 0 0 {name=l386 lab=VDDA}
C {lab_pin.sym} 980 2810 0 1 {name=l387 lab=boost_release_n}
C {lab_pin.sym} 980 2780 0 1 {name=l388 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2780 0 0 {name=MRELEASEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2750 0 1 {name=l389 lab=boost_release_n}
C {lab_pin.sym} 1180 2780 0 0 {name=l390 lab=flip_b}
C {lab_pin.sym} 1220 2810 0 1 {name=l391 lab=VSSA}
C {lab_pin.sym} 1220 2780 0 1 {name=l392 lab=VSSA}
