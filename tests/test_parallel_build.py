# ============================================================================
# test_parallel_build.py
# SG13G2 builds at once, each in its own process
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROUNDS = 12
AT_ONCE = 4


def geometry(path):
    """Merged polygons per (layer, datatype) and the labels of a GDS file."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(top.begin_shapes_rec(index)).merged()
        texts = sorted((t.string, t.x, t.y) for t in db.Texts(top.begin_shapes_rec(index)).each())
        shapes[(info.layer, info.datatype)] = (sorted(str(p) for p in region.each()), texts)
    return shapes


def launch(out):
    return subprocess.Popen([sys.executable, "-m", "grats.cli", "build", "--kit", "ihp-sg13g2",
                             "--ports", "4x4", "--out", str(out)],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def test_sg13g2_builds_at_once_agree(tmp_path):
    failures, outs = [], []
    for round_number in range(ROUNDS):
        batch = [tmp_path / f"r{round_number}b{k}" for k in range(AT_ONCE)]
        processes = [launch(out) for out in batch]
        for out, process in zip(batch, processes):
            output, _ = process.communicate()
            if process.returncode != 0:
                failures.append(f"{out.name}: exit {process.returncode}: {output.strip().splitlines()[-1:]}")
            else:
                outs.append(out)
    print(f"{len(failures)} of {ROUNDS * AT_ONCE} builds failed")
    assert not failures, "\n".join(failures)

    first = outs[0]
    netlist = (first / "spice" / "tswitch.spice").read_text()
    shapes = geometry(first / "gds" / "tswitch.gds")
    assert shapes, "the first build wrote no geometry"
    for out in outs[1:]:
        assert (out / "spice" / "tswitch.spice").read_text() == netlist, f"{out.name}: another netlist"
        assert geometry(out / "gds" / "tswitch.gds") == shapes, f"{out.name}: other geometry"


def test_pcell_library_leaves_no_scratch_folder(tmp_path):
    script = ("import tempfile, os; tempfile.tempdir = os.environ['SCRATCH']\n"
              "from grats.layout import sg13g2; sg13g2.pcell_library()\n"
              "assert tempfile.tempdir == os.environ['SCRATCH']\n")
    done = subprocess.run([sys.executable, "-c", script], env={**os.environ, "SCRATCH": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert list(Path(tmp_path).iterdir()) == []
