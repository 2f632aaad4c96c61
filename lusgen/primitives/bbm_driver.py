"""Break-before-make driver"""

from dataclasses import dataclass

from lusgen import kit
from lusgen.cell import Cell, label, paint, um
from lusgen.fingers import split_near
from lusgen.primitives import guard_ring as ring_primitive

GENERATOR = "lusgen.primitives.bbm_driver"
PORTS = ("D", "NH", "PH", "NL", "PL", "VDD", "VSS")

# device sizes in um
LENGTH = kit.MOS_5V_LMIN
OUTPUT_NFET_MIN = 0.5
LOGIC_NFET_MIN = kit.MOS_5V_WMIN

# Scaling rule. The output nfet grows by OUTPUT_PER_LOAD um per um of switch nfet gate above a
# fixed OUTPUT_BASE, and the logic nfet by LOGIC_PER_OUTPUT of the output above LOGIC_BASE,
# because the driver's own wiring is a fixed load. A width in proportion to the switch alone
# made the MSB's driver 0.6 ns faster than the LSB's on the extracted cells. The four values
# were chosen by trial on the extracted cells (doc/switches.md).
OUTPUT_BASE = 0.45
OUTPUT_PER_LOAD = 0.07
OUTPUT_PFET_RATIO = 2.5
LOGIC_BASE = 0.35
LOGIC_PER_OUTPUT = 0.3
LOGIC_PFET_RATIO = 5.0
LOAD_RANGE_UM = (kit.MOS_5V_WMIN, 1000.0)

# routing in um
VIA = 0.26
VIA_OVERLAP = 0.03
BAR = 0.32
GAP = 2.05
SLOT = {"n_drain": 0.35, "p_drain": 0.80, "p_gate": 1.25, "n_gate": 1.70}
DIFF_TO_RING = 0.8
CLEARANCE = 0.6
CHANNEL_CLEARANCE = 0.5
TRACKS = ("D", "DB", "FH", "FL", "NH", "NL", "PH", "PL")
OUTPUTS = ("NH", "PH", "NL", "PL")
TRACK_WIDTH = {"inner": 0.3, "output": 0.5}
TRACK_SPACING = {"inner": 0.2, "output": 0.4}
PIN_LENGTH = 1.0
RAIL_LABEL_LENGTH = 2.0


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def number(value):
    return f"{round(value, 6):g}"


@dataclass(frozen=True)
class Load:
    """Total switch gate width on each nfet output (NH, NL) and each pfet output (PH, PL)."""

    nfet_w: float
    pfet_w: float


@dataclass(frozen=True)
class Sizes:
    """Finger count and finger width of each kind of driver device."""

    output_n: tuple
    output_p: tuple
    logic_n: tuple
    logic_p: tuple


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    fingers: int
    width: float

    @property
    def model(self):
        return kit.NFET_5V if self.kind == "n" else kit.PFET_5V

    @property
    def rail(self):
        return "VSS" if self.kind == "n" else "VDD"

    def spice(self):
        total = self.width * self.fingers
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.rail} {self.model} "
                f"w={number(total)} l={number(LENGTH)} nf={self.fingers}")


def check_load(load):
    low, high = LOAD_RANGE_UM
    for name in ("nfet_w", "pfet_w"):
        value = getattr(load, name, None)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= high:
            raise ValueError(f"load {name} must be a gate width from {low} to {high} um, "
                             f"got {value!r}")
    return load


def check_caps(caps):
    for kind in ("n", "p"):
        value = caps.get(kind) if isinstance(caps, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 1.0:
            raise ValueError(f"finger cap of the {kind}fet must be at least 1 um, got {value!r}")
    return caps


def sizes(load, caps):
    """Output stages follow the switch gate width, and logic and feedback follow the outputs."""
    check_load(load)
    check_caps(caps)
    output_n = max(OUTPUT_NFET_MIN, OUTPUT_BASE + OUTPUT_PER_LOAD * load.nfet_w)
    logic_n = max(LOGIC_NFET_MIN, LOGIC_BASE + LOGIC_PER_OUTPUT * output_n)
    return Sizes(
        output_n=split_near(output_n, caps["n"], kit.MOS_5V_WMIN),
        output_p=split_near(OUTPUT_PFET_RATIO * output_n, caps["p"], kit.MOS_5V_WMIN),
        logic_n=split_near(logic_n, caps["n"], kit.MOS_5V_WMIN),
        logic_p=split_near(LOGIC_PFET_RATIO * logic_n, caps["p"], kit.MOS_5V_WMIN))


def inverter(name, a, y, n_size, p_size):
    return [(Transistor(f"{name}N", "n", y, a, "VSS", *n_size),
             Transistor(f"{name}P", "p", y, a, "VDD", *p_size))]


def nor2(name, early, late, y, n_size, p_size):
    """Two columns; the pfet of the late input sits next to the output."""
    middle = f"{y}_MID"
    return [(Transistor(f"{name}AN", "n", y, early, "VSS", *n_size),
             Transistor(f"{name}AP", "p", middle, early, "VDD", *p_size)),
            (Transistor(f"{name}BN", "n", y, late, "VSS", *n_size),
             Transistor(f"{name}BP", "p", y, late, middle, *p_size))]


def columns(load, caps):
    """Device pairs, nfet below pfet, in order along the row."""
    size = sizes(load, caps)
    output, logic = (size.output_n, size.output_p), (size.logic_n, size.logic_p)
    pairs = inverter("DB", "D", "DB", *logic)
    pairs += nor2("NL", "D", "FH", "NL", *output)
    pairs += inverter("PL", "NL", "PL", *output)
    pairs += inverter("FL", "PL", "FL", *logic)
    pairs += nor2("NH", "DB", "FL", "NH", *output)
    pairs += inverter("PH", "NH", "PH", *output)
    pairs += inverter("FH", "PH", "FH", *logic)
    return pairs


def half_width(fingers):
    return (fingers * kit.MOS_5V_FINGER_PITCH + kit.MOS_5V_DIFF_STRIP) / 2


def strip_x(centre, fingers, index):
    return centre - half_width(fingers) + kit.MOS_5V_DIFF_STRIP / 2 + index * kit.MOS_5V_FINGER_PITCH


def gate_x(centre, fingers, index):
    return strip_x(centre, fingers, index) + kit.MOS_5V_FINGER_PITCH / 2


def track_positions(base):
    """Centre of every channel track, the gate outputs wider and further apart."""
    centres = {}
    top = base
    previous = None
    for net in TRACKS:
        kind = "output" if net in OUTPUTS else "inner"
        if previous is not None:
            top += max(TRACK_SPACING[kind], TRACK_SPACING[previous])
        centres[net] = top + TRACK_WIDTH[kind] / 2
        top += TRACK_WIDTH[kind]
        previous = kind
    return centres, top


def track_width(net):
    return TRACK_WIDTH["output" if net in OUTPUTS else "inner"]


class Drawing:
    """Painted shapes of the top cell, kept with their nets for bounds and checks."""

    def __init__(self, cell):
        self.cell = cell
        self.shapes = []

    def paint(self, layer, net, x0, y0, x1, y1):
        x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
        self.shapes.append((layer, net, (x0, y0, x1, y1)))
        self.cell.drawing += paint(kit.MAGIC[layer], x0, y0, x1, y1)

    def via(self, net, x, y):
        self.paint("via1", net, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


class Row:
    """A row of devices with diffusion from y = base, nfet pads above and pfet pads below."""

    def __init__(self, kind, base):
        self.kind = kind
        self.base = base
        self.ring_middle = None

    def diff_top(self, device):
        return self.base + device.width

    def gate_bar(self, device):
        """Metal 1 over the generator's gate pads, kept a spacing away from the strips."""
        spacing = kit.RULES["metal1_spacing"]
        if self.kind == "n":
            bottom = self.diff_top(device) + spacing
            return bottom, bottom + BAR
        top = self.base - spacing
        return top - BAR, top

    def bar_y(self, device, level):
        middle = self.base + device.width / 2
        if self.kind == "n":
            return middle
        return middle - device.width / 5 if level == "out" else middle + device.width / 5

    def origin_y(self, device):
        offset = kit.MOS_5V_GEOMETRY[self.kind]["diff_offset"]
        middle = self.base + device.width / 2
        return middle + offset if self.kind == "n" else middle - offset


def place_device(drawing, row, device, centre, left_gap, right_gap, verticals, middles):
    pads = "topc 1 botc 0" if device.kind == "n" else "topc 0 botc 1"
    drawing.cell.drawing += [
        "box 0 0 0 0",
        f"magic::gencell sky130::{device.model} {device.name}_draft w {number(device.width)} "
        f"l {number(LENGTH)} nf {device.fingers} guard 0 full_metal 1 {pads}",
        f"set definition [instance list celldef {device.name}_draft]",
        f"select cell {device.name}_draft",
        "delete",
        f"getcell $definition child 0 0 parent {um(snap(centre))} {um(snap(row.origin_y(device)))}",
        f"identify {device.name}",
        "select clear",
    ]

    # join the gate pads and drop a via for the vertical
    bar0, bar1 = row.gate_bar(device)
    via_x = left_gap + SLOT[f"{device.kind}_gate"]
    last_gate = gate_x(centre, device.fingers, device.fingers - 1) + LENGTH / 2
    drawing.paint("metal1", device.gate, via_x - VIA / 2, bar0, last_gate, bar1)
    drawing.via(device.gate, via_x, (bar0 + bar1) / 2)
    verticals.append((device.kind, device.gate, via_x, (bar0 + bar1) / 2))

    # tie strips to the rail, a stack bar or a drain bar
    for terminal, parity in ((device.source, 0), (device.drain, 1)):
        strips = [strip_x(centre, device.fingers, j) for j in range(device.fingers + 1) if j % 2 == parity]
        if terminal == device.rail:
            middle = row.base + device.width / 2
            for x in strips:
                drawing.paint("metal1", terminal, x - VIA / 2, min(middle, row.ring_middle),
                              x + VIA / 2, max(middle, row.ring_middle))
            continue
        level = "mid" if terminal.endswith("_MID") else "out"
        y = row.bar_y(device, level)
        for x in strips:
            drawing.paint("metal1", terminal, x - VIA / 2, y - BAR / 2, x + VIA / 2, y + BAR / 2)
            drawing.via(terminal, x, y)
        if level == "mid":
            middles.setdefault(terminal, []).extend((x, y) for x in strips)
            continue
        riser = right_gap + SLOT[f"{device.kind}_drain"]
        drawing.paint("metal2", terminal, strips[0] - VIA / 2, y - BAR / 2, riser + VIA / 2, y + BAR / 2)
        verticals.append((device.kind, terminal, riser, y))


def bbm_driver(name, load, caps, generator=GENERATOR):
    """A break-before-make driver for a transmission gate pair of the given gate load.

    caps holds the widest finger of each kind ("n" and "p") in um.
    """
    pairs = columns(load, caps)
    cell = Cell(name, PORTS, generator)
    for pair in pairs:
        for device in pair:
            cell.devices.append(device.spice())
    drawing = Drawing(cell)
    ring_width = ring_primitive.DEFAULT_WIDTH
    well_margin = ring_primitive.WELL_ENCLOSURE[True]

    # place columns along x
    centres = []
    cursor = GAP
    for nfet, pfet in pairs:
        half = max(half_width(nfet.fingers), half_width(pfet.fingers))
        centres.append((cursor + half, half))
        cursor += 2 * half + GAP
    inner_x0 = SLOT["p_gate"] - VIA / 2 - CLEARANCE
    inner_x1 = cursor - GAP + SLOT["p_drain"] + VIA / 2 + CLEARANCE

    # stack the rows: nfets, p-tap ring, channel, n-tap ring, pfets
    nfet_row = Row("n", 0.0)
    tallest_gate = max(nfet_row.gate_bar(nfet)[1] for nfet, _ in pairs)
    p_inner = (inner_x0, -DIFF_TO_RING, inner_x1, tallest_gate + CLEARANCE)
    nfet_row.ring_middle = p_inner[1] - ring_width / 2
    track_y, channel_top = track_positions(p_inner[3] + ring_width + CHANNEL_CLEARANCE)
    n_inner_y0 = channel_top + CHANNEL_CLEARANCE + ring_width
    pfet_row = Row("p", n_inner_y0 + CLEARANCE + BAR + kit.RULES["metal1_spacing"])
    widest_pfet = max(pfet.width for _, pfet in pairs)
    n_inner = (inner_x0, n_inner_y0, inner_x1, pfet_row.base + widest_pfet + DIFF_TO_RING)
    pfet_row.ring_middle = n_inner[3] + ring_width / 2

    # draw and strap every device
    verticals = []
    middles = {}
    for (nfet, pfet), (centre, half) in zip(pairs, centres):
        left_gap = centre - half - GAP
        right_gap = centre + half
        place_device(drawing, nfet_row, nfet, centre, left_gap, right_gap, verticals, middles)
        place_device(drawing, pfet_row, pfet, centre, left_gap, right_gap, verticals, middles)
    for net, points in middles.items():
        xs = [x for x, _ in points]
        y = points[0][1]
        drawing.paint("metal2", net, min(xs) - VIA / 2, y - BAR / 2, max(xs) + VIA / 2, y + BAR / 2)

    # run each vertical to its track in the channel
    for kind, net, x, y in verticals:
        target = track_y[net]
        if kind == "n":
            drawing.paint("metal2", net, x - VIA / 2, y - BAR / 2, x + VIA / 2, target + BAR / 2)
        else:
            drawing.paint("metal2", net, x - VIA / 2, target - BAR / 2, x + VIA / 2, y + BAR / 2)
        drawing.via(net, x, target)

    # draw the tracks, ports out to the edges
    bounds = (inner_x0 - ring_width - well_margin, p_inner[1] - ring_width,
              inner_x1 + ring_width + well_margin, n_inner[3] + ring_width + well_margin)
    edge_left, edge_right = snap(bounds[0]), snap(bounds[2])
    for net in TRACKS:
        xs = [x for _, vnet, x, _ in verticals if vnet == net]
        left = edge_left if net == "D" else min(xs) - VIA / 2 - VIA_OVERLAP
        right = edge_right if net in OUTPUTS else max(xs) + VIA / 2 + VIA_OVERLAP
        y0, y1 = snap(track_y[net] - track_width(net) / 2), snap(track_y[net] + track_width(net) / 2)
        drawing.paint("metal1", net, left, y0, right, y1)
        if net in PORTS:
            at = left if net == "D" else right - PIN_LENGTH
            pin = (snap(at), y0, snap(at + PIN_LENGTH), y1)
            cell.drawing += label(net, kit.MAGIC["metal1"], *pin, port=PORTS.index(net) + 1)
            cell.pins[net] = ("metal1",) + pin
        else:
            cell.drawing += label(net, kit.MAGIC["metal1"], snap(left), y0, snap(right), y1)

    # guard rings as their own cells
    for ring_name, inner, tap in ((f"{name}_ptap_ring", p_inner, "p"), (f"{name}_ntap_ring", n_inner, "n")):
        cell.place(ring_primitive.guard_ring(ring_name, tuple(snap(v) for v in inner), tap,
                                             thick_oxide=True, generator=generator))

    # label the rails on the ring metal at the right, where the switch sits
    rails = {
        "VDD": (inner_x1 - RAIL_LABEL_LENGTH, n_inner[3], inner_x1, n_inner[3] + ring_width),
        "VSS": (inner_x1 - RAIL_LABEL_LENGTH, p_inner[1] - ring_width, inner_x1, p_inner[1]),
    }
    for net, rect in rails.items():
        rect = tuple(snap(v) for v in rect)
        drawing.paint("metal1", net, *rect)
        cell.drawing += label(net, kit.MAGIC["metal1"], *rect, port=PORTS.index(net) + 1)
        cell.pins[net] = ("metal1",) + rect

    cell.bounds = tuple(snap(v) for v in bounds)
    cell.shapes = drawing.shapes
    return cell
