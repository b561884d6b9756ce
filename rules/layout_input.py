# ============================================================================
# layout_input.py
# Reading a rule script's input layout
# ============================================================================

import sys
from pathlib import Path

import klayout.db as db


def fail(name, message):
    print(f"{name}: {message}", file=sys.stderr)
    sys.exit(2)


def open_top(name, path, top_name):
    """(layout, top cell); any input that cannot be read ends with exit 2."""
    if not Path(path).is_file():
        fail(name, f"no such file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        fail(name, f"cannot read {path} ({str(error).splitlines()[0]})")
    if top_name is not None:
        if not layout.has_cell(top_name):
            fail(name, f"{path} has no cell {top_name}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if not tops:
        fail(name, f"{path} has no top cell")
    if len(tops) > 1:
        fail(name, f"{path} has {len(tops)} top cells, name one with --top")
    return layout, tops[0]
