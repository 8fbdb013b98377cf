strongarm deadline latch behind the real phase generator
* ==============================================================================
* strongarm_deadline.sp    decision time against input near a threshold
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/netlist/phase_gen.spice
.include $ROOT/build/netlist/sample_switch.spice
.include $ROOT/build/netlist/mdac_caps.spice
.include $ROOT/build/netlist/strongarm.spice
.param vdd=1.2

* Boosted gates and dynamic latches float at DC, so rshunt gives the
* operating point a path to ground.
.option method=trap rshunt=1e12

* input of the two probed comparators: the threshold found by the search,
* then one offset a cycle once sweep is 1
.param odd_base=0.2 even_base=0.1 sweep=0

* supply, references and reset level
vsupply supply 0 {vdd}
rsupply supply supply_r 1
lsupply supply_r VDDA 1n
vground VSSA 0 0
vrefp refp_source 0 1.0
rrefp refp_source VREFP 50
vrefn refn_source 0 0.2
rrefn refn_source VREFN 50
vcmi vcmi_source 0 0.75
rcmi vcmi_source VCMI 50
xdecouple   VDDA  VSSA cap_cmim w=70u l=70u m=3
xdecouple_p VREFP VSSA cap_cmim w=70u l=70u m=3
xdecouple_n VREFN VSSA cap_cmim w=70u l=70u m=3
xdecouple_c VCMI  VSSA cap_cmim w=70u l=70u m=3

* clock and enable
vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclock clock_source CLK 50
venable enable_source 0 {vdd}
renable enable_source EN 50

xphase CLK EN P1 P1E P2 P2E STB1 STB2 DL1 DL2 AMP1 AMP2 ENR VDDA VSSA phase_gen

* Gates of the core that this bench leaves out: the Cf flip switches and
* vcmi_gen on P1 and P2, the DAC switches on DL, and the amplifier release.
xflip1_n VSSA P1 VSSA VSSA sg13_lv_nmos w=4.5u l=0.13u
xflip1_p VDDA P1 VDDA VDDA sg13_lv_pmos w=5u l=0.13u
xflip2_n VSSA P2 VSSA VSSA sg13_lv_nmos w=4.5u l=0.13u
xflip2_p VDDA P2 VDDA VDDA sg13_lv_pmos w=5u l=0.13u
xdac1_n  VSSA DL1 VSSA VSSA sg13_lv_nmos w=8.8u l=0.13u
xdac1_p  VDDA DL1 VDDA VDDA sg13_lv_pmos w=8u l=0.13u
xdac2_n  VSSA DL2 VSSA VSSA sg13_lv_nmos w=8.8u l=0.13u
xdac2_p  VDDA DL2 VDDA VDDA sg13_lv_pmos w=8u l=0.13u
xamp1_n  VSSA AMP1 VSSA VSSA sg13_lv_nmos w=1u l=0.13u
xamp1_p  VDDA AMP1 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xamp2_n  VSSA AMP2 VSSA VSSA sg13_lv_nmos w=1u l=0.13u
xamp2_p  VDDA AMP2 VDDA VDDA sg13_lv_pmos w=2u l=0.13u

* Offsets from the threshold, one a cycle, changed while the probe tracks.
* The first cycle settles the latches and is not read.
voffset_odd offset_odd 0 pwl(0 1e-2
+ 11.5n 1e-2 11.6n 1e-2   21.5n 1e-2 21.6n -1e-2   31.5n -1e-2 31.6n 3e-3
+ 41.5n 3e-3 41.6n -3e-3   51.5n -3e-3 51.6n 1e-3   61.5n 1e-3 61.6n -1e-3
+ 71.5n -1e-3 71.6n 3e-4   81.5n 3e-4 81.6n -3e-4   91.5n -3e-4 91.6n 1e-4
+ 101.5n 1e-4 101.6n -1e-4   111.5n -1e-4 111.6n 3e-5   121.5n 3e-5 121.6n -3e-5
+ 131.5n -3e-5 131.6n 1e-5   141.5n 1e-5 141.6n -1e-5   151.5n -1e-5 151.6n 3e-6
+ 161.5n 3e-6 161.6n -3e-6   171.5n -3e-6 171.6n 1e-6   181.5n 1e-6 181.6n -1e-6
+ 191.5n -1e-6 191.6n 3e-7   201.5n 3e-7 201.6n -3e-7)
voffset_even offset_even 0 pwl(0 1e-2
+ 16.5n 1e-2 16.6n 1e-2   26.5n 1e-2 26.6n -1e-2   36.5n -1e-2 36.6n 3e-3
+ 46.5n 3e-3 46.6n -3e-3   56.5n -3e-3 56.6n 1e-3   66.5n 1e-3 66.6n -1e-3
+ 76.5n -1e-3 76.6n 3e-4   86.5n 3e-4 86.6n -3e-4   96.5n -3e-4 96.6n 1e-4
+ 106.5n 1e-4 106.6n -1e-4   116.5n -1e-4 116.6n 3e-5   126.5n 3e-5 126.6n -3e-5
+ 136.5n -3e-5 136.6n 1e-5   146.5n 1e-5 146.6n -1e-5   156.5n -1e-5 156.6n 3e-6
+ 166.5n 3e-6 166.6n -3e-6   176.5n -3e-6 176.6n 1e-6   186.5n 1e-6 186.6n -1e-6
+ 196.5n -1e-6 196.6n 3e-7   206.5n 3e-7 206.6n -3e-7)

* Gates of the stages that are not probed, stages 1 and 3 on the odd lines
* and stage 4 on the even lines: per stage two sampling switches and two
* comparators.
xstage_trk1_n VSSA P1  VSSA VSSA sg13_lv_nmos w=20.4u l=0.13u
xstage_trk1_p VDDA P1  VDDA VDDA sg13_lv_pmos w=32.8u l=0.13u
xstage_smp1_n VSSA P1E VSSA VSSA sg13_lv_nmos w=35.2u l=0.13u
xstage_smp1_p VDDA P1E VDDA VDDA sg13_lv_pmos w=6.4u l=0.13u
xstage_stb1_n VSSA STB1 VSSA VSSA sg13_lv_nmos w=2.4u l=0.13u
xstage_stb1_p VDDA STB1 VDDA VDDA sg13_lv_pmos w=4.8u l=0.13u
xstage_dl1_n  VSSA DL1 VSSA VSSA sg13_lv_nmos w=8u l=0.13u
xstage_trk2_n VSSA P2  VSSA VSSA sg13_lv_nmos w=10.2u l=0.13u
xstage_trk2_p VDDA P2  VDDA VDDA sg13_lv_pmos w=16.4u l=0.13u
xstage_smp2_n VSSA P2E VSSA VSSA sg13_lv_nmos w=17.6u l=0.13u
xstage_smp2_p VDDA P2E VDDA VDDA sg13_lv_pmos w=3.2u l=0.13u
xstage_stb2_n VSSA STB2 VSSA VSSA sg13_lv_nmos w=1.2u l=0.13u
xstage_stb2_p VDDA STB2 VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u
xstage_dl2_n  VSSA DL2 VSSA VSSA sg13_lv_nmos w=4u l=0.13u

* stage sub-ADC with its sampling network, as in the stage
.subckt stage_probe VINP VINN VCMI VREFP VREFN TRK SMP STB DL OFFSET
+ HIGH_UP HIGH_DOWN LOW_UP LOW_DOWN VDDA VSSA base=0 scale=0
binp inp_source 0 v=0.6+({base}+{scale}*v(OFFSET))/2
binn inn_source 0 v=0.6-({base}+{scale}*v(OFFSET))/2
rinp inp_source VINP 50
rinn inn_source VINN 50
xsp  VINP TOPP VCMI BP1 BP2 BP3 BP4 BPF BKP TRK SMP VDDA VSSA sample_switch
xsn  VINN TOPN VCMI BN1 BN2 BN3 BN4 BNF BKN TRK SMP VDDA VSSA sample_switch
xcap TOPP TOPN BP1 BP2 BP3 BP4 BPF BN1 BN2 BN3 BN4 BNF VSSA mdac_caps
xhigh BKP BKN VREFN VREFP VREFN VREFN VREFN TRK SMP STB DL HIGH_UP HIGH_DOWN VDDA VSSA strongarm
xlow  BKP BKN VREFN VREFN VREFN VREFP VREFN TRK SMP STB DL LOW_UP LOW_DOWN VDDA VSSA strongarm
xup_n   VSSA HIGH_UP  VSSA VSSA sg13_lv_nmos w=1.7u l=0.13u
xup_p   VDDA HIGH_UP  VDDA VDDA sg13_lv_pmos w=2.5u l=0.13u
xdown_n VSSA LOW_DOWN VSSA VSSA sg13_lv_nmos w=1.7u l=0.13u
xdown_p VDDA LOW_DOWN VDDA VDDA sg13_lv_pmos w=2.5u l=0.13u
.ends

* flash with its sampling network, as in the flash
.subckt flash_probe VINP VINN VCMI VREFP VREFN TRK SMP STB DL OFFSET
+ LOW_UP LOW_DOWN MID_UP MID_DOWN HIGH_UP HIGH_DOWN VDDA VSSA base=0 scale=0
binp inp_source 0 v=0.6+({base}+{scale}*v(OFFSET))/2
binn inn_source 0 v=0.6-({base}+{scale}*v(OFFSET))/2
rinp inp_source VINP 50
rinn inn_source VINN 50
xsp  VINP TOPP VCMI BP1 BP2 BP3 BP4 BPF BKP TRK SMP VDDA VSSA sample_switch
xsn  VINN TOPN VCMI BN1 BN2 BN3 BN4 BNF BKN TRK SMP VDDA VSSA sample_switch
xcap TOPP TOPN BP1 BP2 BP3 BP4 BPF BN1 BN2 BN3 BN4 BNF VSSA mdac_caps
xlow  BKP BKN VREFP VREFN VREFN VREFP VREFN TRK SMP STB DL LOW_UP LOW_DOWN VDDA VSSA strongarm
xmid  BKP BKN VREFN VREFN VREFN VREFN VREFN TRK SMP STB DL MID_UP MID_DOWN VDDA VSSA strongarm
xhigh BKP BKN VREFN VREFP VREFP VREFN VREFN TRK SMP STB DL HIGH_UP HIGH_DOWN VDDA VSSA strongarm
.ends

* The high comparator of the flash (odd lines, slowest to decide) and of
* stage 2 (even lines, DL2) are probed.
xflash VINP_F VINN_F VCMI VREFP VREFN P1 P1E STB1 DL1 offset_odd fl_up fl_down fz_up fz_down odd_up odd_down
+ VDDA VSSA flash_probe base={odd_base} scale={sweep}
xhe VINP_HE VINN_HE VCMI VREFP VREFN P2 P2E STB2 DL2 offset_even even_up even_down he_low_up he_low_down
+ VDDA VSSA stage_probe base={even_base} scale={sweep}

.control
set step_limit = 5p

* Threshold of each probed comparator by bisection on a constant input,
* read from its second decision: the flash after the clock fall at 16 ns,
* stage 2 after the rise at 21 ns. A 5 ps step limit holds the sampled
* input within 1 uV from cycle to cycle, which 20 ps did not.
let odd_low = 0.19
let odd_high = 0.21
let even_low = 0.09
let even_high = 0.11
repeat 16
  let odd_middle = (odd_low + odd_high) / 2
  let even_middle = (even_low + even_high) / 2
  alterparam odd_base = $&odd_middle
  alterparam even_base = $&even_middle
  reset
  save odd_up odd_down even_up even_down
  tran 5p 25n 0 $step_limit
  meas tran odd_up_level find v(odd_up) at=19.9n
  meas tran odd_down_level find v(odd_down) at=19.9n
  meas tran even_up_level find v(even_up) at=24.9n
  meas tran even_down_level find v(even_down) at=24.9n
  if odd_up_level > odd_down_level
    let odd_high = odd_middle
  else
    let odd_low = odd_middle
  end
  if even_up_level > even_down_level
    let even_high = even_middle
  else
    let even_low = even_middle
  end
  destroy all
end
let odd_threshold = (odd_low + odd_high) / 2
let even_threshold = (even_low + even_high) / 2
let odd_threshold_mv = 1000 * odd_threshold
let even_threshold_mv = 1000 * even_threshold
echo "search_threshold_mv_odd = $&odd_threshold_mv"
echo "search_threshold_mv_even = $&even_threshold_mv"

* one offset a cycle from the threshold, 10 mV down to 0.3 uV on both sides
alterparam odd_base = $&odd_threshold
alterparam even_base = $&even_threshold
alterparam sweep = 1
reset
save vdda p1e p2e dl1 dl2 odd_up odd_down even_up even_down
save xflash.inp_source xflash.inn_source xhe.inp_source xhe.inn_source
tran 5p 217n 0 $step_limit
let odd_input = v(xflash.inp_source) - v(xflash.inn_source)
let even_input = v(xhe.inp_source) - v(xhe.inn_source)
let supply = v(vdda)
let odd_sample = v(p1e)
let even_sample = v(p2e)
let odd_deadline = v(dl1)
let even_deadline = v(dl2)
let odd_up_out = v(odd_up)
let odd_down_out = v(odd_down)
let even_up_out = v(even_up)
let even_down_out = v(even_down)
set filetype = binary
write deadline.raw supply odd_input odd_sample odd_deadline odd_up_out odd_down_out even_input even_sample even_deadline even_up_out even_down_out
.endc

.end
