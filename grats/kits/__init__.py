# ============================================================================
# kits/__init__.py
# Kits that Grats accepts
# ============================================================================

import importlib

KITS = {"sky130A": "sky130A", "ihp-sg13g2": "ihp_sg13g2"}


class KitError(ValueError):
    pass


def load(name):
    if name not in KITS:
        raise KitError(f"unknown kit '{name}' (known: {', '.join(KITS)})")
    return importlib.import_module(f"grats.kits.{KITS[name]}")
