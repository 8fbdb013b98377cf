v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm.sch    sampled-input StrongARM comparator with deadline latch} 0 -400 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=RAP}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=RBP}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=RAN}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=RBN}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=VREFN}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=TRK}
C {ipin.sym} -400 20 0 0 {name=p9 lab=SMP}
C {ipin.sym} -400 60 0 0 {name=p10 lab=STB}
C {ipin.sym} -400 100 0 0 {name=p11 lab=DL}
C {opin.sym} -400 140 0 0 {name=p12 lab=QUP}
C {opin.sym} -400 180 0 0 {name=p13 lab=QDN}
C {iopin.sym} -400 220 0 0 {name=p14 lab=VDDA}
C {iopin.sym} -400 260 0 0 {name=p15 lab=VSSA}
T {input capacitors, P side} -100 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -80 0 0 {name=CINP1 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -110 0 1 {name=l1 lab=gate_p}
C {lab_pin.sym} 0 -50 0 1 {name=l2 lab=INP}
T {4.1 fF unit, Cin 33 fF} 45 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 -80 0 0 {name=CINP2 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 240 -110 0 1 {name=l3 lab=gate_p}
C {lab_pin.sym} 240 -50 0 1 {name=l4 lab=INP}
C {sg13g2_pr/cap_cmim.sym} 480 -80 0 0 {name=CINP3 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 480 -110 0 1 {name=l5 lab=gate_p}
C {lab_pin.sym} 480 -50 0 1 {name=l6 lab=INP}
C {sg13g2_pr/cap_cmim.sym} 720 -80 0 0 {name=CINP4 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 720 -110 0 1 {name=l7 lab=gate_p}
C {lab_pin.sym} 720 -50 0 1 {name=l8 lab=INP}
C {sg13g2_pr/cap_cmim.sym} 960 -80 0 0 {name=CINP5 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -110 0 1 {name=l9 lab=gate_p}
C {lab_pin.sym} 960 -50 0 1 {name=l10 lab=INP}
C {sg13g2_pr/cap_cmim.sym} 1200 -80 0 0 {name=CINP6 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -110 0 1 {name=l11 lab=gate_p}
C {lab_pin.sym} 1200 -50 0 1 {name=l12 lab=INP}
C {sg13g2_pr/cap_cmim.sym} 1440 -80 0 0 {name=CINP7 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -110 0 1 {name=l13 lab=gate_p}
C {lab_pin.sym} 1440 -50 0 1 {name=l14 lab=INP}
C {sg13g2_pr/cap_cmim.sym} 1680 -80 0 0 {name=CINP8 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 -110 0 1 {name=l15 lab=gate_p}
C {lab_pin.sym} 1680 -50 0 1 {name=l16 lab=INP}
C {sg13g2_pr/cap_cmim.sym} 1920 -80 0 0 {name=CTHP model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1920 -110 0 1 {name=l17 lab=gate_p}
C {lab_pin.sym} 1920 -50 0 1 {name=l18 lab=threshold_p}
T {one unit, Vth = Cth/Cin of the step} 1965 -150 0 0 0.2 0.2 {}
T {input capacitors, N side} -100 20 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 140 0 0 {name=CINN1 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 110 0 1 {name=l19 lab=gate_n}
C {lab_pin.sym} 0 170 0 1 {name=l20 lab=INN}
C {sg13g2_pr/cap_cmim.sym} 240 140 0 0 {name=CINN2 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 240 110 0 1 {name=l21 lab=gate_n}
C {lab_pin.sym} 240 170 0 1 {name=l22 lab=INN}
C {sg13g2_pr/cap_cmim.sym} 480 140 0 0 {name=CINN3 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 480 110 0 1 {name=l23 lab=gate_n}
C {lab_pin.sym} 480 170 0 1 {name=l24 lab=INN}
C {sg13g2_pr/cap_cmim.sym} 720 140 0 0 {name=CINN4 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 720 110 0 1 {name=l25 lab=gate_n}
C {lab_pin.sym} 720 170 0 1 {name=l26 lab=INN}
C {sg13g2_pr/cap_cmim.sym} 960 140 0 0 {name=CINN5 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 960 110 0 1 {name=l27 lab=gate_n}
C {lab_pin.sym} 960 170 0 1 {name=l28 lab=INN}
C {sg13g2_pr/cap_cmim.sym} 1200 140 0 0 {name=CINN6 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 110 0 1 {name=l29 lab=gate_n}
C {lab_pin.sym} 1200 170 0 1 {name=l30 lab=INN}
C {sg13g2_pr/cap_cmim.sym} 1440 140 0 0 {name=CINN7 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 110 0 1 {name=l31 lab=gate_n}
C {lab_pin.sym} 1440 170 0 1 {name=l32 lab=INN}
C {sg13g2_pr/cap_cmim.sym} 1680 140 0 0 {name=CINN8 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 110 0 1 {name=l33 lab=gate_n}
C {lab_pin.sym} 1680 170 0 1 {name=l34 lab=INN}
C {sg13g2_pr/cap_cmim.sym} 1920 140 0 0 {name=CTHN model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1920 110 0 1 {name=l35 lab=gate_n}
C {lab_pin.sym} 1920 170 0 1 {name=l36 lab=threshold_n}
T {sampling switches} -100 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MRSTP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l37 lab=gate_p}
C {lab_pin.sym} -20 360 0 0 {name=l38 lab=smp_b}
C {lab_pin.sym} 20 330 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 20 360 0 1 {name=l40 lab=VDDA}
T {0.5 um: 0.1 ns reset time constant} 45 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 360 0 0 {name=MRSTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 390 0 1 {name=l41 lab=gate_n}
C {lab_pin.sym} 220 360 0 0 {name=l42 lab=smp_b}
C {lab_pin.sym} 260 330 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 260 360 0 1 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 360 0 0 {name=MPULLP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 330 0 1 {name=l45 lab=INP}
C {lab_pin.sym} 460 360 0 0 {name=l46 lab=pull}
C {lab_pin.sym} 500 390 0 1 {name=l47 lab=VREFN}
C {lab_pin.sym} 500 360 0 1 {name=l48 lab=VSSA}
T {1.5 um: settles BK as the sampler opens} 525 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 360 0 0 {name=MPULLN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 330 0 1 {name=l49 lab=INN}
C {lab_pin.sym} 700 360 0 0 {name=l50 lab=pull}
C {lab_pin.sym} 740 390 0 1 {name=l51 lab=VREFN}
C {lab_pin.sym} 740 360 0 1 {name=l52 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 960 360 0 0 {name=CWGP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 330 0 1 {name=l53 lab=gate_p}
C {lab_pin.sym} 960 390 0 1 {name=l54 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1200 360 0 0 {name=CWGN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 330 0 1 {name=l55 lab=gate_n}
C {lab_pin.sym} 1200 390 0 1 {name=l56 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1440 360 0 0 {name=CWINP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1440 330 0 1 {name=l57 lab=INP}
C {lab_pin.sym} 1440 390 0 1 {name=l58 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1680 360 0 0 {name=CWINN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 330 0 1 {name=l59 lab=INN}
C {lab_pin.sym} 1680 390 0 1 {name=l60 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=MNRAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l61 lab=threshold_p}
C {lab_pin.sym} -20 580 0 0 {name=l62 lab=TRK}
C {lab_pin.sym} 20 610 0 1 {name=l63 lab=RAP}
C {lab_pin.sym} 20 580 0 1 {name=l64 lab=VSSA}
T {TRK drives one side directly to save a stage} 45 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 580 0 0 {name=MPRAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 610 0 1 {name=l65 lab=threshold_p}
C {lab_pin.sym} 220 580 0 0 {name=l66 lab=pull}
C {lab_pin.sym} 260 550 0 1 {name=l67 lab=RAP}
C {lab_pin.sym} 260 580 0 1 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 580 0 0 {name=MNRBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 550 0 1 {name=l69 lab=threshold_p}
C {lab_pin.sym} 460 580 0 0 {name=l70 lab=pull}
C {lab_pin.sym} 500 610 0 1 {name=l71 lab=RBP}
C {lab_pin.sym} 500 580 0 1 {name=l72 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 580 0 0 {name=MPRBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 610 0 1 {name=l73 lab=threshold_p}
C {lab_pin.sym} 700 580 0 0 {name=l74 lab=TRK}
C {lab_pin.sym} 740 550 0 1 {name=l75 lab=RBP}
C {lab_pin.sym} 740 580 0 1 {name=l76 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 580 0 0 {name=MNRAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 550 0 1 {name=l77 lab=threshold_n}
C {lab_pin.sym} 940 580 0 0 {name=l78 lab=TRK}
C {lab_pin.sym} 980 610 0 1 {name=l79 lab=RAN}
C {lab_pin.sym} 980 580 0 1 {name=l80 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 580 0 0 {name=MPRAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 1 {name=l81 lab=threshold_n}
C {lab_pin.sym} 1180 580 0 0 {name=l82 lab=pull}
C {lab_pin.sym} 1220 550 0 1 {name=l83 lab=RAN}
C {lab_pin.sym} 1220 580 0 1 {name=l84 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 580 0 0 {name=MNRBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 550 0 1 {name=l85 lab=threshold_n}
C {lab_pin.sym} 1420 580 0 0 {name=l86 lab=pull}
C {lab_pin.sym} 1460 610 0 1 {name=l87 lab=RBN}
C {lab_pin.sym} 1460 580 0 1 {name=l88 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 580 0 0 {name=MPRBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 610 0 1 {name=l89 lab=threshold_n}
C {lab_pin.sym} 1660 580 0 0 {name=l90 lab=TRK}
C {lab_pin.sym} 1700 550 0 1 {name=l91 lab=RBN}
C {lab_pin.sym} 1700 580 0 1 {name=l92 lab=VDDA}
T {phase logic} -100 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPSMP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l93 lab=smp_b}
C {lab_pin.sym} -20 800 0 0 {name=l94 lab=SMP}
C {lab_pin.sym} 20 770 0 1 {name=l95 lab=VDDA}
C {lab_pin.sym} 20 800 0 1 {name=l96 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 800 0 0 {name=MNSMP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 770 0 1 {name=l97 lab=smp_b}
C {lab_pin.sym} 220 800 0 0 {name=l98 lab=SMP}
C {lab_pin.sym} 260 830 0 1 {name=l99 lab=VSSA}
C {lab_pin.sym} 260 800 0 1 {name=l100 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 800 0 0 {name=MPPULL l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 830 0 1 {name=l101 lab=pull}
C {lab_pin.sym} 460 800 0 0 {name=l102 lab=TRK}
C {lab_pin.sym} 500 770 0 1 {name=l103 lab=VDDA}
C {lab_pin.sym} 500 800 0 1 {name=l104 lab=VDDA}
T {one fast stage: transfer done before the strobe} 525 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=MNPULL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l105 lab=pull}
C {lab_pin.sym} 700 800 0 0 {name=l106 lab=TRK}
C {lab_pin.sym} 740 830 0 1 {name=l107 lab=VSSA}
C {lab_pin.sym} 740 800 0 1 {name=l108 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1020 0 0 {name=MPSTB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l109 lab=strobe_1}
C {lab_pin.sym} -20 1020 0 0 {name=l110 lab=STB}
C {lab_pin.sym} 20 990 0 1 {name=l111 lab=VDDA}
C {lab_pin.sym} 20 1020 0 1 {name=l112 lab=VDDA}
T {strobe held back until the bottom plates settle} 45 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1020 0 0 {name=MNSTB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 990 0 1 {name=l113 lab=strobe_1}
C {lab_pin.sym} 220 1020 0 0 {name=l114 lab=STB}
C {lab_pin.sym} 260 1050 0 1 {name=l115 lab=VSSA}
C {lab_pin.sym} 260 1020 0 1 {name=l116 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1020 0 0 {name=MPSTB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1050 0 1 {name=l117 lab=strobe_2}
C {lab_pin.sym} 460 1020 0 0 {name=l118 lab=strobe_1}
C {lab_pin.sym} 500 990 0 1 {name=l119 lab=VDDA}
C {lab_pin.sym} 500 1020 0 1 {name=l120 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1020 0 0 {name=MNSTB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 990 0 1 {name=l121 lab=strobe_2}
C {lab_pin.sym} 700 1020 0 0 {name=l122 lab=strobe_1}
C {lab_pin.sym} 740 1050 0 1 {name=l123 lab=VSSA}
C {lab_pin.sym} 740 1020 0 1 {name=l124 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1020 0 0 {name=MPSTB3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1050 0 1 {name=l125 lab=strobe_b}
C {lab_pin.sym} 940 1020 0 0 {name=l126 lab=strobe_2}
C {lab_pin.sym} 980 990 0 1 {name=l127 lab=VDDA}
C {lab_pin.sym} 980 1020 0 1 {name=l128 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1020 0 0 {name=MNSTB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 990 0 1 {name=l129 lab=strobe_b}
C {lab_pin.sym} 1180 1020 0 0 {name=l130 lab=strobe_2}
C {lab_pin.sym} 1220 1050 0 1 {name=l131 lab=VSSA}
C {lab_pin.sym} 1220 1020 0 1 {name=l132 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1020 0 0 {name=MPSTB4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1050 0 1 {name=l133 lab=strobe}
C {lab_pin.sym} 1420 1020 0 0 {name=l134 lab=strobe_b}
C {lab_pin.sym} 1460 990 0 1 {name=l135 lab=VDDA}
C {lab_pin.sym} 1460 1020 0 1 {name=l136 lab=VDDA}
T {drives tail and four resets} 1485 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1020 0 0 {name=MNSTB4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 990 0 1 {name=l137 lab=strobe}
C {lab_pin.sym} 1660 1020 0 0 {name=l138 lab=strobe_b}
C {lab_pin.sym} 1700 1050 0 1 {name=l139 lab=VSSA}
C {lab_pin.sym} 1700 1020 0 1 {name=l140 lab=VSSA}
T {latch} -100 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1240 0 0 {name=MINP l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1210 0 1 {name=l141 lab=drain_p}
C {lab_pin.sym} -20 1240 0 0 {name=l142 lab=gate_p}
C {lab_pin.sym} 20 1270 0 1 {name=l143 lab=tail}
C {lab_pin.sym} 20 1240 0 1 {name=l144 lab=VSSA}
T {0.3 um2: about 12 mV input offset} 45 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1240 0 0 {name=MINN l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1210 0 1 {name=l145 lab=drain_n}
C {lab_pin.sym} 220 1240 0 0 {name=l146 lab=gate_n}
C {lab_pin.sym} 260 1270 0 1 {name=l147 lab=tail}
C {lab_pin.sym} 260 1240 0 1 {name=l148 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1240 0 0 {name=MTAIL l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1210 0 1 {name=l149 lab=tail}
C {lab_pin.sym} 460 1240 0 0 {name=l150 lab=strobe}
C {lab_pin.sym} 500 1270 0 1 {name=l151 lab=VSSA}
C {lab_pin.sym} 500 1240 0 1 {name=l152 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1240 0 0 {name=MXNP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1210 0 1 {name=l153 lab=out_p}
C {lab_pin.sym} 700 1240 0 0 {name=l154 lab=out_n}
C {lab_pin.sym} 740 1270 0 1 {name=l155 lab=drain_p}
C {lab_pin.sym} 740 1240 0 1 {name=l156 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1240 0 0 {name=MXNN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1210 0 1 {name=l157 lab=out_n}
C {lab_pin.sym} 940 1240 0 0 {name=l158 lab=out_p}
C {lab_pin.sym} 980 1270 0 1 {name=l159 lab=drain_n}
C {lab_pin.sym} 980 1240 0 1 {name=l160 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1240 0 0 {name=MXPP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l161 lab=out_p}
C {lab_pin.sym} 1180 1240 0 0 {name=l162 lab=out_n}
C {lab_pin.sym} 1220 1210 0 1 {name=l163 lab=VDDA}
C {lab_pin.sym} 1220 1240 0 1 {name=l164 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1240 0 0 {name=MXPN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1270 0 1 {name=l165 lab=out_n}
C {lab_pin.sym} 1420 1240 0 0 {name=l166 lab=out_p}
C {lab_pin.sym} 1460 1210 0 1 {name=l167 lab=VDDA}
C {lab_pin.sym} 1460 1240 0 1 {name=l168 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1460 0 0 {name=MRDP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1490 0 1 {name=l169 lab=drain_p}
C {lab_pin.sym} -20 1460 0 0 {name=l170 lab=strobe}
C {lab_pin.sym} 20 1430 0 1 {name=l171 lab=VDDA}
C {lab_pin.sym} 20 1460 0 1 {name=l172 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1460 0 0 {name=MRDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1490 0 1 {name=l173 lab=drain_n}
C {lab_pin.sym} 220 1460 0 0 {name=l174 lab=strobe}
C {lab_pin.sym} 260 1430 0 1 {name=l175 lab=VDDA}
C {lab_pin.sym} 260 1460 0 1 {name=l176 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1460 0 0 {name=MROP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1490 0 1 {name=l177 lab=out_p}
C {lab_pin.sym} 460 1460 0 0 {name=l178 lab=strobe}
C {lab_pin.sym} 500 1430 0 1 {name=l179 lab=VDDA}
C {lab_pin.sym} 500 1460 0 1 {name=l180 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1460 0 0 {name=MRON l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1490 0 1 {name=l181 lab=out_n}
C {lab_pin.sym} 700 1460 0 0 {name=l182 lab=strobe}
C {lab_pin.sym} 740 1430 0 1 {name=l183 lab=VDDA}
C {lab_pin.sym} 740 1460 0 1 {name=l184 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1460 0 0 {name=MPUP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1490 0 1 {name=l185 lab=up_raw}
C {lab_pin.sym} 940 1460 0 0 {name=l186 lab=out_n}
C {lab_pin.sym} 980 1430 0 1 {name=l187 lab=VDDA}
C {lab_pin.sym} 980 1460 0 1 {name=l188 lab=VDDA}
T {low trip point rejects the balanced fall} 1005 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1460 0 0 {name=MNUP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 1 {name=l189 lab=up_raw}
C {lab_pin.sym} 1180 1460 0 0 {name=l190 lab=out_n}
C {lab_pin.sym} 1220 1490 0 1 {name=l191 lab=VSSA}
C {lab_pin.sym} 1220 1460 0 1 {name=l192 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1460 0 0 {name=MPDOWN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1490 0 1 {name=l193 lab=down_raw}
C {lab_pin.sym} 1420 1460 0 0 {name=l194 lab=out_p}
C {lab_pin.sym} 1460 1430 0 1 {name=l195 lab=VDDA}
C {lab_pin.sym} 1460 1460 0 1 {name=l196 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1460 0 0 {name=MNDOWN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1430 0 1 {name=l197 lab=down_raw}
C {lab_pin.sym} 1660 1460 0 0 {name=l198 lab=out_p}
C {lab_pin.sym} 1700 1490 0 1 {name=l199 lab=VSSA}
C {lab_pin.sym} 1700 1460 0 1 {name=l200 lab=VSSA}
T {deadline latch} -100 1560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1680 0 0 {name=MPDL1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1710 0 1 {name=l201 lab=deadline_b}
C {lab_pin.sym} -20 1680 0 0 {name=l202 lab=DL}
C {lab_pin.sym} 20 1650 0 1 {name=l203 lab=VDDA}
C {lab_pin.sym} 20 1680 0 1 {name=l204 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1680 0 0 {name=MNDL1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1650 0 1 {name=l205 lab=deadline_b}
C {lab_pin.sym} 220 1680 0 0 {name=l206 lab=DL}
C {lab_pin.sym} 260 1710 0 1 {name=l207 lab=VSSA}
C {lab_pin.sym} 260 1680 0 1 {name=l208 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1680 0 0 {name=MPDL2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1710 0 1 {name=l209 lab=deadline}
C {lab_pin.sym} 460 1680 0 0 {name=l210 lab=deadline_b}
C {lab_pin.sym} 500 1650 0 1 {name=l211 lab=VDDA}
C {lab_pin.sym} 500 1680 0 1 {name=l212 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1680 0 0 {name=MNDL2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1650 0 1 {name=l213 lab=deadline}
C {lab_pin.sym} 700 1680 0 0 {name=l214 lab=deadline_b}
C {lab_pin.sym} 740 1710 0 1 {name=l215 lab=VSSA}
C {lab_pin.sym} 740 1680 0 1 {name=l216 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=MNTMUP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=l217 lab=up_master}
C {lab_pin.sym} -20 1900 0 0 {name=l218 lab=deadline_b}
C {lab_pin.sym} 20 1930 0 1 {name=l219 lab=up_raw}
C {lab_pin.sym} 20 1900 0 1 {name=l220 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1900 0 0 {name=MPTMUP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1930 0 1 {name=l221 lab=up_master}
C {lab_pin.sym} 220 1900 0 0 {name=l222 lab=deadline}
C {lab_pin.sym} 260 1870 0 1 {name=l223 lab=up_raw}
C {lab_pin.sym} 260 1900 0 1 {name=l224 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1900 0 0 {name=MPIMUP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1930 0 1 {name=l225 lab=up_master_b}
C {lab_pin.sym} 460 1900 0 0 {name=l226 lab=up_master}
C {lab_pin.sym} 500 1870 0 1 {name=l227 lab=VDDA}
C {lab_pin.sym} 500 1900 0 1 {name=l228 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1900 0 0 {name=MNIMUP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1870 0 1 {name=l229 lab=up_master_b}
C {lab_pin.sym} 700 1900 0 0 {name=l230 lab=up_master}
C {lab_pin.sym} 740 1930 0 1 {name=l231 lab=VSSA}
C {lab_pin.sym} 740 1900 0 1 {name=l232 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1900 0 0 {name=MPAFMUP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1930 0 1 {name=l233 lab=fmup_pstack}
C {lab_pin.sym} 940 1900 0 0 {name=l234 lab=up_master_b}
C {lab_pin.sym} 980 1870 0 1 {name=l235 lab=VDDA}
C {lab_pin.sym} 980 1900 0 1 {name=l236 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1900 0 0 {name=MPBFMUP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1930 0 1 {name=l237 lab=up_master}
C {lab_pin.sym} 1180 1900 0 0 {name=l238 lab=deadline_b}
C {lab_pin.sym} 1220 1870 0 1 {name=l239 lab=fmup_pstack}
C {lab_pin.sym} 1220 1900 0 1 {name=l240 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1900 0 0 {name=MNBFMUP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1870 0 1 {name=l241 lab=up_master}
C {lab_pin.sym} 1420 1900 0 0 {name=l242 lab=deadline}
C {lab_pin.sym} 1460 1930 0 1 {name=l243 lab=fmup_nstack}
C {lab_pin.sym} 1460 1900 0 1 {name=l244 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1900 0 0 {name=MNAFMUP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1870 0 1 {name=l245 lab=fmup_nstack}
C {lab_pin.sym} 1660 1900 0 0 {name=l246 lab=up_master_b}
C {lab_pin.sym} 1700 1930 0 1 {name=l247 lab=VSSA}
C {lab_pin.sym} 1700 1900 0 1 {name=l248 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2120 0 0 {name=MNTSUP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2090 0 1 {name=l249 lab=up_slave}
C {lab_pin.sym} -20 2120 0 0 {name=l250 lab=deadline}
C {lab_pin.sym} 20 2150 0 1 {name=l251 lab=up_master_b}
C {lab_pin.sym} 20 2120 0 1 {name=l252 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2120 0 0 {name=MPTSUP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2150 0 1 {name=l253 lab=up_slave}
C {lab_pin.sym} 220 2120 0 0 {name=l254 lab=deadline_b}
C {lab_pin.sym} 260 2090 0 1 {name=l255 lab=up_master_b}
C {lab_pin.sym} 260 2120 0 1 {name=l256 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2120 0 0 {name=MPISUP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2150 0 1 {name=l257 lab=up_q}
C {lab_pin.sym} 460 2120 0 0 {name=l258 lab=up_slave}
C {lab_pin.sym} 500 2090 0 1 {name=l259 lab=VDDA}
C {lab_pin.sym} 500 2120 0 1 {name=l260 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2120 0 0 {name=MNISUP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2090 0 1 {name=l261 lab=up_q}
C {lab_pin.sym} 700 2120 0 0 {name=l262 lab=up_slave}
C {lab_pin.sym} 740 2150 0 1 {name=l263 lab=VSSA}
C {lab_pin.sym} 740 2120 0 1 {name=l264 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2120 0 0 {name=MPAFSUP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2150 0 1 {name=l265 lab=fsup_pstack}
C {lab_pin.sym} 940 2120 0 0 {name=l266 lab=up_q}
C {lab_pin.sym} 980 2090 0 1 {name=l267 lab=VDDA}
C {lab_pin.sym} 980 2120 0 1 {name=l268 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2120 0 0 {name=MPBFSUP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2150 0 1 {name=l269 lab=up_slave}
C {lab_pin.sym} 1180 2120 0 0 {name=l270 lab=deadline}
C {lab_pin.sym} 1220 2090 0 1 {name=l271 lab=fsup_pstack}
C {lab_pin.sym} 1220 2120 0 1 {name=l272 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2120 0 0 {name=MNBFSUP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2090 0 1 {name=l273 lab=up_slave}
C {lab_pin.sym} 1420 2120 0 0 {name=l274 lab=deadline_b}
C {lab_pin.sym} 1460 2150 0 1 {name=l275 lab=fsup_nstack}
C {lab_pin.sym} 1460 2120 0 1 {name=l276 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2120 0 0 {name=MNAFSUP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2090 0 1 {name=l277 lab=fsup_nstack}
C {lab_pin.sym} 1660 2120 0 0 {name=l278 lab=up_q}
C {lab_pin.sym} 1700 2150 0 1 {name=l279 lab=VSSA}
C {lab_pin.sym} 1700 2120 0 1 {name=l280 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MNTMDOWN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l281 lab=down_master}
C {lab_pin.sym} -20 2340 0 0 {name=l282 lab=deadline_b}
C {lab_pin.sym} 20 2370 0 1 {name=l283 lab=down_raw}
C {lab_pin.sym} 20 2340 0 1 {name=l284 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2340 0 0 {name=MPTMDOWN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2370 0 1 {name=l285 lab=down_master}
C {lab_pin.sym} 220 2340 0 0 {name=l286 lab=deadline}
C {lab_pin.sym} 260 2310 0 1 {name=l287 lab=down_raw}
C {lab_pin.sym} 260 2340 0 1 {name=l288 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2340 0 0 {name=MPIMDOWN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2370 0 1 {name=l289 lab=down_master_b}
C {lab_pin.sym} 460 2340 0 0 {name=l290 lab=down_master}
C {lab_pin.sym} 500 2310 0 1 {name=l291 lab=VDDA}
C {lab_pin.sym} 500 2340 0 1 {name=l292 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2340 0 0 {name=MNIMDOWN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2310 0 1 {name=l293 lab=down_master_b}
C {lab_pin.sym} 700 2340 0 0 {name=l294 lab=down_master}
C {lab_pin.sym} 740 2370 0 1 {name=l295 lab=VSSA}
C {lab_pin.sym} 740 2340 0 1 {name=l296 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2340 0 0 {name=MPAFMDOWN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2370 0 1 {name=l297 lab=fmdown_pstack}
C {lab_pin.sym} 940 2340 0 0 {name=l298 lab=down_master_b}
C {lab_pin.sym} 980 2310 0 1 {name=l299 lab=VDDA}
C {lab_pin.sym} 980 2340 0 1 {name=l300 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2340 0 0 {name=MPBFMDOWN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l301 lab=down_master}
C {lab_pin.sym} 1180 2340 0 0 {name=l302 lab=deadline_b}
C {lab_pin.sym} 1220 2310 0 1 {name=l303 lab=fmdown_pstack}
C {lab_pin.sym} 1220 2340 0 1 {name=l304 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2340 0 0 {name=MNBFMDOWN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2310 0 1 {name=l305 lab=down_master}
C {lab_pin.sym} 1420 2340 0 0 {name=l306 lab=deadline}
C {lab_pin.sym} 1460 2370 0 1 {name=l307 lab=fmdown_nstack}
C {lab_pin.sym} 1460 2340 0 1 {name=l308 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2340 0 0 {name=MNAFMDOWN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2310 0 1 {name=l309 lab=fmdown_nstack}
C {lab_pin.sym} 1660 2340 0 0 {name=l310 lab=down_master_b}
C {lab_pin.sym} 1700 2370 0 1 {name=l311 lab=VSSA}
C {lab_pin.sym} 1700 2340 0 1 {name=l312 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2560 0 0 {name=MNTSDOWN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2530 0 1 {name=l313 lab=down_slave}
C {lab_pin.sym} -20 2560 0 0 {name=l314 lab=deadline}
C {lab_pin.sym} 20 2590 0 1 {name=l315 lab=down_master_b}
C {lab_pin.sym} 20 2560 0 1 {name=l316 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2560 0 0 {name=MPTSDOWN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2590 0 1 {name=l317 lab=down_slave}
C {lab_pin.sym} 220 2560 0 0 {name=l318 lab=deadline_b}
C {lab_pin.sym} 260 2530 0 1 {name=l319 lab=down_master_b}
C {lab_pin.sym} 260 2560 0 1 {name=l320 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2560 0 0 {name=MPISDOWN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2590 0 1 {name=l321 lab=down_q}
C {lab_pin.sym} 460 2560 0 0 {name=l322 lab=down_slave}
C {lab_pin.sym} 500 2530 0 1 {name=l323 lab=VDDA}
C {lab_pin.sym} 500 2560 0 1 {name=l324 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2560 0 0 {name=MNISDOWN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2530 0 1 {name=l325 lab=down_q}
C {lab_pin.sym} 700 2560 0 0 {name=l326 lab=down_slave}
C {lab_pin.sym} 740 2590 0 1 {name=l327 lab=VSSA}
C {lab_pin.sym} 740 2560 0 1 {name=l328 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2560 0 0 {name=MPAFSDOWN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2590 0 1 {name=l329 lab=fsdown_pstack}
C {lab_pin.sym} 940 2560 0 0 {name=l330 lab=down_q}
C {lab_pin.sym} 980 2530 0 1 {name=l331 lab=VDDA}
C {lab_pin.sym} 980 2560 0 1 {name=l332 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2560 0 0 {name=MPBFSDOWN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2590 0 1 {name=l333 lab=down_slave}
C {lab_pin.sym} 1180 2560 0 0 {name=l334 lab=deadline}
C {lab_pin.sym} 1220 2530 0 1 {name=l335 lab=fsdown_pstack}
C {lab_pin.sym} 1220 2560 0 1 {name=l336 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2560 0 0 {name=MNBFSDOWN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2530 0 1 {name=l337 lab=down_slave}
C {lab_pin.sym} 1420 2560 0 0 {name=l338 lab=deadline_b}
C {lab_pin.sym} 1460 2590 0 1 {name=l339 lab=fsdown_nstack}
C {lab_pin.sym} 1460 2560 0 1 {name=l340 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2560 0 0 {name=MNAFSDOWN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2530 0 1 {name=l341 lab=fsdown_nstack}
C {lab_pin.sym} 1660 2560 0 0 {name=l342 lab=down_q}
C {lab_pin.sym} 1700 2590 0 1 {name=l343 lab=VSSA}
C {lab_pin.sym} 1700 2560 0 1 {name=l344 lab=VSSA}
T {exclusive outputs} -100 2660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2780 0 0 {name=MPAQUP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2810 0 1 {name=l345 lab=qup_stack}
C {lab_pin.sym} -20 2780 0 0 {name=l346 lab=up_slave}
C {lab_pin.sym} 20 2750 0 1 {name=l347 lab=VDDA}
C {lab_pin.sym} 20 2780 0 1 {name=l348 lab=VDDA}
T {both set reads as undecided} 45 2710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2780 0 0 {name=MPBQUP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2810 0 1 {name=l349 lab=QUP}
C {lab_pin.sym} 220 2780 0 0 {name=l350 lab=down_q}
C {lab_pin.sym} 260 2750 0 1 {name=l351 lab=qup_stack}
C {lab_pin.sym} 260 2780 0 1 {name=l352 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2780 0 0 {name=MNAQUP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2750 0 1 {name=l353 lab=QUP}
C {lab_pin.sym} 460 2780 0 0 {name=l354 lab=up_slave}
C {lab_pin.sym} 500 2810 0 1 {name=l355 lab=VSSA}
C {lab_pin.sym} 500 2780 0 1 {name=l356 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2780 0 0 {name=MNBQUP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2750 0 1 {name=l357 lab=QUP}
C {lab_pin.sym} 700 2780 0 0 {name=l358 lab=down_q}
C {lab_pin.sym} 740 2810 0 1 {name=l359 lab=VSSA}
C {lab_pin.sym} 740 2780 0 1 {name=l360 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2780 0 0 {name=MPAQDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2810 0 1 {name=l361 lab=qdn_stack}
C {lab_pin.sym} 940 2780 0 0 {name=l362 lab=down_slave}
C {lab_pin.sym} 980 2750 0 1 {name=l363 lab=VDDA}
C {lab_pin.sym} 980 2780 0 1 {name=l364 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2780 0 0 {name=MPBQDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2810 0 1 {name=l365 lab=QDN}
C {lab_pin.sym} 1180 2780 0 0 {name=l366 lab=up_q}
C {lab_pin.sym} 1220 2750 0 1 {name=l367 lab=qdn_stack}
C {lab_pin.sym} 1220 2780 0 1 {name=l368 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2780 0 0 {name=MNAQDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2750 0 1 {name=l369 lab=QDN}
C {lab_pin.sym} 1420 2780 0 0 {name=l370 lab=down_slave}
C {lab_pin.sym} 1460 2810 0 1 {name=l371 lab=VSSA}
C {lab_pin.sym} 1460 2780 0 1 {name=l372 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2780 0 0 {name=MNBQDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2750 0 1 {name=l373 lab=QDN}
C {lab_pin.sym} 1660 2780 0 0 {name=l374 lab=up_q}
C {lab_pin.sym} 1700 2810 0 1 {name=l375 lab=VSSA}
C {lab_pin.sym} 1700 2780 0 1 {name=l376 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1920 2780 0 0 {name=CWQUP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1920 2750 0 1 {name=l377 lab=QUP}
C {lab_pin.sym} 1920 2810 0 1 {name=l378 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 2160 2780 0 0 {name=CWQDN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2160 2750 0 1 {name=l379 lab=QDN}
C {lab_pin.sym} 2160 2810 0 1 {name=l380 lab=VSSA}
