* ammonite-pipe supply-rejection bench
* ==============================================================================
* supply.sp    DC conversion under a square supply ripple
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2
.include $ROOT/benches/fixture.spice
.model conv_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/conv_ctrl.vvp"]

* 24 mVpp at 7.3 MHz with 1 ns edges; 28 conversions cover two periods.
* The input sits in the middle of code 55.
.param ripple=24m ripple_period={1/7.3meg} dc_input=0.29375

vsupply vsupply 0 pulse({vdd-ripple/2} {vdd+ripple/2} 40n 1n 1n {ripple_period/2-1n} {ripple_period})
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
venable enable_source 0 {vdd}
vinput_p input_p_source 0 {input_cm+dc_input/2}
vinput_n input_n_source 0 {input_cm-dc_input/2}

* Boosted gates and dynamic latches float at DC, so rshunt gives the
* operating point a path to ground. Trapezoidal integration with a 35 ps
* step limit, trtol kept at 7 (the logic bridges would set 1) and the KLU
* solver, whose factoring takes a tenth of Sparse's on this circuit. make
* record-solver compares these settings with a 10 ps run.
.option method=trap rshunt=1e12 klu
.save v(input_p_source) v(input_n_source) v(VDDA)
.tran 100p 400n 0 35p

.control
* keep trtol at 7; the logic bridges would lower it to 1
set xtrtol=7
run
* ripple as it reaches the macro; measured here, as a .meas line would make
* batch mode run the transient twice
meas tran supply_pp pp v(vdda) from=80n to=360n
wrdata input.txt v(input_p_source)-v(input_n_source)
eprvcd dclk dsample valid dout5 dout4 dout3 dout2 dout1 dout0 > codes.vcd
.endc

.end
