"""Layout of hurdlefree_gm: the four drawn blocks placed, strapped and pinned."""

from pathlib import Path

import klayout.db as db

import parts
from parts import Canvas, snap

BLOCKS = {"xdac": "gm_dac", "xsw": "gm_switch", "xin": "gm_inputs", "xsum": "gm_sum"}

PIN_LAYERS = {(70, 16): "met3", (71, 16): "met4"}

# gap beside gm_dac: signal spines at this pitch from gm_dac outward, then the VSS and VDD spines
SPINE_PITCH = 0.8
SPINE_WIDTH = 0.4
SPINE_CLEAR = 0.6
SUPPLY = 1.0
SUPPLY_SPACE = 0.6
# room between the VDD spine and the column for gm_switch's VSS strap to land on its bridge
LANDING = 1.2

# channel under gm_switch: metal-2 lines at this pitch, clear of both blocks
CHANNEL_PITCH = 0.7
CHANNEL_CLEAR = 0.8

# supply bands along the cell's top and bottom over the blocks' straps, stubs where a strap lies lower
BAND = 2.0
STUB = 2.0
STUB_PITCH = 12.0

STRAP = 0.4
MET2 = 0.3


class Block:
    """A placed block: its boundary and its edge pins, in the top cell's um."""

    def __init__(self, cell, ports, instance, x, y):
        self.cell = cell
        self.instance = instance
        self.ports = ports
        self.x, self.y = snap(x), snap(y)
        box = boundary(cell)
        self.w, self.h = snap(box.width()), snap(box.height())
        self.pins = {}
        for net, metal, pin in own_pins(cell):
            self.pins.setdefault(net, []).append((metal, db.DBox(pin.left + self.x, pin.bottom + self.y,
                                                                   pin.right + self.x, pin.top + self.y)))

    @property
    def box(self):
        return db.DBox(self.x, self.y, self.x + self.w, self.y + self.h)

    def pin(self, port, edge):
        """The pin of a port that reaches the given edge: its metal, its centre along the edge and its end."""
        box = self.box
        for metal, pin in self.pins.get(port, []):
            touches = {"left": abs(pin.left - box.left) < 1e-3, "right": abs(pin.right - box.right) < 1e-3,
                       "bottom": abs(pin.bottom - box.bottom) < 1e-3, "top": abs(pin.top - box.top) < 1e-3}
            if touches[edge]:
                return metal, pin
        raise ValueError(f"{self.cell.name} has no pin {port} on its {edge} edge")

    def strap(self, port):
        """The supply strap of a port: its metal-4 pin shape."""
        shapes = [pin for metal, pin in self.pins.get(port, []) if metal == "met4"]
        if not shapes:
            raise ValueError(f"{self.cell.name} has no metal-4 strap for {port}")
        return max(shapes, key=lambda pin: pin.width())

    def net(self, port):
        return self.ports[port]


def boundary(cell):
    layer = cell.layout().find_layer(parts.LAYERS["boundary"][0], parts.LAYERS["boundary"][1])
    if layer is None:
        raise ValueError(f"{cell.name} has no boundary")
    region = db.Region(cell.begin_shapes_rec(layer))
    if region.is_empty():
        raise ValueError(f"{cell.name} has no boundary")
    return region.bbox().to_dtype(cell.layout().dbu)


def own_pins(cell):
    """(net, metal, box) of each pin shape in the cell's own top level, named by the text that lies on it."""
    layout = cell.layout()
    found = []
    for (number, datatype), metal in PIN_LAYERS.items():
        pin_layer = layout.find_layer(number, datatype)
        text_layer = layout.find_layer(number, 5)
        if pin_layer is None or text_layer is None:
            continue
        texts = [(shape.dtext.string, shape.dtext.trans.disp) for shape in cell.shapes(text_layer).each()
                 if shape.is_text()]
        for shape in cell.shapes(pin_layer).each():
            pin = shape.dbbox()
            names = {name for name, point in texts if pin.contains(db.DPoint(point.x, point.y))}
            if len(names) != 1:
                raise ValueError(f"{cell.name}: pin at {pin} carries {sorted(names) or 'no label'}")
            found.append((names.pop(), metal, pin))
    return found


def subckt_ports(path, name):
    for line in open(path):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise ValueError(f"no subcircuit {name} in {path}")


def instances(path, name):
    """Instance name to (cell, nets) of the subcircuit's block instances."""
    found, inside = {}, False
    for line in open(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            found[words[0].lower()] = (words[-1], words[1:-1])
    return found


class Top(Canvas):
    """The top cell's canvas, which refuses a wire too close to another net's on its metal."""

    def __init__(self, layout, name):
        super().__init__(layout, name)
        self.drawn = {"met2": [], "met3": [], "met4": []}
        self.pinned = set()

    def wire(self, metal, net, x0, y0, x1, y1):
        """A metal box of a net, refused where it comes within 0.3 um of another net's on that metal."""
        box = db.DBox(*sorted((snap(x0), snap(x1)))[:1], *sorted((snap(y0), snap(y1)))[:1],
                      *sorted((snap(x0), snap(x1)))[1:], *sorted((snap(y0), snap(y1)))[1:])
        grown = box.enlarged(db.DVector(0.299, 0.299))
        for other, shape in self.drawn[metal]:
            if other != net and grown.overlaps(shape):
                raise ValueError(f"{metal} of {net} at {box} meets {other} at {shape}")
        self.drawn[metal].append((net, box))
        self.box(metal, box.left, box.bottom, box.right, box.top)

    def via3(self, x, y, net):
        """via 3 on a wire, its metal-3 pad no taller than the stubs' pitch allows."""
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.wire("met3", net, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.wire("met4", net, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3_array(self, lower, upper):
        """via 3 cuts filling the overlap of a metal-3 box and a metal-4 box."""
        box = lower & upper
        self.cuts("via3", box.left + 0.1, box.bottom + 0.1, box.right - 0.1, box.top - 0.1, 0.2, 0.2)

    def pin(self, metal, net, box):
        self.box(metal, box.left, box.bottom, box.right, box.top)
        parts.mark(self, metal, (box.left, box.bottom, box.right, box.top), net)
        self.pinned.add(net)
        self.name(metal, box.center().x, box.center().y, net)


def draw(layout, netlist, folder):
    netlist = Path(netlist)
    folder = Path(folder)
    top_ports = subckt_ports(netlist, "hurdlefree_gm")
    placed = instances(netlist, "hurdlefree_gm")
    cells = {}
    for instance, name in BLOCKS.items():
        if placed.get(instance, (None,))[0] != name:
            raise ValueError(f"hurdlefree_gm has no {instance} of {name}")
        layout.read(str(folder / f"{name}.gds"))
        cell = layout.cell(name)
        if cell is None:
            raise ValueError(f"{folder / name}.gds holds no cell {name}")
        ports = subckt_ports(netlist.parent / f"{name}.spice", name)
        nets = placed[instance][1]
        if len(ports) != len(nets):
            raise ValueError(f"{instance} has {len(nets)} nets for the {len(ports)} ports of {name}")
        cells[instance] = (cell, dict(zip(ports, nets)))

    top = Top(layout, "hurdlefree_gm")
    nets = gap_nets(cells)
    gap = snap(2 * SPINE_CLEAR + SPINE_PITCH * (len(nets) - 1) + SPINE_WIDTH + 2 * SUPPLY + SUPPLY_SPACE + LANDING)

    # gm_dac at full height on the left; gm_switch over gm_inputs and gm_sum, which abut, their drain
    # pins meeting at one edge
    dac = Block(*cells["xdac"], "xdac", 0, 0)
    inputs = Block(*cells["xin"], "xin", dac.x + dac.w + gap, dac.y)
    sum_cell, sum_ports = cells["xsum"]
    probe = Block(sum_cell, sum_ports, "xsum", 0, 0)
    offset = inputs.pin(first_matched(inputs), "right")[1].center().y - inputs.y - (
        probe.pin(first_matched(probe), "left")[1].center().y)
    summing = Block(sum_cell, sum_ports, "xsum", inputs.x + inputs.w, inputs.y + offset)
    channel_nets = channel_lines(cells)
    channel_bottom = max(inputs.box.top, summing.box.top)
    channel = snap(2 * CHANNEL_CLEAR + CHANNEL_PITCH * (len(channel_nets) - 1))
    switch = Block(*cells["xsw"], "xsw", inputs.x, channel_bottom + channel)
    blocks = [dac, switch, inputs, summing]
    for block in blocks:
        top.cell.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(db.DVector(block.x, block.y))))

    width = snap(max(block.box.right for block in blocks))
    height = snap(max(dac.box.top, switch.box.top))
    vdd_spine = snap(inputs.x - LANDING - SUPPLY / 2)
    vss_spine = snap(vdd_spine - SUPPLY - SUPPLY_SPACE)

    supplies(top, dac, switch, inputs, summing, width, height, vss_spine, vdd_spine)
    lines = {net: snap(channel_bottom + CHANNEL_CLEAR + CHANNEL_PITCH * index)
             for index, net in enumerate(channel_nets)}
    spines(top, gap_order(nets, dac, (inputs, switch), lines), lines, dac, switch, inputs, summing)
    matched_straps(top, inputs, summing)
    switch_feet(top, inputs, switch, channel_bottom, channel)
    cell_pins(top, dac, inputs, summing, top_ports)
    top.box("boundary", 0, 0, width, height)
    return top


def first_matched(block):
    return next(port for port in ("DN1", "DN2", "DP1", "DP2") if port in block.ports)


def gap_order(nets, dac, others, lines):
    """The spines' order out from gm_dac. A stub from gm_dac's edge reaches across every spine before
    its own, and a stub from the other side across every spine after its own, so where two such stubs
    of different nets share a height, the gm_dac net's spine must come first."""
    dac_heights = {net: dac.pin(port, "right")[1].center().y for port, net in dac.ports.items()
                   if port in dac_right_ports()}
    far = [(net, block.pin(port, "left")[1].center().y) for block in others for port, net in block.ports.items()
           if net in nets and port not in ("VDD", "VSS")] + list(lines.items())
    before = {net: set() for net in nets}
    for near, height in dac_heights.items():
        for net, other in far:
            if net != near and abs(height - other) < STRAP + 0.35:
                before[net].add(near)
    order = []
    while len(order) < len(nets):
        ready = [net for net in nets if net not in order and before[net] <= set(order)]
        if not ready:
            raise ValueError(f"no order of the spines keeps the stubs apart: {before}")
        order.append(ready[0])
    return order


def gap_nets(cells):
    return [net for port, net in cells["xdac"][1].items() if port in dac_right_ports()]


def channel_lines(cells):
    return [cells["xsum"][1][port] for port in ("VBP", "VBPC", "VBNC")]


def supplies(top, dac, switch, inputs, summing, width, height, vss_spine, vdd_spine):
    """Bands over the outer straps, and spines in the gap beside gm_dac for the straps that face the channel."""
    bands = {"VSS": db.DBox(0, 0, width, BAND), "VDD": db.DBox(0, height - BAND, width, height)}
    for net, band in bands.items():
        top.wire("met4", net, band.left, band.bottom, band.right, band.top)
        top.pin("met4", net, band)

    for block, net in ((dac, "VSS"), (inputs, "VSS"), (summing, "VSS"), (dac, "VDD"), (switch, "VDD")):
        strap = block.strap(net)
        band = bands[net]
        y0, y1 = (band.top, strap.bottom + 0.1) if net == "VSS" else (strap.top - 0.1, band.bottom)
        if y1 <= y0:
            continue
        for x in stub_places(strap):
            top.wire("met4", net, x - STUB / 2, y0, x + STUB / 2, y1)

    # gm_sum's VDD strap hangs from gm_inputs' over the room above gm_sum
    high = inputs.strap("VDD")
    low = summing.strap("VDD")
    top.wire("met4", "VDD", high.right - 0.1, high.bottom, low.right, high.top)
    if low.top < high.bottom:
        for x in stub_places(low):
            top.wire("met4", "VDD", x - STUB / 2, low.top - 0.1, x + STUB / 2, high.bottom + 0.1)

    # VDD reaches gm_inputs' strap straight from the top band
    top.wire("met4", "VDD", vdd_spine - SUPPLY / 2, high.bottom, high.left + 0.1, high.top)
    top.wire("met4", "VDD", vdd_spine - SUPPLY / 2, high.bottom, vdd_spine + SUPPLY / 2, bands["VDD"].bottom + 0.1)

    # gm_switch's VSS strap crosses the VDD spine on a metal-3 bridge, then drops to the bottom band
    strap = switch.strap("VSS")
    reach = db.DBox(vdd_spine + SUPPLY / 2 + 0.4, strap.bottom, strap.left + 0.1, strap.top)
    if reach.width() < 0.8:
        raise ValueError("no room for gm_switch's VSS strap to land beside the VDD spine")
    top.wire("met4", "VSS", reach.left, reach.bottom, reach.right, reach.top)
    bridge = db.DBox(vss_spine - SUPPLY / 2, strap.bottom, reach.left + 0.6, strap.top)
    top.wire("met3", "VSS", bridge.left, bridge.bottom, bridge.right, bridge.top)
    spine = db.DBox(vss_spine - SUPPLY / 2, bands["VSS"].top - 0.1, vss_spine + SUPPLY / 2, strap.top)
    top.wire("met4", "VSS", spine.left, spine.bottom, spine.right, spine.top)
    top.via3_array(bridge, reach)
    top.via3_array(bridge, spine)


def stub_places(strap):
    count = max(2, int(strap.width() // STUB_PITCH) + 1)
    first, last = strap.left + STUB, strap.right - STUB
    return [snap(first + (last - first) * index / (count - 1)) for index in range(count)]


def spines(top, nets, lines, dac, switch, inputs, summing):
    """Each net leaving gm_dac's right edge gets a metal-4 spine in the gap, with metal-3 stubs to its pins."""
    x0 = dac.box.right + SPINE_CLEAR + SPINE_WIDTH / 2
    for index, net in enumerate(nets):
        x = snap(x0 + SPINE_PITCH * index)
        ends = []
        for block, edge in ((dac, "right"), (inputs, "left"), (switch, "left")):
            for port, mapped in block.ports.items():
                if mapped != net or block is dac and port not in dac_right_ports():
                    continue
                _, pin = block.pin(port, edge)
                y = pin.center().y
                half = pin.height() / 2
                if edge == "right":
                    top.wire("met3", net, pin.right - 0.2, y - half, x + 0.2, y + half)
                else:
                    top.wire("met3", net, x - 0.2, y - half, pin.left + 0.2, y + half)
                top.via3(x, y, net)
                ends.append(y)
        if net in lines:
            y = lines[net]
            drop = summing_pin(summing, net)
            top.via3(x, y, net)
            top.via2(x, y)
            # a pad of two vias alone is under metal 3's minimum area
            top.wire("met3", net, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
            top.wire("met2", net, x - 0.2, y - MET2 / 2, drop.center().x + 0.2, y + MET2 / 2)
            top.via2(drop.center().x, y)
            top.wire("met3", net, drop.center().x - STRAP / 2, drop.top - 0.2, drop.center().x + STRAP / 2, y + 0.2)
            ends.append(y)
        if len(ends) < 2:
            raise ValueError(f"{net} leaves gm_dac but reaches no other block")
        top.wire("met4", net, x - SPINE_WIDTH / 2, min(ends) - 0.3, x + SPINE_WIDTH / 2, max(ends) + 0.3)
        top.name("met4", x, (min(ends) + max(ends)) / 2, net)


def dac_right_ports():
    return ("NBIAS", "PBIAS", "PD_BUF", "PDB", "VBP", "VBPC", "VBNC")


def summing_pin(summing, net):
    for port, mapped in summing.ports.items():
        if mapped == net:
            return summing.pin(port, "top")[1]
    raise ValueError(f"gm_sum has no port on {net}")


def matched_straps(top, inputs, summing):
    """DN1, DN2, DP1 and DP2 straight across the gap between gm_inputs and gm_sum."""
    for port in ("DN1", "DN2", "DP1", "DP2"):
        net = inputs.net(port)
        _, start = inputs.pin(port, "right")
        _, end = summing.pin(port, "left")
        if abs(start.center().y - end.center().y) > 1e-3:
            raise ValueError(f"{port} leaves gm_inputs at y {start.center().y} and enters gm_sum at {end.center().y}")
        y = start.center().y
        top.wire("met3", net, start.right - 0.2, y - STRAP / 2, end.left + 0.2, y + STRAP / 2)
        top.name("met3", (start.right + end.left) / 2, y, net)


def switch_feet(top, inputs, switch, channel_bottom, channel):
    """SN and SP from gm_inputs' top edge up to gm_switch's bottom edge, jogging on metal 2 where they must."""
    jogs = [snap(channel_bottom + CHANNEL_CLEAR / 2), snap(channel_bottom + channel - CHANNEL_CLEAR / 2)]
    for index, port in enumerate(("SN", "SP")):
        net = inputs.net(port)
        _, low = inputs.pin(port, "top")
        _, high = switch.pin(port, "bottom")
        x_low, x_high = low.center().x, high.center().x
        if abs(x_low - x_high) < 1e-3:
            top.wire("met3", net, x_low - STRAP / 2, low.top - 0.2, x_low + STRAP / 2, high.bottom + 0.2)
        else:
            y = jogs[index]
            top.wire("met3", net, x_low - STRAP / 2, low.top - 0.2, x_low + STRAP / 2, y + 0.2)
            top.via2(x_low, y)
            top.wire("met2", net, min(x_low, x_high) - 0.2, y - MET2 / 2, max(x_low, x_high) + 0.2, y + MET2 / 2)
            top.via2(x_high, y)
            top.wire("met3", net, x_high - STRAP / 2, y - 0.2, x_high + STRAP / 2, high.bottom + 0.2)
        top.name("met3", x_low, low.top + 0.3, net)


def cell_pins(top, dac, inputs, summing, top_ports):
    """Every port of the cell on its boundary: gm_dac's left edge is the cell's, the rest drop through the band."""
    for port, net in dac.ports.items():
        if port in dac_right_ports() or port in ("VDD", "VSS"):
            continue
        _, pin = dac.pin(port, "left")
        top.pin("met3", net, db.DBox(0, pin.bottom, pin.right, pin.top))
    for block, ports in ((inputs, ("INP", "INN")), (summing, ("OUT",))):
        for port in ports:
            net = block.net(port)
            _, pin = block.pin(port, "bottom")
            x = pin.center().x
            top.wire("met3", net, x - STRAP / 2, 0, x + STRAP / 2, pin.bottom + 0.2)
            top.pin("met3", net, db.DBox(x - STRAP / 2, 0, x + STRAP / 2, 0.6))
    missing = [port for port in top_ports if port not in top.pinned]
    if missing:
        raise ValueError(f"hurdlefree_gm has no pin for {', '.join(missing)}")
