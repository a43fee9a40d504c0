# Matched pair

from ..cell import Cell
from ..requests import RequestError, check_choice, check_count
from ..tech import DEVICES, snap
from .mirror import (MAX_BRANCH_UNITS, MAX_ROWS, MAX_STACK, MAX_UNITS, _Builder, _default_number, check_dummy_l,
                     check_gates, check_unit, choose_outline, default_dummy_l, finger_units, with_fingers)
from .mirror_order import Arrangement, arrange, evaluate

PATTERNS = ("interdigitated", "common_centroid")


def pair(dev, w=2.0, l=8.0, stack=1, units=(1, 1), pattern="common_centroid", common_source=True, dummies=True,
         ring=None, rows=None, name=None, dummy_l=None):
    check_choice("dev", dev, DEVICES)
    info = DEVICES[dev]
    w, l, ring = check_unit(info, w, l, ring)
    stack = check_count("stack", stack, maximum=MAX_STACK)
    if not isinstance(units, (list, tuple)) or len(units) != 2:
        raise RequestError("units", units, "two whole numbers of at least 1, as [1, 8]")
    counts = [check_count("units", count, maximum=MAX_BRANCH_UNITS) for count in units]
    if sum(counts) > MAX_UNITS:
        raise RequestError("units", units, f"at most {MAX_UNITS} units in both devices together")
    check_gates("stack", stack, [(count, stack) for count in counts])
    check_choice("pattern", pattern, PATTERNS)
    if not isinstance(common_source, bool):
        raise RequestError("common_source", common_source, "true or false")
    if not isinstance(dummies, bool):
        raise RequestError("dummies", dummies, "true or false")
    dummy_l = check_dummy_l(info, l, dummies, dummy_l)
    if rows is not None:
        rows = check_count("rows", rows, maximum=MAX_ROWS)
    sources = "common" if common_source else "separate"

    name = name or _default_name(dev, counts, w, l, stack, pattern, common_source, dummies, rows, dummy_l)
    ports = ["G1", "G2"] + (["S"] if common_source else ["S1", "S2"]) + ["D1", "D2", "B"]

    def gate_net(device):
        return f"G{device + 1}"

    def arranger(units_, gates, slots, count, pitch_x, pitch_y):
        if pattern == "common_centroid":
            return arrange(units_, gates, slots, count, sources, False, pitch_x, pitch_y)
        order = interdigitated(units_, slots, count)
        return evaluate(Arrangement(gates, slots, count, order), sources, False, pitch_x, pitch_y)

    def draw(fingers, width=w):
        all_units = finger_units(counts, [stack, stack], [False, False], fingers)
        cell = Cell(name)
        cell.request = {"primitive": "pair", "dev": dev, "units": counts, "w": width, "l": l, "stack": [stack, stack],
                        "pattern": pattern, "common_source": common_source, "dummies": dummies, "dummy_l": dummy_l,
                        "ring": ring, "rows": rows}
        finger_w = snap(width / fingers)
        plan = choose_outline(all_units, finger_w, l, dummies, False, sources, rows, gate_net, arranger,
                              centroid_first=pattern == "common_centroid", dummy_l=dummy_l)
        _Builder(cell, info, 2, finger_w, l, dummies, ring, sources, gate_net).build(plan, ports)
        return cell

    return with_fingers(w, sum(counts), sum(counts) * stack, rows, draw)


def interdigitated(units, slots, rows):
    """Snake order of rows that alternate the two devices, the fewer spread evenly through the more."""
    first = [unit for unit in units if unit.branch == 0]
    second = [unit for unit in units if unit.branch == 1]
    few, many = sorted((first, second), key=len)
    sequence = []
    placed = 0
    total, spread = len(units), len(few)
    for index in range(total):
        # spread the smaller device evenly through the sequence, centred
        if few and (not many or (index + 0.5) * spread / total >= placed + 0.5):
            sequence.append(few.pop(0))
            placed += 1
        else:
            sequence.append(many.pop(0))
    rows_of = [sequence[row * slots:(row + 1) * slots] for row in range(rows)]
    return [unit for row, items in enumerate(rows_of) for unit in (items if row % 2 == 0 else items[::-1])]


def _default_name(dev, counts, w, l, stack, pattern, common_source, dummies, rows, dummy_l):
    parts = [f"pair_{dev.split('_')[0]}", "x".join(map(str, counts)), f"w{_default_number(w)}",
             f"l{_default_number(l)}", f"s{stack}", "cc" if pattern == "common_centroid" else "id"]
    if not common_source:
        parts.append("separate")
    if not dummies:
        parts.append("nodummies")
    elif dummy_l != default_dummy_l(DEVICES[dev], l):
        parts.append(f"d{_default_number(dummy_l)}")
    if rows:
        parts.append(f"r{rows}")
    return "_".join(parts)
