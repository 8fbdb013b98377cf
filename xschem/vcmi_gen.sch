v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcmi_gen.sch    top-plate reset level from a clocked diode replica} -400 -500 0 0 0.4 0.4 {}
C {opin.sym} -400 -400 0 0 {name=p1 lab=VCMI}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=P1}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=P2}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=VSSA}
T {input pair replica, on in either phase} 0 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MR l=1.7u w=2.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VCMI}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=VCMI}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=source}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSSA}
T {same W and L as the csamp pair} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l5 lab=source}
C {lab_pin.sym} -20 -50 0 0 {name=l6 lab=P1}
C {lab_pin.sym} 20 -20 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 20 -50 0 1 {name=l8 lab=VSSA}
T {short against the replica} 40 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -50 0 0 {name=MS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -80 0 1 {name=l9 lab=source}
C {lab_pin.sym} 130 -50 0 0 {name=l10 lab=P2}
C {lab_pin.sym} 170 -20 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 170 -50 0 1 {name=l12 lab=VSSA}
T {charge packet, refilled between phases} 400 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPU1 l=0.13u w=30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l13 lab=pullup}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=P1}
C {lab_pin.sym} 420 -230 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 420 -200 0 1 {name=l16 lab=VDDA}
T {refills the packet in a 0.15 ns gap} 440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -50 0 0 {name=MPU2 l=0.13u w=30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -20 0 1 {name=l17 lab=VCMI}
C {lab_pin.sym} 380 -50 0 0 {name=l18 lab=P2}
C {lab_pin.sym} 420 -80 0 1 {name=l19 lab=pullup}
C {lab_pin.sym} 420 -50 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=CPRE model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l21 lab=VCMI}
C {lab_pin.sym} 600 -70 0 0 {name=l22 lab=VSSA}
T {1.4 pF, about one phase of top plates} 640 -150 0 0 0.2 0.2 {}
T {The packet is filled to VDDA between phases and shared with the top plates as} 400 60 0 0 0.2 0.2 {}
T {their reset starts; the replica then drains the excess.} 400 80 0 0 0.2 0.2 {}
T {wire loads} 1000 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -200 0 0 {name=CWV model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 0 {name=l23 lab=VCMI}
C {lab_pin.sym} 1000 -170 0 0 {name=l24 lab=VSSA}
T {routing to ten top-plate switches} 1040 -250 0 0 0.2 0.2 {}
