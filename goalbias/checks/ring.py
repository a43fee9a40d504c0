# Guard-ring continuity

import os

from ..errors import CheckError
from ..primitives.ring import WIDTH
from .common import read_gds, read_summary, region


def check_layout(layout, cell):
    """The tap forms one closed loop, strapped in li1 and met1, around every diffusion."""
    tap, diff, li, met1, licon, mcon = regions(layout, cell, "tap", "diff", "li", "met1", "licon", "mcon")
    problems = []

    if tap.is_empty():
        return ["no tap drawn"]
    loops = closed_loops(tap)
    if len(loops) != 1:
        problems.append(f"{len(loops)} closed tap loops, one expected")
        return problems
    import klayout.db as db

    ring = loops[0]
    others = tap.count() - 1
    if others:
        problems.append(f"{others} tap shapes apart from the ring")
    ring_region = db.Region(ring)
    hull = outline(ring)
    outside = diff - hull
    if not outside.is_empty():
        problems.append(f"{outside.count()} diffusion shapes outside the ring")
    if not (diff & ring_region).is_empty():
        problems.append("diffusion overlaps the ring")
    # inner tap strips are strapped in li1 alone, because met1 risers cross them
    band = hull - hull.sized(-int(round(WIDTH / layout.dbu)))
    problems += strap_problems("ring", (("li1", li, ring_region), ("met1", met1, ring_region & band)), layout.dbu)
    return problems + contact_problems("ring", ring_region, licon, mcon)


def strap_problems(name, parts, dbu):
    """Each (layer, strap, part) whose part of a tap loop lies outside its strap."""
    problems = []
    for layer, strap, part in parts:
        bare = part - strap
        if not bare.is_empty():
            problems.append(f"{name} not strapped in {layer} over {bare.area() * dbu ** 2:.3f} um2")
    return problems


def contact_problems(name, part, licon, mcon):
    return [f"{name} has no {layer}" for layer, cuts in (("licon", licon), ("mcon", mcon)) if (cuts & part).is_empty()]


def check(folder, cell_name):
    """A block, told by its summary's request, is judged by check_block, a pnp array by check_pnp,
    and any other cell by check_layout.

    Without a readable summary, a layout with cells of its own (a block) or one that holds a pnp
    array fails, and any other layout is judged as a ring, as the drawn cases without a summary are.
    """
    layout, cell = read_gds(os.path.join(folder, cell_name + ".gds"), cell_name)
    path = os.path.join(folder, cell_name + ".json")
    try:
        request = read_summary(path)["request"]
        if not isinstance(request, dict):
            raise CheckError(f"{path}: request is not an object")
        block = "block" in request
        pnp = request.get("primitive") == "pnp"
        problems = []
    except CheckError as error:
        if not cell.is_leaf():
            return [f"{error}; the layout holds cells of its own, a block, which is judged only with its summary"], \
                f"{cell_name}: guard ring not judged"
        block = False
        pnp = looks_like_pnp(layout, cell)
        problems = [f"{error}; the layout holds a pnp array, which is judged only with its summary"] if pnp else []
    if block:
        problems, report = check_block(layout, cell)
        return problems, f"{cell_name}: {report}"
    if pnp:
        problems += check_pnp(layout, cell)
        return problems, f"{cell_name}: pnp collector ring and base mesh {'whole' if not problems else 'faulty'}"
    problems = check_layout(layout, cell)
    return problems, f"{cell_name}: guard ring {'closed' if not problems else 'open'}"


# blocks: an outer p+ tap guard ring around every part, and n+ tap loops in each n-well around its p+ diffusion

def check_block(layout, cell):
    """The flattened block has one p+ tap loop around every diffusion, tap and n-well, strapped and
    contacted all round, and each n-well that holds p+ diffusion holds it inside closed n+ tap loops."""
    tap, psdm, nsdm, nwell, diff, li, met1, licon, mcon = regions(
        layout, cell, "tap", "psdm", "nsdm", "nwell", "diff", "li", "met1", "licon", "mcon")
    straps = (li, met1, licon, mcon)

    found, problems = guard_problems(layout.dbu, tap, psdm, nwell, diff, straps)
    state = "open" if not found else "faulty" if problems else "closed"

    wells = 0
    whole = 0
    for well in nwell.each():
        faults = well_problems(layout.dbu, well, tap & nsdm, diff & psdm, straps)
        if faults is None:
            continue
        wells += 1
        whole += not faults
        problems += faults

    if whole == 1:
        counted = "1 n-well with its tap loops"
    else:
        counted = f"{whole} n-wells with their tap loops"
    if whole < wells:
        counted += f", {wells - whole} without"
    return problems, f"guard ring {state}, {counted}"


def guard_problems(dbu, tap, psdm, nwell, diff, straps):
    """Whether a loop of p+ tap has a filled outline that holds every diffusion, every other tap and
    every n-well, and the faults of that loop or of the largest one."""
    import klayout.db as db

    li, met1, licon, mcon = straps
    loops = closed_loops(tap & psdm)
    if not loops:
        return False, ["no closed p+ tap loop, so no guard ring"]

    def left_out(loop):
        hull = outline(loop)
        return diff - hull, tap - db.Region(loop) - hull, nwell - hull

    enclosing = [loop for loop in loops if all(shapes.is_empty() for shapes in left_out(loop))]
    if not enclosing:
        largest = max(loops, key=lambda loop: outline(loop).area())
        outside = ", ".join(f"{shapes.count()} {what}" for what, shapes in
                            zip(("diffusion", "tap", "n-well"), left_out(largest)) if not shapes.is_empty())
        return False, [f"no p+ tap loop encloses the block: {outside} shapes lie outside the largest, "
                       f"at {where(largest.bbox(), dbu)}"]

    ring = db.Region(enclosing[0])
    problems = []
    if not (diff & ring).is_empty():
        problems.append("diffusion overlaps the guard ring")
    problems += strap_problems("guard ring", (("li1", li, ring), ("met1", met1, ring)), dbu)
    return True, problems + contact_problems("guard ring", ring, licon, mcon)


def well_problems(dbu, well, ntap, pdiff, straps):
    """Faults of one merged n-well's n+ tap loops around its p+ diffusion; None for a well without p+ diffusion."""
    import klayout.db as db

    li, met1, licon, mcon = straps
    area = db.Region(well)
    held = pdiff & area
    if held.is_empty():
        return None
    name = f"n-well at {where(well.bbox(), dbu)}"
    taps = ntap.overlapping(area)
    if taps.is_empty():
        return [f"{name} holds p+ diffusion and no n+ tap"]
    loops = closed_loops(taps)
    if not loops:
        return [f"{name} holds p+ diffusion, and its n+ tap forms no closed loop"]

    problems = []
    hulls = [outline(loop) for loop in loops]
    stray = sum(1 for shape in held.each() if all(not (db.Region(shape) - hull).is_empty() for hull in hulls))
    if stray:
        problems.append(f"{name}: {stray} p+ diffusion shapes outside every n+ tap loop")
    # check met1 over the outer band only, as check_layout does, because met1 risers cross the inner strips
    for loop, hull in zip(loops, hulls):
        ring = db.Region(loop)
        band = hull - hull.sized(-int(round(WIDTH / dbu)))
        label = f"{name}: tap loop at {where(loop.bbox(), dbu)}"
        problems += strap_problems(label, (("li1", li, ring), ("met1", met1, ring & band)), dbu)
        problems += contact_problems(label, ring, licon, mcon)
    return problems


def where(box, dbu):
    """A box in um, as its lower left and upper right corners."""
    corners = [f"{value * dbu:.3f}".rstrip("0").rstrip(".") for value in (box.left, box.bottom, box.right, box.top)]
    return "{},{} to {},{} um".format(*corners)


# pnp arrays: a collector ring of p+ tap around the n-well, and a base mesh of n+ tap inside it

def check_pnp(layout, cell):
    """The p+ tap collector is one closed loop around the n-well, strapped in li1 and met1 all round,
    and the n+ tap base mesh is one net inside the collector's hole and inside one n-well."""
    import klayout.db as db

    tap, psdm, nsdm, nwell, diff, li, met1, licon, mcon = regions(
        layout, cell, "tap", "psdm", "nsdm", "nwell", "diff", "li", "met1", "licon", "mcon")
    collector = tap & psdm
    base = tap & nsdm
    problems = []

    bare = tap - psdm - nsdm
    if not bare.is_empty():
        problems.append(f"tap under neither psdm nor nsdm over {bare.area() * layout.dbu ** 2:.3f} um2")
    if not (tap & psdm & nsdm).is_empty():
        problems.append("tap under both psdm and nsdm")
    if nwell.is_empty():
        problems.append("no n-well drawn")

    inside = None
    if collector.is_empty():
        problems.append("no collector: no tap under psdm")
    else:
        loops = closed_loops(collector)
        if not loops:
            problems.append("collector not closed: the p+ tap has no loop around the n-well")
        elif len(loops) > 1:
            problems.append(f"collector not one loop: {len(loops)} closed p+ tap loops, one expected")
        else:
            ring = db.Region(loops[0])
            inside = outline(loops[0]) - ring
            others = collector.count() - 1
            if others:
                problems.append(f"{others} p+ tap shapes apart from the collector ring")
            outside = nwell - inside
            if not outside.is_empty():
                problems.append(f"n-well outside the collector's hole over {outside.area() * layout.dbu ** 2:.3f} um2")
            outside = diff - inside
            if not outside.is_empty():
                problems.append(f"{outside.count()} diffusion shapes outside the collector's hole")
            problems += strap_problems("collector", (("li1", li, ring), ("met1", met1, ring)), layout.dbu)
            problems += contact_problems("collector", ring, licon, mcon)

    if base.is_empty():
        problems.append("no base mesh: no tap under nsdm")
        return problems
    if inside is not None and not (base - inside).is_empty():
        problems.append("base tap outside the collector's hole")
    outside = base - nwell
    if not outside.is_empty():
        problems.append(f"base tap outside the n-well over {outside.area() * layout.dbu ** 2:.3f} um2")
    wells = [well for well in nwell.each() if not (db.Region(well) & base).is_empty()]
    if len(wells) > 1:
        problems.append(f"base tap spread over {len(wells)} n-wells, one expected")
    # The base is one net when its tap pieces touch, or when li1 joins them through licons on each
    # side of a cut, since every mesh line is contacted along its length. met1 is not counted:
    # it straps only the outer loop, so it cannot stand in for a mesh line cut in tap and li1.
    pieces = [db.Region(polygon) for polygon in base.each()]
    strips = [db.Region(polygon) for polygon in li.each()]
    parent = list(range(len(pieces) + len(strips)))

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for index, piece in enumerate(pieces):
        contacts = licon & piece
        if contacts.is_empty():
            continue
        for offset, strip in enumerate(strips):
            if not (contacts & strip).is_empty():
                parent[root(index)] = root(len(pieces) + offset)
    nets = {root(index) for index in range(len(pieces))}
    if len(nets) > 1:
        problems.append(f"base mesh in {len(nets)} pieces, one net expected (joined in n+ tap, or in li1 through licons)")
    return problems + contact_problems("base mesh", base, licon, mcon)


def looks_like_pnp(layout, cell):
    """A PNPID marker, or n+ tap in an n-well inside a loop of p+ tap."""
    if not region(layout, cell, "pnp_id").is_empty():
        return True
    tap = region(layout, cell, "tap")
    base = tap & region(layout, cell, "nsdm") & region(layout, cell, "nwell")
    if base.is_empty():
        return False
    return any(not (base & outline(loop)).is_empty() for loop in closed_loops(tap & region(layout, cell, "psdm")))


def regions(layout, cell, *layers):
    return tuple(region(layout, cell, layer) for layer in layers)


def closed_loops(shapes):
    return [polygon for polygon in shapes.each() if polygon.holes() > 0]


def outline(polygon):
    """A polygon with its holes filled."""
    import klayout.db as db

    return db.Region(db.Polygon(list(polygon.each_point_hull())))
