# ============================================================================
# ngspice.py
# Batch ngspice runs and their printed values
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

PRINTED = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def model_lib(kit):
    return os.path.expandvars(kit.MODEL_LIB)


def lib_line(kit, process):
    """The .lib line of the switch models at a process corner (tt, ss, ff, sf, fs)."""
    section = getattr(kit, "MODEL_SECTIONS", {}).get(process, process)
    return f".lib {model_lib(kit)} {section}"


def lib_lines(kit, process):
    """.lib lines of the low- and high-voltage devices."""
    lines = [lib_line(kit, process)]
    if hasattr(kit, "MODEL_LIB_HV"):
        section = kit.MODEL_SECTIONS.get(process, process)
        lines.append(f".lib {os.path.expandvars(kit.MODEL_LIB_HV)} {section}")
    return lines


FAILED = re.compile(r"^\s*Error|error:|could not find|simulation\(s\) aborted", re.I)


def run(deck, folder, kit, timeout=300, name="deck.sp"):
    """Run one deck in its own folder, on one thread; returns the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(kit.SPICEINIT + ["set num_threads=1"]) + "\n")
    (folder / name).write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=os.environ | {"OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice timed out after {timeout} s in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    if done.returncode != 0 or failed(log):
        raise SimulationError(f"ngspice failed in {folder}:\n{log[-2000:]}")
    return log


def failed(log):
    """An error line of ngspice, or None."""
    return next((line.strip() for line in log.splitlines() if FAILED.search(line)), None)


def printed(log, names):
    """Values printed as 'name = number'; every name must appear and parse."""
    found = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise SimulationError(f"unreadable value in '{line.strip()}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"not printed: {', '.join(missing)}")
    return found
