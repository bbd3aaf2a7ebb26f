"""Layout of gm_sum."""

import parts
from parts import TAP, TRACK, Canvas, Row, chain, devices, ring, snap

# clearances inside and between the tap rings
MARGIN_X = 0.6
MARGIN_Y = 0.3
ROW_GAP = 0.4
SPACE = 0.3
WELL = 0.18
ISLAND_GAP = 0.5

# OUT verticals, clear of MIRROR on the axis and of the DP1 verticals
OUT_OFFSET = 2.0


class Plan:
    """Islands of fingers for one row, with a finger width that sums to each device's W."""

    def __init__(self, pair, islands):
        first, second = pair
        if (first.model, first.width, first.length) != (second.model, second.width, second.length):
            raise ValueError(f"{first.name} and {second.name} differ")
        if first.nets[3] != second.nets[3]:
            raise ValueError(f"{first.name} and {second.name} sit on different bodies")
        self.kind = "n" if first.model.startswith("nfet") else "p"
        self.lvt = first.model.endswith("_lvt")
        self.length = first.length
        self.body = first.nets[3]

        counts = {first.name: 0, second.name: 0}
        checked = []
        for strips, gates in islands:
            for index, gate in enumerate(gates):
                ends = {strips[index], strips[index + 1]}
                owner = [device for device in pair
                         if device.nets[1] == gate and {device.nets[0], device.nets[2]} == ends]
                if not owner:
                    raise ValueError(f"no device of the pair between {strips[index]} and {strips[index + 1]}")
                counts[owner[0].name] += 1
            checked.append((strips, gates))
        if counts[first.name] != counts[second.name] or counts[first.name] % 2:
            raise ValueError(f"unbalanced fingers {counts}")
        self.width = snap(first.width / counts[first.name])

        dummy = ([self.body, self.body], [self.body])
        self.islands = [dummy] + checked + [dummy]

    def span(self):
        return parts.span(self.islands, self.length, ISLAND_GAP)

    def nets(self, part):
        seen = []
        for island in self.islands:
            for net in island[part]:
                if net not in seen:
                    seen.append(net)
        return seen

    def below(self):
        return parts.below(self.islands)

    def draw(self, canvas, y):
        return Row(canvas, -self.span() / 2, y, self.kind, self.width, self.length, self.islands,
                   lvt=self.lvt, gap=ISLAND_GAP)


def pair_chain(start, letters, pair):
    return chain(start, letters, {"A": pair[0], "B": pair[1]})


def reach(canvas, row, net, x):
    """Carries a net's metal 2 track on to x."""
    left, right = row.extent(net)
    canvas.hwire("met2", min(left, x - 0.19), max(right, x + 0.19), row.track(net))


def drop(canvas, x, upper, net_upper, lower, net_lower):
    """A metal 3 vertical from one row's track down to another's."""
    top = upper.track(net_upper)
    bottom = lower.track(net_lower)
    reach(canvas, upper, net_upper, x)
    reach(canvas, lower, net_lower, x)
    canvas.via2(x, top)
    canvas.via2(x, bottom)
    canvas.vwire("met3", x, bottom - 0.2, top + 0.2)


def tie(canvas, row, body, box):
    """Ties the row's body tracks (dummies, sources) to both sides of its ring.

    Row.track and Row.extent give the diffusion track of a net that also has a gate track, so
    the gate track of the dummies is carried out from its own gates here.
    """
    left, right = box[0] + TAP / 2, box[2] - TAP / 2
    if body in row.gate_track:
        canvas.hwire("met2", left - 0.16, right + 0.16, row.gate_track[body])
        canvas.via1(left, row.gate_track[body])
        canvas.via1(right, row.gate_track[body])
    if body in row.sd_track:
        canvas.hwire("met2", left - 0.16, right + 0.16, row.sd_track[body])
        canvas.via1(left, row.sd_track[body])
        canvas.via1(right, row.sd_track[body])


def middle(row, net):
    left, right = row.extent(net)
    return (left + right) / 2


def draw(layout, netlist):
    found = devices(netlist, "gm_sum")
    top = (found["XMT1"], found["XMT2"])
    pmos_cascode = (found["XMPC1"], found["XMPC2"])
    nmos_cascode = (found["XMNC1"], found["XMNC2"])
    mirror = (found["XMB1"], found["XMB2"])
    vdd = top[0].nets[3]
    vss = mirror[0].nets[3]
    dn1, dn2 = top[0].nets[0], top[1].nets[0]
    dp1, dp2 = mirror[0].nets[0], mirror[1].nets[0]
    inner = pmos_cascode[0].nets[0]
    out = pmos_cascode[1].nets[0]
    vbp, vbpc, vbnc = top[0].nets[1], pmos_cascode[0].nets[1], nmos_cascode[0].nets[1]

    # MIRROR drains take the shared middle strips of the cascode rows
    top_plan = Plan(top, [pair_chain(dn1, "ABBA", top)])
    pmos_plan = Plan(pmos_cascode, [pair_chain(dn2, "BB", pmos_cascode), pair_chain(dn1, "AAAA", pmos_cascode),
                                    pair_chain(dn2, "BB", pmos_cascode)])
    nmos_plan = Plan(nmos_cascode, [pair_chain(dp2, "B", nmos_cascode), pair_chain(dp1, "AA", nmos_cascode),
                                    pair_chain(out, "B", nmos_cascode)])
    mirror_plan = Plan(mirror, [pair_chain(dp1, "ABBAABBA", mirror)])

    # the mirror's gate track doubles as the NMOS cascodes' MIRROR track
    if nmos_plan.nets(0)[-1] != inner or mirror_plan.nets(1)[-1] != inner:
        raise ValueError("MIRROR must be the outer track of both NMOS rows")

    canvas = Canvas(layout, "gm_sum")

    # nmos rows in one p-tap ring, mirror at the bottom
    mirror_row = mirror_plan.draw(canvas, MARGIN_Y + mirror_plan.below())
    shared = mirror_row.track(inner)
    nmos_row = nmos_plan.draw(canvas, shared + nmos_plan.below() - TRACK / 2)
    if abs(nmos_row.track(inner) - shared) > 1e-6:
        raise ValueError("MIRROR tracks of the NMOS rows do not meet")

    # a cascode MIRROR strap that lands between two mirror gate straps is bridged to them on met1,
    # since they come closer than met1 spacing there
    for x in nmos_row.xs(inner):
        for (_, start, before), (end, _, after) in zip(mirror_row.gates, mirror_row.gates[1:]):
            if before == after == inner and start - 0.2 < x < end + 0.2:
                canvas.box("met1", start - 0.1, shared - 0.16, end + 0.1, shared + 0.16)

    left = min(mirror_row.x0, nmos_row.x0) - MARGIN_X
    right = max(mirror_row.x1, nmos_row.x1) + MARGIN_X
    n_box = ring(canvas, "n", left, 0, right, nmos_row.top + MARGIN_Y)

    # pmos rows in one n-well on VDD, top sources above the cascodes
    base = n_box[3] + SPACE + WELL + TAP
    pmos_row = pmos_plan.draw(canvas, base + MARGIN_Y + pmos_plan.below())
    top_row = top_plan.draw(canvas, pmos_row.top + ROW_GAP + top_plan.below())
    left = min(pmos_row.x0, top_row.x0) - MARGIN_X
    right = max(pmos_row.x1, top_row.x1) + MARGIN_X
    p_box = ring(canvas, "p", left, base, right, top_row.top + MARGIN_Y)

    # dummies and sources onto the rings
    for row, box in ((mirror_row, n_box), (nmos_row, n_box)):
        tie(canvas, row, vss, box)
    for row, box in ((pmos_row, p_box), (top_row, p_box)):
        tie(canvas, row, vdd, box)

    # folding nodes, DN2 on the axis and DN1 over the outer DN1 strips of the cascodes
    drop(canvas, 0, top_row, dn2, pmos_row, dn2)
    for x in (min(pmos_row.xs(dn1)), max(pmos_row.xs(dn1))):
        drop(canvas, x, top_row, dn1, pmos_row, dn1)

    # MIRROR on the axis, OUT either side of it
    drop(canvas, 0, pmos_row, inner, nmos_row, inner)
    for x in (-OUT_OFFSET, OUT_OFFSET):
        drop(canvas, x, pmos_row, out, nmos_row, out)

    # cascode sources down to the mirror drains
    for x in nmos_row.xs(dp1):
        drop(canvas, x, nmos_row, dp1, mirror_row, dp1)
    for x in mirror_row.xs(dp2):
        drop(canvas, x, nmos_row, dp2, mirror_row, dp2)

    # ports, and MIRROR so that it keeps its name after extraction
    canvas.label("met1", 0, p_box[3] - TAP / 2, vdd)
    canvas.label("met1", 0, n_box[1] + TAP / 2, vss)
    for row, nets in ((top_row, (vbp, dn1, dn2)), (pmos_row, (vbpc, out)), (nmos_row, (vbnc,)),
                      (mirror_row, (dp1, dp2, inner))):
        for net in nets:
            canvas.label("met2", middle(row, net), row.track(net), net)

    outline = canvas.cell.dbbox()
    canvas.box("boundary", outline.left, outline.bottom, outline.right, outline.top)
