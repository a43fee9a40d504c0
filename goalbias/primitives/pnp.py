# pnp_05v5 array

from .. import draw
from ..cell import Cell
from ..draw import Box
from ..requests import RequestError, check_choice, check_count
from ..tech import rule, snap

# emitter side in um, by the size in the kit's device name
EMITTERS = {"0p68": 0.68, "3p40": 3.40}
MODEL = "sky130_fd_pr__pnp_05v5_W{0}L{0}"

# Draw every tap line one licon wide. licon.7 asks for 0.12 um of tap past a licon only
# along the line, so the base mesh and both rings stay 0.17 um wide.
TAP = rule("licon.1")
STRAP = snap(rule("ct.1") + 2 * rule("m1.4"))
IMPLANT = rule("nsd.5a")
EMITTER_TO_TAP = rule("difftap.3")
WELL_OVER_TAP = rule("difftap.10")
WELL_TO_PTAP = rule("difftap.11")
EMITTER_STRIP = 0.23
PORT_SPAN = 0.5

# Keep emitter pads narrower than 3 um, because wider met1 needs 0.28 um to the base strap (met1.3b).
PAD_MAX = 2.9

MAX_SIDE = 24           # rows or cols


def pnp(rows, cols, emitter="0p68", center=False, name=None):
    rows = check_count("rows", rows, maximum=MAX_SIDE)
    cols = check_count("cols", cols, maximum=MAX_SIDE)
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


def _sides(outer):
    inner = outer.grow(-TAP)
    return [
        Box(outer.x0, outer.y0, outer.x1, inner.y0),
        Box(outer.x0, inner.y1, outer.x1, outer.y1),
        Box(outer.x0, inner.y0, inner.x0, inner.y1),
        Box(inner.x1, inner.y0, outer.x1, inner.y1),
    ]


def _strap(cell, sides):
    """Strap a loop of tap lines in met1, with mcons kept clear of the corners."""
    corner = TAP + rule("ct.2")
    for side in sides:
        cell.rect("met1", side.grow((STRAP - TAP) / 2))
    for side in sides[:2]:
        draw.mcons(cell.layout, side, rule("m1.5"), 0.0)
    for side in sides[2:]:
        draw.mcons(cell.layout, Box(side.x0, side.y0 + corner, side.x1, side.y1 - corner), 0.0, rule("m1.5"))


def _port_on(side):
    strap = side.grow((STRAP - TAP) / 2, 0.0)
    return Box(strap.x0, strap.cy - PORT_SPAN / 2, strap.x1, strap.cy + PORT_SPAN / 2)


def _draw(cell, rows, cols, side, center, model):
    pitch = unit_pitch(side)
    base = Box(0.0, 0.0, cols * pitch + TAP, rows * pitch + TAP)

    # draw the base mesh, n+ tap lines between every unit, in li with licons
    horizontals = [Box(base.x0, row * pitch, base.x1, row * pitch + TAP) for row in range(rows + 1)]
    verticals = [Box(col * pitch, base.y0, col * pitch + TAP, base.y1) for col in range(cols + 1)]
    for line in horizontals + verticals:
        cell.rect("tap", line)
        cell.rect("li", line)
        cell.rect("nsdm", line.grow(IMPLANT))
    for line in horizontals:
        draw.licons(cell.layout, line, rule("licon.7"), 0.0)

    # Contact the vertical lines between the horizontal ones only, and one licon space
    # short of them, so their licons never meet those of a crossing line.
    for line in verticals:
        for row in range(rows):
            segment = Box(line.x0, row * pitch + TAP, line.x1, (row + 1) * pitch)
            draw.licons(cell.layout, segment, 0.0, rule("licon.2"))

    # strap the outer loop in met1 and put the array in one n-well
    _strap(cell, _sides(base))
    well = base.grow(WELL_OVER_TAP)
    cell.rect("nwell", well)

    # Give every emitter its own PNPID over its opening in the mesh. Magic extracts one device
    # for each region of n-well under PNPID and ignores any further emitter in that region.
    emitters, pads = {}, {}
    for row in range(rows):
        for col in range(cols):
            x0, y0 = col * pitch + TAP + EMITTER_TO_TAP, row * pitch + TAP + EMITTER_TO_TAP
            box = Box(x0, y0, x0 + side, y0 + side)
            opening = box.grow(EMITTER_TO_TAP)
            cell.rect("diff", box)
            cell.rect("psdm", box.grow(EMITTER_TO_TAP - IMPLANT))
            cell.rect("pnp_id", opening)
            cell.rect("li", box)
            draw.licons(cell.layout, box, rule("licon.5a"), rule("licon.5a"))
            pad = box.grow(-max(0.0, (side - PAD_MAX) / 2))
            cell.rect("met1", pad)
            draw.mcons(cell.layout, pad, rule("m1.5"), rule("m1.5"))
            emitters[(row, col)], pads[(row, col)] = box, pad

    # join the outer emitters in met1, along each row and up the first and last columns
    middle = (rows // 2, cols // 2) if center else None
    half = EMITTER_STRIP / 2
    for row in range(rows):
        runs = [(0, cols - 1)]
        if middle and row == middle[0]:
            runs = [(0, middle[1] - 1), (middle[1] + 1, cols - 1)]
        for first, last in runs:
            if last > first:
                start, end = pads[(row, first)], pads[(row, last)]
                cell.rect("met1", Box(start.cx, start.cy - half, end.cx, start.cy + half))
    if rows > 1:
        for col in sorted({0, cols - 1}):
            start, end = pads[(0, col)], pads[(rows - 1, col)]
            cell.rect("met1", Box(start.cx - half, start.cy, start.cx + half, end.cy))

    # draw the collector ring on p+ tap outside the well
    outer = well.grow(WELL_TO_PTAP + TAP)
    collector = _sides(outer)
    corner = TAP + rule("licon.2")
    for strip in collector:
        cell.rect("tap", strip)
        cell.rect("li", strip)
        cell.rect("psdm", strip.grow(IMPLANT))
    for strip in collector[:2]:
        draw.licons(cell.layout, strip, rule("licon.7"), 0.0)
    for strip in collector[2:]:
        draw.licons(cell.layout, Box(strip.x0, strip.y0 + corner, strip.x1, strip.y1 - corner), 0.0, rule("licon.7"))
    _strap(cell, collector)

    # label the ports on met1
    cell.add_port("E", "met1", pads[(0, 0)])
    if middle:
        cell.add_port("EC", "met1", pads[middle])
    cell.add_port("B", "met1", _port_on(verticals[0]))
    cell.add_port("C", "met1", _port_on(collector[2]), use="GROUND")

    # list one device per unit, nets in the kit's order c b e
    for index, key in enumerate(sorted(emitters), 1):
        cell.add_device(f"Q{index}", model, ["C", "B", "EC" if key == middle else "E"], gate=emitters[key])
    cell.report = {"units": rows * cols, "pitch_um": pitch, "emitter_um": side}
    cell.normalize()
