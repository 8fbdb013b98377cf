* ammonite-pipe stage chain bench
* ==============================================================================
* stages.sp    residues of stages 1 to 4, each behind its predecessor
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2
.include $ROOT/benches/fixture.spice
.model conv_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/conv_ctrl.vvp"]

* stage-1 common mode
* make record-stages runs this deck a second time with the input common
* mode moved, which moves the common mode that stage 2 samples.
.param stage1_shift=0

* power-up from zero, as in the ramp bench
vsupply vsupply 0 pwl(0 0 10n {vdd})
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
venable enable_source 0 {vdd}

* One input a cycle from cycle 8 on, changed at each rising edge while
* stage 1 tracks, so that every stage sees residues spread over its range.
vinput input 0 pwl(0 -0.35 90n -0.35 90.1n -0.25 100n -0.25 100.1n -0.15
+ 110n -0.15 110.1n -0.07 120n -0.07 120.1n -0.02 130n -0.02 130.1n 0.03
+ 140n 0.03 140.1n 0.08 150n 0.08 150.1n 0.18 160n 0.18 160.1n 0.28
+ 170n 0.28 170.1n 0.37)
rinput input 0 1k
binput_p input_p_source 0 v={input_cm+stage1_shift+v(input)/2}
binput_n input_n_source 0 v={input_cm+stage1_shift-v(input)/2}

.option method=trap rshunt=1e12 klu abstol=1e-10
.save v(input) v(xadc.xcore.p1e) v(xadc.xcore.p2e) v(xadc.xcore.amp1) v(xadc.xcore.amp2)
+ v(xadc.xcore.r1p) v(xadc.xcore.r1n) v(xadc.xcore.r2p) v(xadc.xcore.r2n)
+ v(xadc.xcore.r3p) v(xadc.xcore.r3n) v(xadc.xcore.r4p) v(xadc.xcore.r4n)
+ v(xadc.xcore.xstage1.xamp.x) v(xadc.xcore.xstage1.xamp.y) v(xadc.xcore.xstage2.xamp.x) v(xadc.xcore.xstage2.xamp.y)
+ v(xadc.xcore.xstage3.xamp.x) v(xadc.xcore.xstage3.xamp.y) v(xadc.xcore.xstage4.xamp.x) v(xadc.xcore.xstage4.xamp.y)
+ v(xadc.d1up) v(xadc.d1dn) v(xadc.d2up) v(xadc.d2dn) v(xadc.d3up) v(xadc.d3dn) v(xadc.d4up) v(xadc.d4dn)
.tran 100p 198n 0 35p uic

.control
* keep trtol at 7; the logic bridges would lower it to 1
set xtrtol=7
run

* one time column and a header of names for ammonite/stages.py
let p1e = v(xadc.xcore.p1e)
let p2e = v(xadc.xcore.p2e)
let amp1 = v(xadc.xcore.amp1)
let amp2 = v(xadc.xcore.amp2)
let out1p = v(xadc.xcore.r1p)
let out1n = v(xadc.xcore.r1n)
let out2p = v(xadc.xcore.r2p)
let out2n = v(xadc.xcore.r2n)
let out3p = v(xadc.xcore.r3p)
let out3n = v(xadc.xcore.r3n)
let out4p = v(xadc.xcore.r4p)
let out4n = v(xadc.xcore.r4n)
let x1 = v(xadc.xcore.xstage1.xamp.x)
let y1 = v(xadc.xcore.xstage1.xamp.y)
let x2 = v(xadc.xcore.xstage2.xamp.x)
let y2 = v(xadc.xcore.xstage2.xamp.y)
let x3 = v(xadc.xcore.xstage3.xamp.x)
let y3 = v(xadc.xcore.xstage3.xamp.y)
let x4 = v(xadc.xcore.xstage4.xamp.x)
let y4 = v(xadc.xcore.xstage4.xamp.y)
let up1 = v(xadc.d1up)
let down1 = v(xadc.d1dn)
let up2 = v(xadc.d2up)
let down2 = v(xadc.d2dn)
let up3 = v(xadc.d3up)
let down3 = v(xadc.d3dn)
let up4 = v(xadc.d4up)
let down4 = v(xadc.d4dn)
set wr_singlescale
set wr_vecnames
wrdata stages.txt input p1e p2e amp1 amp2 out1p out1n x1 y1 up1 down1 out2p out2n x2 y2 up2 down2 out3p out3n x3 y3 up3 down3 out4p out4n x4 y4 up4 down4
.endc

.end
