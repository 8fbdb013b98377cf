# ammonite-pipe

ammonite-pipe is a 6-bit, 100 MS/s pipelined ADC hard macro on IHP SG13G2
for the error path of a digitally controlled buck converter. Four 1.5-bit
stages and a 2-bit flash resolve one sample in three clock cycles. Each
stage is a flip-around MDAC around a two-stage charge-steering residue
amplifier, which has no static bias: its outputs are precharged to VDDA,
discharge for a self-timed interval and freeze near the first peak of the
underdamped closed-loop response. Power therefore scales with the clock,
and a stopped clock leaves only leakage. Full scale is 0.8 V peak-to-peak
differential at a 0.6 V input common mode (1 LSB = 12.5 mV).

```
 VINP/VINN --> [stage 1] --> [stage 2] --> [stage 3] --> [stage 4] --> [flash 2b]
                  | d1          | d2          | d3          | d4          | f
 CLK, EN --> [phase_gen]        v             v             v             v
             [vcmi_gen]     [conv_ctrl: deadline-latched decisions, align, add, valid] --> DOUT[5:0], VALID
```

## 1. Results

All figures below are from the schematic, simulated on transistors in
ngspice with the logic in d_cosim. No layout is drawn yet and there is no
model yet. Each figure names the run that made it. A row listed in
signoff/pending is not met. The trim codes are still at mid-scale (see
signoff/pending).

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| conversion_tt | at most 1 LSB | no figure: the run stops with "timestep too small" at 720.6 ns | tt | `.ci/run` on a clean clone (section 5) |
| monotonic_tt | 0 reversals | no figure, as above | tt | same run |
| conversion, monotonic | at most 1 LSB, 0 reversals | 8 LSB and 7 reversals / 3 LSB and 0 reversals | ss_cold / ff_hot | same run |
| conversion_mismatch, monotonic_mismatch | at most 1 LSB, 0 reversals | 7, 12, 10, 4 and 7 LSB; 0 reversals in each | tt samples 1 to 5 | same run |
| residue_gain | 1.92 to 2.08 | 1.69 / 1.31 / 1.91 | tt / ss_cold / ff_hot | `make record-stage-gain` (doc/runs/stage_gain_corners.txt) |
| hold_drift | at most 12.5 mV | 0.59 / 1.89 / 1.04 mV | tt / ss_cold / ff_hot | same run |
| stability | at most 12.5 mV | 0 / 0.75 / 0 mV | tt / ss_cold / ff_hot | same run |
| stage1_noise (stretch, estimate from .noise of the sampling network) | none | 344 / 213 / 350 uV | tt / ss_cold / ff_hot | `signoff sim signoff/adc.toml noise --corner tt,ss_cold,ff_hot` (doc/runs/noise.txt) |
| supply_rejection | at most 1 LSB | 1 / 2 / 0 LSB | tt / ss_cold / ff_hot | `.ci/run` on a clean clone (section 5) |
| power | below 1 mW | no figure in CI: the run stops with "timestep too small" at 150.6 ns; 1.03 mW with reltol 2e-3, vntol 10 uV and abstol 0.1 nA | tt | `.ci/run` on a clean clone (section 5); `signoff sim signoff/adc.toml power --corner tt` before the tolerances went back to their defaults (doc/runs/power.txt) |
| power_down | below 2 uA | 31.8 uA | ff_hot | `.ci/run` on a clean clone (section 5); also doc/runs/leakage.txt |
| wakeup | at most 8 cycles | 7 / 7 / 7 cycles | tt / ss_cold / ff_hot | `.ci/run` on a clean clone (section 5) |
| startup | at most 5 cycles | 7 / no figure (the reset level never stays within 2 mV for 20 cycles) / 4 cycles | tt / ss_cold / ff_hot | same run |
| wakeup_code | at most 1 LSB | 2 / 7 / 1 LSB | tt / ss_cold / ff_hot | same run |
| sndr, missing_codes, model_agreement | | not built | | |
| logic_bench, logic_reset, slack_slow, slack_fast, route_violations | | not built | | |

The stage-1 chord gain is taken over inputs of +-0.05, +-0.15 and
+-0.35 V, and the held residue common mode printed beside it is 0.653 V at
tt, 0.805 V at ss_cold and 0.458 V at ff_hot (same run). At ss_cold the
gain over +-0.15 V moved from 3.47 to 2.26 when trtol went from 1 to 7
in `make record-stage-gain`, a sign that a stage-1 decision there lands
near its deadline.

The recorded design runs gave the following. The sampling switch settles
with a worst time constant of 0.130 ns and a settling error of 0.043 mV at
ss_cold (`make record-settle`). With the stage-1 input at each comparator
threshold and 0.1 mV either side, the code error is at most 1 LSB at tt and
5 LSB at ss_cold (`make record-threshold`, run before the solver change of
section 5).

## 2. Blocks

Each leaf block is one xschem schematic in `xschem/`, and the upper levels
are hand-written SPICE in `spice/`. Every device is an sg13_lv MOS, a
cap_cmim or an rppd of the kit.

| Block | Kind | Content |
|---|---|---|
| `sample_switch` | xschem | Bootstrapped bottom-plate switches and the top-plate reset switch, one per side |
| `mdac_caps` | xschem | Cs = Cf = 4 units of 25 fF per side, common-centroid with dummies |
| `csamp` | xschem | Two-stage charge-steering amplifier with a charge-limited second stage and a 4-bit rppd tail trim |
| `strongarm` | xschem | StrongARM latch on its own sampling capacitors, threshold by capacitor ratio, deadline latch |
| `dac_switches` | xschem | Reference switches, their decision gates and the bootstrapped Cf flip switch |
| `vcmi_gen` | xschem | Clocked replica of the input pair driving the top-plate reset level |
| `phase_gen` | xschem | Non-overlapping phases, strobes, deadlines, amplifier releases and the EN register |
| `stage`, `flash`, `adc_core`, `adc` | SPICE | One stage, the 2-bit flash, the analog core with decoupling, and the macro top with the logic in d_cosim |
| `conv_ctrl` | SystemVerilog | Decision capture on both clock edges, alignment, addition and VALID |

## 3. Set-up and use

The project needs the machine's EDA set on PATH (xschem, ngspice with
d_cosim and Icarus Verilog, iverilog), the IHP SG13G2 kit under PDK_ROOT,
Python 3 with venv, and the sign-off command `signoff`. Only a last line of
SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every
failure stands in signoff/pending.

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
| `make record-settle` | sampling-switch settling at ss_cold |
| `make record-threshold` | stage-1 input at each comparator threshold and 0.1 mV either side, at tt and ss_cold |
| `make record-ramp-time` | the ramp at ss_cold alone, with the CPU time of its ngspice run |
| `make record-solver` | the stage_gain bench at tt with the benches' solver settings and at reltol 5e-4, 20 ps steps and trtol 1 |
| `make trim` | trim-code search at tt, which rewrites spice/trim.spice |

## 4. Documents

The design review of the plan, with the test or run that covers each
finding, is in doc/design_review.rst. Every design failure met so far is
in doc/failures.rst with its cause and fix.

## 5. Run time

Every whole-ADC bench is a transient of the full macro, about 1,000 PSP
transistors, on one ngspice thread, and signoff runs up to eight of them at
once. The ramp simulates 1.41 us and is the longest run. On one thread the
ramp at ss_cold used 2,588 s of CPU (`make record-ramp-time`,
doc/runs/ramp_time_ss_cold.txt), so each long bench has 87 minutes.

The benches keep ngspice's default tolerances. Their .control sections set
xtrtol to 7, because the logic bridges would otherwise lower trtol to 1 for
the whole circuit, and hold their measures, because .meas lines make
batch mode run the transient a second time. `make record-solver`
(doc/runs/solver_tt.txt) compares the stage_gain bench with these settings
against reltol 5e-4, a 20 ps step and trtol 1 at tt: gain 1.691 against
1.700, hold drift 0.59 against 0.64 mV and held common mode 0.653 against
0.658 V. Looser tolerances stopped more runs with "timestep too small",
and even with these settings the ramp and the power bench at tt stop that
way 0.6 ns after a clock edge (doc/failures.rst, notes 29 and 30), which is
open.

`.ci/run` from a clean clone, on the eight cores of the build machine,
took 3,757 s and ended at SIGNOFF OPEN, of which `signoff run` took
3,728 s; the eight ramp runs are its longest part, about an hour. The run
before it took 3,893 s and ended at SIGNOFF FAIL, because monotonic_tt was
not yet listed in signoff/pending when the tt ramp stopped
(doc/failures.rst); the stops at 720.6 ns and 150.6 ns came at the same
time points in both runs.
