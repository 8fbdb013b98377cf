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
.option method=trap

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

.csparam half_supply={vdd/2}
.csparam load_power_uw={10 * cload * vdd * vdd / 10n * 1e6}
.csparam supply={vdd}

* highest output, for the idle windows
bany any 0 v=max(max(max(v(p1),v(p1e)),max(v(p2),v(p2e))),max(max(max(v(stb1),v(stb2)),max(v(dl1),v(dl2))),max(v(amp1),v(amp2))))

.save v(clk) v(en) v(enr) v(p1) v(p1e) v(p2) v(p2e) v(stb1) v(stb2) v(dl1) v(dl2) v(amp1) v(amp2) v(any) i(vsup)

.control
tran 10p 170n 0 50p

* Each measure starts from -1, so that one that finds no event is reported.
set missing = 0

* edges after the clock rise at 50 ns
set rise_names  = ( p2e_fall p2_fall dl1_fall amp1_fall stb1_fall p1_rise p1e_rise stb2_rise dl2_rise amp2_rise )
set rise_nodes  = ( p2e p2 dl1 amp1 stb1 p1 p1e stb2 dl2 amp2 )
set rise_edges  = ( fall fall fall fall fall rise rise rise rise rise )
let slot = 1
foreach name $rise_names
  set node = $rise_nodes[$&slot]
  set edge = $rise_edges[$&slot]
  let $name = -1
  meas tran $name trig v(clk) val=$&half_supply rise=1 td=49n targ v($node) val=$&half_supply $edge=1 td=49n
  if $name < 0
    echo "missing_edge_$name = 1"
    set missing = 1
  end
  let slot = slot + 1
end

* edges after the clock fall at 55 ns
set fall_names  = ( p1e_fall p1_fall dl2_fall amp2_fall stb2_fall stb1_rise p2_rise p2e_rise dl1_rise amp1_rise )
set fall_nodes  = ( p1e p1 dl2 amp2 stb2 stb1 p2 p2e dl1 amp1 )
set fall_edges  = ( fall fall fall fall fall rise rise rise rise rise )
let slot = 1
foreach name $fall_names
  set node = $fall_nodes[$&slot]
  set edge = $fall_edges[$&slot]
  let $name = -1
  meas tran $name trig v(clk) val=$&half_supply fall=1 td=54n targ v($node) val=$&half_supply $edge=1 td=54n
  if $name < 0
    echo "missing_edge_$name = 1"
    set missing = 1
  end
  let slot = slot + 1
end

* gaps between the phases, and the strobes after the phase they wait for
let gap_odd = min(p1_rise, p1e_rise) - p2_fall
let gap_even = p2_rise - p1_fall
let gap_min = min(gap_odd, gap_even)
let stb1_after_p1 = stb1_rise - p1_fall
let stb2_after_p2 = stb2_rise - p2_fall
let dl1_after_stb1 = dl1_rise - stb1_rise
let dl2_after_stb2 = dl2_rise - stb2_rise
let dl1_after_p2 = dl1_rise - p2_rise
let amp1_after_p2 = amp1_rise - p2_rise
print gap_odd gap_even gap_min stb1_after_p1 stb2_after_p2 dl1_after_stb1 dl2_after_stb2
print dl1_after_p2 amp1_after_p2

* register
let enr_rise = -1
let enr_fall = -1
meas tran enr_rise trig v(clk) val=$&half_supply rise=1 td=19n targ v(enr) val=$&half_supply rise=1 td=19n
meas tran enr_fall trig v(clk) val=$&half_supply rise=1 td=69n targ v(enr) val=$&half_supply fall=1 td=69n
if enr_rise < 0 | enr_fall < 0
  echo "missing_edge_enr = 1"
  set missing = 1
end

* whole pulses around the stop and the start
meas tran idle_before_start max v(any) from=2n to=19.5n
meas tran idle_while_stopped max v(any) from=72n to=99.5n
let last_p2_width = -1
let first_p1_width = -1
let first_stb2_width = -1
meas tran last_p2_width trig v(p2) val=$&half_supply rise=1 td=64n targ v(p2) val=$&half_supply fall=1 td=64n
meas tran first_p1_width trig v(p1) val=$&half_supply rise=1 td=99n targ v(p1) val=$&half_supply fall=1 td=99n
meas tran first_stb2_width trig v(stb2) val=$&half_supply rise=1 td=99n targ v(stb2) val=$&half_supply fall=1 td=99n
if last_p2_width < 0 | first_p1_width < 0 | first_stb2_width < 0
  echo "missing_edge_width = 1"
  set missing = 1
end
let high = v(p1) gt 0.5 * vecmax(v(p1))
let count = length(high)
let p1_pulses = mean(high[1,count-1] gt high[0,count-2]) * (count - 1)
let high = v(p2) gt 0.5 * vecmax(v(p2))
let p2_pulses = mean(high[1,count-1] gt high[0,count-2]) * (count - 1)
print p1_pulses p2_pulses

* power over one cycle and leakage with the clock stopped
meas tran supply_current avg i(vsup) from=40n to=50n
meas tran idle_current avg i(vsup) from=150n to=170n
let power_uw = -supply_current * supply * 1e6
let internal_power_uw = power_uw - load_power_uw
let leakage_na = -idle_current * 1e9
echo "power_uw = $&power_uw"
echo "load_power_uw = $&load_power_uw"
echo "internal_power_uw = $&internal_power_uw"
echo "leakage_na = $&leakage_na"
echo "missing_any_edge = $missing"
.endc
.end
