# ==============================================================================
# stages.py    held common mode, gain and freeze of stages 1 to 4
# ==============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from . import residue

STAGES = 4
PHASES = ["p1e", "p2e", "amp1", "amp2"]


def signals():
    """Names that the stages bench writes, besides time."""
    names = ["input", *PHASES]
    for stage in range(1, STAGES + 1):
        names += [f"out{stage}p", f"out{stage}n", f"x{stage}", f"y{stage}", f"up{stage}", f"down{stage}"]
    return names


def read(path):
    """(times, {name: values}) of a wrdata file with one time column and a header of vector names."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: too few lines")
    header = lines[0].split()
    wanted = signals()
    missing = [name for name in wanted if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: rows do not match the header")
    times = data[:, 0]
    if np.any(np.diff(times) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return times, {name: data[:, header.index(name)] for name in wanted}


def edges(times, values, rising):
    """Times at which a logic waveform crosses half of its swing, rising or falling."""
    values = np.asarray(values, dtype=float)
    level = 0.5 * (np.max(values) + np.min(values))
    if np.max(values) - np.min(values) < 0.3:
        raise ValueError("the phase never switches")
    high = values > level
    found = []
    for index in np.flatnonzero(high[1:] != high[:-1]):
        if high[index + 1] == rising:
            fraction = (level - values[index]) / (values[index + 1] - values[index])
            found.append(times[index] + fraction * (times[index + 1] - times[index]))
    return np.array(found)


def windows(times, waves, stage, start):
    """(sampling edge, release, hold end) of each whole amplify phase of a stage after start."""
    odd = stage % 2
    samples = edges(times, waves["p1e" if odd else "p2e"], rising=False)
    releases = edges(times, waves["amp1" if odd else "amp2"], rising=True)
    ends = edges(times, waves["p2e" if odd else "p1e"], rising=False)
    found = []
    for release in releases:
        sample = samples[samples < release]
        end = ends[ends > release]
        if sample.size == 0 or end.size == 0 or sample[-1] < start:
            continue
        if end[0] - release > 10e-9:
            raise ValueError(f"stage {stage}: no hold end within a cycle of the release at {release * 1e9:.2f} ns")
        found.append((sample[-1], release, end[0]))
    return found


def stage_figures(times, waves, stage, start, minimum=6):
    """Held common mode, fitted gains, freeze time and lowest node voltages of one stage."""
    at = lambda name, instant: float(np.interp(instant, times, waves[name]))
    difference = waves[f"out{stage}p"] - waves[f"out{stage}n"]
    found = windows(times, waves, stage, start)
    if len(found) < minimum:
        raise ValueError(f"stage {stage}: {len(found)} whole amplify phases after {start * 1e9:.1f} ns, {minimum} wanted")

    inputs, decisions, held, commons, freezes, outputs, internals = [], [], [], [], [], [], []
    for sample, release, end in found:
        if stage == 1:
            inputs.append(at("input", sample))
        else:
            inputs.append(at(f"out{stage - 1}p", sample) - at(f"out{stage - 1}n", sample))
        # the deadline latch holds the decision through the amplify phase
        up = at(f"up{stage}", end - 0.1e-9) > 0.6
        down = at(f"down{stage}", end - 0.1e-9) > 0.6
        if up and down:
            raise ValueError(f"stage {stage}: both decisions set in the phase ending at {end * 1e9:.2f} ns")
        decisions.append(int(up) - int(down))
        held.append(float(np.interp(end, times, difference)))
        commons.append(0.5 * (at(f"out{stage}p", end) + at(f"out{stage}n", end)))
        freezes.append(residue.freeze_time(times, difference, release, end))
        window = (times >= release) & (times <= end)
        outputs.append(min(np.min(waves[f"out{stage}p"][window]), np.min(waves[f"out{stage}n"][window])))
        internals.append(min(np.min(waves[f"x{stage}"][window]), np.min(waves[f"y{stage}"][window])))

    gain, dac_gain, offset = residue.fit_decided(inputs, decisions, held)
    return {"cm_v": float(np.mean(commons)), "gain": gain, "dac_gain": dac_gain, "offset_mv": 1000 * offset,
            "freeze_ns": 1e9 * max(freezes), "output_min_v": float(min(outputs)),
            "xy_min_v": float(min(internals)), "samples": len(found)}


def figures(folder, start):
    times, waves = read(Path(folder) / "stages.txt")
    return {stage: stage_figures(times, waves, stage, start + 5e-9 * (stage - 1)) for stage in range(1, STAGES + 1)}


def transfer(nominal, shifted, stage=2, least=0.01):
    """Move of a stage's held common mode over the move of its predecessor's, between two runs."""
    before = shifted[stage - 1]["cm_v"] - nominal[stage - 1]["cm_v"]
    if abs(before) < least:
        raise ValueError(f"stage {stage - 1} moved by {1000 * before:.1f} mV between the runs, "
                         f"at least {1000 * least:.0f} mV wanted")
    return (shifted[stage]["cm_v"] - nominal[stage]["cm_v"]) / before


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ammonite.stages")
    parser.add_argument("--dir", required=True, help="run folder of the nominal run")
    parser.add_argument("--shifted", help="run folder of the run with the stage-1 common mode moved")
    parser.add_argument("--from", dest="start", type=float, default=82e-9)
    args = parser.parse_args(argv)
    nominal = figures(args.dir, args.start)
    for stage, values in nominal.items():
        for name, value in values.items():
            print(f"stage{stage}_{name} = {value:.6g}" if isinstance(value, float) else f"stage{stage}_{name} = {value}")
    if args.shifted:
        shifted = figures(args.shifted, args.start)
        for stage in (1, 2):
            print(f"shifted_stage{stage}_cm_v = {shifted[stage]['cm_v']:.6g}")
        print(f"stage2_cm_transfer = {transfer(nominal, shifted):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
