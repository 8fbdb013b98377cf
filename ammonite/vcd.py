# ==============================================================================
# vcd.py    value change dumps written by ngspice's eprvcd
# ==============================================================================

import re
from pathlib import Path

SCALES = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class VcdError(ValueError):
    pass


def read(path, names):
    """{name: [(time in seconds, '0' | '1' | 'x' | 'z'), ...]} for each wanted signal."""
    path = Path(path)
    if not path.is_file():
        raise VcdError(f"{path}: no such file")
    text = path.read_text(errors="replace")

    # header
    match = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not match:
        raise VcdError(f"{path}: no $timescale")
    unit = int(match[1]) * SCALES[match[2]]
    codes = {}
    for code, name in re.findall(r"\$var\s+wire\s+1\s+(\S+)\s+(\S+)\s+\$end", text):
        codes[code] = name.lower()
    missing = [name for name in names if name.lower() not in codes.values()]
    if missing:
        raise VcdError(f"{path}: no signal {', '.join(missing)}")
    if "$enddefinitions" not in text:
        raise VcdError(f"{path}: no $enddefinitions")

    # changes
    changes = {name.lower(): [] for name in names}
    time = None
    body = text.split("$enddefinitions", 1)[1].split("$end", 1)[1]
    for line in body.split("\n"):
        line = line.strip()
        if not line or line in ("$dumpvars", "$end"):
            continue
        if line[0] == "#":
            if not line[1:].isdigit():
                raise VcdError(f"{path}: bad time line {line!r}")
            time = int(line[1:]) * unit
        elif line[0] in "01xzXZ" and line[1:] in codes:
            name = codes[line[1:]]
            if name in changes:
                changes[name].append((0.0 if time is None else time, line[0].lower()))
        else:
            raise VcdError(f"{path}: unreadable line {line!r}")
    for name, events in changes.items():
        if not events:
            raise VcdError(f"{path}: {name} never has a value")
    return changes


def value_at(events, time):
    """The value of a signal at a time, from its change list."""
    value = None
    for when, level in events:
        if when > time:
            break
        value = level
    if value is None:
        raise VcdError(f"no value before {time:.4g} s")
    return value


def edges(events, rising=True):
    """Times of the rising (or falling) edges between clean 0 and 1 levels."""
    wanted = ("0", "1") if rising else ("1", "0")
    found, previous = [], None
    for when, level in events:
        if (previous, level) == wanted:
            found.append(when)
        previous = level
    return found
