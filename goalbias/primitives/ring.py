# Tap ring

from .. import draw
from ..cell import Cell
from ..draw import Box
from ..requests import RequestError, check_choice, check_positive
from ..tech import rule, snap

WIDTH = 0.43
INNER_MIN = 1.0
INNER_MAX = 1000.0
IMPLANT = {"ptap": "psdm", "ntap": "nsdm"}


def tap_strip(cell, kind, box, met1=True):
    """Tap with its implant, strapped in li1 and, unless told otherwise, met1; contacts are the caller's."""
    cell.rect("tap", box)
    cell.rect("li", box)
    if met1:
        cell.rect("met1", box)
    cell.rect(IMPLANT[kind], box.grow(rule("nsd.5a")))


def draw_ring(cell, kind, inner, port=None, use="GROUND"):
    """Draw a closed tap loop whose inner edge is the box inner; returns its outer box."""
    outer = inner.grow(WIDTH)
    sides = [
        Box(outer.x0, outer.y0, outer.x1, inner.y0),
        Box(outer.x0, inner.y1, outer.x1, outer.y1),
        Box(outer.x0, inner.y0, inner.x0, inner.y1),
        Box(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
    for side in sides:
        tap_strip(cell, kind, side)

    # contact the loop, keeping clear of the corners where two sides meet
    corner = WIDTH + rule("licon.2")
    for side in sides[:2]:
        draw.licons(cell.layout, side, rule("licon.7"), 0.0)
        draw.mcons(cell.layout, side, rule("m1.5"), 0.0)
    for side in sides[2:]:
        inset = Box(side.x0, side.y0 + corner, side.x1, side.y1 - corner)
        if inset.height > 0.5:
            draw.licons(cell.layout, inset, 0.0, rule("licon.7"))
            draw.mcons(cell.layout, inset, 0.0, rule("m1.5"))

    if kind == "ntap":
        cell.rect("nwell", outer.grow(rule("difftap.10")))

    if port:
        left = sides[2]
        span = min(0.5, left.height / 2)
        cell.add_port(port, "met1", Box(left.x0, left.cy - span / 2, left.x1, left.cy + span / 2), use=use)
    return outer


def ring(kind, inner=(10.0, 5.0), name=None):
    check_choice("kind", kind, IMPLANT)
    if not isinstance(inner, (list, tuple)) or len(inner) != 2:
        raise RequestError("inner", inner, "two sizes in um, width and height")
    width, height = (check_positive(f"inner {side}", value, minimum=INNER_MIN, maximum=INNER_MAX, unit=" um")
                     for side, value in zip(("width", "height"), inner))
    for side, value in (("width", width), ("height", height)):
        if abs(snap(value) - value) > 1e-6:
            raise RequestError(f"inner {side}", value, "on the 5 nm grid")

    cell = Cell(name or f"ring_{kind}_{_tag(width)}x{_tag(height)}")
    cell.request = {"primitive": "ring", "kind": kind, "inner": [width, height]}
    draw_ring(cell, kind, Box(0, 0, width, height), port="B", use="GROUND" if kind == "ptap" else "POWER")
    cell.normalize()
    return cell


def _tag(value):
    return f"{value:g}".replace(".", "p")
