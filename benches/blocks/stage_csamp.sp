csamp in the real stage, VCMI held by a stand-in
* ==============================================================================
* stage_csamp.sp    csamp residues and collapse margins in the real stage
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/netlist/sample_switch.spice
.include $ROOT/build/netlist/mdac_caps.spice
.include $ROOT/build/netlist/csamp.spice
.include $ROOT/build/netlist/strongarm.spice
.include $ROOT/build/netlist/dac_switches.spice
.include $ROOT/build/netlist/phase_gen.spice
.include $ROOT/spice/stage.spice
.param vdd=1.2
.param code=8 vcmi=0.72
.option method=gear reltol=1e-4

* the top plates float in the idle state
.option rshunt=1e12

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

* clock rises at 2 ns + 10k; enable rises before the first edge, so the
* blocks start from their idle state
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_src CLK 50
ven en_src 0 pwl(0 0 0.9n 0 1n {vdd})
ren en_src EN 50
xphase CLK EN P1 P1E P2 P2E STB1 STB2 DL1 DL2 AMP1 AMP2 ENR VDDA VSSA phase_gen

* VCMI stand-in: a charged 20 pF MIM. It droops about 11 mV a cycle under the
* ten top plates, so read vcmi_meas beside the residues.
xcvcmi VCMI VSSA cap_cmim w=115u l=115u m=1

* Input k is tracked in cycle k, starting at 2 ns + 10k: three idle cycles,
* then +-0.05, +-0.15, +-0.35 and zero.
vinp inp_src 0 pwl(0 0.6 31.9n 0.6 32n 0.625 41.9n 0.625 42n 0.575 51.9n 0.575 52n 0.675
+ 61.9n 0.675 62n 0.525 71.9n 0.525 72n 0.775 81.9n 0.775 82n 0.425 91.9n 0.425 92n 0.6)
vinn inn_src 0 pwl(0 0.6 31.9n 0.6 32n 0.575 41.9n 0.575 42n 0.625 51.9n 0.625 52n 0.525
+ 61.9n 0.525 62n 0.675 71.9n 0.675 72n 0.425 81.9n 0.425 82n 0.775 91.9n 0.775 92n 0.6)
rinp inp_src VINP 50
rinn inn_src VINN 50

* stage 1 and stage 2 as its load
xstage1 VINP VINN R1P R1N VCMI VREFP VREFN P1 P1E P2 STB1 DL1 AMP1 T0 T1 T2 T3 DUP1 DDN1 VDDA VSSA stage
xstage2 R1P R1N R2P R2N VCMI VREFP VREFN P2 P2E P1 STB2 DL2 AMP2 T0 T1 T2 T3 DUP2 DDN2 VDDA VSSA stage

* stage-3 input on stage 2
xload3p R2P top3p VCMI b3p b3p b3p b3p b3p bk3p P1 P1E VDDA VSSA sample_switch
xload3n R2N top3n VCMI b3n b3n b3n b3n b3n bk3n P1 P1E VDDA VSSA sample_switch
xload3c top3p top3n b3p b3p b3p b3p b3p b3n b3n b3n b3n b3n VSSA mdac_caps
cload3p bk3p 0 200f
cload3n bk3n 0 200f

* Top plates of stage 4 and the flash on VCMI. Their inputs are copies of the
* odd and even residues, so that they load VCMI without loading the stages.
bcopy4p copy4p 0 v=v(R1P)
bcopy4n copy4n 0 v=v(R1N)
bcopy5p copy5p 0 v=v(R2P)
bcopy5n copy5n 0 v=v(R2N)
xload4p copy4p top4p VCMI b4p b4p b4p b4p b4p bk4p P2 P2E VDDA VSSA sample_switch
xload4n copy4n top4n VCMI b4n b4n b4n b4n b4n bk4n P2 P2E VDDA VSSA sample_switch
xload4c top4p top4n b4p b4p b4p b4p b4p b4n b4n b4n b4n b4n VSSA mdac_caps
xload5p copy5p top5p VCMI b5p b5p b5p b5p b5p bk5p P1 P1E VDDA VSSA sample_switch
xload5n copy5n top5n VCMI b5n b5n b5n b5n b5n bk5n P1 P1E VDDA VSSA sample_switch
xload5c top5p top5n b5p b5p b5p b5p b5p b5n b5n b5n b5n b5n VSSA mdac_caps
cload4p bk4p 0 200f
cload4n bk4n 0 200f
cload5p bk5p 0 300f
cload5n bk5n 0 300f

* top plates start at their reset level, outputs at VDDA from the precharge
.ic v(VCMI)={vcmi} v(xstage1.topp)={vcmi} v(xstage1.topn)={vcmi} v(xstage2.topp)={vcmi} v(xstage2.topn)={vcmi}
+ v(top3p)={vcmi} v(top3n)={vcmi} v(top4p)={vcmi} v(top4n)={vcmi} v(top5p)={vcmi} v(top5n)={vcmi}
.tran 10p 103n
.save v(CLK) v(P1) v(P1E) v(P2) v(P2E) v(DL1) v(AMP1) v(VCMI) v(R1P) v(R1N) v(R2P) v(R2N)
+ v(DUP1) v(DDN1) v(DUP2) v(DDN2) v(xstage1.topp) v(xstage1.topn) v(xstage2.topp) v(xstage2.topn)

* phase timing
.meas tran p2_rise trig v(CLK) val='vdd/2' fall=1 td=40n targ v(P2) val='vdd/2' rise=1 td=40n
.meas tran dl1_rise trig v(P2) val='vdd/2' rise=1 td=40n targ v(DL1) val='vdd/2' rise=1 td=40n
.meas tran amp1_rise trig v(P2) val='vdd/2' rise=1 td=40n targ v(AMP1) val='vdd/2' rise=1 td=40n
.meas tran p2e_fall trig v(CLK) val='vdd/2' rise=1 td=50n targ v(P2E) val='vdd/2' fall=1 td=50n

* VCMI at the odd and even sampling edges
.meas tran vcmi_odd1 find v(VCMI) when v(P1E)='vdd/2' fall=1 td=1n
.meas tran vcmi_odd2 find v(VCMI) when v(P1E)='vdd/2' fall=1 td=11n
.meas tran vcmi_odd3 find v(VCMI) when v(P1E)='vdd/2' fall=1 td=21n
.meas tran vcmi_odd4 find v(VCMI) when v(P1E)='vdd/2' fall=1 td=31n
.meas tran vcmi_odd5 find v(VCMI) when v(P1E)='vdd/2' fall=1 td=41n
.meas tran vcmi_odd8 find v(VCMI) when v(P1E)='vdd/2' fall=1 td=71n
.meas tran vcmi_odd10 find v(VCMI) when v(P1E)='vdd/2' fall=1 td=91n
.meas tran vcmi_even1 find v(VCMI) when v(P2E)='vdd/2' fall=1 td=6n
.meas tran vcmi_even2 find v(VCMI) when v(P2E)='vdd/2' fall=1 td=16n
.meas tran vcmi_even3 find v(VCMI) when v(P2E)='vdd/2' fall=1 td=26n
.meas tran vcmi_even4 find v(VCMI) when v(P2E)='vdd/2' fall=1 td=36n
.meas tran vcmi_even5 find v(VCMI) when v(P2E)='vdd/2' fall=1 td=46n
.meas tran vcmi_even8 find v(VCMI) when v(P2E)='vdd/2' fall=1 td=76n
.meas tran vcmi_even10 find v(VCMI) when v(P2E)='vdd/2' fall=1 td=96n
.meas tran top1_start find par('(v(xstage1.topp)+v(xstage1.topn))/2') when v(P1E)='vdd/2' rise=1 td=71n
.meas tran top2_start find par('(v(xstage2.topp)+v(xstage2.topn))/2') when v(P2E)='vdd/2' rise=1 td=71n

* stage-1 residues at stage 2's sampling edge
.meas tran res_zero find par('v(R1P)-v(R1N)') when v(P2E)='vdd/2' fall=1 td=31n
.meas tran res_p050 find par('v(R1P)-v(R1N)') when v(P2E)='vdd/2' fall=1 td=41n
.meas tran res_m050 find par('v(R1P)-v(R1N)') when v(P2E)='vdd/2' fall=1 td=51n
.meas tran res_p150 find par('v(R1P)-v(R1N)') when v(P2E)='vdd/2' fall=1 td=61n
.meas tran res_m150 find par('v(R1P)-v(R1N)') when v(P2E)='vdd/2' fall=1 td=71n
.meas tran res_p350 find par('v(R1P)-v(R1N)') when v(P2E)='vdd/2' fall=1 td=81n
.meas tran res_m350 find par('v(R1P)-v(R1N)') when v(P2E)='vdd/2' fall=1 td=91n
.meas tran d_p150 find par('v(DUP1)-v(DDN1)') when v(P2E)='vdd/2' fall=1 td=61n
.meas tran d_m150 find par('v(DUP1)-v(DDN1)') when v(P2E)='vdd/2' fall=1 td=71n
.meas tran d_p350 find par('v(DUP1)-v(DDN1)') when v(P2E)='vdd/2' fall=1 td=81n
.meas tran d_m350 find par('v(DUP1)-v(DDN1)') when v(P2E)='vdd/2' fall=1 td=91n

* stage-1 chord gains, decisions of +-0.15 and +-0.35 are +1 and -1
.meas tran gain_050 param='(res_p050 - res_m050)/0.1'
.meas tran gain_150 param='(res_p150 - res_m150 + 0.8)/0.3'
.meas tran gain_350 param='(res_p350 - res_m350 + 0.8)/0.7'
.meas tran offset_in param='res_zero/2'

* held common modes
.meas tran cm_zero find par('(v(R1P)+v(R1N))/2') when v(P2E)='vdd/2' fall=1 td=31n
.meas tran cm_p150 find par('(v(R1P)+v(R1N))/2') when v(P2E)='vdd/2' fall=1 td=61n
.meas tran cm_p350 find par('(v(R1P)+v(R1N))/2') when v(P2E)='vdd/2' fall=1 td=81n
.meas tran cm_m350 find par('(v(R1P)+v(R1N))/2') when v(P2E)='vdd/2' fall=1 td=91n

* stage 2 on the +-0.3 V residues of +-0.35
.meas tran res2_p350 find par('v(R2P)-v(R2N)') when v(P1E)='vdd/2' fall=1 td=86n
.meas tran res2_m350 find par('v(R2P)-v(R2N)') when v(P1E)='vdd/2' fall=1 td=96n
.meas tran d2_p350 find par('v(DUP2)-v(DDN2)') when v(P1E)='vdd/2' fall=1 td=86n
.meas tran d2_m350 find par('v(DUP2)-v(DDN2)') when v(P1E)='vdd/2' fall=1 td=96n
.meas tran gain2_300 param='(res2_p350 - res2_m350 + 0.8)/(res_p350 - res_m350)'
.meas tran cm2_p350 find par('(v(R2P)+v(R2N))/2') when v(P1E)='vdd/2' fall=1 td=86n

* collapse margins from the first cycle
.meas tran out1_min min par('min(v(R1P),v(R1N))') from=2n to=103n
.meas tran out2_min min par('min(v(R2P),v(R2N))') from=2n to=103n
.meas tran cm1_min min par('(v(R1P)+v(R1N))/2') from=2n to=103n
.meas tran top1_min min par('min(v(xstage1.topp),v(xstage1.topn))') from=2n to=103n
.meas tran top2_min min par('min(v(xstage2.topp),v(xstage2.topn))') from=2n to=103n
.meas tran vcmi_meas find v(VCMI) at=62n

* supply
.meas tran supply_current avg i(vsup) from=42n to=102n

.end
