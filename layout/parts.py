"""Device rows, tap rings, vias and labels for the core's drawing, in klayout.db on sky130A."""

import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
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

    def label(self, metal, x, y, text):
        """A port: text on the metal's label layer and a small pin shape, both inside the metal."""
        self.cell.shapes(self.layout.layer(*LABELS[metal])).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))
        half = 0.07
        self.cell.shapes(self.layout.layer(*PINS[metal])).insert(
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


class Row:
    """A row of MOS fingers of one width and length, in islands of shared diffusion.

    islands is a list of (diffusion nets, gate nets), each island with one more diffusion
    than gates. Each diffusion strip is strapped on metal 1 down to a metal 2 track of its
    net below the row, and each gate up to a metal 2 track of its net above it.
    """

    def __init__(self, canvas, x, y, kind, width, length, islands, lvt=False, gap=0.5):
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
                self.strips.append((cursor + SD / 2, net))
                cursor += SD
                if index < len(gates):
                    self.gates.append((cursor, cursor + length, gates[index]))
                    cursor += length
            canvas.box("diff", start, self.y0, cursor, self.y1)
            cursor += gap
        self.x1 = snap(cursor - gap)

        implant = "nsdm" if kind == "n" else "psdm"
        canvas.box(implant, self.x0 - 0.125, self.y0 - 0.125, self.x1 + 0.125, self.y1 + 0.125)
        if lvt:
            canvas.box("lvtn", self.x0 - 0.18, self.y0 - 0.18, self.x1 + 0.18, self.y1 + HEAD + 0.05)

        self.sd_nets = _ordered(net for _, net in self.strips)
        self.gate_nets = _ordered(net for _, _, net in self.gates)
        self.sd_track = {net: snap(self.y0 - BELOW - PITCH * i) for i, net in enumerate(self.sd_nets)}
        self.gate_track = {net: snap(self.y1 + HEAD + ABOVE + PITCH * i) for i, net in enumerate(self.gate_nets)}
        self.bottom = min(self.sd_track.values()) - TRACK / 2
        self.top = max(self.gate_track.values()) + TRACK / 2

        for centre, net in self.strips:
            self._strip(centre, net)
        for left, right, net in self.gates:
            self._gate(left, right, net)
        canvas.box("npc", self.gates[0][0] - 0.1, self.y1 + 0.2, self.gates[-1][1] + 0.1, self.y1 + HEAD + 0.02)

        for net, y in self.sd_track.items():
            xs = [centre for centre, name in self.strips if name == net]
            canvas.hwire("met2", min(xs) - 0.16, max(xs) + 0.16, y)
        for net, y in self.gate_track.items():
            xs = [(left + right) / 2 for left, right, name in self.gates if name == net]
            canvas.hwire("met2", min(xs) - 0.16, max(xs) + 0.16, y)

    def _strip(self, centre, net):
        c = self.canvas
        c.cuts("licon", centre - 0.085, self.y0 + 0.06, centre + 0.085, self.y1 - 0.06, 0.17, 0.17)
        c.box("li", centre - 0.165, self.y0 - 0.02, centre + 0.165, self.y1 + 0.02)
        c.cuts("mcon", centre - 0.085, self.y0 + 0.06, centre + 0.085, self.y1 - 0.06, 0.17, 0.19)
        track = self.sd_track[net]
        c.box("met1", centre - STRIP / 2, track - 0.16, centre + STRIP / 2, self.y1)
        c.box("via1", centre - 0.075, track - 0.075, centre + 0.075, track + 0.075)

    def _gate(self, left, right, net):
        c = self.canvas
        c.box("poly", left, self.y0 - 0.13, right, self.y1 + HEAD)
        head = self.y1 + 0.3
        c.cuts("licon", left + 0.1, head, right - 0.1, head + 0.17, 0.17, 0.17)
        c.box("li", left + 0.0, head - 0.08, right - 0.0, head + 0.25)
        c.cuts("mcon", left + 0.09, head - 0.0, right - 0.09, head + 0.17, 0.17, 0.19)
        track = self.gate_track[net]
        c.box("met1", left + 0.03, head - 0.06, right - 0.03, track + 0.16)
        middle = (left + right) / 2
        c.box("via1", middle - 0.075, track - 0.075, middle + 0.075, track + 0.075)

    def xs(self, net):
        """x of every diffusion strip of a net."""
        return [centre for centre, name in self.strips if name == net]

    def _is_gate(self, net, gate):
        # a dummy's net has both tracks, so it must say which one it means
        if gate is None:
            if net in self.sd_track and net in self.gate_track:
                raise ValueError(f"{net} has a diffusion and a gate track; give gate=True or False")
            return net not in self.sd_track
        return gate

    def extent(self, net, gate=None):
        """x range of a net's metal 2 track."""
        if self._is_gate(net, gate):
            xs = [(left + right) / 2 for left, right, name in self.gates if name == net]
        else:
            xs = self.xs(net)
        return min(xs) - 0.16, max(xs) + 0.16

    def track(self, net, gate=None):
        if self._is_gate(net, gate):
            return self.gate_track[net]
        return self.sd_track[net]


def span(islands, length, gap=0.5):
    """Width of a row's diffusion, before the row is drawn."""
    strips = sum(len(diffs) for diffs, _ in islands)
    gates = sum(len(gates) for _, gates in islands)
    return strips * SD + gates * length + (len(islands) - 1) * gap


def below(islands):
    """Depth of a row's diffusion tracks under its diffusion, to the last track's edge."""
    nets = _ordered(net for diffs, _ in islands for net in diffs)
    return BELOW + PITCH * (len(nets) - 1) + TRACK / 2


def above(islands):
    """Height of a row's gate heads and gate tracks over its diffusion, to the last track's edge."""
    nets = _ordered(net for _, gates in islands for net in gates)
    return HEAD + ABOVE + PITCH * (len(nets) - 1) + TRACK / 2


def ring(canvas, kind, x0, y0, x1, y1, well=False):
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
        c.cuts("licon", sx0 + 0.3, sy0 + 0.0, sx1 - 0.3, sy1, 0.17, 0.17)
        c.cuts("mcon", sx0 + 0.3, sy0 + 0.0, sx1 - 0.3, sy1, 0.17, 0.19)
    for sx0, sy0, sx1, sy1 in sides[2:]:
        c.cuts("licon", sx0, sy0 + 0.3, sx1, sy1 - 0.3, 0.17, 0.17)
        c.cuts("mcon", sx0, sy0 + 0.3, sx1, sy1 - 0.3, 0.17, 0.19)
    implant = "psdm" if kind == "n" else "nsdm"
    c.box(implant, outer[0] - 0.125, outer[1] - 0.125, outer[2] + 0.125, y0 + 0.125)
    c.box(implant, outer[0] - 0.125, y1 - 0.125, outer[2] + 0.125, outer[3] + 0.125)
    c.box(implant, outer[0] - 0.125, y0, x0 + 0.125, y1)
    c.box(implant, x1 - 0.125, y0, outer[2] + 0.125, y1)
    if kind == "p":
        c.box("nwell", outer[0] - 0.18, outer[1] - 0.18, outer[2] + 0.18, outer[3] + 0.18)
    return outer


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


def _ordered(names):
    seen = []
    for name in names:
        if name not in seen:
            seen.append(name)
    return seen


class Device:
    def __init__(self, name, nets, model, width, length):
        self.name = name
        self.nets = nets
        self.model = model
        self.width = width
        self.length = length


def devices(path, subckt):
    """The MOS instances of one subcircuit of a SPICE file, by instance name, with W and L in um."""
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
        found[words[0]] = Device(words[0], plain[:-1], plain[-1].replace("sky130_fd_pr__", ""),
                                 float(params["w"]), float(params["l"]))
    if not found:
        raise ValueError(f"no devices of {subckt} in {path}")
    return found
