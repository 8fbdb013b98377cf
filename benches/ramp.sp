* ammonite-pipe ramp bench
* ==============================================================================
* ramp.sp    ramp conversion on transistors
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2
.include $ROOT/benches/fixture.spice
.model conv_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/conv_ctrl.vvp"]

* The ramp spans 128 sampling edges, the first in cycle 8, and runs 5 ns
* past each end so that no sample falls on a corner of it.
.param ramp_start=80.05n ramp_stop=1360.05n half_scale=0.2

* The macro powers up from zero: every node starts at 0 V (uic on .tran) and
* VDDA ramps in 10 ns, seven cycles before the first sample.
vsupply vsupply 0 pwl(0 0 10n {vdd})
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)

* time-step markers
* Each corner of these pulses is a breakpoint, every 50 ps from 0.35 to
* 1.3 ns after each clock edge, where the comparators strobe at the three
* corners, so that no time step crosses a strobe edge. A step across the
* odd strobe stopped the ramp with "timestep too small" (failure notes 54
* and 56). A repeating PWL clock with the same points glitched at one edge.
vmark_a mark_a 0 pulse(0 1 0.35n 50p 50p 50p 5n)
vmark_b mark_b 0 pulse(0 1 0.55n 50p 50p 50p 5n)
vmark_c mark_c 0 pulse(0 1 0.75n 50p 50p 50p 5n)
vmark_d mark_d 0 pulse(0 1 0.95n 50p 50p 50p 5n)
vmark_e mark_e 0 pulse(0 1 1.15n 50p 50p 50p 5n)
rmark_a mark_a 0 1k
rmark_b mark_b 0 1k
rmark_c mark_c 0 1k
rmark_d mark_d 0 1k
rmark_e mark_e 0 1k
venable enable_source 0 {vdd}
vinput_p input_p_source 0 pwl(0 {input_cm-half_scale} {ramp_start} {input_cm-half_scale}
+ {ramp_stop} {input_cm+half_scale})
vinput_n input_n_source 0 pwl(0 {input_cm+half_scale} {ramp_start} {input_cm+half_scale}
+ {ramp_stop} {input_cm-half_scale})

* Trapezoidal integration with a 30 ps step limit and trtol kept at 7 (the
* logic bridges would set 1), on the KLU solver. The other benches take
* 35 ps; at 35 ps the tt ramp stopped with "timestep too small" at an odd
* strobe, and at 30 ps it runs through (doc/failures.rst, note 78).
* The run starts from the power-up above, not from an operating point: the
* operating-point search on KLU failed in two mismatch samples, where
* boosted gates and dynamic latches float at DC. rshunt, which gives the
* other benches' operating point a path to ground, is kept. abstol is
* 1 nA: at the default 1 pA Newton never passed its current test on the
* step after the odd strobe in one cycle of the ff_hot ramp, at any step
* size, and at 0.1 nA the tt ramp stopped in the same way at 835.82 ns
* (doc/failures.rst, notes 54 and 76). make record-solver-ramp compares
* these settings with a 10 ps run.
.option method=trap rshunt=1e12 klu abstol=1e-9
.save v(input_p_source) v(input_n_source) v(xadc.xcore.r1p) v(xadc.xcore.r1n)
.tran 100p 1410n 0 30p uic

.control
* keep trtol at 7; the logic bridges would lower it to 1
set xtrtol=7
run
* stage-1 residue in the hold of cycle 70, an analog figure beside the counts;
* measured here, as a .meas line would make batch mode run the transient twice
let residue1 = 1000*(v(xadc.xcore.r1p)-v(xadc.xcore.r1n))
meas tran residue1_mv find residue1 at=709.8n
wrdata input.txt v(input_p_source)-v(input_n_source)
eprvcd dclk dsample valid dout5 dout4 dout3 dout2 dout1 dout0 > codes.vcd
.endc

.end
