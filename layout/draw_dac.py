"""Layout of gm_dac: the unit array on its common-centroid map, the bits' pin inverters, steering switches and
holds, the power-down logic, and the reference, tail and summing-stage bias legs."""

import re

from parts import (SPACE, TAP, WELL, WELL_SPACE, Canvas, Plan, Risers, Slot, UnitColumns, devices, dummy, finish, frame,
                   join, kind_of, mark, ring, snap, split, tie, tower)

# unit map from the top: R reference, F always on, 0 to 5 the bits, a dot a spare dummy; every bit group is
# point-symmetric about bit 0, and the reference's odd unit sits just above the centre
MAP = [
    ".5F545F545F5.",
    ".45F54545F5F.",
    ".F5454545F5F.",
    "FFF332R233FFF",
    "1RRRRR0RRRRR1",
    "FFF332F233FFF",
    ".F5F5454545FF",
    ".F5F54545F54.",
    ".5F545F545F5.",
]

UNIT = re.compile(r"XS(R|F|B\d)_(\d+)$")

# room inside the array's ring, and between the columns of rows
ARRAY_MARGIN = 0.8
ARRAY_ROW_GAP = 0.4
# a bus line takes a level only 1 um past the end of the last line on it, so columns 1.1 um apart can
# hand a level on from one to the next
COLUMN_GAP = 1.1

# a column of two bits is wider than its rows, for the risers of its ten nets
BIT_COLUMN = 8.0

# from the rings to the first bus line, and the bus's pitch, wide enough for a pin's via beside the next pin
BUS_START = 0.7
BUS_PITCH = 0.7

# the straps' width and inset from the boundary
STRAP = 1.0
STRAP_INSET = 0.1

LEFT_PINS = ["IBIAS", "D0", "D1", "D2", "D3", "D4", "D5", "PD"]
RIGHT_PINS = ["NBIAS", "PBIAS", "PD_BUF", "PDB", "VBP", "VBPC", "VBNC"]


def unit_groups(found):
    """The units by map letter, each a (source, cascode) pair, in index order."""
    groups = {}
    for name, device in found.items():
        match = UNIT.match(name)
        if match:
            tag = match.group(1)
            letter = tag[1] if tag.startswith("B") else tag
            groups.setdefault(letter, []).append((int(match.group(2)), (device, found["XC" + name[2:]])))
    return {letter: [pair for _, pair in sorted(units)] for letter, units in groups.items()}


def check_map(groups):
    counts = {letter: sum(row.count(letter) for row in MAP) for letter in groups}
    for letter, units in groups.items():
        if counts[letter] != len(units):
            raise ValueError(f"the map has {counts[letter]} places for {len(units)} units {letter}")
    rows, columns = len(MAP), len(MAP[0])
    for row in range(rows):
        for column in range(columns):
            letter = MAP[row][column]
            if letter.isdigit() and letter != "0" and MAP[rows - 1 - row][columns - 1 - column] != letter:
                raise ValueError(f"bit {letter} is not point-symmetric at row {row}, column {column}")


def plan(members, ends=True):
    """Devices of one size in a row, chained wherever they share diffusion, each in as many fingers as
    split gives, so that the tail copies keep the tails' finger width and model bin. Short mirror rows get
    a dummy on the body at each end, while logic rows, which match nothing, go without."""
    first = members[0]
    body = first.nets[3]
    count = split(first)
    size = (first.model, first.width, first.length, body)
    for device in members:
        if (device.model, device.width, device.length, device.nets[3]) != size:
            raise ValueError(f"{first.name} and {device.name} differ")
    islands, strips, gates = [], [], []
    for device in members:
        drain, gate, source = device.nets[:3]
        for _ in range(count):
            if strips and strips[-1] in (drain, source):
                strips.append(source if strips[-1] == drain else drain)
                gates.append(gate)
            elif strips and strips[0] in (drain, source):
                strips.insert(0, source if strips[0] == drain else drain)
                gates.insert(0, gate)
            else:
                if strips:
                    islands.append((strips, gates))
                strips, gates = [drain, source], [gate]
    islands.append((strips, gates))
    if ends and first.length <= 2:
        islands = [dummy(body)] + islands + [dummy(body)]
    return Plan(kind_of(first), first.width / count, first.length, islands, first.lvt, order=[body])


class Column:
    """Slots stacked from the bus outward, left-aligned."""

    def __init__(self, slots, width=0.0):
        self.slots = slots
        self.w = max([slot.w for slot in slots] + [width])

    def place(self, canvas, x, base, upward):
        """Places the slots from base, the edge nearest the bus, up or down."""
        y = base
        kind = None
        for slot in self.slots:
            if kind:
                space = SPACE if slot.kind == kind else SPACE + WELL
                y = y + space if upward else y - space
            slot.place(canvas, x, y if upward else y - slot.h)
            y = slot.outer[3] if upward else slot.outer[1]
            kind = slot.kind
        for near, far in zip(self.slots, self.slots[1:]):
            if near.kind == far.kind:
                below, above = (near, far) if upward else (far, near)
                join(canvas, below, above, "nsdm" if near.kind == "p" else "psdm")
        self.x0, self.x1 = x, x + self.w
        return self


def band(canvas, columns, x, base, upward, gap):
    for column in columns:
        column.place(canvas, x, base, upward)
        x = snap(column.x1 + gap)


def draw(layout, netlist):
    found = devices(netlist, "gm_dac")
    c = Canvas(layout, "gm_dac")
    riser = Risers(c)
    groups = unit_groups(found)
    check_map(groups)
    sample = groups["R"][0]
    vdd, vss = sample[0].nets[3], found["XIB"].nets[3]

    def named(*names):
        return [found[name] for name in names]

    def slot(*groups_of_names):
        return Slot([plan(named(*names)) for names in groups_of_names])

    def logic(*groups_of_names):
        return Slot([plan(named(*names), ends=False) for names in groups_of_names])

    # the bits' logic left of the array, two bits a column, each bit's nmos and pmos rows together, so that
    # the pins' and the cascode gates' bus lines part at the columns; the pbias diode, the pmos legs and the
    # power-down logic right of the array, and the other bias legs under the bus
    p_bits = [logic([f"XIAP{b}", f"XIBP{b}"], [f"XGU{b}"], [f"XHCG{b}"]) for b in range(6)]
    n_bits = [logic([f"XIAN{b}", f"XIBN{b}", f"XGP{b}"]) for b in range(6)]
    bits = [Column([n_bits[b], p_bits[b], p_bits[b + 1], n_bits[b + 1]], BIT_COLUMN) for b in (4, 2, 0)]
    legs = Column([slot([f"XMP{k}" for k in range(4)], ["XPC"], ["XSB5"], ["XSB8"]),
                   logic(["XPDIP", "XPDBP"], ["XHPBIAS", "XHVBP", "XHVBPC", "XHVP", "XHVPC"]),
                   logic(["XPDIN", "XPDBN"], ["XIH", "XHNBIAS", "XHVBNC"])])
    upper = bits + [legs]
    lower = [
        Column([Slot([plan(named("XIS"), ends=False), plan(named("XIB")),
                      plan(named("XNR1", "XNR2", "XNR3", "XNR4")), plan(named("XNC1", "XNC2", "XNC3", "XNC4"))])]),
        Column([slot([f"XMN{k}" for k in range(8)] + ["XMS0", "XMS1"], ["XSQ0", "XSQ1"], ["XSB7"], ["XSB11"])]),
        Column([slot(["XSB1", "XSB2"], ["XSB3", "XSB4"], ["XSB12"]), slot(["XSB6"], ["XSB9"], ["XSB10"])]),
    ]
    upper_gap, lower_gap = WELL_SPACE + 2 * WELL, COLUMN_GAP
    spans = []
    left = 0.0
    for column in bits:
        spans.append((left, left + column.w))
        left = snap(left + column.w + upper_gap)

    # unit array from the bottom, in a ring of dummies
    taken = {letter: iter(units) for letter, units in groups.items()}
    width = len(MAP[0]) + 2
    pattern = [[1] * width]
    for line in MAP:
        units = [index for index, letter in enumerate(line) if letter != "."]
        columns = [-1]
        for index, letter in enumerate(line):
            columns.append(next(taken[letter]) if letter != "." else (-1 if index < units[0] else 1))
        pattern.append(columns + [1])
    pattern.append([1] * width)
    x0 = snap(left + ARRAY_MARGIN + TAP)
    base = snap(BUS_START + WELL + TAP + 0.5)
    array_rows = []
    y = base
    for columns in reversed(pattern):
        row = UnitColumns(c, x0, y, columns, sample)
        array_rows.append(row)
        y = row.y1 + ARRAY_ROW_GAP
    inner = (snap(x0 - ARRAY_MARGIN), snap(base - 0.5), snap(array_rows[0].x1 + ARRAY_MARGIN),
             snap(array_rows[-1].y1 + 0.5))
    array_outer = ring(c, "p", *inner)
    for row in array_rows:
        row.rail(inner[0], inner[2])

    spans.insert(0, (array_outer[0], array_outer[2]))
    left = snap(array_outer[2] + upper_gap)
    spans.append((left, left + legs.w))
    left = 0.0
    for column in lower:
        spans.append((left, left + column.w))
        left = snap(left + column.w + lower_gap)

    # nets of each column, and the bus for those that leave a column or reach a pin
    array_nets = {net for row in array_rows for net in row.levels}
    column_nets = [array_nets] + [nets_of(column, vdd, vss) for column in upper + lower]
    pins = LEFT_PINS + RIGHT_PINS
    left_edge, right_edge = min(a for a, _ in spans) - 10, max(b for _, b in spans) + 10
    extents = {}
    for (start, end), nets in zip(spans, column_nets):
        for net in sorted(nets):
            low, high = extents.get(net, (start, end))
            extents[net] = (min(low, start), max(high, end))
    counts = {net: sum(net in nets for nets in column_nets) for net in extents}
    bus = sorted(net for net in extents if counts[net] > 1 or net in pins)
    for net in LEFT_PINS:
        extents[net] = (left_edge, extents[net][1])
    for net in RIGHT_PINS:
        extents[net] = (extents[net][0], right_edge)
    levels = []
    bus_y = {}
    for net in sorted(bus, key=lambda name: (extents[name][0], name)):
        start, end = extents[net]
        for index, last in enumerate(levels):
            if last + 1.0 < start:
                levels[index] = end
                break
        else:
            index = len(levels)
            levels.append(end)
        bus_y[net] = snap(-BUS_PITCH * index)

    band(c, bits, spans[1][0], snap(base - 0.5 - TAP), True, upper_gap)
    band(c, [legs], spans[len(bits) + 1][0], snap(base - 0.5 - TAP), True, upper_gap)
    band(c, lower, 0.0, snap(-BUS_PITCH * (len(levels) - 1) - BUS_START - WELL), False, lower_gap)

    # supply ties, and a via stack on each ring up or down to its strap: pmos rings at a top corner,
    # nmos rings at a bottom corner, moved along the ring where a spine of the other supply passes
    corners = [(vdd, array_outer[0] + TAP / 2, array_outer[3] - TAP / 2)]
    for column in upper + lower:
        for each in column.slots:
            net = vdd if each.kind == "p" else vss
            tie(c, each, net)
            y = each.outer[3] - TAP / 2 if net == vdd else each.outer[1] + TAP / 2
            x = each.outer[0] + TAP / 2 if net == vdd else each.outer[2] - TAP / 2
            step = 1.0 if net == vdd else -1.0
            while any(crosses((net, x, y), other, vdd) for other in corners):
                x += step
            corners.append((net, snap(x), y))
    for net, x, y in corners:
        tower(c, x, y)
        riser.drawn.append((net, x, y - 0.2, y + 0.2))

    # risers: each net once in each column, down or up to its bus line; the array's spread over it
    landings = {net: [] for net in bus}
    for column in upper + lower + [None]:
        entries = {}
        if column is None:
            for row in array_rows:
                for net in row.levels:
                    entries.setdefault(net, []).append((row, None, inner))
        else:
            for each in column.slots:
                for row in each.rows:
                    for net, gate in row.pieces:
                        if net not in (vdd, vss):
                            entries.setdefault(net, []).append((row, gate, each.inner))
        for number, (net, spots) in enumerate(sorted(entries.items())):
            ys = [row.track(net, gate) for row, gate, _ in spots] + ([bus_y[net]] if net in bus else [])
            if len(ys) < 2:
                continue
            low = max(box[0] for _, _, box in spots) + 0.3
            if column is None:
                high = inner[2] - 0.3
                prefer = low + (high - low) * (number + 0.5) / len(entries)
            else:
                high = column.x1 - 0.3
                row, gate, _ = spots[0]
                prefer = row.extent(net, gate)[1]
            x = riser.free(net, snap(prefer), ys, low, high)
            ys = [row.reach(net, x, gate) for row, gate, _ in spots] + ([bus_y[net]] if net in bus else [])
            riser(net, x, ys)
            if net in bus:
                landings[net].append(x)

    # bus lines, the pins on them, and the boundary with its straps
    edge = frame(c)
    for net in bus:
        xs = landings[net]
        if net in LEFT_PINS:
            xs = xs + [edge[0] + 0.5]
        if net in RIGHT_PINS:
            xs = xs + [edge[2] - 0.5]
        c.hwire("met2", min(xs) - 0.2, max(xs) + 0.2, bus_y[net])
    for names, side in ((LEFT_PINS, 0), (RIGHT_PINS, 2)):
        for net in names:
            x = edge[side] + (0.5 if side == 0 else -0.5)
            c.via2(x, bus_y[net])
            stub = (edge[side], bus_y[net] - 0.15, x, bus_y[net] + 0.15)
            c.box("met3", *stub)
            mark(c, "met3", stub, net)
    for net, y0, y1 in ((vdd, edge[3] - STRAP_INSET - STRAP, edge[3] - STRAP_INSET),
                        (vss, edge[1] + STRAP_INSET, edge[1] + STRAP_INSET + STRAP)):
        strap = (edge[0], y0, edge[2], y1)
        c.box("met4", *strap)
        mark(c, "met4", strap, net)
    for net, x, y in corners:
        if net == vdd:
            c.box("met4", x - 0.2, y, x + 0.2, edge[3] - STRAP_INSET - STRAP / 2)
        else:
            c.box("met4", x - 0.2, edge[1] + STRAP_INSET + STRAP / 2, x + 0.2, y)
    finish(c, edge)


def crosses(first, second, vdd):
    """Whether two supply spines of opposite nets, each from its ring to its strap, would meet."""
    if first[0] == second[0]:
        return False
    up, down = (first, second) if first[0] == vdd else (second, first)
    return abs(up[1] - down[1]) < 1.0 and down[2] > up[2]


def nets_of(column, vdd, vss):
    return {net for each in column.slots for part in each.plans for island in part.islands for nets in island
            for net in nets} - {vdd, vss}

