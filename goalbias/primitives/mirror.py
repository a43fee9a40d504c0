# Stacked shared-diffusion mirror

import math
import re

from .. import draw
from ..cell import Cell
from ..draw import Box
from ..requests import RequestError, check_choice, check_count, check_positive, parse_ratio
from ..tech import DEVICES, GRID, MAX_GATE_L, MAX_UNIT_W, RINGS, rule, snap
from . import mirror_route as route
from .mirror_order import Terminals, Unit, arrange, drain_net, source_net
from .mirror_gates import draw_contacts, gap_height, li_span, line_box, pad_rows, plan_columns
from .mirror_rows import (BAR_FAR, CONTACT, CONTACT_INSET, MARGIN, PAD, REACH, STRIP, Geometry, band_extra, draw_dummy_contacts,
                          draw_row_columns, gap_between, reach)
from .ring import WIDTH as RING_WIDTH, draw_ring, tap_strip

MAX_SLOTS = 2

# A unit whose row lies out of tap reach is split into equal parallel fingers of at most this width; a lone row of
# it lies within reach, because a lone row reaches about 28 um between the taps above and below it.
FINGER_W = 25.0
FINGER_TRIES = 3
PACKABLE = 3.0         # outlines up to this aspect ratio compete on area
SQUARENESS = 0.1       # area weight of each step of aspect ratio among those

# Request bounds. The unit order search grows with the square of the unit count times the rows,
# so these keep the largest request to a few seconds.
MAX_STACK = 32
MAX_BRANCHES = 16
MAX_UNITS = 32         # units of every branch together
MAX_BRANCH_UNITS = MAX_UNITS - 1
MAX_GATES = 64         # active gates of every unit together
MAX_ROWS = MAX_GATES   # every row holds a gate or more

# cascodes on the strip; a narrower gate widens its contact bar to within the poly spacing of its neighbour
CASCODE_L_MIN = PAD
DEFAULT_CASCODE_L = 0.5
SOURCE_NAME = re.compile(r"S([1-9]\d*)?")


def mirror(dev, ratio=(1, 1), w=2.0, l=8.0, stack=1, dummies=True, ring=None, diode=True,
           sources="common", rows=None, name=None, dummy_l=None, cascode=False, cascode_l=None, capacitor=False):
    check_choice("dev", dev, DEVICES)
    info = DEVICES[dev]
    ratio = parse_ratio(ratio, MAX_BRANCH_UNITS)
    if len(ratio) > MAX_BRANCHES:
        raise RequestError("ratio", ratio, f"at most {MAX_BRANCHES} branches")
    if sum(ratio) > MAX_UNITS:
        raise RequestError("ratio", ratio, f"at most {MAX_UNITS} units in all branches together")
    stacks = _stacks(stack, len(ratio))
    check_gates("stack", stack, [(count, stacks[branch]) for branch, count in enumerate(ratio)])
    w, l, ring = check_unit(info, w, l, ring)
    sources = check_sources(sources, len(ratio))
    if not isinstance(dummies, bool):
        raise RequestError("dummies", dummies, "true or false")
    dummy_l = check_dummy_l(info, l, dummies, dummy_l)
    if not isinstance(diode, bool):
        raise RequestError("diode", diode, "true or false")
    if not isinstance(capacitor, bool):
        raise RequestError("capacitor", capacitor, "true or false")
    if capacitor and (len(ratio) != 1 or diode):
        raise RequestError("capacitor", capacitor, "false, or true with one branch and diode false")
    cascodes = check_cascodes(cascode, len(ratio), capacitor)
    cascode_l = check_cascode_l(info, l, any(cascodes), cascode_l)
    if rows is not None:
        rows = check_count("rows", rows, maximum=MAX_ROWS)

    name = name or _default_name(dev, ratio, w, l, stacks, dummies, diode, sources, rows, dummy_l, cascodes,
                                 cascode_l, capacitor)
    nets = terminals(len(ratio), sources, diode, capacitor)
    ports = ["G"] + (["C"] if any(cascodes) else []) + list(dict.fromkeys(nets.sources))
    ports += [net for net in dict.fromkeys(nets.drains) if net not in ports] + ["B"]

    def draw(fingers, width=w):
        units = finger_units(ratio, stacks, cascodes, fingers)
        cell = Cell(name)
        cell.request = {"primitive": "mirror", "dev": dev, "ratio": ratio, "w": width, "l": l, "stack": stacks,
                        "dummies": dummies, "dummy_l": dummy_l, "ring": ring, "diode": diode, "sources": sources,
                        "rows": rows}
        if any(cascodes):
            cell.request.update(cascode=cascodes, cascode_l=cascode_l)
        if capacitor:
            cell.request["capacitor"] = True
        finger_w = snap(width / fingers)
        plan = choose_outline(units, finger_w, l, dummies, diode, nets, rows, dummy_l=dummy_l, cascode_l=cascode_l)
        _Builder(cell, info, len(ratio), finger_w, l, dummies, ring, nets).build(plan, ports)
        return cell

    return with_fingers(w, sum(ratio), sum(count * stacks[branch] for branch, count in enumerate(ratio)), rows, draw)


def finger_units(counts, stacks, cascodes, fingers):
    """Every unit of every branch in order, each as its fingers."""
    units = []
    index = 0
    for branch, count in enumerate(counts):
        for _ in range(count):
            for finger in range(fingers):
                units.append(Unit(branch, stacks[branch], index, cascodes[branch], finger if fingers > 1 else None))
            index += 1
    return units


class ReachError(RequestError):
    """An outline with diffusion out of tap reach, which a narrower finger may cure."""


def finger_counts(w, units, gates):
    """Counts of equal fingers on the 5 nm grid for a unit too wide for one row, fewest first, inside the bounds."""
    steps = round(w / GRID)
    least = max(2, math.ceil(w / FINGER_W - 1e-9))
    most = min(MAX_UNITS // units, MAX_GATES // gates)
    return [count for count in range(least, most + 1) if steps % count == 0], least, most


def widest_whole(w, draw):
    """The widest unit on the grid, under w, that the request draws without fingers."""
    low, high = round(rule("difftap.2") / GRID), round(w / GRID)
    while high - low > 1:
        middle = (low + high) // 2
        try:
            draw(1, middle * GRID)
            low = middle
        except RequestError:
            high = middle
    return round(low * GRID, 3)


def with_fingers(w, units, gates, rows, draw):
    """The cell drawn with whole units, or with each unit split into the fewest equal fingers that lie in tap reach."""
    try:
        return draw(1)
    except ReachError as error:
        refused = error
    counts, least, most = finger_counts(w, units, gates)
    for count in counts[:FINGER_TRIES]:
        try:
            cell = draw(count)
        except ReachError as error:
            refused = error
            continue
        cell.request["fingers"] = cell.report["fingers"] = count
        return cell
    if rows is not None:
        raise refused
    if most < least:
        bound = FINGER_W * most if most >= 2 else widest_whole(w, draw)
        raise RequestError("w", w, f"at most {bound:g} um for this request, because a unit whose row lies out of tap "
                           f"reach is drawn as equal fingers of at most {FINGER_W:g} um, and the fingers of every unit "
                           f"together may number at most {MAX_UNITS} and hold at most {MAX_GATES} gates")
    if not counts:
        lower = math.floor(w / (least * GRID)) * least * GRID
        raise RequestError("w", w, f"a width that splits into {least} equal fingers on the {GRID * 1000:g} nm grid, "
                           f"such as {lower:g} or {lower + least * GRID:g} um, because a unit whose row lies out of "
                           f"tap reach is drawn as equal fingers of at most {FINGER_W:g} um")
    raise RequestError("w", w, f"narrower: even as fingers the diffusion lies more than {REACH:g} um from a tap contact")


def terminals(branches, sources, diode, capacitor=False):
    """Source and drain nets of every branch."""
    if isinstance(sources, list):
        source_nets = tuple(sources)
    else:
        source_nets = tuple(source_net(branch, sources) for branch in range(branches))
    if capacitor:
        drains = source_nets
    else:
        drains = tuple(drain_net(branch, diode) for branch in range(branches))
    return Terminals(source_nets, drains)


def check_sources(sources, branches):
    """common, separate, or a source net for each branch, S or S with a number; like nets share diffusion."""
    if isinstance(sources, (list, tuple)):
        if len(sources) != branches or not all(isinstance(net, str) and SOURCE_NAME.fullmatch(net) for net in sources):
            raise RequestError("sources", sources, f"common, separate, or a list of {branches} source nets, one for "
                               "each branch, each S or S followed by a number from 1, as S:S2:S")
        return list(sources)
    check_choice("sources", sources, ("common", "separate"))
    return sources


def check_cascodes(cascode, branches, capacitor):
    """One flag for every branch, or one for each."""
    if isinstance(cascode, bool):
        flags = [cascode] * branches
    elif isinstance(cascode, (list, tuple)) and len(cascode) == branches and all(isinstance(f, bool) for f in cascode):
        flags = list(cascode)
    else:
        raise RequestError("cascode", cascode, f"true or false, or a list of {branches} of them, one for each branch")
    if capacitor and any(flags):
        raise RequestError("cascode", cascode, "false for a MOS capacitor")
    return flags


def check_cascode_l(info, l, cascoded, cascode_l):
    """The cascode gate length, and l, long enough that each gate takes its contact bar at its own width."""
    if not cascoded:
        if cascode_l is not None:
            raise RequestError("cascode_l", cascode_l, "left out when no branch is cascoded")
        return None
    if l < CASCODE_L_MIN - 1e-9:
        raise RequestError("l", l, f"at least {CASCODE_L_MIN:g} um in a cascoded mirror")
    if cascode_l is None:
        return DEFAULT_CASCODE_L
    return _check_length("cascode_l", cascode_l, CASCODE_L_MIN, f"at least {CASCODE_L_MIN:g} um",
                         MAX_GATE_L, f"at most {MAX_GATE_L:g} um")


def check_unit(info, w, l, ring):
    """The unit's width and length and the ring, as the kit allows them."""
    w = _check_length("w", w, rule("difftap.2"), f"at least the kit minimum {rule('difftap.2'):g} um",
                      MAX_UNIT_W, f"at most {MAX_UNIT_W:g} um, the widest bin of the kit's models")
    l = _check_length("l", l, info["l_min"], f"at least {info['l_min']:g} um",
                      MAX_GATE_L, f"at most {MAX_GATE_L:g} um for one gate; ask for a longer stack instead")
    ring = ring or ("ptap" if info["kind"] == "nfet" else "ntap")
    check_choice("ring", ring, RINGS)
    if (info["kind"], ring) not in (("nfet", "ptap"), ("pfet", "ntap")):
        raise RequestError("ring", ring, "ptap for nfet_01v8 and ntap for pfet_01v8")
    return w, l, ring


def default_dummy_l(info, l):
    return min(info["l_min"], l)


def check_dummy_l(info, l, dummies, dummy_l):
    """The dummy gate length: the kit's shortest gate by default, never longer than the unit's own."""
    if not dummies:
        if dummy_l is not None:
            raise RequestError("dummy_l", dummy_l, "left out when dummies is false")
        return None
    if dummy_l is None:
        return default_dummy_l(info, l)
    return _check_length("dummy_l", dummy_l, info["l_min"], f"at least {info['l_min']:g} um", l, f"at most l = {l:g} um")


def _check_length(parameter, value, least, least_text, most, most_text):
    """A size in um between two bounds and on the 5 nm grid."""
    value = check_positive(parameter, value, unit=" um")
    if value < least - 1e-9:
        raise RequestError(parameter, value, least_text)
    if value > most + 1e-9:
        raise RequestError(parameter, value, most_text)
    if abs(snap(value) - value) > 1e-6:
        raise RequestError(parameter, value, "on the 5 nm grid")
    return value


def _default_number(value):
    return f"{value:g}".replace(".", "p")


def _default_name(dev, ratio, w, l, stacks, dummies, diode, sources, rows, dummy_l, cascodes=None, cascode_l=None,
                  capacitor=False):
    """A name that tells every request apart, as mirror_nfet_1x1x3_w1_l4_s2."""
    stack = str(stacks[0]) if len(set(stacks)) == 1 else "x".join(map(str, stacks))
    parts = [f"mirror_{dev.split('_')[0]}", "x".join(map(str, ratio)), f"w{_default_number(w)}",
             f"l{_default_number(l)}", f"s{stack}"]
    if cascodes and any(cascodes):
        flags = "" if all(cascodes) else "b" + "".join("1" if flag else "0" for flag in cascodes)
        parts.append(f"c{_default_number(cascode_l)}{flags}")
    if not dummies:
        parts.append("nodummies")
    elif dummy_l != default_dummy_l(DEVICES[dev], l):
        parts.append(f"d{_default_number(dummy_l)}")
    if capacitor:
        parts.append("moscap")
    elif not diode:
        parts.append("nodiode")
    if isinstance(sources, list):
        parts.append("src" + "x".join(net[1:] or "0" for net in sources))
    elif sources != "common":
        parts.append(sources)
    if rows:
        parts.append(f"r{rows}")
    return "_".join(parts)


def _stacks(stack, branches):
    if isinstance(stack, (list, tuple)):
        if len(stack) != branches:
            raise RequestError("stack", stack, f"one whole number of at least 1, or a list of {branches}, one for each branch")
        return [check_count("stack", value, maximum=MAX_STACK) for value in stack]
    return [check_count("stack", stack, maximum=MAX_STACK)] * branches


def check_gates(parameter, value, groups):
    """Refuse a request whose units, (count, stack) in groups, hold more than MAX_GATES gates."""
    gates = sum(count * stack for count, stack in groups)
    if gates > MAX_GATES:
        raise RequestError(parameter, value, f"low enough that the units hold at most {MAX_GATES} gates "
                           f"together (this request holds {gates})")


# outline choice
def _gate_options(stacks):
    """Gates in one slot: every divisor of a common stack, or the common divisor of mixed ones."""
    common = math.gcd(*stacks)
    if len(set(stacks)) == 1:
        return [g for g in range(common, 0, -1) if common % g == 0]
    return [common]


def _estimate(geometry, rows, w):
    width = geometry.length + 2 * (MARGIN + RING_WIDTH)
    height = rows * w + (rows - 1) * gap_between(0, 0) + STRIP + MARGIN + 2 * RING_WIDTH
    return width, height


def position_nets(plan, gate_net, cascode_net="C"):
    """Gate net of every gate place of every row: each slot's gates, then each slot's cascode or None."""
    nets = []
    for row, occupant_row in enumerate(plan.occupant):
        places = [gate_net(plan.order[held[0]].branch) for held in occupant_row]
        if plan.sides:
            places += [cascode_net if held else None for held in plan.cascoded[row]]
        nets.append(places)
    return nets


def choose_outline(units, w, l, dummies, diode, sources, rows, gate_net=None, arranger=None, centroid_first=False,
                   dummy_l=None, cascode_l=None):
    """The smallest outline of 3 : 1 or squarer, or the squarest if none is; then the first arrangement without violations.

    arranger(units, gates, slots, rows, pitch_x, pitch_y) gives an arrangement in place of the
    centroid search, and gate_net(branch) names each branch's gate, so that a row whose gate
    columns cannot all be contacted counts as a clash. With centroid_first, the outline whose
    arrangement brings the centroids closest together wins, and the order above breaks ties.
    """
    gate_net = gate_net or (lambda branch: "G")
    stacks = sorted({unit.stack for unit in units})
    candidates = []
    for gates in _gate_options(stacks):
        slots_needed = sum(unit.stack // gates for unit in units)
        slot_range = [math.ceil(slots_needed / rows)] if rows else range(1, slots_needed + 1)
        for slots in slot_range:
            count = rows or math.ceil(slots_needed / slots)
            # two slots a row at most, and every row full, so each unit is the mirror image of every other
            if slots > MAX_SLOTS or count * slots != slots_needed:
                continue
            geometry = Geometry(gates, slots, l, dummies, dummy_l, cascode_l)
            width, height = _estimate(geometry, count, w)
            candidates.append((width * height, max(width, height) / min(width, height), gates, slots, count, geometry))
    if not candidates:
        counts = sorted({count for gates in _gate_options(stacks)
                         for slots_needed in [sum(unit.stack // gates for unit in units)]
                         for count in (slots_needed, slots_needed // 2 if slots_needed % 2 == 0 else slots_needed)})
        raise RequestError("rows", rows, "one of " + ", ".join(map(str, counts)) + ", so that every row holds one or two slots")
    candidates.sort(key=lambda c: (c[1] > PACKABLE, c[0] * (1 + SQUARENESS * (c[1] - 1)) if c[1] <= PACKABLE else c[1], -c[2]))
    best = None
    for area, aspect, gates, slots, count, geometry in candidates:
        pitch_y = w + gap_between(0, 0)
        if arranger:
            plan = arranger(units, gates, slots, count, geometry.slot_pitch, pitch_y)
        else:
            plan = arrange(units, gates, slots, count, sources, diode, geometry.slot_pitch, pitch_y, geometry.sides)
        if plan.violations:
            continue
        try:
            plan.top_net = gate_net(0) if geometry.sides else None
            plan_columns(position_nets(plan, gate_net), 0, count - 1, True, plan.top_net)
        except ValueError:
            continue
        plan.geometry = geometry
        if not centroid_first:
            return plan
        if best is None or plan.cost < best.cost - 1e-6:
            best = plan
    if best:
        return best
    if rows:
        raise RequestError("rows", rows, "a count whose rows let every unit share its source or drain with its "
                           "neighbours and see the same surroundings as the others; leave it out to let the mirror "
                           "choose")
    shown = list(sources.sources) if isinstance(sources, Terminals) else sources
    raise RequestError("sources", shown, "common, or a ratio whose rows can hold one branch each")


class _Builder:
    """Rows of units under a tap ring: gate columns, their contacts, routing, ring and netlist."""

    def __init__(self, cell, info, branches, w, l, dummies, ring, sources, gate_net=None):
        self.cell = cell
        self.info = info
        self.branches = branches
        self.w = w
        self.l = l
        self.dummies = dummies
        self.ring = ring
        self.sources = sources
        self.gate_net = gate_net or (lambda branch: "G")
        self.implant = "nsdm" if info["kind"] == "nfet" else "psdm"

    def build(self, plan, ports):
        cell = self.cell
        self.plan = plan
        self.geometry = geometry = plan.geometry
        self.gate_nets = position_nets(plan, self.gate_net)

        # place rows in groups until every diffusion is within tap reach
        groups = [(0, plan.rows - 1)]
        while True:
            stack = self._stack_rows(groups)
            split = self._split_for_reach(groups, stack)
            if split == groups:
                break
            groups = split

        # even groups, where they need fewer inner tap strips than splitting at the first row out of reach
        for count in range(2, len(groups)):
            even = [(plan.rows * index // count, plan.rows * (index + 1) // count - 1) for index in range(count)]
            trial = self._stack_rows(even)
            if all(self._row_reach(trial, row) <= REACH for row in trial["rows"]):
                groups, stack = even, trial
                break
        rows = stack["rows"]

        # diffusion and column contacts
        for row in rows:
            row.li = draw_row_columns(cell, geometry, row.y0, self.w, row.nets)

        # gate columns, their contacts and the dummy gates of each group
        strips = []
        for group, (first, last) in enumerate(groups):
            columns, gaps = stack["gates"][group]
            edges = stack["edges"][group]
            for column in columns:
                top = rows[column.first].y0 + self.w + rule("poly.8")
                bottom = rows[column.last].y0 - rule("poly.8")
                if column.pad == column.first:
                    top = edges[column.first][1] + BAR_FAR
                if column.pad == column.last + 1:
                    bottom = edges[column.last + 1][0] - BAR_FAR
                for x0, x1 in geometry.position_x[column.slot]:
                    cell.rect("poly", Box(x0, bottom, x1, top))
            if self.dummies:
                top_edge = edges[first][1]
                for x0, x1 in geometry.dummy_x:
                    cell.rect("poly", Box(x0, rows[last].y0 - rule("poly.8"), x1, top_edge + BAR_FAR))
                draw_dummy_contacts(cell, geometry, top_edge, edges[first][0])
            for gap in gaps:
                if not gap.pads:
                    continue
                upper, lower = edges[gap.index]
                li = draw_contacts(cell, gap, geometry.position_x, pad_rows(gap, upper, lower))
                cell.rect("li", li)
                below = first if gap.index == first else None
                strips.append(route.Strip((group, gap.index), gap.net, below, li, line_box(li)))

        # li joins, tracks and spines
        route.draw_joins(cell, stack["joins"], rows, strips)
        spine_x = route.spine_positions(stack["spines"], 0.0, geometry.length)
        track_boxes, landings = route.draw_tracks(cell, rows, self.w, stack["tracks"], spine_x, geometry.column_x)
        lines = {strip.key: route.draw_strip_metal(cell, strip, spine_x, landings) for strip in strips}
        route.draw_spines(cell, spine_x, landings)

        # ports
        for net, where in sorted(stack["ports"].items()):
            box = lines[where[1]] if where[0] == "strip" else track_boxes[(where[1], net)]
            cell.add_port(net, "met1", route.port_box(box))

        # ring, inner tap strips and implants
        inner = self._inner(stack)
        self.implants(inner, stack["taps"])
        for tap_y in stack["taps"]:
            band = Box(inner.x0, tap_y, inner.x1, tap_y + RING_WIDTH)
            tap_strip(cell, self.ring, band, met1=False)
            draw.licons(cell.layout, band.grow(-0.3, 0), rule("licon.7"), 0.0)
        draw_ring(cell, self.ring, inner, port="B", use="GROUND" if self.ring == "ptap" else "POWER")

        # netlist and report
        self.devices(rows)
        self.cell.ports = {name: self.cell.ports[name] for name in ports}
        tap_reach = max(self._row_reach(stack, row) for row in rows)
        cell.normalize()
        box = cell.bbox()
        cell.report = {
            "rows": ["".join("." if held is None else chr(ord("A") + plan.order[held[0]].branch) for held in row)
                     for row in plan.occupant],
            "gates_per_slot": plan.gates,
            "slots": plan.slots,
            "groups": len(groups),
            "aspect": round(max(box.width, box.height) / min(box.width, box.height), 3),
            "centroid_offset_um": self.centroids(),
            "tap_reach_um": round(tap_reach, 3),
            "devices": len(cell.devices),
        }

    # rows and groups
    def _stack_rows(self, groups):
        """Place rows top down, each group between the gaps that hold its gate contacts."""
        plan = self.plan
        rows = []
        for index in range(plan.rows):
            group = next(g for g, (first, last) in enumerate(groups) if first <= index <= last)
            rows.append(route.Row(index, group, 0.0, plan.columns[index]))
        gates = [plan_columns(self.gate_nets, first, last, True, self.plan.top_net) for first, last in groups]
        stubs = [route.Strip((group, gap.index), gap.net, first if gap.index == first else None)
                 for group, ((first, _), (_, gaps)) in enumerate(zip(groups, gates)) for gap in gaps if gap.pads]
        blocked = set()
        for (first, last), (_, gaps) in zip(groups, gates):
            for gap in gaps:
                if gap.pads and first < gap.index <= last:
                    x0, x1 = li_span(gap, self.geometry.position_x)
                    for column, cx in enumerate(self.geometry.column_x):
                        if cx + CONTACT / 2 + rule("li.3") > x0 and cx - CONTACT / 2 - rule("li.3") < x1:
                            blocked.add((gap.index, column))
        joins, tracks, spines, ports = route.plan_tracks(rows, stubs, groups, blocked)
        counts = [0] * plan.rows
        for row_index, _ in tracks:
            counts[row_index] += 1
        extras = [band_extra(self.w, count) for count in counts]

        # gaps and rows from the top of the ring down; each gap keeps its upper and lower edge
        y = 0.0
        taps, edges = [], []
        for group, (first, last) in enumerate(groups):
            if group:
                y -= RING_WIDTH
                taps.append(snap(y))
            group_edges = {}
            _, gaps = gates[group]
            for gap in gaps:
                height = gap_height(gap, self.gate_nets, first, last, self.dummies)
                upper = snap(y)
                if gap.index == first:
                    y -= height + extras[first]
                elif gap.index == last + 1:
                    upper = snap(y - extras[last])
                    y -= height + extras[last]
                elif gap.pads:
                    upper = snap(y - extras[gap.index - 1])
                    y -= height + extras[gap.index - 1] + extras[gap.index]
                else:
                    y -= max(height, gap_between(extras[gap.index - 1], extras[gap.index]))
                lower = snap(y + (extras[gap.index] if gap.index <= last else 0.0))
                group_edges[gap.index] = (upper, lower)
                if gap.index <= last:
                    y -= self.w
                    rows[gap.index].y0 = snap(y)
            edges.append(group_edges)
        return {"rows": rows, "gates": gates, "edges": edges, "taps": taps, "bottom": snap(y), "joins": joins,
                "tracks": tracks, "spines": spines, "ports": ports}

    def _inner(self, stack):
        """The ring's inner edge, moved out where the spines need more room than the rows give."""
        room = self.geometry.length + 2 * (MARGIN - rule("m1.2"))
        spines = stack["spines"]
        need = (len(spines) - 1) * route.SPINE_PITCH + 2 * route.TRACK_END if spines else 0.0
        side = math.ceil(max(0.0, need - room) / 2 / GRID - 1e-9) * GRID
        return Box(-MARGIN - side, stack["bottom"], self.geometry.length + MARGIN + side, 0.0)

    def _row_reach(self, stack, row):
        inner = self._inner(stack)
        edges = [inner.y1 + CONTACT_INSET, inner.y0 - CONTACT_INSET]
        for tap_y in stack["taps"]:
            edges += [tap_y + CONTACT_INSET, tap_y + RING_WIDTH - CONTACT_INSET]
        return reach(Box(0.0, row.y0, self.geometry.length, row.y0 + self.w), (inner.x0 - CONTACT_INSET, inner.x1 + CONTACT_INSET), edges)

    def _split_for_reach(self, groups, stack):
        """Start a new group, under an inner tap strip, at the first row out of reach."""
        far = [row.index for row in stack["rows"] if self._row_reach(stack, row) > REACH]
        if not far:
            return groups
        # a far row at the top of its group starts the next group under it
        split = []
        cut = far[0]
        if any(first == cut for first, _ in groups):
            cut += 1
        for first, last in groups:
            if first < cut <= last:
                split += [(first, cut - 1), (cut, last)]
            else:
                split.append((first, last))
        if split == groups:
            raise ReachError("rows", self.plan.rows, f"an outline whose diffusion lies within {REACH:g} um of a tap contact")
        return split

    def implants(self, inner, taps):
        """Body implant in bands between the ring and the inner tap strips, which abut it."""
        enclosure = rule("nsd.5a")
        edges = [inner.y0]
        for tap_y in sorted(taps):
            edges += [tap_y, tap_y + RING_WIDTH]
        edges.append(inner.y1)
        for y0, y1 in zip(edges[::2], edges[1::2]):
            self.cell.rect(self.implant, Box(inner.x0 + enclosure, y0 + enclosure, inner.x1 - enclosure, y1 - enclosure))
        if self.info["kind"] == "pfet":
            self.cell.rect("nwell", inner)

    # netlist
    def devices(self, rows):
        plan, geometry = self.plan, self.geometry
        model = self.info["model"]
        count = 0
        floats = 0
        for row in rows:
            for slot, held in enumerate(plan.occupant[row.index]):
                if held is None:
                    continue
                unit = plan.order[held[0]]

                # gates of the slot left to right, with the cascode on its side when the slot holds one
                places = [(span, self.gate_nets[row.index][slot], self.l, unit.branch) for span in geometry.gate_x[slot]]
                nodes = [f"u{unit.label}_{held[1]}_{gate}" for gate in range(1, plan.gates)]
                if plan.sides and plan.cascoded[row.index][slot]:
                    cascode = (geometry.cascode_x[slot], "C", geometry.cascode_l, None)
                    if geometry.sides[slot] < 0:
                        places.insert(0, cascode)
                        nodes.insert(0, f"u{unit.label}_c")
                    else:
                        places.append(cascode)
                        nodes.append(f"u{unit.label}_c")
                names = [row.nets[slot]] + nodes + [row.nets[slot + 1]]
                for index, ((x0, x1), gate_net, length, branch) in enumerate(places):
                    count += 1
                    self.cell.add_device(f"M{count}", model, [names[index], gate_net, names[index + 1], "B"],
                                         gate=Box(x0, row.y0, x1, row.y0 + self.w), branch=branch,
                                         L=length, W=self.w)
            if self.dummies:
                for (x0, x1), net in zip(geometry.dummy_x, (row.nets[0], row.nets[-1])):
                    count += 1
                    floats += 1
                    self.cell.add_device(f"M{count}", model, [net, "B", f"f{floats}", "B"],
                                         gate=Box(x0, row.y0, x1, row.y0 + self.w), L=geometry.dummy_l, W=self.w)

    def centroids(self):
        """Each branch's gate centroid from the centre of every active gate, in um."""
        points = {}
        for device in self.cell.devices:
            if device["branch"] is not None:
                points.setdefault(device["branch"], []).append((device["gate"].cx, device["gate"].cy))
        everything = [point for branch_points in points.values() for point in branch_points]
        cx = sum(x for x, _ in everything) / len(everything)
        cy = sum(y for _, y in everything) / len(everything)
        return {f"D{branch + 1}": [round(sum(x for x, _ in pts) / len(pts) - cx, 3),
                                   round(sum(y for _, y in pts) / len(pts) - cy, 3)]
                for branch, pts in sorted(points.items())}
