"""Layout of gm_inputs."""

from parts import (RES_PITCH, SPACE, TAP, WELL, Canvas, Plan, Risers, Slot, StackPlan, across, devices, dummy, finish,
                   frame, free, group, open_column, join, kind_of, matched, pin, side_pins, snap, split, supply, tie, unit_plan)

# columns on the resistor heads, out from the body's ends
DEVICE_COLUMN = 1.65
SHARED_COLUMN = 0.45

# common centroid in units of two fingers (A A B B B B A A for the n pair)
N_PATTERN = "ABBA"
P_PATTERN = "ABBAABBA"

# each drain pin stands this far off its track, outward from its pair
STEP = 0.8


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


def resistor_plan(first, second, body):
    """The pair's source resistors in one stack between two dummies, each device end on its own side:
    the first device's resistor on the left, the second's on the right."""
    matched(first, second)
    if first.nets[1] != second.nets[1]:
        raise ValueError(f"{first.name} and {second.name} must meet on one net")
    rows = [(body, body), (second.nets[1], second.nets[0]), (first.nets[0], first.nets[1]), (body, body)]
    return StackPlan(first, rows)


def connect(riser, stack, first, second, shared, targets, strap_above):
    """Device ends up to their tracks (outer columns), the shared ends to one strap (inner columns)."""
    for net, side in ((first, -1), (second, 1)):
        x = stack.column(side, DEVICE_COLUMN)
        ys = stack.lift(net, side, x)
        riser(net, x, ys + [row.reach(net, x, False) for row in targets])
    xs = [stack.column(side, SHARED_COLUMN) for side in (-1, 1)]
    y = stack.ys[-1] + RES_PITCH if strap_above else stack.ys[0] - RES_PITCH
    for side, x in zip((-1, 1), xs):
        riser(shared, x, stack.lift(shared, side, x) + [y])
    stack.strap(shared, y, *xs)
    return y


def tail_plan(members):
    """Unit devices in parallel, in fingers of at most FINGER_LIMIT, with a dummy at each end on the
    shared source; an odd count of fingers ends on a drain, so its second dummy stands on its own diffusion."""
    drain, gate, source, body = members[0].nets
    if source != body:
        raise ValueError(f"tail of {members[0].name} needs its source on the body")
    fingers = split(members[0])
    strips = [body, source]
    gates = [body]
    for index in range(len(members) * fingers):
        gates.append(gate)
        strips.append(drain if index % 2 == 0 else source)
    islands = [(strips + [body], gates + [body])]
    if len(members) % 2:
        islands = [(strips, gates), dummy(body)]
    return Plan(kind_of(members[0]), members[0].width / fingers, members[0].length, islands, members[0].lvt,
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
    p_res = Slot(resistor_plan(found["XRP1"], found["XRP2"], vss))
    p_res.place(canvas, -p_res.w / 2, 0)

    # p pair on the axis, in the well of its own body
    p_pair = Slot(pair_plan(p1, p2, P_PATTERN))
    p_pair.place(canvas, -p_pair.w / 2, p_res.outer[3] + SPACE + WELL)

    # n pair over its resistors in one ring
    n_pair = Slot([resistor_plan(found["XRN1"], found["XRN2"], vss), pair_plan(n1, n2, N_PATTERN)])
    n_pair.place(canvas, -n_pair.w / 2, p_pair.outer[3] + WELL + SPACE)

    # tails side by side on top, the n tail left on the n pair's ring, the p tail right in its well on VDD
    pt = Slot(tail_plan(p_tail))
    nt = Slot(tail_plan(n_tail))
    nt.place(canvas, n_pair.outer[0], n_pair.outer[3] + SPACE)
    pt.place(canvas, nt.outer[2] + SPACE + WELL, n_pair.outer[3] + SPACE + WELL)

    # bodies and dummies onto the rings
    for slot, net in ((p_res, vss), (p_pair, sp), (n_pair, vss), (pt, vdd), (nt, vss)):
        tie(canvas, slot, net)
    join(canvas, n_pair, nt, "psdm")

    # resistors to the pairs' sources; SP strapped up onto the p pair's ring on the axis
    n_row, p_row = n_pair.rows[-1], p_pair.rows[0]
    connect(riser, n_pair.rows[0], n1.nets[2], n2.nets[2], sn, [n_row], False)
    stack = p_res.rows[0]
    y = connect(riser, stack, p1.nets[2], p2.nets[2], sp, [p_row], True)
    canvas.vwire("met2", stack.axis, y, p_pair.outer[1] + TAP / 2)
    canvas.via1(stack.axis, p_pair.outer[1] + TAP / 2)

    # VSS of the p resistors' ring up past the p pair, from its corners
    edge = max(stack.column(1, DEVICE_COLUMN) + 1.2, p_res.outer[2] - TAP / 2)
    for x in (2 * stack.axis - edge, edge):
        canvas.stack(x, p_res.outer[3] - TAP / 2)
        canvas.stack(x, n_pair.outer[1] + TAP / 2)
        riser(vss, x, [p_res.outer[3] - TAP / 2, n_pair.outer[1] + TAP / 2])

    # inputs down from the n pair to the p pair, each on its own side of the axis
    for net, side in ((inp, -1), (inn, 1)):
        x = snap(n_row.axis + side * (edge - stack.axis + 1.0))
        riser(net, x, [n_row.reach(net, x, True), p_row.reach(net, x, True)])

    # p tail's drains down onto the p pair's ring, SN from the n resistors up to the n tail
    low, high = max(pt.inner[0], p_pair.inner[0]) + 0.3, min(pt.inner[2], p_pair.inner[2]) - 0.3
    ys = [p_pair.outer[3] - TAP / 2, pt.rows[0].track(sp, False)]
    x = riser.free(sp, high, ys, low, high)
    canvas.stack(x, ys[0])
    riser(sp, x, [ys[0], pt.rows[0].reach(sp, x, False)])
    x = snap(n_pair.inner[0] + 0.5)
    riser(sn, x, [n_pair.rows[0].reach(sn, x, False), nt.rows[0].reach(sn, x, False)])

    # inner nets that are matched or probed
    for row, first, second in ((n_row, n1.nets[2], n2.nets[2]), (p_row, p1.nets[2], p2.nets[2])):
        left, right = row.extent(first, False)
        canvas.name("met2", left + 0.3, row.track(first, False, left), first)
        canvas.name("met2", right - 0.3, row.track(second, False, right), second)

    # edges: drains out to the right, each pair stepped apart so that gm_sum can take them in either order
    bounds = frame(canvas)
    heights, places = {}, {}
    for row, first, second in ((n_row, n1.nets[0], n2.nets[0]), (p_row, p1.nets[0], p2.nets[0])):
        low, high = sorted((first, second), key=lambda net: row.track(net, False, bounds[2]))
        heights[low] = snap(row.track(low, False, bounds[2]) - STEP)
        heights[high] = snap(row.track(high, False, bounds[2]) + STEP)
        side_pins(canvas, bounds, "right", [(low, row, False, heights[low]), (high, row, False, heights[high])])
    side_pins(canvas, bounds, "left", [(n_tail[0].nets[1], nt.rows[0], True, None),
                                       (p_tail[0].nets[1], pt.rows[0], True, None)])

    # tails' drains up to the switch, inputs down, each input at the other's mirror image
    for row, net in ((nt.rows[0], sn), (pt.rows[0], sp)):
        left, right = row.extent(net, False)
        x = free(canvas, across(left + 0.4, right - 0.4, left + 0.4), row.track(net, False), bounds[3])
        pin(canvas, bounds, net, "top", x, row.reach(net, x, False))
        places[net] = snap(x - bounds[0])
    for x in across(p_pair.inner[0] + 0.5, p_row.axis - 1.0, p_row.axis - 1.0):
        ends = [(net, snap(x if net == inp else 2 * p_row.axis - x)) for net in (inp, inn)]
        if all(open_column(canvas, place, p_row.track(net, True, place), bounds[1]) for net, place in ends):
            break
    for net, place in ends:
        pin(canvas, bounds, net, "bottom", place, p_row.reach(net, place, True))

    supply(canvas, bounds, vdd, [pt.outer], True)
    supply(canvas, bounds, vss, [p_res.outer, n_pair.outer, nt.outer], False)
    finish(canvas, bounds)
    # where the drains and the tails' pins leave, over the bottom and right of the boundary's lower left
    return dict(places, **{net: snap(height - bounds[1]) for net, height in heights.items()})
