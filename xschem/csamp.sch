v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {csamp.sch    two-stage charge-steering residue amplifier} -400 -500 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -340 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -310 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=AMP}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=T0}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=T1}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=T2}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=T3}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=VDDA}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=VSSA}
T {AMP buffer} -400 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 300 0 0 {name=MB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 330 0 1 {name=l1 lab=ampb}
C {lab_pin.sym} -420 300 0 0 {name=l2 lab=AMP}
C {lab_pin.sym} -380 270 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} -380 300 0 1 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 400 0 0 {name=MB1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 370 0 1 {name=l5 lab=ampb}
C {lab_pin.sym} -420 400 0 0 {name=l6 lab=AMP}
C {lab_pin.sym} -380 430 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} -380 400 0 1 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 300 0 0 {name=MB2P l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 330 0 1 {name=l9 lab=ampd}
C {lab_pin.sym} -270 300 0 0 {name=l10 lab=ampb}
C {lab_pin.sym} -230 270 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} -230 300 0 1 {name=l12 lab=VDDA}
T {drives tails and precharge} -210 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 400 0 0 {name=MB2N l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 370 0 1 {name=l13 lab=ampd}
C {lab_pin.sym} -270 400 0 0 {name=l14 lab=ampb}
C {lab_pin.sym} -230 430 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} -230 400 0 1 {name=l16 lab=VSSA}
T {first stage} 0 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPX l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l17 lab=X}
C {lab_pin.sym} -20 -200 0 0 {name=l18 lab=ampd}
C {lab_pin.sym} 20 -230 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 20 -200 0 1 {name=l20 lab=VDDA}
T {precharge X, 4 ns available} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -200 0 0 {name=MPY l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -170 0 1 {name=l21 lab=Y}
C {lab_pin.sym} 130 -200 0 0 {name=l22 lab=ampd}
C {lab_pin.sym} 170 -230 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 170 -200 0 1 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=M1 l=0.34u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l25 lab=X}
C {lab_pin.sym} -20 -50 0 0 {name=l26 lab=INP}
C {lab_pin.sym} 20 -20 0 1 {name=l27 lab=tail1}
C {lab_pin.sym} 20 -50 0 1 {name=l28 lab=VSSA}
T {4.8 um2 for offset, wide for gm/Id near weak inversion; L 0.34 um keeps VGS low enough that the tail still conducts at -40 C} 40 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -50 0 0 {name=M2 l=0.34u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -80 0 1 {name=l29 lab=Y}
C {lab_pin.sym} 130 -50 0 0 {name=l30 lab=INN}
C {lab_pin.sym} 170 -20 0 1 {name=l31 lab=tail1}
C {lab_pin.sym} 170 -50 0 1 {name=l32 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MPT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l33 lab=tail1}
C {lab_pin.sym} 280 -200 0 0 {name=l34 lab=ampd}
C {lab_pin.sym} 320 -230 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 320 -200 0 1 {name=l36 lab=VDDA}
T {precharge tail} 340 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 20 0 1 {name=l37 lab=tail1r}
C {lab_pin.sym} 280 50 0 0 {name=l38 lab=ampd}
C {lab_pin.sym} 320 80 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 320 50 0 1 {name=l40 lab=VSSA}
T {tail switch, small beside R1} 340 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -80 0 0 {name=R1 w=0.5u l=6.5u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -110 0 0 {name=l200 lab=tail1}
C {lab_pin.sym} 300 -50 0 0 {name=l201 lab=tail1r}
T {3.5 kohm sets the pair's charge against its overdrive} 340 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RXY w=0.5u l=58.8u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l202 lab=X}
C {lab_pin.sym} 1300 30 0 0 {name=l203 lab=Y}
T {30 kohm damps the loop and sets stage-1 gain; too slow to damp the 0.5 ns ring at ff, 1.32 V, -40 C} 1140 60 0 0 0.2 0.2 {}
T {second stage} 600 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPP l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l41 lab=OUTP}
C {lab_pin.sym} 580 -200 0 0 {name=l42 lab=ampd}
C {lab_pin.sym} 620 -230 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 620 -200 0 1 {name=l44 lab=VDDA}
T {restores Cf flip dip in 1 ns} 640 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -200 0 0 {name=MPQ l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -170 0 1 {name=l45 lab=OUTN}
C {lab_pin.sym} 730 -200 0 0 {name=l46 lab=ampd}
C {lab_pin.sym} 770 -230 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 770 -200 0 1 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -50 0 0 {name=M3 l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -80 0 1 {name=l49 lab=OUTN}
C {lab_pin.sym} 580 -50 0 0 {name=l50 lab=X}
C {lab_pin.sym} 620 -20 0 1 {name=l51 lab=tail2}
C {lab_pin.sym} 620 -50 0 1 {name=l52 lab=VSSA}
T {slews 280 fF per side in 1 ns} 640 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -50 0 0 {name=M4 l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -80 0 1 {name=l53 lab=OUTP}
C {lab_pin.sym} 730 -50 0 0 {name=l54 lab=Y}
C {lab_pin.sym} 770 -20 0 1 {name=l55 lab=tail2}
C {lab_pin.sym} 770 -50 0 1 {name=l56 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MPT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -170 0 1 {name=l57 lab=tail2}
C {lab_pin.sym} 880 -200 0 0 {name=l58 lab=ampd}
C {lab_pin.sym} 920 -230 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 920 -200 0 1 {name=l60 lab=VDDA}
T {precharge tail} 940 -250 0 0 0.2 0.2 {}
T {tail trim, parallel binary legs} 600 130 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 600 250 0 0 {name=RB w=2u l=2u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 220 0 0 {name=l61 lab=tail2}
C {lab_pin.sym} 600 280 0 0 {name=l62 lab=trim}
T {base leg 295 ohm} 640 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 250 0 0 {name=RT0 w=0.5u l=2u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 220 0 0 {name=l63 lab=tail2}
C {lab_pin.sym} 750 280 0 0 {name=l64 lab=leg0}
T {unit leg 1.17 kohm} 790 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 730 380 0 0 {name=MT0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 750 350 0 1 {name=l65 lab=leg0}
C {lab_pin.sym} 710 380 0 0 {name=l66 lab=T0}
C {lab_pin.sym} 750 410 0 1 {name=l67 lab=trim}
C {lab_pin.sym} 750 380 0 1 {name=l68 lab=VSSA}
C {sg13g2_pr/rppd.sym} 900 250 0 0 {name=RT1 w=1u l=2u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 220 0 0 {name=l69 lab=tail2}
C {lab_pin.sym} 900 280 0 0 {name=l70 lab=leg1}
T {unit x2} 940 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 380 0 0 {name=MT1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 350 0 1 {name=l71 lab=leg1}
C {lab_pin.sym} 860 380 0 0 {name=l72 lab=T1}
C {lab_pin.sym} 900 410 0 1 {name=l73 lab=trim}
C {lab_pin.sym} 900 380 0 1 {name=l74 lab=VSSA}
C {sg13g2_pr/rppd.sym} 1050 250 0 0 {name=RT2 w=2u l=2u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 220 0 0 {name=l75 lab=tail2}
C {lab_pin.sym} 1050 280 0 0 {name=l76 lab=leg2}
T {unit x4} 1090 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1030 380 0 0 {name=MT2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1050 350 0 1 {name=l77 lab=leg2}
C {lab_pin.sym} 1010 380 0 0 {name=l78 lab=T2}
C {lab_pin.sym} 1050 410 0 1 {name=l79 lab=trim}
C {lab_pin.sym} 1050 380 0 1 {name=l80 lab=VSSA}
C {sg13g2_pr/rppd.sym} 1200 250 0 0 {name=RT3 w=4u l=2u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 220 0 0 {name=l81 lab=tail2}
C {lab_pin.sym} 1200 280 0 0 {name=l82 lab=leg3}
T {unit x8} 1240 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 380 0 0 {name=MT3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 350 0 1 {name=l83 lab=leg3}
C {lab_pin.sym} 1160 380 0 0 {name=l84 lab=T3}
C {lab_pin.sym} 1200 410 0 1 {name=l85 lab=trim}
C {lab_pin.sym} 1200 380 0 1 {name=l86 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l87 lab=trim}
C {lab_pin.sym} 580 500 0 0 {name=l88 lab=ampd}
C {lab_pin.sym} 620 530 0 1 {name=l89 lab=tailcap}
C {lab_pin.sym} 620 500 0 1 {name=l90 lab=VSSA}
T {tail switch} 640 450 0 0 0.2 0.2 {}
T {wire loads} 1400 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1400 -200 0 0 {name=CWX model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 -230 0 0 {name=l91 lab=X}
C {lab_pin.sym} 1400 -170 0 0 {name=l92 lab=VSSA}
T {routing} 1440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 -200 0 0 {name=CWY model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 0 {name=l93 lab=Y}
C {lab_pin.sym} 1500 -170 0 0 {name=l94 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1600 -200 0 0 {name=CWOUTP model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 0 {name=l95 lab=OUTP}
C {lab_pin.sym} 1600 -170 0 0 {name=l96 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1700 -200 0 0 {name=CWOUTN model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1700 -230 0 0 {name=l97 lab=OUTN}
C {lab_pin.sym} 1700 -170 0 0 {name=l98 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CX model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l99 lab=X}
C {lab_pin.sym} 1400 30 0 0 {name=l100 lab=VSSA}
T {19 fF, sets when X and Y freeze the second pair} 1440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1550 0 0 0 {name=CY model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1550 -30 0 0 {name=l101 lab=Y}
C {lab_pin.sym} 1550 30 0 0 {name=l102 lab=VSSA}
T {tail charge limit} 800 450 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 550 0 0 {name=CT model=cap_cmim w=90u l=90u m=1 spiceprefix=X}
C {lab_pin.sym} 800 520 0 0 {name=l103 lab=tailcap}
C {lab_pin.sym} 800 580 0 0 {name=l104 lab=VSSA}
T {12.4 pF floor, rises about 50 mV, lifts the tail at ff_hot} 840 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 550 0 0 {name=MR l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 520 0 1 {name=l105 lab=tailcap}
C {lab_pin.sym} 980 550 0 0 {name=l106 lab=ampb}
C {lab_pin.sym} 1020 580 0 1 {name=l107 lab=VSSA}
C {lab_pin.sym} 1020 550 0 1 {name=l108 lab=VSSA}
T {empties CT in precharge} 1040 500 0 0 0.2 0.2 {}
