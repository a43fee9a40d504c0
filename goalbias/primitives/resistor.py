# res_xhigh_po meander

import math

from .. import draw
from ..cell import Cell
from ..draw import Box
from ..requests import RequestError, check_choice, check_count, check_positive
from ..tech import rule, snap
from .ring import WIDTH as RING_WIDTH, draw_ring

DEVICES = ("res_xhigh_po",)
WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

# the kit's model: sheet resistance, head resistance and the width and length it loses
RSHEET = 2000.0
RHEAD = 188.2
DW = 0.056
DW_NARROW = 0.0672
DL = 0.0592
L_MIN = 0.5

# request bounds
L_MAX = 1000.0         # leg body, as tall as the largest ring
MAX_OHMS = 100e6
MAX_FOLD = 256

# head: one row of 0.19 x 2.0 um licon slots, 0.08 um inside the poly
SLOT_W = 0.19
SLOT_L = 2.0
SLOT_SPACE = 0.52
SLOT_ENCLOSURE = 0.08
HEAD = snap(SLOT_L + SLOT_ENCLOSURE)
LEG_SPACE = rule("poly.2")           # precision resistors side by side
URPM_OVER = 0.2                      # urpm past the poly all round
MARGIN = 0.28                        # poly.9: resistor poly 0.48 um from the tap


def model_width(w):
    """The width that the kit's sheet and head terms divide by."""
    return w - DW - DW_NARROW * max(0.69 - w, 0.0)


def leg_ohms(w, l):
    """Resistance of one leg at the typical corner, from the kit's expression."""
    weff = model_width(w)
    return RSHEET * (l - DL) / weff + 2 * RHEAD / (weff + 1.41)


def leg_length(ohms, w):
    """Body length, on the 5 nm grid, of a leg of the given resistance."""
    weff = model_width(w)
    return snap((ohms - 2 * RHEAD / (weff + 1.41)) * weff / RSHEET + DL)


def resistor(dev, ohms, w=0.35, fold=1, dummies=True, ring="ptap", name=None):
    check_choice("dev", dev, DEVICES)
    ohms = check_positive("ohms", ohms, maximum=MAX_OHMS, unit=" ohm")
    w = check_positive("w", w)
    if not any(abs(w - allowed) < 1e-9 for allowed in WIDTHS):
        raise RequestError("w", w, "one of " + ", ".join(f"{allowed:g}" for allowed in WIDTHS) + " um")
    fold = check_count("fold", fold, maximum=MAX_FOLD)
    if not isinstance(dummies, bool):
        raise RequestError("dummies", dummies, "true or false")
    check_choice("ring", ring, ("ptap",))
    l = leg_length(ohms / fold, w)
    if l < L_MIN - 1e-9:
        raise RequestError("ohms", ohms, f"at least {fold * leg_ohms(w, L_MIN):.4g} ohm for {fold} legs of "
                           f"w = {w:g} um, so that each leg's body is {L_MIN:g} um or longer between its heads")
    if l > L_MAX + 1e-9:
        raise RequestError("ohms", ohms, f"at most {fold * leg_ohms(w, L_MAX):.6g} ohm with fold = {fold} and "
                           f"w = {w:g} um, so that each leg's body is {L_MAX:g} um or shorter between its heads")

    cell = Cell(name or f"resistor_xhigh_{_tag(ohms)}_w{_tag(w)}_f{fold}" + ("" if dummies else "_nodummies"))
    cell.request = {"primitive": "resistor", "dev": dev, "ohms": ohms, "w": w, "fold": fold, "dummies": dummies,
                    "ring": ring, "l": l}
    _draw(cell, w, l, fold, dummies, ring)
    cell.report = {"leg_l_um": l, "leg_ohms": round(leg_ohms(w, l), 3), "ohms": round(fold * leg_ohms(w, l), 3),
                   "squares": round(fold * l / w, 3)}
    return cell


def _tag(value):
    if value >= 1e6:
        return f"{value / 1e6:g}M".replace(".", "p")
    if value >= 1e3:
        return f"{value / 1e3:g}k".replace(".", "p")
    return f"{value:g}".replace(".", "p")


def _draw(cell, w, l, fold, dummies, ring):
    model = f"sky130_fd_pr__res_xhigh_po_{f'{w:.2f}'.replace('.', 'p')}"
    pitch = snap(w + LEG_SPACE)
    legs = [("dummy", None)] if dummies else []
    legs += [("leg", index) for index in range(fold)]
    legs += [("dummy", None)] if dummies else []

    # legs: body under poly.res, heads with licon slots and li
    heads = {}
    for position, (kind, index) in enumerate(legs):
        x0 = position * pitch
        body = Box(x0, 0.0, x0 + w, l)
        cell.rect("poly", Box(x0, -HEAD, x0 + w, l + HEAD))
        cell.rect("poly_res", body)
        for end, (y0, y1) in enumerate(((-HEAD, 0.0), (l, l + HEAD))):
            slots = draw.cut_positions(x0, x0 + w, SLOT_W, SLOT_SPACE, SLOT_ENCLOSURE)
            slot_y0 = 0.0 - SLOT_L if end == 0 else l
            for cx in slots:
                cell.rect("licon", Box(snap(cx - SLOT_W / 2), slot_y0, snap(cx + SLOT_W / 2), slot_y0 + SLOT_L))
            heads[(position, end)] = Box(x0, y0 - (SLOT_ENCLOSURE if end else 0.0), x0 + w, y1 + (0.0 if end else SLOT_ENCLOSURE))

    # series: leg k's top joins leg k + 1's top for even k, its bottom for odd k
    first = 1 if dummies else 0
    nets = {}
    for index in range(fold):
        position = first + index
        bottom, top = f"n{index}", f"n{index + 1}"
        nets[(position, 0 if index % 2 == 0 else 1)] = bottom
        nets[(position, 1 if index % 2 == 0 else 0)] = top
    for (position, end), box in heads.items():
        cell.rect("li", box)
    for index in range(fold - 1):
        end = 1 if index % 2 == 0 else 0
        left, right = heads[(first + index, end)], heads[(first + index + 1, end)]
        cell.rect("li", Box(left.x0, left.y0, right.x1, left.y1))

    # terminals R0 and R1 on met1 over their heads
    terminals = {"n0": "R0", f"n{fold}": "R1"}
    ports = {}
    for key, net in nets.items():
        if net in terminals:
            box = heads[key]
            pad = Box(box.cx - 0.13, box.y0 + 0.2, box.cx + 0.13, box.y1 - 0.2)
            draw.mcons(cell.layout, Box(pad.x0, pad.y0, pad.x1, pad.y1), 0.045, 0.06)
            ports[terminals[net]] = pad

    # covers over every leg and head
    span = Box(0.0, -HEAD, len(legs) * pitch - LEG_SPACE, l + HEAD)
    cover = span.grow(URPM_OVER)
    cell.rect("urpm", cover)
    cell.rect("npc", cover)

    # ring with its p+ implant carried over the whole inside, and the dummies' heads in li out to its sides
    inner = cover.grow(MARGIN)
    cell.rect("psdm", inner)
    draw_ring(cell, ring, inner, port="B", use="GROUND")
    if dummies:
        for position, side in ((0, inner.x0), (len(legs) - 1, inner.x1)):
            for end in (0, 1):
                box = heads[(position, end)]
                cell.rect("li", Box(min(side, box.x0), box.y0, max(side, box.x1), box.y1))

    for name in ("R0", "R1"):
        cell.add_port(name, "met1", ports[name])
    cell.ports = {name: cell.ports[name] for name in ("R0", "R1", "B")}

    # netlist: one device per leg, dummies with both ends on the ring
    count = 0
    for position, (kind, index) in enumerate(legs):
        count += 1
        if kind == "leg":
            ends = [nets[(position, 0)], nets[(position, 1)]]
            ends = [terminals.get(net, net) for net in ends]
        else:
            ends = ["B", "B"]
        x0 = position * pitch
        cell.add_device(f"R{count}", model, ends + ["B"], gate=Box(x0, 0.0, x0 + w, l), L=l, W=w)
    cell.normalize()
