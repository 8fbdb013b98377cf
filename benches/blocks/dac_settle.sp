dac_switches settling behind two comparators
************************************************************
* dac_settle.sp    reference settling for d = +1, 0, -1
************************************************************
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/netlist/strongarm.spice
.include $ROOT/build/netlist/dac_switches.spice
.param vdd=1.2
.option method=gear reltol=1e-4 rshunt=1e12

* supply and references
vsupply supply 0 {vdd}
rsupply supply supply_r 1
lsupply supply_r VDDA 1n
vground VSSA 0 0
vrefp refp_source 0 1.0
rrefp refp_source VREFP 50
vrefn refn_source 0 0.2
rrefn refn_source VREFN 50

* phases
vsmp SMP 0 pulse(0 {vdd} 0.1n 100p 100p 4.55n 10n)
vtrk TRK 0 pulse(0 {vdd} 0.1n 100p 100p 4.65n 10n)
vstb STB 0 pulse(0 {vdd} 4.95n 100p 100p 4.8n 10n)
vflip FLIP 0 pulse(0 {vdd} 5.0n 100p 100p 4.75n 10n)
vdl DL 0 pulse(0 {vdd} 5.55n 100p 100p 4.2n 10n)

* The bench switch gate is lifted 0.8 V above VDDA so that a plain NMOS settles
* the input at every corner.
vgate track_gate 0 pulse(0 {vdd+0.8} 0.1n 100p 100p 4.65n 10n)

* input at +0.2 V, 0 and -0.2 V in the three cycles
vinp inp_source 0 pwl(0 0.7 10.3n 0.7 10.4n 0.6 20.3n 0.6 20.4n 0.5)
vinn inn_source 0 pwl(0 0.5 10.3n 0.5 10.4n 0.6 20.3n 0.6 20.4n 0.7)
rinp inp_source inp_r 50
rinn inn_source inn_r 50
xtrackkp inp_r track_gate BKP VSSA sg13_lv_nmos w=2u l=0.13u
xtrackkn inn_r track_gate BKN VSSA sg13_lv_nmos w=2u l=0.13u
xtrackp1 inp_r track_gate BP1 VSSA sg13_lv_nmos w=2u l=0.13u
xtrackp2 inp_r track_gate BP2 VSSA sg13_lv_nmos w=2u l=0.13u
xtrackp3 inp_r track_gate BP3 VSSA sg13_lv_nmos w=2u l=0.13u
xtrackp4 inp_r track_gate BP4 VSSA sg13_lv_nmos w=2u l=0.13u
xtrackpf inp_r track_gate BPF VSSA sg13_lv_nmos w=2u l=0.13u
xtrackn1 inn_r track_gate BN1 VSSA sg13_lv_nmos w=2u l=0.13u
xtrackn2 inn_r track_gate BN2 VSSA sg13_lv_nmos w=2u l=0.13u
xtrackn3 inn_r track_gate BN3 VSSA sg13_lv_nmos w=2u l=0.13u
xtrackn4 inn_r track_gate BN4 VSSA sg13_lv_nmos w=2u l=0.13u
xtracknf inn_r track_gate BNF VSSA sg13_lv_nmos w=2u l=0.13u

* comparators as tied in a stage
xhi BKP BKN VREFN VREFP VREFN VREFN VREFN TRK SMP STB DL DUP hi_down VDDA VSSA strongarm
xlo BKP BKN VREFN VREFN VREFN VREFP VREFN TRK SMP STB DL lo_up DDN VDDA VSSA strongarm
cdecision_up DUP 0 3f
cdecision_down DDN 0 3f

* unit loads and the precharged amplifier output
xdac BP1 BP2 BP3 BP4 BPF BN1 BN2 BN3 BN4 BNF OUTP OUTN VREFP VREFN DUP DDN DL FLIP VDDA VSSA dac_switches
xcp1 BP1 0 cap_cmim w=4u l=4u m=1
xcp2 BP2 0 cap_cmim w=4u l=4u m=1
xcp3 BP3 0 cap_cmim w=4u l=4u m=1
xcp4 BP4 0 cap_cmim w=4u l=4u m=1
xcpf BPF 0 cap_cmim w=8u l=8u m=1
xcn1 BN1 0 cap_cmim w=4u l=4u m=1
xcn2 BN2 0 cap_cmim w=4u l=4u m=1
xcn3 BN3 0 cap_cmim w=4u l=4u m=1
xcn4 BN4 0 cap_cmim w=4u l=4u m=1
xcnf BNF 0 cap_cmim w=8u l=8u m=1
voutp outp_source 0 {vdd}
voutn outn_source 0 {vdd}
routp outp_source OUTP 50
routn outn_source OUTN 50

.save v(BP1) v(BP2) v(BP3) v(BP4) v(BN1) v(BN2) v(BN3) v(BN4) v(VREFP) v(VREFN) v(DUP) v(DDN) v(DL) v(BPF) v(OUTP) v(xhi.out_n) v(STB)
.tran 5p 30n

* decisions
.meas tran up_plus find v(DUP) at=9.5n
.meas tran down_plus find v(DDN) at=9.5n
.meas tran up_zero find v(DUP) at=19.5n
.meas tran down_zero find v(DDN) at=19.5n
.meas tran up_minus find v(DUP) at=29.5n
.meas tran down_minus find v(DDN) at=29.5n
.meas tran comparator_decision trig v(STB) val={vdd/2} rise=1 targ v(xhi.out_n) val={vdd/2} fall=1
.meas tran decision_lead trig v(DUP) val={vdd/2} rise=1 targ v(DL) val={vdd/2} rise=1

* settling to 1 mV of the reference node
.meas tran settle_plus_bp1 when par('v(BP1)-v(VREFP)')=-1m cross=last from=5.6n to=9.6n
.meas tran settle_plus_bn1 when par('v(BN1)-v(VREFN)')=1m cross=last from=5.6n to=9.6n
.meas tran settle_plus_bp2 when par('v(BP2)-v(VREFP)')=-1m cross=last from=5.6n to=9.6n
.meas tran settle_plus_bn2 when par('v(BN2)-v(VREFN)')=1m cross=last from=5.6n to=9.6n
.meas tran settle_plus_bp3 when par('v(BP3)-v(VREFP)')=-1m cross=last from=5.6n to=9.6n
.meas tran settle_plus_bn3 when par('v(BN3)-v(VREFP)')=-1m cross=last from=5.6n to=9.6n
.meas tran settle_plus_bp4 when par('v(BP4)-v(VREFN)')=1m cross=last from=5.6n to=9.6n
.meas tran settle_plus_bn4 when par('v(BN4)-v(VREFN)')=1m cross=last from=5.6n to=9.6n
.meas tran settle_ps_plus param='1e12*(max(max(max(max(max(max(max(settle_plus_bp1,settle_plus_bn1),settle_plus_bp2),settle_plus_bn2),settle_plus_bp3),settle_plus_bn3),settle_plus_bp4),settle_plus_bn4)-5.6n)'
.meas tran settle_zero_bp1 when par('v(BP1)-v(VREFP)')=-1m cross=last from=15.6n to=19.6n
.meas tran settle_zero_bn1 when par('v(BN1)-v(VREFP)')=-1m cross=last from=15.6n to=19.6n
.meas tran settle_zero_bp2 when par('v(BP2)-v(VREFN)')=1m cross=last from=15.6n to=19.6n
.meas tran settle_zero_bn2 when par('v(BN2)-v(VREFN)')=1m cross=last from=15.6n to=19.6n
.meas tran settle_zero_bp3 when par('v(BP3)-v(VREFP)')=-1m cross=last from=15.6n to=19.6n
.meas tran settle_zero_bn3 when par('v(BN3)-v(VREFP)')=-1m cross=last from=15.6n to=19.6n
.meas tran settle_zero_bp4 when par('v(BP4)-v(VREFN)')=1m cross=last from=15.6n to=19.6n
.meas tran settle_zero_bn4 when par('v(BN4)-v(VREFN)')=1m cross=last from=15.6n to=19.6n
.meas tran settle_ps_zero param='1e12*(max(max(max(max(max(max(max(settle_zero_bp1,settle_zero_bn1),settle_zero_bp2),settle_zero_bn2),settle_zero_bp3),settle_zero_bn3),settle_zero_bp4),settle_zero_bn4)-15.6n)'
.meas tran settle_minus_bp1 when par('v(BP1)-v(VREFN)')=1m cross=last from=25.6n to=29.6n
.meas tran settle_minus_bn1 when par('v(BN1)-v(VREFP)')=-1m cross=last from=25.6n to=29.6n
.meas tran settle_minus_bp2 when par('v(BP2)-v(VREFN)')=1m cross=last from=25.6n to=29.6n
.meas tran settle_minus_bn2 when par('v(BN2)-v(VREFP)')=-1m cross=last from=25.6n to=29.6n
.meas tran settle_minus_bp3 when par('v(BP3)-v(VREFP)')=-1m cross=last from=25.6n to=29.6n
.meas tran settle_minus_bn3 when par('v(BN3)-v(VREFP)')=-1m cross=last from=25.6n to=29.6n
.meas tran settle_minus_bp4 when par('v(BP4)-v(VREFN)')=1m cross=last from=25.6n to=29.6n
.meas tran settle_minus_bn4 when par('v(BN4)-v(VREFN)')=1m cross=last from=25.6n to=29.6n
.meas tran settle_ps_minus param='1e12*(max(max(max(max(max(max(max(settle_minus_bp1,settle_minus_bn1),settle_minus_bp2),settle_minus_bn2),settle_minus_bp3),settle_minus_bn3),settle_minus_bp4),settle_minus_bn4)-25.6n)'
.end
