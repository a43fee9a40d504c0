# cap_mim_m3_1 array

from .. import draw
from ..cell import Cell
from ..draw import Box
from ..requests import RequestError, check_count, check_positive
from ..tech import snap

MODEL = "sky130_fd_pr__cap_mim_m3_1"
UNIT_MIN = 2.0          # the kit's smallest cap_mim_m3_1 side
UNIT_MAX = 30.0
MAX_SIDE = 8            # rows or cols
MAX_UNITS = 32          # each unit of 30 um holds over 5000 via3, so the array is bounded as a whole too
SPACE = 0.84            # capm.2a
M3_OVER = 0.14          # capm.3: met3 past the capm
VIA3 = 0.2
VIA3_SPACE = 0.2
VIA3_IN = 0.2           # capm.4: capm past the via3
M4_OVER = 0.065         # met4 past the via3
STRAP = 1.0             # side of each port
CAPACITANCE = 2e-15     # F per um2 at the typical corner, on w + 0.15 by l + 0.15 um


def mim(rows=1, cols=1, w=5.0, l=5.0, name=None):
    rows = check_count("rows", rows, maximum=MAX_SIDE)
    cols = check_count("cols", cols, maximum=MAX_SIDE)
    if rows * cols > MAX_UNITS:
        raise RequestError("cols", cols, f"at most {MAX_UNITS // rows} for {rows} rows, so that the array holds "
                           f"at most {MAX_UNITS} units")
    w = check_positive("w", w, unit=" um")
    l = check_positive("l", l, unit=" um")
    for parameter, value in (("w", w), ("l", l)):
        if value < UNIT_MIN - 1e-9:
            raise RequestError(parameter, value, f"at least the kit minimum {UNIT_MIN:g} um")
        if value > UNIT_MAX + 1e-9:
            raise RequestError(parameter, value, f"at most {UNIT_MAX:g} um")
        if abs(snap(value) - value) > 1e-6:
            raise RequestError(parameter, value, "on the 5 nm grid")

    cell = Cell(name or f"mim_{rows}x{cols}_w{_tag(w)}_l{_tag(l)}")
    cell.request = {"primitive": "mim", "rows": rows, "cols": cols, "w": w, "l": l}
    pitch_x, pitch_y = snap(w + SPACE), snap(l + SPACE)

    # units: capm over the shared met3 plate, via3 array, met4 plate
    plates = []
    count = 0
    for row in range(rows):
        for col in range(cols):
            x0, y0 = col * pitch_x, row * pitch_y
            capm = cell.rect("capm", Box(x0, y0, x0 + w, y0 + l))
            field = capm.grow(-VIA3_IN)
            draw.cuts(cell.layout, "via3", field, VIA3, VIA3_SPACE, 0.0, 0.0)
            xs = draw.cut_positions(field.x0, field.x1, VIA3, VIA3_SPACE, 0.0)
            ys = draw.cut_positions(field.y0, field.y1, VIA3, VIA3_SPACE, 0.0)
            plate = Box(xs[0] - VIA3 / 2 - M4_OVER, ys[0] - VIA3 / 2 - M4_OVER,
                        xs[-1] + VIA3 / 2 + M4_OVER, ys[-1] + VIA3 / 2 + M4_OVER)
            plates.append(cell.rect("met4", plate))
            count += 1
            cell.add_device(f"C{count}", MODEL, ["TOP", "BOT"], gate=capm, W=w, L=l)
    span = Box(0.0, 0.0, (cols - 1) * pitch_x + w, (rows - 1) * pitch_y + l)
    bottom = cell.rect("met3", span.grow(M3_OVER))

    # one met4 sheet over every plate, since straps leave notches that the wide-metal spacing refuses
    sheet = cell.rect("met4", Box(plates[0].x0, plates[0].y0, plates[-1].x1, plates[-1].y1))

    # ports: the top plate on met4 and the bottom plate on met3, at the lower left
    cell.add_port("TOP", "met4", Box(sheet.x0, sheet.y0, sheet.x0 + STRAP, sheet.y0 + STRAP))
    cell.add_port("BOT", "met3", Box(bottom.x0, bottom.y0, bottom.x0 + STRAP, bottom.y0 + STRAP))
    cell.report = {"units": count, "drawn_area_um2": round(count * w * l, 4),
                   "capacitance_f": count * CAPACITANCE * (w + 0.15) * (l + 0.15)}
    cell.normalize()
    return cell


def _tag(value):
    return f"{value:g}".replace(".", "p")
