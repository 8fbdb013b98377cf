=============================
Design review of the plan
=============================

The plan was reviewed before design work by reading and arithmetic alone.
Each finding below gives the case that failed, its severity, the change made
to the plan, and the test or run of this project that covers it. A cover
marked pending names a part that is listed in signoff/pending and is not yet
built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Long-channel switches sized to settle 200 fF in a 4.5 ns track at
       ss_cold need 6 to 28 pF of gate per side, 1 to 4 mW per switch.
     - Blocks power or conversion
     - Short-channel switches: a bootstrapped sampling gate, and references
       at 1.0 V and 0.2 V so that each reference switch is a plain PMOS or
       NMOS.
     - ``make record-settle`` (sampling-switch settling at ss_cold), the
       power row, the conversion row at ss_cold
   * - R2
     - At ss_cold a plain gate's time constant varies by about 30 % over
       the input range, which alone holds SNDR to 32 to 33 dB at 49.7 MHz.
     - Likely misses sndr
     - SNDR budget, a boosted switch under 0.2 ns at ss_cold, and a
       sampling-network term in the model from a transistor run.
     - Pending: the model bench and the sndr row
   * - R3
     - An input just below +Vref/4 decides after the DAC has connected, so
       the DAC and the logic can read different decisions (8 to 16 LSB).
     - Blocks conversion at a threshold
     - Decisions are latched at a deadline before amplifier release, an
       undecided comparator counts as d = 0, and the DAC and the logic read
       the same latch.
     - ``make record-threshold`` (inputs at each threshold and 0.1 mV
       either side, tt and ss_cold)
   * - R4
     - Comparator thresholds made by a ratioed reference pair follow the
       residue common mode, moving the flash threshold by 40 to 143 mV.
     - Likely misses conversion
     - Comparators evaluate charge sampled on their own capacitors, with the
       threshold set by a capacitor ratio on VREFP - VREFN, and the residue
       common mode is trimmed.
     - Conversion rows, and (pending) the comparator block run of the model bench
   * - R5
     - After EN falls, stale decisions of earlier samples leave with VALID
       still high, up to 13 LSB off.
     - Fails the logic bench and every disable
     - A code is valid only if EN was registered high at the rising edges of
       cycles n, n + 1 and n + 2.
     - The wakeup bench (EN dropped mid-conversion, wakeup_code row), and
       (pending) the logic bench case
   * - R6
     - Stage 4 driving only three comparator gates sees a third of the load
       of stages 1 to 3, and its gain falls to 1.0 to 1.5.
     - Blocks conversion_tt
     - The flash keeps a full stage input (sampling switches and MDAC
       array) as its load.
     - Conversion rows, and (pending) the stage-4 transfer of the model bench
   * - R7
     - The tail resistor moves the gain by only 1.5 % over all codes, so a
       trim aimed at gain drives the code to an end.
     - Likely misses conversion_tt
     - The trim sets each stage's held residue common mode to 0.6 V at tt,
       stage 1 first, with codes away from the ends. The gain is set by
       sizing.
     - ``make trim`` (recorded), the residue common mode printed by
       stage_gain
   * - R8
     - A swapped trim-bit order and a half-width reference pair are faults
       that no row can catch.
     - Blocks sign-off
     - A Cf unit wired as a Cs unit, and a threshold capacitor of three units.
     - Pending: the planted faults
   * - R9
     - A gain read at +-50 mV misses the loss of overshoot at full residue.
     - Likely misses conversion_tt
     - residue_gain is the slope of the held residue, fitted with the
       decision over +-0.35 V; the chords are printed beside it.
     - The stage_gain bench and the residue_gain row
   * - R10
     - The kit's A_VT puts a floor of about 2.6 mV sigma on the stage-1
       offset, above the first plan's line.
     - Likely misses conversion_mismatch
     - The input pair is sized for offset (about 5 um2), and the tt mismatch
       run is budgeted apart from the corners.
     - conversion_mismatch and monotonic_mismatch rows, and (pending) the
       30-sample stage-1 offset run
   * - R11
     - A fixed amplifier reset level lets the gain drift by about 10 % at
       ss_cold, in all four stages together.
     - Likely misses residue_gain and conversion at the corners
     - vcmi_gen sets the reset level to a threshold plus a fixed overdrive
       and follows the VDDA step.
     - The startup row, and ``make record-stage-gain`` at all three corners
   * - R12
     - The locked rows need 19 whole-ADC transients, and a ramp 1.8 times
       slower than planned would time out.
     - Misses the 30-minute aim, risks time-outs
     - The ramp's CPU time at ss_cold is measured and each long bench gets
       twice that figure as its time-out. Each deck runs its transient once
       (its measures sit in the .control section).
     - ``make record-ramp-time`` (one thread at ss_cold), ``make
       record-solver`` (the solver setting against a finer run) and the CI
       time, all in the README
   * - R13
     - Comparators evaluating directly at the next stage's sampling edge kick
       the held residue and load it heavily.
     - Likely misses conversion
     - Comparators evaluate charge sampled at the sampling edge, and their
       input capacitance is part of the stage input.
     - The hold_drift row and the conversion rows
   * - R14
     - The held gain is 2 beta A / (1 + beta A) times one plus the overshoot,
       and the overshoot grows with beta A, so a floor on beta A alone does
       not bound the gain.
     - Blocks residue_gain
     - A damped loop, settled before its freeze: the residue amplifier was
       redesigned (doc/failures.rst, note 36).
     - stage_gain printing beta A, the freeze and the first-peak time at
       each corner (``make record-stage-gain``), the step response of
       ``make record-step``, and residue_gain
   * - R15
     - A freeze timed by X and Y falling lands at 0.58 to 0.66 of the peak
       time at ss_cold if the reset level holds gm/Id.
     - Blocks residue_gain in the underdamped regime
     - The reset level sits a fixed 0.63 V below VDDA. The gain still falls
       with temperature, and at ff, 1.32 V and -40 C the loop is frozen on
       its overshoot (doc/failures.rst, note 77).
     - The freeze and first-peak times printed by stage_gain at each corner
   * - R16
     - Freezing 15 % early costs 1.4 to 2.3 % of gain in every stage, which
       spends the mismatch budget.
     - Likely misses conversion_mismatch
     - Held-gain targets of 1.5 % at every corner and 0.5 % at tt.
     - residue_gain at the corners, and conversion_mismatch
   * - R17
     - A held common mode 0.1 V from 0.6 V moves the next stage's top plates
       by 45 mV, about 3.6 % of its gain.
     - Likely misses conversion at the corners
     - The trim sets 0.6 V at tt; the held common mode must stay within
       40 mV of it, or stages 2 to 4 must reject it.
     - stage_gain printing the held common mode and gain of stages 1 and 2.
       Stage 1 holds 0.587, 0.392 and 0.591 V at tt, ss_cold and ff_hot,
       outside the 40 mV at ss_cold (``make record-stage-gain``, pending row
       stage_common_mode).
   * - R18
     - Eleven ramp-length transients and the other benches need about 347
       CPU-minutes at 1.3 s/ns against 240.
     - Misses the 30-minute aim
     - The model's agreement is read from the ramp's own transient, and the
       budget asks for about 0.9 s/ns.
     - ``make record-ramp-time`` and the CI time in the README
   * - R19
     - The strobe fired 0.05 ns after P1 fell, while the comparators' input
       side was still being pulled, and tripped at +0.221 V at tt.
     - Blocks conversion
     - Each strobe waits for its own tracking phase to fall and follows the
       input pull by two gate delays.
     - ``make record-comparator`` (comparator bench behind the real
       phase_gen at the three corners) and ``make record-threshold``
   * - R20
     - A comparator that resolved with the deadline left QUP or QDN at 0.37
       to 0.59 V at ss_cold, which the logic read as 0 while the DAC's
       decode gates drifted to a reference during the amplify phase.
     - Blocks conversion at the slow corner and in mismatch
     - An NMOS-only latch whose cross pair is grounded at DL, so that it
       regenerates from whatever it holds there, with inverter outputs that
       reach a rail for every decision (doc/failures.rst, note 74).
     - ``make record-deadline`` (benches/blocks/strongarm_deadline.sp
       behind the real phase_gen, three corners and four crossings) and the
       conversion rows
   * - R21
     - The held common mode of stage n moved by -1.2 (tt) to -1.6 (ss_cold)
       times the common mode that it sampled, so an error alternated and
       grew down the pipeline.
     - Holds conversion at ss_cold
     - Not yet fixed in the design. Floating top plates for stages 2 to 4
       brought the transfer to -0.24 but cost stage-1 gain, hold drift and
       power (notes 71 and 72, after notes 58 to 60). With the deadline
       latch the ss_cold ramp reads 1 LSB without it.
     - ``make record-stages`` and the conversion rows; pending row
       stage_common_mode
   * - R22
     - A damped loop frozen after it settles holds 2 beta A / (1 + beta A),
       1.8 to 4 % low.
     - Blocks conversion_mismatch and the gain target
     - The fitted input gain a of stage_gain is printed at every corner
       beside the chord gain; the static error is not cancelled by a larger
       Cs yet.
     - residue_gain, the input_gain figure of stage_gain, conversion_mismatch
   * - R23
     - Each named way of holding the common mode fails one row unless made
       exact: a unity follower overshoots, a fixed tail charge holds VDDA
       less a fixed drop.
     - Blocks conversion at ss_cold
     - As R21: the floating top plates follow with the array's own coupling
       gain, which is the exact form, but the attempt is not in the design.
     - ``make record-stages`` (stage-2 transfer from two runs)
   * - R24
     - Half-scaled stages 3 and 4 change the loads that stages 2 and 4 were
       sized for.
     - Blocks conversion_tt and conversion_mismatch if done by halving
     - Stages 3 and 4 are still full scale. Power is cut elsewhere
       (doc/failures.rst, note 75).
     - The power row and ``make record-stages``
   * - R25
     - A regeneration row on the worst input of a sweep cannot be met, as
       some input always leaves the latch short.
     - The row as first written fails on any circuit
     - The row is the fitted regeneration time constant and the input window
       that leaves an output more than 0.1 V from a rail 0.3 ns after DL.
     - ``make record-deadline`` (ammonite/deadline.py fits both)
   * - R26
     - The power bench read VDDA alone while the DAC spends reference charge.
     - A binding row judged on the wrong figure
     - The power bench prints VDDA, VREFP and VREFN power, and analog_mw,
       which the row reads, is their sum.
     - The power row

The review of the first whole circuit measured the faults below on a copy,
outside CI. Each row gives the fix made here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The amplifier loop was overdamped and froze on its rising edge: gains
       of 1.69, 1.31 and 1.91 at tt, ss_cold and ff_hot.
     - Blocks residue_gain and conversion
     - The amplifier redesign of doc/failures.rst, note 36.
     - residue_gain, ``make record-stage-gain``
   * - C2
     - A floating bootstrap base kicked below ground made the transient
       stop with "timestep too small".
     - Blocks conversion_tt and power
     - The bases are held until the gate has risen (note 31).
     - benches/blocks/sample_switch_boot.sp at the three corners; every
       whole-ADC bench in CI
   * - C3
     - Gear with a 100 ps step limit left 10.5 mV of error on the stage-2
       residue and took 2.1 s of CPU per simulated ns.
     - Costs accuracy and CI time
     - Trapezoidal integration with a 50 ps step limit ran past the old
       stops but stopped at the new comparator strobe; gear at trtol 1 ran
       through but put CI past two hours. Every whole-ADC bench now uses
       trapezoidal integration with a 35 ps step limit (30 ps in the ramp)
       and trtol 7 on KLU; the ramp starts from a power-up instead of an
       operating point, which KLU lost in two mismatch samples, uses
       abstol = 1 nA and puts breakpoints every 50 ps around the strobes
       (doc/failures.rst, notes 49 to 56, 61, 76 and 78).
     - ``make record-solver`` (doc/runs/solver_tt.txt) and ``make
       record-solver-ramp`` (doc/runs/solver_ramp_tt.txt)
   * - C4
     - CPU goes with device count and simulated time.
     - Misses the 30-minute aim
     - The top-plate switch lost its bootstrap (a transmission gate), and
       each bench keeps only the cycles that its figure needs.
     - ``make record-ramp-time`` and the CI time in the README
   * - C5
     - Power at tt was 1.027 mW.
     - Misses the power row
     - See the power row.
     - The power row
   * - C6
     - vcmi_gen had static bias and sat near VDDA in power-down.
     - Breaks the clock-scaled power and the tested wake-up level
     - A switched-capacitor level with no static current, held at VSSA
       while ENR is low (notes 33 and 34).
     - benches/blocks/vcmi_settle.sp (start from VSSA), the startup row
   * - C7
     - The trim had never run with the benches' settings.
     - Every bench used mid-scale codes
     - ``make trim`` with the benches' solver settings.
     - doc/runs/trim.txt and spice/trim.spice
   * - C8
     - The comparator thresholds were set by a race (R19).
     - Blocks conversion
     - As R19.
     - As R19

A second review of the plan worked the cases below by reading alone.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - No bench loads the extracted stage 1, so the conversion, gain and hold
       rows could pass on the schematic while the drawn core fails them.
     - Blocks sign-off of the drawn core
     - ramp and stage_gain will load the extracted stage once it is drawn.
     - Pending: the layout part in signoff/pending
   * - P2
     - One shared reset level cannot hold the gain of stages 2 to 4 when
       the residue common mode they sample moves with the corner.
     - Likely misses conversion at the corners
     - Measured as R21: the transfer is beyond -1 at tt and ss_cold. The
       attempt with floating top plates is in doc/failures.rst, note 71.
       The conversion rows are met at the three corners without it.
     - ``make record-stages``; pending row stage_common_mode
   * - P3
     - With CLK stopped before EN falls, the EN register never clears and the
       macro never powers down.
     - Misses power_down in use
     - EN low clears the enable register, conv_ctrl's registers and VALID
       at once, and only the release waits for a rising clock edge. With EN
       low and no clock the register powers up cleared.
     - The leakage bench: the clock stops low before EN falls, then EN falls
       with the clock running and the clock stops high; ENR is read in both
       windows. The held run of the wakeup bench starts from the operating
       point with EN low.
   * - P4
     - After a long power-down VCMI could sit anywhere, a level no bench
       starts from.
     - Risks wrong codes flagged valid
     - VCMI is held at VSSA while ENR is low, so every wake-up starts from
       the same level, and VALID waits four cycles after EN is registered.
     - The held run of the wakeup bench (operating point with EN low, then
       EN raised), beside the supply ramp and the short EN drop; each wake
       is judged for wakeup, startup and wakeup_code

A review of the whole circuit at the three corners measured the faults
below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The leakage bench dropped EN on the last rising clock edge and
       stopped the clock, so the macro stayed enabled and drew 31.8 uA at
       ff_hot.
     - Hides the power_down row
     - As P3 (doc/failures.rst, note 64).
     - power_down, with ENR printed in both idle windows
   * - K2
     - Boosted gates reached 1.71 to 1.74 V at tt and more at ff_hot,
       beyond the models' VGB_MAX of 1.6 V, and nothing printed it.
     - Oxide reliability
     - The sampling switches sit in an isolated p-well that follows the
       input (note 67). The Cf flip switch still reaches 2.04 V.
     - ``make record-stress`` (every MOS at ff_hot); pending part gate_stress
   * - K3
     - The sampling switches were a boosted NMOS alone, not transmission
       gates.
     - Departs from the specification
     - A PMOS half on TRKB beside each boosted NMOS.
     - ``make record-settle`` and the conversion rows
   * - K4
     - Conversion, supply rejection and wake-up code missed at ss_cold and
       in the mismatch run on the first amplifier.
     - Blocks the corner rows
     - The amplifier repair that came before, and R20 here.
     - The conversion, supply_rejection and wakeup_code rows in CI
   * - K5
     - The locked corners pair slow with cold and fast with hot; stage-1
       gain missed where process, supply and temperature add up.
     - Blocks residue_gain and conversion over the full ranges
     - Input pair 14/0.34 um and damping resistor 30 kohm (notes 77 and
       78); ff at 1.32 V and -40 C still open.
     - signoff/crossings.toml in CI
