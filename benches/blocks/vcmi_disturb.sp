vcmi_gen under inputs that step between cycles
* ==============================================================================
* vcmi_disturb.sp    vcmi_gen under full-scale input steps
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/netlist/vcmi_gen.spice
.include $ROOT/build/netlist/sample_switch.spice
.include $ROOT/build/netlist/mdac_caps.spice
.include $ROOT/build/netlist/phase_gen.spice
.param vdd=1.2
.option method=trap

* supply
vsup vsup 0 {vdd}
rsup vsup vsup_l 1
lsup vsup_l VDDA 1n
vss VSSA 0 0

* references through 50 ohm onto the core's decoupling
vrefp refp_src 0 1.0
rrefp refp_src VREFP 50
vrefn refn_src 0 0.2
rrefn refn_src VREFN 50
xdecouple_p VREFP VSSA cap_cmim w=70u l=70u m=3
xdecouple_n VREFN VSSA cap_cmim w=70u l=70u m=3

* phases from phase_gen, clock rising at 2 ns
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_src CLK 50
ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
ren en_src EN 50
xphase CLK EN P1 P1E P2 P2E STB1 STB2 DL1 DL2 AMP1 AMP2 ENR VDDA VSSA phase_gen

* generator
vgen VDDA vdda_gen 0
xgen VCMI P1 P2 ENR VREFP VREFN vdda_gen VSSA vcmi_gen

* inputs
* Each input holds +0.4 V differential for thirteen cycles, then swings
* between +0.4 V and -0.4 V every cycle, stepping while its stage holds.
* The even inputs, like a residue, also move their common mode by 80 mV.
vodd_p odd_p_src 0 pulse(0.8 0.4 129n 100p 100p 9.9n 20n)
vodd_n odd_n_src 0 pulse(0.4 0.8 129n 100p 100p 9.9n 20n)
veven_p even_p_src 0 pulse(0.84 0.36 124n 100p 100p 9.9n 20n)
veven_n even_n_src 0 pulse(0.44 0.76 124n 100p 100p 9.9n 20n)
rodd_p odd_p_src input_odd_p 50
rodd_n odd_n_src input_odd_n 50
reven_p even_p_src input_even_p 50
reven_n even_n_src input_even_n 50

* top-plate load
* Stages 1, 3 and the flash sample on P1E, stages 2 and 4 on P2E, each
* through its own switches onto its own MDAC array. The top plates float
* through the hold and keep their charge, as in the stage.
xstage1_p input_odd_p top_stage1_p VCMI b1_stage1_p b2_stage1_p b3_stage1_p b4_stage1_p bf_stage1_p bk_stage1_p P1 P1E VDDA VSSA sample_switch
xstage1_n input_odd_n top_stage1_n VCMI b1_stage1_n b2_stage1_n b3_stage1_n b4_stage1_n bf_stage1_n bk_stage1_n P1 P1E VDDA VSSA sample_switch
xstage1_caps top_stage1_p top_stage1_n b1_stage1_p b2_stage1_p b3_stage1_p b4_stage1_p bf_stage1_p b1_stage1_n b2_stage1_n b3_stage1_n b4_stage1_n bf_stage1_n VSSA mdac_caps
cstage1_gate_p top_stage1_p VSSA 30f
cstage1_gate_n top_stage1_n VSSA 30f
cstage1_comparator_p bk_stage1_p VSSA 40f
cstage1_comparator_n bk_stage1_n VSSA 40f
xstage3_p input_odd_p top_stage3_p VCMI b1_stage3_p b2_stage3_p b3_stage3_p b4_stage3_p bf_stage3_p bk_stage3_p P1 P1E VDDA VSSA sample_switch
xstage3_n input_odd_n top_stage3_n VCMI b1_stage3_n b2_stage3_n b3_stage3_n b4_stage3_n bf_stage3_n bk_stage3_n P1 P1E VDDA VSSA sample_switch
xstage3_caps top_stage3_p top_stage3_n b1_stage3_p b2_stage3_p b3_stage3_p b4_stage3_p bf_stage3_p b1_stage3_n b2_stage3_n b3_stage3_n b4_stage3_n bf_stage3_n VSSA mdac_caps
cstage3_gate_p top_stage3_p VSSA 30f
cstage3_gate_n top_stage3_n VSSA 30f
cstage3_comparator_p bk_stage3_p VSSA 40f
cstage3_comparator_n bk_stage3_n VSSA 40f
xflash_p input_odd_p top_flash_p VCMI b1_flash_p b2_flash_p b3_flash_p b4_flash_p bf_flash_p bk_flash_p P1 P1E VDDA VSSA sample_switch
xflash_n input_odd_n top_flash_n VCMI b1_flash_n b2_flash_n b3_flash_n b4_flash_n bf_flash_n bk_flash_n P1 P1E VDDA VSSA sample_switch
xflash_caps top_flash_p top_flash_n b1_flash_p b2_flash_p b3_flash_p b4_flash_p bf_flash_p b1_flash_n b2_flash_n b3_flash_n b4_flash_n bf_flash_n VSSA mdac_caps
cflash_gate_p top_flash_p VSSA 30f
cflash_gate_n top_flash_n VSSA 30f
cflash_comparator_p bk_flash_p VSSA 40f
cflash_comparator_n bk_flash_n VSSA 40f
xstage2_p input_even_p top_stage2_p VCMI b1_stage2_p b2_stage2_p b3_stage2_p b4_stage2_p bf_stage2_p bk_stage2_p P2 P2E VDDA VSSA sample_switch
xstage2_n input_even_n top_stage2_n VCMI b1_stage2_n b2_stage2_n b3_stage2_n b4_stage2_n bf_stage2_n bk_stage2_n P2 P2E VDDA VSSA sample_switch
xstage2_caps top_stage2_p top_stage2_n b1_stage2_p b2_stage2_p b3_stage2_p b4_stage2_p bf_stage2_p b1_stage2_n b2_stage2_n b3_stage2_n b4_stage2_n bf_stage2_n VSSA mdac_caps
cstage2_gate_p top_stage2_p VSSA 30f
cstage2_gate_n top_stage2_n VSSA 30f
cstage2_comparator_p bk_stage2_p VSSA 40f
cstage2_comparator_n bk_stage2_n VSSA 40f
xstage4_p input_even_p top_stage4_p VCMI b1_stage4_p b2_stage4_p b3_stage4_p b4_stage4_p bf_stage4_p bk_stage4_p P2 P2E VDDA VSSA sample_switch
xstage4_n input_even_n top_stage4_n VCMI b1_stage4_n b2_stage4_n b3_stage4_n b4_stage4_n bf_stage4_n bk_stage4_n P2 P2E VDDA VSSA sample_switch
xstage4_caps top_stage4_p top_stage4_n b1_stage4_p b2_stage4_p b3_stage4_p b4_stage4_p bf_stage4_p b1_stage4_n b2_stage4_n b3_stage4_n b4_stage4_n bf_stage4_n VSSA mdac_caps
cstage4_gate_p top_stage4_p VSSA 30f
cstage4_gate_n top_stage4_n VSSA 30f
cstage4_comparator_p bk_stage4_p VSSA 40f
cstage4_comparator_n bk_stage4_n VSSA 40f
.ic v(VCMI)=0

.tran 10p 305n 0 50p uic
.save v(VCMI) v(P1E) v(P2E) i(vgen)

.control
run

* VCMI at the sampling edges of cycles 1 to 30
* The dotted name keeps the per-edge reads out of the figures that make sim lists.
let odd = vector(30)
let even = vector(30)
let k = 0
while k < 30
  let n = k + 1
  let edge.level = -1
  meas tran edge.level find v(VCMI) when v(P1E)=0.6 fall=$&n
  let odd[k] = edge.level
  let edge.level = -1
  meas tran edge.level find v(VCMI) when v(P2E)=0.6 fall=$&n
  let even[k] = edge.level
  let k = k + 1
end
let missing_reads = (vecmin(odd) lt 0) + (vecmin(even) lt 0)

* spread while the inputs step, against the steady level before
let odd_steady = odd[12]
let even_steady = even[12]
let odd_stepping = odd[16,29]
let even_stepping = even[16,29]
let odd_spread_mv = (vecmax(odd_stepping) - vecmin(odd_stepping)) * 1e3
let even_spread_mv = (vecmax(even_stepping) - vecmin(even_stepping)) * 1e3
let odd_shift_mv = (mean(odd_stepping) - odd_steady) * 1e3
let even_shift_mv = (mean(even_stepping) - even_steady) * 1e3
let step_before_mv = (odd[12] - odd[11]) * 1e3

print missing_reads odd_steady even_steady step_before_mv
print odd_spread_mv even_spread_mv odd_shift_mv even_shift_mv
.endc

.end
