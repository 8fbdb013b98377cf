sample_switch bootstrap node extremes
****************************************************************
* sample_switch_boot.sp    bootstrap node extremes under phase_gen
****************************************************************
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/netlist/sample_switch.spice
.include $ROOT/build/netlist/mdac_caps.spice
.include $ROOT/build/netlist/phase_gen.spice
.param vdd=1.2
.param vcm=0.45

* The boosted nodes float at DC, so rshunt gives the operating point a path
* to ground.
.option method=trap rshunt=1e12

* supplies
vsup supply 0 {vdd}
rsup supply supply_r 1
lsup supply_r vdda 1n
vss vssa 0 0

* clock rising at 2 ns, enable high
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_src clk 50
ven en_src 0 {vdd}
ren en_src en 50
xphase clk en p1 p1e p2 p2e stb1 stb2 dl1 dl2 amp1 amp2 enr vdda vssa phase_gen

* inputs swap between 0.4 and 0.8 V in every hold
vinp inp_src 0 pulse(0.4 0.8 9n 100p 100p 9.9n 20n)
rinp inp_src inp 50
vinn inn_src 0 pulse(0.8 0.4 9n 100p 100p 9.9n 20n)
rinn inn_src inn 50
vcmi vcmi_src 0 {vcm}
rcmi vcmi_src vcmi 50

* switches, capacitor array and comparator inputs
xsp inp topp vcmi bp1 bp2 bp3 bp4 bpf bkp p1 p1e vdda vssa sample_switch
xsn inn topn vcmi bn1 bn2 bn3 bn4 bnf bkn p1 p1e vdda vssa sample_switch
xcap topp topn bp1 bp2 bp3 bp4 bpf bn1 bn2 bn3 bn4 bnf vssa mdac_caps
xckp bkp vssa cap_cmim w=6.27u l=6.27u m=1
xckn bkn vssa cap_cmim w=6.27u l=6.27u m=1

* largest oxide voltages of the switches and lowest bottom plate
* B2 to B4 carry the same load as B1, so B1 stands for the four units.
bngs ngs 0 v=max(abs(v(xsp.gate)-v(inp)), abs(v(xsn.gate)-v(inn)))
bngd ngd 0 v=max(max(max(abs(v(xsp.gate)-v(bp1)), abs(v(xsp.gate)-v(bpf))), abs(v(xsp.gate)-v(bkp))),
+ max(max(abs(v(xsn.gate)-v(bn1)), abs(v(xsn.gate)-v(bnf))), abs(v(xsn.gate)-v(bkn))))
bpgs pgs 0 v=max(abs(v(xsp.trkb)-v(inp)), abs(v(xsn.trkb)-v(inn)))
bpgd pgd 0 v=max(max(max(abs(v(xsp.trkb)-v(bp1)), abs(v(xsp.trkb)-v(bpf))), abs(v(xsp.trkb)-v(bkp))),
+ max(max(abs(v(xsn.trkb)-v(bn1)), abs(v(xsn.trkb)-v(bnf))), abs(v(xsn.trkb)-v(bkn))))
bbot bottom 0 v=min(min(min(v(bp1), v(bpf)), v(bkp)), min(min(v(bn1), v(bnf)), v(bkn)))

.save v(p1) v(p1e) v(inp) v(inn)
+ v(xsp.base) v(xsp.gate) v(xsp.boot) v(xsn.base) v(xsn.gate) v(xsn.boot)
+ v(ngs) v(ngd) v(pgs) v(pgd) v(bottom)
.tran 5p 53n 0 10p

.control
run

* four tracks inside the window
let fourth_track = 0
meas tran fourth_track when v(p1)=0.6 rise=4 td=12n
if fourth_track eq 0
  echo "phase_gen gave fewer than four tracks"
end

* extremes over the last four cycles
meas tran base_p_min min v(xsp.base) from=12n to=53n
meas tran gate_p_max max v(xsp.gate) from=12n to=53n
meas tran boot_p_max max v(xsp.boot) from=12n to=53n
meas tran base_n_min min v(xsn.base) from=12n to=53n
meas tran gate_n_max max v(xsn.gate) from=12n to=53n
meas tran boot_n_max max v(xsn.boot) from=12n to=53n
meas tran bottom_min min v(bottom) from=12n to=53n
meas tran nmos_gate_source_max max v(ngs) from=12n to=53n
meas tran nmos_gate_drain_max max v(ngd) from=12n to=53n
meas tran pmos_gate_source_max max v(pgs) from=12n to=53n
meas tran pmos_gate_drain_max max v(pgd) from=12n to=53n
.endc
.end
