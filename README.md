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

RESULTS_TABLE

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
SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every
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

`.ci/run` does all of this from a clean clone and prints signoff/pending.
