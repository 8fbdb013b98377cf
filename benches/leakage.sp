* ammonite-pipe power-down bench
* ==============================================================================
* leakage.sp    supply current with EN and CLK low
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2
.include $ROOT/benches/fixture.spice
.model conv_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/conv_ctrl.vvp"]

* Clocked for 15 cycles, then EN falls and the clock stops low at 160 ns.
* The idle current is taken from 200 ns after the stop.
vsupply vsupply 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n 16)
venable enable_source 0 pwl(0 {vdd} 150n {vdd} 150.1n 0)
vinput_p input_p_source 0 {input_cm+0.1}
vinput_n input_n_source 0 {input_cm-0.1}

.meas tran clocked_current avg i(vsupply) from=40n to=140n
.meas tran idle_current avg i(vsupply) from=360n to=560n
.meas tran clocked_ua param='-1e6*clocked_current'
.meas tran idle_ua param='-1e6*idle_current'

* Boosted gates and dynamic latches float at DC, so rshunt gives the
* operating point a path to ground. Trapezoidal integration with a 35 ps
* step limit, trtol kept at 7 (the logic bridges would set 1) and the KLU
* solver, whose factoring takes a tenth of Sparse's on this circuit. make
* record-solver compares these settings with a 10 ps run.
.option method=trap rshunt=1e12 klu
.save i(vsupply)
.tran 100p 560n 0 35p

.control
* keep trtol at 7; the logic bridges would lower it to 1
set xtrtol=7
.endc

.end
