"""Layout of gm_switch: the two current switches with their replicas and resistors, the clamped mirrors, the replica
feet and the power-down switches."""

import math
from pathlib import Path

import klayout.db as db

import draw_inputs
from parts import (FINGER_LIMIT, ISLAND_GAP, MET3, PIN, RES_PITCH, SD, SPACE, TAP, WELL, WELL_SPACE, Canvas, Plan,
                   Risers, Slot, StackPlan, across, chain, clear, devices, dummy, finger_count, finish, frame, group,
                   join, kind_of, mark, matched, side_pins, snap, split, spread, supply, tie, unit_plan, via3)

# metal 4 bus: first line over the lower shelf, pitch wide enough for the via 3 pads
BUS_BOTTOM = 3.5
BUS_PITCH = 0.7
# metal 4 stays this far off the left edge, where the whole cell's metal 3 reaches the pins
LEFT_BAND = 1.5

# half the offset of the via 3 pads either side of a crossing
CROSS = 0.8

# n clamp fingers short enough to share one diffusion under the n mirror's pitch
N_CLAMP_FINGER = 2.0

# columns on the resistor heads, out from the body's ends
OUTER = 1.85
MIDDLE = 1.05
INNER = 0.25


def stack_rows(resistors, body):
    """A R B resistors between two dummies, bottom up B, R, A: each half's device end outward on its
    own side, the replica's device end on the left."""
    first, replica, second = resistors
    if first.nets[1] != second.nets[1]:
        raise ValueError(f"{first.name} and {second.name} must meet on one net")
    return [(body, body), (second.nets[1], second.nets[0]), tuple(replica.nets[:2]), tuple(first.nets[:2]),
            (body, body)]


def alternate(first, second, count):
    return [first if index % 2 == 0 else second for index in range(count)]


def share_ends(plan, ends, gate=None):
    """Puts the body's dummy tracks on the level of the end units' own diffusion nets and, given the
    gate net, on the gates' level as well; the body must be the plan's first, local, level."""
    body = plan.order[0]
    plan.order = [(body, *ends)] + list(plan.order[1:])
    if gate:
        plan.gate_order = [(body, gate)]


def strap(canvas, lower, upper, width=2.0):
    """A metal 1 strap between two tap rings on one net, one over the other."""
    x0, x1 = max(lower.outer[0], upper.outer[0]), min(lower.outer[2], upper.outer[2])
    if x1 - x0 < width:
        raise ValueError("rings to strap must overlap by the strap's width")
    middle = (x0 + x1) / 2
    canvas.box("met1", middle - width / 2, lower.outer[3] - TAP, middle + width / 2, upper.outer[1] + TAP)


def drop(canvas, bounds, net, edge, xs, y):
    """Takes a bus line down on to metal 3 at the first of xs with room for it, and out to the left or
    bottom edge; returns the x."""
    left, bottom = bounds[:2]
    for x in xs:
        x = snap(x)
        box = (left, y - 0.25, x + 0.25, y + 0.25) if edge == "left" else (x - 0.25, bottom, x + 0.25, y + 0.25)
        if clear(canvas, "met3", *box, 0.3):
            break
    else:
        raise ValueError(f"no room for the {net} pin")
    via3(canvas, x, y)
    if edge == "left":
        canvas.hwire("met3", left, x, y, MET3)
        mark(canvas, "met3", (left, y - MET3 / 2, left + PIN, y + MET3 / 2), net)
    else:
        canvas.vwire("met3", x, bottom, y)
        mark(canvas, "met3", (x - MET3 / 2, bottom, x + MET3 / 2, bottom + PIN), net)
    return x


def cross(canvas, x, first, second):
    """Where two neighbouring metal 4 lines trade places, near x: the first steps over on metal 4, the
    second passes under it on metal 3. Returns the x of the step, the first nearest x with room on metal 3."""
    low, high = sorted((first, second))
    for step in range(41):
        at = snap(x + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1))
        if clear(canvas, "met3", at - CROSS - 0.25, low - 0.25, at + CROSS + 0.25, high + 0.25, 0.3):
            break
    else:
        raise ValueError(f"no room on metal 3 for a crossing near x {x}")
    canvas.vwire("met4", at, low - 0.15, high + 0.15)
    via3(canvas, at - CROSS, second)
    via3(canvas, at + CROSS, first)
    # metal 3 as wide as the via pads, to leave no notch
    canvas.vwire("met3", at - CROSS, low - 0.25, high + 0.25, 0.5)
    canvas.hwire("met3", at - CROSS - 0.25, at + CROSS + 0.25, first, 0.5)
    return at


def units_left(body, drain, count, gate):
    """Single-finger units sharing drains in pairs, the dummy on the left."""
    return [body] + alternate(body, drain, count + 1), [body] + [gate] * count


def units_right(body, drain, count, gate):
    strips, gates = units_left(body, drain, count, gate)
    return strips[::-1], gates[::-1]


def feet(sources, foot):
    """Replica source units and foot units of one kind in one row, two islands, in fingers as the tails."""
    body = sources[0].nets[3]
    if foot[0].nets[3] != body or (sources[0].width, sources[0].length) != (foot[0].width, foot[0].length):
        raise ValueError(f"{sources[0].name} and {foot[0].name} must be units of one size")
    gate = sources[0].nets[1]
    fingers = split(sources[0])
    return Plan(kind_of(sources[0]), sources[0].width / fingers, sources[0].length,
                [units_left(body, sources[0].nets[0], len(sources) * fingers, gate),
                 units_right(body, foot[0].nets[0], len(foot) * fingers, gate)], order=[body])


def mirror(inputs, outputs, input_clamps, output_clamps, limit=FINGER_LIMIT):
    """A mirror's units in a row over a row of their clamps' units, in one order (inputs spread
    among the outputs), each clamp unit under its own mirror unit. A mirror unit is two fingers
    around its drain on its own diffusion; a clamp unit is an even count of fingers on the supply,
    none wider than limit, on its own diffusion where that fits in the mirror's pitch, else sharing
    the supply with its neighbours. Dummies on the body close both rows, their tracks on the level
    of the end units' drains and of the gates."""
    diode, gate, in_source, body = inputs[0].nets
    output, _, out_source, _ = outputs[0].nets
    bias, supply = input_clamps[0].nets[1:3]
    if diode != gate or outputs[0].nets[1:4:2] != [gate, body] or supply != body:
        raise ValueError(f"{inputs[0].name} and {outputs[0].name} are no mirror on its body")
    if [input_clamps[0].nets, output_clamps[0].nets] != [[in_source, bias, body, body], [out_source, bias, body, body]]:
        raise ValueError(f"{input_clamps[0].name} and {output_clamps[0].name} are no clamps under the mirror")
    if (len(input_clamps), len(output_clamps)) != (len(inputs), len(outputs)):
        raise ValueError("each mirror unit needs its own clamp unit")
    matched(inputs[0], outputs[0])
    matched(input_clamps[0], output_clamps[0])
    device, clamp = inputs[0], input_clamps[0]
    order = [(in_source, diode) if place == "in" else (out_source, output)
             for place in spread(len(inputs), len(outputs))]
    end = order[0][1]
    if order[-1][1] != end:
        raise ValueError(f"{inputs[0].name} and {outputs[0].name} need one kind of unit at both ends")

    pitch = 3 * SD + 2 * device.length + ISLAND_GAP
    fingers = 2 * math.ceil(clamp.width / (2 * limit) - 1e-9)
    own = fingers * (SD + clamp.length) + SD
    clamp_units = [[body] + [source, body] * (fingers // 2) for source, _ in order]
    clamp_gates = [bias] * fingers
    if own + ISLAND_GAP <= pitch:
        islands = [(strips, clamp_gates) for strips in clamp_units]
        clamp_islands, gap = [dummy(body)] + islands + [dummy(body)], snap(pitch - own)
    else:
        strips = [body, body] + [net for unit in clamp_units for net in unit[1:]] + [body]
        clamp_islands, gap = [(strips, [body] + clamp_gates * len(order) + [body])], ISLAND_GAP
    kind = kind_of(device)
    clamp_row = Plan(kind, snap(clamp.width / fingers), clamp.length, clamp_islands, clamp.lvt,
                     order=[body, in_source, out_source], gate_order=[(body, bias)], local=[(body, True)], gap=gap)
    units = [([source, drain, source], [gate, gate]) for source, drain in order]
    mirror_row = Plan(kind, device.width / 2, device.length, [dummy(body)] + units + [dummy(body)], device.lvt,
                      order=[(body, end), in_source, out_source, diode, output], gate_order=[(body, gate)],
                      local=[body])
    return [clamp_row, mirror_row]


def switches(members):
    """Power-down switches of one kind in one island from the first's drain, with a dummy on the body at each end."""
    body = members[0].nets[3]
    if {(device.model, device.width, device.length, device.nets[3]) for device in members} != {
            (members[0].model, members[0].width, members[0].length, body)}:
        raise ValueError(f"{', '.join(device.name for device in members)} differ")
    letters = "".join(chr(ord("A") + index) for index in range(len(members)))
    island = chain(members[0].nets[0], letters, dict(zip(letters, members)))
    return Plan(kind_of(members[0]), members[0].width, members[0].length, [dummy(body), island, dummy(body)],
                members[0].lvt, order=[body])


def draw(layout, netlist):
    found = devices(netlist, "gm_switch")
    pair = devices(Path(netlist).parent / "gm_inputs.spice", "gm_inputs")
    c = Canvas(layout, "gm_switch")
    riser = Risers(c)

    n_switch = group(found, "XSN", same_nets=False)
    p_switch = group(found, "XSP", same_nets=False)
    n_replica, p_replica = found["XRN"], found["XRP"]
    n_in, n_out = group(found, "XMND"), group(found, "XMNO")
    p_in, p_out = group(found, "XMPD"), group(found, "XMPO")
    n_clamps = group(found, "XKND"), group(found, "XKNO")
    p_clamps = group(found, "XKPD"), group(found, "XKPO")
    vrefn_source, vrefn_foot = group(found, "XRNS"), group(found, "XRNT")
    vrefp_source, vrefp_foot = group(found, "XRPS"), group(found, "XRPT")
    n_down, p_down = [found["XPDN"], found["XPDF"]], [found["XPDP"]]
    n_halves = [found["XSN1"], found["XSN2"]]
    p_halves = [found["XSP1"], found["XSP2"]]
    matched(*n_halves)
    matched(*p_halves)
    n_res = [found["XDSN1"], found["XDRN"], found["XDSN2"]]
    p_res = [found["XDSP1"], found["XDRP"], found["XDSP2"]]
    for first, second in ((n_res[0], n_res[1]), (n_res[0], n_res[2]), (p_res[0], p_res[1]), (p_res[0], p_res[2])):
        matched(first, second)
    if len(n_switch) != 2 or len(p_switch) != 2:
        raise ValueError("each switch has two halves")

    vss, vdd = n_clamps[0][0].nets[2], p_clamps[0][0].nets[2]
    pmirror, vrefn, vrefp = n_halves[0].nets[0], n_halves[0].nets[1], p_halves[0].nets[1]
    nmirror, sp, sn = p_halves[0].nets[0], p_halves[0].nets[3], n_res[0].nets[1]
    nfoot, pfoot = n_res[1].nets[1], p_replica.nets[3]
    nbias, pbias = vrefp_source[0].nets[1], vrefn_source[0].nets[1]
    pd, pdb = n_down[0].nets[1], p_down[0].nets[1]
    swn = [device.nets[2] for device in n_halves]
    swp = [device.nets[2] for device in p_halves]
    rns, rps = n_replica.nets[2], p_replica.nets[2]

    # the switches and replicas at the finger width of the pair devices they stand for
    n_finger = draw_inputs.finger(pair, "XN1", draw_inputs.N_PATTERN)
    p_finger = draw_inputs.finger(pair, "XP1", draw_inputs.P_PATTERN)
    n_units = [finger_count(device, n_finger) // 2 for device in (n_halves[0], n_replica, n_halves[1])]
    p_units = [finger_count(device, p_finger) // 2 for device in (p_halves[0], p_replica, p_halves[1])]

    # device rows: the n switch halves either side of their replica (A R A) over the resistors,
    # the p switch halves each in a well on SP, their replica between them in its own well on PFOOT
    n_row = unit_plan("A" * n_units[0] + "R" * n_units[1] + "B" * n_units[2],
                      {"A": n_halves[0], "R": n_replica, "B": n_halves[1]}, order=[tuple(swn), rns, pmirror, vrefn])
    share_ends(n_row, swn, vrefn)
    n_core = Slot([StackPlan(n_res[0], stack_rows(n_res, vss)), n_row])
    p_slots = []
    for units, device in zip(p_units, (p_halves[0], p_replica, p_halves[1])):
        plan = unit_plan("A" * units, {"A": device}, order=[device.nets[2], device.nets[0], vrefp])
        # VREFP runs on through the dummies' gate level, so only the diffusion level is shared
        share_ends(plan, [device.nets[2]])
        p_slots.append(Slot(plan))
    p_resistors = Slot(StackPlan(p_res[0], stack_rows(p_res, vss)))
    n_mirror = Slot(mirror(n_in, n_out, *n_clamps, limit=N_CLAMP_FINGER))
    p_mirror = Slot(mirror(p_in, p_out, *p_clamps))
    n_feet = Slot(feet(vrefp_source, vrefn_foot))
    p_feet = Slot(feet(vrefn_source, vrefp_foot))
    n_off, p_off = Slot(switches(n_down)), Slot(switches(p_down))

    # lower shelf: the p mirror and p feet in one well along the bottom, the n feet and p resistors
    # beside them, the n mirror and n switch row over them
    p_mirror.place(c, 0, 0)
    p_feet.place(c, p_mirror.outer[2] + SPACE, 0)
    n_feet.place(c, p_feet.outer[2] + WELL + SPACE, 0)
    p_resistors.place(c, n_feet.outer[2] + SPACE, 0)
    n_mirror.place(c, 0, p_mirror.outer[3] + WELL + SPACE)
    n_core.place(c, n_mirror.outer[2] + WELL + SPACE,
                 max(p_feet.outer[3] + WELL + SPACE, n_feet.outer[3] + SPACE, p_resistors.outer[3] + SPACE))
    join(c, p_mirror, p_feet, "nsdm")
    join(c, n_feet, p_resistors, "psdm")
    join(c, n_mirror, n_core, "psdm")
    for slot in (n_feet, p_resistors):
        strap(c, slot, n_core)

    # upper shelf: the power-down switches one over the other on the left, then the switch row
    bottom = snap(max(n_mirror.outer[3], n_core.outer[3]) + SPACE + WELL)
    n_off.place(c, n_mirror.outer[0], n_mirror.outer[3] + SPACE)
    join(c, n_mirror, n_off, "psdm")
    p_off.place(c, n_off.outer[0], n_off.outer[3] + SPACE + WELL)
    x = snap(max(n_off.outer[2] + SPACE, p_off.outer[2] + WELL + WELL_SPACE) + WELL)
    for slot in p_slots:
        slot.place(c, x, bottom)
        x = slot.outer[2] + WELL_SPACE + 2 * WELL

    # the bus on metal 4 over the lower shelf, below the p rings' spines and above the n rings' ones;
    # the switch halves' lines sit side by side on top, over SP, which spans them both
    bus = [vrefn, nfoot, sn, nbias, pmirror, pbias, vrefp, nmirror, pfoot, rps, sp, swp[0], swp[1]]
    bus_y = {net: snap(BUS_BOTTOM + BUS_PITCH * index) for index, net in enumerate(bus)}
    band = (bus_y[bus[0]], bus_y[bus[-1]])

    # the switch halves' lines trade places halfway, so that each runs as far on either level
    halfway = snap((p_slots[0].rows[0].xs(swp[0])[-1] + p_resistors.rows[0].column(1, OUTER)) / 2)

    def level(net, x):
        if net not in swp or x < halfway:
            return bus_y[net]
        return bus_y[swp[1] if net == swp[0] else swp[0]]

    # bodies, dummies and rings
    for slot in (n_core, n_mirror, p_resistors, n_feet, n_off):
        tie(c, slot, vss)
    for slot in (p_mirror, p_feet, p_off):
        tie(c, slot, vdd)
    for slot, device in zip(p_slots, (p_halves[0], p_replica, p_halves[1])):
        tie(c, slot, device.nets[3])

    # VREFP runs along the top of the switch row through all three wells
    rows = [slot.rows[0] for slot in p_slots]
    c.hwire("met2", rows[0].extent(vrefp, True)[0], rows[2].extent(vrefp, True)[1], rows[1].track(vrefp, True))

    landings = {net: [] for net in bus}

    def up(net, x, ys):
        riser(net, x, ys, [level(net, x)])
        landings[net].append(x)

    def to_bus(net, row, x, gates=(False,), slot=None):
        """Risers from a row's tracks of net (diffusion, gate or both) to its bus line."""
        ys = [row.track(net, gate) for gate in gates]
        if slot:
            x = riser.free(net, x, ys + [level(net, x)], slot.inner[0] + 0.3, slot.inner[2] - 0.3)
        up(net, x, [row.reach(net, x, gate) for gate in gates])

    def ring_to_bus(net, slot, x):
        y = slot.outer[1] + TAP / 2 if slot.outer[1] > band[1] else slot.outer[3] - TAP / 2
        x = riser.free(net, x, [y, level(net, x)], slot.inner[0] + 0.3, slot.inner[2] - 0.3)
        c.stack(x, y)
        up(net, x, [y])

    # switch row down to the bus, mirrored about the replica
    for slot, side, net in ((p_slots[0], 1, swp[0]), (p_slots[2], -1, swp[1])):
        row = slot.rows[0]
        edge = slot.inner[2] if side > 0 else slot.inner[0]
        # the source's own track ends at its last strip, since the body's dummy shares its level
        end = row.xs(net)[-1 if side > 0 else 0]
        to_bus(net, row, end, slot=slot)
        to_bus(nmirror, row, snap(end - side * 1.0), slot=slot)
        ring_to_bus(sp, slot, snap(edge - side * 3.0))
    reference = p_slots[1]
    beside = p_resistors.w / 2 + 0.5
    to_bus(vrefp, reference.rows[0], snap(reference.centre - beside), (False, True), slot=reference)
    ring_to_bus(pfoot, reference, snap(reference.centre + beside))
    to_bus(rps, reference.rows[0], reference.centre, slot=reference)

    # p resistors up to the bus
    stack = p_resistors.rows[0]
    for net, side, offset in ((swp[0], -1, OUTER), (swp[1], 1, OUTER), (sp, -1, MIDDLE), (pfoot, 1, MIDDLE),
                              (sp, 1, INNER), (rps, -1, INNER)):
        x = stack.column(side, offset)
        up(net, x, stack.lift(net, side, x))

    # n switch row: resistors up to the sources, NFOOT on to the bus, SN strapped under them
    stack, row = n_core.rows
    for net, side, offset in ((swn[0], -1, OUTER), (swn[1], 1, OUTER), (rns, -1, MIDDLE)):
        x = stack.column(side, offset)
        riser(net, x, stack.lift(net, side, x) + [row.reach(net, x, False)])
    x = stack.column(1, MIDDLE)
    up(nfoot, x, stack.lift(nfoot, 1, x))
    xs = [stack.column(-1, MIDDLE), stack.column(1, INNER)]
    y = stack.ys[0] - RES_PITCH
    for side, x in zip((-1, 1), xs):
        riser(sn, x, stack.lift(sn, side, x) + [y])
    stack.strap(sn, y, *xs)
    to_bus(sn, stack, snap(n_core.inner[0] + 0.5), slot=n_core)
    to_bus(vrefn, row, snap(row.axis + 1.0), (False, True), slot=n_core)
    to_bus(pmirror, row, snap(row.axis - 2.0), slot=n_core)

    # mirrors: each clamp's drains up to its mirror units' sources at both ends, the rest to the bus,
    # each on the nets that the netlist gives its units
    for slot, inputs, outputs, clamps in ((n_mirror, n_in, n_out, n_clamps), (p_mirror, p_in, p_out, p_clamps)):
        clamp_row, row = slot.rows
        for index, net in enumerate((inputs[0].nets[2], outputs[0].nets[2])):
            for side in (-1, 1):
                x = snap(slot.centre + side * (slot.inner_w / 2 - 1.0 - 0.8 * index))
                x = riser.free(net, x, [clamp_row.track(net), row.track(net)], slot.inner[0] + 0.3, slot.inner[2] - 0.3)
                riser(net, x, [clamp_row.reach(net, x), row.reach(net, x)])
        to_bus(inputs[0].nets[0], row, snap(row.axis - 1.0), (False, True), slot=slot)
        to_bus(outputs[0].nets[0], row, snap(row.axis + 1.0), slot=slot)
        to_bus(clamps[0][0].nets[1], clamp_row, row.axis, (True,), slot=slot)

    # feet and power-down switches
    for slot, sources, foot in ((n_feet, vrefp_source, vrefn_foot), (p_feet, vrefn_source, vrefp_foot)):
        row = slot.rows[0]
        to_bus(sources[0].nets[0], row, row.xs(sources[0].nets[0])[-1], slot=slot)
        to_bus(foot[0].nets[0], row, row.xs(foot[0].nets[0])[0], slot=slot)
        to_bus(sources[0].nets[1], row, row.middle(sources[0].nets[1]), (True,), slot=slot)
    for slot, members in ((n_off, n_down), (p_off, p_down)):
        row = slot.rows[0]
        for device in members:
            to_bus(device.nets[0], row, row.xs(device.nets[0])[0], slot=slot)

    # edges: biases and power-down in from the left, the tails' nets down to gm_inputs
    bounds = frame(c)
    x = snap(bounds[0] + LEFT_BAND + 0.25)
    for net in (nbias, pbias):
        landings[net].append(drop(c, bounds, net, "left", [x], bus_y[net]))
    side_pins(c, bounds, "left", [(pd, n_off.rows[0], True, None), (pdb, p_off.rows[0], True, None)])
    below = draw_inputs.draw(db.Layout(), Path(netlist).parent / "gm_inputs.spice")
    for net in (sn, sp):
        start = bounds[0] + below[net]
        xs = [start] + sorted(across(bounds[0] + 1.0, bounds[2] - 1.0, bounds[0] + 1.0), key=lambda x: abs(x - start))
        landings[net].append(drop(c, bounds, net, "bottom", xs, bus_y[net]))

    # the bus lines; the switch halves' lines drawn to one length, since the p resistors sit at one end
    for net, xs in landings.items():
        if net not in swp:
            c.hwire("met4", min(xs) - 0.2, max(xs) + 0.2, bus_y[net])
    length = max(max(landings[net]) - min(landings[net]) for net in swp)
    if any(abs(x - halfway) < 2.0 for net in swp for x in landings[net]):
        raise ValueError(f"a switch line lands too near its crossing at x {halfway}")
    first, second = (bus_y[net] for net in swp)
    x = cross(c, halfway, first, second)
    c.hwire("met4", min(landings[swp[0]]) - 0.2, x + 0.15, first)
    c.hwire("met4", x - 0.15, max(landings[swp[0]]) + 0.2, second)
    c.hwire("met4", max(landings[swp[1]]) - length - 0.2, x - CROSS + 0.2, second)
    c.hwire("met4", x + CROSS - 0.2, max(landings[swp[1]]) + 0.2, first)

    # probed nets
    for net in (vrefp, vrefn, pfoot, nfoot, pmirror, nmirror, swp[0], swp[1]):
        c.name("met4", landings[net][0], level(net, landings[net][0]), net)
    row = n_core.rows[1]
    for net in swn:
        c.name("met2", row.middle(net, False), row.track(net, False), net)

    supply(c, bounds, vdd, [slot.outer for slot in (p_mirror, p_feet, p_off)], True)
    supply(c, bounds, vss, [slot.outer for slot in (n_feet, p_resistors)], False)
    finish(c, bounds)
