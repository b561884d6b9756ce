# ============================================================================
# size/compare.py
# A fresh solve against the committed sizes file, figure by unit
# ============================================================================

import math
import re

from grats.size.equations import SizeError

SUFFIX = re.compile(r"_(um2|um|mv|v|a|ohm|hz|f|db|deg|pct|ratio)$")

# figures whose unit is not in their name
KEY_UNITS = {
    "vdd": "v", "vhv": "v", "needed_by": "um",
    "difference": "share", "i_ls_sag": "share", "i_ls_sigma": "share", "nominal_spread": "share",
    "driver_current_share": "share", "series_pair_ron_rel": "share", "i_ls_current_sigma": "share",
    "gm_id_max": "ratio", "gm_id_limit": "ratio",
}


class CompareError(SizeError):
    """A missing, extra or unreadable key, or a figure without a unit: the files cannot be compared."""


def unit_of(path, siblings):
    """Unit of the figure at path: the nearest key that names one, or the quantity of a check row."""
    for depth, key in enumerate(reversed(path)):
        if not isinstance(key, str):
            continue
        if depth == 0 and key in ("equation", "ngspice") and isinstance(siblings.get("quantity"), str):
            key = siblings["quantity"]
        if key in KEY_UNITS:
            return KEY_UNITS[key]
        match = SUFFIX.search(key)
        if match:
            return match[1]
    return None


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def compare_value(committed, fresh, path, siblings, tolerances, found):
    where = "/".join(str(key) for key in path)
    if isinstance(committed, dict) or isinstance(fresh, dict):
        if not (isinstance(committed, dict) and isinstance(fresh, dict)):
            raise CompareError(f"{where}: a table in one file only")
        if set(committed) != set(fresh):
            raise CompareError(f"{where}: keys {', '.join(sorted(set(committed) ^ set(fresh)))} are in one file only")
        for key in sorted(committed):
            compare_value(committed[key], fresh[key], path + [key], committed, tolerances, found)
    elif isinstance(committed, list) or isinstance(fresh, list):
        if not (isinstance(committed, list) and isinstance(fresh, list)):
            raise CompareError(f"{where}: a list in one file only")
        if len(committed) != len(fresh):
            found.append(f"{where}: {len(committed)} against {len(fresh)} entries")
            return
        for k, (one, other) in enumerate(zip(committed, fresh)):
            compare_value(one, other, path + [k], siblings, tolerances, found)
    elif is_number(committed) and is_number(fresh) and not (isinstance(committed, int) and isinstance(fresh, int)):
        unit = unit_of(path, siblings)
        if unit is None:
            raise CompareError(f"{where}: a figure without a unit")
        if unit not in tolerances:
            raise CompareError(f"{where}: no tolerance for the unit {unit}")
        relative_pct, floor = tolerances[unit]
        if not (math.isfinite(committed) and math.isfinite(fresh)):
            found.append(f"{where}: {committed} against {fresh}")
            return
        limit = max(relative_pct / 100 * max(abs(committed), abs(fresh)), floor)
        if abs(committed - fresh) > limit:
            found.append(f"{where}: {committed:.6g} against {fresh:.6g} {unit}, over {limit:.3g} {unit}")
    elif type(committed) is not type(fresh) or committed != fresh:
        found.append(f"{where}: {committed!r} against {fresh!r}")


def compare(kit, committed, fresh):
    """Differences over the kit's tolerance for each figure's unit."""
    found = []
    compare_value(committed, fresh, [], {}, kit.SIZE["tolerances"], found)
    return found
