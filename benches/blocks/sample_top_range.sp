sample_switch top-plate range
****************************************************************
* sample_top_range.sp    track time constant over VCMI, stress
****************************************************************
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/netlist/sample_switch.spice
.param vdd=1.2
.param vcm=0.3
.option method=gear reltol=1e-4

* supplies
vsup supply 0 {vdd}
rsup supply supply_r 1
lsup supply_r vdda 1n
vss vssa 0 0

* input, 10 mV step inside the second track
vin vin_src 0 pwl(0 0.6 12.8n 0.6 12.81n 0.61)
rin vin_src vin 50
vcmi vcmi_src 0 {vcm}
rcmi vcmi_src vcmi 50

* phases, 4.5 ns track, top plate opens 0.1 ns early
vtrk trk_src 0 pulse(0 {vdd} 0.3n 100p 100p 4.4n 10n)
rtrk trk_src trk 50
vsmp smp_src 0 pulse(0 {vdd} 0.3n 100p 100p 4.3n 10n)
rsmp smp_src smp 50

* block and its load
xdut vin top vcmi b1 b2 b3 b4 bf bk trk smp vdda vssa sample_switch
xc1 top b1 cap_cmim w=4u l=4u m=1
xc2 top b2 cap_cmim w=4u l=4u m=1
xc3 top b3 cap_cmim w=4u l=4u m=1
xc4 top b4 cap_cmim w=4u l=4u m=1
xcf top bf cap_cmim w=8u l=8u m=1
xck1 kgate bk cap_cmim w=5.1u l=5.1u m=1
xck2 kgate bk cap_cmim w=5.1u l=5.1u m=1
xck3 kgate bk cap_cmim w=5.1u l=5.1u m=1
vkgate kgate 0 {vdd}
cin top 0 10f

* voltage across the unit capacitor and the worst steady-state device voltages
bd1 d1 0 v=v(b1)-v(top)
bgs gs 0 v=max(v(xdut.gate)-v(vin), v(xdut.tgate)-v(vcmi))
bds ds 0 v=max(v(xdut.gate)-v(xdut.clamp), v(xdut.tgate)-v(xdut.tclamp))
bbt bt 0 v=max(v(xdut.boot)-v(xdut.base), v(xdut.tboot)-v(xdut.tbase))

.save v(d1) v(gs) v(ds) v(bt) v(top) v(vcmi)
.tran 2p 16n

.control
foreach level 0.3 0.55 0.8
  alterparam vcm = $level
  reset
  run
  meas tran top_error find v(top) at=12.7n
  meas tran vcmi_level find v(vcmi) at=12.7n
  meas tran d1_start find v(d1) at=12.8n
  meas tran d1_end find v(d1) at=14.6n
  let target = d1_start + 0.632 * (d1_end - d1_start)
  meas tran t63 when v(d1)=$&target rise=1 td=12.8n
  meas tran gate_overdrive_min min v(gs) from=11n to=14.6n
  meas tran gate_source_max max v(gs) from=11n to=14.6n
  meas tran cascode_vds_max max v(ds) from=11n to=14.6n
  meas tran boot_across_max max v(bt) from=6n to=16n
  let tau_ns = (t63 - 12.8e-9) * 1e9
  let top_error_mv = abs(top_error - vcmi_level) * 1e3
  echo "vcmi = $level"
  print tau_ns top_error_mv gate_overdrive_min gate_source_max cascode_vds_max boot_across_max
end
.endc
.end
