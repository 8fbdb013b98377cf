# ==============================================================================
# deadline.py    regeneration time constant of the deadline latch
# ==============================================================================

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .post import number
from .stress import node_voltages, read_raw

LINES = ("odd", "even")
RAIL_V = 0.1
AFTER_S = 0.3e-9
NEAREST_V = 3e-6
FARTHEST_V = 100e-6
VECTORS = ("input", "sample", "deadline", "up_out", "down_out")


@dataclass
class Decision:
    input: float
    deadline: float
    time: float
    up: bool
    settled: bool
    loser_peak: float


@dataclass
class Fit:
    tau: float
    threshold: float
    intercepts: dict
    window: float
    rms: float
    points: int
    after: int
    bracket: tuple


# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

def crossings(time, signal, level, rising):
    """Interpolated instants where signal passes level in one direction."""
    above = signal > level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    low, high = signal[found], signal[found + 1]
    return time[found] + (level[found] - low) / (high - low) * (time[found + 1] - time[found])


def settle_instant(time, winner, loser, supply, end):
    """Last instant before end at which an output was more than RAIL_V from its rail."""
    inside = time < end
    time, winner, loser, supply = time[inside], winner[inside], loser[inside], supply[inside]
    short = supply - winner
    away = (short > RAIL_V) | (loser > RAIL_V)
    if away[-1]:
        return math.nan
    if not away.any():
        raise ValueError(f"outputs already at their rails at {time[0] * 1e9:.3f} ns, before the reset was seen")
    last = np.nonzero(away)[0][-1]
    instants = [time[last]]
    for gap in (short - RAIL_V, loser - RAIL_V):
        if gap[last] > 0 >= gap[last + 1]:
            instants.append(time[last] + gap[last] / (gap[last] - gap[last + 1]) * (time[last + 1] - time[last]))
    return max(instants)


def decisions(nodes, line, start):
    """Input, deadline and settling instant of every cycle of one comparator from start on.

    A last sampling edge whose deadline has not fallen when the run ends is not a cycle.
    """
    missing = [f"{line}_{name}" for name in VECTORS if f"{line}_{name}" not in nodes]
    if "supply" not in nodes:
        missing.append("supply")
    if missing:
        raise ValueError(f"vectors {', '.join(missing)} are not in the rawfile")
    time = nodes["time"]
    supply = nodes["supply"]
    half = supply / 2
    edges = crossings(time, nodes[f"{line}_sample"], half, rising=False)
    edges = edges[edges >= start]
    rises = crossings(time, nodes[f"{line}_deadline"], half, rising=True)
    falls = crossings(time, nodes[f"{line}_deadline"], half, rising=False)
    bounds = np.append(edges[1:], time[-1])
    if len(edges) and not np.any(falls > edges[-1]):
        edges, bounds = edges[:-1], bounds[:-1]
    if len(edges) < 2:
        raise ValueError(f"{line}: {len(edges)} sampling edges after {start * 1e9:.1f} ns")
    found = []
    for sample, following in zip(edges, bounds):
        rise = rises[(rises > sample) & (rises < following)]
        if len(rise) != 1:
            raise ValueError(f"{line}: {len(rise)} deadline rises after the sample at {sample * 1e9:.3f} ns")
        fall = falls[(falls > rise[0]) & (falls <= following)]
        end = fall[0] if len(fall) else time[-1]
        window = (time >= sample) & (time <= end)
        if np.count_nonzero(window) < 4:
            raise ValueError(f"{line}: fewer than four time points in the cycle sampled at {sample * 1e9:.3f} ns")
        up_out, down_out = nodes[f"{line}_up_out"][window], nodes[f"{line}_down_out"][window]
        up = bool(up_out[-1] > down_out[-1])
        winner, loser = (up_out, down_out) if up else (down_out, up_out)
        settled = settle_instant(time[window], winner, loser, supply[window], end)
        value = float(np.interp(sample, time, nodes[f"{line}_input"]))
        peak = float(loser.max())
        found.append(Decision(value, float(rise[0]), settled - rise[0], up, not math.isnan(settled), peak))
    return found


# ------------------------------------------------------------------------------
# Fit of settling time against the logarithm of the input
# ------------------------------------------------------------------------------

def intercepts_for(threshold, values, times, upward):
    """Least-squares tau and one intercept a side for time = c - tau ln|v - threshold|."""
    logs = np.log(np.abs(values - threshold))
    design = np.column_stack([upward.astype(float), (~upward).astype(float), -logs])
    solution, *_ = np.linalg.lstsq(design, times, rcond=None)
    residual = design @ solution - times
    return solution, float(np.sum(residual ** 2))


def fit(found, after=AFTER_S, nearest=NEAREST_V, farthest=FARTHEST_V):
    """Time constant, threshold and window from the decisions nearest the threshold.

    The threshold is the middle of the last down and the first up input, which
    may interleave by less than nearest, the cycle-to-cycle resolution. Only
    inputs from nearest to farthest from it are fitted: farther ones start the
    latch from an imbalance too large for the logarithmic law, and nearer ones
    are below what the simulator resolves from cycle to cycle. Where some of
    them settle before the deadline, the fit holds the slower regeneration
    before it, and the window is an upper bound.
    """
    values = np.array([item.input for item in found])
    upward = np.array([item.up for item in found])
    times = np.array([item.time for item in found])
    settled = np.array([item.settled for item in found])
    if upward.all() or not upward.any():
        raise ValueError("every decision went the same way, the sweep does not cross the threshold")
    low, high = values[~upward].max(), values[upward].min()
    if low - high > nearest:
        raise ValueError(f"decisions interleave: down at {low:.9g} V and up at {high:.9g} V")
    distance = np.abs(values - (low + high) / 2)
    inside = (distance >= nearest * 0.999) & (distance <= farthest * 1.001)
    chosen = settled & inside
    for side in (True, False):
        count = np.count_nonzero(chosen & (upward == side))
        if count < 3:
            raise ValueError(f"{count} {'up' if side else 'down'} decisions to fit, three needed")
    values, times, upward = values[chosen], times[chosen], upward[chosen]
    late = int(np.count_nonzero(times > 0))

    threshold = float((low + high) / 2)
    (up_intercept, down_intercept, tau), error = intercepts_for(threshold, values, times, upward)
    if tau <= 0:
        raise ValueError(f"fitted time constant {tau * 1e12:.1f} ps is not positive")
    intercepts = {"up": float(up_intercept), "down": float(down_intercept)}
    window = sum(math.exp((value - after) / tau) for value in intercepts.values())
    rms = math.sqrt(error / len(values))
    return Fit(float(tau), threshold, intercepts, window, rms, len(values), late, (float(low), float(high)))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(line, found, result, after=AFTER_S):
    before = [item for item in found if item.settled and item.time <= 0]
    open_after = sum(1 for item in found if not item.settled or item.time > after)
    unsettled = sum(1 for item in found if not item.settled)
    latest = f"{max(item.time for item in before) * 1e12:.1f}" if before else "none"
    closest = f"{min(abs(item.input - result.threshold) for item in before) * 1e6:.4g}" if before else "none"
    return [
        f"{line}_tau_ps = {result.tau * 1e12:.2f}",
        f"{line}_window_uv = {result.window * 1e6:.4g}",
        f"{line}_threshold_mv = {result.threshold * 1e3:.6f}",
        f"{line}_fit_points = {result.points}",
        f"{line}_fit_points_after_deadline = {result.after}",
        f"{line}_fit_rms_ps = {result.rms * 1e12:.2f}",
        f"{line}_cycles = {len(found)}",
        f"{line}_decided_before_deadline = {len(before)}",
        f"{line}_latest_before_deadline_ps = {latest}",
        f"{line}_closest_before_deadline_uv = {closest}",
        f"{line}_open_at_{after * 1e12:.0f}ps = {open_after}",
        f"{line}_unsettled = {unsettled}",
        f"{line}_loser_peak_v = {max(item.loser_peak for item in found):.3f}",
    ]


def table(line, found, threshold):
    lines = [f"{line}: offset from the threshold and settling time after the deadline",
             f"{'offset_uv':>12} {'decision':>8} {'settled_ps':>11}"]
    for item in sorted(found, key=lambda item: item.input):
        settled = f"{item.time * 1e12:11.1f}" if item.settled else f"{'never':>11}"
        lines.append(f"{(item.input - threshold) * 1e6:12.4f} {'up' if item.up else 'down':>8} {settled}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ammonite.deadline")
    parser.add_argument("folder", help="run folder with deadline.raw")
    parser.add_argument("--from", dest="start", default="12n", help="first sampling edge to read")
    parser.add_argument("--after", default="0.3n", help="time after the deadline for the window")
    parser.add_argument("--cycles", type=int, default=None, help="cycles each line must hold")
    parser.add_argument("--nearest", default="3u", help="nearest input to the threshold that is fitted")
    parser.add_argument("--farthest", default="100u", help="farthest input from the threshold that is fitted")
    args = parser.parse_args(argv)
    names, data = read_raw(Path(args.folder) / "deadline.raw")
    nodes = node_voltages(names, data)
    nodes["time"] = data[:, 0]
    start, after = number(args.start), number(args.after)
    figures, worst_tau, worst_window = [], 0.0, 0.0
    for line in LINES:
        found = decisions(nodes, line, start)
        if args.cycles is not None and len(found) != args.cycles:
            raise ValueError(f"{line}: {len(found)} cycles read, {args.cycles} expected")
        result = fit(found, after, number(args.nearest), number(args.farthest))
        print("\n".join(table(line, found, result.threshold)))
        print()
        figures += report(line, found, result, after)
        worst_tau = max(worst_tau, result.tau)
        worst_window = max(worst_window, result.window)
    print("\n".join(figures))
    print(f"tau_ps = {worst_tau * 1e12:.2f}")
    print(f"window_uv = {worst_window * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
