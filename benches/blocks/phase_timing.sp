phase_gen timing
****************************************************************
* phase_timing.sp    edge times, enable, power and leakage
****************************************************************
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/netlist/phase_gen.spice
.param vdd=1.2
.param cload=150f
.option method=gear reltol=1e-4

* supplies
vsup supply 0 {vdd}
rsup supply supply_r 1
lsup supply_r vdda 1n
vss vssa 0 0

* clock stops low after the edge at 130 ns
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n 14)
rclk clk_src clk 50

* enable registered high at 20 ns, low at 70, high at 100, low at 130
ven en_src 0 pwl(0 0 12n 0 12.1n {vdd} 62n {vdd} 62.1n 0 92n 0 92.1n {vdd} 122n {vdd} 122.1n 0)
ren en_src en 50

xdut clk en p1 p1e p2 p2e stb1 stb2 dl1 dl2 amp1 amp2 enr vdda vssa phase_gen
cp1 p1 0 {cload}
cp1e p1e 0 {cload}
cp2 p2 0 {cload}
cp2e p2e 0 {cload}
cstb1 stb1 0 {cload}
cstb2 stb2 0 {cload}
cdl1 dl1 0 {cload}
cdl2 dl2 0 {cload}
camp1 amp1 0 {cload}
camp2 amp2 0 {cload}
cenr enr 0 5f

* highest output, for the idle windows
bany any 0 v=max(max(max(v(p1),v(p1e)),max(v(p2),v(p2e))),max(max(max(v(stb1),v(stb2)),max(v(dl1),v(dl2))),max(v(amp1),v(amp2))))

.save v(clk) v(en) v(enr) v(p1) v(p1e) v(p2) v(p2e) v(stb1) v(stb2) v(dl1) v(dl2) v(amp1) v(amp2) v(any) i(vsup)
.tran 10p 170n

* edges after the clock rise at 50 ns
.meas tran p2e_fall trig v(clk) val='vdd/2' rise=1 td=49n targ v(p2e) val='vdd/2' fall=1 td=49n
.meas tran p2_fall trig v(clk) val='vdd/2' rise=1 td=49n targ v(p2) val='vdd/2' fall=1 td=49n
.meas tran dl1_fall trig v(clk) val='vdd/2' rise=1 td=49n targ v(dl1) val='vdd/2' fall=1 td=49n
.meas tran amp1_fall trig v(clk) val='vdd/2' rise=1 td=49n targ v(amp1) val='vdd/2' fall=1 td=49n
.meas tran stb1_fall trig v(clk) val='vdd/2' rise=1 td=49n targ v(stb1) val='vdd/2' fall=1 td=49n
.meas tran p1_rise trig v(clk) val='vdd/2' rise=1 td=49n targ v(p1) val='vdd/2' rise=1 td=49n
.meas tran p1e_rise trig v(clk) val='vdd/2' rise=1 td=49n targ v(p1e) val='vdd/2' rise=1 td=49n
.meas tran stb2_rise trig v(clk) val='vdd/2' rise=1 td=49n targ v(stb2) val='vdd/2' rise=1 td=49n
.meas tran dl2_rise trig v(clk) val='vdd/2' rise=1 td=49n targ v(dl2) val='vdd/2' rise=1 td=49n
.meas tran amp2_rise trig v(clk) val='vdd/2' rise=1 td=49n targ v(amp2) val='vdd/2' rise=1 td=49n

* edges after the clock fall at 55 ns
.meas tran p1e_fall trig v(clk) val='vdd/2' fall=1 td=54n targ v(p1e) val='vdd/2' fall=1 td=54n
.meas tran p1_fall trig v(clk) val='vdd/2' fall=1 td=54n targ v(p1) val='vdd/2' fall=1 td=54n
.meas tran dl2_fall trig v(clk) val='vdd/2' fall=1 td=54n targ v(dl2) val='vdd/2' fall=1 td=54n
.meas tran amp2_fall trig v(clk) val='vdd/2' fall=1 td=54n targ v(amp2) val='vdd/2' fall=1 td=54n
.meas tran stb2_fall trig v(clk) val='vdd/2' fall=1 td=54n targ v(stb2) val='vdd/2' fall=1 td=54n
.meas tran stb1_rise trig v(clk) val='vdd/2' fall=1 td=54n targ v(stb1) val='vdd/2' rise=1 td=54n
.meas tran p2_rise trig v(clk) val='vdd/2' fall=1 td=54n targ v(p2) val='vdd/2' rise=1 td=54n
.meas tran p2e_rise trig v(clk) val='vdd/2' fall=1 td=54n targ v(p2e) val='vdd/2' rise=1 td=54n
.meas tran dl1_rise trig v(clk) val='vdd/2' fall=1 td=54n targ v(dl1) val='vdd/2' rise=1 td=54n
.meas tran amp1_rise trig v(clk) val='vdd/2' fall=1 td=54n targ v(amp1) val='vdd/2' rise=1 td=54n

* gaps between the phases
.meas tran gap_odd param='min(p1_rise, p1e_rise) - p2_fall'
.meas tran gap_even param='p2_rise - p1_fall'
.meas tran gap_min param='min(gap_odd, gap_even)'
.meas tran dl1_after_p2 param='dl1_rise - p2_rise'
.meas tran amp1_after_p2 param='amp1_rise - p2_rise'

* register
.meas tran enr_rise trig v(clk) val='vdd/2' rise=1 td=19n targ v(enr) val='vdd/2' rise=1 td=19n
.meas tran enr_fall trig v(clk) val='vdd/2' rise=1 td=69n targ v(enr) val='vdd/2' fall=1 td=69n

* whole pulses around the stop and the start
.meas tran idle_before_start max v(any) from=2n to=19.5n
.meas tran idle_while_stopped max v(any) from=72n to=99.5n
.meas tran last_p2_width trig v(p2) val='vdd/2' rise=1 td=64n targ v(p2) val='vdd/2' fall=1 td=64n
.meas tran first_p1_width trig v(p1) val='vdd/2' rise=1 td=99n targ v(p1) val='vdd/2' fall=1 td=99n
.meas tran first_stb2_width trig v(stb2) val='vdd/2' rise=1 td=99n targ v(stb2) val='vdd/2' fall=1 td=99n

* power over one cycle and leakage with the clock stopped
.meas tran supply_current avg i(vsup) from=40n to=50n
.meas tran power_uw param='-supply_current * vdd * 1e6'
.meas tran load_power_uw param='10 * cload * vdd * vdd / 10n * 1e6'
.meas tran internal_power_uw param='power_uw - load_power_uw'
.meas tran idle_current avg i(vsup) from=150n to=170n
.meas tran leakage_na param='-idle_current * 1e9'

.control
run
let high = v(p1) gt 0.5 * vecmax(v(p1))
let count = length(high)
let p1_pulses = mean(high[1,count-1] gt high[0,count-2]) * (count - 1)
let high = v(p2) gt 0.5 * vecmax(v(p2))
let p2_pulses = mean(high[1,count-1] gt high[0,count-2]) * (count - 1)
print p1_pulses p2_pulses
.endc
.end
