v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mdac_caps.sch    MDAC sampling and feedback unit capacitors} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=TOPP}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=TOPN}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=BP1}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=BP2}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=BP3}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=BP4}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=BPF}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=BN1}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=BN2}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=BN3}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=BN4}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=BNF}
C {iopin.sym} -400 -40 0 0 {name=p13 lab=VSSA}
T {array order, rows top to bottom, dummy ring around} 0 -330 0 0 0.3 0.3 {}
T {D  D  D  D  D  D} 0 -300 0 0 0.3 0.3 {}
T {D  P1 PF N1 NF D} 0 -280 0 0 0.3 0.3 {}
T {D  N2 NF P3 PF D} 0 -260 0 0 0.3 0.3 {}
T {D  PF P4 NF N3 D} 0 -240 0 0 0.3 0.3 {}
T {D  NF N4 PF P2 D} 0 -220 0 0 0.3 0.3 {}
T {D  D  D  D  D  D} 0 -200 0 0 0.3 0.3 {}
T {each group point-symmetric about the centre} 0 -180 0 0 0.3 0.3 {}
T {P side} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CP1 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=TOPP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=BP1}
T {4.03 um square, 25 fF with perimeter} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=CP2 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=TOPP}
C {lab_pin.sym} 120 30 0 0 {name=l4 lab=BP2}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=CP3 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=TOPP}
C {lab_pin.sym} 240 30 0 0 {name=l6 lab=BP3}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=CP4 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l7 lab=TOPP}
C {lab_pin.sym} 360 30 0 0 {name=l8 lab=BP4}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=CPF1 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l9 lab=TOPP}
C {lab_pin.sym} 480 30 0 0 {name=l10 lab=BPF}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CPF2 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l11 lab=TOPP}
C {lab_pin.sym} 600 30 0 0 {name=l12 lab=BPF}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=CPF3 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l13 lab=TOPP}
C {lab_pin.sym} 720 30 0 0 {name=l14 lab=BPF}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=CPF4 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l15 lab=TOPP}
C {lab_pin.sym} 840 30 0 0 {name=l16 lab=BPF}
T {N side} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CN1 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l17 lab=TOPN}
C {lab_pin.sym} 0 230 0 0 {name=l18 lab=BN1}
T {4.03 um square, 25 fF with perimeter} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 200 0 0 {name=CN2 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l19 lab=TOPN}
C {lab_pin.sym} 120 230 0 0 {name=l20 lab=BN2}
C {sg13g2_pr/cap_cmim.sym} 240 200 0 0 {name=CN3 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 240 170 0 0 {name=l21 lab=TOPN}
C {lab_pin.sym} 240 230 0 0 {name=l22 lab=BN3}
C {sg13g2_pr/cap_cmim.sym} 360 200 0 0 {name=CN4 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 360 170 0 0 {name=l23 lab=TOPN}
C {lab_pin.sym} 360 230 0 0 {name=l24 lab=BN4}
C {sg13g2_pr/cap_cmim.sym} 480 200 0 0 {name=CNF1 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l25 lab=TOPN}
C {lab_pin.sym} 480 230 0 0 {name=l26 lab=BNF}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CNF2 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l27 lab=TOPN}
C {lab_pin.sym} 600 230 0 0 {name=l28 lab=BNF}
C {sg13g2_pr/cap_cmim.sym} 720 200 0 0 {name=CNF3 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l29 lab=TOPN}
C {lab_pin.sym} 720 230 0 0 {name=l30 lab=BNF}
C {sg13g2_pr/cap_cmim.sym} 840 200 0 0 {name=CNF4 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 840 170 0 0 {name=l31 lab=TOPN}
C {lab_pin.sym} 840 230 0 0 {name=l32 lab=BNF}
T {dummy ring} 0 320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CD1 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l33 lab=VSSA}
C {lab_pin.sym} 0 430 0 0 {name=l34 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 80 400 0 0 {name=CD2 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 80 370 0 0 {name=l35 lab=VSSA}
C {lab_pin.sym} 80 430 0 0 {name=l36 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 160 400 0 0 {name=CD3 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 160 370 0 0 {name=l37 lab=VSSA}
C {lab_pin.sym} 160 430 0 0 {name=l38 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 240 400 0 0 {name=CD4 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 240 370 0 0 {name=l39 lab=VSSA}
C {lab_pin.sym} 240 430 0 0 {name=l40 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 320 400 0 0 {name=CD5 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l41 lab=VSSA}
C {lab_pin.sym} 320 430 0 0 {name=l42 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=CD6 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l43 lab=VSSA}
C {lab_pin.sym} 400 430 0 0 {name=l44 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 480 400 0 0 {name=CD7 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l45 lab=VSSA}
C {lab_pin.sym} 480 430 0 0 {name=l46 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 560 400 0 0 {name=CD8 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 560 370 0 0 {name=l47 lab=VSSA}
C {lab_pin.sym} 560 430 0 0 {name=l48 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 640 400 0 0 {name=CD9 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 640 370 0 0 {name=l49 lab=VSSA}
C {lab_pin.sym} 640 430 0 0 {name=l50 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 720 400 0 0 {name=CD10 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l51 lab=VSSA}
C {lab_pin.sym} 720 430 0 0 {name=l52 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CD11 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l53 lab=VSSA}
C {lab_pin.sym} 0 550 0 0 {name=l54 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 80 520 0 0 {name=CD12 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 80 490 0 0 {name=l55 lab=VSSA}
C {lab_pin.sym} 80 550 0 0 {name=l56 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 160 520 0 0 {name=CD13 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 160 490 0 0 {name=l57 lab=VSSA}
C {lab_pin.sym} 160 550 0 0 {name=l58 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 240 520 0 0 {name=CD14 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 240 490 0 0 {name=l59 lab=VSSA}
C {lab_pin.sym} 240 550 0 0 {name=l60 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 320 520 0 0 {name=CD15 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l61 lab=VSSA}
C {lab_pin.sym} 320 550 0 0 {name=l62 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 400 520 0 0 {name=CD16 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 400 490 0 0 {name=l63 lab=VSSA}
C {lab_pin.sym} 400 550 0 0 {name=l64 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 480 520 0 0 {name=CD17 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 480 490 0 0 {name=l65 lab=VSSA}
C {lab_pin.sym} 480 550 0 0 {name=l66 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 560 520 0 0 {name=CD18 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 560 490 0 0 {name=l67 lab=VSSA}
C {lab_pin.sym} 560 550 0 0 {name=l68 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 640 520 0 0 {name=CD19 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 640 490 0 0 {name=l69 lab=VSSA}
C {lab_pin.sym} 640 550 0 0 {name=l70 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 720 520 0 0 {name=CD20 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 720 490 0 0 {name=l71 lab=VSSA}
C {lab_pin.sym} 720 550 0 0 {name=l72 lab=VSSA}
T {wire loads} 1100 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=CWTP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l73 lab=TOPP}
C {lab_pin.sym} 1100 30 0 0 {name=l74 lab=VSSA}
T {top plate routing} 1140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CWTN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l75 lab=TOPN}
C {lab_pin.sym} 1200 30 0 0 {name=l76 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1100 160 0 0 {name=CWBP1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1100 130 0 0 {name=l77 lab=BP1}
C {lab_pin.sym} 1100 190 0 0 {name=l78 lab=VSSA}
T {bottom plate routing} 1140 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 160 0 0 {name=CWBP2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 130 0 0 {name=l79 lab=BP2}
C {lab_pin.sym} 1200 190 0 0 {name=l80 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1300 160 0 0 {name=CWBP3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1300 130 0 0 {name=l81 lab=BP3}
C {lab_pin.sym} 1300 190 0 0 {name=l82 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1400 160 0 0 {name=CWBP4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 130 0 0 {name=l83 lab=BP4}
C {lab_pin.sym} 1400 190 0 0 {name=l84 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1500 160 0 0 {name=CWBPF model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 130 0 0 {name=l85 lab=BPF}
C {lab_pin.sym} 1500 190 0 0 {name=l86 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1100 280 0 0 {name=CWBN1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1100 250 0 0 {name=l87 lab=BN1}
C {lab_pin.sym} 1100 310 0 0 {name=l88 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1200 280 0 0 {name=CWBN2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 250 0 0 {name=l89 lab=BN2}
C {lab_pin.sym} 1200 310 0 0 {name=l90 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1300 280 0 0 {name=CWBN3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1300 250 0 0 {name=l91 lab=BN3}
C {lab_pin.sym} 1300 310 0 0 {name=l92 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1400 280 0 0 {name=CWBN4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 250 0 0 {name=l93 lab=BN4}
C {lab_pin.sym} 1400 310 0 0 {name=l94 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1500 280 0 0 {name=CWBNF model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 250 0 0 {name=l95 lab=BNF}
C {lab_pin.sym} 1500 310 0 0 {name=l96 lab=VSSA}
