"""Area estimate of the block"""

import math

from lusgen import kit
from lusgen.primitives import resistor_array
from lusgen.sizing.resistor import BITS, DUMMIES_PER_END

# routing allowance of the resistor row
TRACKS_AND_RING_UM = 30.0

# area estimate of the switch and driver cells
DEVICE_ROW_UM = 2.4
FINGER_END_UM = 1.0
RING_UM = 2.5
CHANNEL_UM = 15.0
DRIVER_CHANNEL_UM = 10.0
DRIVER_FANOUT = 4
DRIVER_CORE_FINGERS = 12
DRIVER_FINGER_W = 1.0


def switch_cell(units, sides, unit):
    """Estimated box of a switch cell drawn with its fingers along the column."""
    along = units * kit.MOS_5V_FINGER_PITCH + 2 * FINGER_END_UM + 2 * RING_UM
    across = sides * (unit["nfet_w"] + unit["pfet_w"] + 2 * DEVICE_ROW_UM) + 4 * RING_UM
    return along, across


def driver_cell(units, unit, along):
    """Estimated box of a bit's driver placed beside its switch cell, as long as the cell."""
    output_w = 2 * units * (unit["nfet_w"] + unit["pfet_w"]) / DRIVER_FANOUT
    fingers = DRIVER_CORE_FINGERS + math.ceil(output_w / DRIVER_FINGER_W - 1e-9)
    area = fingers * kit.MOS_5V_FINGER_PITCH * (DRIVER_FINGER_W + DEVICE_ROW_UM)
    return fingers, area, area / along + 2 * RING_UM


def block_area(width, length, limits, unit, bits=BITS):
    """Bounding box of the resistor row with the switch and driver columns beside it."""
    strips = 3 * bits + 1 + 2 * DUMMIES_PER_END
    pitch = width + kit.RULES["resistor_to_poly"]
    row_width = (strips - 1) * pitch + width
    height = resistor_array.strip_height(length) + TRACKS_AND_RING_UM

    # switch cells bit 0 to n-1, then the termination, stacked in as many columns as needed
    cells = []
    for bit in range(bits):
        along, across = switch_cell(2 ** bit, 2, unit)
        fingers, driver_area, driver_across = driver_cell(2 ** bit, unit, along)
        cells.append({"name": f"bit {bit}", "units": 2 ** bit, "along_um": along,
                      "across_um": across, "driver_fingers": fingers,
                      "driver_area_um2": driver_area, "driver_across_um": driver_across})
    along, across = switch_cell(1, 1, unit)
    cells.append({"name": "termination", "units": 1, "along_um": along, "across_um": across,
                  "driver_fingers": 0, "driver_area_um2": 0.0, "driver_across_um": 0.0})
    columns = [[]]
    for cell in cells:
        if columns[-1] and sum(entry["along_um"] for entry in columns[-1]) + cell["along_um"] > height:
            columns.append([])
        columns[-1].append(cell)

    column_widths = [max(cell["across_um"] for cell in column) + DRIVER_CHANNEL_UM
                     + max(cell["driver_across_um"] for cell in column) for column in columns]
    block_width = row_width + CHANNEL_UM * len(columns) + sum(column_widths)
    block_height = max(height, max(sum(cell["along_um"] for cell in column) for column in columns))
    area = block_width * block_height
    limit = limits["rows"]["area"]["max"]
    return {"strips": strips, "pitch_um": pitch, "width_um": row_width, "height_um": height,
            "row_area_um2": row_width * height, "cells": cells, "columns": len(columns),
            "switch_column_um": max(cell["across_um"] for cell in cells),
            "driver_column_um": max(cell["driver_across_um"] for cell in cells),
            "switch_area_um2": sum(cell["along_um"] * cell["across_um"] for cell in cells),
            "driver_area_um2": sum(cell["driver_area_um2"] for cell in cells),
            "block_width_um": block_width, "block_height_um": block_height,
            "area_um2": area, "limit_um2": limit, "margin_um2": limit - area}
