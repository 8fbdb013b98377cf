"""Solver settings against a finer run: held residues and CPU of whole-ADC transients.

Each run folder holds held.txt, written by ngspice's wrdata with the three
differential residues of stages 1 to 3 (time and value columns in turn), and
run.log with ngspice's rusage figures. A residue is read where the next stage
samples it, 0.1 ns before that stage's sampling edge: stage 1 and stage 3 at
the start of each cycle, stage 2 in the middle.
"""

import argparse
import os
import re
import sys

import numpy as np

PERIOD = 10e-9
# reading instants within a cycle, 0.1 ns before P2E (stages 1, 3) or P1E (stage 2) falls
READ_AT = (0.23e-9, 5.23e-9, 0.23e-9)
# a held residue this far from the reference was decided the other way
FLIP_V = 0.1
USAGE = {
    "cpu_s": r"Total analysis time \(seconds\) = ([0-9.eE+-]+)",
    "factor_s": r"Matrix factor time = ([0-9.eE+-]+)",
    "timepoints": r"Transient timepoints = ([0-9]+)",
    "iterations": r"Transient iterations = ([0-9]+)",
}


def held_residues(path):
    """Times and the three residues from a wrdata file of three vectors."""
    if not os.path.exists(path):
        raise FileNotFoundError(f"no residue file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable line ({error})") from None
    if data.shape[1] != 6 or len(data) < 2:
        raise ValueError(f"{path}: expected 6 columns and at least 2 rows, got {data.shape}")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise ValueError(f"{path}: time does not rise")
    return data[:, 0], [data[:, 1], data[:, 3], data[:, 5]]


def instants(start, stop, offset):
    """Reading instants of one stage between start and stop."""
    first = np.ceil((start - offset) / PERIOD)
    last = np.floor((stop - offset) / PERIOD)
    if last < first:
        raise ValueError(f"no reading instant between {start} and {stop}")
    return np.arange(first, last + 1) * PERIOD + offset


def differences(reference, run, start, stop):
    """Per stage: largest held difference in V among undisputed decisions, and flips."""
    t_ref, v_ref = reference
    t_run, v_run = run
    if start < max(t_ref[0], t_run[0]) or stop > min(t_ref[-1], t_run[-1]):
        raise ValueError("the window is not inside both runs")
    result = []
    for offset, ref, val in zip(READ_AT, v_ref, v_run):
        at = instants(start, stop, offset)
        diff = np.abs(np.interp(at, t_run, val) - np.interp(at, t_ref, ref))
        flips = int(np.sum(diff > FLIP_V))
        kept = diff[diff <= FLIP_V]
        result.append((float(np.max(kept)) if kept.size else float("nan"), flips))
    return result


def usage(path):
    """CPU seconds, timepoints and iterations from an ngspice log with rusage."""
    if not os.path.exists(path):
        raise FileNotFoundError(f"no log {path}")
    with open(path, encoding="utf-8", errors="replace") as log:
        text = log.read()
    figures = {}
    for name, pattern in USAGE.items():
        found = re.findall(pattern, text)
        if not found:
            raise ValueError(f"{path}: no '{name}' in the log")
        figures[name] = float(found[-1])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("reference", help="run folder of the finer run")
    parser.add_argument("runs", nargs="+", help="run folders to compare")
    parser.add_argument("--from", dest="start", type=float, default=100e-9)
    parser.add_argument("--to", dest="stop", type=float, default=258e-9)
    args = parser.parse_args(argv)
    reference = held_residues(os.path.join(args.reference, "held.txt"))
    for folder in [args.reference] + args.runs:
        name = os.path.basename(os.path.normpath(folder))
        figures = usage(os.path.join(folder, "run.log"))
        line = (f"{name}: cpu_s = {figures['cpu_s']:.0f}, factor_s = {figures['factor_s']:.0f},"
                f" timepoints = {figures['timepoints']:.0f},"
                f" iterations = {figures['iterations']:.0f}")
        if folder != args.reference:
            run = held_residues(os.path.join(folder, "held.txt"))
            for stage, (worst, flips) in enumerate(differences(reference, run, args.start, args.stop), 1):
                line += f", held{stage}_mv = {1e3 * worst:.2f}, flipped{stage} = {flips}"
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
