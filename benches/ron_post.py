# ============================================================================
# ron_post.py
# Second computation of the ron bench's figures
# ============================================================================

import os
import sys
from pathlib import Path

from grats import figures

NAMES = ["ron_max_ohm", "flatness_pct", "state_ok"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        _, (source, row, col, mid, drive) = figures.read_wrdata(folder / "ron_points.txt", 5, rows=9)
        script = figures.ron_figures(source, row, col, mid, drive)
        deck = figures.deck_values(folder / "run.log", NAMES)
    except figures.FigureError as error:
        print(f"ron_post: {error}", file=sys.stderr)
        return 1
    for name in NAMES:
        print(f"{name} = {script[name]:.6g}")
    problems = figures.disagreements(deck, script)
    for problem in problems:
        print(f"ron_post: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
