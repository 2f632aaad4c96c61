"""Unit poly-resistor array"""

from dataclasses import dataclass

from lusgen import kit
from lusgen.cell import Cell, label, paint, um
from lusgen.primitives import guard_ring as ring_primitive

GENERATOR = "lusgen.primitives.resistor_array"

# The least body length (lmin) that the Magic device generators of the kit's poly resistors take
MIN_LENGTH_UM = 0.5
LENGTH_GRID_UM = 0.01

# A stub carries a via1 of 0.26 um inside its 0.1 um inset, and stays under the 3 um at
# which metal1 counts as wide, because a wide dummy tie beside another one breaks met1.3a
# where both meet the ring.
STUB_MIN_UM = 0.46
STUB_MAX_UM = 2.8


@dataclass(frozen=True)
class Unit:
    role: str
    top: str
    bottom: str


@dataclass(frozen=True)
class ArrayGeometry:
    spacing: float = kit.RULES["resistor_to_poly"]
    track_width: float = 1.0
    track_spacing: float = 0.4
    track_gap: float = 1.2
    ring_clearance: float = 1.0
    port_overhang: float = 1.5


def strip_height(length):
    return length + 2 * kit.RESISTOR_BODY_DELTA_UM + 2 * kit.RESISTOR_HEAD_UM


def check_unit_size(device, width, length):
    """The unit's kit name, or an error naming the size that the array cannot draw."""
    model = kit.resistor_name(device, width)
    if length < MIN_LENGTH_UM:
        raise ValueError(f"{model}: length {length:g} um is under the generator's least {MIN_LENGTH_UM} um")
    if abs(round(length / LENGTH_GRID_UM) * LENGTH_GRID_UM - length) > 1e-9:
        raise ValueError(f"{model}: length {length:g} um is off the {LENGTH_GRID_UM} um drawing grid")
    return model


def stub_span(column, pitch, width, inset=0.05):
    """Left and right edge of the metal1 stub on a strip, centred on it."""
    stub = min(max(width - 2 * inset, STUB_MIN_UM), STUB_MAX_UM)
    middle = column * pitch + width / 2
    return middle - stub / 2, middle + stub / 2


def check_units(units, ports, ground):
    if not units:
        raise ValueError("a resistor array needs at least one unit")
    nets = {unit.top for unit in units} | {unit.bottom for unit in units}
    for port in ports:
        if port not in nets and port != ground:
            raise ValueError(f"port {port} is on no unit")
    for unit in units:
        if unit.top == unit.bottom:
            raise ValueError(f"unit {unit.role} has both ends on {unit.top}")
    top_nets = {unit.top for unit in units}
    bottom_nets = {unit.bottom for unit in units}
    both = sorted(top_nets & bottom_nets)
    if both:
        raise ValueError(f"nets {both} reach both ends of the row; give each net one side")


def assign_tracks(columns, side):
    """One track per net on a side, in order of each net's leftmost pin."""
    nets = {}
    for column, unit in columns:
        net = unit.top if side == "top" else unit.bottom
        nets.setdefault(net, []).append(column)
    order = sorted(nets, key=lambda net: (min(nets[net]), net))
    return [(net, nets[net]) for net in order]


def resistor_array(name, units, ports, device="res_high_po", width=1.41, length=245.0,
                   dummies=2, ground="VSS", geometry=ArrayGeometry(), generator=GENERATOR):
    """A row of identical strips with end dummies, metal 2 tracks per net and a p-tap ring."""
    model = check_unit_size(device, width, length)
    if dummies < 0:
        raise ValueError(f"dummies per end must not be negative, got {dummies}")
    check_units(units, ports, ground)
    cell = Cell(name, ports, generator)

    # order the row: dummies, units, dummies
    row = [None] * dummies + list(units) + [None] * dummies
    pitch = width + geometry.spacing
    height = strip_height(length)
    columns = [(index, unit) for index, unit in enumerate(row) if unit is not None]

    # netlist
    for index, unit in columns:
        cell.devices.append(f"XR{index} {unit.top} {unit.bottom} {ground} {model} l={length:g}")
    for index, unit in enumerate(row):
        if unit is None:
            cell.devices.append(f"XD{index} {ground} {ground} {ground} {model} l={length:g}")

    # strips from the kit's generator
    for index in range(len(row)):
        x = index * pitch
        cell.drawing += [
            f"box {um(x)} 0um {um(x)} 0um",
            f"magic::gencell sky130::{model} R{index} w {width} l {length:g} "
            "guard 0 nx 1 snake 0 full_metal 1",
        ]

    # tracks above and below the row
    pitch_track = geometry.track_width + geometry.track_spacing
    top_tracks = assign_tracks(columns, "top")
    bottom_tracks = assign_tracks(columns, "bottom")
    top_base = height + geometry.track_gap
    bottom_base = -geometry.track_gap - geometry.track_width
    row_right = (len(row) - 1) * pitch + width
    ring_x0 = -geometry.ring_clearance
    ring_x1 = row_right + geometry.ring_clearance
    ring_y1 = top_base + len(top_tracks) * pitch_track + geometry.ring_clearance
    ring_y0 = bottom_base - (len(bottom_tracks) - 1) * pitch_track - geometry.ring_clearance
    edge_left = ring_x0 - ring_primitive.DEFAULT_WIDTH - geometry.port_overhang
    edge_right = ring_x1 + ring_primitive.DEFAULT_WIDTH + geometry.port_overhang
    centre = row_right / 2
    via_inset = 0.1
    head_middle = kit.RESISTOR_HEAD_UM / 2

    for side, tracks in (("top", top_tracks), ("bottom", bottom_tracks)):
        for number, (net, pins) in enumerate(tracks):
            if side == "top":
                y0 = top_base + number * pitch_track
            else:
                y0 = bottom_base - number * pitch_track
            y1 = y0 + geometry.track_width
            left = min(pins) * pitch
            right = max(pins) * pitch + width
            if net in ports:
                if (left + right) / 2 < centre:
                    left = edge_left
                else:
                    right = edge_right

            # draw the track, then a stub and via from each pin
            cell.drawing += paint(kit.MAGIC["metal2"], left, y0, right, y1)
            for column in pins:
                x0, x1 = stub_span(column, pitch, width)
                if side == "top":
                    cell.drawing += paint(kit.MAGIC["metal1"], x0, height - head_middle, x1, y1)
                else:
                    cell.drawing += paint(kit.MAGIC["metal1"], x0, y0, x1, head_middle)
                cell.drawing += paint(kit.MAGIC["via1"], x0 + via_inset, y0 + via_inset,
                                      x1 - via_inset, y1 - via_inset)

            # name the net on its track
            if net in ports:
                at = left if left == edge_left else right - geometry.port_overhang
                cell.drawing += label(net, kit.MAGIC["metal2"], at, y0, at + geometry.port_overhang,
                                      y1, port=ports.index(net) + 1)
                cell.pins[net] = ("metal2", at, y0, at + geometry.port_overhang, y1)
            else:
                cell.drawing += label(net, kit.MAGIC["metal2"], left, y0, right, y1)

    # tie both heads of each dummy to the ring
    for index, unit in enumerate(row):
        if unit is None:
            x0, x1 = stub_span(index, pitch, width)
            cell.drawing += paint(kit.MAGIC["metal1"], x0, height - head_middle, x1, ring_y1 + 0.1)
            cell.drawing += paint(kit.MAGIC["metal1"], x0, ring_y0 - 0.1, x1, head_middle)

    # guard ring as its own cell
    ring = ring_primitive.guard_ring(f"{name}_ring", (ring_x0, ring_y0, ring_x1, ring_y1), "p")
    cell.place(ring)
    ring_width = ring_primitive.DEFAULT_WIDTH
    if ground in ports:
        ground_box = (ring_x0 - ring_width, ring_y0, ring_x0, ring_y1)
        cell.drawing += paint(kit.MAGIC["metal1"], *ground_box)
        cell.drawing += label(ground, kit.MAGIC["metal1"], *ground_box, port=ports.index(ground) + 1)
        cell.pins[ground] = ("metal1",) + ground_box
    cell.bounds = (edge_left, ring_y0 - ring_width, edge_right, ring_y1 + ring_width)
    return cell
