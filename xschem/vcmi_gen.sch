v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcmi_gen.sch    clocked threshold replica for the top-plate reset level} -400 -500 0 0 0.4 0.4 {}
C {opin.sym} -400 -400 0 0 {name=p1 lab=VCMI}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=P1}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=P2}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=VSSA}
T {phase buffers} -400 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 100 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 130 0 1 {name=l1 lab=p1b}
C {lab_pin.sym} -420 100 0 0 {name=l2 lab=P1}
C {lab_pin.sym} -380 70 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} -380 100 0 1 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 1 {name=l5 lab=p1b}
C {lab_pin.sym} -420 200 0 0 {name=l6 lab=P1}
C {lab_pin.sym} -380 230 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} -380 200 0 1 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 100 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 130 0 1 {name=l9 lab=p2b}
C {lab_pin.sym} -270 100 0 0 {name=l10 lab=P2}
C {lab_pin.sym} -230 70 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} -230 100 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 200 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 170 0 1 {name=l13 lab=p2b}
C {lab_pin.sym} -270 200 0 0 {name=l14 lab=P2}
C {lab_pin.sym} -230 230 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} -230 200 0 1 {name=l16 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 100 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 130 0 1 {name=l17 lab=p2d}
C {lab_pin.sym} -120 100 0 0 {name=l18 lab=p2b}
C {lab_pin.sym} -80 70 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} -80 100 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 200 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 170 0 1 {name=l21 lab=p2d}
C {lab_pin.sym} -120 200 0 0 {name=l22 lab=p2b}
C {lab_pin.sym} -80 230 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} -80 200 0 1 {name=l24 lab=VSSA}
T {charge packet, filled on P2, dumped on P1} 100 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MFILL l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -170 0 1 {name=l25 lab=pump}
C {lab_pin.sym} 80 -200 0 0 {name=l26 lab=p2b}
C {lab_pin.sym} 120 -230 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 120 -200 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -200 0 0 {name=MDUMP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -170 0 1 {name=l29 lab=VCMI}
C {lab_pin.sym} 230 -200 0 0 {name=l30 lab=p1b}
C {lab_pin.sym} 270 -230 0 1 {name=l31 lab=pump}
C {lab_pin.sym} 270 -200 0 1 {name=l32 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 100 -50 0 0 {name=CPUMP model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -80 0 0 {name=l33 lab=pump}
C {lab_pin.sym} 100 -20 0 0 {name=l34 lab=VSSA}
T {500 fF packet sets the replica current} 140 -100 0 0 0.2 0.2 {}
T {input pair replica, diode on P2} 500 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=MR1 l=1.7u w=2.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l35 lab=VCMI}
C {lab_pin.sym} 480 -200 0 0 {name=l36 lab=VCMI}
C {lab_pin.sym} 520 -170 0 1 {name=l37 lab=rsrc}
C {lab_pin.sym} 520 -200 0 1 {name=l38 lab=VSSA}
T {same W/L as csamp M1} 540 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -50 0 0 {name=MEN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -80 0 1 {name=l39 lab=rsrc}
C {lab_pin.sym} 480 -50 0 0 {name=l40 lab=p2d}
C {lab_pin.sym} 520 -20 0 1 {name=l41 lab=VSSA}
C {lab_pin.sym} 520 -50 0 1 {name=l42 lab=VSSA}
T {replica tail switch} 540 -100 0 0 0.2 0.2 {}
T {hold} 500 50 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 500 150 0 0 {name=CHOLD model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 500 120 0 0 {name=l43 lab=VCMI}
C {lab_pin.sym} 500 180 0 0 {name=l44 lab=VSSA}
T {1.35 pF against top-plate kicks} 540 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 650 150 0 0 {name=CWV model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 650 120 0 0 {name=l45 lab=VCMI}
C {lab_pin.sym} 650 180 0 0 {name=l46 lab=VSSA}
T {routing to ten top-plate switches} 690 100 0 0 0.2 0.2 {}
