# ============================================================================
# ac_post.py
# S-parameters and second computation of the ac bench's figures
# ============================================================================

import sys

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


def compute(folder):
    frequency, on = runs(folder, "on")
    frequency_off, off = runs(folder, "off")
    if len(frequency_off) != len(frequency) or not (frequency_off == frequency).all():
        raise figures.FigureError("the ON and OFF runs have different frequency grids")
    return figures.ac_figures(frequency, on, off)


if __name__ == "__main__":
    sys.exit(figures.post("ac_post", NAMES, compute))
