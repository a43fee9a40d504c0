# Primitive grid

import os

from .primitives.mirror import mirror
from .primitives.ring import ring

CELLS = {
    "mirror_1_1_3": lambda: mirror("nfet_01v8", ratio=[1, 1, 3], w=1, l=4, stack=2, dummies=True, ring="ptap"),
    "mirror_p_1_1": lambda: mirror("pfet_01v8", ratio=[1, 1], w=2, l=8, stack=1, ring="ntap"),
    "mirror_1_8": lambda: mirror("nfet_01v8", ratio=[1, 8], w=2, l=8, stack=1, ring="ptap"),
    "mirror_cascode_row": lambda: mirror("nfet_01v8", ratio=[1, 1, 2], w=2, l=2, stack=[1, 1, 2], diode=False,
                                         sources="separate", ring="ptap"),
    "mirror_inner_tap": lambda: mirror("nfet_01v8", ratio=[1, 15], w=1, l=0.5, stack=1, rows=16, ring="ptap"),
    "mirror_short_gate": lambda: mirror("nfet_01v8", ratio=[1, 1], w=1, l=0.18, stack=1, dummies=False, rows=2,
                                        ring="ptap"),
    "mirror_p_separate": lambda: mirror("pfet_01v8", ratio=[2, 3, 1], w=4.2, l=0.15, stack=1, sources="separate",
                                        rows=2, ring="ntap"),
    "ring_ptap": lambda: ring("ptap", inner=(20, 10)),
    "ring_ntap": lambda: ring("ntap", inner=(20, 10)),
}


def build(folder="build/primitives", names=None):
    cells = []
    for name in names or CELLS:
        cell = CELLS[name]()
        cell.rename(name)
        cell.write(os.path.join(folder, name + ".gds"))
        cells.append(cell)
    return cells
