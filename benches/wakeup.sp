* ammonite-pipe wake-up bench
* ==============================================================================
* wakeup.sp    supply ramp, enable, disable mid-conversion, held power-down
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2
.include $ROOT/benches/fixture.spice
.model conv_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/conv_ctrl.vvp"]

* With held = 0, VDDA ramps in 50 ns with EN low and the clock running, EN
* rises at 102 ns, falls mid-conversion at 402 ns and rises again three
* cycles later. With held = 1 the run starts from the operating point with
* VDDA up and EN low, the state that any power-down settles to however long
* it lasts, and EN rises at 12 ns. ammonite/wakeup.py runs both, the second
* cut at 332 ns.
.param held=0 ramped={1-held}
.param amplitude=0.35 frequency=2.3meg

vsupply vsupply 0 pwl(0 {held*vdd} 50n {vdd})
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
venable      enable_source enable_held pwl(0 0 102n 0 102.1n {ramped*vdd} 402n {ramped*vdd} 402.1n 0
+ 432n 0 432.1n {ramped*vdd})
venable_held enable_held   0           pwl(0 0 12n 0 12.1n {held*vdd})
vinput_p input_p_source 0 sin({input_cm} {amplitude/2} {frequency})
vinput_n input_n_source 0 sin({input_cm} {-amplitude/2} {frequency})

* Boosted gates and dynamic latches float at DC, so rshunt gives the
* operating point a path to ground. Trapezoidal integration with a 35 ps
* step limit, trtol kept at 7 (the logic bridges would set 1) and the KLU
* solver, whose factoring takes a tenth of Sparse's on this circuit. make
* record-solver compares these settings with a 10 ps run.
.option method=trap rshunt=1e12 klu
.save v(input_p_source) v(input_n_source) v(xadc.xcore.vcmi)
.tran 100p 552n 0 35p

.control
* keep trtol at 7; the logic bridges would lower it to 1
set xtrtol=7
run
wrdata input.txt v(input_p_source)-v(input_n_source)
wrdata vcmi.txt v(xadc.xcore.vcmi)
eprvcd dclk denable dsample valid dout5 dout4 dout3 dout2 dout1 dout0 > codes.vcd
.endc

.end
