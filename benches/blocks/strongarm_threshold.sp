strongarm thresholds behind the real phase generator
* ==============================================================================
* strongarm_threshold.sp    comparator thresholds and deadlines behind phase_gen
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/netlist/phase_gen.spice
.include $ROOT/build/netlist/sample_switch.spice
.include $ROOT/build/netlist/mdac_caps.spice
.include $ROOT/build/netlist/strongarm.spice
.param vdd=1.2
.csparam half_supply={vdd/2}

* Boosted gates and dynamic latches float at DC, so rshunt gives the
* operating point a path to ground.
.option method=trap rshunt=1e12

* differential inputs, moved by the search
.param vid_hi=0.1 vid_lo=-0.1 vid_fh=0.2 vid_fz=0 vid_fl=-0.2
.param vid_hi_even=0.1 vid_lo_even=-0.1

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

* stage sub-ADC with its sampling network, as in the stage
.subckt stage_probe VINP VINN VCMI VREFP VREFN TRK SMP STB DL
+ HIGH_UP HIGH_DOWN LOW_UP LOW_DOWN VDDA VSSA vid=0
vinp inp_source 0 {0.6+vid/2}
vinn inn_source 0 {0.6-vid/2}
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
* Its input steps between odd cycles, for the high, middle and low
* comparator in turn.
.subckt flash_probe VINP VINN VCMI VREFP VREFN TRK SMP STB DL
+ LOW_UP LOW_DOWN MID_UP MID_DOWN HIGH_UP HIGH_DOWN VDDA VSSA first=0 second=0 third=0
vinp inp_source 0 pwl(0 {0.6+first/2} 20.5n {0.6+first/2} 20.6n {0.6+second/2}
+ 30.5n {0.6+second/2} 30.6n {0.6+third/2})
vinn inn_source 0 pwl(0 {0.6-first/2} 20.5n {0.6-first/2} 20.6n {0.6-second/2}
+ 30.5n {0.6-second/2} 30.6n {0.6-third/2})
rinp inp_source VINP 50
rinn inn_source VINN 50
xsp  VINP TOPP VCMI BP1 BP2 BP3 BP4 BPF BKP TRK SMP VDDA VSSA sample_switch
xsn  VINN TOPN VCMI BN1 BN2 BN3 BN4 BNF BKN TRK SMP VDDA VSSA sample_switch
xcap TOPP TOPN BP1 BP2 BP3 BP4 BPF BN1 BN2 BN3 BN4 BNF VSSA mdac_caps
xlow  BKP BKN VREFP VREFN VREFN VREFP VREFN TRK SMP STB DL LOW_UP LOW_DOWN VDDA VSSA strongarm
xmid  BKP BKN VREFN VREFN VREFN VREFN VREFN TRK SMP STB DL MID_UP MID_DOWN VDDA VSSA strongarm
xhigh BKP BKN VREFN VREFP VREFP VREFN VREFN TRK SMP STB DL HIGH_UP HIGH_DOWN VDDA VSSA strongarm
.ends

* Stage 1, stage 3 and the flash on the odd lines, stages 2 and 4 on the
* even lines, so that each line drives exactly the comparators and switches
* it drives in the core.
xhi VINP_HI VINN_HI VCMI VREFP VREFN P1 P1E STB1 DL1 hi_up hi_down hi_low_up hi_low_down
+ VDDA VSSA stage_probe vid={vid_hi}
xlo VINP_LO VINN_LO VCMI VREFP VREFN P1 P1E STB1 DL1 lo_high_up lo_high_down lo_up lo_down
+ VDDA VSSA stage_probe vid={vid_lo}
xflash VINP_F VINN_F VCMI VREFP VREFN P1 P1E STB1 DL1 fl_up fl_down fz_up fz_down fh_up fh_down
+ VDDA VSSA flash_probe first={vid_fh} second={vid_fz} third={vid_fl}
xhe VINP_HE VINN_HE VCMI VREFP VREFN P2 P2E STB2 DL2 hi_even_up hi_even_down he_low_up he_low_down
+ VDDA VSSA stage_probe vid={vid_hi_even}
xle VINP_LE VINN_LE VCMI VREFP VREFN P2 P2E STB2 DL2 le_high_up le_high_down lo_even_up lo_even_down
+ VDDA VSSA stage_probe vid={vid_lo_even}

.control
set step_limit = 50p
set names     = ( hi lo fh fz fl hi_even lo_even )
set probes    = ( xhi xlo xflash xflash xflash xhe xle )
set latches   = ( xhi.xhigh xlo.xlow xflash.xhigh xflash.xmid xflash.xlow xhe.xhigh xle.xlow )
set samples   = ( p1e p1e p1e p1e p1e p2e p2e )
set strobes   = ( stb1 stb1 stb1 stb1 stb1 stb2 stb2 )
set deadlines = ( dl1 dl1 dl1 dl1 dl1 dl2 dl2 )

* Every comparator decides once before the cycle that is read, because its
* drain nodes keep the asymmetry of the operating point through the first
* reset. Stages 1 and 3 and the high flash comparator are read after the
* clock fall at 16 ns, stages 2 and 4 after the rise at 21 ns, and the middle
* and low flash comparators after the falls at 26 and 36 ns, each just before
* its strobe is released.
let nominal    = vector(7)
let nominal[0] = 0.1
let nominal[1] = -0.1
let nominal[2] = 0.2
let nominal[3] = 0
let nominal[4] = -0.2
let nominal[5] = 0.1
let nominal[6] = -0.1
let window_start    = vector(7)
let window_start[0] = 16e-9
let window_start[1] = 16e-9
let window_start[2] = 16e-9
let window_start[3] = 26e-9
let window_start[4] = 36e-9
let window_start[5] = 21e-9
let window_start[6] = 21e-9
let sample_start = window_start - 4e-9
let read_time = window_start + 3.9e-9
let span = 0.04
let low = nominal - span
let high = nominal + span
let middle = nominal

* bisection on all seven comparators at once
repeat 9
  let middle = (low + high) / 2
  let m0 = middle[0]
  let m1 = middle[1]
  let m2 = middle[2]
  let m3 = middle[3]
  let m4 = middle[4]
  let m5 = middle[5]
  let m6 = middle[6]
  alterparam vid_hi = $&m0
  alterparam vid_lo = $&m1
  alterparam vid_fh = $&m2
  alterparam vid_fz = $&m3
  alterparam vid_fl = $&m4
  alterparam vid_hi_even = $&m5
  alterparam vid_lo_even = $&m6
  reset
  save $latches[1].out_p $latches[1].out_n $latches[2].out_p $latches[2].out_n
  save $latches[3].out_p $latches[3].out_n $latches[4].out_p $latches[4].out_n
  save $latches[5].out_p $latches[5].out_n $latches[6].out_p $latches[6].out_n
  save $latches[7].out_p $latches[7].out_n
  tran 10p 40n 0 $step_limit
  let index = 0
  foreach name $names
    let slot = index + 1
    set latch = $latches[$&slot]
    let at_time = read_time[index]
    meas tran latch_p find v({$latch}.out_p) at=$&at_time
    meas tran latch_n find v({$latch}.out_n) at=$&at_time
    if latch_p > latch_n
      let high[index] = middle[index]
    else
      let low[index] = middle[index]
    end
    let index = index + 1
  end
  destroy all
end
let threshold = (low + high) / 2
let inside = abs(threshold - nominal) lt (span - 0.001)

* an input 10 mV either side of each threshold
let pin_offset = vector(7) * 0
foreach offset 0.01 -0.01
  let offset_value = $offset
  if offset_value > 0
    set side = above
  else
    set side = below
  end
  let middle = threshold + offset_value
  let m0 = middle[0]
  let m1 = middle[1]
  let m2 = middle[2]
  let m3 = middle[3]
  let m4 = middle[4]
  let m5 = middle[5]
  let m6 = middle[6]
  alterparam vid_hi = $&m0
  alterparam vid_lo = $&m1
  alterparam vid_fh = $&m2
  alterparam vid_fz = $&m3
  alterparam vid_fl = $&m4
  alterparam vid_hi_even = $&m5
  alterparam vid_lo_even = $&m6
  reset
  save clk p1e p2e stb1 stb2 dl1 dl2 vrefn
  save hi_up hi_down lo_up lo_down fh_up fh_down fz_up fz_down fl_up fl_down
  save hi_even_up hi_even_down lo_even_up lo_even_down
  save xhi.bkp xhi.bkn xlo.bkp xlo.bkn xflash.bkp xflash.bkn xhe.bkp xhe.bkn xle.bkp xle.bkn
  save $latches[1].pull $latches[2].pull $latches[3].pull $latches[4].pull $latches[5].pull
  save $latches[6].pull $latches[7].pull $latches[1].strobe $latches[2].strobe
  save $latches[3].strobe $latches[4].strobe $latches[5].strobe $latches[6].strobe
  save $latches[7].strobe
  tran 10p 40n 0 $step_limit
  let index = 0
  foreach name $names
    let slot = index + 1
    set latch = $latches[$&slot]
    set probe = $probes[$&slot]
    set sample = $samples[$&slot]
    set strobe = $strobes[$&slot]
    set deadline = $deadlines[$&slot]
    let start = window_start[index]
    let at_time = read_time[index]
    let from_time = sample_start[index]
    if offset_value > 0
      set wanted = {$name}_up
      set other = {$name}_down
    else
      set wanted = {$name}_down
      set other = {$name}_up
    end

    * input at the comparator pins when the gates are released
    let sampled_at = -1
    meas tran sampled_at when v($sample)=$&half_supply fall=1 td=$&from_time
    if sampled_at < 0
      echo "sampling_edge_missing_{$name}_{$side} = 1"
    else
      meas tran pins_p find v({$probe}.bkp) at=$&sampled_at
      meas tran pins_n find v({$probe}.bkn) at=$&sampled_at
      let pin_offset_mv = 1000 * (pins_p - pins_n - middle[index])
      let pin_offset[index] = pin_offset[index] + pin_offset_mv / 2000
    end

    * strobe against the input pull
    let pull_at = -1
    let strobe_at = -1
    let tail_at = -1
    meas tran pull_at when v({$latch}.pull)=$&half_supply rise=1 td=$&start
    meas tran strobe_at when v($strobe)=$&half_supply rise=1 td=$&start
    meas tran tail_at when v({$latch}.strobe)=$&half_supply rise=1 td=$&start
    if pull_at < 0 | strobe_at < 0 | tail_at < 0
      echo "strobe_edges_missing_{$name}_{$side} = 1"
    else
      let strobe_after_pull_ps = 1e12 * (strobe_at - pull_at)
      meas tran left_p find v({$probe}.bkp) at=$&tail_at
      meas tran left_n find v({$probe}.bkn) at=$&tail_at
      meas tran left_ref find v(vrefn) at=$&tail_at
      let pull_left_mv = 1000 * max(abs(left_p - left_ref), abs(left_n - left_ref))
      echo "strobe_after_pull_ps_{$name}_{$side} = $&strobe_after_pull_ps"
      echo "pull_left_at_tail_mv_{$name}_{$side} = $&pull_left_mv"
    end

    * decision against the deadline
    let deadline_at = -1
    let decided_at = -1
    meas tran deadline_at when v($deadline)=$&half_supply rise=1 td=$&start
    meas tran decided_at when v($wanted)=$&half_supply rise=1 td=$&start
    meas tran wanted_level find v($wanted) at=$&at_time
    meas tran other_level find v($other) at=$&at_time
    let correct = wanted_level gt half_supply & other_level lt half_supply
    if deadline_at < 0
      echo "deadline_missing_{$name}_{$side} = 1"
    else
      if decided_at < 0
        echo "decided_{$side}_{$name} = 0"
        echo "margin_{$side}_ps_{$name} = none"
      else
        let margin_ps = 1e12 * (deadline_at - decided_at)
        let decided = correct & margin_ps gt 0
        echo "decided_{$side}_{$name} = $&decided"
        echo "margin_{$side}_ps_{$name} = $&margin_ps"
      end
    end
    let index = index + 1
  end
  destroy all
end

* Thresholds are read as differential input at the comparator pins, the
* source value corrected by the pin difference found at the sampling edge.
let index = 0
foreach name $names
  let value_mv = 1000 * (threshold[index] + pin_offset[index])
  let error_mv = value_mv - 1000 * nominal[index]
  let found = inside[index]
  echo "threshold_mv_{$name} = $&value_mv"
  echo "threshold_error_mv_{$name} = $&error_mv"
  echo "threshold_inside_search_{$name} = $&found"
  let index = index + 1
end
.endc

.end
