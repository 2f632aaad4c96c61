"""Area estimate of the block"""

from lusgen import kit
from lusgen.blocks.switches import switch_cell, switch_size, termination_cell
from lusgen.primitives import resistor_array
from lusgen.sizing.resistor import BITS, DUMMIES_PER_END

# routing allowance of the resistor row, and the channel beside each switch column
TRACKS_AND_RING_UM = 30.0
CHANNEL_UM = 15.0


def drawn_cells(switch, caps):
    """Box of every switch cell as the generator draws it, bit 0 to n-1 and the termination."""
    found = []
    for bit, entry in enumerate(switch["bits"]):
        cell = switch_cell(f"sw_bit{bit}", switch_size(entry, switch["l"]), caps)
        found.append((f"sw_bit{bit}", entry["units"], cell))
    found.append(("sw_term", switch["term"]["units"],
                  termination_cell("sw_term", switch_size(switch["term"], switch["l"]))))
    cells = []
    for name, units, cell in found:
        x0, y0, x1, y1 = cell.bounds
        transistors = sum(int(line.split("nf=")[1].split()[0]) for line in all_devices(cell))
        cells.append({"name": name, "units": units, "width_um": x1 - x0, "height_um": y1 - y0,
                      "area_um2": (x1 - x0) * (y1 - y0), "transistors": transistors})
    return cells


def all_devices(cell):
    lines = list(cell.devices)
    for child in cell.subcells:
        lines += all_devices(child)
    return [line for line in lines if "nf=" in line]


def block_area(width, length, limits, switch, caps, bits=BITS):
    """Bounding box of the resistor row with the drawn switch cells stacked in columns beside it."""
    strips = 3 * bits + 1 + 2 * DUMMIES_PER_END
    pitch = width + kit.RULES["resistor_to_poly"]
    row_width = (strips - 1) * pitch + width
    height = resistor_array.strip_height(length) + TRACKS_AND_RING_UM

    # switch cells bit 0 to n-1, then the termination, in as many columns as needed
    cells = drawn_cells(switch, caps)
    columns = [[]]
    for cell in cells:
        if columns[-1] and sum(entry["height_um"] for entry in columns[-1]) + cell["height_um"] > height:
            columns.append([])
        columns[-1].append(cell)

    column_widths = [max(cell["width_um"] for cell in column) for column in columns]
    block_width = row_width + CHANNEL_UM * len(columns) + sum(column_widths)
    block_height = max(height, max(sum(cell["height_um"] for cell in column) for column in columns))
    area = block_width * block_height
    limit = limits["rows"]["area"]["max"]
    return {"strips": strips, "pitch_um": pitch, "width_um": row_width, "height_um": height,
            "row_area_um2": row_width * height, "cells": cells, "columns": len(columns),
            "column_widths_um": column_widths,
            "switch_area_um2": sum(cell["area_um2"] for cell in cells),
            "transistors": sum(cell["transistors"] for cell in cells),
            "block_width_um": block_width, "block_height_um": block_height,
            "area_um2": area, "limit_um2": limit, "margin_um2": limit - area}
