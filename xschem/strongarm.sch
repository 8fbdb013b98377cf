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
T {4.1 fF unit, Cin 33 fF} 45 -130 0 0 0.2 0.2 {}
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
T {one unit, Vth = Cth/Cin of the step} 1965 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2160 -80 0 0 {name=CWGP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2160 -110 0 1 {name=l19 lab=gate_p}
C {lab_pin.sym} 2160 -50 0 1 {name=l20 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 2400 -80 0 0 {name=CWINP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 -110 0 1 {name=l21 lab=INP}
C {lab_pin.sym} 2400 -50 0 1 {name=l22 lab=VSSA}
T {input capacitors, N side} -100 20 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 140 0 0 {name=CINN1 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 110 0 1 {name=l23 lab=gate_n}
C {lab_pin.sym} 0 170 0 1 {name=l24 lab=INN}
T {4.1 fF unit, Cin 33 fF} 45 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 140 0 0 {name=CINN2 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 240 110 0 1 {name=l25 lab=gate_n}
C {lab_pin.sym} 240 170 0 1 {name=l26 lab=INN}
C {sg13g2_pr/cap_cmim.sym} 480 140 0 0 {name=CINN3 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 480 110 0 1 {name=l27 lab=gate_n}
C {lab_pin.sym} 480 170 0 1 {name=l28 lab=INN}
C {sg13g2_pr/cap_cmim.sym} 720 140 0 0 {name=CINN4 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 720 110 0 1 {name=l29 lab=gate_n}
C {lab_pin.sym} 720 170 0 1 {name=l30 lab=INN}
C {sg13g2_pr/cap_cmim.sym} 960 140 0 0 {name=CINN5 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 960 110 0 1 {name=l31 lab=gate_n}
C {lab_pin.sym} 960 170 0 1 {name=l32 lab=INN}
C {sg13g2_pr/cap_cmim.sym} 1200 140 0 0 {name=CINN6 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 110 0 1 {name=l33 lab=gate_n}
C {lab_pin.sym} 1200 170 0 1 {name=l34 lab=INN}
C {sg13g2_pr/cap_cmim.sym} 1440 140 0 0 {name=CINN7 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 110 0 1 {name=l35 lab=gate_n}
C {lab_pin.sym} 1440 170 0 1 {name=l36 lab=INN}
C {sg13g2_pr/cap_cmim.sym} 1680 140 0 0 {name=CINN8 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 110 0 1 {name=l37 lab=gate_n}
C {lab_pin.sym} 1680 170 0 1 {name=l38 lab=INN}
C {sg13g2_pr/cap_cmim.sym} 1920 140 0 0 {name=CTHN model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1920 110 0 1 {name=l39 lab=gate_n}
C {lab_pin.sym} 1920 170 0 1 {name=l40 lab=threshold_n}
T {one unit, Vth = Cth/Cin of the step} 1965 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2160 140 0 0 {name=CWGN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2160 110 0 1 {name=l41 lab=gate_n}
C {lab_pin.sym} 2160 170 0 1 {name=l42 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 2400 140 0 0 {name=CWINN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 110 0 1 {name=l43 lab=INN}
C {lab_pin.sym} 2400 170 0 1 {name=l44 lab=VSSA}
T {sampling switches} -100 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=MRSTP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l45 lab=gate_p}
C {lab_pin.sym} -20 340 0 0 {name=l46 lab=smp_b}
C {lab_pin.sym} 20 310 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 20 340 0 1 {name=l48 lab=VDDA}
T {0.5 um: 0.1 ns reset time constant} 45 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 340 0 0 {name=MRSTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 370 0 1 {name=l49 lab=gate_n}
C {lab_pin.sym} 220 340 0 0 {name=l50 lab=smp_b}
C {lab_pin.sym} 260 310 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 260 340 0 1 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 340 0 0 {name=MPULLP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 310 0 1 {name=l53 lab=INP}
C {lab_pin.sym} 460 340 0 0 {name=l54 lab=pull}
C {lab_pin.sym} 500 370 0 1 {name=l55 lab=VREFN}
C {lab_pin.sym} 500 340 0 1 {name=l56 lab=VSSA}
T {2 um: settles BK before the strobe} 525 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 340 0 0 {name=MPULLN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 310 0 1 {name=l57 lab=INN}
C {lab_pin.sym} 700 340 0 0 {name=l58 lab=pull}
C {lab_pin.sym} 740 370 0 1 {name=l59 lab=VREFN}
C {lab_pin.sym} 740 340 0 1 {name=l60 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MNRAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l61 lab=threshold_p}
C {lab_pin.sym} -20 560 0 0 {name=l62 lab=TRK}
C {lab_pin.sym} 20 590 0 1 {name=l63 lab=RAP}
C {lab_pin.sym} 20 560 0 1 {name=l64 lab=VSSA}
T {gates pass 0.2 V and 1.0 V alike} 45 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 560 0 0 {name=MPRAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 590 0 1 {name=l65 lab=threshold_p}
C {lab_pin.sym} 220 560 0 0 {name=l66 lab=pull}
C {lab_pin.sym} 260 530 0 1 {name=l67 lab=RAP}
C {lab_pin.sym} 260 560 0 1 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 560 0 0 {name=MNRBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 530 0 1 {name=l69 lab=threshold_p}
C {lab_pin.sym} 460 560 0 0 {name=l70 lab=pull}
C {lab_pin.sym} 500 590 0 1 {name=l71 lab=RBP}
C {lab_pin.sym} 500 560 0 1 {name=l72 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 560 0 0 {name=MPRBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 590 0 1 {name=l73 lab=threshold_p}
C {lab_pin.sym} 700 560 0 0 {name=l74 lab=TRK}
C {lab_pin.sym} 740 530 0 1 {name=l75 lab=RBP}
C {lab_pin.sym} 740 560 0 1 {name=l76 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 560 0 0 {name=MNRAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 530 0 1 {name=l77 lab=threshold_n}
C {lab_pin.sym} 940 560 0 0 {name=l78 lab=TRK}
C {lab_pin.sym} 980 590 0 1 {name=l79 lab=RAN}
C {lab_pin.sym} 980 560 0 1 {name=l80 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 560 0 0 {name=MPRAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 590 0 1 {name=l81 lab=threshold_n}
C {lab_pin.sym} 1180 560 0 0 {name=l82 lab=pull}
C {lab_pin.sym} 1220 530 0 1 {name=l83 lab=RAN}
C {lab_pin.sym} 1220 560 0 1 {name=l84 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 560 0 0 {name=MNRBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 530 0 1 {name=l85 lab=threshold_n}
C {lab_pin.sym} 1420 560 0 0 {name=l86 lab=pull}
C {lab_pin.sym} 1460 590 0 1 {name=l87 lab=RBN}
C {lab_pin.sym} 1460 560 0 1 {name=l88 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 560 0 0 {name=MPRBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 590 0 1 {name=l89 lab=threshold_n}
C {lab_pin.sym} 1660 560 0 0 {name=l90 lab=TRK}
C {lab_pin.sym} 1700 530 0 1 {name=l91 lab=RBN}
C {lab_pin.sym} 1700 560 0 1 {name=l92 lab=VDDA}
T {phase buffers} -100 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPSMP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l93 lab=smp_b}
C {lab_pin.sym} -20 780 0 0 {name=l94 lab=SMP}
C {lab_pin.sym} 20 750 0 1 {name=l95 lab=VDDA}
C {lab_pin.sym} 20 780 0 1 {name=l96 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MNSMP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l97 lab=smp_b}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=SMP}
C {lab_pin.sym} 20 930 0 1 {name=l99 lab=VSSA}
C {lab_pin.sym} 20 900 0 1 {name=l100 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 780 0 0 {name=MPPULL l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 810 0 1 {name=l101 lab=pull}
C {lab_pin.sym} 220 780 0 0 {name=l102 lab=TRK}
C {lab_pin.sym} 260 750 0 1 {name=l103 lab=VDDA}
C {lab_pin.sym} 260 780 0 1 {name=l104 lab=VDDA}
T {one fast stage: transfer done before the strobe} 285 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 900 0 0 {name=MNPULL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 870 0 1 {name=l105 lab=pull}
C {lab_pin.sym} 220 900 0 0 {name=l106 lab=TRK}
C {lab_pin.sym} 260 930 0 1 {name=l107 lab=VSSA}
C {lab_pin.sym} 260 900 0 1 {name=l108 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 780 0 0 {name=MPSTB1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 810 0 1 {name=l109 lab=strobe_b}
C {lab_pin.sym} 460 780 0 0 {name=l110 lab=STB}
C {lab_pin.sym} 500 750 0 1 {name=l111 lab=VDDA}
C {lab_pin.sym} 500 780 0 1 {name=l112 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 900 0 0 {name=MNSTB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 870 0 1 {name=l113 lab=strobe_b}
C {lab_pin.sym} 460 900 0 0 {name=l114 lab=STB}
C {lab_pin.sym} 500 930 0 1 {name=l115 lab=VSSA}
C {lab_pin.sym} 500 900 0 1 {name=l116 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 780 0 0 {name=MPSTB2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 810 0 1 {name=l117 lab=strobe}
C {lab_pin.sym} 700 780 0 0 {name=l118 lab=strobe_b}
C {lab_pin.sym} 740 750 0 1 {name=l119 lab=VDDA}
C {lab_pin.sym} 740 780 0 1 {name=l120 lab=VDDA}
T {drives tail and two resets} 765 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 900 0 0 {name=MNSTB2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 870 0 1 {name=l121 lab=strobe}
C {lab_pin.sym} 700 900 0 0 {name=l122 lab=strobe_b}
C {lab_pin.sym} 740 930 0 1 {name=l123 lab=VSSA}
C {lab_pin.sym} 740 900 0 1 {name=l124 lab=VSSA}
T {latch} -100 1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=MINP l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l125 lab=drain_p}
C {lab_pin.sym} -20 1160 0 0 {name=l126 lab=gate_p}
C {lab_pin.sym} 20 1190 0 1 {name=l127 lab=tail}
C {lab_pin.sym} 20 1160 0 1 {name=l128 lab=VSSA}
T {0.3 um2: about 12 mV input offset} 45 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1160 0 0 {name=MINN l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1130 0 1 {name=l129 lab=drain_n}
C {lab_pin.sym} 220 1160 0 0 {name=l130 lab=gate_n}
C {lab_pin.sym} 260 1190 0 1 {name=l131 lab=tail}
C {lab_pin.sym} 260 1160 0 1 {name=l132 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1160 0 0 {name=MTAIL l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1130 0 1 {name=l133 lab=tail}
C {lab_pin.sym} 460 1160 0 0 {name=l134 lab=strobe}
C {lab_pin.sym} 500 1190 0 1 {name=l135 lab=VSSA}
C {lab_pin.sym} 500 1160 0 1 {name=l136 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1380 0 0 {name=MXNP l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS only: regenerates at the 0.85 V balance, 1.1 um against the loads} 45 1330 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1350 0 1 {name=l137 lab=out_p}
C {lab_pin.sym} -20 1380 0 0 {name=l138 lab=out_n}
C {lab_pin.sym} 20 1410 0 1 {name=l139 lab=drain_p}
C {lab_pin.sym} 20 1380 0 1 {name=l140 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1380 0 0 {name=MXNN l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1350 0 1 {name=l141 lab=out_n}
C {lab_pin.sym} 220 1380 0 0 {name=l142 lab=out_p}
C {lab_pin.sym} 260 1410 0 1 {name=l143 lab=drain_n}
C {lab_pin.sym} 260 1380 0 1 {name=l144 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1380 0 0 {name=MROP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1410 0 1 {name=l145 lab=out_p}
C {lab_pin.sym} 940 1380 0 0 {name=l146 lab=strobe}
C {lab_pin.sym} 980 1350 0 1 {name=l147 lab=VDDA}
C {lab_pin.sym} 980 1380 0 1 {name=l148 lab=VDDA}
T {drain nodes reset through the cross pair} 1005 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1380 0 0 {name=MRON l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 1 {name=l149 lab=out_n}
C {lab_pin.sym} 1180 1380 0 0 {name=l150 lab=strobe}
C {lab_pin.sym} 1220 1350 0 1 {name=l151 lab=VDDA}
C {lab_pin.sym} 1220 1380 0 1 {name=l152 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 1440 1380 0 0 {name=CWOP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1440 1350 0 1 {name=l153 lab=out_p}
C {lab_pin.sym} 1440 1410 0 1 {name=l154 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1680 1380 0 0 {name=CWON model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1680 1350 0 1 {name=l155 lab=out_n}
C {lab_pin.sym} 1680 1410 0 1 {name=l156 lab=VSSA}
T {deadline latch} -100 1460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1580 0 0 {name=MDLP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1550 0 1 {name=l157 lab=drain_p}
C {lab_pin.sym} -20 1580 0 0 {name=l158 lab=DL}
C {lab_pin.sym} 20 1610 0 1 {name=l159 lab=VSSA}
C {lab_pin.sym} 20 1580 0 1 {name=l160 lab=VSSA}
T {grounds the cross pair's sources at DL} 45 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1580 0 0 {name=MDLN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1550 0 1 {name=l161 lab=drain_n}
C {lab_pin.sym} 220 1580 0 0 {name=l162 lab=DL}
C {lab_pin.sym} 260 1610 0 1 {name=l163 lab=VSSA}
C {lab_pin.sym} 260 1580 0 1 {name=l164 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1580 0 0 {name=MLOADP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1550 0 1 {name=l165 lab=VDDA}
C {lab_pin.sym} 460 1580 0 0 {name=l166 lab=QDN}
C {lab_pin.sym} 500 1610 0 1 {name=l167 lab=out_p}
C {lab_pin.sym} 500 1580 0 1 {name=l168 lab=VDDA}
T {holds the balance near 0.85 V, off once the side falls} 525 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1580 0 0 {name=MLOADN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1550 0 1 {name=l169 lab=VDDA}
C {lab_pin.sym} 700 1580 0 0 {name=l170 lab=QUP}
C {lab_pin.sym} 740 1610 0 1 {name=l171 lab=out_n}
C {lab_pin.sym} 740 1580 0 1 {name=l172 lab=VDDA}
T {outputs} -100 1700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MPUP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l173 lab=VDDA}
C {lab_pin.sym} -20 1820 0 0 {name=l174 lab=out_n}
C {lab_pin.sym} 20 1850 0 1 {name=l175 lab=QUP}
C {lab_pin.sym} 20 1820 0 1 {name=l176 lab=VDDA}
T {trip below the undecided balance, which reads 0} 45 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1940 0 0 {name=MNUP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1910 0 1 {name=l177 lab=QUP}
C {lab_pin.sym} -20 1940 0 0 {name=l178 lab=out_n}
C {lab_pin.sym} 20 1970 0 1 {name=l179 lab=VSSA}
C {lab_pin.sym} 20 1940 0 1 {name=l180 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1820 0 0 {name=MPDN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1790 0 1 {name=l181 lab=VDDA}
C {lab_pin.sym} 220 1820 0 0 {name=l182 lab=out_p}
C {lab_pin.sym} 260 1850 0 1 {name=l183 lab=QDN}
C {lab_pin.sym} 260 1820 0 1 {name=l184 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1940 0 0 {name=MNDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1910 0 1 {name=l185 lab=QDN}
C {lab_pin.sym} 220 1940 0 0 {name=l186 lab=out_p}
C {lab_pin.sym} 260 1970 0 1 {name=l187 lab=VSSA}
C {lab_pin.sym} 260 1940 0 1 {name=l188 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 480 1880 0 0 {name=CWQUP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 480 1850 0 1 {name=l189 lab=QUP}
C {lab_pin.sym} 480 1910 0 1 {name=l190 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 720 1880 0 0 {name=CWQDN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 720 1850 0 1 {name=l191 lab=QDN}
C {lab_pin.sym} 720 1910 0 1 {name=l192 lab=VSSA}
