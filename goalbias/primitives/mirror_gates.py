# Gate columns, their contacts and the gaps between rows

from dataclasses import dataclass, field

from .. import draw
from ..draw import Box
from ..tech import rule, snap
from .mirror_rows import (BAR_FAR, BAR_NEAR, CONTACT, LICON_FAR, LICON_NEAR, MARGIN, PAD, ROW_GAP, STRIP)

POLY_BREAK = snap(2 * rule("poly.8") + rule("poly.2"))          # gate end facing a gate end of another net
PAD_THROUGH = snap(LICON_FAR + LICON_NEAR)                        # contact on a gate running through the gap
PAD_FACING = snap(BAR_FAR + rule("poly.2") + rule("poly.8"))      # contact under one row, facing a gate end


@dataclass
class Column:
    """One gate net at one slot, running through rows first to last of a group."""
    net: str
    slot: int
    first: int
    last: int
    pad: int = None


@dataclass
class Gap:
    """The space over row index (index = last + 1 lies under the last row)."""
    index: int
    net: str = None
    pads: list = field(default_factory=list)

    def kind(self, column):
        if column.first == self.index:
            return "below"
        if column.last + 1 == self.index:
            return "above"
        return "through"


def plan_columns(gate_nets, first, last, contacts_on_top, top_net=None):
    """Gate columns of one group and the gap that holds each one's contacts.

    gate_nets[row][slot] is the gate net of each gate place, None where the place holds no gate.
    A gap holds contacts of one net only. Each column is contacted as late as it can be, which
    needs the fewest gaps, except that a gap over the group that is drawn anyway takes all it can
    at once, of top_net when that net is open there.
    """
    slots = len(gate_nets[first])
    columns = []
    for slot in range(slots):
        start = first
        for row in range(first, last + 2):
            if row == last + 1 or gate_nets[row][slot] != gate_nets[start][slot]:
                if gate_nets[start][slot] is not None:
                    columns.append(Column(gate_nets[start][slot], slot, start, row - 1))
                start = row
    gaps = [Gap(index) for index in range(first, last + 2)]

    for gap in gaps:
        open_here = [column for column in columns if column.pad is None and column.first <= gap.index <= column.last + 1]
        if not open_here:
            continue
        due = {column.net for column in open_here if column.last + 1 == gap.index}
        if len(due) > 1:
            raise ValueError(f"gap over row {gap.index} must contact gates of {sorted(due)}")
        if due:
            gap.net = due.pop()
        elif gap.index == first and contacts_on_top:
            nets = [column.net for column in open_here]
            gap.net = top_net if top_net in nets else max(sorted(set(nets)), key=nets.count)
        else:
            continue
        for column in open_here:
            if column.net == gap.net:
                column.pad = gap.index
                gap.pads.append(column)
    return columns, gaps


def gap_height(gap, gate_nets, first, last, dummies):
    """Diffusion to diffusion, or diffusion to the tap, before any room for tracks."""
    if gap.index in (first, last + 1):
        drawn = gap.pads or (dummies and gap.index == first)
        return STRIP if drawn else MARGIN
    upper, lower = gate_nets[gap.index - 1], gate_nets[gap.index]
    joined = all(a == b or a is None or b is None for a, b in zip(upper, lower))
    if not gap.pads:
        return ROW_GAP if joined else POLY_BREAK
    if any(gap.kind(column) != "through" for column in gap.pads):
        return PAD_FACING
    return PAD_THROUGH


def pad_rows(gap, upper_edge, lower_edge):
    """y span of the licons of each contacted column in a gap; edges include the room for tracks."""
    spans = {}
    for column in gap.pads:
        kind = gap.kind(column)
        if kind == "below":
            spans[id(column)] = (lower_edge + LICON_NEAR, lower_edge + LICON_FAR)
        elif kind == "above":
            spans[id(column)] = (upper_edge - LICON_FAR, upper_edge - LICON_NEAR)
        else:
            middle = snap((upper_edge + lower_edge) / 2 - CONTACT / 2)
            spans[id(column)] = (middle, middle + CONTACT)
    return spans


def _bars(gap, gate_x, spans):
    """Poly bar of each contacted column, merged where two at one height would stand too close."""
    bars = []
    for column in gap.pads:
        y0, y1 = spans[id(column)]
        x0 = min(x for x, _ in gate_x[column.slot])
        x1 = max(x for _, x in gate_x[column.slot])
        if x1 - x0 < PAD:
            middle = snap((x0 + x1) / 2)
            x0, x1 = middle - PAD / 2, middle + PAD / 2
        bars.append([x0, x1, y0 - (LICON_NEAR - BAR_NEAR), y1 + (BAR_FAR - LICON_FAR)])

    # merge bars at one height that would stand closer than the poly spacing
    bars.sort()
    merged = []
    for bar in bars:
        last = merged[-1] if merged else None
        if last and last[2:] == bar[2:] and bar[0] - last[1] < rule("poly.2"):
            last[1] = max(last[1], bar[1])
        else:
            merged.append(bar)
    return merged


def li_span(gap, gate_x):
    """x span of a gap's li bar, known before the gap is placed."""
    merged = _bars(gap, gate_x, {id(column): (0.0, CONTACT) for column in gap.pads})
    xs = [cx for x0, x1, _, _ in merged for cx in draw.cut_positions(x0, x1, CONTACT, rule("licon.2"), rule("licon.8"))]
    return (min(min(bar[0] for bar in merged), snap(min(xs) - CONTACT / 2 - rule("li.5"))),
            max(max(bar[1] for bar in merged), snap(max(xs) + CONTACT / 2 + rule("li.5"))))


def draw_contacts(cell, gap, gate_x, spans):
    """Poly bars, licons and npc of a gap; returns the box the gap's li bar covers."""
    merged = _bars(gap, gate_x, spans)
    licon_x0 = licon_x1 = None
    low = high = None
    for x0, x1, y0, y1 in merged:
        cell.rect("poly", Box(x0, y0, x1, y1))
        lo, hi = y0 + (LICON_NEAR - BAR_NEAR), y1 - (BAR_FAR - LICON_FAR)
        for cx in draw.cut_positions(x0, x1, CONTACT, rule("licon.2"), rule("licon.8")):
            cell.rect("licon", Box(snap(cx - CONTACT / 2), lo, snap(cx + CONTACT / 2), hi))
            licon_x0 = cx if licon_x0 is None else min(licon_x0, cx)
            licon_x1 = cx if licon_x1 is None else max(licon_x1, cx)
        low = lo if low is None else min(low, lo)
        high = hi if high is None else max(high, hi)
    cell.rect("npc", Box(licon_x0 - CONTACT / 2 - rule("licon.15"), low - rule("licon.15"),
                         licon_x1 + CONTACT / 2 + rule("licon.15"), high + rule("licon.15")))
    x0 = min(min(bar[0] for bar in merged), snap(licon_x0 - CONTACT / 2 - rule("li.5")))
    x1 = max(max(bar[1] for bar in merged), snap(licon_x1 + CONTACT / 2 + rule("li.5")))
    return Box(x0, low, x1, high)


def line_box(li):
    """The met1 line over a gap's li bar, centred on it, tall enough to land a via."""
    middle = snap(li.cy)
    return Box(li.x0, middle - 0.13, li.x1, middle + 0.13)
