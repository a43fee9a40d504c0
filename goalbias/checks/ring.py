# Guard-ring continuity

import os

from ..primitives.ring import WIDTH
from .common import read_gds, region


def check_layout(layout, cell):
    """The tap forms one closed loop, strapped in li1 and met1, around every diffusion."""
    tap = region(layout, cell, "tap")
    diff = region(layout, cell, "diff")
    li = region(layout, cell, "li")
    met1 = region(layout, cell, "met1")
    licon = region(layout, cell, "licon")
    mcon = region(layout, cell, "mcon")
    problems = []

    if tap.is_empty():
        return ["no tap drawn"]
    loops = [polygon for polygon in tap.each() if polygon.holes() > 0]
    if len(loops) != 1:
        problems.append(f"{len(loops)} closed tap loops, one expected")
        return problems
    import klayout.db as db

    ring = loops[0]
    others = tap.count() - 1
    if others:
        problems.append(f"{others} tap shapes apart from the ring")
    ring_region = db.Region(ring)
    hull = db.Region(db.Polygon(list(ring.each_point_hull())))
    outside = diff - hull
    if not outside.is_empty():
        problems.append(f"{outside.count()} diffusion shapes outside the ring")
    if not (diff & ring_region).is_empty():
        problems.append("diffusion overlaps the ring")
    # inner tap strips are strapped in li1 alone, because met1 risers cross them
    band = hull - hull.sized(-int(round(WIDTH / layout.dbu)))
    for name, strap, part in (("li1", li, ring_region), ("met1", met1, ring_region & band)):
        bare = part - strap
        if not bare.is_empty():
            problems.append(f"ring not strapped in {name} over {bare.area() * layout.dbu ** 2:.3f} um2")
    if (licon & ring_region).is_empty():
        problems.append("ring has no licon")
    if (mcon & ring_region).is_empty():
        problems.append("ring has no mcon")
    return problems


def check(folder, cell_name):
    layout, cell = read_gds(os.path.join(folder, cell_name + ".gds"), cell_name)
    problems = check_layout(layout, cell)
    return problems, f"{cell_name}: guard ring {'closed' if not problems else 'open'}"
