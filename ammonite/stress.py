# ==============================================================================
# stress.py    largest gate-oxide voltages of every MOS
# ==============================================================================

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .post import number

LIMIT_V = 1.32
PAIRS = ("gs", "gd", "gb")
GROUND = ("0", "gnd")
DEVICE_LINE = re.compile(r"^\s*\d+\s*:\s*(n\S*)\s*(.*)$", re.IGNORECASE)
MOS_MODEL = re.compile(r"(nmos|pmos)", re.IGNORECASE)


@dataclass
class Device:
    instance: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def block(self):
        return self.instance.rsplit(".", 1)[0] if "." in self.instance else "(top)"

    @property
    def local(self):
        return self.instance.rsplit(".", 1)[-1]


@dataclass
class Stress:
    device: Device
    peaks: dict

    @property
    def worst(self):
        pair = max(PAIRS, key=lambda name: self.peaks[name][0])
        return pair, *self.peaks[pair]


# ------------------------------------------------------------------------------
# Flattened netlist
# ------------------------------------------------------------------------------

def instance_name(card):
    """The xschem instance of a PSP card, without the kit wrapper's device."""
    name = card.lower()
    if not name.startswith("n."):
        return name
    name = name[2:]
    return name.rsplit(".", 1)[0] if "." in name else name


def read_listing(path):
    """MOS devices of an ngspice `listing expand`, with their four terminals."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    devices = []
    with open(path, encoding="utf-8", errors="replace") as listing:
        for line_number, line in enumerate(listing, 1):
            found = DEVICE_LINE.match(line)
            if not found:
                continue
            card, rest = found.groups()
            words = rest.split()
            named = [index for index, word in enumerate(words) if "=" in word]
            model_at = (named[0] if named else len(words)) - 1
            if model_at < 1:
                raise ValueError(f"{path}:{line_number}: device {card} without nodes and a model")
            model = words[model_at].rsplit(":", 1)[-1]
            kind = MOS_MODEL.search(model)
            if not kind:
                if "psp" in model.lower():
                    raise ValueError(f"{path}:{line_number}: PSP card {card} is neither nmos nor pmos")
                continue
            if model_at != 4:
                raise ValueError(f"{path}:{line_number}: MOS {card} with {model_at} nodes")
            drain, gate, source, bulk = (word.lower() for word in words[:4])
            devices.append(Device(instance_name(card), kind.group(1).lower(), drain, gate, source, bulk))
    if not devices:
        raise ValueError(f"{path}: no MOS device in the listing")
    return devices


# ------------------------------------------------------------------------------
# Binary rawfile
# ------------------------------------------------------------------------------

def read_raw(path):
    """(names, data) of a binary ngspice rawfile with one real plot."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    content = path.read_bytes()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: no binary data section")
    header = content[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise ValueError(f"{path}: unreadable variable line '{line}'")
            names.append(words[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count in the header") from None
    if "real" not in fields.get("Flags", ""):
        raise ValueError(f"{path}: flags '{fields.get('Flags')}' are not real")
    if len(names) != count or count < 2 or points < 2:
        raise ValueError(f"{path}: {len(names)} variables listed for {count}, {points} points")
    body = content[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise ValueError(f"{path}: {len(body)} data bytes for {count} variables and {points} points")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if names[0] != "time" or np.any(np.diff(data[:, 0]) < 0) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: time does not rise or a value is not finite")
    return names, data


def node_voltages(names, data):
    """Node name to column for every v(...) vector."""
    nodes = {}
    for column, name in enumerate(names):
        found = re.fullmatch(r"v\((.+)\)", name)
        if found:
            nodes[found.group(1)] = data[:, column]
        elif column and "(" not in name:
            nodes[name] = data[:, column]
    return nodes


# ------------------------------------------------------------------------------
# Oxide voltages
# ------------------------------------------------------------------------------

def oxide_stress(devices, time, nodes, start=0.0):
    """Largest |Vgs|, |Vgd| and |Vgb| of each device from start on, with their instants."""
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two time points after {start:g} s")
    time = time[inside]
    zero = np.zeros_like(time)

    def voltage(device, node):
        if node in GROUND:
            return zero
        if node not in nodes:
            raise ValueError(f"{device.instance}: node {node} is not in the saved vectors")
        return nodes[node][inside]

    result = []
    for device in devices:
        gate = voltage(device, device.gate)
        others = {"gs": device.source, "gd": device.drain, "gb": device.bulk}
        peaks = {}
        for pair, node in others.items():
            magnitude = np.abs(gate - voltage(device, node))
            at = int(np.argmax(magnitude))
            peaks[pair] = (float(magnitude[at]), float(time[at]))
        result.append(Stress(device, peaks))
    result.sort(key=lambda stress: (-stress.worst[1], stress.device.instance))
    return result


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def supply_peak(time, nodes, supply, ground, start=0.0):
    """Largest supply-to-ground voltage from start on."""
    inside = time >= start
    for node in (supply, ground):
        if node not in nodes and node not in GROUND:
            raise ValueError(f"supply node {node} is not in the saved vectors")
    high = nodes[supply][inside] if supply not in GROUND else 0.0
    low = nodes[ground][inside] if ground not in GROUND else 0.0
    return float(np.max(high - low))


def row(stress, name, peak):
    pair, value, at = stress.worst
    figures = "  ".join(f"{stress.peaks[p][0]:6.3f}" for p in PAIRS)
    return (f"{name:<44} {stress.device.kind:<5} {figures}  {value:6.3f}  {pair:<4}"
            f" {1e9 * at:8.2f} {1e3 * (value - peak):8.1f}")


def report(stresses, limit, peak, start, stop, points):
    heading = (f"{'instance':<44} {'type':<5} {'gs':>6}  {'gd':>6}  {'gb':>6}  {'worst':>6}  {'pair':<4}"
               f" {'at_ns':>8} {'peak_mv':>8}")
    bar = max(limit, peak)
    above = [stress for stress in stresses if stress.worst[1] > limit]
    beyond = [stress for stress in stresses if stress.worst[1] > peak]
    overstressed = [stress for stress in stresses if stress.worst[1] > bar]
    lines = [
        f"Oxide voltages of {len(stresses)} MOS from {1e9 * start:.1f} ns to {1e9 * stop:.1f} ns,"
        f" {points} time points.",
        "Each figure is the largest magnitude in V, worst is the largest of the three,",
        f"and peak_mv is worst less the supply's own peak of {peak:.4f} V.",
        "",
        f"Above {limit:.2f} V and beyond the supply's own peak across the oxide, by block",
    ]
    blocks = {}
    for stress in overstressed:
        blocks.setdefault(stress.device.block, []).append(stress)
    for block, members in blocks.items():
        lines += ["", block, heading]
        lines += [row(stress, stress.device.local, peak) for stress in members]
    if not overstressed:
        lines.append("none")
    lines += ["", "Every MOS, worst first", heading]
    lines += [row(stress, stress.device.instance, peak) for stress in stresses]
    lines += [
        "",
        f"mos_count = {len(stresses)}",
        f"above_limit = {len(above)}",
        f"supply_peak_v = {peak:.4f}",
        f"above_supply_peak = {len(beyond)}",
        f"overstressed = {len(overstressed)}",
        f"worst_oxide_v = {stresses[0].worst[1]:.4f}",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ammonite.stress")
    parser.add_argument("folder", help="run folder with listing.txt and stress.raw")
    parser.add_argument("--from", dest="start", default="0")
    parser.add_argument("--stop", default=None, help="time the run must reach")
    parser.add_argument("--limit", type=float, default=LIMIT_V)
    parser.add_argument("--supply", default="vdda")
    parser.add_argument("--ground", default="vssa")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    devices = read_listing(folder / "listing.txt")
    names, data = read_raw(folder / "stress.raw")
    time = data[:, 0]
    if args.stop is not None and time[-1] < number(args.stop) * (1 - 1e-9):
        raise ValueError(f"the run stopped at {time[-1]:g} s, before {args.stop}")
    start = number(args.start)
    nodes = node_voltages(names, data)
    stresses = oxide_stress(devices, time, nodes, start)
    peak = supply_peak(time, nodes, args.supply.lower(), args.ground.lower(), start)
    print(report(stresses, args.limit, peak, start, time[-1], int(np.count_nonzero(time >= start))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
