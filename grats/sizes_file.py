# ============================================================================
# sizes_file.py
# Reader of the sizes file written by grats size
# ============================================================================

import json
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "grats size (grats/size), generated file, do not edit"


class SizeError(ValueError):
    pass


def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"no {what} file {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SizeError(f"{path} is not readable JSON ({error})") from None


def load_sizes(kit_name, path=None):
    """The committed sizes file of a kit, or None where the kit has none."""
    path = Path(path) if path else ROOT / "sizes" / f"{kit_name}.json"
    if not path.is_file():
        return None
    data = read_json(path, "sizes")
    if data.get("generator") != GENERATOR or data.get("kit") != kit_name:
        raise SizeError(f"{path} was not written by grats size for {kit_name}")
    return data
