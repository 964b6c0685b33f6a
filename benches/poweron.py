"""Prints the power-on figures of one run of benches/poweron.sp, from its folder $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from abbrix import AbbrixError, poweron  # noqa: E402


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("poweron: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = poweron.measure(Path(folder))
    except AbbrixError as error:
        print(f"poweron: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
