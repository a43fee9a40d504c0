# Stacked shared-diffusion mirror

import math

from .. import draw
from ..cell import Cell
from ..draw import Box
from ..requests import RequestError, check_choice, check_count, check_positive, parse_ratio
from ..tech import DEVICES, MAX_GATE_L, RINGS, rule, snap
from .ring import WIDTH as RING_WIDTH, draw_ring, tap_strip

CONTACT = 0.17
GATE_CLEAR = rule("licon.11")
COLUMN = snap(2 * GATE_CLEAR + CONTACT)         # contacted diffusion between two gates
END = snap(GATE_CLEAR + CONTACT + rule("licon.5c"))  # contacted diffusion at a strip end
BREAK = rule("difftap.3")
POLY_SPACE = rule("poly.2")

# gate bar and gate line below the diffusion, row-local y
BAR_TOP = -rule("poly.8")
PC_TOP = -0.25
PC_BOTTOM = PC_TOP - CONTACT
BAR_BOTTOM = PC_BOTTOM - rule("licon.8")
NPC_BOTTOM = PC_BOTTOM - rule("licon.15")
GATE_M1 = Box(0, PC_BOTTOM - rule("m1.4"), 0, PC_TOP + rule("m1.4"))

# met1 pad under a via, met2 track over it
PAD_W = snap(0.15 + 2 * rule("via.5a"))
PAD_H = snap(CONTACT + 2 * rule("m1.5"))
TRACK_H = snap(0.15 + 2 * rule("m2.4"))
TRACK_PITCH = snap(max(PAD_H, TRACK_H) + rule("m1.2"))
RISER_W = snap(0.15 + 2 * rule("via.4a"))
RISER_MIN = 0.35
RISER_PITCH = snap(max(RISER_W, PAD_W) + rule("m1.2") + 0.02)

MARGIN = 0.3        # inner edge of the ring to any drawn device shape
ROW_GAP = 0.4
MAX_ROW_UM = 120.0  # longest strip before folding into rows


class Unit:
    """One unit: source, stack, drain, stack, source."""

    def __init__(self, branch, stack):
        self.branch = branch
        self.stack = stack


def mirror(dev, ratio=(1, 1), w=2.0, l=8.0, stack=1, dummies=True, ring=None, diode=True,
           sources="common", rows=None, name=None):
    check_choice("dev", dev, DEVICES)
    info = DEVICES[dev]
    ratio = parse_ratio(ratio)
    if len(ratio) < 2:
        raise RequestError("ratio", ratio, "at least two branches, as 1:1 or longer")
    stacks = _stacks(stack, len(ratio))
    w = check_positive("w", w)
    if snap(w / 2) < rule("difftap.2") - 1e-9:
        raise RequestError("w", w, f"at least {2 * rule('difftap.2'):g} um, two half-width stacks of the kit minimum {rule('difftap.2'):g} um")
    if abs(snap(w / 2) * 2 - w) > 1e-6:
        raise RequestError("w", w, "a multiple of 0.01 um, so each half lies on the 5 nm grid")
    l = check_positive("l", l)
    if l < info["l_min"] - 1e-9:
        raise RequestError("l", l, f"at least {info['l_min']:g} um")
    if l > MAX_GATE_L + 1e-9:
        raise RequestError("l", l, f"at most {MAX_GATE_L:g} um for one gate; ask for a longer stack instead")
    if abs(snap(l) - l) > 1e-6:
        raise RequestError("l", l, "on the 5 nm grid")
    ring = ring or ("ptap" if info["kind"] == "nfet" else "ntap")
    check_choice("ring", ring, RINGS)
    if (info["kind"], ring) not in (("nfet", "ptap"), ("pfet", "ntap")):
        raise RequestError("ring", ring, "ptap for nfet_01v8 and ntap for pfet_01v8")
    check_choice("sources", sources, ("common", "separate"))
    if not isinstance(dummies, bool):
        raise RequestError("dummies", dummies, "true or false")
    if not isinstance(diode, bool):
        raise RequestError("diode", diode, "true or false")

    units = [Unit(branch, stacks[branch]) for branch, count in enumerate(ratio) for _ in range(count)]
    if rows is None:
        length = sum(_unit_length(unit, l) for unit in units)
        rows = max(1, math.ceil(length / MAX_ROW_UM))
    rows = check_count("rows", rows)
    if rows > len(units):
        raise RequestError("rows", rows, f"at most the unit count {len(units)}")

    label = "x".join(str(r) for r in ratio)
    cell = Cell(name or f"mirror_{dev.split('_')[0]}_{label}")
    cell.request = {"primitive": "mirror", "dev": dev, "ratio": ratio, "w": w, "l": l, "stack": stacks,
                    "dummies": dummies, "ring": ring, "diode": diode, "sources": sources, "rows": rows}
    _Builder(cell, info, ratio, w, l, dummies, ring, diode, sources).build(_arrange(units, rows, l, sources))
    return cell


def _stacks(stack, branches):
    if isinstance(stack, (list, tuple)):
        if len(stack) != branches:
            raise RequestError("stack", stack, f"one whole number of at least 1, or a list of {branches}, one for each branch")
        return [check_count("stack", value) for value in stack]
    return [check_count("stack", stack)] * branches


def _stack_length(stack, l):
    return stack * l + (stack - 1) * POLY_SPACE


def _unit_length(unit, l):
    return 2 * _stack_length(unit.stack, l) + 2 * COLUMN


# unit order
def _positions(rows_of_units, l, sources):
    """x of each unit's drain and the row index, for centroid sums."""
    places = []
    for row, sequence in enumerate(rows_of_units):
        x = 0.0
        previous = None
        for unit in sequence:
            if sources == "separate" and previous is not None and previous.branch != unit.branch:
                x += 2 * END - COLUMN + BREAK
            half = _stack_length(unit.stack, l) + COLUMN / 2
            places.append((unit, x + COLUMN / 2 + half, row))
            x += _unit_length(unit, l)
            previous = unit
        places.append((None, x, row))
    return places


def _cost(rows_of_units, l, sources, pitch):
    places = _positions(rows_of_units, l, sources)
    row_ends = {row: x for unit, x, row in places if unit is None}
    sums = {}
    for unit, x, row in places:
        if unit is None:
            continue
        centre_x = x - row_ends[row] / 2
        centre_y = (row - (len(rows_of_units) - 1) / 2) * pitch
        total = sums.setdefault(unit.branch, [0.0, 0.0, 0])
        total[0] += centre_x
        total[1] += centre_y
        total[2] += 1
    offsets = {branch: (sx / n, sy / n) for branch, (sx, sy, n) in sums.items()}
    breaks = sum(1 for sequence in rows_of_units for a, b in zip(sequence, sequence[1:]) if a.branch != b.branch)
    cost = sum(dx * dx + dy * dy for dx, dy in offsets.values())
    if sources == "separate":
        cost += breaks * 1e-3
    return cost, offsets


def _arrange(units, rows, l, sources):
    """Order units to bring each branch's centroid to the array centre."""
    ordered = sorted(units, key=lambda unit: unit.branch)
    layout = [ordered[index::rows] for index in range(rows)]
    layout = [row for row in layout if row]
    pitch = 3.0  # rough row pitch; only the order depends on it
    flat = [(r, c) for r, row in enumerate(layout) for c in range(len(row))]
    cost, _ = _cost(layout, l, sources, pitch)
    improved = True
    while improved:
        improved = False
        for i, (ra, ca) in enumerate(flat):
            for rb, cb in flat[i + 1:]:
                if layout[ra][ca].branch == layout[rb][cb].branch:
                    continue
                layout[ra][ca], layout[rb][cb] = layout[rb][cb], layout[ra][ca]
                trial, _ = _cost(layout, l, sources, pitch)
                if trial < cost - 1e-9:
                    cost = trial
                    improved = True
                else:
                    layout[ra][ca], layout[rb][cb] = layout[rb][cb], layout[ra][ca]
    return layout


class _Builder:
    def __init__(self, cell, info, ratio, w, l, dummies, ring, diode, sources):
        self.cell = cell
        self.info = info
        self.half = snap(w / 2)
        self.l = l
        self.dummies = dummies
        self.ring = ring
        self.diode = diode
        self.sources = sources
        self.branches = len(ratio)
        self.device_count = 0
        self.inner_count = 0
        self.implant = "nsdm" if info["kind"] == "nfet" else "psdm"

    # nets
    def source_net(self, branch):
        return "S" if self.sources == "common" else f"S{branch + 1}"

    def drain_net(self, branch):
        if branch == 0 and self.diode:
            return "G"
        return f"D{branch + 1}"

    def tracks(self):
        """Met2 tracks of one row, bottom up. A diode-connected reference drain drops to the gate line instead."""
        names = []
        if self.sources == "separate":
            names += [f"S{b + 1}" for b in range(self.branches)]
        names += [f"D{b + 1}" for b in range(self.branches) if b or not self.diode]
        return names

    # geometry of one row
    def row_columns(self, sequence):
        """Walk the strip: diffusion islands, gates and contacted columns, in row-local x."""
        islands = []
        columns = []   # (x_centre, net, kind) kind is 'source' or 'drain'
        gates = []     # (x0, x1, net, dummy)
        devices = []   # (nets d g s, w)
        x = 0.0
        island_start = 0.0
        previous = None

        def stack(x_left, count, left_net, right_net, gate_net, dummy):
            names = [left_net] + [self.inner() for _ in range(count - 1)] + [right_net]
            for index in range(count):
                gx = x_left + index * (self.l + POLY_SPACE)
                gates.append((gx, gx + self.l, gate_net, dummy))
                devices.append((names[index], gate_net, names[index + 1]))
            return x_left + _stack_length(count, self.l)

        # left end
        first = sequence[0]
        if self.dummies:
            net = self.source_net(first.branch)
            columns.append((x + END - GATE_CLEAR - CONTACT / 2, net, "end"))
            x += END
            x = stack(x, first.stack, net, net, net, True)
            columns.append((x + COLUMN / 2, net, "source"))
            x += COLUMN
        else:
            columns.append((x + END - GATE_CLEAR - CONTACT / 2, self.source_net(first.branch), "source"))
            x += END

        for position, unit in enumerate(sequence):
            source = self.source_net(unit.branch)
            drain = self.drain_net(unit.branch)
            if previous is not None and previous.branch != unit.branch and self.sources == "separate":
                # close this island and open the next
                x -= COLUMN
                columns.pop()
                columns.append((x + GATE_CLEAR + CONTACT / 2, self.source_net(previous.branch), "source"))
                x += END
                islands.append((island_start, x))
                x += BREAK
                island_start = x
                columns.append((x + END - GATE_CLEAR - CONTACT / 2, source, "source"))
                x += END
            x = stack(x, unit.stack, source, drain, "G", False)
            columns.append((x + COLUMN / 2, drain, "drain"))
            x += COLUMN
            x = stack(x, unit.stack, drain, source, "G", False)
            last = position == len(sequence) - 1
            if last and not self.dummies:
                columns.append((x + GATE_CLEAR + CONTACT / 2, source, "source"))
                x += END
            else:
                columns.append((x + COLUMN / 2, source, "source"))
                x += COLUMN
            previous = unit

        # right end
        if self.dummies:
            last_unit = sequence[-1]
            net = self.source_net(last_unit.branch)
            x = stack(x, last_unit.stack, net, net, net, True)
            columns.append((x + GATE_CLEAR + CONTACT / 2, net, "end"))
            x += END
        islands.append((island_start, x))
        return islands, columns, gates, devices, x

    def inner(self):
        self.inner_count += 1
        return f"n{self.inner_count}"

    def build(self, layout):
        cell = self.cell
        tracks = self.tracks()
        track_y = {}
        rail_top = self.half / 2 + PAD_H / 2
        if self.sources == "common":
            first = rail_top + rule("m1.2") + PAD_H / 2
        else:
            first = max(self.half, PAD_H) + rule("m1.2") + PAD_H / 2
        for index, track in enumerate(tracks):
            track_y[track] = snap(first + index * TRACK_PITCH)
        row_top = max(max(track_y.values()) + TRACK_PITCH / 2, self.half + rule("poly.8"))
        row_bottom = NPC_BOTTOM
        row_height = row_top - row_bottom

        walked = [self.row_columns(sequence) for sequence in layout]
        strip = max(length for *_, length in walked)

        # riser columns right of the strips: gate first, then one per track net
        riser_nets = ["G"] + tracks
        riser_x = {net: snap(strip + MARGIN + RISER_W / 2 + index * RISER_PITCH) for index, net in enumerate(riser_nets)}
        source_riser = None
        if self.sources == "common":
            source_riser = snap(-MARGIN - RISER_W / 2)
        left = (source_riser - RISER_W / 2) if source_riser is not None else 0.0
        right = max(riser_x.values()) + RISER_W / 2

        # rows in groups, with an inner tap strip between groups so no diffusion is out of tap reach
        pitch = row_height + ROW_GAP
        group = max(1, int((2 * (rule("LU.2") - 2 * MARGIN)) // pitch))
        offsets = []
        strips = []
        y = 0.0
        for index in range(len(layout)):
            if index and index % group == 0:
                strip = snap(y - ROW_GAP + MARGIN)
                strips.append(strip)
                y = strip + RING_WIDTH + MARGIN
            offsets.append(snap(y - row_bottom))
            y += pitch
        riser_span = {}
        rows_report = []
        for row, (sequence, (islands, columns, gates, devices, length)) in enumerate(zip(layout, walked)):
            base = offsets[row]
            self.draw_row(base, islands, columns, gates, length, track_y, riser_x, source_riser, riser_span)
            for d, g, s in devices:
                self.device_count += 1
                cell.add_device(f"M{self.device_count}", self.info["model"], [d, g, s, "B"], L=self.l, W=self.half)
            rows_report.append("".join(chr(ord("A") + unit.branch) for unit in sequence))

        # risers
        for net, (y0, y1) in riser_span.items():
            x = source_riser if net == "S" and self.sources == "common" else riser_x[net]
            box = Box(x - RISER_W / 2, y0, x + RISER_W / 2, max(y1, y0 + RISER_MIN))
            cell.rect("met1", box)
            cell.add_port(net, "met1", Box(box.x0, box.y1 - PAD_H, box.x1, box.y1))

        # ring
        inner = Box(left - MARGIN, offsets[0] + row_bottom - MARGIN,
                    right + MARGIN, offsets[-1] + row_top + MARGIN)
        self.implants(inner, strips)
        self.tap_strips(inner, strips)
        draw_ring(cell, self.ring, inner, port="B", use="GROUND" if self.ring == "ptap" else "POWER")
        self.check_taps(inner, strips, walked, offsets)

        self.order_ports()
        cell.normalize()
        _, offsets_by_branch = _cost(layout, self.l, self.sources, row_height + ROW_GAP)
        cell.report = {
            "rows": rows_report,
            "centroid_offset_um": {f"D{b + 1}": [round(dx, 3), round(dy, 3)] for b, (dx, dy) in sorted(offsets_by_branch.items())},
            "devices": len(cell.devices),
        }

    def order_ports(self):
        order = ["G"]
        order += ["S"] if self.sources == "common" else [f"S{b + 1}" for b in range(self.branches)]
        order += [self.drain_net(b) for b in range(self.branches) if self.drain_net(b) != "G"]
        order += ["B"]
        self.cell.ports = {name: self.cell.ports[name] for name in order}

    def implants(self, inner, strips):
        """Body implant in bands between the ring and the inner tap strips, which abut it."""
        enclosure = rule("nsd.5a")
        edges = [inner.y0] + [y for strip in strips for y in (strip, strip + RING_WIDTH)] + [inner.y1]
        for y0, y1 in zip(edges[::2], edges[1::2]):
            self.cell.rect(self.implant, Box(inner.x0 + enclosure, y0 + enclosure, inner.x1 - enclosure, y1 - enclosure))
        if self.info["kind"] == "pfet":
            self.cell.rect("nwell", inner)

    def tap_strips(self, inner, strips):
        """Inner tap strips join the ring at both ends; met1 risers cross them, so they are strapped in li1 alone."""
        for strip in strips:
            band = Box(inner.x0, strip, inner.x1, strip + RING_WIDTH)
            tap_strip(self.cell, self.ring, band, met1=False)
            draw.licons(self.cell.layout, band.grow(-0.3, 0), rule("licon.7"), 0.0)

    def check_taps(self, inner, strips, walked, offsets):
        """Every diffusion lies within reach of a tap, else refuse."""
        limit = rule("LU.2")
        for (islands, *_), base in zip(walked, offsets):
            for x0, x1 in islands:
                for x in (x0, x1, (x0 + x1) / 2):
                    for y in (base, base + self.half):
                        reach = min([x - inner.x0, inner.x1 - x, y - inner.y0, inner.y1 - y] +
                                    [min(abs(y - strip), abs(y - strip - RING_WIDTH)) for strip in strips])
                        if reach > limit:
                            raise RequestError("rows", len(walked), f"few enough rows that every diffusion lies within {limit:g} um of a tap")

    def draw_row(self, base, islands, columns, gates, length, track_y, riser_x, source_riser, riser_span):
        cell = self.cell
        half = self.half

        # diffusion islands
        for x0, x1 in islands:
            cell.rect("diff", Box(x0, base, x1, base + half))

        # gates, gate bars and their contacts
        unit_gates = [g for g in gates if not g[3]]
        dummy_gates = [g for g in gates if g[3]]
        for x0, x1, _, _ in gates:
            cell.rect("poly", Box(x0, base + BAR_TOP, x1, base + half + rule("poly.8")))
        bar = Box(unit_gates[0][0], base + BAR_BOTTOM, unit_gates[-1][1], base + BAR_TOP)
        cell.rect("poly", bar)
        contacts = []
        reach = CONTACT / 2 + rule("licon.8a")
        for x0, x1, _, _ in unit_gates:
            cx = snap(min(max((x0 + x1) / 2, bar.x0 + reach), bar.x1 - reach))
            if not contacts or cx - contacts[-1] >= CONTACT + rule("licon.2") + 0.01:
                contacts.append(cx)
        self.gate_contacts(base, contacts)
        npc_x0 = contacts[0]
        npc_x1 = contacts[-1]
        diode_columns = [cx for cx, net, kind in columns if net == "G"]
        line_x0 = min([contacts[0] - CONTACT / 2 - rule("li.5")] + [cx - CONTACT / 2 for cx in diode_columns])
        line_x1 = max([contacts[-1] + CONTACT / 2 + rule("li.5")] + [cx + CONTACT / 2 for cx in diode_columns])
        cell.rect("li", Box(line_x0, base + PC_BOTTOM, line_x1, base + PC_TOP))
        for cx in contacts:
            self.mcon(cx, base + (PC_BOTTOM + PC_TOP) / 2)
        gate_line = Box(contacts[0] - CONTACT / 2 - rule("m1.5"), base + GATE_M1.y0,
                        riser_x["G"] + RISER_W / 2, base + GATE_M1.y1)
        cell.rect("met1", gate_line)
        self.extend(riser_span, "G", gate_line.y0, gate_line.y1)

        # dummy gates tie to their outer end column
        middle = length / 2
        sides = [([g for g in dummy_gates if g[1] < middle], columns[0], -1),
                 ([g for g in dummy_gates if g[0] > middle], columns[-1], 1)]
        for side, end_column, outward in sides:
            if not side:
                continue
            need = CONTACT + 2 * rule("licon.8a")
            x0, x1 = side[0][0], side[-1][1]
            if x1 - x0 < need:
                if outward < 0:
                    x0 = x1 - need
                else:
                    x1 = x0 + need
            dbar = Box(x0, base + BAR_BOTTOM, x1, base + BAR_TOP)
            cell.rect("poly", dbar)
            cx = x0 + need / 2 if outward < 0 else x1 - need / 2
            self.gate_contacts(base, [cx])
            npc_x0 = min(npc_x0, cx)
            npc_x1 = max(npc_x1, cx)
            ex = end_column[0]
            cell.rect("li", Box(min(ex - CONTACT / 2, cx - CONTACT / 2 - rule("li.5")), base + PC_BOTTOM,
                                max(ex + CONTACT / 2, cx + CONTACT / 2 + rule("li.5")), base + PC_TOP))
            cell.rect("li", Box(ex - CONTACT / 2, base + PC_BOTTOM, ex + CONTACT / 2, base + half / 2))

        cell.rect("npc", Box(npc_x0 - CONTACT / 2 - rule("licon.15"), base + NPC_BOTTOM,
                             npc_x1 + CONTACT / 2 + rule("licon.15"), base + BAR_TOP))

        # contacted columns
        pads = {}
        for cx, net, kind in columns:
            span = self.diff_contacts(cx, base)
            if kind in ("end", "source") and self.sources == "common":
                self.source_stub(cx, base, span)
            elif net == "G":
                # reference drain straight down to the gate line in li1
                cell.rect("li", Box(cx - CONTACT / 2, base + PC_BOTTOM, cx + CONTACT / 2, span[1]))
            else:
                self.to_track(cx, base, track_y[net], span)
                pads.setdefault(net, []).append(cx)

        # bridge pads of one track that stand closer than the met1 spacing
        for track, centres in pads.items():
            y = base + track_y[track]
            centres.sort()
            for left_x, right_x in zip(centres, centres[1:]):
                if right_x - left_x - PAD_W < rule("m1.2"):
                    cell.rect("met1", Box(left_x, y - PAD_H / 2, right_x, y + PAD_H / 2))

        # source rail and tracks
        if self.sources == "common":
            rail = Box(source_riser - RISER_W / 2, base + half / 2 - PAD_H / 2, length, base + half / 2 + PAD_H / 2)
            cell.rect("met1", rail)
            self.extend(riser_span, "S", rail.y0, rail.y1)
        for net, y in track_y.items():
            if net not in pads:
                continue
            x_end = riser_x[net]
            cell.rect("met2", Box(pads[net][0] - PAD_W / 2, base + y - TRACK_H / 2, x_end + PAD_W / 2, base + y + TRACK_H / 2))
            via_box = Box(x_end - 0.075, base + y - 0.075, x_end + 0.075, base + y + 0.075)
            cell.rect("via", via_box)
            self.extend(riser_span, net, base + y - PAD_W / 2, base + y + PAD_W / 2)

    def gate_contacts(self, base, centres):
        for cx in centres:
            self.cell.rect("licon", Box(cx - CONTACT / 2, base + PC_BOTTOM, cx + CONTACT / 2, base + PC_TOP))

    def diff_contacts(self, cx, base):
        column = Box(cx - CONTACT / 2, base, cx + CONTACT / 2, base + self.half)
        count = draw.licons(self.cell.layout, column, 0.0, rule("licon.5c"))
        if count == 0:
            raise RequestError("w", 2 * self.half, "wide enough for one diffusion contact in each half")
        centres = draw.cut_positions(base, base + self.half, CONTACT, rule("licon.2"), rule("licon.5c"))
        return centres[0] - CONTACT / 2 - rule("li.5"), centres[-1] + CONTACT / 2 + rule("li.5")

    def source_stub(self, cx, base, span):
        self.cell.rect("li", Box(cx - CONTACT / 2, span[0], cx + CONTACT / 2, span[1]))
        self.mcon(cx, base + self.half / 2)

    def to_track(self, cx, base, y, span):
        top = base + y + CONTACT / 2
        self.cell.rect("li", Box(cx - CONTACT / 2, span[0], cx + CONTACT / 2, max(top, span[1])))
        self.mcon(cx, base + y)
        self.cell.rect("met1", Box(cx - PAD_W / 2, base + y - PAD_H / 2, cx + PAD_W / 2, base + y + PAD_H / 2))
        self.cell.rect("via", Box(cx - 0.075, base + y - 0.075, cx + 0.075, base + y + 0.075))

    def mcon(self, cx, cy):
        self.cell.rect("mcon", Box(cx - CONTACT / 2, cy - CONTACT / 2, cx + CONTACT / 2, cy + CONTACT / 2))

    @staticmethod
    def extend(spans, net, y0, y1):
        low, high = spans.get(net, (y0, y1))
        spans[net] = (min(low, y0), max(high, y1))
