# pnp_05v5 array

from .. import draw
from ..cell import Cell
from ..draw import Box
from ..requests import RequestError, check_choice, check_count
from ..tech import rule, snap

# emitter side in um by the kit's name
EMITTERS = {"0p68": 0.68, "3p40": 3.40}
MODEL = "sky130_fd_pr__pnp_05v5_W{0}L{0}"

TAP = rule("licon.1")                     # tap line, one licon wide
STRAP = snap(rule("ct.1") + 2 * rule("m1.4"))
IMPLANT = rule("nsd.5a")
EMITTER_TO_TAP = rule("difftap.3")
WELL_OVER_TAP = rule("difftap.10")
WELL_TO_PTAP = rule("difftap.11")
ROW_STRIP = 0.23
PORT_SPAN = 0.5


def pnp(rows, cols, emitter="0p68", center=False, name=None):
    rows = check_count("rows", rows)
    cols = check_count("cols", cols)
    check_choice("emitter", emitter, EMITTERS)
    if not isinstance(center, bool):
        raise RequestError("center", center, "true or false")
    if center and (rows % 2 == 0 or cols % 2 == 0):
        raise RequestError("center", center, f"false for {rows} x {cols} units, because an array with an even "
                           "number of rows or cols has no centre unit")
    if center and min(rows, cols) < 3:
        raise RequestError("center", center, f"false for {rows} x {cols} units, because the centre unit needs "
                           "outer units on every side (3 or more rows and cols)")

    tag = f"pnp_{rows}x{cols}" + ("" if emitter == "0p68" else f"_w{emitter}") + ("_center" if center else "")
    cell = Cell(name or tag)
    cell.request = {"primitive": "pnp", "rows": rows, "cols": cols, "emitter": emitter, "center": center}
    _draw(cell, rows, cols, EMITTERS[emitter], center, MODEL.format(emitter))
    return cell


def unit_pitch(side):
    return snap(side + 2 * EMITTER_TO_TAP + TAP)


def _ring_sides(outer, width):
    inner = outer.grow(-width)
    return [
        Box(outer.x0, outer.y0, outer.x1, inner.y0),
        Box(outer.x0, inner.y1, outer.x1, outer.y1),
        Box(outer.x0, inner.y0, inner.x0, inner.y1),
        Box(inner.x1, inner.y0, outer.x1, inner.y1),
    ]


def _strap_ring(cell, outer):
    """Strap a thin tap loop in met1 with mcons, clear of the corners where two sides meet."""
    corner = TAP + rule("ct.2")
    half = (STRAP - TAP) / 2
    sides = _ring_sides(outer, TAP)
    for side in sides:
        cell.rect("met1", side.grow(half))
    for side in sides[:2]:
        draw.mcons(cell.layout, side, rule("m1.5"), 0.0)
    for side in sides[2:]:
        draw.mcons(cell.layout, Box(side.x0, side.y0 + corner, side.x1, side.y1 - corner), 0.0, rule("m1.5"))
    return sides


def _draw(cell, rows, cols, side, center, model):
    pitch = unit_pitch(side)
    width, height = cols * pitch + TAP, rows * pitch + TAP
    base = Box(0.0, 0.0, width, height)

    # base mesh: tap lines in both directions, li over each, licons along them
    horizontals = [Box(0.0, row * pitch, width, row * pitch + TAP) for row in range(rows + 1)]
    verticals = [Box(col * pitch, 0.0, col * pitch + TAP, height) for col in range(cols + 1)]
    for line in horizontals + verticals:
        cell.rect("tap", line)
        cell.rect("li", line)
        cell.rect("nsdm", line.grow(IMPLANT))
    for line in horizontals:
        draw.licons(cell.layout, line, rule("licon.7"), 0.0)
    for line in verticals:
        for row in range(rows):
            segment = Box(line.x0, row * pitch + TAP, line.x1, (row + 1) * pitch)
            draw.licons(cell.layout, segment, 0.0, rule("licon.2"))
    _strap_ring(cell, base)
    well = base.grow(WELL_OVER_TAP)
    cell.rect("nwell", well)

    # emitters: p+ diff with its implant out to the mesh implant, licons, li and met1 pads
    emitters = {}
    for row in range(rows):
        for col in range(cols):
            x0, y0 = col * pitch + TAP + EMITTER_TO_TAP, row * pitch + TAP + EMITTER_TO_TAP
            box = Box(x0, y0, x0 + side, y0 + side)
            cell.rect("diff", box)
            cell.rect("psdm", box.grow(EMITTER_TO_TAP - IMPLANT))
            cell.rect("li", box)
            cell.rect("met1", box)
            draw.licons(cell.layout, box, rule("licon.5a"), rule("licon.5a"))
            draw.mcons(cell.layout, box, rule("m1.4"), rule("m1.4"))
            emitters[(row, col)] = box
            cell.rect("pnp_id", box.grow(EMITTER_TO_TAP))

    # emitter straps: a met1 strip along each row, and down the first and last columns
    middle = (rows // 2, cols // 2) if center else None
    half = ROW_STRIP / 2
    for row in range(rows):
        runs = [(0, cols - 1)]
        if middle and row == middle[0]:
            runs = [(0, middle[1] - 1), (middle[1] + 1, cols - 1)]
        for first, last in runs:
            if last > first:
                a, b = emitters[(row, first)], emitters[(row, last)]
                cell.rect("met1", Box(a.cx, a.cy - half, b.cx, a.cy + half))
    for col in sorted({0, cols - 1}):
        if rows > 1:
            a, b = emitters[(0, col)], emitters[(rows - 1, col)]
            cell.rect("met1", Box(a.cx - half, a.cy, a.cx + half, b.cy))

    # collector ring outside the well, on p+ tap
    outer = well.grow(WELL_TO_PTAP + TAP)
    for strip in _ring_sides(outer, TAP):
        cell.rect("tap", strip)
        cell.rect("li", strip)
        cell.rect("psdm", strip.grow(IMPLANT))
    sides = _ring_sides(outer, TAP)
    for strip in sides[:2]:
        draw.licons(cell.layout, strip, rule("licon.7"), 0.0)
    for strip in sides[2:]:
        corner = TAP + rule("licon.2")
        draw.licons(cell.layout, Box(strip.x0, strip.y0 + corner, strip.x1, strip.y1 - corner), 0.0, rule("licon.7"))
    collector = _strap_ring(cell, outer)

    # ports on met1
    first = emitters[(0, 0)]
    cell.add_port("E", "met1", first)
    if middle:
        cell.add_port("EC", "met1", emitters[middle])
    left = Box(base.x0, base.y0, base.x0 + TAP, base.y1).grow((STRAP - TAP) / 2, 0.0)
    cell.add_port("B", "met1", Box(left.x0, left.cy - PORT_SPAN / 2, left.x1, left.cy + PORT_SPAN / 2))
    left = collector[2].grow((STRAP - TAP) / 2, 0.0)
    cell.add_port("C", "met1", Box(left.x0, left.cy - PORT_SPAN / 2, left.x1, left.cy + PORT_SPAN / 2), use="GROUND")

    # netlist: one device per unit, in the kit's order c b e
    for index, key in enumerate(sorted(emitters), 1):
        net = "EC" if key == middle else "E"
        cell.add_device(f"Q{index}", model, ["C", "B", net], gate=emitters[key])
    cell.report = {"units": rows * cols, "pitch_um": pitch}
    cell.normalize()
