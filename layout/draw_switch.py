"""Layout of gm_switch: the two current switches, their mirrors and the VREFN and VREFP replicas."""

import klayout.db as db

import parts
from parts import LABELS, PITCH, TAP, TRACK, Canvas, Row, devices, ring, snap

MARGIN = 0.4
SPACE = 0.3
WELL_SPACE = 1.27
WELL_WIDTH = 0.84
WELL_EDGE = 0.18
TAP_TO_WELL = 0.5
ISLAND_GAP = 0.5
SWITCH_FINGERS = 8


def alternate(first, second, count):
    return [first if index % 2 == 0 else second for index in range(count)]


def mirror_island(body, source, units, gate):
    """Units of two fingers around their own drain, sharing sources, with a dummy at each end."""
    strips = [body, source]
    for drain in units:
        strips += [drain, source]
    return strips + [body], [body] + [gate] * (2 * len(units)) + [body]


def units_left(body, drain, count, gate):
    """Single-finger units sharing drains in pairs, the dummy on the left."""
    return [body] + alternate(body, drain, count + 1), [body] + [gate] * count


def units_right(body, drain, count, gate):
    strips, gates = units_left(body, drain, count, gate)
    return strips[::-1], gates[::-1]


def group(found, prefix):
    """The devices named prefix1, prefix2, ..., which must share one size."""
    members = [found[name] for name in sorted(found) if name.rstrip("0123456789") == prefix]
    if not members:
        raise ValueError(f"no device {prefix}* in gm_switch")
    sizes = {(device.model, device.width, device.length) for device in members}
    if len(sizes) != 1:
        raise ValueError(f"{prefix}* differ in size: {sorted(sizes)}")
    return members


class Slot:
    """A row with its tap ring, sized before it is placed."""

    def __init__(self, kind, width, length, islands, lvt=False):
        self.kind, self.width, self.length, self.islands, self.lvt = kind, snap(width), length, islands, lvt
        self.below = parts.below(islands)
        self.above = parts.above(islands)
        self.w = snap(parts.span(islands, length, ISLAND_GAP) + 2 * (MARGIN + TAP))
        self.h = snap(self.width + self.below + self.above + 2 * (MARGIN + TAP))

    def place(self, canvas, x, y):
        """Draws the row with the ring's outer corner at (x, y)."""
        inset = TAP + MARGIN
        self.row = Row(canvas, x + inset, y + inset + self.below, self.kind, self.width, self.length,
                       self.islands, lvt=self.lvt, gap=ISLAND_GAP)
        row = self.row
        self.inner = (row.x0 - MARGIN, row.y0 - self.below - MARGIN, row.x1 + MARGIN, row.y1 + self.above + MARGIN)
        self.outer = ring(canvas, self.kind, *self.inner)
        return self


class Router:
    """Metal 2 track extensions and metal 3 risers, with a check that risers of two nets never meet."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.risers = []

    def reach(self, slot, net, x, gate=False):
        """Extends a row's track of net along its own height to x."""
        row = slot.row
        y = slot.row.track(net, gate)
        if gate:
            xs = [(left + right) / 2 for left, right, name in row.gates if name == net]
        else:
            xs = row.xs(net)
        left, right = min(xs + [x]) - 0.19, max(xs + [x]) + 0.19
        if left < slot.inner[0] or right > slot.inner[2]:
            raise ValueError(f"{net} track leaves its ring at x {x}")
        self.canvas.hwire("met2", left, right, y)
        return y

    def riser(self, net, x, ys):
        bottom, top = min(ys) - 0.2, max(ys) + 0.2
        for other, ox, obottom, otop in self.risers:
            if other != net and abs(ox - x) < 0.8 and bottom < otop + 0.3 and obottom < top + 0.3:
                raise ValueError(f"riser of {net} at x {x} meets {other} at x {ox}")
        self.risers.append((net, x, bottom, top))
        self.canvas.vwire("met3", x, bottom, top)
        for y in ys:
            self.canvas.via2(x, y)

    def tie(self, slot, net, gate=False):
        """Straps a track to both sides of the row's ring."""
        y = slot.row.track(net, gate)
        x0, _, x1, _ = slot.inner
        self.canvas.hwire("met2", x0 - TAP / 2 - 0.16, x1 + TAP / 2 + 0.16, y)
        self.canvas.via1(x0 - TAP / 2, y)
        self.canvas.via1(x1 + TAP / 2, y)


def join(canvas, left, right, implant):
    """Fills the gap between two neighbouring rings of one kind with implant and metal 1."""
    x0, x1 = left.outer[2], right.outer[0]
    y0, y1 = max(left.outer[1], right.outer[1]), min(left.outer[3], right.outer[3])
    canvas.box(implant, x0, y0 - 0.125, x1, y1 + 0.125)
    canvas.box("met1", x0, y0, x1, y1)


def name(canvas, metal, x, y, text):
    """Text alone on a metal's label layer, for an inner net that a testbench probes."""
    canvas.cell.shapes(canvas.layout.layer(*LABELS[metal])).insert(
        db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def draw(layout, netlist):
    found = devices(netlist, "gm_switch")
    c = Canvas(layout, "gm_switch")

    n_switch = group(found, "XSN")
    p_switch = group(found, "XSP")
    n_replica = found["XRN"]
    p_replica = found["XRP"]
    n_in, n_out = group(found, "XMND"), group(found, "XMNO")
    p_in, p_out = group(found, "XMPD"), group(found, "XMPO")
    n_source, n_foot = group(found, "XRPS"), group(found, "XRNT")
    p_source, p_foot = group(found, "XRNS"), group(found, "XRPT")
    if len(n_out) != len(n_in) + 1 or len(p_out) != len(p_in) + 1:
        raise ValueError("the mirrors interleave one more output unit than input units")

    # device rows
    switch_half = ["SP", "SP"] + alternate("NMIRROR", "SP", SWITCH_FINGERS) + ["SP"]
    p_switches = [
        Slot("p", p_switch[0].width / SWITCH_FINGERS, p_switch[0].length,
             [(switch_half, ["SP"] + ["VREFP"] * SWITCH_FINGERS + ["SP"])], lvt=True)
        for _ in p_switch]
    p_reference = Slot("p", p_replica.width / SWITCH_FINGERS, p_replica.length,
                       [(["PFOOT", "PFOOT"] + alternate("VREFP", "PFOOT", SWITCH_FINGERS) + ["PFOOT"],
                         ["PFOOT"] + ["VREFP"] * SWITCH_FINGERS + ["PFOOT"])], lvt=True)
    if {(d.width, d.length) for d in p_switch} != {(p_replica.width, p_replica.length)}:
        raise ValueError("XRP must match the p switch devices")

    dummy = (["VSS", "VSS"], ["VSS"])
    n_core = Slot("n", n_replica.width, n_replica.length,
                  [dummy, (["SN", "PMIRROR"], ["VREFN"]), (["NFOOT", "VREFN"], ["VREFN"]),
                   (["PMIRROR", "SN"], ["VREFN"]), dummy], lvt=True)
    if {(d.width, d.length) for d in n_switch} != {(n_replica.width, n_replica.length)}:
        raise ValueError("XRN must match the n switch devices")

    order = alternate("SN", "NMIRROR", len(n_out) + len(n_in))
    n_mirror = Slot("n", n_in[0].width / 2, n_in[0].length, [mirror_island("VSS", "VSS", order, "NMIRROR")])
    order = alternate("SP", "PMIRROR", len(p_out) + len(p_in))
    p_mirror = Slot("p", p_in[0].width / 2, p_in[0].length, [mirror_island("VDD", "VDD", order, "PMIRROR")])

    n_tails = Slot("n", n_foot[0].width, n_foot[0].length,
                   [units_left("VSS", "VREFP", len(n_source), "NBIAS"),
                    units_right("VSS", "NFOOT", len(n_foot), "NBIAS")])
    p_tails = Slot("p", p_foot[0].width, p_foot[0].length,
                   [units_left("VDD", "VREFN", len(p_source), "PBIAS"),
                    units_right("VDD", "PFOOT", len(p_foot), "PBIAS")])

    # placement: nmos band under the bus, each pmos row as high as the nmos rows above it allow
    n_band = [n_mirror, n_core, n_tails]
    p_band = [p_tails, p_mirror]
    n_x = [0]
    for slot in n_band[:-1]:
        n_x.append(n_x[-1] + slot.w + SPACE)
    n_width = n_x[-1] + n_band[-1].w
    p_x = [n_width - p_mirror.w - SPACE - p_tails.w, n_width - p_mirror.w]

    def depth(x, slot):
        above = [other.h for other, ox in zip(n_band, n_x) if ox < x + slot.w and x < ox + other.w]
        return max(above) + TAP_TO_WELL + WELL_EDGE

    p_depth = [depth(x, slot) for x, slot in zip(p_x, p_band)]
    n_top = max(d + slot.h for d, slot in zip(p_depth, p_band)) + WELL_EDGE
    for slot, x in zip(n_band, n_x):
        slot.place(c, x, n_top - slot.h)
    for slot, x, d in zip(p_band, p_x, p_depth):
        slot.place(c, x, n_top - d - slot.h)

    bus = ["VREFN", "NFOOT", "SN", "VREFP", "NMIRROR", "SP"]
    bus_y = {net: snap(n_top + 0.05 + PITCH * index) for index, net in enumerate(bus)}
    switch_bottom = snap(max(n_top + TAP_TO_WELL + WELL_WIDTH + WELL_SPACE + WELL_EDGE,
                             bus_y["SP"] + PITCH - TAP - MARGIN - TRACK / 2))
    span = sum(slot.w for slot in p_switches) + p_reference.w + 2 * (WELL_SPACE + 2 * WELL_EDGE)
    x = snap((n_width - span) / 2)
    switch_row = [p_switches[0], p_reference, p_switches[1]]
    for slot in switch_row:
        slot.place(c, x, switch_bottom)
        x = slot.outer[2] + WELL_SPACE + 2 * WELL_EDGE

    for left, right in zip(n_band, n_band[1:]):
        join(c, left, right, "psdm")
    join(c, p_band[0], p_band[1], "nsdm")

    # the switch halves share one n-well, bridged under the replica's own well
    left, right = p_switches[0].outer, p_switches[1].outer
    well_bottom = switch_bottom - WELL_EDGE - WELL_SPACE - WELL_WIDTH
    c.box("nwell", left[0] - WELL_EDGE, well_bottom, right[2] + WELL_EDGE, well_bottom + WELL_WIDTH)
    c.box("nwell", left[0] - WELL_EDGE, well_bottom, left[2] + WELL_EDGE, switch_bottom)
    c.box("nwell", right[0] - WELL_EDGE, well_bottom, right[2] + WELL_EDGE, switch_bottom)

    # bodies, dummies and rings
    r = Router(c)
    for slot in n_band:
        r.tie(slot, "VSS")
        r.tie(slot, "VSS", gate=True)
    for slot in p_band:
        r.tie(slot, "VDD")
        r.tie(slot, "VDD", gate=True)
    for slot in p_switches:
        r.tie(slot, "SP")
        r.tie(slot, "SP", gate=True)
    r.tie(p_reference, "PFOOT")
    r.tie(p_reference, "PFOOT", gate=True)

    # VREFP runs along the top of the switch row through all three wells
    y = p_reference.row.gate_track["VREFP"]
    c.hwire("met2", p_switches[0].row.x0, p_switches[1].row.x1, y)

    landings = {net: [] for net in bus}

    def to_bus(net, slot, x, diode=False):
        ys = [r.reach(slot, net, x)] + ([r.reach(slot, net, x, gate=True)] if diode else [])
        r.riser(net, x, ys + [bus_y[net]])
        landings[net].append(x)

    # switch row down to the bus
    for slot, side in ((p_switches[0], 1), (p_switches[1], -1)):
        row = slot.row
        edge = row.x1 if side > 0 else row.x0
        to_bus("SP", slot, edge - side * 1.0)
        to_bus("NMIRROR", slot, edge - side * 2.0)
    reference = p_reference.row
    to_bus("VREFP", p_reference, snap((reference.x0 + reference.x1) / 2), diode=True)

    # nmos band up to the bus
    row = n_mirror.row
    centre = snap((row.x0 + row.x1) / 2)
    to_bus("NMIRROR", n_mirror, centre - 1.0, diode=True)
    to_bus("SN", n_mirror, centre + 1.0)
    core = n_core.row
    to_bus("SN", n_core, core.xs("SN")[-1])
    to_bus("NFOOT", n_core, core.xs("NFOOT")[0])
    to_bus("VREFN", n_core, core.xs("VREFN")[0], diode=True)
    tails = n_tails.row
    to_bus("VREFP", n_tails, tails.xs("VREFP")[-1])
    to_bus("NFOOT", n_tails, tails.xs("NFOOT")[0])

    # pmos band up to the bus, through the nmos rings
    to_bus("SP", p_mirror, tails.x0 + 0.5)
    to_bus("VREFN", p_tails, p_tails.row.xs("VREFN")[0])

    for net in bus:
        xs = landings[net]
        c.hwire("met2", min(xs) - 0.2, max(xs) + 0.2, bus_y[net])

    # PMIRROR straight down into the pmos mirror
    x = core.xs("PMIRROR")[0]
    r.riser("PMIRROR", x, [r.reach(n_core, "PMIRROR", x), r.reach(p_mirror, "PMIRROR", x),
                           r.reach(p_mirror, "PMIRROR", x, True)])

    # PFOOT from the p replica down past the nmos mirror into its tail units
    x = snap(reference.x0 + 1.0)
    r.riser("PFOOT", x, [r.reach(p_reference, "PFOOT", x), r.reach(p_tails, "PFOOT", x)])

    # ports and probed nets
    c.label("met2", landings["SP"][0], bus_y["SP"], "SP")
    c.label("met2", landings["SN"][0], bus_y["SN"], "SN")
    c.label("met2", tails.extent("NBIAS")[0] + 0.2, tails.track("NBIAS"), "NBIAS")
    c.label("met2", p_tails.row.extent("PBIAS")[0] + 0.2, p_tails.row.track("PBIAS"), "PBIAS")
    c.label("met1", n_mirror.outer[0] + TAP / 2, (n_mirror.outer[1] + n_mirror.outer[3]) / 2, "VSS")
    c.label("met1", p_tails.outer[0] + TAP / 2, (p_tails.outer[1] + p_tails.outer[3]) / 2, "VDD")
    name(c, "met2", landings["VREFP"][0], bus_y["VREFP"], "VREFP")
    name(c, "met2", landings["VREFN"][0], bus_y["VREFN"], "VREFN")
    return c.cell
