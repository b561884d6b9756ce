# ============================================================================
# layout/__init__.py
# Grid helpers shared by the kits' drawing code
# ============================================================================

GRID = 5


def snap(value, grid=GRID):
    return int(round(value / grid)) * grid


def cuts(start, stop, size, space, grid=GRID):
    """Cut positions (low edges) centred in [start, stop] at the densest pitch."""
    count = (stop - start + space) // (size + space)
    if count < 1:
        raise ValueError(f"no room for a {size} nm cut in {stop - start} nm")
    span = count * size + (count - 1) * space
    first = snap(start + (stop - start - span) / 2, grid)
    return [first + i * (size + space) for i in range(count)]
