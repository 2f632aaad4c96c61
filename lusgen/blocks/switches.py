"""Per-bit switch cells"""

from lusgen import kit
from lusgen.cell import Cell, label, paint, um
from lusgen.primitives.bbm_driver import Load, bbm_driver
from lusgen.primitives.switch_pair import SwitchSize, switch_pair

GENERATOR = "lusgen.blocks.switches"
GATES = ("NH", "PH", "NL", "PL")
COLUMN_WIDTH = 0.5
COLUMN_PITCH = 0.9
VIA = 0.3
JOG = 0.5


def switch_size(entry, length):
    """The drawn fingers of one transmission gate, from its entry in the sizing."""
    return SwitchSize(int(entry["nfet_fingers"]), float(entry["nfet_w"]),
                      int(entry["pfet_fingers"]), float(entry["pfet_w"]), float(length))


def finger_caps(sizing):
    caps = sizing["switch"]["finger_cap_um"]
    return {"n": float(caps["n"]), "p": float(caps["p"])}


def place(cell, child, x, y):
    """Place child with its lower-left bound at (x, y), and return the offset of its origin."""
    dx, dy = x - child.bounds[0], y - child.bounds[1]
    cell.place(child, dx, dy)
    return dx, dy


def via_at(layer, x, y):
    return paint(kit.MAGIC[layer], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def free_level(low, high, taken, step=0.05):
    """The lowest level from low to high at least a jog and a spacing from every taken one."""
    count = int((high - low) / step) + 1
    for number in range(max(count, 0)):
        level = low + number * step
        if all(abs(level - other) >= JOG + 0.3 for other in taken):
            return level
    return None


def switch_cell(name, size, caps, sides=("H", "L"), generator=GENERATOR):
    """A switch pair of the given size with its break-before-make driver at the left.

    Gate signals leave the driver on metal 1, climb metal 2 columns between the two cells and
    reach the pair's metal 2 gate pins on metal 3, so no two routes share a layer where they cross.
    """
    load = Load(size.nfet_w * size.nfet_fingers, size.pfet_w * size.pfet_fingers)
    driver = bbm_driver(f"{name}_driver", load, caps)
    pair = switch_pair(f"{name}_pair", size, sides=sides)
    ports = ["D", "VREFH", "VREFL", "LEG", "VDD", "VSS"]
    cell = Cell(name, ports, generator)
    cell.devices.append(f"Xdriver D NH PH NL PL VDD VSS {driver.name}")
    cell.devices.append(f"Xpair NH PH NL PL VREFH VREFL LEG VDD VSS {pair.name}")

    # driver at the origin, pair to its right beyond the supply risers and routing columns
    driver_dx, driver_dy = place(cell, driver, 0.0, 0.0)
    driver_right = driver.bounds[2] + driver_dx
    risers = {"VDD": driver_right + 0.8, "VSS": driver_right + 2.0}
    first_column = driver_right + 3.2
    pair_left = first_column + len(GATES) * COLUMN_PITCH + 0.5
    pair_dx, pair_dy = place(cell, pair, pair_left, 0.0)

    # gate routes
    for number, net in enumerate(GATES):
        layer, x0, y0, x1, y1 = Cell.placed_pin(driver.pins[net], driver_dx, driver_dy)
        if layer != "metal1":
            raise ValueError(f"driver pin {net} is on {layer}, the routing expects metal1")
        column = first_column + number * COLUMN_PITCH
        start_y = (y0 + y1) / 2
        _, px0, py0, px1, py1 = Cell.placed_pin(pair.pins[net], pair_dx, pair_dy)
        end_y = (py0 + py1) / 2
        cell.drawing += paint(kit.MAGIC["metal1"], x0, start_y - JOG / 2, column + COLUMN_WIDTH,
                              start_y + JOG / 2)
        cell.drawing += via_at("via1", column + COLUMN_WIDTH / 2, start_y)
        cell.drawing += paint(kit.MAGIC["metal2"], column, min(start_y, end_y) - JOG / 2,
                              column + COLUMN_WIDTH, max(start_y, end_y) + JOG / 2)
        cell.drawing += via_at("via2", column + COLUMN_WIDTH / 2, end_y)
        cell.drawing += paint(kit.MAGIC["metal3"], column, end_y - JOG / 2, px1, end_y + JOG / 2)
        cell.drawing += via_at("via2", (px0 + px1) / 2, end_y)
        cell.drawing += label(net, kit.MAGIC["metal3"], column, end_y - JOG / 2,
                              column + COLUMN_WIDTH, end_y + JOG / 2)

    # supplies: driver ring, metal 3 riser, metal 1 into the pair's ring tab
    jog_levels = [(Cell.placed_pin(driver.pins[net], driver_dx, driver_dy)[2]
                   + Cell.placed_pin(driver.pins[net], driver_dx, driver_dy)[4]) / 2 for net in GATES]
    for net, riser in risers.items():
        _, x0, y0, x1, y1 = Cell.placed_pin(driver.pins[net], driver_dx, driver_dy)
        start_y = (y0 + y1) / 2
        _, tx0, ty0, tx1, ty1 = Cell.placed_pin(pair.pins[net], pair_dx, pair_dy)
        end_y = free_level(ty0 + 0.6, ty1 - 0.6, jog_levels + [start_y])
        if end_y is None:
            raise ValueError(f"{net} route finds no level on its ring tab clear of the gate routes")
        cell.drawing += paint(kit.MAGIC["metal1"], x0, start_y - JOG / 2, riser + COLUMN_WIDTH,
                              start_y + JOG / 2)
        cell.drawing += paint(kit.MAGIC["metal1"], riser, end_y - JOG / 2, tx1, end_y + JOG / 2)
        cell.taps[net] = (riser + COLUMN_WIDTH / 2, min(start_y, end_y), max(start_y, end_y))
        for y in (start_y, end_y):
            cell.drawing += via_at("via1", riser + COLUMN_WIDTH / 2, y)
            cell.drawing += paint(kit.MAGIC["metal2"], riser, y - JOG / 2, riser + COLUMN_WIDTH,
                                  y + JOG / 2)
            cell.drawing += via_at("via2", riser + COLUMN_WIDTH / 2, y)
        cell.drawing += paint(kit.MAGIC["metal3"], riser, min(start_y, end_y) - JOG / 2,
                              riser + COLUMN_WIDTH, max(start_y, end_y) + JOG / 2)

    # ports on the children's pins
    for net, child, dx, dy in (("D", driver, driver_dx, driver_dy),
                               ("VREFH", pair, pair_dx, pair_dy),
                               ("VREFL", pair, pair_dx, pair_dy),
                               ("LEG", pair, pair_dx, pair_dy),
                               ("VDD", pair, pair_dx, pair_dy),
                               ("VSS", pair, pair_dx, pair_dy)):
        layer, x0, y0, x1, y1 = Cell.placed_pin(child.pins[net], dx, dy)
        cell.drawing += paint(kit.MAGIC[layer], x0, y0, x1, y1)
        cell.drawing += label(net, kit.MAGIC[layer], x0, y0, x1, y1, port=ports.index(net) + 1)
        cell.pins[net] = (layer, x0, y0, x1, y1)
    cell.bounds = (driver.bounds[0] + driver_dx, min(0.0, pair.bounds[1] + pair_dy),
                   pair.bounds[2] + pair_dx,
                   max(driver.bounds[3] + driver_dy, pair.bounds[3] + pair_dy))
    return cell


def termination_cell(name, size, generator=GENERATOR):
    """The always-on gate to VREFL of the termination leg, gates tied by the level above."""
    return switch_pair(name, size, sides=("L",), generator=generator)
