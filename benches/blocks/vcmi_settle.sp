vcmi_gen start-up and level
* ==============================================================================
* vcmi_settle.sp    vcmi_gen start-up under ten top plates
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/netlist/vcmi_gen.spice
.param vdd=1.2
.param drift=0
.option method=gear reltol=1e-4

* supply
vsup vsup 0 {vdd}
rsup vsup vsup_l 1
lsup vsup_l VDDA 1n
vss VSSA 0 0

* phases of the real phase_gen, clock rising at 10k
vp1   P1   0 pulse(0 {vdd} 0.5n 0.1n 0.1n 4.55n 10n)
vp1e  P1E  0 pulse(0 {vdd} 0.5n 0.1n 0.1n 4.45n 10n)
vp1eb P1EB 0 pulse({vdd} 0 0.5n 0.1n 0.1n 4.45n 10n)
vp2   P2   0 pulse(0 {vdd} 5.95n 0.1n 0.1n 4.3n 10n)
vp2e  P2E  0 pulse(0 {vdd} 5.95n 0.1n 0.1n 4.2n 10n)
vp2eb P2EB 0 pulse({vdd} 0 5.95n 0.1n 0.1n 4.2n 10n)

* generator under test
vgen VDDA vdda_gen 0
xgen VCMI P1 P2 vdda_gen VSSA vcmi_gen

* Six top plates on the odd phase and four on the even one, 225 fF each with
* the amplifier gate. Their bottoms step by drift every cycle while held, the
* charge a residue common mode away from 0.6 V leaves on them.
bbota bot_a 0 v={drift*floor((time + 4n)/10n)}
bbotb bot_b 0 v={drift*floor((time - 1n)/10n)}
cta top_a bot_a 1.35p
ctb top_b bot_b 0.9p
xna top_a P1E VCMI VSSA sg13_lv_nmos w=12u l=0.13u ng=4 m=1
xpa top_a P1EB VCMI VDDA sg13_lv_pmos w=12u l=0.13u ng=4 m=1
xnb top_b P2E VCMI VSSA sg13_lv_nmos w=12u l=0.13u ng=4 m=1
xpb top_b P2EB VCMI VDDA sg13_lv_pmos w=12u l=0.13u ng=4 m=1

.ic v(top_a)=0 v(top_b)=0
.tran 10p 120n uic
.save v(VCMI) v(top_a) v(top_b) i(vgen)

* level at the odd sampling edges
.meas tran odd1 find v(top_a) when v(P1E)='vdd/2' fall=1
.meas tran odd2 find v(top_a) when v(P1E)='vdd/2' fall=2
.meas tran odd3 find v(top_a) when v(P1E)='vdd/2' fall=3
.meas tran odd4 find v(top_a) when v(P1E)='vdd/2' fall=4
.meas tran odd5 find v(top_a) when v(P1E)='vdd/2' fall=5
.meas tran odd8 find v(top_a) when v(P1E)='vdd/2' fall=8
.meas tran odd11 find v(top_a) when v(P1E)='vdd/2' fall=11
.meas tran odd12 find v(top_a) when v(P1E)='vdd/2' fall=12

* level at the even sampling edges
.meas tran even1 find v(top_b) when v(P2E)='vdd/2' fall=1
.meas tran even2 find v(top_b) when v(P2E)='vdd/2' fall=2
.meas tran even3 find v(top_b) when v(P2E)='vdd/2' fall=3
.meas tran even4 find v(top_b) when v(P2E)='vdd/2' fall=4
.meas tran even5 find v(top_b) when v(P2E)='vdd/2' fall=5
.meas tran even8 find v(top_b) when v(P2E)='vdd/2' fall=8
.meas tran even11 find v(top_b) when v(P2E)='vdd/2' fall=11

* distance from the last level, mV
.meas tran error_odd4 param='abs(odd4 - odd12)*1000'
.meas tran error_odd5 param='abs(odd5 - odd12)*1000'
.meas tran error_even4 param='abs(even4 - even11)*1000'
.meas tran error_even5 param='abs(even5 - even11)*1000'
.meas tran step_odd param='(odd12 - odd11)*1000'

* supply
.meas tran gen_current avg i(vgen) from=80n to=120n
.meas tran gen_power param='gen_current*vdd'

.end
