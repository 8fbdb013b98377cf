# ammonite-pipe

ammonite-pipe is a 6-bit, 100 MS/s pipelined ADC hard macro on IHP SG13G2
for the error path of a digitally controlled buck converter. Four 1.5-bit
stages and a 2-bit flash resolve one sample in three clock cycles. Each
stage is a flip-around MDAC around a two-stage charge-steering residue
amplifier with no static bias: its outputs are precharged to VDDA and
discharge for a self-timed interval, and the loop settles before the second
stage freezes. Power therefore scales with the clock, and a stopped clock
leaves only leakage. Full scale is 0.8 V peak-to-peak differential at a
0.6 V input common mode (1 LSB = 12.5 mV). VREFP and VREFN are driven at
1.0 V and 0.2 V, and their difference is the differential full scale.

```
 VINP/VINN --> [stage 1] --> [stage 2] --> [stage 3] --> [stage 4] --> [flash 2b]
                  | d1          | d2          | d3          | d4          | f
 CLK, EN --> [phase_gen]        v             v             v             v
             [vcmi_gen]     [conv_ctrl: deadline-latched decisions, align, add, valid] --> DOUT[5:0], VALID
```

## 1. Results

All figures below come from the schematic, simulated on transistors in
ngspice with the logic in d_cosim. No layout is drawn yet and there is no
model yet. Each figure names the run that made it, and a row listed in
signoff/pending is not met. The trim codes are 13, 13, 12 and 7 for stages
1 to 4, from the search at tt of doc/runs/trim.txt. After the sampling
switches became transmission gates no code brought the held common mode
down to 0.6 V (doc/failures.rst, note 73), so these codes were kept; the
search has not been rerun on the present input pair, with which the
stage-1 held common mode is 0.617 V at tt (trim_range in
signoff/pending).

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| conversion_tt, monotonic_tt | at most 1 LSB, 0 reversals | 1 LSB (rms 0.46 LSB), no reversal | tt | `.ci/run` on a clean clone of commit 30e588c (`signoff run` of signoff/adc.toml and signoff/crossings.toml) |
| conversion, monotonic | at most 1 LSB, 0 reversals | 1 LSB and no reversal at both, rms 0.41 / 0.56 LSB | ss_cold / ff_hot | same run |
| conversion_mismatch, monotonic_mismatch | at most 1 LSB, 0 reversals | 1 LSB in every sample (rms 0.58, 0.55, 0.71, 0.57 and 0.54), no reversal | tt samples | same run |
| residue_gain | 1.92 to 2.08 | 2.018 / 2.026 / 2.022 | tt / ss_cold / ff_hot | same run |
| residue_gain over the full ranges (signoff/crossings.toml) | 1.92 to 2.08 | 1.942 / 1.984 / 2.184: missed at ff, 1.32 V, -40 C | ss 1.08 V 85 C / tt 85 C / ff 1.32 V -40 C | same run |
| conversion, monotonic over the full ranges (signoff/crossings.toml) | at most 1 LSB, 0 reversals | 1 LSB (rms 0.35), none at ss, 1.08 V, 85 C; 3 LSB (rms 1.15) and 4 reversals at ff, 1.32 V, -40 C | ss_hot / ff_cold | same run |
| hold_drift | at most 12.5 mV | 0.11 / 4.61 / 0.13 mV | tt / ss_cold / ff_hot | same run |
| stability | at most 12.5 mV | 4.48 / 0 / 7.43 mV | tt / ss_cold / ff_hot | same run |
| stage1_noise (stretch, estimate from .noise of the sampling network) | none | 313 / 308 / 460 uV | tt / ss_cold / ff_hot | same run |
| supply_rejection | at most 1 LSB | 1 / 0 / 0 LSB | tt / ss_cold / ff_hot | same run |
| power | below 1 mW | 1.025 mW: VDDA 0.983, VREFP 0.060, VREFN -0.018 mW | tt | same run |
| power_down | below 2 uA | 1.50 uA, ENR low in both idle windows | ff_hot | same run |
| wakeup | at most 8 cycles | 7 / 7 / 7 cycles, after the supply ramp, the short EN drop and the held power-down | tt / ss_cold / ff_hot | same run |
| startup | at most 5 cycles | no figure at tt and ff_hot, where the reset level does not stay within 2 mV for 20 cycles in the run; 5 at ss_cold | tt / ss_cold / ff_hot | same run |
| wakeup_code | at most 1 LSB | 1 / 1 / 1 LSB | tt / ss_cold / ff_hot | same run |
| sndr, missing_codes, model_agreement | | not built | | |
| logic_bench, logic_reset, slack_slow, slack_fast, route_violations | | not built | | |

The residue_gain figure is the slope of the held stage-1 residue against
the input, fitted with the decision over +-0.35 V. The planted fault
cf_as_cs (a Cf unit of mdac_caps wired as a Cs unit,
tests/faults/cf_as_cs.patch) was caught by residue_gain in the same run.

The stage_gain runs of the same CI run also give the fitted input and DAC
gains of residue = a Vin - b 0.4 d, an estimate of beta A, the freeze and
first-peak times and stage 2 behind stage 1.

| Corner | a | b | beta A | Freeze / first peak (ns) | Held common mode, stage 1 / 2 (V) | Stage-2 gain |
|---|---|---|---|---|---|---|
| tt | 2.018 | 0.996 | -45 | 1.13 / 0.89 | 0.617 / 0.625 | 2.043 |
| ss_cold | 2.026 | 1.009 | -47 | 2.72 / 1.84 | 0.425 / 0.643 | 2.027 |
| ff_hot | 2.022 | 0.993 | -53 | 0.83 / 0.66 | 0.614 / 0.623 | 2.040 |

A negative beta A means that the loop froze past its ideal value, on an
overshoot.

At tt and ff_hot the DAC gain b sits under half the input gain a because
VREFP and VREFN droop through the bench's 50 ohm while the DAC draws its
charge (note 69).

The recorded design runs gave the following. The deadline latch
regenerates with a fitted time constant of 30, 34.5 and 19.4 ps at tt,
ss_cold and ff_hot, at most 35.3 ps at the four crossings, and the input
window that leaves an output more than 0.1 V from a rail 0.3 ns after DL is
at most 0.51 mV (`make record-deadline`, doc/runs/deadline.txt). Every
comparator threshold behind the real phase_gen is within 2.4 mV of nominal
at the three corners (`make record-comparator`,
doc/runs/comparator_threshold.txt). The ss_cold ramp alone read 1 LSB, rms
0.40 LSB and no reversal before the sampling switches were halved, in
25.6 minutes of CPU (`make record-ramp-time`,
doc/runs/ramp_time_ss_cold.txt). The sampling network settles with a worst
time constant of 0.90 ns and an error of 10.5 mV at ss_cold, slowed by the
top plate (`make record-settle`). `make record-stress`
(doc/runs/stress_ff_hot.txt) lists the devices whose gate oxide sees more
than 1.32 V beyond the supply's own ringing at ff_hot. `make
record-stages` (the stage chain) has not been run on the present circuit,
and doc/runs/crossed_corners.txt of `make record-crossed` comes from the
amplifier with the 22.7 kohm damping resistor and the chord gain; neither
has been rerun since.

## 2. Blocks

Each leaf block is one xschem schematic in `xschem/`, and the upper levels
are hand-written SPICE in `spice/`. Every device is an sg13_lv MOS, a
cap_cmim or an rppd of the kit.

| Block | Kind | Content |
|---|---|---|
| `sample_switch` | xschem | Bottom-plate transmission gates, the NMOS half bootstrapped in an isolated p-well that follows the input, and a transmission gate from the top plate to VCMI, one per side |
| `mdac_caps` | xschem | Cs = Cf = 4 units of 25 fF per side, common-centroid with dummies |
| `csamp` | xschem | Two-stage charge-steering amplifier: resistor-tailed input pair, damping resistor between X and Y, second pair on a capacitor floor through the 4-bit rppd trim |
| `strongarm` | xschem | StrongARM comparator on its own sampling capacitors, threshold by capacitor ratio, NMOS-only latch that regenerates at the deadline |
| `dac_switches` | xschem | Reference switches, their decision gates and the bootstrapped Cf flip switch |
| `vcmi_gen` | xschem | Switched-capacitor reset level, VDDA less 0.78 (VREFP - VREFN), held at VSSA while disabled |
| `phase_gen` | xschem | Non-overlapping phases, strobes after the comparators' input pull, deadlines, amplifier releases and the EN register |
| `stage`, `flash`, `adc_core`, `adc` | SPICE | One stage, the 2-bit flash, the analog core with decoupling, and the macro top with the logic in d_cosim |
| `conv_ctrl` | SystemVerilog | Decision capture on both clock edges, alignment, addition and VALID |

The reset level sits a fixed 0.63 V below VDDA (doc/failures.rst, note
34). It follows the supply but not temperature, and the stage-1 gain falls
with temperature. The input pair of csamp is 14/0.34 um, whose low VGS
keeps the first tail conducting at -40 C, and the damping resistor is
30 kohm. The gain is within the residue_gain row at tt, ss_cold and
ff_hot, and at ss, 1.08 V, 85 C (1.942) and tt, 85 C (1.984), but it is
2.184 at ff, 1.32 V, -40 C, where the ramp misses by 3 LSB with 4
reversals (notes 77 and 78; signoff/crossings.toml holds these corners).
VALID is raised for the code of a sample taken four cycles after
EN is registered, so that the reset level has four cycles to build up from
VSSA; with the three cycles of latency the first valid code leaves seven
cycles after EN is registered.

## 3. Set-up and use

The project needs the machine's EDA set on PATH (xschem, ngspice with
d_cosim and Icarus Verilog, iverilog), the IHP SG13G2 kit under PDK_ROOT,
Python 3 with venv, and the sign-off command `signoff`. Only a last line of
SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every
failure stands in signoff/pending.

Hold EN low until VDDA is within 1.08 to 1.32 V. Only EN low clears the
conversion logic, so a macro powered up with EN high can flag codes valid
before a sample has passed.

On a fresh machine, these two commands set up and run everything:

```
make all
signoff run signoff/adc.toml
```

The tests of the project's own measurement code and netlists pass with:

```
make test
```

`.ci/run` does all of this from a clean clone, installs what it needs,
passes with an empty HOME, and prints signoff/pending, the one list of
every unmet row and every part not built yet.

Other make targets serve the design work. `make sim DECK=path CORNER=name`
runs one deck at a locked corner in its own folder under build/run. The
recorded runs below are make targets whose output, failures included, is
committed in doc/runs.

| Target | Run |
|---|---|
| `make record-stage-gain` | stage_gain bench at tt, ss_cold and ff_hot |
| `make record-step` | the same runs, plotted as doc/step_response.png |
| `make record-settle` | sampling-switch settling at ss_cold |
| `make record-stages` | stages 1 to 4, each behind its predecessor, at tt and ss_cold, and the stage-2 common-mode transfer |
| `make record-deadline` | regeneration time constant and input window of the deadline latch at the three corners and four crossings |
| `make record-stress` | largest gate-source, gate-drain and gate-bulk voltage of every MOS at ff_hot |
| `make record-crossed` | each block's shortest bench at the crossings of process, supply, temperature and passives, and at the three corners of signoff/crossings.toml |
| `make record-comparator` | comparator thresholds and deadline margins behind the real phase_gen at the three corners |
| `make record-threshold` | stage-1 input at each comparator threshold and 0.1 mV either side, at tt and ss_cold |
| `make record-ramp-time` | the ramp at ss_cold alone, with the CPU time of its ngspice run |
| `make record-solver` | the stage_gain bench at tt with the benches' solver settings and with a 10 ps step limit |
| `make record-solver-ramp` | the first 260 ns of the ramp at tt with the ramp's solver settings, on Sparse, with gear at trtol 1, with a 50 ps limit and with a 10 ps reference |
| `make trim` | trim-code search at tt, which rewrites spice/trim.spice |

## 4. Documents

The design review of the plan, with the test or run that covers each
finding, is in doc/design_review.rst. Every design failure met so far is
in doc/failures.rst with its cause and fix.

## 5. Run time

Every whole-ADC bench is a transient of the full macro on one ngspice
thread, and signoff runs as many of them at once as the machine has cores.
The benches use trapezoidal integration with a 35 ps step limit (30 ps in
the ramp, which stopped at an odd strobe at 35 ps, note 78) and trtol kept
at 7 against the 1 that the logic bridges would set, on the KLU solver
(doc/failures.rst, notes 49 to 55). The ramp starts from a power-up
(every node at 0 V, VDDA ramped in 10 ns) instead of an operating point,
which KLU lost in two mismatch samples, and uses abstol = 1 nA: at the
default Newton never converged after one odd strobe of the ff_hot ramp, and
at 0.1 nA the tt ramp stopped in the same way (notes 54 and 76). The
stage_gain bench also starts from a power-up, with the same abstol. Five
pulse sources in the ramp bench put breakpoints every 50 ps from 0.35 to
1.3 ns after each clock edge, so that no time step crosses a comparator
strobe, where mismatch sample 1 had stopped (notes 56 and 61).
`make record-solver-ramp` (doc/runs/solver_ramp_tt.txt) runs the first
260 ns of the tt ramp five ways side by side, each with those breakpoints:
the ramp's settings held the residues of stages 1 to 3 within 0.08, 0.36
and 0.86 mV of a 10 ps run at trtol 1 and the default abstol, and so did
Sparse, for 205 and 245 s of CPU against the reference's 509 s; gear at
trtol 1, an earlier setting, took 334 s and was 0.83, 2.37 and 5.03 mV off
with one stage-3 comparison decided the other way; a 50 ps limit was 0.59,
1.34 and 2.75 mV off, with no flip, for 184 s. The five ran at once on the
eight cores; the earlier figures of the same run were about twice as long.
`make record-solver` (doc/runs/solver_tt.txt) compares the stage_gain bench
at tt with its own 10 ps run: chord gain 2.0634 against 2.0636, fitted
input gain 1.946 against 1.945, stage-2 gain 2.017 against 2.016, held
common mode 0.587 against 0.586 V, hold drift 0.33 against 0.37 mV and
supply power 0.9890 against 0.9888 mW, for 3.1 against 9.4 minutes of CPU.
Both records ran with the earlier settings (abstol 0.1 nA and a 35 ps
step limit in the ramp, the stage_gain bench from an operating point) on
the amplifier with the 22.7 kohm damping resistor, and have not been rerun
since.

The ramp at ss_cold took 25.6 minutes of CPU on one thread on KLU, from a
power-up, with the breakpoints and abstol 0.1 nA, on the circuit before the
sampling switches were halved (`make record-ramp-time`,
doc/runs/ramp_time_ss_cold.txt, 1 LSB, no reversal, run beside other
simulations), against the aim of 1,200 s; the ramp's limit in
signoff/adc.toml is 80 minutes. The tt ramp of the present circuit with
the 30 ps step limit took 26.3 minutes of CPU alone (make sim, note 78).
The whole CI of section 1, run of commit 30e588c, took about 3,600 s
(60 minutes) on this machine's eight cores, against the aim of 30 minutes:
signoff/adc.toml spent 3,420 s on its rows and 142 s on the planted fault,
while signoff/crossings.toml ran beside it for 2,690 s. The ten ramps of
the two start together and each took 43 to 45 minutes of wall time beside
the others; two cores would need five rounds of about 26 minutes each,
over two hours with the other benches, so CI would not finish within its
two hours on such a machine; this stands in signoff/pending as ci_time.
