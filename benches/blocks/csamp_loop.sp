csamp closed-loop stage
* ==============================================================================
* csamp_loop.sp    flip-around MDAC stage around csamp
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/netlist/csamp.spice
.include $ROOT/build/netlist/mdac_caps.spice
.param vdd=1.2
.param code=6 vcmi=0.75
.option method=gear reltol=1e-4

* supplies and references
vsup vsup 0 {vdd}
rsup vsup vsup_l 1
lsup vsup_l VDDA 1n
vss VSSA 0 0
vrefp refp_src 0 1.0
rrefp refp_src VREFP 50
vrefn refn_src 0 0.2
rrefn refn_src VREFN 50
cdecp VREFP 0 20p
cdecn VREFN 0 20p

* trim code
vt0 T0 0 {vdd*(code - 2*floor(code/2))}
vt1 T1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 T2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 T3 0 {vdd*floor(code/8)}

* phases, edges start at the listed times
vp1   P1   0 pulse(0 {vdd} 0.3n 0.1n 0.1n 4.7n 10n)
vp1b  P1B  0 pulse({vdd} 0 0.3n 0.1n 0.1n 4.7n 10n)
vp1e  P1E  0 pulse(0 {vdd} 0.3n 0.1n 0.1n 4.6n 10n)
vp1eb P1EB 0 pulse({vdd} 0 0.3n 0.1n 0.1n 4.6n 10n)
vp2   P2   0 pulse(0 {vdd} 5.3n 0.1n 0.1n 4.7n 10n)
vp2b  P2B  0 pulse({vdd} 0 5.3n 0.1n 0.1n 4.7n 10n)
vp2e  P2E  0 pulse(0 {vdd} 5.3n 0.1n 0.1n 4.6n 10n)
vp2eb P2EB 0 pulse({vdd} 0 5.3n 0.1n 0.1n 4.6n 10n)
vdl   DLN  0 pulse(0 {vdd} 5.85n 0.1n 0.1n 4.15n 10n)
vdlb  DLP  0 pulse({vdd} 0 5.85n 0.1n 0.1n 4.15n 10n)
vamp  AMP  0 pulse(0 {vdd} 6.35n 0.1n 0.1n 3.65n 10n)

* top-plate reset level
* Held stiff: the eight next-stage loads below kick this one net together,
* four times what the real VCMI net sees in one phase.
vcmi vcmi_src 0 {vcmi}
rvcmi vcmi_src VCMI 50
cvcmi VCMI 0 20p

* transmission gate
.subckt tgate a b on off VDDA VSSA wn=2u
xn a on b VSSA sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
xp a off b VDDA sg13_lv_pmos w={2*wn} l=0.13u ng=1 m=1
.ends

* stage with plain switches, unit gates per decision brought out
.subckt loop_stage VINP VINN OUTP OUTN VCMI VREFP VREFN TRK TRKB SMP SMPB FLIP FLIPB DLN DLP AMP
+ T0 T1 T2 T3 VDDA VSSA u1pp u1pn u1np u1nn u2pp u2pn u2np u2nn
xtp1 VINP BP1 TRK TRKB VDDA VSSA tgate
xtp2 VINP BP2 TRK TRKB VDDA VSSA tgate
xtp3 VINP BP3 TRK TRKB VDDA VSSA tgate
xtp4 VINP BP4 TRK TRKB VDDA VSSA tgate
xtpf VINP BPF TRK TRKB VDDA VSSA tgate wn=4u
xtn1 VINN BN1 TRK TRKB VDDA VSSA tgate
xtn2 VINN BN2 TRK TRKB VDDA VSSA tgate
xtn3 VINN BN3 TRK TRKB VDDA VSSA tgate
xtn4 VINN BN4 TRK TRKB VDDA VSSA tgate
xtnf VINN BNF TRK TRKB VDDA VSSA tgate wn=4u
xrp TOPP VCMI SMP SMPB VDDA VSSA tgate wn=4u
xrn TOPN VCMI SMP SMPB VDDA VSSA tgate wn=4u
xcap TOPP TOPN BP1 BP2 BP3 BP4 BPF BN1 BN2 BN3 BN4 BNF VSSA mdac_caps
xamp TOPP TOPN OUTP OUTN AMP T0 T1 T2 T3 VDDA VSSA csamp
xfp BPF OUTP FLIP FLIPB VDDA VSSA tgate wn=4u
xfn BNF OUTN FLIP FLIPB VDDA VSSA tgate wn=4u
xp1p BP1 u1pp VREFP VDDA sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xp1n BP1 u1pn VREFN VSSA sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn1p BN1 u1np VREFP VDDA sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xn1n BN1 u1nn VREFN VSSA sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xp2p BP2 u2pp VREFP VDDA sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xp2n BP2 u2pn VREFN VSSA sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn2p BN2 u2np VREFP VDDA sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xn2n BN2 u2nn VREFN VSSA sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xp3 BP3 DLP VREFP VDDA sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xn3 BN3 DLP VREFP VDDA sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xp4 BP4 DLN VREFN VSSA sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xn4 BN4 DLN VREFN VSSA sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends

* decisions
.subckt stage_up VINP VINN OUTP OUTN VCMI VREFP VREFN TRK TRKB SMP SMPB FLIP FLIPB DLN DLP AMP T0 T1 T2 T3 VDDA VSSA
x VINP VINN OUTP OUTN VCMI VREFP VREFN TRK TRKB SMP SMPB FLIP FLIPB DLN DLP AMP T0 T1 T2 T3 VDDA VSSA
+ DLP VSSA VDDA DLN DLP VSSA VDDA DLN loop_stage
.ends
.subckt stage_mid VINP VINN OUTP OUTN VCMI VREFP VREFN TRK TRKB SMP SMPB FLIP FLIPB DLN DLP AMP T0 T1 T2 T3 VDDA VSSA
x VINP VINN OUTP OUTN VCMI VREFP VREFN TRK TRKB SMP SMPB FLIP FLIPB DLN DLP AMP T0 T1 T2 T3 VDDA VSSA
+ DLP VSSA DLP VSSA VDDA DLN VDDA DLN loop_stage
.ends
.subckt stage_down VINP VINN OUTP OUTN VCMI VREFP VREFN TRK TRKB SMP SMPB FLIP FLIPB DLN DLP AMP T0 T1 T2 T3 VDDA VSSA
x VINP VINN OUTP OUTN VCMI VREFP VREFN TRK TRKB SMP SMPB FLIP FLIPB DLN DLP AMP T0 T1 T2 T3 VDDA VSSA
+ VDDA DLN DLP VSSA VDDA DLN DLP VSSA loop_stage
.ends

* next stage input in track, 80 fF for its comparators
.subckt next_input INP INN VCMI TRK TRKB SMP SMPB VDDA VSSA
xtp INP bp TRK TRKB VDDA VSSA tgate wn=8u
xtn INN bn TRK TRKB VDDA VSSA tgate wn=8u
xrp topp VCMI SMP SMPB VDDA VSSA tgate wn=8u
xrn topn VCMI SMP SMPB VDDA VSSA tgate wn=8u
xcap topp topn bp bp bp bp bp bn bn bn bn bn VSSA mdac_caps
ckp bp 0 80f
ckn bn 0 80f
.ends


* one stage per input, named by input in mV
vip_p050 ip_p050_src 0 {0.6 + 0.05/2}
vin_p050 in_p050_src 0 {0.6 - 0.05/2}
rip_p050 ip_p050_src ip_p050 50
rin_p050 in_p050_src in_p050 50
xs_p050 ip_p050 in_p050 op_p050 on_p050 VCMI VREFP VREFN P1 P1B P1E P1EB P2 P2B DLN DLP AMP T0 T1 T2 T3 VDDA VSSA stage_mid
xl_p050 op_p050 on_p050 VCMI P2 P2B P2E P2EB VDDA VSSA next_input

vip_m050 ip_m050_src 0 {0.6 + -0.05/2}
vin_m050 in_m050_src 0 {0.6 - -0.05/2}
rip_m050 ip_m050_src ip_m050 50
rin_m050 in_m050_src in_m050 50
xs_m050 ip_m050 in_m050 op_m050 on_m050 VCMI VREFP VREFN P1 P1B P1E P1EB P2 P2B DLN DLP AMP T0 T1 T2 T3 VDDA VSSA stage_mid
xl_m050 op_m050 on_m050 VCMI P2 P2B P2E P2EB VDDA VSSA next_input

vip_p150 ip_p150_src 0 {0.6 + 0.15/2}
vin_p150 in_p150_src 0 {0.6 - 0.15/2}
rip_p150 ip_p150_src ip_p150 50
rin_p150 in_p150_src in_p150 50
xs_p150 ip_p150 in_p150 op_p150 on_p150 VCMI VREFP VREFN P1 P1B P1E P1EB P2 P2B DLN DLP AMP T0 T1 T2 T3 VDDA VSSA stage_mid
xl_p150 op_p150 on_p150 VCMI P2 P2B P2E P2EB VDDA VSSA next_input

vip_m150 ip_m150_src 0 {0.6 + -0.15/2}
vin_m150 in_m150_src 0 {0.6 - -0.15/2}
rip_m150 ip_m150_src ip_m150 50
rin_m150 in_m150_src in_m150 50
xs_m150 ip_m150 in_m150 op_m150 on_m150 VCMI VREFP VREFN P1 P1B P1E P1EB P2 P2B DLN DLP AMP T0 T1 T2 T3 VDDA VSSA stage_mid
xl_m150 op_m150 on_m150 VCMI P2 P2B P2E P2EB VDDA VSSA next_input

vip_p350 ip_p350_src 0 {0.6 + 0.35/2}
vin_p350 in_p350_src 0 {0.6 - 0.35/2}
rip_p350 ip_p350_src ip_p350 50
rin_p350 in_p350_src in_p350 50
xs_p350 ip_p350 in_p350 op_p350 on_p350 VCMI VREFP VREFN P1 P1B P1E P1EB P2 P2B DLN DLP AMP T0 T1 T2 T3 VDDA VSSA stage_up
xl_p350 op_p350 on_p350 VCMI P2 P2B P2E P2EB VDDA VSSA next_input

vip_m350 ip_m350_src 0 {0.6 + -0.35/2}
vin_m350 in_m350_src 0 {0.6 - -0.35/2}
rip_m350 ip_m350_src ip_m350 50
rin_m350 in_m350_src in_m350 50
xs_m350 ip_m350 in_m350 op_m350 on_m350 VCMI VREFP VREFN P1 P1B P1E P1EB P2 P2B DLN DLP AMP T0 T1 T2 T3 VDDA VSSA stage_down
xl_m350 op_m350 on_m350 VCMI P2 P2B P2E P2EB VDDA VSSA next_input

vip_p300 ip_p300_src 0 {0.6 + 0.3/2}
vin_p300 in_p300_src 0 {0.6 - 0.3/2}
rip_p300 ip_p300_src ip_p300 50
rin_p300 in_p300_src in_p300 50
xs_p300 ip_p300 in_p300 op_p300 on_p300 VCMI VREFP VREFN P1 P1B P1E P1EB P2 P2B DLN DLP AMP T0 T1 T2 T3 VDDA VSSA stage_up
xl_p300 op_p300 on_p300 VCMI P2 P2B P2E P2EB VDDA VSSA next_input

vip_zero ip_zero_src 0 {0.6 + 0.0/2}
vin_zero in_zero_src 0 {0.6 - 0.0/2}
rip_zero ip_zero_src ip_zero 50
rin_zero in_zero_src in_zero 50
xs_zero ip_zero in_zero op_zero on_zero VCMI VREFP VREFN P1 P1B P1E P1EB P2 P2B DLN DLP AMP T0 T1 T2 T3 vdda_amp VSSA stage_mid
xl_zero op_zero on_zero VCMI P2 P2B P2E P2EB VDDA VSSA next_input

* amplifier supply of the zero case
vampi VDDA vdda_amp 0

.tran 10p 20n
.save v(VCMI) i(vampi)
+ v(op_p050) v(on_p050) v(op_m050) v(on_m050) v(op_p150) v(on_p150) v(op_m150) v(on_m150)
+ v(op_p350) v(on_p350) v(op_m350) v(on_m350) v(op_p300) v(on_p300) v(op_zero) v(on_zero)
+ v(xs_zero.x.topp) v(xs_zero.x.topn) v(xs_p150.x.topp) v(xs_p150.x.topn)

* residues 3.0 ns after FLIP and just before the next sampling edge
.meas tran res_p050 find par('v(op_p050)-v(on_p050)') at=18.3n
.meas tran res_m050 find par('v(op_m050)-v(on_m050)') at=18.3n
.meas tran res_p150 find par('v(op_p150)-v(on_p150)') at=18.3n
.meas tran res_m150 find par('v(op_m150)-v(on_m150)') at=18.3n
.meas tran res_p350 find par('v(op_p350)-v(on_p350)') at=18.3n
.meas tran res_m350 find par('v(op_m350)-v(on_m350)') at=18.3n
.meas tran res_p300 find par('v(op_p300)-v(on_p300)') at=18.3n
.meas tran res_zero find par('v(op_zero)-v(on_zero)') at=18.3n
.meas tran end_p150 find par('v(op_p150)-v(on_p150)') at=19.95n
.meas tran end_m150 find par('v(op_m150)-v(on_m150)') at=19.95n
.meas tran end_p300 find par('v(op_p300)-v(on_p300)') at=19.95n
.meas tran end_p350 find par('v(op_p350)-v(on_p350)') at=19.95n
.meas tran end_m350 find par('v(op_m350)-v(on_m350)') at=19.95n

* chord gains
.meas tran gain_050 param='(res_p050 - res_m050)/0.1'
.meas tran gain_150 param='(res_p150 - res_m150)/0.3'
.meas tran gain_350 param='(res_p350 - res_m350 + 0.8)/0.7'
.meas tran offset_in param='res_zero/2'

* held common mode
.meas tran cm_zero find par('(v(op_zero)+v(on_zero))/2') at=18.3n
.meas tran cm_p150 find par('(v(op_p150)+v(on_p150))/2') at=18.3n
.meas tran cm_p350 find par('(v(op_p350)+v(on_p350))/2') at=18.3n

* freeze, movement after the peak, hold drift
.meas tran at_freeze_p150 find par('v(op_p150)-v(on_p150)') at=17.85n
.meas tran freeze_p150 param='res_p150 - at_freeze_p150'
.meas tran peak_p150 max par('v(op_p150)-v(on_p150)') from=16.35n to=18.3n
.meas tran peak_m150 min par('v(op_m150)-v(on_m150)') from=16.35n to=18.3n
.meas tran after_peak_p150 param='peak_p150 - res_p150'
.meas tran after_peak_m150 param='res_m150 - peak_m150'
.meas tran drift_p150 param='end_p150 - res_p150'
.meas tran drift_m150 param='end_m150 - res_m150'
.meas tran drift_p300 param='end_p300 - res_p300'
.meas tran drift_p350 param='end_p350 - res_p350'
.meas tran drift_m350 param='end_m350 - res_m350'

* top plates and supply
.meas tran top_start find par('(v(xs_zero.x.topp)+v(xs_zero.x.topn))/2') at=16.3n
.meas tran vcmi_level find v(VCMI) at=15.2n
.meas tran amp_current avg i(vampi) from=10n to=20n
.meas tran amp_power param='amp_current*vdd'

.end
