* ammonite-pipe power bench
* ==============================================================================
* power.sp    analog supply power at 100 MS/s
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2
.include $ROOT/benches/fixture.spice
.model conv_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/conv_ctrl.vvp"]

* Full-scale sine, 3 periods in the 32 measured conversions
.param amplitude=0.39 frequency={3/320n}

vsupply vsupply 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
venable enable_source 0 {vdd}
vinput_p input_p_source 0 sin({input_cm} {amplitude/2} {frequency})
vinput_n input_n_source 0 sin({input_cm} {-amplitude/2} {frequency})

* supply power over 32 whole cycles after wake-up
.meas tran supply_current avg i(vsupply) from=80n to=400n
.meas tran least_current min i(vsupply) from=80n to=400n
.meas tran analog_mw param='-1000*vdd*supply_current'
.meas tran peak_ma param='-1000*least_current'

* Power delivered by the reference pins, printed beside the row's VDDA figure.
* The DAC and the reset level draw their charge from VREFP and VREFN.
.meas tran refp_current avg i(vref_p) from=80n to=400n
.meas tran refn_current avg i(vref_n) from=80n to=400n
.meas tran reference_mw param='-1000*(vref_high*refp_current+vref_low*refn_current)'

* Boosted gates and dynamic latches float at DC, so rshunt gives the
* operating point a path to ground. Trapezoidal integration with a 35 ps
* step limit, trtol kept at 7 (the logic bridges would set 1) and the KLU
* solver, whose factoring takes a tenth of Sparse's on this circuit. make
* record-solver compares these settings with a 10 ps run.
.option method=trap rshunt=1e12 klu
.save i(vsupply) i(vref_p) i(vref_n)
.tran 100p 400n 0 35p

.control
* keep trtol at 7; the logic bridges would lower it to 1
set xtrtol=7
.endc

.end
