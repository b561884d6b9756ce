# ============================================================================
# ron_post.py
# Second computation of the ron bench's figures
# ============================================================================

import sys

from grats import figures

NAMES = ["ron_max_ohm", "flatness_pct", "state_ok"]


def compute(folder):
    _, (source, row, col, mid, drive) = figures.read_wrdata(folder / "ron_points.txt", 5, rows=9)
    return figures.ron_figures(source, row, col, mid, drive)


if __name__ == "__main__":
    sys.exit(figures.post("ron_post", NAMES, compute))
