# ------------------------------------------------------------------------------
# routegrid.py : units and box checks of the grid router
# ------------------------------------------------------------------------------

import math

GRID_UM = 0.005
UNITS_PER_UM = 200

# ==============================================================================
# Units and input checks
# ==============================================================================

def as_number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{what} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{what} must be finite, got {value!r}")
    return float(value)


def to_units(value, what, mode="exact", scale=UNITS_PER_UM):
    scaled = as_number(value, what) * scale
    nearest = round(scaled)
    if abs(scaled - nearest) < 1e-6:
        return nearest
    if mode == "exact":
        raise ValueError(f"{what} = {value} um is off the {1 / scale:g} um grid")
    return math.floor(scaled) if mode == "down" else math.ceil(scaled)


def checked_positive(value, what):
    if as_number(value, what) <= 0:
        raise ValueError(f"{what} must be positive, got {value}")
    return value


def box_to_units(box, what, mode, scale=UNITS_PER_UM):
    try:
        x0, y0, x1, y1 = box
    except (TypeError, ValueError):
        raise ValueError(f"{what}: a box is (x0, y0, x1, y1), got {box!r}") from None
    for value in (x0, y0, x1, y1):
        as_number(value, what)
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"{what}: box {tuple(box)} is empty or inverted")

    # obstacles grow onto the grid, pins shrink onto it
    if mode == "nearest":
        result = tuple(round(value * scale) for value in (x0, y0, x1, y1))
    else:
        low, high = ("down", "up") if mode == "out" else ("up", "down")
        result = (to_units(x0, what, low, scale), to_units(y0, what, low, scale),
                  to_units(x1, what, high, scale), to_units(y1, what, high, scale))
    if result[2] <= result[0] or result[3] <= result[1]:
        raise ValueError(f"{what}: box {tuple(box)} holds no area on the {GRID_UM} um grid")
    return result


def to_um(units):
    return round(units * 5 / 1000, 3)


def box_to_um(box):
    return tuple(to_um(v) for v in box)
