# nbias layout

import itertools
import os
import re

import gdstk
import pytest

from goalbias.blocks import nbias_layout
from goalbias.blocks.nbias import PORTS, SINKS, SOURCES, parts, schematic
from goalbias.cell import _check_gds
from goalbias.primitives.resistor import leg_ohms
from goalbias.sizing import fit
from goalbias.sizing import nbias as sizing

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture(scope="module")
def block():
    return nbias_layout.layout(sizing.choose())


@pytest.fixture(scope="module")
def written(block, tmp_path_factory):
    folder = tmp_path_factory.mktemp("nbias")
    block.write(str(folder / "nbias.gds"))
    return folder


def outlines(block):
    return {name: part for name, part in block.report["parts"].items()}


def gap(first, second):
    dx = max(second["x"] - (first["x"] + first["width"]), first["x"] - (second["x"] + second["width"]))
    dy = max(second["y"] - (first["y"] + first["height"]), first["y"] - (second["y"] + second["height"]))
    return max(dx, dy)


def test_every_part_is_placed_once_under_its_schematic_names(block):
    instances = re.findall(r"(?m)^(X\S+) .* (nbias_\w+)$", schematic(sizing.choose()))
    references = [(reference.get_gds_property(nbias_layout.INSTANCE_NAME), reference.cell.name)
                  for reference in block.layout.references]
    print(f"{len(references)} part references")
    assert sorted((name.lower(), cell) for name, cell in instances) == sorted(references)
    assert sorted(cell for _, cell in references) == sorted(part.name for part in parts(sizing.choose()))


def test_parts_lie_apart_over_the_implant_spacing(block):
    placed = outlines(block)
    rings = [name for name in placed if name != "nbias_cx"]
    closest = min(gap(placed[a], placed[b]) for a, b in itertools.combinations(rings, 2))
    print(f"closest part outlines {closest:.3f} um apart")
    assert closest >= 0.38 - 1e-9


def test_floorplan_follows_the_plan(block):
    placed = outlines(block)
    punits, nunits, rb, cx = (placed[f"nbias_{key}"] for key in ("punits", "nunits", "rb", "cx"))
    assert punits["x"] + punits["width"] < nunits["x"]
    assert nunits["x"] + nunits["width"] < rb["x"]
    for key in ("ndiode", "pdiode", "kick"):
        part = placed[f"nbias_{key}"]
        assert part["y"] + part["height"] < punits["y"]
        assert punits["x"] <= part["x"] and part["x"] + part["width"] <= punits["x"] + punits["width"]
    assert punits["x"] <= cx["x"] and cx["x"] + cx["width"] <= punits["x"] + punits["width"]
    assert punits["y"] <= cx["y"] and cx["y"] + cx["height"] <= punits["y"] + punits["height"]
    assert rb["mirrored"]


def test_outputs_have_pins_on_the_bottom_edge(block):
    box = block.bbox()
    for port in SINKS + SOURCES:
        (metal, pin), = block.ports[port]
        assert metal == "met3"
        assert pin.y0 == pytest.approx(box.y0)
    assert list(block.ports) == list(PORTS)


def test_supply_pins_lie_on_rings(block):
    (metal, vdd), = block.ports["VDD"]
    (_, vss), = block.ports["VSS"]
    placed = outlines(block)["nbias_punits"]
    assert metal == "met1"
    assert placed["x"] <= vdd.x0 and vdd.x1 <= placed["x"] + 0.7
    assert vss.x1 < placed["x"]


def test_labels_of_every_port_in_the_top_cell(block):
    labels = {label.text for label in block.layout.labels}
    assert set(PORTS) <= labels


def test_rb_keeps_its_ohms():
    chosen = sizing.choose()
    table = fit.table()
    target = fit.lookup(table, "tt", 27, "vrb_v") / sizing.TARGET_A
    drawn = chosen.rb_fold * leg_ohms(0.35, chosen.rb_leg_l)
    print(f"RB {drawn / 1e6:.5f} MOhm in {chosen.rb_fold} legs against {target / 1e6:.5f} MOhm")
    assert abs(drawn - target) / target < 1e-4


def test_written_views_read_back(block, written):
    library = gdstk.read_gds(str(written / "nbias.gds"))
    names = sorted(cell.name for cell in library.cells)
    assert names == sorted(["nbias"] + [part.name for part in parts(sizing.choose())])
    with open(written / "nbias.lef") as handle:
        first = handle.readline()
    assert first.startswith("# nbias abstract, written by goalbias build nbias")
    with open(written / "nbias.spice") as handle:
        assert handle.read() == schematic(sizing.choose())


def test_read_back_refuses_a_missing_part(block, tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(block.layout)
    path = str(tmp_path / "short.gds")
    library.write_gds(path)
    with pytest.raises(OSError):
        _check_gds(path, block.layout)


def test_read_back_refuses_a_part_with_a_shape_less(block, tmp_path):
    copies = {cell.name: cell.copy(cell.name) for cell in block.layout.dependencies(True)}
    victim = copies["nbias_kick"]
    victim.remove(victim.polygons[0])
    top = gdstk.Cell("nbias")
    for reference in block.layout.references:
        top.add(gdstk.Reference(copies[reference.cell.name], reference.origin, x_reflection=reference.x_reflection))
    for polygon in block.layout.polygons:
        top.add(polygon.copy())
    for label in block.layout.labels:
        top.add(label.copy())
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *copies.values())
    path = str(tmp_path / "cut.gds")
    library.write_gds(path)
    with pytest.raises(OSError):
        _check_gds(path, block.layout)


def test_committed_lef_is_the_fresh_build(written):
    with open(os.path.join(ROOT, "lef", "nbias.lef")) as handle:
        committed = handle.read()
    with open(written / "nbias.lef") as handle:
        assert handle.read() == committed
