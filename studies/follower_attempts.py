#!/usr/bin/env python3
# ============================================================================
# studies/follower_attempts.py
# The recorded attempts at the follower's input stage: linearised offset at tt
# and the H table with the loop bench at every point of grats size
# ============================================================================

"""Usage: studies/follower_attempts.py ATTEMPT.json OUT [--base SIZES] [--what lin|h|both]

ATTEMPT.json holds device entries (W um, L um, fingers) that replace those of the base sizes file.
The attempts of Sizing of the SKY130 cell, section 9 ran on the sizes of commit ed7667c:
git show ed7667c:sizes/sky130A.json > build/base_sizes.json.
"""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from grats import kits, spread  # noqa: E402
from grats.size import driver as size_driver  # noqa: E402
from grats.sizes_file import load_sizes  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/follower_attempts.py")
    parser.add_argument("attempt")
    parser.add_argument("out")
    parser.add_argument("--base", help="sizes file to change (default: the committed sizes)")
    parser.add_argument("--what", choices=("lin", "h", "both"), default="both")
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args(argv)
    kit = kits.load("sky130A")
    sizes = json.loads(Path(args.base).read_text()) if args.base else load_sizes("sky130A")
    attempt = json.loads(Path(args.attempt).read_text())
    for name, (width, length, fingers) in attempt["devices"].items():
        if name not in sizes["driver"]["devices"]:
            print(f"follower_attempts: no device {name} in the base sizes", file=sys.stderr)
            return 1
        sizes["driver"]["devices"][name] = {"w_um": width, "l_um": length, "nf": fingers}
    out = Path(args.out)
    if args.what in ("lin", "both"):
        print(spread.table(spread.linearised(kit, sizes, out / "linear_tt", jobs=args.jobs), {}))
    if args.what in ("h", "both"):
        table = size_driver.check_driver(kit, sizes, out / "headroom", args.jobs)
        print("\n".join(size_driver.h_report(table)))
        for name, row in table.items():
            print(f"{name:8} phase margin {row['phase_margin_min_deg']:.1f} deg, loop gain "
                  f"{row['h3_gain_min_db']:.1f} dB, largest f_u {row['unity_max_hz'] / 1e6:.2f} MHz, "
                  f"{len(row['loop_disagreements'])} disagreements of the two openings")
            for line in row["loop_disagreements"]:
                print(f"         {line}")
        failures = size_driver.h_failures(table)
        print("\n".join(failures) or "no H inequality missed and the openings agree")
        return 1 if failures else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
