# ============================================================================
# ac_post.py
# S-parameters and second computation of the ac bench's figures
# ============================================================================

import os
import sys
from pathlib import Path

from grats import figures

NAMES = ["isolation_db", "isolation_mid_db", "bw_mhz", "bw_lower_bound"]


def runs(folder, state):
    frequency, columns = None, []
    for port in (1, 2):
        scale, voltages = figures.read_wrdata(folder / f"ac_{state}_{port}.txt", 3, complex_values=True)
        if frequency is not None and (len(scale) != len(frequency) or not (scale == frequency).all()):
            raise figures.FigureError(f"ac_{state}_{port}.txt has another frequency grid")
        frequency = scale
        columns.append(voltages)
    return frequency, columns


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        frequency, on = runs(folder, "on")
        frequency_off, off = runs(folder, "off")
        if len(frequency_off) != len(frequency) or not (frequency_off == frequency).all():
            raise figures.FigureError("the ON and OFF runs have different frequency grids")
        script = figures.ac_figures(frequency, on, off)
        deck = figures.deck_values(folder / "run.log", NAMES)
    except figures.FigureError as error:
        print(f"ac_post: {error}", file=sys.stderr)
        return 1
    for name in NAMES:
        print(f"{name} = {script[name]:.6g}")
    problems = figures.disagreements(deck, script)
    for problem in problems:
        print(f"ac_post: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
