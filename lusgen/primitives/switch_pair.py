"""Transmission-gate switch pair"""

from dataclasses import dataclass

from lusgen import kit
from lusgen.cell import Cell, label, paint, um
from lusgen.primitives import guard_ring as ring_primitive

GENERATOR = "lusgen.primitives.switch_pair"

# routing in um
RAIL_WIDTH = 0.5
RAIL_SPACING = 0.4
DIFF_TO_RAIL = 0.6
STRIP_WIDTH = 0.36
BAR_HEIGHT = 0.17
PAD_HALF = 0.25
TRACK_OFFSET = 0.8
VIA1 = 0.26
VIA2 = 0.3
RING_MARGIN = 0.8
RING_SIDE = 2.0
RING_GAP = 1.5
DEVICE_GAP = 2.0
STRAP_WIDTH = 0.6
STRAP_PITCH = 1.4
STRAP_CLEARANCE = 1.0
PORT_STUB = 2.0
PIN_LENGTH = 0.6


@dataclass(frozen=True)
class SwitchSize:
    """Finger count and finger width of each device of one transmission gate."""

    nfet_fingers: int
    nfet_w: float
    pfet_fingers: int
    pfet_w: float
    l: float

    def fingers(self, kind):
        return self.nfet_fingers if kind == "n" else self.pfet_fingers

    def width(self, kind):
        return self.nfet_w if kind == "n" else self.pfet_w


def device_line(name, kind, drain, gate, source, body, size):
    model = kit.NFET_5V if kind == "n" else kit.PFET_5V
    fingers = size.fingers(kind)
    return (f"X{name} {drain} {gate} {source} {body} {model} "
            f"w={round(size.width(kind) * fingers, 6):g} l={size.l:g} nf={fingers}")


def device_frame(kind, width, pads_up, centre):
    """Diffusion span and gate-pad centre of a kit thick-oxide device drawn about centre."""
    offset = kit.MOS_5V_GEOMETRY[kind]["diff_offset"]
    pad = kit.MOS_5V_GEOMETRY[kind]["pad_offset"]
    sign = 1 if pads_up else -1
    low = centre - width / 2 - sign * offset
    high = centre + width / 2 - sign * offset
    return (low, high), centre + sign * (width / 2 + pad)


def check_parameters(size, sides):
    if not sides or len(set(sides)) != len(sides) or any(side not in ("H", "L") for side in sides):
        raise ValueError(f"switch sides must be drawn from H and L, got {sides}")
    for kind in ("n", "p"):
        fingers = size.fingers(kind)
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise ValueError(f"a switch device needs at least one finger, got {fingers!r}")
    if size.l < kit.MOS_5V_LMIN or min(size.nfet_w, size.pfet_w) < kit.MOS_5V_WMIN:
        raise ValueError(f"switch size {size} is under the thick-oxide minimum")


class Layout:
    """Drawing state: rails per net, gate pins and the cell."""

    def __init__(self, cell, size):
        self.cell = cell
        self.size = size
        self.pitch = kit.MOS_5V_FINGER_PITCH
        self.rails = {}
        self.gates = {}

    def paint(self, layer, x0, y0, x1, y1):
        self.cell.drawing += paint(kit.MAGIC[layer], x0, y0, x1, y1)

    def span(self, kind, x0):
        return x0 + self.size.fingers(kind) * self.pitch

    def device(self, name, kind, x0, pads_up, centre):
        model = kit.NFET_5V if kind == "n" else kit.PFET_5V
        x = (x0 + self.span(kind, x0)) / 2
        self.cell.drawing += [
            "box 0 0 0 0",
            f"magic::gencell sky130::{model} {name}_draft w {self.size.width(kind):g} "
            f"l {self.size.l:g} nf {self.size.fingers(kind)} "
            f"guard 0 full_metal 1 topc {int(pads_up)} botc {int(not pads_up)}",
            f"set definition [instance list celldef {name}_draft]",
            f"select cell {name}_draft",
            "delete",
            f"getcell $definition child 0 0 parent {um(x)} {um(centre)}",
            f"identify {name}",
            "select clear",
        ]

    def rail(self, net, x0, x1, y0):
        self.rails.setdefault(net, []).append((x0, x1, y0, y0 + RAIL_WIDTH))

    def strips(self, kind, x0, diff, rails_by_parity):
        """Join each source and drain strip to the rail of its net, via 1 at the crossing."""
        middle = (diff[0] + diff[1]) / 2
        for j in range(self.size.fingers(kind) + 1):
            low, high = rails_by_parity[j % 2]
            x = x0 + j * self.pitch
            self.paint("metal1", x - STRIP_WIDTH / 2, min(middle, low), x + STRIP_WIDTH / 2,
                       max(middle, high))
            centre = (low + high) / 2
            self.paint("via1", x - VIA1 / 2, centre - VIA1 / 2, x + VIA1 / 2, centre + VIA1 / 2)

    def gate(self, net, kind, x0, pad_centre, track_centre):
        """Metal 1 bar over the gate pads, down or up to its track and onto metal 2 there."""
        right = self.span(kind, x0) - self.pitch / 2 + 0.2
        self.paint("metal1", x0 - 1.3, pad_centre - BAR_HEIGHT / 2, right,
                   pad_centre + BAR_HEIGHT / 2)
        low, high = sorted((pad_centre, track_centre))
        self.paint("metal1", x0 - 1.3, low - PAD_HALF, x0 - 0.7, high + PAD_HALF)
        self.paint("via1", x0 - 1.13, track_centre - VIA1 / 2, x0 - 0.87, track_centre + VIA1 / 2)
        self.gates[net] = (x0 - 0.7, track_centre)


def row(layout, kind, sides, origins, y, pads_low):
    """One row of devices of a kind, H at the left; returns its top and rail levels.

    Each device's source strips go to its reference rail next to the diffusion and its drain
    strips to the LEG rail beyond it. The gate pads face away from the rails, and the second
    device's gate drops to a track of its own so that both gates leave at the left.
    """
    width = layout.size.width(kind)
    tracks = {side: number for number, side in enumerate(sides)}
    geometry = kit.MOS_5V_GEOMETRY[kind]
    if pads_low:
        first_track = y + RING_MARGIN + PAD_HALF
        pad = first_track + TRACK_OFFSET * (len(sides) - 1)
        centre = pad + width / 2 + geometry["pad_offset"]
        diff, pad = device_frame(kind, width, False, centre)
        near = diff[1] + DIFF_TO_RAIL
        far = near + RAIL_WIDTH + RAIL_SPACING
        top = far + RAIL_WIDTH + RING_MARGIN
        track_of = {side: pad - TRACK_OFFSET * tracks[side] for side in sides}
    else:
        far = y + RING_MARGIN
        near = far + RAIL_WIDTH + RAIL_SPACING
        low = near + RAIL_WIDTH + DIFF_TO_RAIL
        centre = low + width / 2 + geometry["diff_offset"]
        diff, pad = device_frame(kind, width, True, centre)
        track_of = {side: pad + TRACK_OFFSET * tracks[side] for side in sides}
        top = max(track_of.values()) + PAD_HALF + RING_MARGIN

    for side in sides:
        x0 = origins[side]
        name = f"{kind.upper()}{side}"
        layout.device(name, kind, x0, not pads_low, centre)
        layout.strips(kind, x0, diff, ((near, near + RAIL_WIDTH), (far, far + RAIL_WIDTH)))
        layout.gate(name, kind, x0, pad, track_of[side])
    return top, near, far


def switch_pair(name, size, sides=("H", "L"), generator=GENERATOR):
    """Transmission gates to VREFH (H) and VREFL (L), drawn as a few wide fingers per device.

    The NMOS row sits in a p-tap ring on VSS and the PMOS row above it in an n-well with an
    n-tap ring on VDD. VREFH meets on a metal 3 strap at the left, LEG and VREFL at the right.
    """
    check_parameters(size, sides)
    sides = tuple(side for side in ("H", "L") if side in sides)
    gates = [f"{kind}{side}" for side in sides for kind in ("N", "P")]
    refs = [f"VREF{side}" for side in sides]
    ports = gates + refs + ["LEG", "VDD", "VSS"]
    cell = Cell(name, ports, generator)
    for side in sides:
        cell.devices.append(device_line(f"N{side}", "n", "LEG", f"N{side}", f"VREF{side}", "VSS", size))
        cell.devices.append(device_line(f"P{side}", "p", "LEG", f"P{side}", f"VREF{side}", "VDD", size))
    layout = Layout(cell, size)
    pitch = kit.MOS_5V_FINGER_PITCH
    widest = max(size.nfet_fingers, size.pfet_fingers) * pitch

    # devices of each side share an x origin in both rows
    origins = {}
    x = 0.0
    for side in sides:
        origins[side] = x
        x += widest + DEVICE_GAP
    device_right = x - DEVICE_GAP

    # NMOS row, then the PMOS row above it
    ring_width = ring_primitive.DEFAULT_WIDTH
    n_top, n_near, n_far = row(layout, "n", sides, origins, 0.0, pads_low=True)
    p_bottom = n_top + 2 * ring_width + RING_GAP
    p_top, p_near, p_far = row(layout, "p", sides, origins, p_bottom, pads_low=False)
    regions = [("p", 0.0, n_top), ("n", p_bottom, p_top)]

    # guard rings as subcells, each with its supply label on the left side
    left = -RING_SIDE
    right = device_right + RING_SIDE
    for number, (tap, y0, y1) in enumerate(regions):
        ring = ring_primitive.guard_ring(f"{name}_ring{number}", (left, y0, right, y1), tap,
                                         thick_oxide=True)
        cell.place(ring)
        net = ring.ports[0]
        tab = (left - ring_width, y0, left, y1)
        cell.drawing += paint(kit.MAGIC["metal1"], *tab)
        cell.drawing += label(net, kit.MAGIC["metal1"], *tab, port=ports.index(net) + 1)
        cell.pins[net] = ("metal1",) + tab

    # straps: VREFH at the left, then VREFL and LEG at the right
    left_strap = left - ring_width - STRAP_CLEARANCE - STRAP_WIDTH
    right_straps = {}
    x = right + ring_width + STRAP_CLEARANCE
    for net in [ref for ref in refs if ref != "VREFH"] + ["LEG"]:
        right_straps[net] = x
        x += STRAP_PITCH
    strap_x = dict(right_straps)
    if "VREFH" in refs:
        strap_x["VREFH"] = left_strap

    # rails of each row, run out to their straps
    for near, far in ((n_near, n_far), (p_near, p_far)):
        for side in sides:
            x0 = origins[side] - 0.3
            x1 = origins[side] + widest + 0.3
            net = f"VREF{side}"
            if net == "VREFH":
                layout.rail(net, strap_x[net], x1, near)
            else:
                layout.rail(net, x0, strap_x[net] + STRAP_WIDTH, near)
        layout.rail("LEG", origins[sides[0]] - 0.3, strap_x["LEG"] + STRAP_WIDTH, far)

    for net, spans in layout.rails.items():
        x0 = strap_x[net]
        for rail_x0, rail_x1, y0, y1 in spans:
            layout.paint("metal2", rail_x0, y0, rail_x1, y1)
            middle = (y0 + y1) / 2
            layout.paint("via2", x0 + (STRAP_WIDTH - VIA2) / 2, middle - VIA2 / 2,
                         x0 + (STRAP_WIDTH + VIA2) / 2, middle + VIA2 / 2)
        y_low = min(span[2] for span in spans)
        y_high = max(span[3] for span in spans)
        layout.paint("metal3", x0, y_low, x0 + STRAP_WIDTH, y_high)
        cell.drawing += label(net, kit.MAGIC["metal3"], x0, y_low, x0 + STRAP_WIDTH, y_high,
                              port=ports.index(net) + 1)
        cell.pins[net] = ("metal3", x0, y_low, x0 + STRAP_WIDTH, y_high)

    # gate tracks on metal 2 out through the rings to the left edge
    edge = left_strap - PORT_STUB
    for net in gates:
        end, centre = layout.gates[net]
        layout.paint("metal2", edge, centre - PAD_HALF, end, centre + PAD_HALF)
        port_box = (edge, centre - PAD_HALF, edge + PIN_LENGTH, centre + PAD_HALF)
        cell.drawing += label(net, kit.MAGIC["metal2"], *port_box, port=ports.index(net) + 1)
        cell.pins[net] = ("metal2",) + port_box

    cell.bounds = (edge, -ring_width, x - STRAP_PITCH + STRAP_WIDTH, p_top + ring_width)
    return cell
