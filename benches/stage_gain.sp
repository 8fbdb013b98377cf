* ammonite-pipe stage-1 residue bench
* ==============================================================================
* stage_gain.sp    stage-1 residue over six inputs and a hold
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2
.include $ROOT/benches/fixture.spice
.model conv_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/conv_ctrl.vvp"]

* One input a cycle from cycle 8 on, each changed at the rising edge while
* stage 1 tracks: -0.35, -0.15, -0.05, 0.05, 0.15, 0.35 and 0.3 V.
* The macro powers up from zero, as in the ramp bench: every node starts at
* 0 V (uic on .tran) and VDDA ramps in 10 ns, seven cycles before the first
* input. The operating-point search failed at slow transistors, 1.08 V and
* 85 C, where boosted gates and dynamic latches float at DC.
vsupply vsupply 0 pwl(0 0 10n {vdd})
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
venable enable_source 0 {vdd}
vinput_p input_p_source 0 pwl(0 0.425 90n 0.425 90.1n 0.525 100n 0.525 100.1n 0.575
+ 110n 0.575 110.1n 0.625 120n 0.625 120.1n 0.675 130n 0.675 130.1n 0.775 140n 0.775
+ 140.1n 0.75)
vinput_n input_n_source 0 pwl(0 0.775 90n 0.775 90.1n 0.675 100n 0.675 100.1n 0.625
+ 110n 0.625 110.1n 0.575 120n 0.575 120.1n 0.525 130n 0.525 130.1n 0.425 140n 0.425
+ 140.1n 0.45)

* flip, amplifier release and next-stage sampling edges of stage 1
aphase [xadc.xcore.p2 xadc.xcore.amp1 xadc.xcore.p2e] [dflip drelease dhold] probe_in

* rshunt gives every floating node a path to ground. Trapezoidal
* integration with a 35 ps step limit, trtol kept at 7 (the logic bridges
* would set 1) and the KLU solver, whose factoring takes a tenth of Sparse's
* on this circuit. abstol is 1 nA: at the default 1 pA, and in one trial at
* 0.1 nA, the run from the power-up stopped with "timestep too small"
* 0.59 ns after a falling clock edge, where the odd comparators decide, at
* fast transistors, 1.32 V and -40 C. make record-solver compares these
* settings with a 10 ps run.
.option method=trap rshunt=1e12 klu abstol=1e-9
.save v(vsupply) i(vsupply) v(input_p_source) v(input_n_source) v(xadc.xcore.r1p) v(xadc.xcore.r1n) v(xadc.xcore.r2p) v(xadc.xcore.r2n)
+ v(xadc.xcore.xstage1.topp) v(xadc.xcore.xstage1.topn)
.tran 100p 152n 0 35p uic

.control
* keep trtol at 7; the logic bridges would lower it to 1
set xtrtol=7
run
wrdata input.txt v(input_p_source)-v(input_n_source)
wrdata residue.txt v(xadc.xcore.r1p)-v(xadc.xcore.r1n)
wrdata common.txt (v(xadc.xcore.r1p)+v(xadc.xcore.r1n))/2
wrdata residue2.txt v(xadc.xcore.r2p)-v(xadc.xcore.r2n)
wrdata common2.txt (v(xadc.xcore.r2p)+v(xadc.xcore.r2n))/2
wrdata top.txt v(xadc.xcore.xstage1.topp)-v(xadc.xcore.xstage1.topn)
eprvcd dclk dsample dflip drelease dhold > phases.vcd

* supply power over the seven measured cycles
let supply_power = -v(vsupply)*i(vsupply)
meas tran supply_w avg supply_power from=82n to=152n
let supply_mw = 1000*supply_w
print supply_mw
.endc

.end
