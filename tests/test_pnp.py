# pnp_05v5 array

import re

import gdstk
import pytest

from goalbias.primitives.pnp import pnp
from goalbias.requests import RequestError
from goalbias.tech import GRID, LAYERS

MODEL = "sky130_fd_pr__pnp_05v5_W0p68L0p68"


@pytest.mark.parametrize("arguments, parameter", [
    ({"rows": 0, "cols": 1}, "rows"),
    ({"rows": 1, "cols": 0}, "cols"),
    ({"rows": 1, "cols": 1, "emitter": "1p00"}, "emitter"),
    ({"rows": 2, "cols": 3, "center": True}, "center"),
    ({"rows": 3, "cols": 4, "center": True}, "center"),
    ({"rows": 1, "cols": 1, "center": True}, "center"),
    ({"rows": 1, "cols": 3, "center": True}, "center"),
])
def test_refusals_name_the_parameter(arguments, parameter):
    with pytest.raises(RequestError) as refused:
        pnp(**arguments)
    assert refused.value.parameter == parameter
    assert str(refused.value).startswith(f"{parameter} = ")


@pytest.mark.parametrize("rows, cols, center, ports, centre_units", [
    (1, 1, False, ["E", "B", "C"], 0),
    (3, 3, False, ["E", "B", "C"], 0),
    (3, 3, True, ["E", "EC", "B", "C"], 1),
])
def test_devices_and_ports(rows, cols, center, ports, centre_units):
    cell = pnp(rows, cols, center=center)
    assert list(cell.ports) == ports
    assert len(cell.devices) == rows * cols
    assert sum(device["nets"][2] == "EC" for device in cell.devices) == centre_units
    assert all(device["model"] == MODEL and device["nets"][:2] == ["C", "B"] for device in cell.devices)


def test_centre_unit_is_the_middle_emitter():
    cell = pnp(3, 3, center=True)
    box = cell.bbox()
    centre = next(device for device in cell.devices if device["nets"][2] == "EC")
    assert centre["gate"].cx == pytest.approx(box.cx)
    assert centre["gate"].cy == pytest.approx(box.cy)


def test_netlist_has_one_line_per_unit_in_collector_base_emitter_order():
    lines = pnp(3, 3, center=True).spice_text().splitlines()
    assert lines[1] == ".subckt pnp_3x3_center E EC B C"
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 9
    assert all(re.fullmatch(rf"XQ[1-9] C B (E|EC) {MODEL}", line) for line in devices)
    assert devices[4] == f"XQ5 C B EC {MODEL}"


def test_request_is_recorded():
    cell = pnp(3, 3, emitter="3p40", center=True)
    assert cell.request == {"primitive": "pnp", "rows": 3, "cols": 3, "emitter": "3p40", "center": True}
    assert cell.devices[0]["model"] == "sky130_fd_pr__pnp_05v5_W3p40L3p40"


@pytest.mark.parametrize("emitter, side", [("0p68", 0.68), ("3p40", 3.40)])
def test_each_unit_has_its_own_marker_and_kit_emitter(emitter, side):
    # Magic extracts one device for each PNPID region, so the markers must never touch
    cell = pnp(2, 3, emitter=emitter)
    markers = [p for p in cell.layout.polygons if (p.layer, p.datatype) == LAYERS["pnp_id"]]
    assert len(gdstk.boolean(markers, [], "or")) == 6
    emitters = [p for p in cell.layout.polygons if (p.layer, p.datatype) == LAYERS["diff"]]
    assert len(emitters) == 6
    assert all(p.area() == pytest.approx(side * side) for p in emitters)


@pytest.mark.parametrize("rows, cols, center", [(1, 1, False), (3, 3, True), (2, 5, False)])
def test_area_is_the_bounding_box_of_the_written_gds(tmp_path, rows, cols, center):
    cell = pnp(rows, cols, center=center)
    path = cell.gds(str(tmp_path / f"{cell.name}.gds"))
    (x0, y0), (x1, y1) = gdstk.read_gds(path).top_level()[0].bounding_box()
    assert cell.area_um2 == pytest.approx((x1 - x0) * (y1 - y0), abs=GRID * max(x1 - x0, y1 - y0))


def test_single_unit_outline():
    # 0.68 emitter, 0.27 to the tap, 0.17 tap, 0.18 well, 0.13 to the ptap, 0.17 ptap, 0.125 p+ implant
    cell = pnp(1, 1)
    assert cell.bbox().width == pytest.approx(2.77)
    assert cell.area_um2 == pytest.approx(2.77 * 2.77)
