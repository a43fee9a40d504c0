# Shared input handling for the own checks

import json
import os
import time

from ..errors import CheckError


def read_json(path, missing="missing"):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: {missing}")
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise CheckError(f"{path}: unreadable ({error})") from None


def read_text(path, missing="missing"):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: {missing}")
    try:
        with open(path) as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: unreadable ({error})") from None


def read_summary(path):
    summary = read_json(path)
    if not isinstance(summary, dict):
        raise CheckError(f"{path}: not a summary object")
    for key in ("cell", "request", "area_um2", "width_um", "height_um"):
        if key not in summary:
            raise CheckError(f"{path}: no {key}")
    return summary


def read_gds(path, cell_name):
    """A layout read afresh with KLayout, and its cell."""
    import klayout.db as db

    if not os.path.isfile(path):
        raise CheckError(f"{path}: missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable ({error})") from None
    if not layout.has_cell(cell_name):
        raise CheckError(f"{path}: no cell {cell_name}")
    return layout, layout.cell(cell_name)


def joined_lines(text):
    """Lines of a SPICE netlist with continuation lines joined to the line they continue."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def region(layout, cell, layer):
    """The merged shapes of one layer of a cell and its subcells, empty when the layer is absent."""
    import klayout.db as db

    from ..tech import LAYERS

    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def verdict(name, run, start=None):
    """Run a check that returns (problems, lines), print its lines, each problem and its verdict; 1 on a fail."""
    try:
        problems, lines = run()
    except (CheckError, OSError) as error:
        print(f"check {name}: cannot run: {error}")
        return 1
    print("\n".join(lines))
    for problem in problems:
        print(f"check {name}: FAIL {problem}")
    took = "" if start is None else f" in {time.monotonic() - start:.1f} s"
    print(f"check {name}: {'failed' if problems else 'passed'}{took}")
    return 1 if problems else 0
