residue amplifier powered down, supply leakage
* ==============================================================================
* csamp_leakage.sp    residue amplifier leakage with AMP low
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/netlist/csamp.spice
.param vdd=1.2
.option method=trap

* supply and a powered-down amplifier, inputs at their precharged top plates
vsup VDDA 0 {vdd}
vss VSSA 0 0
vamp AMP 0 0
vinp INP 0 0.7
vinn INN 0 0.7
vt0 T0 VDDA 0
vt1 T1 0 0
vt2 T2 VDDA 0
vt3 T3 VDDA 0
xamp INP INN OUTP OUTN AMP T0 T1 T2 T3 VDDA VSSA csamp

.tran 1n 200n
.save i(vsup)

.control
run
let supply_leakage = 0
meas tran supply_leakage avg i(vsup) from=100n to=200n
let leakage_na = -supply_leakage * 1e9
print leakage_na
.endc

.end
