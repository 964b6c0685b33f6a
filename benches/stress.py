"""Prints the largest device voltage of one run of benches/stress.sp, from its folder $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from abbrix import AbbrixError, stress  # noqa: E402


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("stress: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        peak = stress.measure(Path(folder))
    except AbbrixError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(f"vmax_v = {peak.volts:.6g}")
    print(f"note: the largest is across {peak.probe}, at {peak.time * 1e9:.4g} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
