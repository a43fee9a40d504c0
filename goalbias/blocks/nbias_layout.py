# nbias layout

import functools

import gdstk

from ..cell import Cell
from ..draw import Box
from ..primitives.ring import WIDTH as RING_WIDTH, draw_ring
from ..tech import LAYERS, rule, snap
from .nbias import PORTS, parts, schematic

GAP = 0.4               # between part outlines, over the psdm spacing of 0.38 um
GUARD_GAP = 0.52        # from every part to the guard ring's tap, whose psdm reaches 0.125 um inside
LINE_W = 0.3            # channel lines, met1
LINE_PITCH = 0.5
CHANNEL_LINES = ("vcp", "vbp", "vcn", "x", "vbn")
STUB_H = 0.26           # met2 stub over a via1, 0.055 past it above and below
VIA_END = 0.16          # met2 past a via1's centre at the end of a strip, 0.085 past its edge
VIA1 = 0.15
VIA2 = 0.2
VIA3 = 0.2
M3_W = 0.3
M3_PITCH = 0.7
PIN_H = 0.6             # output pins on met3 at the bottom edge
MIM_LANDING = 1.2       # met3 landing of the top plate, apart from the bottom plate

# GDS property that Magic reads as the name of a cell use
INSTANCE_NAME = 61


class Placed:
    """A part's cell at an origin, drawn upright or mirrored top to bottom."""

    def __init__(self, part, cell, x, y, flip=False):
        self.part, self.cell, self.flip = part, cell, flip
        self.height = cell.bbox().height
        self.x, self.y = snap(x), snap(y)

    def point(self, u, v):
        return (self.x + u, self.y + (self.height - v if self.flip else v))

    def box(self, box):
        x0, y0 = self.point(box.x0, box.y0)
        x1, y1 = self.point(box.x1, box.y1)
        return Box(snap(x0), snap(y0), snap(x1), snap(y1))

    def port(self, name):
        return self.box(self.cell.ports[name][0][1])

    @property
    def outline(self):
        return self.box(self.cell.bbox())

    def metal(self, layer):
        """The part's shapes on one layer, in block coordinates; every primitive draws rectangles."""
        found = []
        for polygon in self.cell.layout.polygons:
            if (polygon.layer, polygon.datatype) == LAYERS[layer]:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                found.append(self.box(Box(x0, y0, x1, y1)))
        return found

    @functools.cached_property
    def spines(self):
        """The met2 spines from left to right, each with the port whose met1 a via1 joins to it (or None)."""
        met1 = gdstk.boolean([gdstk.rectangle((b.x0, b.y0), (b.x1, b.y1)) for b in self.metal("met1")], [], "or")
        vias = [(via.cx, via.cy) for via in self.metal("via")]
        pins = {port: (self.port(port).cx, self.port(port).cy) for port, shapes in self.cell.ports.items()
                if shapes[0][0] == "met1"}
        found = []
        for spine in sorted(self.metal("met2"), key=lambda box: box.x0):
            on = [via for via in vias if spine.x0 <= via[0] <= spine.x1 and spine.y0 <= via[1] <= spine.y1]
            nets = [port for port, pin in pins.items() for polygon in met1
                    if polygon.contain(pin) and any(polygon.contain(via) for via in on)]
            found.append((spine, nets[0] if nets else None))
        return found

    def spine(self, port):
        found = [box for box, net in self.spines if net == port]
        if len(found) != 1:
            raise ValueError(f"{self.part.name}: {len(found)} met2 spines on {port}, one expected")
        return found[0]

    def reference(self, instance):
        origin = (self.x, self.y + self.height) if self.flip else (self.x, self.y)
        reference = gdstk.Reference(self.cell.layout, origin, x_reflection=self.flip)
        reference.set_gds_property(INSTANCE_NAME, instance)
        return reference


class Block(Cell):
    """A cell of placed part cells, whose netlist is the block's schematic."""

    def __init__(self, name, spice):
        super().__init__(name)
        self._spice = spice

    def spice_text(self):
        return self._spice

    def lef_text(self):
        return f"# {self.name} abstract, written by goalbias build {self.name} (goalbias/blocks/nbias_layout.py)\n" + \
            super().lef_text()


def layout(sizing, name="nbias"):
    """The block drawn from its part requests: placement, n-well, rings, routing and pins."""
    requests = {part.name: part for part in parts(sizing)}
    cells = {key: part.cell() for key, part in requests.items()}
    block = Block(name, schematic(sizing, name))
    block.request = {"block": name}
    top = block.layout

    def size(key):
        box = cells[key].bbox()
        return box.width, box.height

    # placement: PMOS bank over the bias diodes and the kick, channel, NMOS bank, RB
    ndiode_w, row_h = size(f"{name}_ndiode")[0], max(size(f"{name}_{key}")[1] for key in ("ndiode", "pdiode", "kick"))
    channel = 2 * GAP + (len(CHANNEL_LINES) - 1) * LINE_PITCH + LINE_W
    place = {}

    def put(key, x, y, flip=False):
        place[key] = Placed(requests[f"{name}_{key}"], cells[f"{name}_{key}"], x, y, flip)
        return place[key]

    ndiode = put("ndiode", 0, 0)
    pdiode = put("pdiode", ndiode_w + GAP, 0)
    kick = put("kick", pdiode.outline.x1 + GAP, row_h - size(f"{name}_kick")[1])
    punits = put("punits", 0, row_h + GAP)
    left = max(punits.outline.x1, kick.outline.x1)
    nunits = put("nunits", left + channel, 0)
    rb = put("rb", nunits.outline.x1 + GAP, 0, flip=True)
    cx_w, cx_h = size(f"{name}_cx")
    cx_x = punits.outline.x1 - RING_WIDTH - MIM_LANDING - 1.2 - cx_w
    cx = put("cx", cx_x, punits.outline.y1 - cx_h - 0.6)

    for key, placed in place.items():
        top.add(placed.reference(f"x{key}"))

    routes = Routes(block)

    # n-well across the gap between the PMOS bank and the VCP bias diode, which joins their own wells
    block.rect("nwell", Box(pdiode.outline.x0, pdiode.outline.y1 - 0.2, pdiode.outline.x1, punits.outline.y0 + 0.2))

    # channel lines
    x_line = {net: snap(left + GAP + index * LINE_PITCH) for index, net in enumerate(CHANNEL_LINES)}
    reach = {net: [] for net in CHANNEL_LINES}

    def to_line(net, start, via=True):
        """A met2 stub from a point of a part to the channel line of net, with a via1 at the start unless told."""
        cx_, cy_ = start
        line_x = x_line[net] + LINE_W / 2
        if via:
            routes.via1(cx_, cy_)
        routes.via1(line_x, cy_)
        routes.met2(Box(min(cx_, line_x) - VIA1 / 2 - 0.085, cy_ - STUB_H / 2,
                        max(cx_, line_x) + VIA1 / 2 + 0.085, cy_ + STUB_H / 2), net)
        reach[net].append(cy_)

    def centre(box):
        return (snap(box.cx), snap(box.cy))

    def right_end(box):
        return (snap(box.x1 - VIA1 / 2 - 0.1), snap(box.cy))

    def left_end(box):
        return (snap(box.x0 + VIA1 / 2 + 0.1), snap(box.cy))

    # PMOS bank: gate lines and drains on the channel side
    to_line("vbp", right_end(_line(punits, "G")))
    to_line("vcp", right_end(_line(punits, "C")))
    to_line("vbn", centre(punits.port("D2")))

    # VCN leaves the PMOS bank under its spines and drops to the VCN diode's gate spine below
    d7 = centre(punits.port("D7"))
    under = snap(min(box.y0 for box, _ in punits.spines) - 0.14 - STUB_H / 2 - 0.1)
    routes.via1(*d7)
    routes.met2(Box(d7[0] - 0.13, under - STUB_H / 2, d7[0] + 0.13, d7[1] + VIA_END), "vcn")
    nd_spine = ndiode.spine("G")
    join = snap(nd_spine.y1 - STUB_H / 2 - 0.1)
    routes.met2(Box(d7[0] - 0.13, join - STUB_H / 2, d7[0] + 0.13, under), "vcn")
    routes.met2(Box(min(d7[0] - 0.13, nd_spine.x0), join - STUB_H / 2, max(d7[0] + 0.13, nd_spine.x1),
                    join + STUB_H / 2), "vcn")
    to_line("vcn", (d7[0], under), via=False)

    # bias diode of VCP and the kick
    pd_spine = pdiode.spine("G")
    to_line("vcp", (snap(pd_spine.cx), snap(pd_spine.y0 + 0.5)), via=False)
    to_line("x", right_end(_line(kick, "G")))
    to_line("vbp", centre(kick.port("D1")))
    to_line("vcp", centre(kick.port("D2")))

    # NMOS bank: gate lines and drains on the channel side
    to_line("vbn", left_end(_line(nunits, "G")))
    to_line("vcn", left_end(_line(nunits, "C")))
    to_line("vbp", centre(nunits.port("D2")))
    to_line("x", centre(nunits.port("D8")))

    # VCP leaves the NMOS bank over its top ring, S2 over it on met3 to RB's top
    d7n = centre(nunits.port("D7"))
    s2_top = snap(nunits.outline.y1 - 0.4)
    over = snap(s2_top + VIA2 / 2 + 0.085 + 0.14 + STUB_H / 2)
    routes.via1(*d7n)
    routes.met2(Box(d7n[0] - 0.13, d7n[1] - VIA_END, d7n[0] + 0.13, over + STUB_H / 2), "vcp")
    line_x = x_line["vcp"] + LINE_W / 2
    routes.met2(Box(line_x - VIA_END, over - STUB_H / 2, d7n[0] + 0.13, over + STUB_H / 2), "vcp")
    routes.via1(line_x, over)
    reach["vcp"].append(over)

    s2_spine = nunits.spine("S2")
    routes.met2(Box(s2_spine.x0, s2_spine.y1 - 0.1, s2_spine.x1, s2_top + VIA2 / 2 + 0.085), "s2")
    s2_x = snap(s2_spine.cx)
    routes.via2(s2_x, s2_top, "s2")
    r0 = rb.port("R0")
    r0_via = (snap(r0.cx), snap(r0.y1 - 0.2))
    routes.via1(*r0_via)
    routes.met2(Box(r0_via[0] - 0.13, min(r0_via[1] - VIA_END, s2_top - VIA2 / 2 - 0.085), r0_via[0] + 0.13,
                    max(r0_via[1] + VIA_END, s2_top + VIA2 / 2 + 0.085)), "s2")
    routes.via2(r0_via[0], s2_top, "s2")
    routes.met3(Box(s2_x - 0.2, s2_top - 0.2, r0_via[0] + 0.2, s2_top + 0.2), "s2")

    # outputs to pins on the bottom edge, on met3
    inner = _extent(place).grow(GUARD_GAP)
    bottom = inner.y0 - RING_WIDTH - rule("nsd.5a")
    outputs = []
    left_x = [snap(inner.x0 + 0.15 + index * M3_PITCH) for index in range(3)]
    for port, x in zip(("D3", "D4", "D5"), left_x):
        outputs.append((punits.part.nets[port], centre(punits.port(port)), x))
    outputs.append((punits.part.nets["D6"], centre(punits.port("D6")), snap(x_line["vcp"] + 0.3)))
    outputs.append((nunits.part.nets["D5"], centre(nunits.port("D5")), snap(x_line["vbn"] - 0.3)))
    sink_x = [snap(rb.outline.x0 + 0.45 + index * M3_PITCH) for index in range(3)]
    for port, x in zip(("D3", "D6", "D4"), sink_x):
        outputs.append((nunits.part.nets[port], centre(nunits.port(port)), x))
    for net, (px, py), x in outputs:
        routes.via1(px, py)
        routes.met2(Box(min(px, x) - 0.2, py - 0.13, max(px, x) + 0.2, py + 0.13), net)
        routes.via2(x, py, net)
        routes.met3(Box(x - M3_W / 2, bottom, x + M3_W / 2, py + 0.2), net)
        block.add_port(net, "met3", Box(x - M3_W / 2, bottom, x + M3_W / 2, bottom + PIN_H))

    # CX: the top plate on met4 to a met3 landing clear of the bottom plate, down to X
    plate = cx.outline
    sheet = [box for box in cx.metal("met4")][0]
    landing_x = snap(plate.x1 + MIM_LANDING + 0.3)
    landing_y = snap(plate.y1 - 2.0)
    block.rect("met4", Box(sheet.x1 - 1.0, landing_y - 0.3, landing_x + 0.3, landing_y + 0.3))
    routes.via3(landing_x, landing_y)
    routes.met3(Box(landing_x - 0.3, landing_y - 0.3, landing_x + 0.3, landing_y + 0.3), "x")
    routes.via2(landing_x, landing_y, "x")
    to_line("x", (landing_x, landing_y), via=False)

    # S2 labelled in the top cell, where the op bench reads it even when a fault breaks the match with the schematic
    _label(block, "met2", "s2", Box(s2_spine.x0, s2_spine.y1, s2_spine.x1, s2_top))

    # channel lines from their lowest to their highest stub
    for net, ys in reach.items():
        x0 = x_line[net]
        block.rect("met1", Box(x0, min(ys) - 0.2, x0 + LINE_W, max(ys) + 0.2))

    # CX: the bottom plate widened over the PMOS ring's top strap, with via2 and via1 down to VDD
    strap_y = snap(punits.outline.y1 - 0.18 - RING_WIDTH / 2)
    routes.met3(Box(plate.x0, plate.y1 - 0.5, plate.x1, strap_y + 0.25), "VDD")
    for index in range(int((plate.width - 2.0) / 2.0) + 1):
        x = snap(plate.x0 + 1.0 + index * 2.0)
        if any(box.x0 - 0.8 < x < box.x1 + 0.8 for box, _ in punits.spines):
            continue
        routes.via2(x, strap_y, "VDD")
        routes.via1(x, strap_y)
        routes.met2(Box(x - VIA_END, strap_y - 0.13, x + VIA_END, strap_y + 0.13), "VDD")

    # VDD: the PMOS sources up to their ring, the VCP diode's source and ring to the bank's ring
    s_spine = punits.spine("S")
    routes.met2(Box(s_spine.x0, s_spine.y1 - 0.1, s_spine.x1, strap_y + VIA_END), "VDD")
    routes.via1(snap(s_spine.cx), strap_y)
    _tie(block, pdiode, "S")
    block.rect("met1", Box(pdiode.outline.x0 + 2.0, pdiode.outline.y1 - 0.6, pdiode.outline.x0 + 4.0,
                           punits.outline.y0 + 0.6))

    # VSS: sources and RB's far end to their rings, every ptap ring to the guard ring
    _tie(block, nunits, "S")
    _tie(block, ndiode, "S")
    _tie(block, kick, "S")
    r1 = rb.port("R1")
    block.rect("met1", Box(r1.x0, r1.y0, r1.x1, rb.outline.y1 - 0.2))

    # outer guard ring
    draw_ring(block, "ptap", inner)
    for key in ("ndiode", "kick", "nunits", "rb"):
        outline = place[key].outline
        block.rect("met1", Box(outline.x0 + 1.0, inner.y0 - 0.1, outline.x0 + 3.0, outline.y0 + 0.4))

    # every routed met2 and met3 shape clear of other nets, those in the parts too
    routes.settle(_part_metal(place))

    # supply pins on the rings
    vdd = punits.port("B")
    block.add_port("VDD", "met1", vdd, use="POWER")
    block.add_port("VSS", "met1", Box(inner.x0 - RING_WIDTH, inner.cy - 0.25, inner.x0, inner.cy + 0.25),
                   use="GROUND")
    block.ports = {port: block.ports[port] for port in PORTS}
    dx, dy = block.normalize()
    block.report = {"parts": {p.part.name: {"instance": f"x{key}", "x": snap(p.outline.x0 + dx),
                                            "y": snap(p.outline.y0 + dy), "width": snap(p.outline.width),
                                            "height": snap(p.outline.height), "mirrored": p.flip,
                                            "area_um2": cells[p.part.name].area_um2}
                              for key, p in place.items()}}
    return block


SPACING = {"met2": rule("m2.2"), "met3": 0.3}
WIDTH = {"met2": rule("m2.1"), "met3": 0.3}


class Routes:
    """Cuts and the met2 and met3 shapes of the block's routing, each with its net."""

    def __init__(self, block):
        self.block = block
        self.shapes = []

    def via1(self, x, y):
        self.block.rect("via", Box(x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2))

    def via2(self, x, y, net):
        self.block.rect("via2", Box(x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2))
        self.met2(Box(x - VIA2 / 2 - 0.085, y - VIA2 / 2 - 0.085, x + VIA2 / 2 + 0.085, y + VIA2 / 2 + 0.085), net)
        self.met3(Box(x - 0.165, y - 0.165, x + 0.165, y + 0.165), net)

    def via3(self, x, y):
        self.block.rect("via3", Box(x - VIA3 / 2, y - VIA3 / 2, x + VIA3 / 2, y + VIA3 / 2))

    def met2(self, box, net):
        self.shapes.append(("met2", self.block.rect("met2", box), net))

    def met3(self, box, net):
        self.shapes.append(("met3", self.block.rect("met3", box), net))

    def settle(self, fixed):
        """Close gaps under the spacing between two pieces of one net, and refuse two nets that come closer.

        fixed holds the parts' own (layer, box, net) shapes, which the routing is held to but which are not
        held to each other.
        """
        clashes = []
        for index, (layer, box, net) in enumerate(self.shapes):
            for other_layer, other, other_net in self.shapes[index + 1:] + fixed:
                if other_layer != layer:
                    continue
                gap = _gap(box, other)
                if gap >= SPACING[layer] - 1e-9:
                    continue
                if net != other_net:
                    clashes.append(f"{layer} of {net} {'on' if gap <= 1e-9 else f'{gap:.3f} um from'} {other_net} "
                                   f"at {box.cx:.2f}, {box.cy:.2f} um")
                elif gap > 1e-9:
                    filler = _filler(box, other, WIDTH[layer])
                    if filler is None:
                        clashes.append(f"{layer} of {net} in two pieces {gap:.3f} um apart at a corner "
                                       f"at {box.cx:.2f}, {box.cy:.2f} um")
                    else:
                        self.block.rect(layer, filler)
        if clashes:
            more = f" and {len(clashes) - 6} more" if len(clashes) > 6 else ""
            raise ValueError(f"{self.block.name}: the routing comes too close to other nets: "
                             + "; ".join(clashes[:6]) + more)


def _gap(first, second):
    """The distance between two boxes, 0 where they touch or overlap."""
    dx = max(second.x0 - first.x1, first.x0 - second.x1, 0.0)
    dy = max(second.y0 - first.y1, first.y0 - second.y1, 0.0)
    return (dx * dx + dy * dy) ** 0.5


def _filler(first, second, width):
    """The box that closes the gap between two boxes side by side, or None where they face over less than width."""
    x0, x1 = max(first.x0, second.x0), min(first.x1, second.x1)
    y0, y1 = max(first.y0, second.y0), min(first.y1, second.y1)
    if x1 - x0 >= width - 1e-9:
        return Box(x0, min(first.y1, second.y1), x1, max(first.y0, second.y0))
    if y1 - y0 >= width - 1e-9:
        return Box(min(first.x1, second.x1), y0, max(first.x0, second.x0), y1)
    return None


def _part_metal(place):
    """Every part's met2 spines and CX's bottom plate, in block coordinates, each with its block net."""
    shapes = []
    for placed in place.values():
        for box, port in placed.spines:
            shapes.append(("met2", box, placed.part.nets.get(port, f"{placed.part.name}:{port}")))
        if placed.part.primitive == "mim":
            plate = max(placed.metal("met3"), key=lambda box: box.width * box.height)
            shapes.append(("met3", plate, placed.part.nets["BOT"]))
    return shapes


def _line(placed, port):
    """The met1 line that holds a port's pin."""
    pin = placed.port(port)
    for box in placed.metal("met1"):
        if box.x0 <= pin.x0 + 1e-6 and box.y0 <= pin.y0 + 1e-6 and box.x1 >= pin.x1 - 1e-6 and box.y1 >= pin.y1 - 1e-6:
            if box.width > 2 and box.height < 1:
                return box
    raise ValueError(f"{placed.part.name}: no met1 line under {port}")


def _label(block, layer, text, box):
    number, texttype = LAYERS[f"{layer}_label"]
    block.layout.add(gdstk.Label(text, (snap(box.cx), snap(box.cy)), layer=number, texttype=texttype))


def _tie(block, placed, port):
    """Join a source pin in met1 straight across to the nearer side of its part's ring strap.

    The bar may touch only the pin's own met1 and the ring, so a pin with other met1 between it and the ring is
    refused rather than shorted.
    """
    pin = placed.port(port)
    outline = placed.outline
    strap = RING_WIDTH + (0.18 if placed.cell.request.get("dev") == "pfet_01v8" else 0.125)
    if pin.cx - outline.x0 <= outline.x1 - pin.cx:
        bar = Box(outline.x0 + strap - 0.05, pin.y0, pin.x0 + 0.05, pin.y1)
    else:
        bar = Box(pin.x1 - 0.05, pin.y0, outline.x1 - strap + 0.05, pin.y1)
    for box in placed.metal("met1"):
        crosses = box.x0 < bar.x1 and box.x1 > bar.x0 and box.y0 < bar.y1 and box.y1 > bar.y0
        ring = box.x1 <= outline.x0 + strap + 1e-6 or box.y1 <= outline.y0 + strap + 1e-6 or \
            box.x0 >= outline.x1 - strap - 1e-6 or box.y0 >= outline.y1 - strap - 1e-6
        own = box.x0 <= pin.cx <= box.x1 and box.y0 <= pin.cy <= box.y1
        if crosses and not ring and not own:
            raise ValueError(f"{placed.part.name}: met1 at {box.x0:.2f}, {box.y0:.2f} um lies between {port} and the ring")
    block.rect("met1", bar)


def _extent(place):
    """The parts' outlines together; routing on met2 and met3 may cross the guard ring."""
    boxes = [placed.outline for placed in place.values()]
    return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes), max(b.x1 for b in boxes), max(b.y1 for b in boxes))
