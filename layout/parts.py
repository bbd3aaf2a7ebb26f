"""Device rows, resistor rows, tap rings, tracks, vias and labels for the core's drawing, in klayout.db on sky130A."""

import itertools
import math

import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "npc": (95, 20),
    "rpm": (86, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "boundary": (235, 4),
}

LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}

# contact regions and strap pitches
SD = 0.45
STRIP = 0.32
TRACK = 0.30
PITCH = 0.60
HEAD = 0.55
# first diffusion track under the diffusion, first gate track over the gate heads
BELOW = 0.6
ABOVE = 0.55
TAP = 0.34
MET3 = 0.40

# clearances inside the tap rings
MARGIN_X = 0.6
MARGIN_Y = 0.3
ISLAND_GAP = 0.5
ROW_GAP = 0.4

# n-well beyond a tap ring, and the space from it to a p-tap ring
WELL = 0.18
SPACE = 0.3
WELL_SPACE = 1.27

# poly resistors: contact heads, row pitch, room to the ring
RES_HEAD = 2.08
RES_PITCH = 0.8
RES_MARGIN = 1.0

# half width of a swapped pair's crossing at the axis
CROSS = 0.6

# widest finger of a unit device; a wider unit is drawn as several fingers
FINGER_LIMIT = 10.0


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    """One cell of a layout, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self._index = {}

    def layer(self, spec):
        if spec not in self._index:
            self._index[spec] = self.layout.layer(*spec)
        return self._index[spec]

    def box(self, name, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID or y1 - y0 < GRID:
            raise ValueError(f"empty {name} box at {x0}, {y0}")
        self.cell.shapes(self.layer(LAYERS[name])).insert(db.DBox(x0, y0, x1, y1))

    def cuts(self, name, x0, y0, x1, y1, size, space):
        """An array of square cuts centred in the box; at least one cut must fit."""
        columns = int((x1 - x0 + space + 1e-9) // (size + space))
        rows = int((y1 - y0 + space + 1e-9) // (size + space))
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for a {name} cut in {x1 - x0:.3f} x {y1 - y0:.3f}")
        left = snap((x0 + x1 - columns * size - (columns - 1) * space) / 2)
        bottom = snap((y0 + y1 - rows * size - (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.box(name, x, y, x + size, y + size)

    def name(self, metal, x, y, text):
        """Text alone on a metal's label layer, for an inner net that a testbench probes."""
        self.cell.shapes(self.layer(LABELS[metal])).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def label(self, metal, x, y, text):
        """A port: text on the metal's label layer and a small pin shape, both inside the metal."""
        self.name(metal, x, y, text)
        half = 0.07
        self.cell.shapes(self.layer(PINS[metal])).insert(
            db.DBox(snap(x - half), snap(y - half), snap(x + half), snap(y + half)))

    # vias, each with its landing pads
    def via1(self, x, y):
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def stack(self, x, y):
        """met1 up to met3 at one point."""
        self.via1(x, y)
        self.via2(x, y)

    def hwire(self, metal, x0, x1, y, width=TRACK):
        self.box(metal, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, metal, x, y0, y1, width=None):
        width = width or (MET3 if metal == "met3" else TRACK)
        self.box(metal, x - width / 2, y0, x + width / 2, y1)


def _levels(nets, order):
    """Track levels, nearest first: the order's entries that are present (a tuple shares one level),
    then the other nets as they first appear."""
    levels = []
    placed = set()
    for item in order:
        members = [item] if isinstance(item, str) else list(item)
        present = [net for net in members if net in nets and net not in placed]
        if present:
            levels.append(present)
            placed.update(present)
    return levels + [[net] for net in nets if net not in placed]


def is_local(row, net, gate):
    return net in row.local or (net, gate) in row.local


def _ordered(names):
    seen = []
    for name in names:
        if name not in seen:
            seen.append(name)
    return seen


class Row:
    """A row of MOS fingers of one width and length, in islands of shared diffusion.

    islands is a list of (diffusion nets, gate nets), each island with one more diffusion
    than gates. Each diffusion strip is strapped on metal 1 down to a metal 2 track of its
    net below the row, and each gate up to a metal 2 track of its net above it. The tracks
    stack in the given order, nearest first (gate_order, where given, for the gate tracks). Nets
    in local get a track piece for each run of their own contacts (dummies at the ends), and each
    pair in swap trades levels at the axis, so that both see the same neighbours. An entry of local
    may be a (net, gate) pair, which makes only that side's track local.
    """

    def __init__(self, canvas, x, y, kind, width, length, islands, lvt=False, gap=ISLAND_GAP,
                 order=(), swap=(), local=(), axis=None, gate_order=None):
        if kind not in ("n", "p"):
            raise ValueError("kind is n or p")
        self.canvas = canvas
        self.kind = kind
        self.width = width
        self.length = length
        self.x0 = snap(x)
        self.y0 = snap(y)
        self.y1 = snap(y + width)
        self.strips = []
        self.gates = []

        cursor = self.x0
        for number, (diffs, gates) in enumerate(islands):
            if len(diffs) != len(gates) + 1:
                raise ValueError(f"island {number}: {len(diffs)} diffusions for {len(gates)} gates")
            start = cursor
            for index, net in enumerate(diffs):
                self.strips.append((snap(cursor + SD / 2), net))
                cursor += SD
                if index < len(gates):
                    self.gates.append((snap(cursor), snap(cursor + length), gates[index]))
                    cursor += length
            canvas.box("diff", start, self.y0, cursor, self.y1)
            cursor += gap
        self.x1 = snap(cursor - gap)

        implant = "nsdm" if kind == "n" else "psdm"
        canvas.box(implant, self.x0 - 0.125, self.y0 - 0.125, self.x1 + 0.125, self.y1 + 0.125)
        if lvt:
            canvas.box("lvtn", self.x0 - 0.18, self.y0 - 0.18, self.x1 + 0.18, self.y1 + HEAD + 0.05)

        self._tracks(self.y0 - BELOW, self.y1 + HEAD + ABOVE, order, swap, local, axis,
                     order if gate_order is None else gate_order)
        for centre, net in self.strips:
            self._strip(centre, net)
        for left, right, net in self.gates:
            self._gate(left, right, net)
        canvas.box("npc", self.gates[0][0] - 0.1, self.y1 + 0.2, self.gates[-1][1] + 0.1, self.y1 + HEAD + 0.02)
        self._draw_tracks()

    def _strip(self, centre, net):
        c = self.canvas
        c.cuts("licon", centre - 0.085, self.y0 + 0.06, centre + 0.085, self.y1 - 0.06, 0.17, 0.17)
        c.box("li", centre - 0.165, self.y0 - 0.02, centre + 0.165, self.y1 + 0.02)
        c.cuts("mcon", centre - 0.085, self.y0 + 0.06, centre + 0.085, self.y1 - 0.06, 0.17, 0.19)
        track = self.track(net, False, centre)
        c.box("met1", centre - STRIP / 2, track - 0.16, centre + STRIP / 2, self.y1)
        c.box("via1", centre - 0.075, track - 0.075, centre + 0.075, track + 0.075)

    def _gate(self, left, right, net):
        c = self.canvas
        c.box("poly", left, self.y0 - 0.13, right, self.y1 + HEAD)
        head = self.y1 + 0.3
        c.cuts("licon", left + 0.1, head, right - 0.1, head + 0.17, 0.17, 0.17)
        c.box("li", left, head - 0.08, right, head + 0.25)
        c.cuts("mcon", left + 0.09, head, right - 0.09, head + 0.17, 0.17, 0.19)
        middle = (left + right) / 2
        track = self.track(net, True, middle)
        c.box("met1", left + 0.03, head - 0.06, right - 0.03, track + 0.16)
        c.box("via1", middle - 0.075, track - 0.075, middle + 0.075, track + 0.075)

    def _tracks(self, first_below, first_above, order, swap, local, axis, gate_order):
        self.axis = snap((self.x0 + self.x1) / 2 if axis is None else axis)
        self.local = set(local)
        self.swap = [tuple(pair) for pair in swap]
        self.pieces = {}
        self.levels = {}
        for gate, first, sign in ((False, first_below, -1), (True, first_above, 1)):
            points = self._points(gate)
            levels = _levels(_ordered(net for _, net in points), gate_order if gate else order)
            for index, level in enumerate(levels):
                for net in level:
                    self.levels[(net, gate)] = snap(first + sign * PITCH * index)
            for net in _ordered(net for _, net in points):
                if any(net in pair for pair in self.swap):
                    continue
                y = self.levels[(net, gate)]
                if is_local(self, net, gate):
                    runs, run = [], []
                    for x, name in points:
                        if name == net:
                            run.append(x)
                        elif run:
                            runs.append(run)
                            run = []
                    runs += [run] if run else []
                else:
                    runs = [[x for x, name in points if name == net]]
                self.pieces[(net, gate)] = [[min(run) - 0.16, max(run) + 0.16, y] for run in runs]
            turn = 0
            for first_net, second_net in self.swap:
                if (first_net, gate) in self.levels and (second_net, gate) in self.levels:
                    self._cross(first_net, second_net, gate, points, turn)
                    turn += 1
        ys = [y for pieces in self.pieces.values() for _, _, y in pieces]
        self.bottom = min(ys + [self.y0]) - TRACK / 2
        self.top = max(ys + [self.y1]) + TRACK / 2

    def _points(self, gate):
        if gate:
            return sorted(((left + right) / 2, net) for left, right, net in self.gates)
        return sorted(self.strips)

    def _cross(self, first, second, gate, points, turn):
        """first keeps its level left of the axis and takes second's on the right, on metal 2;
        second takes first's level right of the axis over a metal 3 bridge. Successive crossings
        turn their bridges opposite ways, so that bridges on neighbouring levels keep apart."""
        c = self.canvas
        ya, yb = self.levels[(first, gate)], self.levels[(second, gate)]
        cx = self.axis
        xs = [x for x, name in points if name in (first, second)]
        if not xs:
            return
        near = [x for x in xs if abs(x - cx) < 0.45]
        if near:
            raise ValueError(f"{first} and {second} have a contact on the axis at x {near[0]}")
        left, right = min(xs + [cx - CROSS]) - 0.19, max(xs + [cx + CROSS]) + 0.19
        own = [x for x, name in points if name == second]
        inner_left = max([x + 0.16 for x in own if x < cx] + [cx - CROSS + 0.19])
        inner_right = min([x - 0.16 for x in own if x > cx] + [cx + CROSS - 0.19])
        self.pieces[(first, gate)] = [[left, cx + TRACK / 2, ya], [cx - TRACK / 2, right, yb]]
        self.pieces[(second, gate)] = [[left, inner_left, yb], [inner_right, right, ya]]
        c.vwire("met2", cx, min(ya, yb) - TRACK / 2, max(ya, yb) + TRACK / 2)
        c.via2(cx - CROSS, yb)
        c.via2(cx + CROSS, ya)
        upright, level = (cx - CROSS, ya) if turn % 2 == 0 else (cx + CROSS, yb)
        c.vwire("met3", upright, min(ya, yb) - 0.2, max(ya, yb) + 0.2)
        c.hwire("met3", cx - CROSS - 0.2, cx + CROSS + 0.2, level, MET3)

    def _draw_tracks(self):
        for pieces in self.pieces.values():
            for left, right, y in pieces:
                self.canvas.hwire("met2", left, right, y)

    def _piece(self, net, gate, x):
        if (net, gate) not in self.pieces:
            raise ValueError(f"no {'gate' if gate else 'diffusion'} track of {net}")
        pieces = self.pieces[(net, gate)]
        if (net, gate) in self.levels and any(net in pair for pair in self.swap):
            return pieces[0] if x < self.axis else pieces[1]
        return min(pieces, key=lambda piece: 0 if piece[0] <= x <= piece[1] else min(abs(x - piece[0]), abs(x - piece[1])))

    def _is_gate(self, net, gate):
        # a dummy's net has both tracks, so it must say which one it means
        if gate is None:
            both = (net, True) in self.pieces and (net, False) in self.pieces
            if both:
                raise ValueError(f"{net} has a diffusion and a gate track; give gate=True or False")
            return (net, False) not in self.pieces
        return gate

    def track(self, net, gate=None, x=None):
        """y of a net's track, on the side of x where the track is split."""
        gate = self._is_gate(net, gate)
        if x is None:
            if len(self.pieces[(net, gate)]) > 1:
                raise ValueError(f"{net} has more than one track piece; give x")
            x = self.pieces[(net, gate)][0][0]
        return self._piece(net, gate, x)[2]

    def xs(self, net, gate=False):
        """x of every contact of a net on one side."""
        return [x for x, name in self._points(gate) if name == net]

    def extent(self, net, gate=None):
        """x range of a net's track, all pieces together."""
        pieces = self.pieces[(net, self._is_gate(net, gate))]
        return min(piece[0] for piece in pieces), max(piece[1] for piece in pieces)

    def middle(self, net, gate=None):
        left, right = self.extent(net, gate)
        return (left + right) / 2

    def reach(self, net, x, gate=None):
        """Carries a net's track on to x and returns its y there."""
        gate = self._is_gate(net, gate)
        piece = self._piece(net, gate, x)
        left, right = min(piece[0], x - 0.19), max(piece[1], x + 0.19)
        self.canvas.hwire("met2", left, right, piece[2])
        return piece[2]


class UnitColumns:
    """A row of cascoded units, each a source under its cascode on one diffusion column, with dummy columns.

    columns holds a (source, cascode) pair of Devices for a unit, or -1 or 1 for a dummy on the body with its
    gate contact on that side; sample is a unit that gives the sizes. The units must stand side by side. Their
    source gates are one poly line, contacted left of the first unit, and each cascode gate is contacted right
    of its own column. The middle node stays bare diffusion. Metal 2 tracks run along the row over the
    columns, one a net: the drains at the drain contacts, then the source gate, then the cascode gates.
    """

    PITCH = 1.9
    # tracks as wide as a via's pad, so that pads of one net side by side leave no notch
    TRACK = 0.38
    # the cascode's lvtn keeps 0.415 um from the source's gate
    MIDDLE = 0.6

    def __init__(self, canvas, x, y, columns, sample):
        pairs = [column for column in columns if not isinstance(column, int)]
        first = [index for index, column in enumerate(columns) if not isinstance(column, int)]
        if first != list(range(first[0], first[-1] + 1) if first else []):
            raise ValueError("the units of a column row must stand side by side")
        source, cascode = sample
        for unit_source, unit_cascode in pairs:
            if unit_cascode.nets[2] != unit_source.nets[0] or unit_source.nets[1] != source.nets[1]:
                raise ValueError(f"{unit_source.name} and {unit_cascode.name} are no cascoded unit on the common gate")
            matched(unit_source, source)
            matched(unit_cascode, cascode)
        self.canvas = canvas
        self.width = source.width
        self.x0, self.y0 = snap(x), snap(y)
        self.x1 = snap(x + (len(columns) - 1) * self.PITCH + self.width)
        self.gates = [(snap(y + SD), snap(y + SD + source.length))]
        bottom = self.gates[0][1] + self.MIDDLE
        self.gates.append((snap(bottom), snap(bottom + cascode.length)))
        self.y1 = snap(self.gates[1][1] + SD)
        self.source_y = snap(y + SD / 2)
        self.drain_y = snap(self.y1 - SD / 2)

        nets = _ordered([unit[1].nets[0] for unit in pairs] + [source.nets[1]] * bool(pairs) +
                        [unit[1].nets[1] for unit in pairs])
        bottom_track = self.source_y + 0.46 + TRACK / 2
        self.levels = {net: snap(self.drain_y - PITCH * index) for index, net in enumerate(nets)}
        if nets and min(self.levels.values()) < bottom_track - 1e-6:
            raise ValueError(f"{len(nets)} nets are too many tracks for a column row")
        self.pieces = {net: [self.x0, self.x1] for net in nets}

        c = canvas
        for index, column in enumerate(columns):
            left = snap(x + index * self.PITCH)
            c.box("diff", left, self.y0, left + self.width, self.y1)
            c.box("psdm", left - 0.125, self.y0 - 0.2, left + self.width + 0.125, self.y1 + 0.2)
            self._contact(left, self.source_y)
            self._contact(left, self.drain_y)
            if isinstance(column, int):
                self._dummy(left, column)
            else:
                self._unit(left, column)

        if not pairs:
            return

        # common source gate, contacted left of the first unit
        left, right = x + first[0] * self.PITCH, x + first[-1] * self.PITCH + self.width
        low, high = self.gates[0]
        c.box("poly", left - 0.55, low, right + 0.13, high)
        self._head(left - 0.385, (low + high) / 2, source.nets[1])
        c.box("lvtn", left - 0.18, self.gates[1][0] - 0.18, right + 0.18, self.gates[1][1] + 0.18)
        for net, level in self.levels.items():
            c.hwire("met2", self.x0, self.x1, level, self.TRACK)

    def _contact(self, left, y):
        c = self.canvas
        right = left + self.width
        c.cuts("licon", left + 0.06, y - 0.085, right - 0.06, y + 0.085, 0.17, 0.17)
        c.box("li", left - 0.005, y - 0.165, right + 0.005, y + 0.165)
        c.cuts("mcon", left + 0.06, y - 0.085, right - 0.06, y + 0.085, 0.17, 0.19)
        c.box("met1", left, y - 0.16, right, y + 0.16)

    def _head(self, x, y, net=None):
        """A poly contact centred at x, y, with metal 1 down or up to the net's track."""
        c = self.canvas
        c.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        c.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        c.box("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        c.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        track = self.levels[net] if net else y
        c.box("met1", x - 0.16, min(y, track) - 0.16, x + 0.16, max(y, track) + 0.16)
        if net:
            c.via1(x, track)

    def _unit(self, left, pair):
        source, cascode = pair
        c = self.canvas
        low, high = self.gates[1]
        right = left + self.width
        c.box("poly", left - 0.13, low, right + 0.55, high)
        self._head(right + 0.385, (low + high) / 2, cascode.nets[1])
        middle = left + self.width / 2
        track = self.levels[cascode.nets[0]]
        if abs(track - self.drain_y) > 1e-6:
            c.box("met1", middle - 0.16, track - 0.16, middle + 0.16, self.drain_y)
        c.via1(middle, track)

    def _dummy(self, left, side):
        c = self.canvas
        low, high = self.gates[0][0], self.gates[1][1]
        right = left + self.width
        c.box("poly", left - (0.55 if side < 0 else 0.13), low, right + (0.55 if side > 0 else 0.13), high)
        y = snap((low + high) / 2)
        x = left - 0.385 if side < 0 else right + 0.385
        self._head(x, y)
        middle = left + self.width / 2
        c.box("met1", min(x, middle) - 0.16, y - 0.16, max(x, middle) + 0.16, y + 0.16)
        c.box("met1", middle - 0.16, self.source_y, middle + 0.16, self.drain_y)

    def rail(self, x0, x1):
        """The body's metal 1 rail along the source contacts, from x0 to x1."""
        self.canvas.hwire("met1", x0, x1, self.source_y, 0.32)

    def track(self, net, gate=None, x=None):
        return self.levels[net]

    def reach(self, net, x, gate=None):
        piece = self.pieces[net]
        piece[0], piece[1] = min(piece[0], x - 0.19), max(piece[1], x + 0.19)
        self.canvas.hwire("met2", piece[0], piece[1], self.levels[net], self.TRACK)
        return self.levels[net]


class ResistorStack:
    """res_high_po lying along x, rows stacked at RES_PITCH; rows is a list of (left net, right net),
    bottom first. The body runs from x to x + length, so Magic's l equals length. Heads are reached
    by via stacks at a column, a given distance out from the body's end."""

    def __init__(self, canvas, x, y, width, length, rows, axis=None):
        self.canvas = canvas
        self.width = width
        self.length = length
        self.rows = rows
        self.x0 = snap(x)
        self.x1 = snap(x + length)
        self.axis = snap((self.x0 + self.x1) / 2 if axis is None else axis)
        self.ys = [snap(y + width / 2 + RES_PITCH * index) for index in range(len(rows))]
        self.pieces = {}
        self.local = set()

        c = canvas
        low, high = self.ys[0] - width / 2, self.ys[-1] + width / 2
        left, right = self.x0 - RES_HEAD, self.x1 + RES_HEAD
        c.box("npc", left - 0.095, low - 0.095, right + 0.095, high + 0.095)
        c.box("psdm", left - 0.11, low - 0.11, right + 0.11, high + 0.11)
        c.box("rpm", left - 0.2, low - 0.46, right + 0.2, high + 0.46)
        for y in self.ys:
            c.box("poly", left, y - width / 2, right, y + width / 2)
            c.box("polyres", self.x0, y - width / 2, self.x1, y + width / 2)
            for start, end in ((self.x0 - 2.0, self.x0), (self.x1, self.x1 + 2.0)):
                c.box("licon", start, y - 0.095, end, y + 0.095)
                c.box("li", start - 0.08, y - width / 2, end + 0.08, y + width / 2)
                c.cuts("mcon", start, y - 0.085, end, y + 0.085, 0.17, 0.19)
                c.box("met1", start - 0.05, y - 0.15, end + 0.05, y + 0.15)

    def column(self, side, offset):
        """x of a column offset um out from the body's end, on side -1 (left) or 1 (right)."""
        return snap(self.x0 - offset if side < 0 else self.x1 + offset)

    def lift(self, net, side, x):
        """Via stacks up to metal 3 on every head of net on one side, at x; returns their y."""
        ys = [y for y, nets in zip(self.ys, self.rows) if nets[0 if side < 0 else 1] == net]
        if not ys:
            raise ValueError(f"no {net} head on side {side}")
        for y in ys:
            self.canvas.stack(x, y)
        return ys

    def strap(self, net, y, x0, x1):
        """A metal 2 strap for net at y between two columns, which reach() can carry further."""
        self.canvas.hwire("met2", x0 - 0.19, x1 + 0.19, y)
        self.pieces[(net, False)] = [[x0 - 0.19, x1 + 0.19, y]]

    def reach(self, net, x, gate=False):
        piece = self.pieces[(net, False)][0]
        self.canvas.hwire("met2", min(piece[0], x - 0.19), max(piece[1], x + 0.19), piece[2])
        return piece[2]

    def track(self, net, gate=False, x=None):
        return self.pieces[(net, False)][0][2]

    def ends(self, net):
        """Heads on net (the body: dummies, grounded ends), as (side, y, outer x)."""
        found = []
        for y, (left, right) in zip(self.ys, self.rows):
            found += [(-1, y, self.x0 - 2.05)] if left == net else []
            found += [(1, y, self.x1 + 2.05)] if right == net else []
        return found


class StackPlan:
    """A ResistorStack before it is drawn, with room for a strap under and over it."""

    kind = "n"
    margin = RES_MARGIN

    def __init__(self, resistor, rows):
        self.width = resistor.width
        self.length = resistor.length
        self.rows = rows
        self.height = snap(RES_PITCH * (len(rows) - 1) + self.width)

    def span(self):
        return snap(self.length + 2 * RES_HEAD)

    def below(self):
        return snap(RES_PITCH - self.width / 2 + TRACK / 2)

    def above(self):
        return self.below()

    def draw(self, canvas, x, y, axis=None):
        return ResistorStack(canvas, x + RES_HEAD, y, self.width, self.length, self.rows, axis=axis)


class Plan:
    """The islands of one row, with the size it will take before it is drawn."""

    margin = MARGIN_X

    def __init__(self, kind, width, length, islands, lvt=False, order=(), swap=(), local=(), gap=ISLAND_GAP,
                 gate_order=None):
        self.kind = kind
        self.width = snap(width)
        self.height = self.width
        self.length = length
        self.islands = islands
        self.lvt = lvt
        self.order, self.swap, self.local = order, swap, local
        self.gap = gap
        self.gate_order = gate_order

    def span(self):
        strips = sum(len(diffs) for diffs, _ in self.islands)
        gates = sum(len(gates) for _, gates in self.islands)
        return snap(strips * SD + gates * self.length + (len(self.islands) - 1) * self.gap)

    def _count(self, part):
        nets = _ordered(net for island in self.islands for net in island[part])
        order = self.gate_order if part == 1 and self.gate_order is not None else self.order
        return len(_levels(nets, order))

    def below(self):
        """Depth of the diffusion tracks under the diffusion, to the last track's edge."""
        return BELOW + PITCH * (self._count(0) - 1) + TRACK / 2

    def above(self):
        """Height of the gate heads and gate tracks over the diffusion, to the last track's edge."""
        return HEAD + ABOVE + PITCH * (self._count(1) - 1) + TRACK / 2

    def draw(self, canvas, x, y, axis=None):
        return Row(canvas, x, y, self.kind, self.width, self.length, self.islands, lvt=self.lvt, gap=self.gap,
                   order=self.order, swap=self.swap, local=self.local, axis=axis, gate_order=self.gate_order)


class Slot:
    """Plans stacked bottom to top in one tap ring, each centred, sized before it is placed."""

    def __init__(self, plans, kind=None):
        self.plans = plans if isinstance(plans, list) else [plans]
        self.kind = kind or self.plans[0].kind
        self.inner_w = snap(max(plan.span() + 2 * plan.margin for plan in self.plans))
        heights = [plan.below() + plan.height + plan.above() for plan in self.plans]
        self.inner_h = snap(sum(heights) + ROW_GAP * (len(self.plans) - 1) + 2 * MARGIN_Y)
        self.w = snap(self.inner_w + 2 * TAP)
        self.h = snap(self.inner_h + 2 * TAP)

    def place(self, canvas, x, y):
        """Draws the rows and the ring with the ring's outer lower left corner at (x, y)."""
        self.inner = (snap(x + TAP), snap(y + TAP), snap(x + TAP + self.inner_w), snap(y + TAP + self.inner_h))
        self.centre = snap((self.inner[0] + self.inner[2]) / 2)
        self.rows = []
        cursor = self.inner[1] + MARGIN_Y
        for plan in self.plans:
            left = snap(self.centre - plan.span() / 2)
            self.rows.append(plan.draw(canvas, left, cursor + plan.below(), axis=self.centre))
            cursor += plan.below() + plan.height + plan.above() + ROW_GAP
        self.outer = ring(canvas, self.kind, *self.inner)
        self.row = self.rows[0]
        return self


def ring(canvas, kind, x0, y0, x1, y1):
    """A tap ring whose inside is the box; ptap (kind n rows) or ntap in an n-well (kind p).

    Returns the outer box. Its metal 1 is a closed ring of width TAP.
    """
    c = canvas
    outer = (snap(x0 - TAP), snap(y0 - TAP), snap(x1 + TAP), snap(y1 + TAP))
    sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
             (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
    for side in sides:
        c.box("tap", *side)
        c.box("li", *side)
        c.box("met1", *side)
    for sx0, sy0, sx1, sy1 in sides[:2]:
        c.cuts("licon", sx0 + 0.3, sy0, sx1 - 0.3, sy1, 0.17, 0.17)
        c.cuts("mcon", sx0 + 0.3, sy0, sx1 - 0.3, sy1, 0.17, 0.19)
    for sx0, sy0, sx1, sy1 in sides[2:]:
        c.cuts("licon", sx0, sy0 + 0.3, sx1, sy1 - 0.3, 0.17, 0.17)
        c.cuts("mcon", sx0, sy0 + 0.3, sx1, sy1 - 0.3, 0.17, 0.19)
    implant = "psdm" if kind == "n" else "nsdm"
    c.box(implant, outer[0] - 0.125, outer[1] - 0.125, outer[2] + 0.125, y0 + 0.125)
    c.box(implant, outer[0] - 0.125, y1 - 0.125, outer[2] + 0.125, outer[3] + 0.125)
    c.box(implant, outer[0] - 0.125, y0, x0 + 0.125, y1)
    c.box(implant, x1 - 0.125, y0, outer[2] + 0.125, y1)
    if kind == "p":
        c.box("nwell", outer[0] - WELL, outer[1] - WELL, outer[2] + WELL, outer[3] + WELL)
    return outer


def tie(canvas, slot, net, row=None):
    """Drops a net's gate and diffusion tracks onto the slot's ring; a local piece goes to its nearer side."""
    left, right = slot.outer[0] + TAP / 2, slot.outer[2] - TAP / 2
    for row in [row] if row else slot.rows:
        for side, y, x in row.ends(net) if hasattr(row, "ends") else []:
            canvas.hwire("met1", x, slot.inner[0] if side < 0 else slot.inner[2], y)
        for gate in (True, False):
            if (net, gate) not in row.pieces:
                continue
            for piece in row.pieces[(net, gate)]:
                sides = [left, right]
                if is_local(row, net, gate):
                    sides = [left if (piece[0] + piece[1]) / 2 < row.axis else right]
                for x in sides:
                    row.reach(net, x, gate)
                    canvas.via1(x, piece[2])


def join(canvas, lower, upper, implant):
    """Fills the gap between two neighbouring rings of one kind with implant and metal 1,
    side by side or one over the other."""
    a, b = lower.outer, upper.outer
    if a[2] <= b[0] or b[2] <= a[0]:
        left, right = (a, b) if a[2] <= b[0] else (b, a)
        y0, y1 = max(left[1], right[1]), min(left[3], right[3])
        if y1 - y0 < 1.0:
            raise ValueError("rings to join must face each other over at least 1 um")
        canvas.box(implant, left[2], y0 - 0.125, right[0], y1 + 0.125)
        canvas.box("met1", left[2], y0, right[0], y1)
    else:
        x0, x1 = max(a[0], b[0]), min(a[2], b[2])
        if x1 - x0 < 1.0:
            raise ValueError("rings to join must face each other over at least 1 um")
        canvas.box(implant, x0 - 0.125, a[3], x1 + 0.125, b[1])
        canvas.box("met1", x0, a[3] - TAP, x1, b[1] + TAP)


class Risers:
    """Metal 3 verticals with a via onto metal 2 at each height, and a check that two nets' verticals never meet."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.drawn = []

    def _meets(self, net, x, bottom, top):
        for other, ox, obottom, otop in self.drawn:
            close = abs(ox - x) < 0.8 - 1e-6 and (other != net or abs(ox - x) > 1e-6)
            if close and bottom < otop + 0.3 and obottom < top + 0.3:
                return other, ox
        return None

    def free(self, net, x, ys, low, high):
        """The x nearest to x, between low and high, where a riser of net over ys meets no other."""
        for step in range(int((high - low) / 0.1) + 1):
            for candidate in (x - 0.1 * step, x + 0.1 * step):
                candidate = snap(candidate)
                if low <= candidate <= high and not self._meets(net, candidate, min(ys) - 0.2, max(ys) + 0.2):
                    return candidate
        raise ValueError(f"no room for a riser of {net} near x {x}")

    def __call__(self, net, x, ys, up=()):
        """A riser over ys, via 2 down onto metal 2 at each of ys and via 3 up onto metal 4 at each of up."""
        ends = [(y, 0.2) for y in ys] + [(y, 0.25) for y in up]
        bottom, top = min(y - half for y, half in ends), max(y + half for y, half in ends)
        meets = self._meets(net, x, bottom, top)
        if meets:
            raise ValueError(f"riser of {net} at x {x} meets {meets[0]} at x {meets[1]}")
        self.drawn.append((net, x, bottom, top))
        self.canvas.vwire("met3", x, min(y for y, _ in ends) - 0.2, max(y for y, _ in ends) + 0.2)
        for y in ys:
            self.canvas.via2(x, y)
        for y in up:
            via3(self.canvas, x, y)


def chain(start, letters, by_letter):
    """Diffusion and gate nets of one island of shared diffusion, fingers in the order of the letters.

    by_letter maps each letter to its Device; each finger must share a strip with the one before.
    """
    strips = [start]
    gates = []
    for letter in letters:
        drain, gate, source = by_letter[letter].nets[:3]
        if strips[-1] == drain:
            strips.append(source)
        elif strips[-1] == source:
            strips.append(drain)
        else:
            raise ValueError(f"{letters} cannot share diffusion at finger {len(gates) + 1}")
        gates.append(gate)
    return strips, gates


def units(pattern, by_letter):
    """Islands of two-finger units, one a letter, each a source, drain, source strip with its own diffusion."""
    islands = []
    for letter in pattern:
        drain, gate, source = by_letter[letter].nets[:3]
        islands.append(([source, drain, source], [gate, gate]))
    return islands


def dummy(body):
    return [body, body], [body]


def unit_plan(pattern, by_letter, order=(), swap=()):
    """Devices in two-finger units after the pattern, each unit on its own diffusion, with a
    dummy island at each end on the body. Every device gets two fingers for each of its letters."""
    widths, bodies = set(), set()
    for letter in set(pattern):
        device = by_letter[letter]
        widths.add(snap(device.width / (2 * pattern.count(letter))))
        bodies.add(device.nets[3])
    sizes = {(device.model, device.length) for device in by_letter.values()}
    if len(widths) != 1 or len(bodies) != 1 or len(sizes) != 1:
        raise ValueError(f"pattern {pattern} gives unequal fingers, bodies or sizes")
    body = bodies.pop()
    first = by_letter[pattern[0]]
    islands = [dummy(body)] + units(pattern, by_letter) + [dummy(body)]
    return Plan(kind_of(first), widths.pop(), first.length, islands, first.lvt, order=[body] + list(order),
                swap=swap, local=[body])


def split(device):
    """Fingers of one unit device, none wider than FINGER_LIMIT."""
    return max(1, math.ceil(device.width / FINGER_LIMIT - 1e-9))


def finger_count(device, finger):
    """Fingers of a device drawn at a given finger width; they must come out even and exact."""
    count = round(device.width / finger)
    if count < 2 or count % 2 or abs(count * finger - device.width) > 1e-6:
        raise ValueError(f"{device.name} (W {device.width}) is no even number of {finger} um fingers")
    return count


def spread(inputs, outputs):
    """Order of a mirror's units, inputs spread evenly among the outputs and symmetric where they can be."""
    total = inputs + outputs
    places = {(2 * index + 1) * total // (2 * inputs) for index in range(inputs)}
    return ["in" if place in places else "out" for place in range(total)]


def matched(first, second):
    if (first.model, first.width, first.length) != (second.model, second.width, second.length):
        raise ValueError(f"{first.name} and {second.name} differ")


def kind_of(device):
    return "n" if device.model.startswith("nfet") else "p"


class Device:
    def __init__(self, name, nets, model, width, length):
        self.name = name
        self.nets = nets
        self.model = model
        self.width = width
        self.length = length

    @property
    def lvt(self):
        return self.model.endswith("_lvt")


def devices(path, subckt):
    """The kit devices of one subcircuit of a SPICE file, by instance name, sizes in um.

    A res_high_po takes its width from the model's name (0p35 is 0.35 um).
    """
    found = {}
    inside = False
    for line in open(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == subckt
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("x"):
            continue
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        if not plain[-1].startswith("sky130_fd_pr__"):
            continue
        model = plain[-1].replace("sky130_fd_pr__", "")
        if model.startswith("res_high_po_"):
            width = float(model.rsplit("_", 1)[1].replace("p", "."))
        else:
            width = float(params["w"])
        found[words[0]] = Device(words[0], plain[:-1], model, width, float(params["l"]))
    if not found:
        raise ValueError(f"no devices of {subckt} in {path}")
    return found


def group(found, prefix, same_nets=True):
    """The devices named prefix1, prefix2, ..., which must share one size (and nets, unless told)."""
    members = [found[name] for name in sorted(found) if name.rstrip("0123456789") == prefix]
    if not members:
        raise ValueError(f"no device {prefix}*")
    sizes = {(device.model, device.width, device.length) + (tuple(device.nets) if same_nets else ())
             for device in members}
    if len(sizes) != 1:
        raise ValueError(f"{prefix}* differ: {sorted(sizes)}")
    return members


def finish(canvas, bounds=None):
    """Moves the cell's origin to the boundary's lower left and draws the boundary there."""
    left, bottom, right, top = bounds or frame(canvas)
    canvas.cell.transform(db.DTrans(db.DVector(-left, -bottom)))
    canvas.box("boundary", 0, 0, right - left, top - bottom)


# block edges: supply straps on metal 4 along the top and bottom, signal pins on metal 3 out to the boundary

LAYERS.update(via3=(70, 44), met4=(71, 20))
LABELS["met4"], PINS["met4"] = (71, 5), (71, 16)

HALO = 1.3
STRAP = 0.8
INSET = 0.2
PIN = 0.6


def frame(canvas, halo=HALO):
    """The boundary halo outside everything drawn so far, on a 0.01 um grid, as (left, bottom, right, top)."""
    box = canvas.cell.dbbox()
    return (math.floor((box.left - halo) * 100 + 1e-6) / 100, math.floor((box.bottom - halo) * 100 + 1e-6) / 100,
            math.ceil((box.right + halo) * 100 - 1e-6) / 100, math.ceil((box.top + halo) * 100 - 1e-6) / 100)


def clear(canvas, name, x0, y0, x1, y1, space):
    """True where no shape on the layer comes within space of the box."""
    probe = db.DBox(x0 - space + 0.001, y0 - space + 0.001, x1 + space - 0.001, y1 + space - 0.001)
    shapes = db.Region(canvas.cell.begin_shapes_rec(canvas.layer(LAYERS[name])))
    return shapes.interacting(db.Region(probe.to_itype(canvas.layout.dbu))).is_empty()


def via3(canvas, x, y):
    # a lone stack's metal 3 would be under the minimum area at the via's own size
    canvas.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    canvas.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    canvas.box("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def mark(canvas, metal, box, net):
    """A port: its pin shape over the box and its text in the middle."""
    box = db.DBox(*[snap(value) for value in box])
    canvas.cell.shapes(canvas.layer(PINS[metal])).insert(box)
    canvas.name(metal, box.center().x, box.center().y, net)


def pin(canvas, bounds, net, edge, x, y, at=None):
    """Takes a net from a metal 2 point out to the boundary on metal 3. Towards a side edge the metal 3
    first steps along a column at x to the height at, then runs out; to the top or bottom it runs straight."""
    left, bottom, right, top = bounds
    canvas.via2(x, y)
    if edge in ("left", "right"):
        at = y if at is None else at
        canvas.vwire("met3", x, min(y, at) - 0.2, max(y, at) + 0.2)
        end, inward = (left, 1) if edge == "left" else (right, -1)
        canvas.hwire("met3", x, end, at, MET3)
        mark(canvas, "met3", (end, at - MET3 / 2, end + inward * PIN, at + MET3 / 2), net)
    else:
        end, inward = (top, -1) if edge == "top" else (bottom, 1)
        canvas.vwire("met3", x, y, end)
        mark(canvas, "met3", (x - MET3 / 2, end, x + MET3 / 2, end + inward * PIN), net)


def supply(canvas, bounds, net, rings, top):
    """A metal 4 strap on net along the top or bottom edge, pinned over its whole length, and a metal 4
    spine to it from a via stack on the side of each ring that faces it."""
    left, bottom, right, high = bounds
    y0, y1 = (high - INSET - STRAP, high - INSET) if top else (bottom + INSET, bottom + INSET + STRAP)
    canvas.box("met4", left, y0, right, y1)
    mark(canvas, "met4", (left, y0, right, y1), net)
    for ring in rings:
        y = ring[3] - TAP / 2 if top else ring[1] + TAP / 2
        end = y0 if top else y1
        centre = (ring[0] + ring[2]) / 2
        for step in range(int((ring[2] - ring[0]) / 0.2) - 4):
            x = snap(centre + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1))
            low, up = sorted((y - 0.2 if top else y + 0.2, end - 0.31 if top else end + 0.31))
            if (clear(canvas, "met2", x - 0.19, y - 0.19, x + 0.19, y + 0.19, 0.14)
                    and clear(canvas, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25, 0.3)
                    and clear(canvas, "met4", x - 0.2, low, x + 0.2, up, 0.3)):
                break
        else:
            raise ValueError(f"no room for a {net} spine on the ring at {ring}")
        canvas.stack(x, y)
        via3(canvas, x, y)
        canvas.vwire("met4", x, min(y, end), max(y, end), 0.4)


def open_column(canvas, x, y, end):
    """True where a metal 3 column at x from y to end comes near no other metal 3."""
    return clear(canvas, "met3", x - 0.2, min(y, end) - 0.2, x + 0.2, max(y, end) + 0.2, 0.3)


def free(canvas, xs, y, end):
    """The first x of xs where a metal 3 column from y to end comes near no other metal 3."""
    for x in xs:
        if open_column(canvas, snap(x), y, end):
            return snap(x)
    raise ValueError(f"no free metal 3 column from y {y} to {end}")


def across(low, high, start):
    """Candidate columns from start across the range, in 0.1 um steps."""
    step = 0.1 if start <= (low + high) / 2 else -0.1
    return [start + step * index for index in range(int((high - low) / 0.1) + 1)]


def side_pins(canvas, bounds, edge, routes):
    """Pins of several tracks on one side edge, each as (net, row, gate, target height or None).
    Each track is carried on metal 2 to its own column, and a pin whose column steps past another's
    target lies outside it."""
    inward = 1 if edge == "left" else -1
    end = bounds[0] if edge == "left" else bounds[2]
    heights = [(row.track(net, gate, end), row.track(net, gate, end) if target is None else target)
               for net, row, gate, target in routes]

    def fits(order):
        return all(not min(heights[outer]) - 0.75 < heights[index][1] < max(heights[outer]) + 0.75
                   for place, index in enumerate(order) for outer in order[:place])

    order = next(order for order in itertools.permutations(range(len(routes))) if fits(order))
    for place, index in enumerate(order):
        net, row, gate, target = routes[index]
        x = snap(end + inward * (0.5 + 0.7 * place))
        pin(canvas, bounds, net, edge, x, row.reach(net, x, gate), target)


def tower(canvas, x, y):
    """met1 up to met4 at one point."""
    canvas.stack(x, y)
    canvas.box("met3", x - 0.2, y - 0.31, x + 0.2, y + 0.31)
    canvas.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    canvas.box("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
