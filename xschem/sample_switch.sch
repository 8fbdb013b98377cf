v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sample_switch.sch    bootstrapped bottom-plate transmission gates, top-plate gate} -600 -400 0 0 0.5 0.5 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=VIN}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=TOP}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=VCMI}
C {iopin.sym} -600 -180 0 0 {name=p4 lab=B1}
C {iopin.sym} -600 -140 0 0 {name=p5 lab=B2}
C {iopin.sym} -600 -100 0 0 {name=p6 lab=B3}
C {iopin.sym} -600 -60 0 0 {name=p7 lab=B4}
C {iopin.sym} -600 -20 0 0 {name=p8 lab=BF}
C {iopin.sym} -600 20 0 0 {name=p9 lab=BK}
C {ipin.sym} -600 60 0 0 {name=p10 lab=TRK}
C {ipin.sym} -600 100 0 0 {name=p11 lab=SMP}
C {iopin.sym} -600 140 0 0 {name=p12 lab=VDDA}
C {iopin.sym} -600 180 0 0 {name=p13 lab=VSSA}
T {local complements} 0 420 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MP1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 2 0 {name=l1 lab=TRKB}
C {lab_pin.sym} -20 520 0 0 {name=l2 lab=TRK}
C {lab_pin.sym} 20 490 2 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 520 2 0 {name=l4 lab=VDDA}
T {8 um of PMOS gate} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 490 2 0 {name=l5 lab=TRKB}
C {lab_pin.sym} 280 520 0 0 {name=l6 lab=TRK}
C {lab_pin.sym} 320 550 2 0 {name=l7 lab=VSSA}
C {lab_pin.sym} 320 520 2 0 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 550 2 0 {name=l9 lab=SMPB}
C {lab_pin.sym} 580 520 0 0 {name=l10 lab=SMP}
C {lab_pin.sym} 620 490 2 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 620 520 2 0 {name=l12 lab=VDDA}
T {two gates, 2 um in all} 540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 2 0 {name=l13 lab=SMPB}
C {lab_pin.sym} 880 520 0 0 {name=l14 lab=SMP}
C {lab_pin.sym} 920 550 2 0 {name=l15 lab=VSSA}
C {lab_pin.sym} 920 520 2 0 {name=l16 lab=VSSA}
T {track bootstrap} 0 620 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 720 0 0 {name=CB1 model=cap_cmim w=9.5u l=9.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 690 2 0 {name=l17 lab=BOOT}
C {lab_pin.sym} 0 750 2 0 {name=l18 lab=BASE}
T {138 fF against about 24 fF of gate load, GATE at 1.88 V at ff_hot} -60 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 720 0 0 {name=MB1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 690 2 0 {name=l19 lab=BASE}
C {lab_pin.sym} 280 720 0 0 {name=l20 lab=PARK}
C {lab_pin.sym} 320 750 2 0 {name=l21 lab=VSSA}
C {lab_pin.sym} 320 720 2 0 {name=l22 lab=VSSA}
T {recharges CB1, holds BASE against the GATE charge} 240 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 720 0 0 {name=MB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 690 2 0 {name=l23 lab=BASE}
C {lab_pin.sym} 580 720 0 0 {name=l24 lab=GATE}
C {lab_pin.sym} 620 750 2 0 {name=l25 lab=VIN}
C {lab_pin.sym} 620 720 2 0 {name=l26 lab=BASE}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 720 0 0 {name=MB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 750 2 0 {name=l27 lab=BOOT}
C {lab_pin.sym} 880 720 0 0 {name=l28 lab=GATE}
C {lab_pin.sym} 920 690 2 0 {name=l29 lab=VDDA}
C {lab_pin.sym} 920 720 2 0 {name=l30 lab=BOOT}
T {well on BOOT} 840 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 720 0 0 {name=MB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 750 2 0 {name=l31 lab=GATE}
C {lab_pin.sym} 1180 720 0 0 {name=l32 lab=HOLD}
C {lab_pin.sym} 1220 690 2 0 {name=l33 lab=BOOT}
C {lab_pin.sym} 1220 720 2 0 {name=l34 lab=BOOT}
T {well on BOOT, narrow so that MB1 holds BASE} 1140 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 720 0 0 {name=MB5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 690 2 0 {name=l35 lab=HOLD}
C {lab_pin.sym} 1480 720 0 0 {name=l36 lab=TRK}
C {lab_pin.sym} 1520 750 2 0 {name=l37 lab=BASE}
C {lab_pin.sym} 1520 720 2 0 {name=l38 lab=VSSA}
T {starts the boost, then holds VIN} 1440 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 720 0 0 {name=MB6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 750 2 0 {name=l39 lab=HOLD}
C {lab_pin.sym} 1780 720 0 0 {name=l40 lab=TRK}
C {lab_pin.sym} 1820 690 2 0 {name=l41 lab=VDDA}
C {lab_pin.sym} 1820 720 2 0 {name=l42 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 720 0 0 {name=MB7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 690 2 0 {name=l43 lab=GATE}
C {lab_pin.sym} 2080 720 0 0 {name=l44 lab=VDDA}
C {lab_pin.sym} 2120 750 2 0 {name=l45 lab=CLAMP}
C {lab_pin.sym} 2120 720 2 0 {name=l46 lab=VSSA}
T {cascode keeps VDS under VDDA} 2040 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=MB8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 950 2 0 {name=l47 lab=CLAMP}
C {lab_pin.sym} -20 980 0 0 {name=l48 lab=TRKB}
C {lab_pin.sym} 20 1010 2 0 {name=l49 lab=VSSA}
C {lab_pin.sym} 20 980 2 0 {name=l50 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 300 980 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 950 2 0 {name=l51 lab=GATE}
C {lab_pin.sym} 300 1010 2 0 {name=l52 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 980 0 0 {name=MB9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1010 2 0 {name=l121 lab=PARK}
C {lab_pin.sym} 580 980 0 0 {name=l122 lab=TRK}
C {lab_pin.sym} 620 950 2 0 {name=l123 lab=VDDA}
C {lab_pin.sym} 620 980 2 0 {name=l124 lab=VDDA}
T {one 4 um gate to charge in the hold} 540 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 980 0 0 {name=MB10 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 950 2 0 {name=l125 lab=PARK}
C {lab_pin.sym} 880 980 0 0 {name=l126 lab=TRK}
C {lab_pin.sym} 920 1010 2 0 {name=l127 lab=TRKB}
C {lab_pin.sym} 920 980 2 0 {name=l128 lab=VSSA}
T {long, so that PARK falls only after GATE has risen} 840 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 980 0 0 {name=MB11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 950 2 0 {name=l320 lab=BASE}
C {lab_pin.sym} 1180 980 0 0 {name=l321 lab=TRK}
C {lab_pin.sym} 1220 1010 2 0 {name=l322 lab=VIN}
C {lab_pin.sym} 1220 980 2 0 {name=l323 lab=VSSA}
T {BASE to VIN in the track before GATE is up, so that the well is never left floating} 1140 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 980 0 0 {name=MB12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 2 0 {name=l324 lab=BASE}
C {lab_pin.sym} 1480 980 0 0 {name=l325 lab=TRKB}
C {lab_pin.sym} 1520 950 2 0 {name=l326 lab=VIN}
C {lab_pin.sym} 1520 980 2 0 {name=l327 lab=VDDA}
T {bottom-plate transmission gates} 0 1080 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1180 0 0 {name=MS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1150 2 0 {name=l53 lab=B1}
C {lab_pin.sym} -20 1180 0 0 {name=l54 lab=GATE}
C {lab_pin.sym} 20 1210 2 0 {name=l55 lab=VIN}
C {lab_pin.sym} 20 1180 2 0 {name=l56 lab=BASE}
T {well under 0.2 ns with 25 fF at ss_cold} -60 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1180 0 0 {name=MS2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1150 2 0 {name=l57 lab=B2}
C {lab_pin.sym} 280 1180 0 0 {name=l58 lab=GATE}
C {lab_pin.sym} 320 1210 2 0 {name=l59 lab=VIN}
C {lab_pin.sym} 320 1180 2 0 {name=l60 lab=BASE}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1180 0 0 {name=MS3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1150 2 0 {name=l61 lab=B3}
C {lab_pin.sym} 580 1180 0 0 {name=l62 lab=GATE}
C {lab_pin.sym} 620 1210 2 0 {name=l63 lab=VIN}
C {lab_pin.sym} 620 1180 2 0 {name=l64 lab=BASE}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1180 0 0 {name=MS4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1150 2 0 {name=l65 lab=B4}
C {lab_pin.sym} 880 1180 0 0 {name=l66 lab=GATE}
C {lab_pin.sym} 920 1210 2 0 {name=l67 lab=VIN}
C {lab_pin.sym} 920 1180 2 0 {name=l68 lab=BASE}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1180 0 0 {name=MS5 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1150 2 0 {name=l69 lab=BF}
C {lab_pin.sym} 1180 1180 0 0 {name=l70 lab=GATE}
C {lab_pin.sym} 1220 1210 2 0 {name=l71 lab=VIN}
C {lab_pin.sym} 1220 1180 2 0 {name=l72 lab=BASE}
T {4x the unit for 100 fF} 1140 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1180 0 0 {name=MS6 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1150 2 0 {name=l73 lab=BK}
C {lab_pin.sym} 1480 1180 0 0 {name=l74 lab=GATE}
C {lab_pin.sym} 1520 1210 2 0 {name=l75 lab=VIN}
C {lab_pin.sym} 1520 1180 2 0 {name=l76 lab=BASE}
T {120 fF of flash inputs, 75 ps at ss_cold} 1440 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1180 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 1150 2 0 {name=l310 lab=BASE}
C {lab_pin.sym} 2100 1210 2 0 {name=l311 lab=VDDA}
T {The switches and MB2 sit in an isolated p-well on BASE, so that their gates stay within VDDA of the bulk. CW5 estimates the well junction to its isolation at VDDA (16 um2), because the kit isolbox model stops the operating point of the whole ADC at ss_cold.} 2040 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1460 0 0 {name=MSP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 2 0 {name=l200 lab=B1}
C {lab_pin.sym} -20 1460 0 0 {name=l201 lab=TRKB}
C {lab_pin.sym} 20 1490 2 0 {name=l202 lab=VIN}
C {lab_pin.sym} 20 1460 2 0 {name=l203 lab=VDDA}
T {W of MS1, BK time constant within 9 % over 0.4 to 0.8 V at ss_cold} -60 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1460 0 0 {name=MSP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1430 2 0 {name=l204 lab=B2}
C {lab_pin.sym} 280 1460 0 0 {name=l205 lab=TRKB}
C {lab_pin.sym} 320 1490 2 0 {name=l206 lab=VIN}
C {lab_pin.sym} 320 1460 2 0 {name=l207 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1460 0 0 {name=MSP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1430 2 0 {name=l208 lab=B3}
C {lab_pin.sym} 580 1460 0 0 {name=l209 lab=TRKB}
C {lab_pin.sym} 620 1490 2 0 {name=l210 lab=VIN}
C {lab_pin.sym} 620 1460 2 0 {name=l211 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1460 0 0 {name=MSP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1430 2 0 {name=l212 lab=B4}
C {lab_pin.sym} 880 1460 0 0 {name=l213 lab=TRKB}
C {lab_pin.sym} 920 1490 2 0 {name=l214 lab=VIN}
C {lab_pin.sym} 920 1460 2 0 {name=l215 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1460 0 0 {name=MSP5 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1430 2 0 {name=l216 lab=BF}
C {lab_pin.sym} 1180 1460 0 0 {name=l217 lab=TRKB}
C {lab_pin.sym} 1220 1490 2 0 {name=l218 lab=VIN}
C {lab_pin.sym} 1220 1460 2 0 {name=l219 lab=VDDA}
T {W of MS5, 100 fF} 1140 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1460 0 0 {name=MSP6 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1430 2 0 {name=l220 lab=BK}
C {lab_pin.sym} 1480 1460 0 0 {name=l221 lab=TRKB}
C {lab_pin.sym} 1520 1490 2 0 {name=l222 lab=VIN}
C {lab_pin.sym} 1520 1460 2 0 {name=l223 lab=VDDA}
T {W of MS6, 120 fF} 1440 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1180 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 1150 2 0 {name=l77 lab=VIN}
C {lab_pin.sym} 1800 1210 2 0 {name=l78 lab=VSSA}
T {top-plate switch} 0 1740 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1840 0 0 {name=MT9 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1810 2 0 {name=l115 lab=TOP}
C {lab_pin.sym} -20 1840 0 0 {name=l116 lab=SMP}
C {lab_pin.sym} 20 1870 2 0 {name=l117 lab=VCMI}
C {lab_pin.sym} 20 1840 2 0 {name=l118 lab=VSSA}
T {VCMI sits at 0.45 to 0.69 V, so the NMOS carries the gate} -60 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1840 0 0 {name=MT12 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1810 2 0 {name=l140 lab=TOP}
C {lab_pin.sym} 580 1840 0 0 {name=l141 lab=SMPB}
C {lab_pin.sym} 620 1870 2 0 {name=l142 lab=VCMI}
C {lab_pin.sym} 620 1840 2 0 {name=l143 lab=VDDA}
T {1.6 kohm with MT9 at 0.45 V, ss_cold} 540 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1840 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 1810 2 0 {name=l119 lab=TOP}
C {lab_pin.sym} 300 1870 2 0 {name=l120 lab=VSSA}
