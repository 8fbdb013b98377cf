v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcmi_gen.sch    clocked replica reset level for the top plates} -400 -600 0 0 0.4 0.4 {}
C {opin.sym} -400 -500 0 0 {name=p1 lab=VCMI}
C {ipin.sym} -400 -470 0 0 {name=p2 lab=P1}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=P2}
C {iopin.sym} -400 -410 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -400 -380 0 0 {name=p5 lab=VSSA}
T {run decode} 0 -430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=idle}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=P1}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -300 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -330 0 1 {name=l5 lab=idle}
C {lab_pin.sym} 130 -300 0 0 {name=l6 lab=P2}
C {lab_pin.sym} 170 -270 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 170 -300 0 1 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l9 lab=stack}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=P1}
C {lab_pin.sym} 320 -330 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 320 -300 0 1 {name=l12 lab=VDDA}
T {NOR, low while either phase is high} 340 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -300 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -270 0 1 {name=l13 lab=idle}
C {lab_pin.sym} 430 -300 0 0 {name=l14 lab=P2}
C {lab_pin.sym} 470 -330 0 1 {name=l15 lab=stack}
C {lab_pin.sym} 470 -300 0 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l17 lab=run}
C {lab_pin.sym} 580 -300 0 0 {name=l18 lab=idle}
C {lab_pin.sym} 620 -330 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 620 -300 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -300 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -330 0 1 {name=l21 lab=run}
C {lab_pin.sym} 730 -300 0 0 {name=l22 lab=idle}
C {lab_pin.sym} 770 -270 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 770 -300 0 1 {name=l24 lab=VSSA}
T {replica reference} 0 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MU l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l25 lab=ref}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=idle}
C {lab_pin.sym} 20 -30 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l28 lab=VDDA}
T {10 uA, rises with VDDA} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 0 0 0 {name=RS w=0.5e-6 l=124e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -30 0 0 {name=l29 lab=ref}
C {lab_pin.sym} 150 30 0 0 {name=l30 lab=diode}
T {60 kohm lifts the replica to 0.72 V} 190 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MR l=1.7u w=2.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l31 lab=diode}
C {lab_pin.sym} 280 0 0 0 {name=l32 lab=diode}
C {lab_pin.sym} 320 30 0 1 {name=l33 lab=VSSA}
C {lab_pin.sym} 320 0 0 1 {name=l34 lab=VSSA}
T {amplifier input device} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=MD l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 30 0 1 {name=l35 lab=shift}
C {lab_pin.sym} 430 0 0 0 {name=l36 lab=shift}
C {lab_pin.sym} 470 -30 0 1 {name=l37 lab=ref}
C {lab_pin.sym} 470 0 0 1 {name=l38 lab=ref}
T {level shift, 3 uA, matches M1} 490 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RB w=0.5e-6 l=127e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l39 lab=shift}
C {lab_pin.sym} 600 30 0 0 {name=l40 lab=VSSA}
T {66 kohm} 640 -50 0 0 0.2 0.2 {}
T {flipped follower} 0 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l41 lab=fold}
C {lab_pin.sym} -20 300 0 0 {name=l42 lab=shift}
C {lab_pin.sym} 20 270 0 1 {name=l43 lab=VCMI}
C {lab_pin.sym} 20 300 0 1 {name=l44 lab=VCMI}
T {4x MD at 4x the current} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 300 0 0 {name=M2 l=0.4u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 330 0 1 {name=l45 lab=VCMI}
C {lab_pin.sym} 130 300 0 0 {name=l46 lab=fold}
C {lab_pin.sym} 170 270 0 1 {name=l47 lab=enable}
C {lab_pin.sym} 170 300 0 1 {name=l48 lab=VDDA}
T {0.6 V drop keeps M1 saturated at ff_hot} 190 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=RX w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 0 {name=l49 lab=fold}
C {lab_pin.sym} 300 330 0 0 {name=l50 lab=sink}
T {42 kohm, 12 uA fold current} 340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 300 0 0 {name=MS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 270 0 1 {name=l51 lab=sink}
C {lab_pin.sym} 430 300 0 0 {name=l52 lab=run}
C {lab_pin.sym} 470 330 0 1 {name=l53 lab=VSSA}
C {lab_pin.sym} 470 300 0 1 {name=l54 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MX l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l55 lab=enable}
C {lab_pin.sym} 580 300 0 0 {name=l56 lab=idle}
C {lab_pin.sym} 620 270 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 620 300 0 1 {name=l58 lab=VDDA}
T {cuts M2 off when stopped} 640 250 0 0 0.2 0.2 {}
T {M1 sinks at most the fold current; a top-plate excess above it raises VCMI} 0 400 0 0 0.2 0.2 {}
T {until RX takes it, so the fold current is set above the usual sinking load.} 0 420 0 0 0.2 0.2 {}
T {hold capacitor and wire loads} 0 500 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CH model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l59 lab=VCMI}
C {lab_pin.sym} 0 630 0 0 {name=l60 lab=VSSA}
T {2.4 pF, settles in 4 cycles} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 600 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 150 570 0 0 {name=l61 lab=VCMI}
C {lab_pin.sym} 150 630 0 0 {name=l62 lab=VSSA}
T {routing to ten top plates} 190 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l63 lab=fold}
C {lab_pin.sym} 300 630 0 0 {name=l64 lab=VSSA}
