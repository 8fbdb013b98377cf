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

## 2. Set-up and use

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
