# ==============================================================================
# wakeup.py    both transients of the wake-up bench, and their figures
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import post

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "wakeup.sp"
FIXTURE = ROOT / "benches" / "fixture.spice"
LOGIC = ROOT / "build" / "rtl" / "conv_ctrl.vvp"
HELD_STOP = "332n"

FAILED = re.compile(r"(?m)^\s*((Error|ERROR|Fatal)\b|error:)|Timestep too small|simulation\(s\) aborted|"
                    r"Message: .*(failed to|cannot open|mismatched)|meas\w*\s+\w+\s+\S+.*failed!")


def replace_once(text, pattern, replacement, what):
    result, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise ValueError(f"{DECK.name}: {what} found {count} times, once wanted")
    return result


def fixture_text():
    """The fixture with its paths made absolute and without the leaf netlists, which signoff supplies."""
    text = FIXTURE.read_text()
    text = replace_once(text, r"^\.include \.\./spice/leaves\.spice\n", "", "the leaf netlists")
    return re.sub(r"(?m)^\.include \.\./", f".include {ROOT}/", text)


def decks(header, netlist):
    """(supply, held) decks: the bench with the corner's header, the cells under test and the held settings."""
    text = DECK.read_text()
    text = re.sub(r"(?m)^\.lib .*\n", "", text)
    text = replace_once(text, r"^\.param vdd=.*\n", f".include {header}\n.include {netlist}\n", "the default supply")
    text = replace_once(text, r"^\.include \$ROOT/benches/fixture\.spice\n", lambda _: fixture_text(), "the fixture")
    text = replace_once(text, r'sim_args=\["\$ROOT/build/rtl/conv_ctrl\.vvp"\]', 'sim_args=["./conv_ctrl.vvp"]',
                        "the logic")
    held = replace_once(text, r"^\.param held=0 ", ".param held=1 ", "the held switch")
    held = replace_once(held, r"^(\.tran \S+ )\S+( .*)$", rf"\g<1>{HELD_STOP}\g<2>", "the transient")
    return text, held


def simulate(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    # ngspice lowers the case of a path in sim_args, so the logic is linked beside the deck
    link = folder / "conv_ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(LOGIC)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or FAILED.search(log):
        raise RuntimeError(f"ngspice failed in {folder}; see run.log")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ammonite.wakeup")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    work = Path(args.dir)
    supply, held = decks(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    simulate(work / "supply", supply)
    simulate(work / "held", held)
    figures, notes = post.wakeup(work)
    for note in notes:
        print(f"note: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
