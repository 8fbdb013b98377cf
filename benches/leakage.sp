* ammonite-pipe power-down bench
* ==============================================================================
* leakage.sp    supply current powered down, clock stopped
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2
.include $ROOT/benches/fixture.spice
.model conv_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/conv_ctrl.vvp"]

* clock, three sources in series
* The clock runs 11 cycles and stops low at 105 ns before EN falls at 120 ns.
* It runs again from 360 ns, EN falls at 482.5 ns in a high half with the
* clock still running, and the clock stops high at 500 ns.
vclock_first  clock_source clock_second pulse(0 {vdd} 0 100p 100p 4.9n 10n 11)
vclock_second clock_second clock_stop   pulse(0 {vdd} 360n 100p 100p 4.9n 10n 14)
vclock_stop   clock_stop   0            pwl(0 0 500n 0 500.1n {vdd})
venable enable_source 0 pwl(0 {vdd} 120n {vdd} 120.1n 0 355n 0 355.1n {vdd} 482.5n {vdd} 482.6n 0)
vsupply vsupply 0 {vdd}
vinput_p input_p_source 0 {input_cm+0.1}
vinput_n input_n_source 0 {input_cm-0.1}

* converting current in both runs
.meas tran clocked_first  avg i(vsupply) from=40n  to=100n
.meas tran clocked_second avg i(vsupply) from=400n to=480n
.meas tran clocked_ua param='-0.5e6*(clocked_first+clocked_second)'

* idle current 130 ns after each power-down
.meas tran idle_stopped avg i(vsupply) from=250n to=350n
.meas tran idle_running avg i(vsupply) from=630n to=730n
.meas tran idle_stopped_ua param='-1e6*idle_stopped'
.meas tran idle_running_ua param='-1e6*idle_running'
.meas tran idle_ua param='max(idle_stopped_ua, idle_running_ua)'

* registered enable in each idle window
.meas tran enr_stopped_v max v(xadc.enr) from=250n to=350n
.meas tran enr_running_v max v(xadc.enr) from=630n to=730n

* Boosted gates and dynamic latches float at DC, so rshunt gives the
* operating point a path to ground. Trapezoidal integration with a 35 ps
* step limit, trtol kept at 7 (the logic bridges would set 1) and the KLU
* solver, whose factoring takes a tenth of Sparse's on this circuit. make
* record-solver compares these settings with a 10 ps run.
.option method=trap rshunt=1e12 klu
.save i(vsupply) v(xadc.enr)
.tran 100p 730n 0 35p

.control
* keep trtol at 7; the logic bridges would lower it to 1
set xtrtol=7
.endc

.end
