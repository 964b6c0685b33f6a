"""Prints the energy figures of one run of benches/energy.sp, from its folder $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from abbrix import AbbrixError, energy  # noqa: E402


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("energy: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = energy.measure(Path(folder))
    except AbbrixError as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
