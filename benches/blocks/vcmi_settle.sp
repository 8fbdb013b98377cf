vcmi_gen start-up, edge levels, power and leakage
* ==============================================================================
* vcmi_settle.sp    vcmi_gen start-up from an empty node
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/netlist/vcmi_gen.spice
.include $ROOT/build/netlist/sample_switch.spice
.include $ROOT/build/netlist/phase_gen.spice
.param vdd=1.2
.option method=gear reltol=1e-4

* supply
vsup vsup 0 {vdd}
rsup vsup vsup_l 1
lsup vsup_l VDDA 1n
vss VSSA 0 0

* phases from phase_gen, clock rising at 2 ns
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_src CLK 50
ven en_src 0 pwl(0 {vdd} 124n {vdd} 124.1n 0)
ren en_src EN 50
xphase CLK EN P1 P1E P2 P2E STB1 STB2 DL1 DL2 AMP1 AMP2 ENR VDDA VSSA phase_gen
cphase1 P1E VSSA 100f
cphase2 P2E VSSA 100f

* generator
vgen VDDA vdda_gen 0
xgen VCMI P1 P2 vdda_gen VSSA vcmi_gen

* six top plates on P1E and four on P2E, held sample switches
vin vin VSSA 0.6
xodd1 vin odd1 VCMI vin vin vin vin vin vin VSSA P1E VDDA VSSA sample_switch
xodd2 vin odd2 VCMI vin vin vin vin vin vin VSSA P1E VDDA VSSA sample_switch
xodd3 vin odd3 VCMI vin vin vin vin vin vin VSSA P1E VDDA VSSA sample_switch
xodd4 vin odd4 VCMI vin vin vin vin vin vin VSSA P1E VDDA VSSA sample_switch
xodd5 vin odd5 VCMI vin vin vin vin vin vin VSSA P1E VDDA VSSA sample_switch
xodd6 vin odd6 VCMI vin vin vin vin vin vin VSSA P1E VDDA VSSA sample_switch
xeven1 vin even1 VCMI vin vin vin vin vin vin VSSA P2E VDDA VSSA sample_switch
xeven2 vin even2 VCMI vin vin vin vin vin vin VSSA P2E VDDA VSSA sample_switch
xeven3 vin even3 VCMI vin vin vin vin vin vin VSSA P2E VDDA VSSA sample_switch
xeven4 vin even4 VCMI vin vin vin vin vin vin VSSA P2E VDDA VSSA sample_switch
codd1 odd1 VSSA 230f
codd2 odd2 VSSA 230f
codd3 odd3 VSSA 230f
codd4 odd4 VSSA 230f
codd5 odd5 VSSA 230f
codd6 odd6 VSSA 230f
ceven1 even1 VSSA 230f
ceven2 even2 VSSA 230f
ceven3 even3 VSSA 230f
ceven4 even4 VSSA 230f

* Each top plate is forced to its return level for 0.8 ns in the middle of its
* hold, as the residue common mode leaves it after an amplification.
vback_odd back_odd VSSA 0.72
vback_even back_even VSSA 0.72
vforce_odd force_odd VSSA pulse(0 1 8n 0.1n 0.1n 0.8n 10n)
vforce_even force_even VSSA pulse(0 1 13n 0.1n 0.1n 0.8n 10n)
.model return sw vt=0.5 vh=0.01 ron=20 roff=1e12
sodd1 odd1 back_odd force_odd VSSA return
sodd2 odd2 back_odd force_odd VSSA return
sodd3 odd3 back_odd force_odd VSSA return
sodd4 odd4 back_odd force_odd VSSA return
sodd5 odd5 back_odd force_odd VSSA return
sodd6 odd6 back_odd force_odd VSSA return
seven1 even1 back_even force_even VSSA return
seven2 even2 back_even force_even VSSA return
seven3 even3 back_even force_even VSSA return
seven4 even4 back_even force_even VSSA return
.ic v(VCMI)=0 v(odd1)=0 v(odd2)=0 v(odd3)=0 v(odd4)=0 v(odd5)=0 v(odd6)=0 v(even1)=0 v(even2)=0 v(even3)=0 v(even4)=0

* replica threshold at 0.1 uA per square
iref VDDA threshold 0.17u
xthreshold threshold threshold VSSA VSSA sg13_lv_nmos w=2.9u l=1.7u ng=1 m=1

.tran 10p 180n uic
.save v(VCMI) v(odd1) v(even1) v(P1E) v(P2E) v(threshold) i(vgen)

* level at the odd sampling edges
.meas tran odd1 find v(odd1) when v(P1E)='vdd/2' fall=1
.meas tran odd2 find v(odd1) when v(P1E)='vdd/2' fall=2
.meas tran odd3 find v(odd1) when v(P1E)='vdd/2' fall=3
.meas tran odd4 find v(odd1) when v(P1E)='vdd/2' fall=4
.meas tran odd5 find v(odd1) when v(P1E)='vdd/2' fall=5
.meas tran odd6 find v(odd1) when v(P1E)='vdd/2' fall=6
.meas tran odd7 find v(odd1) when v(P1E)='vdd/2' fall=7
.meas tran odd8 find v(odd1) when v(P1E)='vdd/2' fall=8
.meas tran odd9 find v(odd1) when v(P1E)='vdd/2' fall=9
.meas tran odd10 find v(odd1) when v(P1E)='vdd/2' fall=10
.meas tran odd11 find v(odd1) when v(P1E)='vdd/2' fall=11
.meas tran odd12 find v(odd1) when v(P1E)='vdd/2' fall=12

* level at the even sampling edges
.meas tran even1 find v(even1) when v(P2E)='vdd/2' fall=1
.meas tran even2 find v(even1) when v(P2E)='vdd/2' fall=2
.meas tran even3 find v(even1) when v(P2E)='vdd/2' fall=3
.meas tran even4 find v(even1) when v(P2E)='vdd/2' fall=4
.meas tran even5 find v(even1) when v(P2E)='vdd/2' fall=5
.meas tran even6 find v(even1) when v(P2E)='vdd/2' fall=6
.meas tran even7 find v(even1) when v(P2E)='vdd/2' fall=7
.meas tran even8 find v(even1) when v(P2E)='vdd/2' fall=8
.meas tran even9 find v(even1) when v(P2E)='vdd/2' fall=9
.meas tran even10 find v(even1) when v(P2E)='vdd/2' fall=10
.meas tran even11 find v(even1) when v(P2E)='vdd/2' fall=11
.meas tran even12 find v(even1) when v(P2E)='vdd/2' fall=12

* distance from the last level, mV
.meas tran error_odd3 param='abs(odd3 - odd12)*1000'
.meas tran error_odd4 param='abs(odd4 - odd12)*1000'
.meas tran error_even3 param='abs(even3 - even12)*1000'
.meas tran error_even4 param='abs(even4 - even12)*1000'
.meas tran step_odd param='(odd12 - odd11)*1000'
.meas tran step_even param='(even12 - even11)*1000'
.meas tran odd_minus_even param='(odd12 - even12)*1000'

* ripple within the last cycle
.meas tran vcmi_max max v(VCMI) from=112n to=122n
.meas tran vcmi_min min v(VCMI) from=112n to=122n
.meas tran ripple_mv param='(vcmi_max - vcmi_min)*1000'

* replica threshold and overdrive
.meas tran vth_replica find v(threshold) at=120n
.meas tran overdrive param='odd12 - vth_replica'

* clocked power over four cycles and leakage with the phases stopped
.meas tran clocked_current avg i(vgen) from=82n to=122n
.meas tran clocked_power_uw param='clocked_current*vdd*1e6'
.meas tran idle_current avg i(vgen) from=160n to=180n
.meas tran leakage_na param='idle_current*1e9'
.meas tran phases_idle max v(P1) from=150n to=180n

.end
