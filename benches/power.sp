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

* Boosted gates and dynamic latches float at DC, so rshunt gives the
* operating point a path to ground. Gear with a 35 ps step limit and the
* trtol of 1 that the logic bridges set, because a looser step control lets a
* step jump the comparator strobe and the run stops with "timestep too
* small". The settings are compared with a finer run by make record-solver.
.option method=gear rshunt=1e12
.save i(vsupply)
.tran 100p 400n 0 35p

.end
