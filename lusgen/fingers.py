"""Finger split of wide devices"""

import math

# a finger of odd 5 nm steps would put its centre off the grid, so widths step by 10 nm
GRID_UM = 0.01


def grid_units(width_um, grid_um=GRID_UM):
    """The width in grid steps; a width off the grid is refused."""
    units = round(width_um / grid_um)
    if units < 1 or abs(units * grid_um - width_um) > 1e-9:
        raise ValueError(f"width {width_um!r} um is not a whole number of {grid_um} um grid steps")
    return units


def split_exact(total_um, cap_um, grid_um=GRID_UM):
    """Fewest fingers no wider than cap_um whose widths on the grid add up to exactly total_um."""
    if not cap_um > 0:
        raise ValueError(f"finger cap {cap_um!r} um must be positive")
    units = grid_units(total_um, grid_um)
    least = max(1, math.ceil(total_um / cap_um - 1e-9))
    for count in range(least, units + 1):
        if units % count == 0:
            return count, round(units // count * grid_um, 6)
    raise ValueError(f"width {total_um} um cannot be split into fingers under {cap_um} um")


def split_near(total_um, cap_um, minimum_um, grid_um=GRID_UM):
    """Fewest fingers no wider than cap_um, each on the grid and at least minimum_um wide.

    The drawn total lies within one grid step per finger of total_um.
    """
    if not cap_um > 0 or cap_um < minimum_um:
        raise ValueError(f"finger cap {cap_um!r} um must be at least the minimum {minimum_um} um")
    wanted = max(total_um, minimum_um)
    count = max(1, math.ceil(wanted / cap_um - 1e-9))
    width = max(minimum_um, round(wanted / count / grid_um) * grid_um)
    return count, round(min(width, cap_um), 6)
