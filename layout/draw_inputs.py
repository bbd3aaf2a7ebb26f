"""Layout of gm_inputs."""

import parts
from parts import TAP, Canvas, Row, chain, devices, ring, snap

# clearances inside and between the tap rings
MARGIN_X = 0.6
MARGIN_Y = 0.3
SPACE = 0.3
ISLAND_GAP = 0.5

# n-well beyond the tap ring, as ring() draws it
WELL = 0.18

# input verticals on metal 3, either side of the axis
INPUT_OFFSET = 0.6


class Plan:
    """The islands of one row, with the size it will take before it is drawn."""

    def __init__(self, kind, width, length, islands, lvt):
        self.kind = kind
        self.width = width
        self.length = length
        self.islands = islands
        self.lvt = lvt

    def span(self):
        return parts.span(self.islands, self.length, ISLAND_GAP)

    def below(self):
        return parts.below(self.islands)

    def draw(self, canvas, x, y):
        return Row(canvas, x, y, self.kind, self.width, self.length, self.islands, lvt=self.lvt, gap=ISLAND_GAP)


def kind_of(device):
    return "n" if device.model.startswith("nfet") else "p"


def pair_plan(first, second, pattern):
    """A common-source pair in fingers after the pattern (A is first), with a dummy island at each end."""
    by_letter = {"A": first, "B": second}
    if (first.model, first.width, first.length) != (second.model, second.width, second.length):
        raise ValueError(f"{first.name} and {second.name} differ")
    if first.nets[2:] != second.nets[2:]:
        raise ValueError(f"{first.name} and {second.name} share no source and body")
    fingers = pattern.count("A")
    if pattern.count("B") != fingers:
        raise ValueError(f"pattern {pattern} is not balanced")

    strips, gates = chain(first.nets[0], pattern, by_letter)

    # the end strips are drains, so the dummies stand on their own diffusion
    body = first.nets[3]
    dummy = ([body, body], [body])
    return Plan(kind_of(first), snap(first.width / fingers), first.length, [dummy, (strips, gates), dummy],
                first.model.endswith("_lvt"))


def tail_plan(units):
    """Unit devices in parallel, one finger each, with a dummy at each end on the shared source."""
    first = units[0]
    drain, gate, source, body = first.nets
    for unit in units:
        if (unit.nets, unit.model, unit.width, unit.length) != (first.nets, first.model, first.width, first.length):
            raise ValueError(f"{unit.name} is not a unit like {first.name}")
    if source != body or len(units) % 2:
        raise ValueError(f"tail of {first.name} needs an even count and its source on the body")

    strips = [body, source]
    gates = [body]
    for index in range(len(units)):
        gates.append(gate)
        strips.append(drain if index % 2 == 0 else source)
    gates.append(body)
    strips.append(body)
    return Plan(kind_of(first), first.width, first.length, [(strips, gates)], first.model.endswith("_lvt"))


def ringed(canvas, row):
    return ring(canvas, row.kind, row.x0 - MARGIN_X, row.bottom - MARGIN_Y, row.x1 + MARGIN_X, row.top + MARGIN_Y)


def extend(canvas, row, net, x, gate=False):
    """Carries a net's metal 2 track on to x."""
    left, right = row.extent(net, gate)
    canvas.hwire("met2", min(left, x - 0.19), max(right, x + 0.19), row.track(net, gate))


def tie(canvas, row, net, outer):
    """Drops a net's gate and diffusion tracks onto both sides of the row's own tap ring."""
    for gate, tracks in ((True, row.gate_track), (False, row.sd_track)):
        if net not in tracks:
            continue
        for x in (outer[0] + TAP / 2, outer[2] - TAP / 2):
            extend(canvas, row, net, x, gate)
            canvas.via1(x, tracks[net])


def middle(row, net, gate):
    left, right = row.extent(net, gate)
    return (left + right) / 2


def draw(layout, netlist):
    found = devices(netlist, "gm_inputs")
    n_tail = [found[name] for name in sorted(found) if name.startswith("XTN")]
    p_tail = [found[name] for name in sorted(found) if name.startswith("XTP")]
    n_pair = pair_plan(found["XN1"], found["XN2"], "ABBA")
    p_pair = pair_plan(found["XP1"], found["XP2"], "ABBAABBA")
    n_tail = tail_plan(n_tail)
    p_tail = tail_plan(p_tail)
    vss = found["XN1"].nets[3]
    vdd = found["XTP1"].nets[3]
    sp = found["XP1"].nets[2]
    sn = found["XN1"].nets[2]

    canvas = Canvas(layout, "gm_inputs")

    # p pair on the axis, in the well of its own source
    bottom = WELL + TAP + MARGIN_Y + p_pair.below()
    p_row = p_pair.draw(canvas, -p_pair.span() / 2, bottom)
    p_box = ringed(canvas, p_row)

    # n pair above it, on the same axis
    bottom = p_box[3] + WELL + SPACE + TAP + MARGIN_Y + n_pair.below()
    n_row = n_pair.draw(canvas, -n_pair.span() / 2, bottom)
    n_box = ringed(canvas, n_row)

    # tails side by side on top, p tail left in its well on VDD, n tail right
    base = n_box[3] + SPACE
    left = p_box[0] - WELL
    right = p_box[2] + WELL
    pt_row = p_tail.draw(canvas, left + WELL + TAP + MARGIN_X, base + WELL + TAP + MARGIN_Y + p_tail.below())
    pt_box = ringed(canvas, pt_row)
    nt_left = max(pt_box[2] + WELL + SPACE, right - n_tail.span() - 2 * (TAP + MARGIN_X))
    nt_row = n_tail.draw(canvas, nt_left + TAP + MARGIN_X, base + TAP + MARGIN_Y + n_tail.below())
    nt_box = ringed(canvas, nt_row)

    # dummies and tail sources onto the rings
    for row, box, net in ((p_row, p_box, sp), (n_row, n_box, vss), (pt_row, pt_box, vdd), (nt_row, nt_box, vss)):
        tie(canvas, row, net, box)

    # the two VSS rings joined on metal 1, with their implants merged to avoid psdm.1 across the gap
    canvas.box("met1", nt_box[0] + 0.5, n_box[3] - TAP, nt_box[0] + 1.5, nt_box[1] + TAP)
    canvas.box("psdm", nt_box[0] - 0.125, n_box[3], min(n_box[2], nt_box[2]) + 0.125, nt_box[1])

    # inputs down from the n pair to the p pair
    for name, x in (("XN1", -INPUT_OFFSET), ("XN2", INPUT_OFFSET)):
        net = found[name].nets[1]
        canvas.via2(x, n_row.track(net, True))
        canvas.via2(x, p_row.track(net, True))
        canvas.vwire("met3", x, p_row.track(net, True) - 0.2, n_row.track(net, True) + 0.2)

    # p pair's well ring strapped to the p tail's drains, left of the n ring
    x_sp = snap((p_box[0] + n_box[0]) / 2)
    extend(canvas, pt_row, sp, x_sp)
    canvas.via2(x_sp, pt_row.track(sp, False))
    canvas.stack(x_sp, p_box[3] - TAP / 2)
    canvas.vwire("met3", x_sp, p_box[3] - TAP / 2 - 0.2, pt_row.track(sp, False) + 0.2)

    # SN from the n tail down to the n pair, right of the n ring
    x_sn = snap((p_box[2] + n_box[2]) / 2)
    extend(canvas, nt_row, sn, x_sn)
    extend(canvas, n_row, sn, x_sn)
    canvas.via2(x_sn, nt_row.track(sn, False))
    canvas.via2(x_sn, n_row.track(sn, False))
    canvas.vwire("met3", x_sn, n_row.track(sn, False) - 0.2, nt_row.track(sn, False) + 0.2)

    # ports
    canvas.label("met1", (pt_box[0] + pt_box[2]) / 2, pt_box[3] - TAP / 2, vdd)
    canvas.label("met1", 0, n_box[1] + TAP / 2, vss)
    for row, nets, gate in ((n_row, ("INP", "INN"), True), (n_row, ("SN", "DN1", "DN2"), False),
                            (p_row, ("SP", "DP1", "DP2"), False), (nt_row, ("NBIAS",), True),
                            (pt_row, ("PBIAS",), True)):
        for net in nets:
            canvas.label("met2", middle(row, net, gate), row.track(net, gate), net)

    outline = canvas.cell.dbbox()
    canvas.box("boundary", outline.left, outline.bottom, outline.right, outline.top)
