# ==============================================================================
# trim.py    tail-resistor code search for a 0.6 V residue common mode
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import vcd

TARGET = 0.6
STAGES = 4
BITS = 4
ROOT = Path(__file__).resolve().parent.parent

DECK = """* trim search, stage {stage}, codes {codes}
.include {header}
.include {netlist}
.include {root}/spice/adc_core.spice

* power-up from zero, as in the ramp bench; an operating point failed here
vsupply vsupply 0 pwl(0 0 10n {{vdd}})
rsupply vsupply supply_mid 1
lsupply supply_mid VDDA 1n
vref_p vref_p_source 0 1.0
rref_p vref_p_source VREFP 50
vref_n vref_n_source 0 0.2
rref_n vref_n_source VREFN 50
vclock clock_source 0 pulse(0 {{vdd}} 0 100p 100p 4.9n 10n)
rclock clock_source CLK 50
venable enable_source 0 {{vdd}}
renable enable_source EN 50
vinput_p input_p_source 0 0.61
rinput_p input_p_source VINP 50
vinput_n input_n_source 0 0.59
rinput_n input_n_source VINN 50
{ties}
xcore VINP VINN VREFP VREFN CLK EN
+ TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0
+ TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0
+ D1UP D1DN D2UP D2DN D3UP D3DN D4UP D4DN FLOW FMID FHIGH ENR VDDA 0 adc_core
ahold [xcore.p1e xcore.p2e] [p1_edge p2_edge] hold_in
.model hold_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* the ramp bench's solver settings
.option method=trap rshunt=1e12 klu abstol=1e-10
.save v(xcore.r{stage}p) v(xcore.r{stage}n)
.tran 100p {stop}n 0 35p uic

.control
set xtrtol=7
run
wrdata common.txt (v(xcore.r{stage}p)+v(xcore.r{stage}n))/2
eprvcd p1_edge p2_edge > phases.vcd
.endc
.end
"""


def ties(codes):
    lines = []
    for stage, code in enumerate(codes, start=1):
        for bit in reversed(range(BITS)):
            rail = "VDDA" if code >> bit & 1 else "0"
            lines.append(f"vtrim{stage}_{bit} TRIM{stage}_{bit} {rail} 0")
    return "\n".join(lines)


def held_common(folder, stage, cycles):
    """Residue common mode of a stage at the end of its hold, averaged over the last cycles."""
    changes = vcd.read(folder / "phases.vcd", ["p1_edge", "p2_edge"])
    # An odd stage's hold ends where the even stages sample, as P2E falls, and
    # an even stage's where P1E falls; the amplifier precharges soon after.
    ends = vcd.edges(changes["p2_edge" if stage % 2 else "p1_edge"], rising=False)[-cycles:]
    if len(ends) < cycles:
        raise ValueError(f"stage {stage}: fewer than {cycles} hold ends")
    data = np.loadtxt(folder / "common.txt", ndmin=2)
    if data.shape[1] != 2:
        raise ValueError("common.txt: expected two columns")
    return float(np.mean(np.interp(np.array(ends) - 0.1e-9, data[:, 0], data[:, 1])))


def simulate(folder, stage, codes, cycles=3):
    folder.mkdir(parents=True, exist_ok=True)
    stop = 10 * (8 + stage // 2 + cycles)
    deck = DECK.format(stage=stage, codes=codes, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       root=ROOT, ties=ties(codes), stop=stop)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(Error|ERROR)|Timestep too small", done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed in {folder}")
    return held_common(folder, stage, cycles)


def search(work, workers=2):
    """Codes of stages 1 to 4 in turn, each behind its trimmed predecessors.

    The held common mode falls as the code rises, so a coarse round of three codes brackets the
    target and a fine round tries every code inside the bracket; the runs of a round go two at a
    time, beside the other workers' simulations."""
    codes = [1 << (BITS - 1)] * STAGES
    tried = {}
    top = (1 << BITS) - 1
    for stage in range(1, STAGES + 1):
        results = {}

        def run(candidates):
            fresh = [code for code in candidates if code not in results]
            def one(code):
                trial = list(codes)
                trial[stage - 1] = code
                return code, simulate(work / f"stage{stage}_code{code}", stage, trial)
            with ThreadPoolExecutor(max_workers=workers) as pool:
                results.update(pool.map(one, fresh))

        run([4, 8, 12])
        rising = results[12] > results[4]
        above = sorted(code for code in results if (results[code] > TARGET) != rising)
        below = sorted(code for code in results if (results[code] > TARGET) == rising)
        low = max(above) if above else 0
        high = min(below) if below else top
        run([code for code in (low, high) if code not in results])
        run(list(range(low + 1, high)))
        codes[stage - 1] = min(sorted(results), key=lambda code: abs(results[code] - TARGET))
        tried[stage] = results
    return codes, tried


def write_ties(path, codes):
    path.write_text(
        "* " + "=" * 78 + "\n* trim.spice    tail-resistor codes of the four stages\n* " + "=" * 78 + "\n"
        "* Written by make trim (ammonite/trim.py), which chooses each code at tt for a\n"
        "* held residue common mode of 0.6 V, stage 1 first.\n\n"
        + "\n".join(f"vtrim{stage}_{bit} TRIM{stage}_{bit} {'VDDA' if code >> bit & 1 else 'VSSA'} 0"
                    for stage, code in enumerate(codes, start=1) for bit in reversed(range(BITS))) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ammonite.trim")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    work = Path(args.dir)
    codes, tried = search(work)
    for stage, results in tried.items():
        for code, level in sorted(results.items()):
            print(f"stage{stage}_code{code}_cm_v = {level:.5f}")
    for stage, code in enumerate(codes, start=1):
        print(f"trim{stage}_code = {code}")
        print(f"trim{stage}_cm_v = {tried[stage][code]:.5f}")
    write_ties(work / "trim.spice", codes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
