"""Command line: abbrix gmid | size | views | build --kit KIT."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import AbbrixError, flow


def _sweeps(result: dict) -> str:
    verb = "reused" if result.get("reused") else "made"
    return f"gm/ID tables: {result['runs']} ngspice runs {verb}, sweeps took {result['seconds']:.1f} s"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="abbrix")
    parser.add_argument("command", choices=("gmid", "size", "views", "build"))
    parser.add_argument("--kit", required=True)
    parser.add_argument("--root", type=Path, default=Path.cwd())
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--no-layout", action="store_true")
    args = parser.parse_args(argv)
    root = args.root.resolve()

    try:
        if args.command == "gmid":
            print(_sweeps(flow.tables(root, args.kit, args.workers)))
        elif args.command == "size":
            sizing = flow.size(root, args.kit)
            kit, _ = flow.load_spec(root, args.kit)
            flow.write_views(root, args.kit, sizing, layout=False)
            flow.save_sizing(flow.build_dir(root, kit) / "sizing.json", sizing)
            _summary(sizing)
        elif args.command == "views":
            kit, _ = flow.load_spec(root, args.kit)
            sizing = flow.load_sizing(flow.build_dir(root, kit) / "sizing.json")
            for path in flow.write_views(root, args.kit, sizing, layout=not args.no_layout):
                print(f"wrote {path.relative_to(root)}")
        else:
            result = flow.build(root, args.kit, args.workers, layout=not args.no_layout)
            print(_sweeps(result["sweeps"]))
            _summary(result["sizing"])
            for path in result["written"]:
                print(f"wrote {path.relative_to(root)}")
            print(f"build of {args.kit} took {result['seconds']:.1f} s")
    except AbbrixError as error:
        print(f"abbrix: {error}", file=sys.stderr)
        return 1
    return 0



def _summary(sizing) -> None:
    point = sizing.points[sizing.worst]
    print(f"sized: worst gain {point.gain_db:.2f} dB predicted at {sizing.worst}, "
          f"half M3 and M4 {min(sizing.fault_db.values()):.2f} dB")
    if sizing.simulated:
        print(f"simulated at {sizing.simulated['corner']}: {sizing.simulated['clean']:.2f} dB clean, "
              f"{sizing.simulated['half_second_pair']:.2f} dB with M3 and M4 halved")
    for note in sizing.notes:
        print(f"predicted miss: {note}")
