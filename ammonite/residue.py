# ==============================================================================
# residue.py    stage residue gain, ringback and hold drift
# ==============================================================================

import numpy as np

VREF = 0.4


def decision(vin, vref=VREF):
    """Stage decision of an ideal 1.5-bit sub-ADC, thresholds at +-Vref/4."""
    if abs(abs(vin) - vref / 4) < 1e-3:
        raise ValueError(f"{vin} V is too near a threshold for a known decision")
    return int(np.sign(vin)) if abs(vin) > vref / 4 else 0


def chord_gains(residues, vref=VREF):
    """{x: gain} for each input x > 0 held with -x, from {input: held residue}."""
    gains = {}
    for x in sorted(value for value in residues if value > 0):
        if -x not in residues:
            raise ValueError(f"input {x} V has no partner at {-x} V")
        d = decision(x, vref)
        gains[x] = (residues[x] - residues[-x] + 2 * d * vref) / (2 * x)
    if not gains:
        raise ValueError("no pair of inputs")
    return gains


def furthest(values, target):
    """The value furthest from target; of two at equal distance, the first."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=lambda value: abs(value - target))


def first_peak(times, values, start, stop, tolerance=0.5e-3):
    """Index of the first extremum after start: once the waveform has covered half of its net movement, the first point that it leaves by more than tolerance in the other direction."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    window = np.flatnonzero((times >= start) & (times <= stop))
    if window.size < 3:
        raise ValueError("too few points between start and stop")
    span = values[window]
    direction = np.sign(span[-1] - span[0])
    if direction == 0:
        raise ValueError("the waveform does not move")

    # A kick at the start, against the main direction, is not the peak.
    moved = np.flatnonzero(direction * (span - span[0]) >= abs(span[-1] - span[0]) / 2)
    best = int(moved[0])
    for index in range(best + 1, span.size):
        if direction * (span[index] - span[best]) > 0:
            best = index
        elif direction * (span[best] - span[index]) > tolerance:
            break
    return window[best]


def ringback(times, values, start, stop):
    """Largest movement after the first peak, up to stop (volts)."""
    values = np.asarray(values, dtype=float)
    peak = first_peak(times, values, start, stop)
    after = (np.asarray(times) >= times[peak]) & (np.asarray(times) <= stop)
    return float(np.max(np.abs(values[after] - values[peak])))


def drift(times, values, start, stop):
    """Largest movement from the value at start, up to stop (volts)."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    window = (times >= start) & (times <= stop)
    if np.count_nonzero(window) < 2:
        raise ValueError("too few points in the hold")
    first = np.interp(start, times, values)
    return float(np.max(np.abs(values[window] - first)))


def fit(residues, vref=VREF):
    """(a, b, offset) of residue = a x - b d vref + offset, least squares over {input: held residue}."""
    if len(residues) < 3:
        raise ValueError("at least three inputs are needed for a fit of three terms")
    inputs = sorted(residues)
    rows = np.array([[x, -decision(x, vref) * vref, 1.0] for x in inputs])
    if np.linalg.matrix_rank(rows) < 3:
        raise ValueError("the inputs do not span both the input and the DAC term")
    solution, *_ = np.linalg.lstsq(rows, np.array([residues[x] for x in inputs]), rcond=None)
    return tuple(float(value) for value in solution)


def fit_decided(inputs, decisions, residues, vref=VREF):
    """(a, b, offset) of residue = a x - b d vref + offset, least squares over the decisions taken."""
    inputs, residues = np.asarray(inputs, dtype=float), np.asarray(residues, dtype=float)
    decisions = np.asarray(decisions)
    if not inputs.size == decisions.size == residues.size:
        raise ValueError("inputs, decisions and residues differ in length")
    if np.any(~np.isin(decisions, (-1, 0, 1))):
        raise ValueError("a decision is not -1, 0 or +1")
    rows = np.column_stack([inputs, -decisions * vref, np.ones(inputs.size)])
    if inputs.size < 3 or np.linalg.matrix_rank(rows) < 3:
        raise ValueError("the inputs and decisions do not span the input and the DAC term")
    solution, *_ = np.linalg.lstsq(rows, residues, rcond=None)
    return tuple(float(value) for value in solution)


def freeze_time(times, values, start, stop, tolerance=1e-3):
    """Time after start from which the waveform stays within tolerance of its value at stop."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    window = np.flatnonzero((times >= start) & (times <= stop))
    if window.size < 3:
        raise ValueError("too few points between start and stop")
    final = np.interp(stop, times, values)
    away = window[np.abs(values[window] - final) > tolerance]
    if away.size == 0:
        return 0.0
    return float(times[away[-1]] - start)


def loop_gain(vin, top_before, top_held, held):
    """beta A of the loop from two inputs: beta from the top-plate step before release, A from the held error.

    Each argument is a pair (for a positive and a negative input), so that offsets cancel. Before
    release the top plates carry -(Cs + Cf)/Ctot = -2 beta of the input; at the hold they carry the
    error that the frozen loop leaves, -residue / A. A negative result means the loop overshot."""
    step = vin[0] - vin[1]
    if step == 0:
        raise ValueError("the two inputs are equal")
    error = top_held[0] - top_held[1]
    if error == 0:
        raise ValueError("no error at the top plates, beta A is unbounded")
    beta = -(top_before[0] - top_before[1]) / (2 * step)
    if beta <= 0:
        raise ValueError(f"the top plates moved with the input (beta {beta:.3f}), not against it")
    return float(beta * -(held[0] - held[1]) / error)
