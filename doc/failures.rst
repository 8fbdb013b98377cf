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
   A larger hold capacitor only reduced it; the block is being redesigned.

Comparators and reference switches
==================================

6. **Comparator thresholds more than 25 mV too large.** The input pull-down
   sat behind a four-gate break-before-make chain, so the latch decided
   before the charge transfer had ended. The pull-down was moved to one
   strong inverter of TRK and the internal strobe delayed by four
   inverters.
7. **Threshold capacitor still at 0.25 V at the strobe.** Its 0.3 um
   transmission gates were slow and gated one stage late. They were widened
   to 1 um and driven from TRK directly.
8. **No operating point for the DAC bench at ss_cold.** The boosted gate of
   the flip switch floats at DC. The bench sets rshunt to 1e12 ohm.
9. **Cs bottom plates settling in 0.7 to 0.8 ns at tt, against 0.4 ns.**
   Open; the delay from the deadline to the switch gates is being reworked.

Sampling switch and phase generator
===================================

10. **Sampling time constant 0.20 ns at ss_cold.** The 97 fF bootstrap
    capacitor reached only 80 % of the boost against the gate load. It was
    raised to 150 fF and the NMOS widened, giving 0.136 ns.
11. **Deadline and release 1.8 and 3.0 ns after the flip.** Long chains of
    long-channel gates made the delays. Minimum-length pairs were used and
    the deadline taken from the first pair.
12. **Phase generator leaking 328 nA at ff_hot.** The output-driver PMOS at
    L = 0.13 um leak about 4 nA/um. They were lengthened to 0.18 um, which
    gave 178 nA, still above the share of the budget; open.

Conversion logic and simulation
===============================

13. **Valid flag one cycle early in d_cosim.** An adc_bridge with separate
    low and high thresholds passes each early clock edge through an unknown
    state, and Verilog counts 1 to x and x to 0 as two edges. The bridges
    use one threshold.
14. **Whole-ADC transient far too slow.** The first cut had about 1,870 PSP
    transistors and needed about 9 s of CPU per simulated ns, so one ramp
    would run for hours. The blocks instantiated many times are being made
    leaner; open.
