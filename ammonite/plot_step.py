# ==============================================================================
# plot_step.py    stage-1 step response at the corners
# ==============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from . import residue, vcd
from .post import waveform

INPUTS = (0.05, 0.35)
FIRST = 82e-9
ORDER = [-0.35, -0.15, -0.05, 0.05, 0.15, 0.35, 0.3]


def responses(folder):
    """{input: (time from release, residue over its held value, freeze, first peak)} of one stage_gain run."""
    changes = vcd.read(Path(folder) / "phases.vcd", ["dflip", "drelease", "dhold"])
    flips = [time for time in vcd.edges(changes["dflip"]) if time >= FIRST][:len(ORDER)]
    if len(flips) < len(ORDER):
        raise ValueError(f"{folder}: only {len(flips)} flip edges after {FIRST * 1e9:.0f} ns")
    releases = vcd.edges(changes["drelease"])
    holds = vcd.edges(changes["dhold"], rising=False)
    times, values = waveform(Path(folder) / "residue.txt")
    found = {}
    for wanted in INPUTS:
        flip = flips[ORDER.index(wanted)]
        release = min(time for time in releases if time > flip)
        end = min(time for time in holds if time > flip)
        window = (times >= release - 0.3e-9) & (times <= end)
        final = np.interp(end, times, values)
        freeze = residue.freeze_time(times, values, release, end)
        peak = times[residue.first_peak(times, values, release, end)] - release
        found[wanted] = ((times[window] - release) * 1e9, values[window] / final, freeze * 1e9, peak * 1e9)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ammonite.plot_step")
    parser.add_argument("--out", required=True)
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER of a stage_gain run")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(INPUTS), figsize=(8, 3.2), sharey=True)
    colours = ["tab:blue", "tab:red", "tab:green", "tab:orange"]
    for (corner, folder), colour in zip((run.split("=", 1) for run in args.runs), colours):
        for axis, (wanted, (time, shape, freeze, peak)) in zip(axes, responses(folder).items()):
            axis.plot(time, shape, color=colour, linewidth=1, label=corner)
            axis.axvline(freeze, color=colour, linestyle="--", linewidth=0.8)
            axis.plot([peak], [np.interp(peak, time, shape)], "o", color=colour, markersize=4)
    for axis, wanted in zip(axes, INPUTS):
        axis.set_title(f"stage 1, input {wanted:+.2f} V")
        axis.set_xlabel("time from release (ns)")
        axis.set_xlim(-0.3, 3.0)
        axis.set_ylim(-0.2, 1.3)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("residue / held residue")
    axes[0].legend(fontsize=8)
    figure.text(0.01, 0.01, "dashed: freeze, dot: first peak; make record-step (ammonite/plot_step.py)", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(args.out, dpi=90, metadata={"Software": "ammonite/plot_step.py, make record-step"})
    return 0


if __name__ == "__main__":
    sys.exit(main())
