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
     - residue_gain is the chord gain furthest from 2 over +-0.05, +-0.15 and
       +-0.35 V.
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
       (its measures sit in the .control section) with trtol kept at 7.
     - ``make record-ramp-time`` (one thread at ss_cold), ``make
       record-solver`` (the effect of trtol on the stage-1 figures) and the
       CI time, all in the README
   * - R13
     - Comparators evaluating directly at the next stage's sampling edge kick
       the held residue and load it heavily.
     - Likely misses conversion
     - Comparators evaluate charge sampled at the sampling edge, and their
       input capacitance is part of the stage input.
     - The hold_drift row and the conversion rows
