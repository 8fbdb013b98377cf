# ==============================================================================
# codes.py    output codes, ideal codes and conversion errors
# ==============================================================================

import numpy as np

from . import vcd

LSB = 0.0125
FULL_SCALE = 0.8
CODES = 64
LATENCY = 3
BITS = ["dout5", "dout4", "dout3", "dout2", "dout1", "dout0"]


def ideal_code(vin):
    """Offset-binary code of an ideal 6-bit quantizer, clipped at both ends."""
    vin = np.asarray(vin, dtype=float)
    if not np.all(np.isfinite(vin)):
        raise ValueError("input voltage is not finite")
    return np.clip(np.floor((vin + FULL_SCALE / 2) / LSB), 0, CODES - 1).astype(int)


def output_codes(changes, clock="dclk", bits=BITS, valid="valid"):
    """Rising clock edges and, for each, the code and flag read in the middle of the cycle that follows."""
    rises = vcd.edges(changes[clock])
    if len(rises) < 2:
        raise ValueError("fewer than two rising clock edges")
    found = []
    for edge, after in zip(rises, rises[1:]):
        middle = (edge + after) / 2
        levels = [vcd.value_at(changes[bit], middle) for bit in bits] + [vcd.value_at(changes[valid], middle)]
        if any(level not in "01" for level in levels):
            raise ValueError(f"unknown output at {middle * 1e9:.2f} ns")
        code = int("".join(levels[:-1]), 2)
        found.append((edge, code, levels[-1] == "1"))
    return found


def cycle_of(time, rises):
    """Index of the rising edge that starts the cycle holding this time."""
    index = int(np.searchsorted(rises, time, side="right")) - 1
    if index < 0:
        raise ValueError(f"{time * 1e9:.2f} ns lies before the first clock edge")
    return index


def codes_for_samples(sample_times, outputs, latency=LATENCY):
    """(code, valid) of each sample: the code that leaves after the rising edge latency cycles later."""
    rises = [edge for edge, _, _ in outputs]
    result = []
    for time in sample_times:
        index = cycle_of(time, rises) + latency
        if index >= len(outputs):
            raise ValueError(f"the run ends before the code of the sample at {time * 1e9:.2f} ns")
        result.append(outputs[index][1:])
    return result


def ramp_figures(vin, codes):
    """Largest code error, reversals and rms transfer error (LSB) of a rising ramp."""
    vin, codes = np.asarray(vin, dtype=float), np.asarray(codes, dtype=int)
    if len(vin) != len(codes) or len(vin) < 2:
        raise ValueError("a ramp needs two or more samples, one code each")
    if np.any(np.diff(vin) <= 0):
        raise ValueError("the ramp does not rise at every sample")
    error = codes - ideal_code(vin)
    analog = codes + 0.5 - (vin + FULL_SCALE / 2) / LSB
    inside = (vin > -FULL_SCALE / 2 + LSB) & (vin < FULL_SCALE / 2 - LSB)
    return {
        "max_error_lsb": int(np.max(np.abs(error))),
        "reversals": int(np.sum(np.diff(codes) < 0)),
        "rms_error_lsb": float(np.sqrt(np.mean(analog[inside] ** 2))),
    }


def code_span(codes):
    codes = np.asarray(codes, dtype=int)
    if codes.size == 0:
        raise ValueError("no codes")
    return int(codes.max() - codes.min())


def interpolate(times, values, at):
    """A recorded waveform at given times, which must lie inside the record."""
    times, values, at = (np.asarray(x, dtype=float) for x in (times, values, at))
    if times.size < 2 or np.any(np.diff(times) < 0):
        raise ValueError("the waveform needs rising times")
    if np.any(at < times[0]) or np.any(at > times[-1]):
        raise ValueError("a time lies outside the waveform")
    return np.interp(at, times, values)
