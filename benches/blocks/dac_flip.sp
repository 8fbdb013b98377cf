dac_switches flip switch resistance
************************************************************
* dac_flip.sp    Cf flip switch resistance over output level
************************************************************
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/netlist/dac_switches.spice
.param vdd=1.2
.option method=gear reltol=1e-4

* supply and references
vsupply supply 0 {vdd}
rsupply supply supply_r 1
lsupply supply_r VDDA 1n
vground VSSA 0 0
vrefp refp_source 0 1.0
rrefp refp_source VREFP 50
vrefn refn_source 0 0.2
rrefn refn_source VREFN 50

* phases, decisions idle
vflip FLIP 0 pwl(0 0 0.45n 0 0.55n {vdd} 6.45n {vdd} 6.55n 0 10.45n 0 10.55n {vdd})
vdl DL 0 0
vup DUP 0 0
vdown DDN 0 0

* Output held at VDDA until the flip, then stepped down every 0.5 ns. The second
* flip starts at the worst mid level to check the switch 0.4 ns after FLIP.
vout OUTP 0 pwl(0 {vdd} 1.0n {vdd} 1.05n 1.1 1.5n 1.1 1.55n 1.0 2.0n 1.0 2.05n 0.9 2.5n 0.9 2.55n 0.8 3.0n 0.8
+ 3.05n 0.7 3.5n 0.7 3.55n 0.6 4.0n 0.6 4.05n 0.5 4.5n 0.5 4.55n 0.4 5.0n 0.4 5.05n 0.3 6.0n 0.3 7.0n 0.3 7.5n 0.8)
vdelta BPF OUTP 10m
voutn OUTN 0 {vdd}
cfn BNF 0 100f

xdac BP1 BP2 BP3 BP4 BPF BN1 BN2 BN3 BN4 BNF OUTP OUTN VREFP VREFN DUP DDN DL FLIP VDDA VSSA dac_switches
cb1 BP1 0 25f
cb2 BP2 0 25f
cb3 BP3 0 25f
cb4 BP4 0 25f
cn1 BN1 0 25f
cn2 BN2 0 25f
cn3 BN3 0 25f
cn4 BN4 0 25f

.save v(OUTP) i(vdelta) v(xdac.boost) v(FLIP)
.tran 5p 11.0n

* resistance at each level, from the 10 mV drop
.meas tran resistance_vdd find par('0.01/abs(i(vdelta))') at=0.95n
.meas tran resistance_1v1 find par('0.01/abs(i(vdelta))') at=1.45n
.meas tran resistance_1v0 find par('0.01/abs(i(vdelta))') at=1.95n
.meas tran resistance_0v9 find par('0.01/abs(i(vdelta))') at=2.45n
.meas tran resistance_0v8 find par('0.01/abs(i(vdelta))') at=2.95n
.meas tran resistance_0v7 find par('0.01/abs(i(vdelta))') at=3.45n
.meas tran resistance_0v6 find par('0.01/abs(i(vdelta))') at=3.95n
.meas tran resistance_0v5 find par('0.01/abs(i(vdelta))') at=4.45n
.meas tran resistance_0v4 find par('0.01/abs(i(vdelta))') at=4.95n
.meas tran resistance_0v3 find par('0.01/abs(i(vdelta))') at=5.95n
.meas tran boost_gate_0v3 find v(xdac.boost) at=5.95n
.meas tran boost_gate_vdd find v(xdac.boost) at=0.95n
.meas tran boost_gate_early find v(xdac.boost) at=0.9n
.meas tran boost_gate_peak max v(xdac.boost) from=0.5n to=6.4n

* switch 0.4 ns after the second flip
.meas tran resistance_early find par('0.01/abs(i(vdelta))') at=10.9n
.end
