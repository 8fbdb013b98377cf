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

* power at each pin over 32 whole cycles after wake-up
* The DAC and the reset level draw their charge from VREFP and VREFN, so the
* row reads the sum of the three pins.
.meas tran vdda_w  avg par('-v(VDDA)*i(vsupply)')  from=80n to=400n
.meas tran vrefp_w avg par('-v(VREFP)*i(vref_p)')  from=80n to=400n
.meas tran vrefn_w avg par('-v(VREFN)*i(vref_n)')  from=80n to=400n
.meas tran least_current min i(vsupply) from=80n to=400n
.meas tran vdda_mw   param='1000*vdda_w'
.meas tran vrefp_mw  param='1000*vrefp_w'
.meas tran vrefn_mw  param='1000*vrefn_w'
.meas tran analog_mw param='1000*(vdda_w+vrefp_w+vrefn_w)'
.meas tran peak_ma   param='-1000*least_current'

* Boosted gates and dynamic latches float at DC, so rshunt gives the
* operating point a path to ground. Trapezoidal integration with a 35 ps
* step limit, trtol kept at 7 (the logic bridges would set 1) and the KLU
* solver, whose factoring takes a tenth of Sparse's on this circuit. make
* record-solver compares these settings with a 10 ps run.
.option method=trap rshunt=1e12 klu
.save i(vsupply) i(vref_p) i(vref_n) v(VDDA) v(VREFP) v(VREFN)
.tran 100p 400n 0 35p

.control
* keep trtol at 7; the logic bridges would lower it to 1
set xtrtol=7
.endc

.end
