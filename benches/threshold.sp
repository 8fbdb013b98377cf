* ammonite-pipe decision-deadline bench
* ==============================================================================
* threshold.sp    stage-1 input at and beside each comparator threshold
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2
.include $ROOT/benches/fixture.spice
.model conv_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/conv_ctrl.vvp"]

* One input a cycle from cycle 8 on: 0.0999, 0.1, 0.1001, -0.0999, -0.1 and
* -0.1001 V, each changed at the rising edge while stage 1 tracks.
vsupply vsupply 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
venable enable_source 0 {vdd}
vinput_p input_p_source 0 pwl(0 0.64995 90n 0.64995 90.1n 0.65 100n 0.65 100.1n 0.65005
+ 110n 0.65005 110.1n 0.55005 120n 0.55005 120.1n 0.55 130n 0.55 130.1n 0.54995)
vinput_n input_n_source 0 pwl(0 0.55005 90n 0.55005 90.1n 0.55 100n 0.55 100.1n 0.54995
+ 110n 0.54995 110.1n 0.64995 120n 0.64995 120.1n 0.65 130n 0.65 130.1n 0.65005)

* Boosted gates and dynamic latches float at DC, so rshunt gives the
* operating point a path to ground. Trapezoidal integration with a 35 ps
* step limit, trtol kept at 7 (the logic bridges would set 1) and the KLU
* solver, whose factoring takes a tenth of Sparse's on this circuit. make
* record-solver compares these settings with a 10 ps run.
.option method=trap rshunt=1e12 klu
.save v(input_p_source) v(input_n_source)
.tran 100p 180n 0 35p

.control
* keep trtol at 7; the logic bridges would lower it to 1
set xtrtol=7
run
wrdata input.txt v(input_p_source)-v(input_n_source)
eprvcd dclk dsample valid dout5 dout4 dout3 dout2 dout1 dout0 > codes.vcd
.endc

.end
