# Mirror routing: li joins, met1 tracks, met2 spines and ports

from dataclasses import dataclass, field

from .. import draw
from ..draw import Box
from ..tech import rule, snap
from .mirror_rows import CONTACT, TRACK, TRACK_PITCH, band_extra, mcons_along

SPINE = snap(0.15 + 2 * rule("m2.4"))
SPINE_PITCH = snap(SPINE + rule("m2.2"))
VIA = 0.15
TRACK_END = snap(VIA / 2 + rule("via.5a"))           # met1 past a via or mcon centre
MIN_TRACK = 0.34                                     # met1 area over a 0.26 um track


@dataclass
class Row:
    index: int
    group: int
    y0: float
    nets: list
    li: dict = field(default_factory=dict)           # column -> li box
    tracks: dict = field(default_factory=dict)       # net -> track centre y


@dataclass
class Strip:
    """The contacts of one gate net in one gap, with the row under it that may join it in li."""
    key: tuple
    net: str
    below: int = None
    li: Box = None
    line: Box = None


class _Union:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def plan_tracks(rows, strips, groups, blocked=frozenset()):
    """Which rows carry a track of which net, and which nets need a spine.

    Columns of one net that touch in the next row of the same group are joined in li, unless
    a gate contact's li bar crosses the gap there (blocked holds the row under the gap and the column),
    and columns of a strip's net in the row next to it join the strip. Every other
    piece of a net gets one met1 track, and a net left in several pieces gets a met2 spine.
    """
    union = _Union()
    net_of = {}
    for row in rows:
        for column, net in enumerate(row.nets):
            if net is not None:
                union.find(("column", row.index, column))
                net_of[("column", row.index, column)] = net
    for strip in strips:
        node = ("strip", strip.key)
        union.find(node)
        net_of[node] = strip.net

    joins = []
    for upper, lower in zip(rows, rows[1:]):
        if upper.group != lower.group:
            continue
        for column, net in enumerate(upper.nets):
            if net is not None and net == lower.nets[column] and (lower.index, column) not in blocked:
                union.join(("column", upper.index, column), ("column", lower.index, column))
                joins.append(("rows", upper.index, lower.index, column))
    for strip in strips:
        if strip.below is None:
            continue
        row = rows[strip.below]
        for column, net in enumerate(row.nets[1:-1], 1):
            if net == strip.net:
                union.join(("column", row.index, column), ("strip", strip.key))
                joins.append(("strip", strip.key, row.index, column))

    pieces = {}
    for node, net in net_of.items():
        pieces.setdefault(net, {}).setdefault(union.find(node), []).append(node)

    tracks = {}      # (row index, net) -> columns
    spines = []
    ports = {}
    counts = [0] * len(rows)
    for net in sorted(pieces):
        parts = list(pieces[net].values())
        inner = net.startswith("i")
        if inner and len(parts) == 1:
            continue
        if len(parts) > 1:
            spines.append(net)
        for nodes in parts:
            strip_nodes = [node for node in nodes if node[0] == "strip"]
            if strip_nodes:
                if not inner:
                    ports.setdefault(net, strip_nodes[0])
                continue
            # choose the row with the fewest tracks so far
            by_row = {}
            for _, row_index, column in nodes:
                by_row.setdefault(row_index, []).append(column)
            row_index = min(by_row, key=lambda index: (counts[index], index))
            key = (row_index, net)
            if key not in tracks:
                counts[row_index] += 1
                tracks[key] = []
            tracks[key] += by_row[row_index]
            if not inner:
                ports.setdefault(net, ("track", row_index))
    return joins, tracks, spines, ports


def draw_joins(cell, joins, rows, strips):
    """li straight down between rows, and from the top row up into its gate strip."""
    strips = {strip.key: strip for strip in strips}
    for kind, first, second, column in joins:
        if kind == "rows":
            upper, lower = rows[first].li[column], rows[second].li[column]
            cell.rect("li", Box(upper.x0, lower.y1, upper.x1, upper.y0))
        else:
            box = rows[second].li[column]
            cell.rect("li", Box(box.x0, box.y1, box.x1, strips[first].li.y1))


def track_centres(row, w, count):
    """Track centres of a row, top first, spread over the row's band."""
    extra = band_extra(w, count)
    top = row.y0 + w + 0.02 + extra - TRACK / 2
    return [snap(top - index * TRACK_PITCH) for index in range(count)]


def spine_positions(nets, x0, x1):
    # one snapped start, so every spine stays a whole pitch from the next
    first = snap((x0 + x1 - (len(nets) - 1) * SPINE_PITCH) / 2)
    return {net: first + index * SPINE_PITCH for index, net in enumerate(nets)}


def draw_tracks(cell, rows, w, tracks, spine_x, column_x):
    """Met1 tracks with their mcons, li reaching each mcon, and vias onto the spines."""
    by_row = {}
    for (row_index, net), columns in tracks.items():
        by_row.setdefault(row_index, []).append((net, columns))
    landings = {}
    boxes = {}
    for row_index, items in sorted(by_row.items()):
        row = rows[row_index]
        items.sort()
        for (net, columns), y in zip(items, track_centres(row, w, len(items))):
            xs = [column_x[column] for column in columns]
            if net in spine_x:
                xs.append(spine_x[net])
            x0, x1 = min(xs) - TRACK_END, max(xs) + TRACK_END
            if x1 - x0 < MIN_TRACK:
                middle = snap((x0 + x1) / 2)
                x0, x1 = middle - MIN_TRACK / 2, middle + MIN_TRACK / 2
            boxes[(row_index, net)] = cell.rect("met1", Box(x0, y - TRACK / 2, x1, y + TRACK / 2))
            for column in columns:
                cx = column_x[column]
                li = row.li[column]
                if y - CONTACT / 2 < li.y0 or y + CONTACT / 2 > li.y1:
                    cell.rect("li", Box(li.x0, min(li.y0, y - CONTACT / 2), li.x1, max(li.y1, y + CONTACT / 2)))
                cell.rect("mcon", Box(cx - CONTACT / 2, y - CONTACT / 2, cx + CONTACT / 2, y + CONTACT / 2))
            if net in spine_x:
                landings.setdefault(net, []).append(y)
            row.tracks[net] = y
    return boxes, landings


def draw_spines(cell, spine_x, landings):
    for net, ys in landings.items():
        x = spine_x[net]
        for y in ys:
            cell.rect("via", Box(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))
        low, high = min(ys) - TRACK_END, max(ys) + TRACK_END
        cell.rect("met2", Box(x - SPINE / 2, low, x + SPINE / 2, high))


def draw_strip_metal(cell, strip, spine_x, landings):
    """mcons along the strip's li and its met1 line, reaching its net's spine if there is one."""
    net = strip.net
    line = strip.line
    if net in spine_x:
        x = spine_x[net]
        line = Box(min(line.x0, x - TRACK_END), line.y0, max(line.x1, x + TRACK_END), line.y1)
        landings.setdefault(net, []).append(snap(line.cy))
    middle = snap(strip.li.cy)
    mcons_along(cell, Box(strip.li.x0, middle - CONTACT / 2, strip.li.x1, middle + CONTACT / 2))
    return cell.rect("met1", line)


def port_box(box, length=0.5):
    """A pin at the left end of a met1 line or track."""
    return Box(box.x0, box.y0, min(box.x1, box.x0 + max(length, box.height)), box.y1)
