========================
Design failures and fixes
========================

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
    with known values by itself within seven cycles.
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
    yet; the tt ramp rows and the power row stay open with it.
