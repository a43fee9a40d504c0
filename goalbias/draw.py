# gdstk drawing helpers

import math

import gdstk

from .tech import LAYERS, METALS, rule, snap


class Box:
    """Axis-aligned rectangle in um."""

    __slots__ = ("x0", "y0", "x1", "y1")

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = sorted((x0, x1))
        self.y0, self.y1 = sorted((y0, y1))

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def __repr__(self):
        return f"Box({self.x0:.3f}, {self.y0:.3f}, {self.x1:.3f}, {self.y1:.3f})"


def rect(cell, layer, box):
    layer_number, datatype = LAYERS[layer]
    x0, y0, x1, y1 = snap(box.x0), snap(box.y0), snap(box.x1), snap(box.y1)
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty {layer} rectangle {box}")
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))
    return Box(x0, y0, x1, y1)


def cut_positions(start, stop, size, space, enclosure):
    """Centres of as many cuts as fit in [start, stop] after the enclosure, centred.

    The first cut's edge is snapped before the centres are taken from it, so every cut edge
    and every edge that a caller sets a rule away from one lies on the grid.
    """
    room = stop - start - 2 * enclosure
    if room < size - 1e-9:
        return []
    count = int(math.floor((room - size) / (size + space) + 1e-9)) + 1
    span = count * size + (count - 1) * space
    edge = snap(start + (stop - start - span) / 2)
    return [edge + size / 2 + index * (size + space) for index in range(count)]


def cuts(cell, layer, box, size, space, enclose_x, enclose_y):
    """Fill a box with square cuts on the 5 nm grid; returns the cut count."""
    xs = cut_positions(box.x0, box.x1, size, space, enclose_x)
    ys = cut_positions(box.y0, box.y1, size, space, enclose_y)
    half = size / 2
    for x in xs:
        for y in ys:
            rect(cell, layer, Box(x - half, y - half, x + half, y + half))
    return len(xs) * len(ys)


def licons(cell, box, enclose_x=0.0, enclose_y=0.0):
    return cuts(cell, "licon", box, rule("licon.1"), rule("licon.2"), enclose_x, enclose_y)


def mcons(cell, box, enclose_x=0.0, enclose_y=0.0):
    return cuts(cell, "mcon", box, rule("ct.1"), rule("ct.2"), enclose_x, enclose_y)


def vias(cell, box, enclose_x=0.0, enclose_y=0.0):
    return cuts(cell, "via", box, rule("via.1a"), rule("via.2"), enclose_x, enclose_y)


def pin(cell, metal, name, box):
    """Label a port on metal: pin shape and text in the top cell."""
    drawing, label, pin_layer = METALS[metal]
    rect(cell, drawing, box)
    rect(cell, pin_layer, box)
    layer_number, texttype = LAYERS[label]
    cell.add(gdstk.Label(name, (snap(box.cx), snap(box.cy)), layer=layer_number, texttype=texttype))
