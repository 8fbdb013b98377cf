* ammonite-pipe oxide stress bench
* ==============================================================================
* stress.sp    gate-oxide voltages of every MOS
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2
.include $ROOT/benches/fixture.spice
.model conv_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/conv_ctrl.vvp"]

* One full-scale sine period over the twelve cycles after start-up, so that
* every stage decides both ways and the DACs flip in both directions.
.param half_scale=0.2 start=80n period=120n

* power-up from zero, as in the ramp bench
vsupply vsupply 0 pwl(0 0 10n {vdd})
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)

* time-step markers
* Breakpoints every 50 ps from 0.35 to 1.3 ns after each clock edge, where
* the comparators strobe, taken from the ramp bench, which stopped with
* "timestep too small" when a step crossed a strobe edge.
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
vinput_p input_p_source 0 sin({input_cm} {half_scale} {1/period} {start})
vinput_n input_n_source 0 sin({input_cm} {-half_scale} {1/period} {start})

* solver settings of the ramp bench
.option method=trap rshunt=1e12 klu abstol=1e-10

* Every circuit node is saved, without the PSP internal nodes (gate, source
* and noise), which would triple the vectors. The oxide figures use the
* terminals of each device.
.save nointernals
.tran 100p 200n 0 35p uic

.control
* keep trtol at 7; the logic bridges would lower it to 1
set xtrtol=7
listing expand > listing.txt
run
set filetype=binary
write stress.raw
.endc

.end
