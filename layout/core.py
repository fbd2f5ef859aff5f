import os
import sys
from pathlib import Path

# divider devices: kind, width and length in um, fingers
DIVIDER = {
    "pull_up": ("pmos", 14.0, 0.13, 4),
    "sense": ("nmos", 10.0, 0.13, 2),
    "regen": ("nmos", 8.0, 0.13, 2),
    "hold": ("nmos", 0.3, 0.13, 1),
}

# switch quad devices, coupling capacitor side and bias resistor width and length, in um
SWITCH = ("nmos", 40.0, 0.13, 8)
CG = 32.0
RB = (1.0, 12.5)

# driver stages from the input, nmos then pmos: kind, finger width and length in um, fingers
DRIVER = {
    "a": (("nmos", 1.0, 0.13, 8), ("pmos", 1.0, 0.13, 8)),
    "b": (("nmos", 1.0, 0.13, 6), ("pmos", 1.0, 0.13, 9)),
    "c": (("nmos", 1.5, 0.13, 8), ("pmos", 1.5, 0.13, 12)),
    "d": (("nmos", 2.0, 0.13, 12), ("pmos", 3.0, 0.13, 12)),
}

# input buffer, one side: stages by input net as in DRIVER, the hold switch, then the coupling
# capacitor's side and the feedback resistor's width and length in um
INPUT = {
    "a": (("nmos", 3.0, 0.13, 8), ("pmos", 3.0, 0.13, 16)),
    "b": (("nmos", 1.0, 0.13, 8), ("pmos", 1.0, 0.13, 16)),
    "c": (("nmos", 2.0, 0.13, 5), ("pmos", 2.0, 0.13, 10)),
    "hold": ("nmos", 0.3, 0.13, 1),
    "cap": 25.0,
    "feedback": (0.5, 19.0),
}

PHASES = ("ip", "qp", "qn", "in")

kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "NWell": (31, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

layout = db.Layout()
layout.dbu = 0.001
footprints = {}
drains = {}


def layer(name):
    return layout.layer(*LAYERS[name])


def box(cell, name, left, bottom, right, top):
    cell.shapes(layer(name)).insert(db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))


def via(cell, x, y, lower, upper, bare=(), columns=1, rows=1):
    """Cuts from lower to upper metal at (x, y), with pads big enough for the minimum area rules
    on every metal but those in bare."""
    stack = layout.create_cell("via_stack", "SG13_dev",
                               {"b_layer": lower, "t_layer": upper, "vn_columns": columns, "vn_rows": rows})
    cell.insert(db.DCellInstArray(stack.cell_index(), db.DTrans(x, y)))
    first, last = METALS.index(lower), METALS.index(upper)
    for name in METALS[first:last + 1]:
        if name not in bare:
            box(cell, name, x - 0.24, y - 0.24, x + 0.24, y + 0.24)


def label(cell, name, net, x, y, size=0.3):
    number, _ = LAYERS[name]
    cell.shapes(layout.layer(number, 2)).insert(db.DBox(x - size, y - size, x + size, y + size))
    cell.shapes(layout.layer(number, 25)).insert(db.DText(net, db.DTrans(x, y)))


def shapes_of(cell, name):
    return sorted((shape.dbbox() for shape in cell.shapes(layer(name)).each()), key=lambda b: b.left)


# pitch of the three straps over a device
STRAP = 0.6


def transistor(kind, w, l, ng):
    """The kit's device with its fingers joined: even strips (a) on a bar below, odd strips (b)
    and the gates on bars above, each bar with a strap point of its own."""
    name = f"{kind}_{w:g}_{l:g}_{ng}".replace(".", "p")
    if layout.has_cell(name):
        return layout.cell(name), footprints[name]
    device = layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
    probe = layout.create_cell("probe")
    probe.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    probe.flatten(False)
    active = max(shapes_of(probe, "Activ"), key=lambda b: b.area())
    strips = sorted({(b.left, b.bottom, b.right, b.top) for b in shapes_of(probe, "Metal1")
                     if b.height() > active.height() / 2 or ng == 1})
    strips = [db.DBox(*b) for b in strips]
    gates = [db.DBox(*b) for b in sorted({(b.left, b.bottom, b.right, b.top) for b in shapes_of(probe, "GatPoly")})]
    probe.delete()

    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    height = active.top
    width = max(active.right, 3 * STRAP)
    a_bar = (-0.62, -0.26)
    b_bar = (height + 0.32, height + 0.68)
    g_bar = (height + 0.96, height + 1.32)
    for index, strip in enumerate(strips):
        if index % 2 == 0:
            box(cell, "Metal1", strip.left, a_bar[0], strip.right, 0)
        else:
            box(cell, "Metal1", strip.left, height, strip.right, b_bar[1])
    box(cell, "Metal1", 0, a_bar[0], width, a_bar[1])
    box(cell, "Metal1", strips[1].left, b_bar[0], width, b_bar[1])
    for gate in gates:
        box(cell, "GatPoly", gate.left, gate.top, gate.right, g_bar[0])
    ends = (gates[0].center().x - 0.16, gates[-1].center().x + 0.16)
    box(cell, "GatPoly", ends[0], g_bar[0] - 0.02, ends[1], g_bar[1] - 0.02)
    for gate in gates:
        middle = gate.center().x
        box(cell, "Cont", middle - 0.08, g_bar[0] + 0.09, middle + 0.08, g_bar[0] + 0.25)
    box(cell, "Metal1", min(0, ends[0]), g_bar[0], width, g_bar[1])

    drains[name] = [strip.center().x for strip in strips[1::2]]
    middle = lambda bar: (bar[0] + bar[1]) / 2  # noqa: E731
    ports = {"g": (width / 2 - STRAP, middle(g_bar)), "a": (width / 2, middle(a_bar)),
             "b": (width / 2 + STRAP, middle(b_bar))}
    footprints[name] = (width, height + 1.32, ports)
    return cell, footprints[name]


def tap(kind):
    name = f"{kind}_tap"
    if layout.has_cell(name):
        return layout.cell(name), footprints[name]
    size = "1u" if kind == "ntap1" else "0.78u"
    device = layout.create_cell(kind, "SG13_dev", {"w": size, "l": size})
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    middle = device.dbbox().center()
    footprints[name] = (device.dbbox().width(), device.dbbox().height(), {"t": (middle.x, middle.y)})
    return cell, footprints[name]


def dummy(kind, w, l):
    """One finger with gate, drain and source joined on its far side, for the end of a row."""
    device, (width, height, ports) = transistor(kind, w, l, 1)
    name = f"{device.name}_tied"
    if layout.has_cell(name):
        return layout.cell(name), footprints[name]
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    box(cell, "Metal1", width - 0.36, -0.62, width, height)
    footprints[name] = (width, height, ports)
    return cell, footprints[name]


def put(cell, device, x, lower, mirror=False, channel=1.6, gap=0.4):
    """The device below the channel, or flipped above it, with its bars towards the channel."""
    device, (width, height, _) = device
    y = -gap - height if lower else channel + gap + height
    code = {(True, False): db.DTrans.R0, (True, True): db.DTrans.M90,
            (False, False): db.DTrans.M0, (False, True): db.DTrans.R180}[lower, mirror]
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(code, x + (width if mirror else 0), y)))
    return (x, x + width, y)


def rails_and_gates(cell, placed, starts, channel=1.6, gap=0.4):
    """Sources strapped down or up to the rails from each placed device, and a gate strip across
    the channel left of each stage. Returns the inner edges of the vss and vdd straps."""
    vss_top = min(y - 0.62 for lower, (_, _, y) in placed if lower)
    vdd_bottom = max(y + 0.62 for lower, (_, _, y) in placed if not lower)
    for lower, (left, right, y) in placed:
        if lower:
            box(cell, "Metal1", left, vss_top - 0.5, right, y - 0.3)
        else:
            box(cell, "Metal1", left, y + 0.3, right, vdd_bottom + 0.5)
    for x in starts:
        box(cell, "Metal1", x - 0.6, -gap - 0.36, x + 0.1, -gap)
        box(cell, "Metal1", x - 0.6, channel + gap, x + 0.1, channel + gap + 0.36)
        box(cell, "Metal1", x - 0.6, -gap - 0.36, x - 0.2, channel + gap + 0.36)
    return vss_top, vdd_bottom


class Block:
    """A row of devices below a channel of one track for each net, and a mirrored row above it.
    Lower straps run on Metal2 and upper straps on Metal4, so the two rows never share a layer.
    A shield track lies between every two signal tracks. Rails are further tracks outside the rows."""

    def __init__(self, name, nets, shield="vss", pitch=0.9, width=0.4):
        self.cell = layout.create_cell(name)
        order = [shield]
        for net in nets:
            order += [net, shield]
        self.tracks = [(net, index * pitch) for index, net in enumerate(order)]
        self.shield = shield
        self.track_width = width
        self.span = [0.0, 0.0]
        self.bottom = 0.0
        self.rails = {}

    def top(self):
        return self.tracks[-1][1] + self.track_width / 2

    def track(self, net, side):
        if (net, side) in self.rails:
            return self.rails[net, side]
        found = [y for name, y in self.tracks if name == net]
        return found[0] if side == "lower" else found[-1]

    def place(self, device, x, side, nets, gap=1.2):
        cell, (width, height, ports) = device
        if side == "lower":
            y = -gap - height
            self.bottom = min(self.bottom, y - 0.62)
            self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
            placed = {port: (x + px, y + py) for port, (px, py) in ports.items()}
        else:
            y = self.top() + gap + height
            self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M0, x, y)))
            placed = {port: (x + px, y - py) for port, (px, py) in ports.items()}
        for port, net in nets.items():
            self.strap(*placed[port], net, side)
        self.span = [min(self.span[0], x - 1), max(self.span[1], x + width + 1)]

    def strap(self, x, y, net, side, start="Metal1"):
        track = self.track(net, side)
        upper = "Metal2" if side == "lower" else "Metal4"
        if upper != start:
            via(self.cell, x, y, start, upper)
        via(self.cell, x, track, *sorted(["Metal3", upper]), bare=["Metal3"])
        box(self.cell, upper, x - 0.15, y, x + 0.15, track)

    def draw_tracks(self, ports):
        half = self.track_width / 2
        left, right = self.span[0] - 1.0, self.span[1] + 1.0
        rails = [(net, y) for (net, _), y in self.rails.items()]
        for net, y in self.tracks + rails:
            box(self.cell, "Metal3", left, y - half, right, y + half)
        for net in ports:
            y = next(y for name, y in self.tracks + rails if name == net)
            label(self.cell, "Metal3", net, left + 1.5, y, size=half)

        # shields joined at both ends on Metal4
        shields = sorted(y for net, y in self.tracks + rails if net == self.shield)
        for x in (left + 0.4, right - 0.4):
            box(self.cell, "Metal4", x - 0.2, shields[0], x + 0.2, shields[-1])
            for y in shields:
                via(self.cell, x, y, "Metal3", "Metal4", bare=["Metal3"])


def switch_quad():
    nets = ["rf_p", "rf_n"] + [f"bb_{p}" for p in PHASES] + [f"g_{p}" for p in PHASES]
    block = Block("switch_quad", nets, pitch=1.0, width=0.5)
    device = transistor(*SWITCH)
    width = device[1][0]
    pitch = width + 1.0

    # ABCD DCBA common centroid, each phase's rf_p switch left of centre
    order = ["ip", "qp", "in", "qn", "qn", "in", "qp", "ip"]
    rail = {"ip": ("bb_ip", "bb_in"), "in": ("bb_in", "bb_ip"), "qp": ("bb_qp", "bb_qn"), "qn": ("bb_qn", "bb_qp")}
    left = -4 * pitch
    for index, phase in enumerate(order):
        side = 0 if index < 4 else 1
        block.place(device, left + index * pitch, "lower",
                    {"g": f"g_{phase}", "a": rail[phase][side], "b": ("rf_p", "rf_n")[side]})
    ptap = tap("ptap1")
    for x in (left - 2.0, -left + 1.0):
        block.place(ptap, x - ptap[1][0] / 2 + 0.5, "lower", {"t": "vss"}, gap=3.0)
    block.place(ptap, -ptap[1][0] / 2, "lower", {"t": "vss"}, gap=0.6 - block.bottom)

    # bias return array with a dummy at each end, g end towards the channel
    rb_pitch = 3.0
    resistor = layout.create_cell("rppd", "SG13_dev", {"w": f"{RB[0]:g}u", "l": f"{RB[1]:g}u"})
    rb_y = block.top() + 3.0
    column = {phase: rb_pitch * (index - 1.5) for index, phase in enumerate(PHASES)}
    # dummies have both ends on vss, so LVS drops them and no node floats
    for x in (-2.5 * rb_pitch, 2.5 * rb_pitch):
        block.cell.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(x - RB[0] / 2, rb_y)))
        box(block.cell, "Metal1", x - RB[0] / 2 + 0.02, rb_y - 0.43, x + RB[0] / 2 - 0.02, rb_y + RB[1] + 0.43)
        block.strap(x, rb_y - 0.28, "vss", "upper")
    for phase, x in column.items():
        block.cell.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(x - RB[0] / 2, rb_y)))
        block.strap(x, rb_y - 0.28, f"g_{phase}", "upper")
        via(block.cell, x, rb_y + RB[1] + 0.28, "Metal1", "Metal2")
        label(block.cell, "Metal2", f"vg_{phase}", x, rb_y + RB[1] + 0.28, size=0.15)

    # coupling capacitor array with a dummy at each end
    cap = layout.create_cell("cmim", "SG13_dev", {"w": f"{CG:g}u", "l": f"{CG:g}u"})
    cap_pitch = CG + 3.0
    cap_y = rb_y + RB[1] + 4.0
    centres = [cap_pitch * (index - 2.5) for index in range(6)]
    for index, x in enumerate(centres):
        block.cell.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(x - CG / 2, cap_y)))
        box(block.cell, "Metal5", x - 1.0, cap_y - 3.0, x + 1.0, cap_y - 0.6)
        if index in (0, 5):
            # dummy plates joined through TopVia1 and tied to the nearest shield stitch
            box(block.cell, "TopMetal1", x - 1.0, cap_y - 3.0, x + 1.0, cap_y + 1.0)
            box(block.cell, "TopVia1", x - 0.21, cap_y - 2.41, x + 0.21, cap_y - 1.99)
            via(block.cell, x, cap_y - 1.2, "Metal4", "Metal5")
            shield = block.track("vss", "upper")
            stitch = centres[1] - 1.6 if index == 0 else centres[-2] + 1.6
            box(block.cell, "Metal4", x - 0.2, shield - 0.2, x + 0.2, cap_y - 1.2)
            box(block.cell, "Metal4", x, shield - 0.2, stitch, shield + 0.2)
            continue
        phase = PHASES[index - 1]
        label(block.cell, "TopMetal1", f"lo_{phase}", x, cap_y + CG / 2, size=1.0)
        block.strap(x, cap_y - 2.6, f"g_{phase}", "upper", start="Metal4")
        via(block.cell, x, cap_y - 2.6, "Metal4", "Metal5")
    block.span = [centres[1] - 1.0, centres[-2] + 1.0]
    block.draw_tracks(["vss", "rf_p", "rf_n", "bb_ip", "bb_in", "bb_qp", "bb_qn"])
    return block.cell


def divider():
    nets = ["out_qn", "out_ip", "out_in", "out_qp"]
    block = Block("divider", nets, pitch=0.8, width=0.2)
    opposite = {"ip": "in", "in": "ip", "qp": "qn", "qn": "qp"}
    sensed = {"ip": "qp", "in": "qn", "qp": "in", "qn": "ip"}
    clock = {"ip": "ck", "in": "ck", "qp": "ckb", "qn": "ckb"}
    release = {"ip": "hold", "qp": "hold", "in": "hold_late", "qn": "hold_late"}
    devices = {role: transistor(*size) for role, size in DIVIDER.items()}
    gap = 0.5

    # rails outside the rows, so that only the outputs cross between them
    pull_up, hold, ntap = devices["pull_up"], devices["hold"], tap("ntap1")
    lower = max(devices[role][1][1] for role in ("sense", "regen"))
    block.rails["vss", "lower"] = -1.2 - lower - 0.62 - 1.2
    above = block.top() + 1.2 + pull_up[1][1] + 0.62 + 1.2
    for index, net in enumerate(["vdd", "ck", "ckb", "hold", "hold_late"]):
        block.rails[net, "upper"] = above + 0.8 * index

    # sense and regenerative row below, mirrored about the centre
    row = [(phase, role) for phase in ("ip", "qp") for role in ("sense", "regen")]
    row += [(phase, role) for phase in ("qn", "in") for role in ("regen", "sense")]
    widths = [devices[role][1][0] for _, role in row]
    x = -(sum(widths) + gap * (len(row) - 1)) / 2
    for (phase, role), width in zip(row, widths):
        gate = f"out_{sensed[phase]}" if role == "sense" else f"out_{opposite[phase]}"
        block.place(devices[role], x, "lower", {"g": gate, "a": "vss", "b": f"out_{phase}"})
        x += width + gap
    ptap = tap("ptap1")
    for x in (block.span[0] - 1.0, block.span[1] + 0.2):
        block.place(ptap, x, "lower", {"t": "vss"}, gap=1.6)

    # pull-ups above in one well with a tap at each end, hold devices just outside it
    # four-finger pull-ups keep 0.8 um apart for the pSD spacing
    spacing = 0.8
    inner = 4 * pull_up[1][0] + 3 * spacing
    x = -inner / 2
    for phase in PHASES:
        block.place(pull_up, x, "upper", {"g": clock[phase], "a": "vdd", "b": f"out_{phase}"})
        x += pull_up[1][0] + spacing
    taps = (-inner / 2 - 0.8 - ntap[1][0], inner / 2 + 0.8)
    for x in taps:
        block.place(ntap, x, "upper", {"t": "vdd"}, gap=2.0)
    well = (taps[0] - 0.4, taps[1] + ntap[1][0] + 0.4)
    box(block.cell, "NWell", well[0], block.top() + 0.6, well[1], block.top() + 1.2 + pull_up[1][1] + 0.6)
    width = hold[1][0]
    places = {"ip": well[0] - 0.7 - 2 * width - gap, "qp": well[0] - 0.7 - width,
              "qn": well[1] + 0.7, "in": well[1] + 0.7 + width + gap}
    for phase, x in places.items():
        block.place(hold, x, "upper", {"g": release[phase], "a": "vss", "b": f"out_{phase}"})
    block.draw_tracks(nets + ["vss", "vdd", "ck", "ckb", "hold", "hold_late"])
    return block.cell


def lo_driver():
    """Four equal inverter chains. In each, the nmos row lies below a channel and the pmos row
    above it, with every device's gate and drain bars facing the channel."""
    chain = layout.create_cell("lo_driver_chain")
    channel, gap, spacing, rail = 1.6, 0.4, 1.2, 4.0
    middle = channel / 2
    stages = [[transistor(kind, width * fingers, length, fingers) for kind, width, length, fingers in pair]
              for pair in DRIVER.values()]
    columns = [max(device[1][0] for device in pair) for pair in stages]
    starts = [sum(columns[:index]) + spacing * index for index in range(len(columns))]
    starts = [x - starts[-1] - columns[-1] / 2 for x in starts]

    # devices, with a tied finger of the neighbour's width at each row end
    sizes = list(DRIVER.values())
    placed = []
    for row, lower in ((0, True), (1, False)):
        for pair, x in zip(stages, starts):
            placed.append((lower, put(chain, pair[row], x, lower)))
        outer, inner = dummy(*sizes[0][row][:3]), dummy(*sizes[-1][row][:3])
        placed.append((lower, put(chain, outer, starts[0] - spacing - outer[1][0], lower, mirror=True)))
        placed.append((lower, put(chain, inner, starts[-1] + columns[-1] + spacing, lower)))

    vss_top, vdd_bottom = rails_and_gates(chain, placed, starts, channel, gap)
    bottom = vss_top - rail
    via(chain, starts[0] - 0.4, middle, "Metal1", "Metal3")
    box(chain, "Metal3", starts[0] - 0.65, bottom, starts[0] - 0.15, middle)

    # drains strapped on Metal2 to a bar in the channel, which runs on to the next gate strip
    for index, (pair, x) in enumerate(zip(stages, starts)):
        points = set()
        for device, bar in zip(pair, (-gap - 0.82, channel + gap + 0.82)):
            for drain in drains[device[0].name]:
                via(chain, x + drain, bar, "Metal1", "Metal2", columns=2)
                box(chain, "Metal2", x + drain - 0.24, bar, x + drain + 0.24, middle)
                points.add(x + drain)
        end = starts[index + 1] - 0.4 if index + 1 < len(starts) else max(points) + 0.24
        box(chain, "Metal2", min(points) - 0.24, middle - 0.4, end, middle + 0.4)
        if index + 1 < len(starts):
            via(chain, end, middle, "Metal1", "Metal2")

    # last stage's drains up through the pmos row on a wide Metal5 strap
    top = vdd_bottom + rail + 0.6
    for x in sorted(points):
        via(chain, x, middle, "Metal2", "Metal5", rows=2)
    box(chain, "Metal5", min(points) - 0.35, middle - 0.4, max(points) + 0.35, top)

    # chains mirrored about the centre, outputs under the coupling capacitors of switch_quad if they fit
    cell = layout.create_cell("lo_driver")
    span = chain.dbbox()
    pitch = max(CG + 3.0, span.width() + 2.0, 2 * span.right + 2.0)
    entry = starts[0] - 0.4
    for index, phase in enumerate(PHASES):
        centre = pitch * (index - 1.5)
        side = 1 if centre < 0 else -1
        code = db.DTrans.R0 if side > 0 else db.DTrans.M90
        cell.insert(db.DCellInstArray(chain.cell_index(), db.DTrans(code, centre, 0)))
        box(cell, "Metal3", centre + side * entry - 0.25, bottom, centre + side * entry + 0.25, bottom + 0.6)
        label(cell, "Metal3", f"in_{phase}", centre + side * entry, bottom + 0.3, size=0.25)
        label(cell, "Metal5", f"out_{phase}", centre, top - 1.0, size=1.0)

    # rails on Metal1 and Metal2 over the taps, one well from 0.6 um below the pmos diffusion
    left, right = round(cell.dbbox().left - 1.0, 1), round(cell.dbbox().right + 1.0, 1)
    length = right - left
    for net, low in (("vss", bottom), ("vdd", vdd_bottom)):
        box(cell, "Metal1", left, low, right, low + rail)
        box(cell, "Metal2", left, low, right, low + rail)
        segments = int(length // 10)
        for index in range(segments):
            via(cell, round(left + length * (index + 0.5) / segments, 1), low + rail / 2, "Metal1", "Metal2",
                columns=20, rows=8)
        label(cell, "Metal2", net, left + 2.0, low + rail / 2, size=1.0)
    ptap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{length - 2.0:.2f}u", "l": "0.78u"})
    cell.insert(db.DCellInstArray(ptap.cell_index(), db.DTrans(left + 1.0, bottom + rail / 2 - 0.39)))
    ntap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{length - 2.0:.2f}u", "l": "1u"})
    cell.insert(db.DCellInstArray(ntap.cell_index(), db.DTrans(left + 1.0, vdd_bottom + rail / 2 - 0.5)))
    box(cell, "NWell", left, channel + gap + 0.72, right, top)
    return cell


def lo_input():
    """Two mirrored sides, lo_p on the left driving ckb and lo_n on the right driving ck. In each side
    the stages run from the outer end towards the centre line, nmos below a channel and pmos above it,
    with the coupling capacitor on top and the outputs leaving at the bottom edge."""
    side = layout.create_cell("lo_input_side")
    channel, gap, spacing, rail, well_gap = 1.6, 0.4, 1.2, 4.0, 2.8
    middle = channel / 2
    sizes = [INPUT[net] for net in "abc"]
    stages = [[transistor(kind, width * fingers, length, fingers) for kind, width, length, fingers in pair]
              for pair in sizes]
    hold = transistor(*INPUT["hold"])
    columns = [max(device[1][0] for device in pair) for pair in stages]
    columns[1] = max(columns[1], stages[1][0][1][0] + spacing + hold[1][0])

    # columns from the centre line outwards; the second and third stages sit further apart,
    # because their wells are on different rails (NW.b1)
    outer = [dummy(*size[:3]) for size in sizes[0]]
    inner = [dummy(*size[:3]) for size in sizes[-1]]
    starts = [-0.6 - max(device[1][0] for device in inner) - spacing - columns[2]]
    starts.insert(0, starts[0] - well_gap - columns[1])
    starts.insert(0, starts[0] - spacing - columns[0])
    row_left = starts[0] - spacing - max(device[1][0] for device in outer) - 0.6
    resistor_x = row_left - 1.0
    left = resistor_x - 1.0
    well = starts[1] + columns[1] + well_gap / 2

    # devices, with a tied finger at each row end and the hold switch beside the second nmos
    placed = []
    for row, lower in ((0, True), (1, False)):
        for pair, x in zip(stages, starts):
            placed.append((lower, put(side, pair[row], x, lower)))
        placed.append((lower, put(side, outer[row], starts[0] - spacing - outer[row][1][0], lower, mirror=True)))
        placed.append((lower, put(side, inner[row], starts[-1] + columns[-1] + spacing, lower)))
    hold_x = starts[1] + stages[1][0][1][0] + spacing
    placed.append((True, put(side, hold, hold_x, True)))

    vss_top, vdd_bottom = rails_and_gates(side, placed, starts, channel, gap)
    bottom, top = vss_top - rail, vdd_bottom + rail

    # drains strapped on Metal2 to a bar in the channel, which runs on to the next gate strip;
    # the first bar starts at the feedback resistor
    outputs = [[] for _ in stages]
    for index, (pair, x) in enumerate(zip(stages, starts)):
        for device, bar in zip(pair, (-gap - 0.82, channel + gap + 0.82)):
            outputs[index] += [(x + drain, bar) for drain in drains[device[0].name]]
    outputs[1] += [(hold_x + drain, -gap - 0.82) for drain in drains[hold[0].name]]
    for index, points in enumerate(outputs):
        for x, bar in points:
            via(side, x, bar, "Metal1", "Metal2", columns=2)
            box(side, "Metal2", x - 0.24, bar, x + 0.24, middle)
        xs = [x for x, _ in points]
        first = resistor_x - 0.24 if index == 0 else min(xs) - 0.24
        end = starts[index + 1] - 0.4 if index + 1 < len(starts) else max(xs) + 0.24
        box(side, "Metal2", first, middle - 0.4, end, middle + 0.4)
        if index + 1 < len(starts):
            via(side, end, middle, "Metal1", "Metal2")

    # output down through the nmos row on a wide Metal5 strap
    xs = sorted({x for x, _ in outputs[-1]})
    for x in xs:
        via(side, x, middle, "Metal2", "Metal5", rows=2)
    output = (xs[0] - 0.35, xs[-1] + 0.35)
    box(side, "Metal5", output[0], bottom, output[1], middle + 0.4)

    # hold gate down to the bottom edge on Metal3, clear of its drain strap
    hold_gate = (hold_x - 0.35, -gap - 0.18)
    box(side, "Metal1", hold_x - 0.59, -gap - 0.36, hold_x + 0.1, -gap)
    via(side, *hold_gate, "Metal1", "Metal3")
    box(side, "Metal3", hold_gate[0] - 0.25, bottom, hold_gate[0] + 0.25, hold_gate[1])

    # rails on Metal1 and Metal2 over their taps; vddl in the outer well, vdda in the inner one
    # that the mirrored side continues, and vddl carried across both on Metal3
    def rail_piece(low, high, y, tap_kind, upper="Metal2"):
        box(side, "Metal1", low, y, high, y + rail)
        box(side, "Metal2", low, y, high, y + rail)
        segments = max(1, int((high - low) // 10))
        for index in range(segments):
            x = round(low + (high - low) * (index + 0.5) / segments, 1)
            count = min(20, int(((high - low) / segments - 1.0) / 0.41))
            via(side, x, y + rail / 2, "Metal1", upper, columns=count, rows=8)
        size = "1u" if tap_kind == "ntap1" else "0.78u"
        strip = layout.create_cell(tap_kind, "SG13_dev", {"w": f"{high - low - 2.0:.2f}u", "l": size})
        height = 1.0 if tap_kind == "ntap1" else 0.78
        side.insert(db.DCellInstArray(strip.cell_index(), db.DTrans(low + 1.0, y + rail / 2 - height / 2)))

    rail_piece(left, 0, bottom, "ptap1")
    rail_piece(row_left, well - 0.3, vdd_bottom, "ntap1", upper="Metal3")
    rail_piece(well + 0.3, 0, vdd_bottom, "ntap1")
    box(side, "Metal3", row_left, vdd_bottom, 0, top)
    box(side, "NWell", row_left, channel + gap + 0.72, well - 1.0, top)
    box(side, "NWell", well + 1.0, channel + gap + 0.72, 0, top)

    # coupling capacitor above, its bottom plate fed from the first gate strip and the resistor
    cap_size = INPUT["cap"]
    cap_x, cap_y = row_left, top + 1.2
    cap = layout.create_cell("cmim", "SG13_dev", {"w": f"{cap_size:g}u", "l": f"{cap_size:g}u"})
    side.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(cap_x, cap_y)))
    gate = (starts[0] - 0.4, channel + gap + 0.18)
    via(side, *gate, "Metal1", "Metal5")
    box(side, "Metal5", gate[0] - 0.24, gate[1], gate[0] + 0.24, cap_y)

    width, length = INPUT["feedback"]
    resistor = layout.create_cell("rppd", "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u"})
    side.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(resistor_x - width / 2, middle + 0.28)))
    via(side, resistor_x, middle, "Metal1", "Metal2")
    via(side, resistor_x, middle + length + 0.56, "Metal1", "Metal5")
    box(side, "Metal5", resistor_x - 0.24, middle + length + 0.32, cap_x, middle + length + 0.8)

    # sides mirrored about the centre line, pins along the bottom edge
    cell = layout.create_cell("lo_input")
    for code, names in ((db.DTrans.R0, ("lo_p", "ckb", "hold")), (db.DTrans.M90, ("lo_n", "ck", "hold_late"))):
        cell.insert(db.DCellInstArray(side.cell_index(), db.DTrans(code, 0, 0)))
        sign = 1 if code == db.DTrans.R0 else -1
        label(cell, "TopMetal1", names[0], sign * (cap_x + cap_size / 2), cap_y + cap_size / 2, size=1.0)
        label(cell, "Metal5", names[1], sign * sum(output) / 2, bottom + 1.0, size=1.0)
        label(cell, "Metal3", names[2], sign * hold_gate[0], bottom + 0.3, size=0.25)
    label(cell, "Metal2", "vss", left + 2.0, bottom + rail / 2, size=1.0)
    label(cell, "Metal2", "vdda", 0, vdd_bottom + rail / 2, size=1.0)
    label(cell, "Metal3", "vddl", row_left + 2.0, vdd_bottom + rail / 2, size=1.0)
    return cell


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    out.mkdir(parents=True, exist_ok=True)
    for draw in (switch_quad, divider, lo_driver, lo_input):
        top = draw()
        top.write(str(out / f"{top.name}.gds"))
        print(f"{top.name}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")


main()
