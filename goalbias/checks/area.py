# Reported area against the written GDS

import math
import os

from ..tech import GRID
from ..errors import CheckError
from .common import read_gds, read_summary


def gds_bbox(path, cell_name):
    """Width and height in um of a cell read afresh from its GDS."""
    _, cell = read_gds(path, cell_name)
    box = cell.dbbox()
    if box.empty():
        raise CheckError(f"{path}: cell {cell_name} is empty")
    return box.width(), box.height()


def compare(summary, width, height):
    for key in ("width_um", "height_um", "area_um2"):
        value = summary[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"{key} = {value!r} is not a finite number")
    problems = []
    for label, reported, measured in (("width_um", summary["width_um"], width), ("height_um", summary["height_um"], height)):
        if abs(reported - measured) > GRID + 1e-9:
            problems.append(f"{label} {reported} against {measured:.4f} in the GDS")
    area = width * height
    allowed = GRID * (width + height) + 1e-9
    if abs(summary["area_um2"] - area) > allowed:
        problems.append(f"area_um2 {summary['area_um2']} against {area:.4f} in the GDS (allowed {allowed:.4f})")
    return problems, area


def check(folder, cell):
    summary = read_summary(os.path.join(folder, cell + ".json"))
    width, height = gds_bbox(os.path.join(folder, cell + ".gds"), cell)
    problems, area = compare(summary, width, height)
    return problems, f"{cell}: area_um2 {summary['area_um2']:.4f}, GDS {width:.3f} x {height:.3f} = {area:.4f}"
