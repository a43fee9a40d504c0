# Shared input handling for the own checks

import json
import os


class CheckError(Exception):
    """An input that is missing or cannot be read; the check fails."""


def read_summary(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: missing")
    try:
        with open(path) as handle:
            summary = json.load(handle)
    except (OSError, ValueError) as error:
        raise CheckError(f"{path}: unreadable ({error})") from None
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
