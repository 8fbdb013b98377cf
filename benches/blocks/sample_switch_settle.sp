sample_switch settle
****************************************************************
* sample_switch_settle.sp    track time constant and settling
****************************************************************
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/netlist/sample_switch.spice
.param vdd=1.2
.param vcm=0.5
.option method=trap rshunt=1e12

* supplies
vsup supply 0 {vdd}
rsup supply supply_r 1
lsup supply_r vdda 1n
vss vssa 0 0

* input, full-scale steps then small steps at five levels
vin vin_src 0 pwl(0 0.4 9.9n 0.4 9.95n 0.8 19.9n 0.8 19.95n 0.4
+ 29.9n 0.4 29.95n 0.4 32.8n 0.4 32.81n 0.41
+ 39.9n 0.41 39.95n 0.5 42.8n 0.5 42.81n 0.51
+ 49.9n 0.51 49.95n 0.6 52.8n 0.6 52.81n 0.61
+ 59.9n 0.61 59.95n 0.7 62.8n 0.7 62.81n 0.71
+ 69.9n 0.71 69.95n 0.8 72.8n 0.8 72.81n 0.81)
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

* sampled voltages across the capacitors
bd1 d1 0 v=v(b1)-v(top)
bdf df 0 v=v(bf)-v(top)
bdk dk 0 v=v(bk)
bdi di 0 v=v(vin)-v(vcmi)
bdv dv 0 v=v(vin)

.save v(d1) v(df) v(dk) v(di) v(dv) v(trk) v(smp) v(top) v(b1) v(bk) v(vin)
.tran 2p 80n 0 5p

.control
run
linearize v(d1) v(df) v(dk) v(di) v(dv)
let step = 2e-12
set nodes = ( d1 df dk )

* settling after full-scale steps
let settle_max = 0
foreach tsample 14.75e-9 24.75e-9
  let index = floor($tsample / step)
  foreach node $nodes
    if $node eq 'dk'
      let error = abs(v(dk)[index] - v(dv)[index])
    else
      let error = abs(v($node)[index] - v(di)[index])
    end
    if error > settle_max
      let settle_max = error
    end
  end
end

* time constant from 10 mV steps inside the track
* BK has no top plate, so its time constant is the bottom switch's own and
* shows how the switch resistance moves over the five input levels.
let tau_max = 0
let missed_crossings = 0
let flash_tau_min = 1
let flash_tau_max = 0
foreach tstep 32.8e-9 42.8e-9 52.8e-9 62.8e-9 72.8e-9
  let first = floor($tstep / step)
  let last = first + floor(1.8e-9 / step)
  foreach node $nodes
    let trace = v($node)
    let level = trace[first] + 0.632 * (trace[last] - trace[first])
    let index = first
    while (trace[index] < level) and (index < last)
      let index = index + 1
    end
    if index >= last
      echo "no 63 % crossing after the step at $tstep on $node"
      let missed_crossings = missed_crossings + 1
    end
    let tau = (index - first) * step
    if tau > tau_max
      let tau_max = tau
    end
    if $node eq 'dk'
      let below = trace[index - 1]
      let fine = (index - 1 - first + (level - below) / (trace[index] - below)) * step
      if fine < flash_tau_min
        let flash_tau_min = fine
      end
      if fine > flash_tau_max
        let flash_tau_max = fine
      end
    end
  end
end

let tau_worst_ns = tau_max * 1e9
let settle_error_mv = settle_max * 1e3
let flash_tau_min_ns = flash_tau_min * 1e9
let flash_tau_max_ns = flash_tau_max * 1e9
print tau_worst_ns
print settle_error_mv
print flash_tau_min_ns
print flash_tau_max_ns
print missed_crossings
.endc
.end
