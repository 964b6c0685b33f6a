"""Prints the figures of one run of a bench from its folder $SIGNOFF_DIR: python3 benches/post.py BENCH."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from abbrix import AbbrixError, decide, energy, poweron, stress  # noqa: E402


def figures(measure):
    return lambda folder: [f"{name} = {value:.6g}" for name, value in measure(folder).items()]


def peak(folder):
    found = stress.measure(folder)
    return [f"vmax_v = {found.volts:.6g}", f"note: the largest is across {found.probe}, at {found.time * 1e9:.4g} ns"]


BENCHES = {"poweron": figures(poweron.measure), "energy": figures(energy.measure), "stress": peak,
           "decide": figures(decide.measure)}


def main(arguments) -> int:
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"post: name one bench of {', '.join(BENCHES)}", file=sys.stderr)
        return 1
    name = arguments[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        lines = BENCHES[name](Path(folder))
    except AbbrixError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
