# Primitive grid

import functools
import os
import random

from .blocks import nbias as block
from .primitives.mim import mim
from .primitives.mirror import mirror
from .primitives.pair import pair
from .primitives.pnp import pnp
from .primitives.resistor import resistor
from .primitives.ring import ring
from .requests import RequestError
from .tech import GRID, snap

def _block_part(name):
    """A part of nbias at the sizing's own sizes, drawn as the block draws it."""
    from .sizing import nbias as sizing
    part = next(part for part in block.parts(sizing.choose()) if part.name == name)
    return part.cell()


CELLS = {
    "mirror_1_1_3": lambda: mirror("nfet_01v8", ratio=[1, 1, 3], w=1, l=4, stack=2, dummies=True, ring="ptap"),
    "mirror_p_1_1": lambda: mirror("pfet_01v8", ratio=[1, 1], w=2, l=8, stack=1, ring="ntap"),
    "mirror_1_8": lambda: mirror("nfet_01v8", ratio=[1, 8], w=2, l=8, stack=1, ring="ptap"),
    "mirror_cascode_row": lambda: mirror("nfet_01v8", ratio=[1, 1, 2], w=2, l=2, stack=[1, 1, 2], diode=False,
                                         sources="separate", ring="ptap"),
    # dummies as long as the gates, the longest allowed, so the rows reach past one tap group
    "mirror_inner_tap": lambda: mirror("nfet_01v8", ratio=[1, 25], w=1, l=8, stack=2, rows=26, ring="ptap", dummy_l=8),
    # rows of 28.67 um, so the middle of each lies 14.735 um from the side contacts
    "mirror_tap_reach": lambda: mirror("nfet_01v8", ratio=[1, 22], w=1, l=6.85, stack=2, rows=23, ring="ptap",
                                       dummy_l=6.85),
    "mirror_short_gate": lambda: mirror("nfet_01v8", ratio=[1, 1], w=1, l=0.18, stack=1, dummies=False, rows=2,
                                        ring="ptap"),
    "mirror_p_separate": lambda: mirror("pfet_01v8", ratio=[2, 3, 1], w=4.2, l=0.15, stack=1, sources="separate",
                                        ring="ntap"),
    # area rows against Magic's own devices, without dummies
    "mirror_1_8_bare": lambda: mirror("nfet_01v8", ratio=[1, 8], w=2, l=8, stack=1, dummies=False, ring="ptap"),
    "mirror_p_1_1_bare": lambda: mirror("pfet_01v8", ratio=[1, 1], w=2, l=8, stack=1, dummies=False, ring="ntap"),
    # the longest gate in a stack of two, folded across rows
    "mirror_long_stack": lambda: mirror("nfet_01v8", ratio=[1, 1], w=2, l=16, stack=2, ring="ptap"),
    # pairs: the shape of M1 and M2 of the core, a differential pair, and rows crossed
    "pair_1_8": lambda: pair("nfet_01v8", w=2, l=8, units=[1, 8], pattern="common_centroid", common_source=False),
    "pair_p_1_1": lambda: pair("pfet_01v8", w=2, l=2, units=[1, 1], pattern="interdigitated", common_source=True),
    "pair_2_2_crossed": lambda: pair("nfet_01v8", w=1, l=1, units=[2, 2], pattern="common_centroid", rows=2),
    # res_xhigh_po meanders: the LDO divider of the command-line example, two legs, and a wide leg
    "res_divider": lambda: resistor("res_xhigh_po", ohms=2.4e6, w=0.35, fold=12),
    "res_100k": lambda: resistor("res_xhigh_po", ohms=1e5, w=0.35, fold=2),
    "res_w1p41": lambda: resistor("res_xhigh_po", ohms=2e5, w=1.41, fold=4),
    # cap_mim_m3_1 arrays
    "mim_2x2": lambda: mim(rows=2, cols=2, w=5, l=5),
    "mim_1x4": lambda: mim(rows=1, cols=4, w=3, l=3),
    # pnp_05v5 arrays: one unit, and 3 x 3 with the centre apart (1:8)
    "pnp_1": lambda: pnp(1, 1),
    "pnp_3x3": lambda: pnp(3, 3, center=True),
    "ring_ptap": lambda: ring("ptap", inner=(20, 10)),
    "ring_ntap": lambda: ring("ntap", inner=(20, 10)),
    # sizes on odd multiples of 5 nm that drew DRC errors before centres were snapped (DR24)
    "mirror_odd_separate": lambda: mirror("nfet_01v8", ratio=[7, 3, 5, 2, 5], w=4.455, l=4.035, stack=1, dummies=True,
                                          diode=True, sources="separate"),
    "pair_odd_interdigitated": lambda: pair("nfet_01v8", w=4.625, l=3.355, stack=2, units=[3, 4],
                                            pattern="interdigitated", common_source=True, dummies=True, dummy_l=1.15),
    "mirror_odd_mixed_stacks": lambda: mirror("nfet_01v8", ratio=[8, 8, 2, 7], w=3.49, l=0.915, stack=[1, 3, 2, 2],
                                              dummies=True, dummy_l=0.75, diode=False, sources="common"),
    "mirror_odd_narrow": lambda: mirror("nfet_01v8", ratio=[7, 6, 1, 7, 5], w=0.495, l=4.955, stack=1, dummies=False,
                                        ring="ptap", diode=True, sources="separate"),
    "mirror_odd_common": lambda: mirror("nfet_01v8", ratio=[6, 7, 6, 3, 5], w=2.715, l=1.68, stack=1, dummies=True,
                                        dummy_l=0.695, ring="ptap", diode=True, sources="common"),
    # nbias parts: the NMOS units with M2 on its own source and MBN and MSX uncascoded, the PMOS units of mixed
    # stacks, and the VCN bias diode as one branch
    "nbias_nunits": lambda: _block_part("nbias_nunits"),
    "nbias_punits": lambda: _block_part("nbias_punits"),
    "nbias_ndiode": lambda: _block_part("nbias_ndiode"),
    "mirror_moscap": lambda: mirror("nfet_01v8", ratio=[4], w=5, l=10, diode=False, capacitor=True),
    # the new options at sizes on odd multiples of 5 nm
    "mirror_odd_cascoded": lambda: mirror("nfet_01v8", ratio=[1, 3, 2], w=2.345, l=3.585, stack=[1, 1, 2],
                                          sources=["S", "S2", "S"], cascode=[True, True, False], cascode_l=0.515,
                                          dummy_l=0.165),
    "mirror_odd_p_cascoded": lambda: mirror("pfet_01v8", ratio=[2, 1, 1, 1], w=3.215, l=1.235, cascode=True,
                                            cascode_l=0.355),
    "mirror_odd_diode": lambda: mirror("nfet_01v8", ratio=[1], w=0.455, l=4.955, stack=5),
    "mirror_odd_moscap": lambda: mirror("pfet_01v8", ratio=[3], w=2.965, l=2.315, stack=2, diode=False,
                                        capacitor=True),
    # a stack of four folded across two places of two gates, each with inner nodes of its own; no rows given, so
    # the fault mirror_stack_ignored still builds the grid
    "mirror_folded_stack": lambda: mirror("nfet_01v8", ratio=[1, 1], w=2, l=8, stack=4),
    # the widest unit at the longest gate, drawn as four fingers of 25 um
    "mirror_wide_fingers": lambda: mirror("pfet_01v8", ratio=[1, 1], w=100, l=16, stack=1),
    # fingers at sizes on odd multiples of 5 nm: three of 19.005 um, cascoded
    "mirror_odd_fingers": lambda: mirror("nfet_01v8", ratio=[1, 1], w=57.015, l=15.995, cascode=True, cascode_l=0.515),
}


def sweep_requests(count=24, seed=130):
    """Mirror requests drawn from a fixed seed, over the options the examples leave out.

    A forced row count that the mirror refuses (a short row beside dummies, or two branches
    of separate sources in one row) is drawn again with the row count left to the mirror.
    """
    draw = random.Random(seed)
    requests = {}
    for index in range(count):
        branches = draw.randint(2, 3)
        ratio = [draw.randint(1, 3) for _ in range(branches)]
        stack = draw.choice([1, 2, [draw.randint(1, 3) for _ in range(branches)]])
        request = dict(
            dev=draw.choice(["nfet_01v8", "pfet_01v8"]), ratio=ratio,
            w=draw.choice([0.84, 1.0, 1.5, 2.0, 4.2]), l=draw.choice([0.15, 0.18, 0.5, 1.0, 2.0]), stack=stack,
            diode=draw.choice([True, False]), sources=draw.choice(["common", "separate"]),
            dummies=draw.choice([True, False]), rows=draw.choice([None, 2]))

        # dummies at the default length, as long as the gates, or between
        length = draw.choice(["default", "gate", "between"])
        if request["dummies"] and length == "gate":
            request["dummy_l"] = request["l"]
        elif request["dummies"] and length == "between":
            request["dummy_l"] = snap((0.15 + request["l"]) / 2)
        if request["rows"]:
            try:
                mirror(**request)
            except RequestError:
                request["rows"] = None
        requests[f"sweep_{index:02d}"] = request
    return requests


def odd_size(draw, low, high):
    """A size in um between low and high that is an odd multiple of the 5 nm grid."""
    first, last = round(low / GRID), round(high / GRID)
    steps = draw.randint(first, last)
    if steps % 2 == 0:
        steps += 1 if steps < last else -1
    return round(steps * GRID, 3)


def odd_requests(count=16, seed=505):
    """Mirror and pair requests whose every size is an odd multiple of 5 nm, drawn from a fixed seed."""
    draw = random.Random(seed)
    requests = {}
    for index in range(count):
        dev = draw.choice(["nfet_01v8", "pfet_01v8"])
        request = dict(dev=dev, w=odd_size(draw, 0.425, 5.0), l=odd_size(draw, 0.155, 5.0),
                       dummies=draw.choice([True, False]))
        if request["dummies"] and draw.random() < 0.7:
            request["dummy_l"] = odd_size(draw, 0.155, request["l"]) if request["l"] > 0.16 else 0.15
        if draw.random() < 0.6:
            branches = draw.randint(2, 5)
            request.update(primitive=mirror, ratio=[draw.randint(1, 4) for _ in range(branches)],
                           stack=draw.choice([1, 2, [draw.randint(1, 3) for _ in range(branches)]]),
                           diode=draw.choice([True, False]), sources=draw.choice(["common", "separate"]))
        else:
            request.update(primitive=pair, units=[draw.randint(1, 6), draw.randint(1, 6)], stack=draw.randint(1, 2),
                           pattern=draw.choice(["interdigitated", "common_centroid"]),
                           common_source=draw.choice([True, False]))
        requests[f"sweep_odd_{index:02d}"] = request
    return requests


CELLS.update({name: functools.partial(mirror, **request) for name, request in sweep_requests().items()})
CELLS.update({name: functools.partial(request.pop("primitive"), **request) for name, request in odd_requests().items()})


def build(folder="build/primitives", names=None):
    cells = []
    for name in names or CELLS:
        cell = CELLS[name]()
        cell.rename(name)
        cell.write(os.path.join(folder, name + ".gds"))
        cells.append(cell)
    return cells
