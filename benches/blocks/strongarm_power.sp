strongarm power and leakage
************************************************************
* strongarm_power.sp    clocked power and power-down leakage
************************************************************
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/netlist/strongarm.spice
.param vdd=1.2
.option method=gear reltol=1e-4 rshunt=1e12

* supply and references
vsupply supply 0 {vdd}
rsupply supply supply_r 1
lsupply supply_r VDDA 1n
vground VSSA 0 0
vrefp refp_source 0 1.0
rrefp refp_source VREFP 50
vrefn refn_source 0 0.2
rrefn refn_source VREFN 50

* four clocked cycles, then every phase low
vsmp SMP 0 pwl(0 0 0.10n 0 0.20n {vdd} 4.75n {vdd} 4.85n 0 10.10n 0 10.20n {vdd} 14.75n {vdd} 14.85n 0 20.10n 0 20.20n {vdd} 24.75n {vdd} 24.85n 0 30.10n 0 30.20n {vdd} 34.75n {vdd} 34.85n 0)
vtrk TRK 0 pwl(0 0 0.10n 0 0.20n {vdd} 4.85n {vdd} 4.95n 0 10.10n 0 10.20n {vdd} 14.85n {vdd} 14.95n 0 20.10n 0 20.20n {vdd} 24.85n {vdd} 24.95n 0 30.10n 0 30.20n {vdd} 34.85n {vdd} 34.95n 0)
vstb STB 0 pwl(0 0 4.95n 0 5.05n {vdd} 9.85n {vdd} 9.95n 0 14.95n 0 15.05n {vdd} 19.85n {vdd} 19.95n 0 24.95n 0 25.05n {vdd} 29.85n {vdd} 29.95n 0 34.95n 0 35.05n {vdd} 39.85n {vdd} 39.95n 0)
vdl DL 0 pwl(0 0 5.55n 0 5.65n {vdd} 9.85n {vdd} 9.95n 0 15.55n 0 15.65n {vdd} 19.85n {vdd} 19.95n 0 25.55n 0 25.65n {vdd} 29.85n {vdd} 29.95n 0 35.55n 0 35.65n {vdd} 39.85n {vdd} 39.95n 0)
vgate track_gate 0 pwl(0 0 0.10n 0 0.20n {vdd+0.8} 4.85n {vdd+0.8} 4.95n 0 10.10n 0 10.20n {vdd+0.8} 14.85n {vdd+0.8} 14.95n 0 20.10n 0 20.20n {vdd+0.8} 24.85n {vdd+0.8} 24.95n 0 30.10n 0 30.20n {vdd+0.8} 34.85n {vdd+0.8} 34.95n 0)

* input alternating 0.1 V either side of the +0.1 V threshold
vinp inp_source 0 pwl(0 0.7 10.3n 0.7 10.4n 0.5 20.3n 0.5 20.4n 0.7 30.3n 0.7 30.4n 0.5)
vinn inn_source 0 pwl(0 0.5 10.3n 0.5 10.4n 0.7 20.3n 0.7 20.4n 0.5 30.3n 0.5 30.4n 0.7)
rinp inp_source inp_r 50
rinn inn_source inn_r 50
xtrackp inp_r track_gate INP VSSA sg13_lv_nmos w=2u l=0.13u
xtrackn inn_r track_gate INN VSSA sg13_lv_nmos w=2u l=0.13u
xcomparator INP INN VREFN VREFP VREFN VREFN VREFN TRK SMP STB DL QUP QDN VDDA VSSA strongarm
cup QUP 0 5f
cdown QDN 0 5f

.save v(QUP) v(QDN) i(vsupply) i(vrefp) i(vrefn)
.tran 5p 60n

.meas tran power_uw avg par('-1e6*{vdd}*i(vsupply)') from=10n to=40n
.meas tran reference_power_uw avg par('-1e6*(1.0*i(vrefp)+0.2*i(vrefn))') from=10n to=40n
.meas tran leakage_na avg par('-1e9*i(vsupply)') from=55n to=60n
.meas tran up_cycle2 find v(QUP) at=19.5n
.meas tran down_cycle2 find v(QDN) at=19.5n
.meas tran up_cycle3 find v(QUP) at=29.5n
.meas tran down_cycle3 find v(QDN) at=29.5n
.end
