"""Layout of gm_inputs."""

from parts import (SPACE, TAP, WELL, Canvas, Plan, ResistorPlan, Risers, Slot, devices, finish, group, join, kind_of,
                   matched, snap, tie, unit_plan)

# input verticals either side of the axis, clear of the crossings there
INPUT_OFFSET = 4.0
# source verticals between the resistors and their pair
SOURCE_OFFSET = 1.6

# common centroid in units of two fingers (A A B B B B A A for the n pair)
N_PATTERN = "ABBA"
P_PATTERN = "ABBAABBA"


def pair_plan(first, second, pattern):
    """A pair in two-finger units after the pattern (A is first), with a dummy island at each end on the body."""
    matched(first, second)
    drain_a, gate_a, source_a, _ = first.nets
    drain_b, gate_b, source_b, _ = second.nets
    return unit_plan(pattern, {"A": first, "B": second},
                     order=[source_a, source_b, drain_a, drain_b, gate_a, gate_b],
                     swap=[(source_a, source_b), (drain_a, drain_b), (gate_a, gate_b)])


def finger(found, name, pattern):
    """Finger width of a pair device drawn after the pattern."""
    return found[name].width / (2 * pattern.count("A"))


def resistor_plan(first, second, body, up=True):
    """The pair's source resistors side by side between two dummies, device ends up or down."""
    matched(first, second)
    ends = [first.nets[:2], second.nets[:2]]
    if not up:
        ends = [end[::-1] for end in ends]
    columns = [(body, body)] + [tuple(end) for end in ends] + [(body, body)]
    return ResistorPlan(first, columns, order=[(first.nets[0], second.nets[0]), first.nets[1], body], local=[body])


def tail_plan(members):
    """Unit devices in parallel, one finger each, with a dummy at each end on the shared source."""
    drain, gate, source, body = members[0].nets
    if source != body or len(members) % 2:
        raise ValueError(f"tail of {members[0].name} needs an even count and its source on the body")
    strips = [body, source]
    gates = [body]
    for index in range(len(members)):
        gates.append(gate)
        strips.append(drain if index % 2 == 0 else source)
    gates.append(body)
    strips.append(body)
    return Plan(kind_of(members[0]), members[0].width, members[0].length, [(strips, gates)], members[0].lvt,
                order=[body, drain, gate])


def draw(layout, netlist):
    found = devices(netlist, "gm_inputs")
    n1, n2, p1, p2 = found["XN1"], found["XN2"], found["XP1"], found["XP2"]
    vss, sp = n1.nets[3], p1.nets[3]
    sn = found["XRN1"].nets[1]
    inp, inn = n1.nets[1], n2.nets[1]
    n_tail, p_tail = group(found, "XTN"), group(found, "XTP")
    vdd = p_tail[0].nets[3]
    if {p_tail[0].nets[0], found["XRP1"].nets[1], found["XRP2"].nets[1]} != {sp}:
        raise ValueError("the p tail and the p resistors must meet on the p pair's body")

    canvas = Canvas(layout, "gm_inputs")
    riser = Risers(canvas)

    # p resistors over the substrate, under the p pair's well
    p_res = Slot(resistor_plan(found["XRP1"], found["XRP2"], vss, up=False))
    p_res.place(canvas, -p_res.w / 2, 0)

    # p pair on the axis, in the well of its own body
    p_pair = Slot(pair_plan(p1, p2, P_PATTERN))
    p_pair.place(canvas, -p_pair.w / 2, p_res.outer[3] + SPACE + WELL)

    # n pair over its resistors in one ring
    n_pair = Slot([resistor_plan(found["XRN1"], found["XRN2"], vss), pair_plan(n1, n2, N_PATTERN)])
    n_pair.place(canvas, -n_pair.w / 2, p_pair.outer[3] + WELL + SPACE)

    # tails side by side on top, p tail left in its well on VDD, n tail right
    pt = Slot(tail_plan(p_tail))
    nt = Slot(tail_plan(n_tail))
    base = n_pair.outer[3] + SPACE
    left = min(p_pair.outer[0], n_pair.outer[0])
    right = max(p_pair.outer[2], n_pair.outer[2])
    pt.place(canvas, left, base + WELL)
    nt.place(canvas, max(pt.outer[2] + WELL + SPACE, right - nt.w), base)

    # bodies and dummies onto the rings
    for slot, net in ((p_res, vss), (p_pair, sp), (n_pair, vss), (pt, vdd), (nt, vss)):
        tie(canvas, slot, net)
    join(canvas, n_pair, nt, "psdm")

    # resistors up to the pairs' sources
    for res_slot, pair_slot, resistors, up in ((p_res, p_pair, ("XRP1", "XRP2"), False),
                                               (n_pair, n_pair, ("XRN1", "XRN2"), True)):
        res_row, pair_row = res_slot.rows[0], pair_slot.rows[-1]
        for name, side in zip(resistors, (-1, 1)):
            net = found[name].nets[0]
            x = res_row.axis + side * SOURCE_OFFSET
            riser(net, x, [res_row.reach(net, x, up), pair_row.reach(net, x, False)])

    # SP from the p resistors up onto the p pair's ring on the axis, VSS of their ring past it
    res_row = p_res.rows[0]
    x, y = res_row.axis, p_pair.outer[1] + TAP / 2
    canvas.vwire("met2", x, res_row.track(sp, True), y)
    canvas.via1(x, y)
    for x in (p_res.outer[0] + TAP / 2, p_res.outer[2] - TAP / 2):
        canvas.stack(x, p_res.outer[3] - TAP / 2)
        canvas.stack(x, n_pair.outer[1] + TAP / 2)
        riser(vss, x, [p_res.outer[3] - TAP / 2, n_pair.outer[1] + TAP / 2])

    # inputs down from the n pair to the p pair, each on its own side of the axis
    n_row, p_row = n_pair.rows[-1], p_pair.rows[0]
    for net, side in ((inp, -1), (inn, 1)):
        x = n_row.axis + side * INPUT_OFFSET
        riser(net, x, [n_row.reach(net, x, True), p_row.reach(net, x, True)])

    # p tail's drains down onto the p pair's ring, left of the n pair
    x = snap(p_pair.outer[0] + TAP / 2 + 0.5)
    if x > n_pair.outer[0] - 0.5:
        x = snap(pt.inner[0] + 0.5)
    canvas.stack(x, p_pair.outer[3] - TAP / 2)
    riser(sp, x, [p_pair.outer[3] - TAP / 2, pt.rows[0].reach(sp, x, False)])

    # SN from the n resistors up to the n tail, right of the n pair's devices
    x = snap(min(n_pair.inner[2], nt.inner[2]) - 0.5)
    riser(sn, x, [n_pair.rows[0].reach(sn, x, False), nt.rows[0].reach(sn, x, False)])

    # ports, and the inner nets that are matched or probed
    pt_row, nt_row = pt.rows[0], nt.rows[0]
    canvas.label("met1", (pt.outer[0] + pt.outer[2]) / 2, pt.outer[3] - TAP / 2, vdd)
    canvas.label("met1", n_pair.centre, n_pair.outer[1] + TAP / 2, vss)
    canvas.label("met2", nt_row.middle(found["XTN1"].nets[1]), nt_row.track(found["XTN1"].nets[1]),
                 found["XTN1"].nets[1])
    canvas.label("met2", pt_row.middle(p_tail[0].nets[1]), pt_row.track(p_tail[0].nets[1]), p_tail[0].nets[1])
    canvas.label("met2", nt_row.middle(sn, False), nt_row.track(sn, False), sn)
    canvas.label("met2", pt_row.middle(sp, False), pt_row.track(sp, False), sp)
    for row, pairs in ((n_row, [(inp, inn, True), (n1.nets[0], n2.nets[0], False)]),
                       (p_row, [(p1.nets[0], p2.nets[0], False)])):
        for first, second, gate in pairs:
            left, right = row.extent(first, gate)
            canvas.label("met2", left + 0.3, row.track(first, gate, left), first)
            canvas.label("met2", right - 0.3, row.track(second, gate, right), second)
    for row, first, second in ((n_row, n1.nets[2], n2.nets[2]), (p_row, p1.nets[2], p2.nets[2])):
        left, right = row.extent(first, False)
        canvas.name("met2", left + 0.3, row.track(first, False, left), first)
        canvas.name("met2", right - 0.3, row.track(second, False, right), second)

    finish(canvas)
