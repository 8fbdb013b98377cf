* ammonite-pipe stage-1 noise estimate
* ==============================================================================
* noise.sp    sampled noise of the stage-1 input network
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2
.include $ROOT/spice/leaves.spice

* The network is held in track, with its clocks at DC, and .noise gives the
* voltage across the sampling capacitors when the top plates open. ngspice
* has no periodic noise analysis, so this is an estimate: the amplifier's
* own noise after the flip is not in it.
vsupply vsupply 0 {vdd}
rsupply vsupply supply_mid 1
lsupply supply_mid VDDA 1n
vtrack TRK 0 {vdd}
vreset P1 0 {vdd}
vflip P2 0 0
vstrobe STB 0 0
vdeadline DL 0 0
vref_p VREFP 0 1.0
vref_n VREFN 0 0.2
vinput_p input_p_source 0 0.6 ac 1
vinput_n input_n_source 0 0.6
rinput_p input_p_source VINP 50
rinput_n input_n_source VINN 50

xvcmi VCMI P1 P2 VDDA VREFP VREFN VDDA 0 vcmi_gen
xsp VINP TOPP VCMI BP1 BP2 BP3 BP4 BPF BKP TRK TRK VDDA 0 sample_switch
xsn VINN TOPN VCMI BN1 BN2 BN3 BN4 BNF BKN TRK TRK VDDA 0 sample_switch
xcap TOPP TOPN BP1 BP2 BP3 BP4 BPF BN1 BN2 BN3 BN4 BNF 0 mdac_caps
xhigh BKP BKN VREFN VREFP VREFN VREFN VREFN TRK TRK STB DL high_up high_down VDDA 0 strongarm
xlow  BKP BKN VREFN VREFN VREFN VREFP VREFN TRK TRK STB DL low_up low_down VDDA 0 strongarm

.noise v(TOPP,BPF) vinput_p dec 20 1k 1T

.control
run
setplot noise2
let input_uv = sqrt(2)*onoise_total*1e6
print input_uv
.endc

.end
