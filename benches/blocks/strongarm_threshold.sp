strongarm threshold search
************************************************************
* strongarm_threshold.sp    thresholds and decisions, five ties
************************************************************
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/netlist/strongarm.spice
.param vdd=1.2
.option method=gear reltol=1e-4 rshunt=1e12

* differential input offsets, moved by the search
.param vid_hi=0.1 vid_lo=-0.1 vid_fh=0.2 vid_fz=0 vid_fl=-0.2

* supply and references
vsupply supply 0 {vdd}
rsupply supply supply_r 1
lsupply supply_r VDDA 1n
vground VSSA 0 0
vrefp refp_source 0 1.0
rrefp refp_source VREFP 50
vrefn refn_source 0 0.2
rrefn refn_source VREFN 50

* phases
vsmp SMP 0 pulse(0 {vdd} 0.1n 100p 100p 4.55n 10n)
vtrk TRK 0 pulse(0 {vdd} 0.1n 100p 100p 4.65n 10n)
vstb STB 0 pulse(0 {vdd} 4.95n 100p 100p 4.8n 10n)
vdl DL 0 pulse(0 {vdd} 5.55n 100p 100p 4.2n 10n)

* The bench switch gate is lifted 0.8 V above VDDA so that a plain NMOS settles
* the input at every corner.
vgate track_gate 0 pulse(0 {vdd+0.8} 0.1n 100p 100p 4.65n 10n)

* comparator with its own input pair and bench switch
.subckt probe RAP RBP RAN RBN QUP QDN VREFN TRK SMP STB DL GATE VDDA VSSA vid=0
vinp inp_source 0 {0.6+vid/2}
vinn inn_source 0 {0.6-vid/2}
rinp inp_source inp_r 50
rinn inn_source inn_r 50
xswitchp inp_r GATE INP VSSA sg13_lv_nmos w=2u l=0.13u
xswitchn inn_r GATE INN VSSA sg13_lv_nmos w=2u l=0.13u
xcomparator INP INN RAP RBP RAN RBN VREFN TRK SMP STB DL QUP QDN VDDA VSSA strongarm
cup QUP 0 5f
cdown QDN 0 5f
.ends

* stage ties at +0.1 V and -0.1 V, flash ties at +0.2 V, 0 and -0.2 V
xhi VREFN VREFP VREFN VREFN hi_up hi_down VREFN TRK SMP STB DL track_gate VDDA VSSA probe vid={vid_hi}
xlo VREFN VREFN VREFN VREFP lo_up lo_down VREFN TRK SMP STB DL track_gate VDDA VSSA probe vid={vid_lo}
xfh VREFN VREFP VREFP VREFN fh_up fh_down VREFN TRK SMP STB DL track_gate VDDA VSSA probe vid={vid_fh}
xfz VREFN VREFN VREFN VREFN fz_up fz_down VREFN TRK SMP STB DL track_gate VDDA VSSA probe vid={vid_fz}
xfl VREFP VREFN VREFN VREFP fl_up fl_down VREFN TRK SMP STB DL track_gate VDDA VSSA probe vid={vid_fl}

.control
set names = ( hi lo fh fz fl )
let nominal = vector(5)
let nominal[0] = 0.1
let nominal[1] = -0.1
let nominal[2] = 0.2
let nominal[3] = 0
let nominal[4] = -0.2
let low = nominal - 0.03
let high = nominal + 0.03
let middle = nominal

* bisection on all five comparators at once
repeat 12
  let middle = (low + high) / 2
  let m0 = middle[0]
  let m1 = middle[1]
  let m2 = middle[2]
  let m3 = middle[3]
  let m4 = middle[4]
  alterparam vid_hi = $&m0
  alterparam vid_lo = $&m1
  alterparam vid_fh = $&m2
  alterparam vid_fz = $&m3
  alterparam vid_fl = $&m4
  reset
  save hi_up lo_up fh_up fz_up fl_up
  tran 10p 7n
  let index = 0
  foreach name $names
    let decision = v({$name}_up)[length(time) - 1]
    if decision > 0.5
      let high[index] = middle[index]
    else
      let low[index] = middle[index]
    end
    let index = index + 1
  end
  destroy all
end
let threshold = (low + high) / 2
let error_mv = 1000 * (threshold - nominal)
let index = 0
foreach name $names
  let value = error_mv[index]
  echo "threshold_error_mv_{$name} = $&value"
  let index = index + 1
end

* one millivolt either side, and at the threshold
foreach offset -0.001 0 0.001
  let offset_value = $offset
  if offset_value < 0
    set side = below
  else
    if offset_value > 0
      set side = above
    else
      set side = at
    end
  end
  let middle = threshold + offset_value
  let m0 = middle[0]
  let m1 = middle[1]
  let m2 = middle[2]
  let m3 = middle[3]
  let m4 = middle[4]
  alterparam vid_hi = $&m0
  alterparam vid_lo = $&m1
  alterparam vid_fh = $&m2
  alterparam vid_fz = $&m3
  alterparam vid_fl = $&m4
  reset
  save hi_up lo_up fh_up fz_up fl_up hi_down lo_down fh_down fz_down fl_down
  save xhi.xcomparator.out_n xlo.xcomparator.out_n xfh.xcomparator.out_n xfz.xcomparator.out_n xfl.xcomparator.out_n
  save xhi.xcomparator.out_p xlo.xcomparator.out_p xfh.xcomparator.out_p xfz.xcomparator.out_p xfl.xcomparator.out_p
  tran 10p 9.6n
  foreach name $names
    meas tran up_early find v({$name}_up) at=6.2n
    meas tran up_late find v({$name}_up) at=9.5n
    meas tran down_early find v({$name}_down) at=6.2n
    meas tran down_late find v({$name}_down) at=9.5n
    if offset_value = 0
      let both = up_late gt 0.5 & down_late gt 0.5
      let moved = abs(up_late - up_early) gt 0.1 | abs(down_late - down_early) gt 0.1
      echo "at_threshold_up_{$name} = $&up_late"
      echo "at_threshold_down_{$name} = $&down_late"
      echo "at_threshold_both_set_{$name} = $&both"
      echo "at_threshold_moved_{$name} = $&moved"
    else
      let decided = -1e-9
      if offset_value > 0
        let correct = up_late gt 0.5 & down_late lt 0.5
        meas tran decided when v(x{$name}.xcomparator.out_n)=0.6 fall=1
      else
        let correct = down_late gt 0.5 & up_late lt 0.5
        meas tran decided when v(x{$name}.xcomparator.out_p)=0.6 fall=1
      end
      let decision_ps = 1e12 * (decided - 5.0e-9)
      echo "correct_{$side}_{$name} = $&correct"
      echo "decision_ps_{$side}_{$name} = $&decision_ps"
    end
  end
end
.endc
.end
