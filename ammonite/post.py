# ==============================================================================
# post.py    figures of the whole-ADC benches from their run folders
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import codes, residue, vcd

SIGNALS = ["dclk", "valid", "dsample", *codes.BITS]


def number(text):
    """A SPICE-style time such as 85n or 1.2u."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.strip().lower()
    if text and text[-1] in scales:
        return float(text[:-1]) * scales[text[-1]]
    return float(text)


def waveform(path):
    """(times, values) of a two-column file written by ngspice's wrdata."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise ValueError(f"{path}: expected two columns of time and value")
    return data[:, 0], data[:, 1]


def run_record(folder, extra=()):
    changes = vcd.read(Path(folder) / "codes.vcd", [*SIGNALS, *extra])
    return changes, codes.output_codes(changes)


def sampled_inputs(folder, changes, start, count):
    """Sampling instants of stage 1 from the start time on, and the source's differential input at each."""
    instants = [time for time in vcd.edges(changes["dsample"], rising=False) if time >= start][:count]
    if len(instants) < count:
        raise ValueError(f"only {len(instants)} sampling edges after {start * 1e9:.1f} ns, {count} wanted")
    times, values = waveform(Path(folder) / "input.txt")
    return np.array(instants), codes.interpolate(times, values, instants)


def valid_codes(outputs, instants):
    found = codes.codes_for_samples(instants, outputs)
    if not all(flag for _, flag in found):
        late = [index for index, (_, flag) in enumerate(found) if not flag]
        raise ValueError(f"{len(late)} samples are not flagged valid, the first is sample {late[0]}")
    return np.array([code for code, _ in found])


def ramp(folder, start, count):
    changes, outputs = run_record(folder)
    instants, vin = sampled_inputs(folder, changes, start, count)
    figures = codes.ramp_figures(vin, valid_codes(outputs, instants))
    return figures | {"samples": count}


def supply(folder, start, count):
    changes, outputs = run_record(folder)
    instants, vin = sampled_inputs(folder, changes, start, count)
    found = valid_codes(outputs, instants)
    ideal = codes.ideal_code(vin)
    return {"code_span_lsb": codes.code_span(found), "code_mean": float(np.mean(found)),
            "max_error_lsb": int(np.max(np.abs(found - ideal)))}


# transients of the wakeup bench: their folders and the names of their figures
WAKEUP_RUNS = {"supply": "supply", "held": "held"}


def wakes(changes, rises):
    """Edge indices at which EN is registered high after being low, or at the first edge."""
    levels = [vcd.value_at(changes["denable"], edge) for edge in rises]
    return [index for index, level in enumerate(levels)
            if level == "1" and (index == 0 or levels[index - 1] != "1")]


def wake_run(folder, settle_mv, window):
    """Figures of each wake in one transient: cycles to the first valid code, code errors, reset-level settling."""
    changes = vcd.read(Path(folder) / "codes.vcd", [*SIGNALS, "denable"])
    outputs = codes.output_codes(changes)
    rises = [edge for edge, _, _ in outputs]
    found = wakes(changes, rises)
    if not found:
        raise ValueError(f"EN is never high at a rising clock edge in {folder}")
    flagged = [index for index, (_, _, flag) in enumerate(outputs) if flag]

    # every flagged code against its sample
    instants = vcd.edges(changes["dsample"], rising=False)
    by_cycle = {codes.cycle_of(time, rises): time for time in instants if time >= rises[0]}
    times, values = waveform(Path(folder) / "input.txt")
    errors = []
    for index in flagged:
        sample = by_cycle.get(index - codes.LATENCY)
        if sample is None:
            raise ValueError(f"the code after edge {index} is flagged valid but no sample was taken for it")
        ideal = codes.ideal_code(codes.interpolate(times, values, [sample]))[0]
        errors.append(abs(outputs[index][1] - ideal))

    vcmi_times, vcmi_values = waveform(Path(folder) / "vcmi.txt")
    results, notes = [], []
    for number, start in enumerate(found):
        stop = found[number + 1] if number + 1 < len(found) else len(outputs)
        after = [index for index in flagged if start <= index < stop]
        if not after:
            raise ValueError(f"no code is flagged valid after the wake at edge {start} in {folder}")
        wake = {"cycles": after[0] - start}

        # reset level read at each sampling edge from this wake until EN is next registered low
        low = [index for index in range(start, stop) if vcd.value_at(changes["denable"], rises[index]) != "1"]
        end = rises[low[0]] if low else rises[-1]
        read = [time for time in instants if rises[start] < time < end]
        if len(read) <= window:
            notes.append(f"the reset level after the wake at edge {start} in {folder} is not judged: "
                         f"{len(read)} reads before EN falls or the run ends, more than {window} wanted")
        else:
            levels = codes.interpolate(vcmi_times, vcmi_values, read)
            bias = settled_from(levels, settle_mv * 1e-3, window)
            wake["settled"] = bias is not None
            if bias is None:
                notes.append(f"the reset level after the wake at edge {start} in {folder} never stays "
                             f"within {settle_mv} mV for {window} cycles")
            else:
                wake |= {"bias_cycles": bias + 1, "vcmi_mv": float(levels[bias + window] * 1e3)}
        results.append(wake)
    return results, errors, len(flagged), notes


def wakeup(folder, settle_mv=2.0, window=20, runs=WAKEUP_RUNS):
    """Worst wake of every run: cycles to the first valid code, code error, reset-level settling."""
    figures, every_wake, errors, notes, flagged = {}, [], [], [], 0
    for subfolder, name in runs.items():
        results, run_errors, run_flagged, run_notes = wake_run(Path(folder) / subfolder, settle_mv, window)
        errors += run_errors
        notes += run_notes
        flagged += run_flagged
        for number, wake in enumerate(results, 1):
            every_wake.append(wake)
            figures |= {f"{key}_{name}{number}": value for key, value in wake.items() if key != "settled"}
    figures |= {"cycles": max(wake["cycles"] for wake in every_wake), "error_lsb": int(max(errors)),
                "valid_codes": flagged}
    judged = [wake for wake in every_wake if "settled" in wake]
    if not judged or not all(wake["settled"] for wake in judged):
        # startup has no figure: the row fails on its missing value, the others keep theirs
        return figures, notes + ["bias_cycles not printed: the reset level is not settled after every judged wake"]
    return figures | {"bias_cycles": max(wake["bias_cycles"] for wake in judged)}, notes


def settled_from(levels, tolerance, window):
    """First read from which the level stays within tolerance of its value window reads later, or None."""
    for first in range(len(levels) - window):
        span = levels[first:first + window + 1]
        if np.max(np.abs(span - levels[first + window])) <= tolerance:
            return first
    return None


# the held residue's slope is fitted over inputs of at least +-0.35 V
FIT_SPAN = 0.35


def stage_gain(folder, start, inputs, hold_delay=3.0e-9):
    """Held stage-1 residue of one input a cycle, from the first flip edge after start, and stage 2 behind it."""
    changes = vcd.read(Path(folder) / "phases.vcd", ["dclk", "dsample", "dflip", "drelease", "dhold"])
    flips = [time for time in vcd.edges(changes["dflip"]) if time >= start][:len(inputs)]
    if len(flips) < len(inputs):
        raise ValueError(f"only {len(flips)} flip edges after {start * 1e9:.1f} ns, {len(inputs)} wanted")
    holds = vcd.edges(changes["dhold"], rising=False)
    releases = vcd.edges(changes["drelease"])
    samples = vcd.edges(changes["dsample"], rising=False)
    times, values = waveform(Path(folder) / "residue.txt")
    input_times, input_values = waveform(Path(folder) / "input.txt")
    common_times, common_values = waveform(Path(folder) / "common.txt")
    second_times, second_values = waveform(Path(folder) / "residue2.txt")
    second_common_times, second_common_values = waveform(Path(folder) / "common2.txt")
    top_times, top_values = waveform(Path(folder) / "top.txt")
    at = lambda t, v, instant: float(codes.interpolate(t, v, [instant])[0])

    held, applied, moves, drifts, commons = {}, {}, [], {}, {}
    before, error, freeze, peak, second, second_commons = {}, {}, {}, {}, {}, {}
    for flip, wanted in zip(flips, inputs):
        sample = max(time for time in samples if time < flip)
        applied[wanted] = at(input_times, input_values, sample)
        if abs(applied[wanted] - wanted) > 1e-3:
            raise ValueError(f"the input sampled at {sample * 1e9:.2f} ns is {applied[wanted]:.4f} V, not {wanted} V")
        end = min(time for time in holds if time > flip)
        begin = flip + hold_delay
        if begin >= end:
            raise ValueError(f"the hold after {flip * 1e9:.2f} ns ends before it begins")
        held[wanted] = at(times, values, end)
        commons[wanted] = at(common_times, common_values, end)
        # the flip itself kicks the precharged outputs, so the first peak is sought from the release on
        release = min(time for time in releases if time > flip)
        moves.append(residue.ringback(times, values, release, begin))
        drifts[wanted] = residue.drift(times, values, begin, end)
        # just ahead of the release edge, once the flip and the DAC have settled
        before[wanted] = at(top_times, top_values, release - 50e-12)
        error[wanted] = at(top_times, top_values, end)
        freeze[wanted] = residue.freeze_time(times, values, release, end)
        peak[wanted] = times[residue.first_peak(times, values, release, end)] - release
        # stage 2 holds this residue's successor until stage 3 samples it
        later = [time for time in samples if time > end]
        if later:
            second[wanted] = at(second_times, second_values, later[0])
            second_commons[wanted] = at(second_common_times, second_common_values, later[0])

    # The gain is the slope of the held residue against the input, fitted with
    # the decision as a second term over the pairs; a chord adds back an ideal
    # DAC step, so the chords are printed beside it and judge nothing.
    pairs = {x: held[x] for x in held if -x in held}
    if max(pairs) < FIT_SPAN - 1e-9:
        raise ValueError(f"the pairs span +-{max(pairs)} V, not the +-{FIT_SPAN} V that the gain is fitted over")
    input_gain, dac_gain, offset = residue.fit(pairs)
    figures = {"gain": input_gain, "input_gain": input_gain, "dac_gain": dac_gain, "residue_offset_mv": 1000 * offset}
    gains = residue.chord_gains(pairs)
    figures |= {f"gain_{round(x * 1000)}mv": gain for x, gain in gains.items()}
    figures["chord_furthest"] = residue.furthest(gains.values(), 2.0)
    smallest = min(x for x in held if x > 0 and -x in held)
    figures["beta_a"] = residue.loop_gain((applied[smallest], applied[-smallest]), (before[smallest], before[-smallest]),
                                          (error[smallest], error[-smallest]), (held[smallest], held[-smallest]))
    figures["freeze_ns"] = 1e9 * max(freeze[x] for x in pairs)
    figures["first_peak_ns"] = 1e9 * peak[smallest]
    figures["ringback_mv"] = 1000 * max(moves)
    if 0.3 not in drifts:
        raise ValueError("no 0.3 V input for the hold drift")
    figures["hold_drift_mv"] = 1000 * drifts[0.3]
    figures["residue_cm_v"] = sum(commons.values()) / len(commons)

    # stage 2 on the largest pair, whose stage-1 residues sit well clear of its thresholds
    largest = max(pairs)
    if largest not in second or -largest not in second:
        raise ValueError(f"stage 2 is not sampled after the +-{largest} V residues")
    span = held[largest] - held[-largest]
    stage_two = residue.decision(held[largest]) - residue.decision(held[-largest])
    figures["stage2_gain"] = (second[largest] - second[-largest] + stage_two * residue.VREF) / span
    figures["stage2_cm_v"] = (second_commons[largest] + second_commons[-largest]) / 2
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ammonite.post")
    parser.add_argument("bench", choices=["ramp", "supply", "threshold", "wakeup", "stage_gain"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--from", dest="start", default="0")
    parser.add_argument("--samples", type=int, default=128)
    parser.add_argument("--inputs", default="-0.35,-0.15,-0.05,0.05,0.15,0.35,0.3")
    args = parser.parse_args(argv)
    if args.bench == "ramp":
        figures = ramp(args.dir, number(args.start), args.samples)
    elif args.bench in ("supply", "threshold"):
        figures = supply(args.dir, number(args.start), args.samples)
    elif args.bench == "stage_gain":
        figures = stage_gain(args.dir, number(args.start), [float(word) for word in args.inputs.split(",")])
    else:
        figures, notes = wakeup(args.dir)
        for note in notes:
            print(f"note: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
