=========================
Design failures and fixes
=========================

Each note gives what failed, its cause and its fix. Notes whose fix is still
open say so.

Residue amplifier and reset level
=================================

1. **No gain from the first cut of csamp.** X and Y collapsed within 0.2 ns
   because they carried only device capacitance, about 25 fF. A MIM
   capacitor was added on each.
2. **Held common mode collapsing towards 0 V.** The output's common-mode
   fall couples to the top plates through Cf, which starves the input pair,
   so X stalls above the second pair's threshold and the second pair never
   turns off. The starting overdrive was raised and the input pair
   lengthened. The same mechanism collapses the output at ff_hot, which is
   open.
3. **Residue decaying after the freeze.** The next stage's top plates were
   reset through weak NMOS switches from a small reset capacitance, and the
   kick reached the held residue. Stronger resets were used.
4. **Differential left from the Cf flip when the amplifier starts.** The
   output precharge PMOS was too weak for the flip charge and the next
   stage's load. It was widened to 10 um.
5. **Reset level sagging, with 0.2 to 1 V of ripple.** The replica diode in
   vcmi_gen conducted hard while the top plates lifted VCMI at each reset.
   A larger hold capacitor only reduced it, and a packet refilled only in
   the gap between the phases left the odd and even levels 0.12 V apart.
   The block was redesigned around a stiff hold capacitance.
6. **Residue collapsing to ground in the real stage.** With the top plates
   starting near 0.78 V instead of the 1.03 V of the ideal-switch bench, the
   input pair discharged X too slowly while the second pair drained both
   outputs through its resistor tail. The falling outputs pulled the top
   plates down through Cf and turned the first stage off, a common-mode
   positive feedback with nothing to limit the charge. The negative top
   plates of the next stage then turned on its open top switches and
   dragged VCMI below ground, so the converter never recovered. A 3 pF tail
   capacitor now limits the charge of the second stage. The tail capacitor,
   not the resistor, then sets the common mode, so the trim lost its
   authority, and at VCMI = 0.5 V the top plates still reach 0.15 V. This
   is open.
7. **Stage gain 1.69 at +-50 mV and 2.08 at +-150 mV.** The cause is not
   found. It is open.

Comparators and reference switches
==================================

8. **Comparator thresholds more than 25 mV too large.** The input pull-down
   sat behind a four-gate break-before-make chain, so the latch decided
   before the charge transfer had ended. The pull-down was moved to one
   strong inverter of TRK and the internal strobe delayed by four
   inverters.
9. **Threshold capacitor still at 0.25 V at the strobe.** Its 0.3 um
   transmission gates were slow and gated one stage late. They were widened
   to 1 um and driven from TRK directly.
10. **No operating point for the DAC bench at ss_cold.** The boosted gate of
    the flip switch floats at DC. The bench sets rshunt to 1e12 ohm.
11. **Cs bottom plates settling in 0.7 to 0.8 ns at tt, against 0.4 ns.**
    Even the units whose switches see no decision waited for a four-inverter
    chain on DL and weak gate drivers. Every switch gate is now one to three
    stages from DL, which gives 0.33 ns at tt and 0.47 ns at ss_cold.
12. **Comparator too slow near threshold at ss_cold.** With less than about
    25 mV of overdrive the latch output is not past the deadline latch's
    trip point when DL rises, so such inputs read as undecided. Redundancy
    absorbs this at the stage thresholds, but the flash is exposed. It is
    open.
13. **Systematic threshold error of +-11 mV at tt in the lean comparator.**
    It appears only while one Cth bottom sits at VREFP during the decision.
    It is open, and inside the 20 mV allowance.

Sampling switch and phase generator
===================================

14. **Sampling time constant 0.20 ns at ss_cold.** The 97 fF bootstrap
    capacitor reached only 80 % of the boost against the gate load. It was
    raised to 150 fF and the NMOS widened, giving 0.136 ns.
15. **Deadline and release 1.8 and 3.0 ns after the flip.** Long chains of
    long-channel gates made the delays. Minimum-length pairs were used and
    the deadline taken from the first pair.
16. **Phase generator leaking 328 nA at ff_hot.** The output-driver PMOS at
    L = 0.13 um leak about 4 nA/um. They were lengthened to 0.18 um, which
    gave 178 nA. The lean version leaks 228 nA, still above its share, which
    is open.
17. **Enable register stuck.** Keepers as strong as the pass gate held the
    slave at 0.46 V, so the phases ran while disabled. The keepers were
    made weak (0.3/2 um).
18. **Deadline falling only 0.02 ns before the next track phase.** The DAC
    would briefly short the input to a reference. Faster reset devices give
    0.17 ns at tt. The non-overlap of the lean generator is 0.068 ns at
    ff_hot, below 0.08 ns, which is open.
19. **Plain transmission gate as the top-plate switch.** At ss_cold it
    measures 2.9 to 9.2 kohm between 0.5 and 0.6 V. The top switch keeps
    its own bootstrap.

Conversion logic and simulation
===============================

20. **Valid flag one cycle early in d_cosim.** An adc_bridge with separate
    low and high thresholds passes each early clock edge through an unknown
    state, and Verilog counts 1 to x and x to 0 as two edges. The bridges
    use one threshold.
21. **Whole-ADC transient far too slow.** The first cut had about 1,870 PSP
    transistors and needed about 9 s of CPU per simulated ns, so one ramp
    would run for hours. The blocks instantiated many times were made lean
    (about 1,000 transistors in all), and a ramp still takes over an hour
    of CPU.
22. **VDDA at 1.42 V and 217 mA flowing back into the supply.** The logic
    nodes behind the adc_bridge were named like their analog sources (d1up
    beside D1UP), and SPICE names ignore case, so each bridge drove its own
    input. The logic nodes were renamed.
23. **No decoupling on the references.** The references come through the
    bench's 50 ohm, and every DAC step of four stages and eleven comparator
    threshold moves drew on them directly. 22 pF of MIM now sits on each.
24. **No operating point at ss_cold.** Boosted gates and dynamic latches
    float at DC, and the operating point failed with "timestep too small".
    The whole-ADC benches set rshunt to 1e12 ohm.
25. **VALID never high when EN is high from power-up.** The settle counter of
    conv_ctrl was cleared only by EN low, so it started unknown and stayed
    unknown. It was replaced by a shift register of EN samples, which fills
    with known values within seven cycles in simulation. That does not make
    EN high from power-up safe: with the registers powered up at ones, as
    silicon may leave them, VALID rises on the first rising edges, before
    any sample has passed the pipeline. Only EN low clears the logic, so EN
    is held low until VDDA is within 1.08 to 1.32 V (README, section 3).
26. **Reset level with a bias current while clocked.** The present vcmi_gen
    is a clocked flipped follower whose replica and fold branches conduct
    whenever a phase is high, about 40 uA at tt, so its power does not
    scale with the clock rate as the plan wants. It is off when the clock
    stops. A charge-based generator is open.
27. **Stability figure read from the flip kick.** The first ringback
    measure took the kick of the flip, against the main direction, as the
    first peak and reported the whole swing. The peak is now sought once
    the residue has covered half of its movement, from the amplifier
    release on.
28. **CI stopped at its two-hour limit inside the ramp.** signoff starts the
    eight ramp runs (three corners, five mismatch samples) together, one
    thread each, so the bench lasts as long as its slowest run, and each run
    took over two hours. Two causes made it so slow. Every deck with .meas
    lines and a .control run was simulated twice, because batch mode runs
    the transient once more after the .control section when .meas lines are
    present. The logic bridges made ngspice lower trtol from 7 to 1 for the
    whole circuit, which roughly doubles the time points. The measures moved
    into the .control sections and xtrtol keeps trtol at 7; the effect of
    xtrtol on the stage-1 figures is recorded (README, Run time).
29. **Relaxed solver tolerances stopped the ramp.** With reltol 2e-3, vntol
    10 uV and abstol 0.1 nA on top of trtol 7, a 60 ns run at tt took about
    a third less CPU, but the ramp stopped with "timestep too small" at
    ss_cold (81 ns) and in three of the five mismatch samples (16 ns, 46 ns
    and 326 ns), and the wake-up bench at ss_cold (386 ns). The first 30 ns
    of the sample that stopped at 16 ns ran through with the default
    tolerances and trtol 7, with the relaxed tolerances and trtol 1 or 3,
    but not with reltol 2e-3 alone and trtol 7. The benches keep the
    default tolerances. The trim search, run with the relaxed tolerances,
    stopped in one of its transients (doc/runs/trim.txt) and now uses the
    benches' settings.
30. **The ramp at tt stops with trtol 7.** With the default tolerances and
    xtrtol 7, the ramp at tt stopped with "timestep too small" at 720.6 ns,
    0.6 ns after a rising clock edge, in the CI run of section 5 of the
    README, and the power bench at tt stopped the same way at 150.6 ns,
    also 0.6 ns after a rising edge. The earlier stops of note 29 fell 0.5
    to 0.9 ns after a clock edge too, where the phases switch and the
    latches regenerate. The ramps at ss_cold and ff_hot and the five
    mismatch samples ran through. The cause in the circuit is not found
    yet; the tt ramp rows and the power row stay open with it. The cause is
    note 31, and the stops are gone.
31. **Bootstrap bases kicked below ground.** The power bench at tt stopped
    with "timestep too small" at 150.586 ns. At each track start TRKB
    (SMPB) released the pull-down of BASE (TBASE) one inverter after the
    phase rose, before GATE (TGATE) had turned on MB2 (MT2), so the base
    floated while CB1 (CB2) charged the gate: -0.48 V at tt and -0.50 V at
    ss_cold in benches/blocks/sample_switch_boot.sp. The pull-down is now
    driven by PARK, which the phase holds high in the hold and the risen gate
    pulls into TRKB. MB1 was widened to 4 um and MB4 narrowed to 0.5 um,
    because a late release alone still left -0.14 V across the pull-down.
    BASE stays above -18 mV at every corner, and the power bench at tt runs
    through 400 ns.
32. **Boosted gates above the models' VGB_MAX.** With the input at 0.8 V,
    GATE reaches 1.88 V at ff_hot, 1.81 V at tt and 1.72 V at ss_cold. The
    track time constant at ss_cold needs the boost: a 7 um CB1 brings GATE
    to 1.61 V at ff_hot but gives 1.37 ns at ss_cold against 0.2 ns. This is
    open.
33. **Reset level loaded by the top-plate bootstraps.** A charge-shared
    vcmi_gen could not hold its level, because each top-switch bootstrap
    lifted its base from VSSA to VCMI in every track and drew about 25 uA
    from VCMI. The reset level does not move with the signal, so the top
    switch needs no bootstrap. It is now a transmission gate on SMP, and
    VCMI carries no DC load.
34. **Reset level that followed the threshold made the gain worse at the
    corners.** With VCMI set by a replica of the input pair plus a fixed
    overdrive, the redesigned amplifier of note 36 gave 1.79 at ss_cold
    and collapsed to a held common mode of 0.12 V at ff_hot, where the
    second stage ran far ahead of the first. Sweeps of an ideal reset level
    showed that the gain holds 2 within 4 % at the three corners when VCMI
    sits a fixed 0.63 V below VDDA (0.45 V at ss_cold, 0.57 V at tt,
    0.69 V at ff_hot): the top plates then start near 0.65, 0.82 and 1.0 V.
    vcmi_gen is now a switched-capacitor level, VDDA less a fraction of
    VREFP - VREFN set by a capacitor ratio, with no static current.
35. **"Timestep too small" in a stage bench without supply decoupling.** With
    trapezoidal integration, a stage bench fed through 1 nH with no
    capacitance on VDDA stopped at the supply node. The macro has 66 pF of
    MIM on VDDA, and the bench got the same decoupling.
36. **Residue amplifier redesigned for a loop that settles before its
    freeze.** The first cut froze 0.82 ns after release, on the rising edge
    of an overdamped response (notes 2, 6 and 7, and the stage gains of
    1.69, 1.31 and 1.91). The first pair is now 12/0.4 um with a 3.5 kohm
    rppd in its tail, so that its charge follows its overdrive, and a
    22.7 kohm rppd between X and Y damps the loop. The second pair is
    32/0.13 um on a 12.4 pF floor, so that the freeze comes from X and Y
    falling and the trim legs degenerate the tail enough that the second
    stage cannot outrun the first at ff_hot. The chord gain furthest from 2
    is 2.046, 2.042 and 2.054 at tt, ss_cold and ff_hot with the trim code
    fixed (doc/runs/stage_gain_corners.txt). Three earlier attempts are kept
    below as notes 37 to 39; each gives the fitted input gain a.
37. **Attempt: resistor-tailed pair on a 3 pF floor.** The second stage
    spent the floor's charge 1 ns after release, before the loop had
    settled, and the gain was 1.37 at tt with the top plates starting at
    0.56 V.
38. **Attempt: reset level tracking the threshold.** See note 34: 2.07 at
    tt, 1.79 at ss_cold, collapse at ff_hot.
39. **Attempt: second tail on a near-ground floor without degeneration.**
    2.07, 1.85 and 2.05 at tt, ss_cold and ff_hot with an ideal reset level,
    and a held common mode of 0.42 V at ss_cold.
40. **Comparator thresholds set by the strobe racing the input pull.** STB1
    and STB2 were the same inverter outputs as P2E and P1E, so the latch
    fired while the input plates were still being pulled to VREFN, and the
    stage-1 +Vref/4 comparator tripped at +0.221 V at tt and about +0.55 V
    at ss_cold. Each strobe is now a NOR of the other phase's enable and its
    own tracking phase, followed by two inverters, so it rises two gate
    delays after the comparators' pull inverter at every corner. The stage
    ties read within 4.7 mV at tt and ss_cold (make record-comparator).
41. **Flash ties at +-Vref/2 about 7 mV off.** ``make record-comparator``
    reads +6.99 and -7.14 mV at tt and +6.98 and -6.98 mV at ss_cold, against
    5 mV. The error grows with the tie, about 3.5 %, which points to a
    charge-transfer gain error rather than settling, and the reading moves by
    about 3 mV with the step limit (note 44). In a trial copy of the
    comparator the latch drain nodes, which are reset only through the
    cross pair, were left up to 9 mV apart by the gate transient of the
    input pull, and that difference acts as an offset. Two 0.3/0.13 um
    PMOS on the strobe that reset both drains to VDDA brought the flash
    ties to +3.5 and -4.0 mV at tt and +2.9 and -2.7 mV at ss_cold with a
    10 ps step limit, but the drains then start from VDDA and the even
    comparators at ss_cold decided an input 10 mV past their tie after DL2.
    The reset is not in the design, and the tie stays open; the flash sits
    behind four stages, so 7 mV there is 0.4 mV at the input.
42. **Stage ties 14.9 mV (odd) and 11.6 mV (even) too small at ff_hot.** The
    flash ties at the same corner are within 6.1 mV. In a stage only DUP
    is loaded (by the DAC and the logic) and QDN drives nothing, so the
    unloaded output rises faster and kicks its latch node back up through
    the output PMOS gate. With equal loads on both outputs in a bench copy
    the ff_hot stage ties came within 0.6 mV. The trial comparator of note
    41, which also moves the deadline switches to the output side, read
    -2.1 and -1.7 mV at ff_hot in a shortened copy of the comparator bench
    that searches fewer ties. It is open until the even deadline at ss_cold
    holds with it; the redundancy of the stages absorbs 100 mV.
43. **A later odd strobe misses the deadline at ss_cold.** With a 1 um pair
    in the odd strobe gate, the +Vref/4 comparator decided 14 ps after DL1
    for a 10 mV input. The odd pair stays at 2 um, which leaves 60 ps, and
    the even pair is 1 um, which leaves 40 ps.
44. **Thresholds move 3 mV with the step limit.** At tt the flash ties read
    +-3.5 mV with trap at 50 ps and +-6.5 mV at 10 ps, so a threshold figure
    needs a 10 ps limit at about 3.5 times the CPU.
45. **First decision after the operating point wrong by more than 40 mV at
    ss_cold.** The latch drain nodes keep the asymmetry of a metastable
    operating point through the first reset. The comparator bench lets every
    comparator decide once before the cycle that it reads. The first
    decisions after power-up in the wake-up bench are not checked for this.
46. **Reset level slow to settle after enable.** The switched-capacitor
    vcmi_gen moves most of the way in its first share, then creeps: in the
    wakeup bench of a signoff run in the working tree it took 8 cycles at
    tt and 9 at ff_hot (5 at ss_cold) to stay within 2 mV of its value 20
    cycles later, against 5. This is open.
47. **Trim search reading the precharge.** The search read the held common
    mode 0.3 ns before P1 rose, through a bridge with ngspice's default 1 ns
    delay, and with the new phase generator that instant falls after the
    amplifier has started to precharge: every code read 1.22 V. The search
    now reads 0.1 ns before the next stage's sampling edge (P2E falling for
    odd stages, P1E for even ones) through a bridge with a 10 ps delay.
48. **Top plate slow to recover at ss_cold.** With the top-plate switch a
    transmission gate (note 33), a 0.4 V step of the input lifts the top
    plate through the capacitors, the NMOS half turns off and the PMOS half
    is weak near the reset level, so the top plate settles slowly:
    ``make record-settle`` gives a worst time constant of 0.94 ns and a
    20.7 mV settling error at ss_cold, against 0.136 ns and 0.09 mV with
    the bootstrapped top switch that drew its charge from VCMI. Stage 1
    sees a slow input and is not affected at tt; stages 2 to 4 and the
    49.7 MHz tone of the model bench are. A bootstrap whose base is taken
    from VREFN instead of VCMI would give the top switch about 0.83 V of
    gate drive without loading VCMI. This is open.
49. **Transient stopped with "timestep too small" when a comparator resolved
    from near balance.** With the new strobe timing the ramp at tt stopped
    at 935.76 ns, a variant with gear at 395.77 ns and one with xmu = 0.45
    at 255.76 ns, each 0.76 ns after the falling clock edge, where the odd
    strobe fires, and a trim run stopped 0.8 ns after a rising edge, at the
    even strobe. No node was reported. The trim case reproduces in 11 ns,
    and it runs through with vntol = 10 uV or with abstol = 0.1 nA, not with
    itl4 = 100 or gmin = 1e-11, but the tt ramp with both set still stopped
    at 635.76 ns, and with the comparators' internal strobe driver made three
    times weaker at 880.81 ns. The last accepted step before each stop shows
    the comparator strobe rising 0.9 V in one 50 ps step with trapezoidal
    ringing (-53 mV on the strobe, 10 mV above VDDA on its complement).
    Gear with a 35 ps step limit and the relaxed vntol and abstol ran the tt
    ramp through (38.4 min of CPU, 1 LSB, no reversal), but the relaxed
    tolerances lost the operating point of mismatch sample 1 ("Transient op
    failed"), which the default tolerances find, and mismatch sample 3 still
    stopped at 775.78 ns, again at the strobe. Note 50 gives the setting now
    used.
50. **Steps that jumped the comparator strobe.** Before each stop the solver
    had accepted a 50 ps step across the strobe edge, which takes about 20 ps,
    because xtrtol kept trtol at 7 (note 28) and so let the truncation-error
    control stretch the step over the edge. The benches now leave trtol at
    the 1 that the logic bridges set, and use gear with a 35 ps step limit
    and the default tolerances. The stage_gain bench at tt then takes 1.7
    times the CPU (7.6 against 4.5 min), with the same figures within 0.1 %
    of gain. ``make record-solver`` compares the setting with trapezoidal
    integration at a 10 ps step limit.
51. **CI past its two hours.** With gear at trtol 1 (note 50) the whole CI
    did not finish inside CI's 2-hour limit: each ramp would need about 65
    minutes of CPU (the tt ramp's 38.4 minutes at trtol 7 in note 49, times
    the 1.7 of trtol 1 in note 50), and the eight ramps with the fourteen
    shorter runs hold more than eight cores for that limit. In the first 260
    ns of the tt ramp (``make record-solver-ramp``,
    doc/runs/solver_ramp_tt.txt, four runs side by side) gear at trtol 1
    took 16,145 time points and 1,166 s of CPU, 448 s of it in Sparse's LU
    factoring of the 4,156 equations. The benches now use trapezoidal
    integration with a 35 ps step limit, trtol kept at 7 and the KLU solver:
    7,866 time points and 332 s, 17 s of it factoring. These settings hold
    the residues of stages 1 to 3 within 0.06, 0.42 and 0.98 mV of a 10 ps
    reference at trtol 1, where gear at trtol 1 was 0.83 and 2.39 mV off and
    decided one stage-3 comparison the other way. The stage_gain bench moves
    by less than 0.002 in gain and 0.0002 mW in power against its own 10 ps
    run, for a third of that run's CPU (``make record-solver``,
    doc/runs/solver_tt.txt). The 35 ps limit stays: a 50 ps limit let steps
    cross the comparator strobe (note 50), and misses the reference by more.
    KLU ran faster here, not more than six times slower as Tool facts for
    this project (section 2, Solver) had it.
52. **KLU lost the operating point of two mismatch samples.** In the first
    CI run on KLU (note 51) ramp samples 3 and 4 stopped with "Transient op
    failed": direct Newton, both gmin steppings and source stepping failed.
    The same deck of sample 3 on Sparse found the operating point by
    dynamic gmin stepping; raising gminsteps, srcsteps or itl1, or skipping
    the first Newton pass, did not help KLU, and a transient started on KLU
    after an operating point found on Sparse computes its own again and
    fails. A fallback run inside the deck is no way out, as any ngspice
    error voids a sign-off run. The ramp, the only bench with mismatch
    samples, runs on Sparse; the shorter benches keep KLU. The same CI run
    stopped the ff_hot ramp at 425.57 ns with "timestep too small".
53. **The ff_hot ramp stops at the same instant on either solver.** In the
    CI run on Sparse the ff_hot ramp stopped with "timestep too small" at
    425.57 ns, the same instant as on KLU, 0.57 ns after a falling clock
    edge; the tt stops of notes 49 and 50 came 0.76 ns after it, at the odd
    strobe. The solver is not the cause. The same deck on KLU with a 10 ps
    print step and output from 423 ns only ran past that instant, so the
    stop hangs on the step sequence, as in note 49; that run warned of a
    singular matrix at xadc.xcore.xstage2.xlow.gate_n while it searched for
    the operating point, the comparator's input gate, which only capacitors
    reach at DC besides its reset switch. Note 54 gives its cause and fix. In the same CI
    run mismatch sample 5 had not finished after the ramp's 100 minutes,
    while six recorded runs shared the eight cores; on KLU it had run
    through in under 30 minutes.
54. **Newton never settled after one odd strobe of the ff_hot ramp.** Saving
    every node of the ff_hot ramp showed the same step sequence in every
    cycle, locked to the clock: the comparators' internal strobe crossed
    half supply on the same time point, 0.57 ns after each falling edge,
    and the same nodes rang under trapezoidal integration (the even
    comparators' strobes, about 10 mV either side of 0 V). Only the cycle
    at 425.57 ns failed, on the step after that point, which was cut to
    4e-23 s without converging; no node was out of its rails, and no odd
    comparator was nearer balance than in earlier cycles that passed. The
    stop came at the same instant on Sparse and on KLU, from an operating
    point and from a power-up (note 55), with the iteration limit raised
    from 10 to 100, and on KLU with vntol at 10 or 100 uV (10 uV ran past
    it on Sparse). With abstol at 0.1 nA instead of 1 pA the step
    converged at once, on either solver; a 30 ps step limit or xmu = 0.45
    also ran past it, by moving the time points or damping the ringing.
    ngspice named no node or device ("cause unrecorded"), and the test that
    failed was not identified. The ramp, which reads no current, now uses
    abstol = 0.1 nA; the shorter benches, among them the power and leakage
    benches that read the supply current, keep the default.
55. **The ramp from a power-up instead of an operating point.** The
    operating-point search on KLU failed in mismatch samples 3 and 4 (note
    52), printing NaN on its nodes after singular-matrix warnings at a
    comparator gate, a PSP noise node and other nodes. With rshunt at 100
    Gohm both samples found it, at 10 Gohm sample 3 only, at 1 Tohm
    neither: the outcome hangs on the pivoting, not on a shunt value. The
    ramp now starts with every node at 0 V (uic) and VDDA ramped in 10 ns,
    seven cycles before its first sample, and runs on KLU again. At tt and
    in mismatch sample 4, with the supply stepped instead of ramped and
    the default abstol, it gave the same figures as the Sparse runs from
    an operating point (1 LSB, rms 0.473, and 2 LSB, no reversal) for
    about 30 minutes of CPU each, against about 45 on Sparse.
56. **Mismatch sample 1 stopped at the odd strobe at tt.** In the CI run of
    commit 46035f4, with the settings of notes 54 and 55, every ramp ran
    through except mismatch sample 1, which stopped with "timestep too
    small" at 1115.78 ns, 0.78 ns after a falling clock edge, where the odd
    strobe fires at tt: the same kind of stop as note 54, so abstol did
    not remove its cause. Breakpoints every 50 ps from 0.35 to 1.3 ns after
    each clock edge now keep every time step from crossing a strobe edge:
    five pulse sources in the ramp bench, each loaded by a resistor, whose
    corners fall on those instants (note 61). With them the tt ramp and
    mismatch samples 1 and 2 ran through at tt, and sample 1 gave 3 LSB and
    no reversal, with the same figures as before at tt (1 LSB, rms 0.473)
    and at ss_cold (5 LSB, rms 1.166, 5 reversals), all on the reset level
    that came before note 60. The ramp takes about 25 % more CPU, 37.9
    minutes at ss_cold (make record-ramp-time).
57. **Held common mode of 0.39 V at ss_cold.** The top plates follow about
    0.45 of the output's common-mode fall through Cf. At ss_cold the reset
    level left the 12/0.4 um pair about 0.1 V above its threshold, so the
    pair stalled with X and Y near 0.55 V and the second pair drained the
    outputs below threshold until the hold ended. The low residue then pulls
    VCMI down through the top plates at the next reset (0.433 V at the
    sampling edge, about 50 mV under its unloaded level), which starves the
    pair again. With an ideal reset level of VDDA - 0.55 V, 0.515 V at the
    sampling edge, the held common mode at ss_cold was 0.597 V. With
    VDDA - 0.48 V it was 0.685 V and the input gain fell to 1.71, so the
    corner sits on a slope of about 2.5 V/V. Notes 58 to 60 are the
    attempts; note 60 was withdrawn (note 62).
58. **Attempt: a lift of the top plates at release.** A MIM from ampd to
    each amplifier input lifts the top plates as the amplifier starts,
    without moving VCMI. 25 fF gave 0.647 V at ss_cold and 12 fF gave
    0.569 V, but the step follows VDDA and is largest at ff_hot, where the
    first pair is already in triode. The gain at ff_hot fell to 1.63 and
    1.81, and tt rose to 0.690 and 0.648 V. Not kept.
59. **Attempt: reset level 0.83 VDDA less 0.37 V.** A capacitor emptied at
    VREFP was added to each pair and CB narrowed, which should have lifted
    VCMI by 70 mV at ss_cold and left tt and ff_hot within 20 mV. The share
    switches have about 0.6 V of gate drive at ss_cold and the low residue
    loads VCMI, so it rose by only 21 mV and the held common mode by 73 mV,
    to 0.465 V. tt and ff_hot read 0.609 and 0.595 V, with gains of 2.076
    and 2.090. Narrower share switches made it worse (0.414 V at the
    sampling edge) or lost the operating point at ss_cold.
60. **Reset level 0.46 VDDA plus 0.08 V.** CA (595 fF, charged to
    VREFP - VREFN and stacked under VDDA) now shares with a 552 fF capacitor
    emptied at VREFP and a 156 fF capacitor emptied at VREFN, so VCMI moves
    with less than half of VDDA. The share switches were widened to 24, 8
    and 12 um. VCMI at the sampling edge reads 0.623, 0.471 and 0.686 V at
    tt, ss_cold and ff_hot, against 0.595, 0.433 and 0.716 V before. At the
    fixed trim code the worst chord gains are 2.078, 2.034 and 2.069, inside
    1.92 to 2.08 at every corner (1.929 at ss_cold and 2.084 at ff_hot
    before), and the input gain at ff_hot is 2.005. The held common mode is
    0.617, 0.494 and 0.575 V, and stage 2 holds 0.611, 0.601 and 0.596 V.
    The supply at tt fell from 0.989 to 0.976 mW, because CB no longer
    draws from VDDA. The held common mode at ss_cold is still 106 mV under
    0.6 V and the loop there still freezes 2.15 ns after release, after the
    hold opens, so both stay open. The release comes 1.6 ns after the flip
    at ss_cold, which leaves 1.1 ns before the freeze deadline against a
    first peak at 1.7 ns, so the freeze needs an earlier release or a
    faster loop at that corner.
61. **A repeating PWL clock glitched at one edge.** The first form of the
    breakpoints of note 56 was the clock itself, written as a PWL with
    points every 50 ps and repeated every 10 ns (r=0). Every ramp run with
    it, at tt, ss_cold and in two mismatch samples, read one code 7 to 9
    LSB off, for the sample at 595.3 ns. The clock probe showed an extra
    rising edge at 600.01 ns, 52 ps before the real one, so the logic
    clocked twice in that cycle. The same source alone in a small deck,
    with 10 ps and 35 ps steps, followed the pulse clock within 3 pV, and
    the cause inside the simulator was not found. The ramp keeps the pulse
    clock of the other benches and takes its breakpoints from separate
    pulse sources.
62. **The reset level of note 60 broke the ramp at ss_cold.** With it, the
    ramp read 1 LSB (rms 0.469) and no reversal at tt and 1 LSB (rms 0.634)
    at ff_hot, but 15 LSB, rms 2.21 and 11 reversals at ss_cold, against
    5 LSB and 5 reversals with the earlier level (single ramps with the
    breakpoints of note 56, make sim and make record-ramp-time). The
    errors were isolated codes 4 to 15 LSB off, the size of a stage-1 or
    stage-2 step, which points to decisions the logic and the DAC took
    differently, not to the stage gain that the stage bench reads. The cause
    was not traced. The reset level of note 60 is withdrawn and
    vcmi_gen keeps the level of note 34; the figures of notes 57 to 60 stay
    as the record of the attempts on the held common mode.
63. **Attempts on the comparator ties of notes 41 and 42.** Each was run on
    a trial copy of the comparator with a 10 ps step limit; the ff_hot
    figures come from a shortened copy of the comparator bench, and are
    the odd stage, flash and even stage tie errors. The drain reset of
    note 41 alone gave -11.4, +3.6 and -10.7 mV. Adding 4 um input pulls
    gave -13.3, +0.2 and -12.2 mV. Adding 4 um threshold switches instead
    gave -2.4 mV and -9.2 mV for the stage ties, with the flash tie beyond
    the search range. Moving the deadline switches to the output side
    without the drain reset gave -2.1, +5.8 and -1.3 mV at ff_hot and +2.8,
    +6.9 and +3.9 mV at tt, and every deadline margin at ss_cold went
    negative. A drain equalizer in place of the reset (a 0.6 um PMOS on the
    strobe, or an NMOS on its complement) left 4.0 to 8.4 mV at ss_cold and
    missed deadlines too. Stiff 0.1 ohm references moved the odd tie by
    2.6 mV, the bump that the input pulls put on VREFN. None is in the
    design; comparator_ties stays on the pending list.

Corners, power-down and oxide voltages
======================================

64. **Power-down never reached in the leakage bench.** EN fell at 150.0 ns,
    on the last rising clock edge, so the EN register missed it, and the
    clock then stopped low. ENR stayed high, P2, STB1, DL1 and AMP1 sat at
    VDDA and vcmi_gen stayed biased, 31.8 uA at ff_hot. Any clock stopped
    before EN falls left the macro so. EN low now clears the register at
    once (MCM empties the master, MCS sets the slave) and conv_ctrl clears
    its registers and VALID on ENR low, so only the release waits for a
    clock edge. The leakage bench stops the clock low before EN falls, then
    lowers EN with the clock running and stops it high. ENR read 7 and 5 uV
    in the two windows and the macro drew 1.683 and 1.680 uA at ff_hot
    (make sim of benches/leakage.sp, before notes 67 and 72).
65. **The enable master kicked 0.27 V past VDDA.** MASTER gated the middle
    device of the odd-phase stack. When the clock rose with P2Y low, the
    stack node under it rose and the gate-channel capacitance of that 3 um
    device lifted the held MASTER to 1.59 V at ff_hot, which the oxide run
    listed. A 16 fF capacitor on MASTER left 1.50 V. MASTER now gates the
    foot of the stack and the pass gate is 0.3 um, and MASTER stays within
    the supply's own ringing (1.40 V) in benches/blocks/phase_timing.sp at
    ff_hot.
66. **d_cosim lost its logic in a second analysis.** The held wake-up run
    was first a second transient in the same ngspice run, after alterparam
    and reset, and then after alter without reset. Either way d_cosim
    reported "mismatched XSPICE/co-simulator input counts: 13/0" and VALID
    never rose. The wakeup bench is now a command, ammonite/wakeup.py, that
    runs the two transients as two ngspice runs from one deck.
67. **Bootstrapped gates 0.9 V above the bulk.** In stages 2 to 4 and the
    flash, VIN sits at the precharged VDDA when tracking starts, so the
    boosted gate reached 2.24 V against a bulk at VSSA at ff_hot, and MB10
    took 2.25 V gate to source (make record-stress). The bottom-plate
    switches and the base follower MB2 now sit in an isolated p-well on
    BASE, which follows VIN in the track and sits at VSSA in the hold, MB10
    is gated by TRK through a long device, and MB11 and MB12 tie BASE to
    VIN in the track. No sampling-switch device now exceeds the supply's
    own peak by more than 20 mV. The Cf flip switch of dac_switches still
    reaches 2.04 V (MFLIPNN, MFLIPNP gate to bulk, MSHARE gate to source);
    its fix, a constant-VGS bootstrap in a well of its own, is open.
68. **The kit's isolbox stopped the operating point.** With the isolbox on
    BASE, the whole-ADC operating point failed at ss_cold. It converged with
    a softer breakdown slope or without the diode's series resistance. The
    well junction is a 30 fF estimate to VDDA (cparasitic) until the benches
    that need an operating point start from a power-up. This is open, and
    the drawn core will need the kit's device.
69. **DAC gain 1.6 % under half the input gain.** VREFP and VREFN come
    through the bench's 50 ohm with 22 pF on chip, and sit 5.3 and 5.9 mV
    off at the freeze at tt. Two thirds of that is the DAC's own charge
    after DL and one third the comparators' input pull onto VREFN. With
    0.1 ohm references the DAC gain was 0.3 % above half the input gain;
    with 88 pF of decoupling it was still 0.96 % under, because the mean
    reference current leaves a standing drop across the 50 ohm. Moving the
    two units that carry no decision to the flip brought the shortfall to
    1.37 %. The rest needs less reference charge; this is open (traced on a
    copy of the stage_gain deck at tt).
70. **A longer lv NMOS leaks more at ff_hot.** Off current rose from
    1.9 nA/um at L = 0.13 um to 13 nA/um at 0.5 um, while PMOS fell from
    4.3 to 0.7 nA/um at 0.25 um. In csamp, M6 at 0.5 um raised the idle
    current from 60 to 173 nA. NMOS on the leakage paths are stacked and
    PMOS are lengthened.
71. **Attempt on the held common mode: floating top plates for stages 2 to
    4.** The top plates of stages 2 to 4 and the flash were reset to VDDA
    while the previous stage precharged and floated, tied together, from
    its release to their own sampling edge, then stepped down by VREFP
    through 185 fF. The stage-2 transfer fell to -0.24 at tt and -0.23 at
    ss_cold (make record-stages), but stage 1 read 2.083 at tt and 2.104 at
    ff_hot with 22.6 mV of hold drift at ss_cold, stage 4 at ss_cold held
    0.652 V with a gain near 1, and power rose by the step drivers (about
    55 uW). A 64 fF step and no step left 0.655 to 0.754 V. It is not in
    the design.
72. **Attempt: stage-1 reset level 0.61 VDDA - 0.1 V.** CB emptied at
    VREFP instead of VDDA raised VCMI at release only from 0.586 to 0.608 V
    at tt and from 0.435 to 0.458 V at ss_cold, against 0.634 and 0.561 V
    designed, because the top plates return at their low hold level each
    cycle. Stage 1 at ss_cold fell to 1.916 with 26 mV of hold drift. It is
    not in the design.
73. **Held common mode after the transmission gates.** With the PMOS
    halves and their TRKB driver, stage 1 held 0.656 V at tt on the codes
    trimmed before, and 0.674 V with the isolated well, against 0.587 V.
    Every code of the 4-bit trim then left it above 0.67 V, so the trim
    search had no code near 0.6 V.
74. **The deadline cut left decisions floating part-way.** The comparator
    pulled QUP and QDN up through a PMOS that DL switched off. A comparator
    that resolved with the deadline kept its output at 0.37 to 0.59 V with
    VDDA at 1.08 V. conv_ctrl read 0 while the DAC's decode gates sat in
    their transition region, so bottom plates reached a reference 2.5 to
    3.5 ns after DL, and 11 of the 12 wrong codes of the ss_cold ramp came
    from this. Behind 1.08 V the inverter latch also balanced near 0.55 V
    with both pairs below threshold and regenerated with a time constant
    over 100 ps. The latch is now NMOS-only. PMOS loads, each turned off by
    its own output, hold the undecided balance near 0.85 V, and at DL two
    switches ground the cross pair's sources. It regenerates with 31 to
    35 ps at ss_cold, the window is below 0.51 mV at every corner and
    crossing, and every decision reaches a rail (make record-deadline). The
    ss_cold ramp then read 1 LSB, rms 0.40 LSB, and no reversal (make
    record-ramp-time).
75. **Analog power above 1 mW with the reference pins counted.** The power
    bench at tt read 1.085 mW from VDDA and 0.034 mW net from the
    references, 1.119 mW. Sense sources in a copy of the bench put 566 uW
    in the four amplifiers, 176 uW in phase_gen, 139 uW in the sampling
    switches (78 uW of bootstrap recharge), 102 uW in the DAC switches and
    105 uW in the comparators. In stage 1, 504 fC of the 660 fC that the
    output precharge draws each cycle flows in the 1 ns between the flip
    and the amplifier release, while stage 2 already tracks: its bottom
    plates, comparator inputs and switch well are charged to VDDA and then
    discharged to 0.6 V into the tail capacitor. The sampling switches were
    halved, with the bootstrap capacitor scaled to hold the gate level, for
    1.018 mW (VDDA 0.977, VREFP 0.060, VREFN -0.018). The row stays open
    until stages 3 and 4 and the flash load are scaled, or the next stage
    starts tracking at the release.
76. **The tt ramp stopped at the odd strobe.** In the CI run of 9b598d4 the
    ramp at tt stopped with "timestep too small" at 835.824 ns, 0.82 ns
    after a falling clock edge, where STB1 rises at 26 V/ns and the tails
    of the seven odd comparators fall. A rerun to 836 ns saving every node
    stopped at the same instant with steps of 7 to 14 ps before it, so the
    step is not crossing the strobe as in note 50; Newton does not converge
    there. No node is beyond the rails by more than 0.16 V at the stop. The
    ss_cold and ff_hot ramps and the five mismatch samples at tt ran through
    with 1 LSB and no reversal. A copy with abstol 1 nA ran past 845 ns,
    and 1 nA is now the ramp's abstol; with it and the damping resistor of
    note 77 the tt ramp ran to its end in a signoff sim run, 1 LSB, rms
    0.46 LSB, no reversal. Why Newton fails at 0.1 nA is not known.
77. **Stage-1 gain off 2 where supply, temperature and process add up.** The
    residue_gain row had read the chord furthest from 2; over +-0.15 and
    +-0.35 V a chord adds back an ideal DAC step, so it read 2.080 at ff_hot
    while the slope of the held residue was 1.908. The row now reads the
    slope, fitted with the decision over +-0.35 V, and signoff/crossings.toml
    holds the gain and the ramp at ss, 1.08 V, 85 C (ss_hot), tt, 85 C
    (tt_hot) and ff, 1.32 V, -40 C (ff_cold). The stage_gain bench now starts
    from a power-up, as its operating point failed at ss_hot, with abstol
    1 nA, as it stopped at the odd strobe at ff_cold. With the 22.7 kohm
    damping resistor the slope was 1.818, 1.873 and 2.105 at ss_hot, tt_hot
    and ff_cold, and 1.917, 1.967 and 1.909 at tt, ss_cold and ff_hot, all
    in trial runs of that bench on copies of the netlists. Saving X, Y and
    both tails showed the cause. At ss_hot the pair's current is low and,
    at the freeze, X - Y is 12.5 mV against 2.7 mV left on the top plates:
    the first stage's gain is about 4.6 and the loop settles short. At
    ff_cold X and Y fall to the first tail (0.31 V) 0.8 ns after release
    while the second pair still conducts, so the first stage drops out of
    saturation and the loop is frozen on its overshoot, +2.4 mV on the top
    plates. Gain falls with temperature at every process corner. Attempts,
    in trial runs (gain at ss_hot / tt / ff_cold where run): damping
    resistor 45.4 kohm, 2.012 / 2.066 / 2.230; no damping resistor, 2.164 /
    2.144; second pair 48/0.2 um, 1.910 / 2.049; a triode NMOS (gate at
    VDDA) or PMOS (gate at VSSA) between X and Y beside 45.4 kohm, 1.54 to
    1.77 and down to 0.48, far too conductive; 60 fF from each top plate to
    the opposite X or Y with no resistor, which delayed the freeze to 3.3 ns
    and let the held common mode fall to 0.22 V, 1.555 / 2.171 / 2.412;
    the first tail resistor in rhigh (-2300 ppm/K), 1.823 / 1.935 and 1.782
    at ss_cold; the tail floor halved, every gain 0.02 to 0.09 lower. An
    ideal reset level of 0.6 V gave 1.649 / 1.983 / 2.205 and 2.085 at
    ff_hot, and 0.65 V gave 1.552 at ss_hot: ss_hot wants a lower reset
    level and ff_cold a higher one. From the slopes of these runs, a reset
    level that falls by about 1 mV/K would move both towards 2; it is
    neither built nor simulated. The damping resistor then became 33.7 kohm,
    which gave 1.938, 1.970 and 2.182 at ss_hot, tt_hot and ff_cold, and
    2.008, 2.074 and 2.002 at tt, ss_cold and ff_hot. residue_gain stays
    open at ff_cold, where the ramp misses by 3 LSB with 6 reversals. In the
    CI run of aec64ff the ss_cold ramp, which had none on the 22.7 kohm
    amplifier, gave 2 reversals. The codes of that run place both at the
    stage-1 thresholds (inputs of -0.097 and +0.103 V): the fitted DAC gain
    there is 1.033, 3.3 % over its ideal, which moves the code by about half
    an LSB across the decision.

    Further attempts, in trial stage_gain runs on copies of the netlists,
    give the gain at ss_hot / tt / ff_cold / ss_cold unless named. Ideal
    resistors in place of the rppd (a diagnosis, not a design): 15 kohm gave
    2.001 at ff_cold but 1.774 at tt and 1.775 at ss_cold, and 45 kohm gave
    1.909 at ss_hot and 1.947 at ff_hot, so no single value serves both
    ends; an ideal 33.7 kohm holds less than the rppd (1.917 against 2.002
    at ff_hot, held common mode 0.663 against 0.617 V), probably from the
    rppd's capacitance on X and Y. An ideal 15 kohm and 33 fF branch beside
    50 kohm: 1.689 / 1.784 / 1.995 / 1.978. The first tail at 4.0 kohm with
    the damping resistor at 45.4 kohm: 2.026 / 2.090 / 2.252 / 2.115. The
    trim's base leg halved or doubled: every gain within 0.03. The reset
    level about 48 mV up or down by the capacitor ratio (CB 15.3 or 11.1
    um): 1.927 / 1.988 / 2.152 / 2.075 and 1.984 / 2.066 / stopped (timestep
    too small) / 2.072. A triode PMOS from X to Y, gate at VSSA, alone or
    after 9 kohm: 2.14 to 2.28, since X and Y fall below its threshold
    before the freeze. A triode NMOS, gate at VDDA, 0.2/0.8 um: 2.044 /
    1.998 / 2.120 / 2.299, too weak at ss_cold. The damping resistor at 28
    kohm: 1.885 / 1.968 / 2.149 / 2.030, with 1 LSB and no reversal on the
    ss_cold ramp. Probes of X, Y, both tails and the top plates then showed
    the temperature term. The top plates' common mode follows the outputs
    down during the amplify phase, to 0.38 V at ss_cold, where VGS is 0.35
    V, so the first tail sits at 0.03 to 0.06 V against 0.11 to 0.13 V at
    ss_hot: the first stage runs on a third to a half of the current, X
    falls slowly and the freeze comes 2.4 to 2.6 ns after release, past the
    first peak. A shorter input pair of the same area lowers VGS: 16/0.3 um
    gave 1.994 / 2.060 / 2.210 / 2.028 (33.7 kohm), and with 28 kohm 1.946 /
    2.025 / 2.184 / 1.965, but a held common mode of 0.36 V at ss_cold and 2
    LSB on its ramp; 24/0.2 um fell to 1.252 at ss_cold; 8/0.6 and 6/0.8 um
    spread further (1.824 / 1.886 / 2.074 / 2.051 and 1.735 / 1.785 / 1.980
    / 1.995). A 0.15/2.3 um triode NMOS beside 33.7 kohm with the 14/0.34 um
    pair gave 1.966 / 2.034 / stopped (timestep too small) / 2.032. The pair
    14/0.34 um with 30 kohm gave 1.942 / 2.018 / 2.184 / 2.026, and 1.984 at
    tt_hot and 2.022 at ff_hot; its ss_cold ramp read 1 LSB, rms 0.41, no
    reversal. In the CI run of that circuit (commit b663d4c, reverted) the
    stage_gain rows gave the same figures; the ramps read 1 LSB and no
    reversal at ss_cold (rms 0.41), ff_hot (0.57) and ss_hot (0.35) and in
    the five mismatch samples, and 3 LSB with 4 reversals at ff_cold; hold
    drift was 4.61 mV at ss_cold and power 1.025 mW. The tt ramp stopped
    with "timestep too small" at 415.8 ns, 0.82 ns after a falling clock
    edge, where the odd comparators decide (notes 54 and 76), so
    conversion_tt had no figure. A 418 ns slice of that tt ramp (make sim on
    a copy of the netlists) stopped at the same 415.824 ns with the ramp's
    settings, and ran through with abstol 10 nA or with a 30 ps step limit.
    The same slice saving every node from 413 ns shows, at the stop, the odd
    comparators' strobes rising and their tails falling at about 17 V/ns
    while the Cf flip boosts of stages 1 and 3 rise and the flip kicks of
    stages 2 and 4 fall, all in the same 20 ps; every node voltage at the
    stop lies within the range that the slice had already reached (-0.16 to
    1.97 V). The circuit was kept at 12/0.4 um with 33.7 kohm, where
    monotonic was open at ss_cold, until note 78. At ff_cold the loop
    rings within 0.5 ns, faster than the damping resistor's time constant
    with X and Y (estimated at 1 ns), and the second stage's tail charge
    runs out on an overshoot of about 12 % of the top-plate step; no
    attempt so far brings it within the row.
78. **Monotonic codes lost at ss_cold with the 33.7 kohm damping resistor.**
    The 33.7 kohm resistor of note 77 raised each closed-loop gain by about
    0.1, stage 1 to 2.074 at ss_cold. At a stage-1 threshold the residue
    then jumps by more than the 0.4 V that the logic adds back, so the code
    steps down by a third to half an LSB as the decision changes, which a
    ramp of two samples a code reads as a reversal (2 at ss_cold, at inputs
    of -0.097 and +0.103 V). The cause is the fall of the closed-loop gain
    with temperature, which a fixed damping resistor can only trade between
    the cold and hot corners. The input pair is now 14/0.34 um (the same
    area as 12/0.4 um): its lower VGS keeps the first tail conducting at -40
    C, where the top plates' common mode falls to about 0.4 V, and the
    damping resistor is 30 kohm. Trial stage_gain runs gave 2.018 / 2.026 /
    2.022 at tt / ss_cold / ff_hot and 1.942 / 1.984 / 2.184 at ss_hot /
    tt_hot / ff_cold, with the trim codes chosen at tt; from ss_hot to
    ss_cold the gain now rises by 0.08 against 0.14 before. The same circuit
    had stopped the tt ramp with "timestep too small" at 415.824 ns (note
    77). The stop repeats in make sim of a 418 ns slice: ngspice names no
    node or instance ("cause unrecorded") and cuts the step to 4.4e-23 s
    before it gives up, so Newton failed at each shorter step that it tried
    from the last accepted point, at an odd strobe as in notes 49, 54 and
    76. The ramp's step limit is now 30 ps instead of 35 ps, a tighter limit
    that eases no tolerance; the other benches keep 35 ps. With it the whole
    tt ramp (make sim of benches/ramp.sp) read 1 LSB, rms 0.46 LSB, no
    reversal, in 26.3 minutes of CPU. In the CI run of 30e588c every ramp
    ran through: 1 LSB and no reversal at tt, ss_cold (rms 0.41 LSB),
    ff_hot, ss_hot and in the five mismatch samples, and 3 LSB with 4
    reversals at ff_cold (5 to 6 before); residue_gain read 2.018 / 2.026 /
    2.022 and 1.942 / 1.984 / 2.184, hold drift 4.61 mV at ss_cold, power
    1.025 mW. The stage-1 held common mode at ss_cold is 0.425 V, against
    0.481 V before. ff at 1.32 V and -40 C stays open: its loop rings within
    0.5 ns, faster than the damping resistor acts.
