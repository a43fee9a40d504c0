# Primitive grid cells

import os
import re
import tomllib

import pytest

import goalbias
from goalbias import grid

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MIRRORS = [name for name in grid.CELLS if name.startswith(("mirror_", "nbias_"))]


@pytest.fixture(scope="module")
def cells():
    return {name: make() for name, make in grid.CELLS.items()}


def test_grid_matches_signoff_library():
    with open(os.path.join(ROOT, "signoff", "primitives.toml"), "rb") as handle:
        library = tomllib.load(handle)["library"]
    assert sorted(grid.CELLS) == sorted(library["cells"])
    assert len(set(library["cells"])) == len(library["cells"])


@pytest.mark.parametrize("name", list(grid.CELLS))
def test_area_is_bounding_box(cells, name):
    box = cells[name].bbox()
    assert cells[name].area_um2 == pytest.approx(box.width * box.height, abs=1e-6)


@pytest.mark.parametrize("name", MIRRORS)
def test_spice_has_one_line_per_gate(cells, name):
    cell = cells[name]
    request = cell.request
    fingers = request.get("fingers", 1)
    gates = fingers * sum(units * stack for units, stack in zip(request["ratio"], request["stack"]))
    gates += fingers * sum(units for units, cascoded in zip(request["ratio"], request.get("cascode", [])) if cascoded)
    if request["dummies"]:
        gates += 2 * len(cell.report["rows"])
    devices = [line for line in cell.spice_text().splitlines() if line.startswith("X")]
    assert len(devices) == gates


@pytest.mark.parametrize("diode", [True, False])
def test_diode_mirror_has_no_d1_port(diode):
    cell = goalbias.mirror("nfet_01v8", ratio=[1, 1, 2], w=1, l=2, diode=diode)
    assert ("D1" in cell.ports) is not diode
    assert {"G", "D2", "D3"} <= set(cell.ports)


@pytest.mark.parametrize("name", MIRRORS)
def test_report_has_centroid_offset_per_branch(cells, name):
    cell = cells[name]
    offsets = cell.report["centroid_offset_um"]
    assert sorted(offsets) == [f"D{branch + 1}" for branch in range(len(cell.request["ratio"]))]
    assert all(len(offset) == 2 for offset in offsets.values())


@pytest.mark.parametrize("name", list(grid.CELLS))
def test_lef_size_and_pins(cells, name):
    cell = cells[name]
    text = cell.lef_text()
    width, height = map(float, re.search(r"^  SIZE (\S+) BY (\S+) ;$", text, re.M).groups())
    box = cell.bbox()
    assert width == pytest.approx(box.width, abs=1e-4)
    assert height == pytest.approx(box.height, abs=1e-4)
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == list(cell.ports)


def test_centroid_offsets_match_hand_calculation():
    # The example has one unit in each of five rows, 1 um of diffusion and 0.27 um apart,
    # so the row pitch is 1.27 um. In the order C B A C C from the top the reference A
    # sits at the centre, B one pitch up and C, at -2, +1 and +2 pitches, a third of a pitch down.
    cell = goalbias.mirror("nfet_01v8", ratio=[1, 1, 3], w=1, l=4, stack=2)
    pitch = 1 + 0.27
    assert cell.report["rows"] == ["C", "B", "A", "C", "C"]
    offsets = cell.report["centroid_offset_um"]
    assert offsets["D1"] == pytest.approx([0.0, 0.0], abs=1e-3)
    assert offsets["D2"] == pytest.approx([0.0, pitch], abs=1e-3)
    assert offsets["D3"] == pytest.approx([0.0, -pitch / 3], abs=1e-3)


@pytest.mark.parametrize("name", ["mirror_1_1_3", "mirror_1_8", "mirror_1_8_bare"])
def test_default_outline_is_three_to_one_or_squarer(cells, name):
    box = cells[name].bbox()
    assert max(box.width, box.height) / min(box.width, box.height) <= 3.0
    assert cells[name].report["aspect"] <= 3.0


@pytest.mark.parametrize("name", MIRRORS)
def test_summary_carries_aspect_ratio_and_gate_boxes(cells, name):
    summary = cells[name].summary()
    box = cells[name].bbox()
    assert summary["aspect"] == pytest.approx(max(box.width, box.height) / min(box.width, box.height), abs=1e-3)
    assert sorted(summary["gates"]) == sorted(device["name"] for device in cells[name].devices)
