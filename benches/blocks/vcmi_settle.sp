vcmi_gen start-up and ripple
* ==============================================================================
* vcmi_settle.sp    vcmi_gen settling from zero under ten top plates
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/netlist/vcmi_gen.spice
.param vdd=1.2
.option method=gear reltol=1e-4

* supply
vsup vsup 0 {vdd}
rsup vsup vsup_l 1
lsup vsup_l VDDA 1n
vss VSSA 0 0

* phases, edges start at the listed times
vp1   P1   0 pulse(0 {vdd} 0.3n 0.1n 0.1n 4.7n 10n)
vp1e  P1E  0 pulse(0 {vdd} 0.3n 0.1n 0.1n 4.6n 10n)
vp1eb P1EB 0 pulse({vdd} 0 0.3n 0.1n 0.1n 4.6n 10n)
vp2   P2   0 pulse(0 {vdd} 5.3n 0.1n 0.1n 4.7n 10n)
vp2e  P2E  0 pulse(0 {vdd} 5.3n 0.1n 0.1n 4.6n 10n)
vp2eb P2EB 0 pulse({vdd} 0 5.3n 0.1n 0.1n 4.6n 10n)

* generator under test
vgen VDDA vdda_gen 0
xgen VCMI P1 P2 vdda_gen VSSA vcmi_gen

* five top plates per phase; their bottoms follow the preceding amplifier,
* precharged to VDDA at the start of the phase and falling to 0.6 V after 1 ns
vba bot_a 0 pulse(0.6 {vdd} 0.3n 0.1n 0.5n 0.95n 10n)
vbb bot_b 0 pulse(0.6 {vdd} 5.3n 0.1n 0.5n 0.95n 10n)
cta top_a bot_a 1.35p
ctb top_b bot_b 1.35p
xna top_a P1E VCMI VSSA sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xpa top_a P1EB VCMI VDDA sg13_lv_pmos w=20u l=0.13u ng=4 m=1
xnb top_b P2E VCMI VSSA sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xpb top_b P2EB VCMI VDDA sg13_lv_pmos w=20u l=0.13u ng=4 m=1

.ic v(VCMI)=0 v(top_a)=0 v(top_b)=0 v(xgen.pump)=0
.tran 20p 300n uic
.save v(VCMI) i(vgen)

* level at the end of each odd reset phase
.meas tran vcmi_c1 find v(VCMI) at=4.95n
.meas tran vcmi_c2 find v(VCMI) at=14.95n
.meas tran vcmi_c3 find v(VCMI) at=24.95n
.meas tran vcmi_c4 find v(VCMI) at=34.95n
.meas tran vcmi_c5 find v(VCMI) at=44.95n
.meas tran vcmi_c6 find v(VCMI) at=54.95n
.meas tran vcmi_c7 find v(VCMI) at=64.95n
.meas tran vcmi_c8 find v(VCMI) at=74.95n
.meas tran vcmi_c9 find v(VCMI) at=84.95n
.meas tran vcmi_c10 find v(VCMI) at=94.95n
.meas tran vcmi_final find v(VCMI) at=294.95n

* distance from the final level
.meas tran error_c1 param='abs(vcmi_c1 - vcmi_final)*1000'
.meas tran error_c2 param='abs(vcmi_c2 - vcmi_final)*1000'
.meas tran error_c3 param='abs(vcmi_c3 - vcmi_final)*1000'
.meas tran error_c4 param='abs(vcmi_c4 - vcmi_final)*1000'
.meas tran error_c5 param='abs(vcmi_c5 - vcmi_final)*1000'
.meas tran error_c6 param='abs(vcmi_c6 - vcmi_final)*1000'
.meas tran error_c7 param='abs(vcmi_c7 - vcmi_final)*1000'
.meas tran error_c8 param='abs(vcmi_c8 - vcmi_final)*1000'
.meas tran error_c9 param='abs(vcmi_c9 - vcmi_final)*1000'
.meas tran error_c10 param='abs(vcmi_c10 - vcmi_final)*1000'

* ripple, two late cycles
.meas tran ripple_c28 pp v(VCMI) from=270n to=280n
.meas tran ripple_c29 pp v(VCMI) from=280n to=290n
.meas tran mean_c29 avg v(VCMI) from=280n to=290n

* supply
.meas tran gen_current avg i(vgen) from=200n to=300n
.meas tran gen_power param='gen_current*vdd'

.end
