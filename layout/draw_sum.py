"""Layout of gm_sum."""

from pathlib import Path

import klayout.db as db

import draw_inputs
from parts import (SPACE, WELL, Canvas, Plan, Risers, Slot, StackPlan, across, chain, devices, finish, frame, free, join,
                   kind_of, matched, pin, side_pins, snap, supply, tie, unit_plan)

# head column of the resistors, and verticals either side of the axis clear of the crossings there
RESISTOR_COLUMN = 1.65
DP_OFFSET = 2.4
MIRROR_OFFSET = 3.4
DN_OFFSET = 2.4

# two-finger units; the top sources share their source, A A B B B B A A
UNITS = "ABBA"


def top_plan(first, second):
    """Common-source pair in one island from the shared source, with a dummy on it at each end."""
    matched(first, second)
    drain_a, gate, source, body = first.nets
    drain_b = second.nets[0]
    if source != body or second.nets[1:] != first.nets[1:]:
        raise ValueError(f"{first.name} and {second.name} must share gate and source on the body")
    letters = "".join(letter * 2 for letter in UNITS)
    strips, gates = chain(source, letters, {"A": first, "B": second})
    return Plan(kind_of(first), first.width / (len(letters) // 2), first.length,
                [([body] + strips + [body], [body] + gates + [body])], first.lvt,
                order=[body, drain_a, drain_b, gate], swap=[(drain_a, drain_b)])


def unit_pair(first, second):
    """Pair without a shared net, in two-finger units with dummies; sources first, then drains."""
    matched(first, second)
    return unit_plan(UNITS, {"A": first, "B": second},
                     order=[first.nets[2], second.nets[2], first.nets[0], second.nets[0], first.nets[1]],
                     swap=[(first.nets[2], second.nets[2]), (first.nets[0], second.nets[0])])


def draw(layout, netlist):
    found = devices(netlist, "gm_sum")
    top = (found["XMT1"], found["XMT2"])
    pmos_cascode = (found["XMPC1"], found["XMPC2"])
    nmos_cascode = (found["XMNC1"], found["XMNC2"])
    mirror = (found["XMB1"], found["XMB2"])
    resistors = (found["XRB1"], found["XRB2"])
    vdd, vss = top[0].nets[3], mirror[0].nets[3]
    dn = [device.nets[0] for device in top]
    dp = [device.nets[0] for device in mirror]
    mb = [device.nets[2] for device in mirror]
    inner, out = pmos_cascode[0].nets[0], pmos_cascode[1].nets[0]
    vbp, vbpc, vbnc = top[0].nets[1], pmos_cascode[0].nets[1], nmos_cascode[0].nets[1]
    matched(*resistors)
    if {resistors[0].nets[1], resistors[1].nets[1], resistors[0].nets[2]} != {vss}:
        raise ValueError("the mirror's resistors must return to VSS")

    canvas = Canvas(layout, "gm_sum")
    riser = Risers(canvas)

    # the mirror over its resistors, each grounded on its own side, and the cascodes in a ring of their own,
    # so that no n diffusion is far from a tap
    rows = [(vss, vss), (vss, mb[1]), (mb[0], vss), (vss, vss)]
    low = Slot([StackPlan(resistors[0], rows), unit_pair(*mirror)])
    low.place(canvas, -low.w / 2, 0)
    n_slot = Slot(unit_pair(*nmos_cascode))
    n_slot.place(canvas, -n_slot.w / 2, low.outer[3] + SPACE)
    join(canvas, low, n_slot, "psdm")

    # pmos rows in one n-well on VDD, top sources above the cascodes
    p_slot = Slot([unit_pair(*pmos_cascode), top_plan(*top)])
    p_slot.place(canvas, -p_slot.w / 2, n_slot.outer[3] + SPACE + WELL)

    for slot, net in ((low, vss), (n_slot, vss), (p_slot, vdd)):
        tie(canvas, slot, net)

    stack, mirror_row = low.rows
    nmos_row = n_slot.rows[0]
    pmos_row, top_row = p_slot.rows

    # each net of a matched pair on its own side of the axis
    for side, index in ((-1, 0), (1, 1)):
        x = stack.column(side, RESISTOR_COLUMN)
        riser(mb[index], x, stack.lift(mb[index], side, x) + [mirror_row.reach(mb[index], x, False)])
        x = stack.axis + side * DP_OFFSET
        riser(dp[index], x, [mirror_row.reach(dp[index], x, False), nmos_row.reach(dp[index], x, False)])
        net = (inner, out)[index]
        x = stack.axis + side * MIRROR_OFFSET
        ys = [nmos_row.reach(net, x, False), pmos_row.reach(net, x, False)]
        if net == inner:
            ys.append(mirror_row.reach(net, x, True))
        riser(net, x, ys)
        x = pmos_row.axis + side * DN_OFFSET
        riser(dn[index], x, [pmos_row.reach(dn[index], x, False), top_row.reach(dn[index], x, False)])

    # MIRROR and the resistors' tops keep their names after extraction
    canvas.name("met2", mirror_row.middle(inner, True), mirror_row.track(inner, True), inner)
    left, right = mirror_row.extent(mb[0], False)
    canvas.name("met2", left + 0.3, mirror_row.track(mb[0], False, left), mb[0])
    canvas.name("met2", right - 0.3, mirror_row.track(mb[1], False, right), mb[1])

    # drains in from the left at gm_inputs' heights, so that the straps between the blocks run straight
    bounds = frame(canvas)
    heights = draw_inputs.draw(db.Layout(), Path(netlist).parent / "gm_inputs.spice")
    for row, pair in ((top_row, dn), (mirror_row, dp)):
        side_pins(canvas, bounds, "left", [(net, row, False, snap(bounds[1] + heights[net])) for net in pair])

    # biases down from the top, OUT out at the bottom
    for row, net in ((top_row, vbp), (pmos_row, vbpc), (nmos_row, vbnc)):
        left, right = row.extent(net, True)
        x = free(canvas, across(left + 0.4, right - 0.4, left + 0.4), row.track(net, True), bounds[3])
        pin(canvas, bounds, net, "top", x, row.reach(net, x, True))
    left, right = nmos_row.extent(out, False)
    x = free(canvas, across(nmos_row.axis + 4.0, right - 0.4, right - 0.4), nmos_row.track(out, False, right), bounds[1])
    pin(canvas, bounds, out, "bottom", x, nmos_row.reach(out, x, False))

    supply(canvas, bounds, vdd, [p_slot.outer], True)
    supply(canvas, bounds, vss, [low.outer, n_slot.outer], False)
    finish(canvas, bounds)
