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
    punits = outlines(block)["nbias_punits"]
    box = block.bbox()
    assert metal == "met1"
    # the PMOS units' ntap strap on their left side, and the guard ring's on the block's left side
    assert punits["x"] + 0.18 - 1e-9 <= vdd.x0 and vdd.x1 <= punits["x"] + 0.18 + 0.43 + 1e-9
    assert punits["y"] <= vdd.y0 and vdd.y1 <= punits["y"] + punits["height"]
    assert box.x0 + 0.125 - 1e-9 <= vss.x0 and vss.x1 <= box.x0 + 0.125 + 0.43 + 1e-9


def test_labels_of_every_port_in_the_top_cell(block):
    labels = {label.text for label in block.layout.labels}
    assert set(PORTS) <= labels


def test_rb_keeps_its_ohms():
    drawn = [part for part in parts(sizing.choose()) if part.name == "nbias_rb"][0].cell()
    legs = [device for device in drawn.devices if device["nets"][0] != device["nets"][1]]
    ohms = sum(leg_ohms(device["params"]["W"], device["params"]["L"]) for device in legs)
    target = fit.lookup(fit.table(), "tt", 27, "vrb_v") / sizing.TARGET_A
    print(f"RB {ohms / 1e6:.5f} MOhm in {len(legs)} legs against {target / 1e6:.5f} MOhm")
    assert len(legs) == sizing.RB_FOLD
    assert abs(ohms - target) / target < 1e-4


def test_written_views_read_back(block, written):
    library = gdstk.read_gds(str(written / "nbias.gds"))
    names = sorted(cell.name for cell in library.cells)
    assert names == sorted(["nbias"] + [part.name for part in parts(sizing.choose())])
    with open(written / "nbias.lef") as handle:
        first = handle.readline()
    assert first.startswith("# nbias abstract, written by goalbias build nbias")
    with open(written / "nbias.spice") as handle:
        assert handle.read() == schematic(sizing.choose())


@pytest.mark.filterwarnings("ignore:Missing reference")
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


@pytest.fixture(scope="module")
def placed_parts():
    requests = {part.name: part for part in parts(sizing.choose())}
    cells = {name: part.cell() for name, part in requests.items()}
    return {
        "upright": nbias_layout.Placed(requests["nbias_nunits"], cells["nbias_nunits"], 10.0, 20.0),
        "mirrored": nbias_layout.Placed(requests["nbias_rb"], cells["nbias_rb"], 3.0, 4.0, flip=True),
        "punits": nbias_layout.Placed(requests["nbias_punits"], cells["nbias_punits"], 0.0, 0.0),
        "kick": nbias_layout.Placed(requests["nbias_kick"], cells["nbias_kick"], 0.0, 0.0),
    }


@pytest.mark.parametrize("which", ["upright", "mirrored"])
def test_a_box_maps_to_the_block(placed_parts, which):
    placed = placed_parts[which]
    block = placed.box(nbias_layout.Box(1.0, 2.0, 3.5, 2.25))
    if which == "mirrored":
        expected = (4.0, 4.0 + placed.height - 2.25, 6.5, 4.0 + placed.height - 2.0)
    else:
        expected = (11.0, 22.0, 13.5, 22.25)
    assert (block.x0, block.y0, block.x1, block.y1) == pytest.approx(expected)


def test_each_spine_of_the_nmos_units_is_found_on_its_net(placed_parts):
    nets = [net for _, net in placed_parts["upright"].spines]
    print("NMOS spines, left to right:", nets)
    assert sorted(nets) == ["C", "D2", "G", "S", "S2"]


def test_each_spine_of_the_pmos_units_is_found_on_its_net(placed_parts):
    assert sorted(net for _, net in placed_parts["punits"].spines) == ["C", "G", "S"]


def test_a_spine_that_is_not_there_is_refused(placed_parts):
    assert placed_parts["punits"].spine("S").x0 > 0
    with pytest.raises(ValueError, match="0 met2 spines on D7"):
        placed_parts["punits"].spine("D7")


def test_a_gate_line_is_found_under_its_pin(placed_parts):
    line = nbias_layout._line(placed_parts["kick"], "G")
    pin = placed_parts["kick"].port("G")
    assert line.x0 <= pin.x0 and line.x1 >= pin.x1 and line.width > 2


def test_a_pin_without_a_line_is_refused(placed_parts):
    with pytest.raises(ValueError, match="no met1 line under D1"):
        nbias_layout._line(placed_parts["kick"], "D1")


@pytest.mark.parametrize("setting, value", [
    ("RB_FOLD", 18), ("RB_FOLD", 24), ("KICK", sizing.Device(0.5, 7.5, 3)),
    ("DIODE_N", sizing.Device(0.5, 9.5, 11)), ("DIODE_P", sizing.Device(0.5, 9.5, 11)),
    ("CAP", sizing.Capacitor(30.0, 30.0))])
def test_the_block_still_draws_when_a_part_changes(monkeypatch, setting, value):
    monkeypatch.setattr(sizing, setting, value)
    print(f"drawing nbias with {setting} = {value}")
    block = nbias_layout.layout(sizing.choose())
    assert sorted(block.ports) == sorted(PORTS)


def test_rb_taller_than_the_nmos_units_still_reaches_s2(monkeypatch):
    monkeypatch.setattr(sizing, "RB_FOLD", 18)
    block = nbias_layout.layout(sizing.choose())
    placed = outlines(block)
    assert placed["nbias_rb"]["height"] > placed["nbias_nunits"]["height"] + 1.5
    vias = [polygon.bounding_box() for polygon in block.layout.polygons if (polygon.layer, polygon.datatype) == (68, 44)]
    met2 = [polygon.bounding_box() for polygon in block.layout.polygons if (polygon.layer, polygon.datatype) == (69, 20)]
    rb = placed["nbias_rb"]
    top_vias = [via for via in vias if via[0][0] > rb["x"] and via[0][1] > rb["y"] + rb["height"] - 4]
    assert top_vias, "no via1 on RB's upper end"
    for (x0, y0), (x1, y1) in top_vias:
        assert any(a[0] <= x0 and a[1] <= y0 and b[0] >= x1 and b[1] >= y1 for a, b in met2)


def test_routes_refuse_two_nets_too_close(block):
    routes = nbias_layout.Routes(nbias_layout.Block("scratch", ""))
    routes.met2(nbias_layout.Box(0, 0, 2, 0.26), "vcn")
    routes.met2(nbias_layout.Box(0, 0.39, 2, 0.65), "x")
    with pytest.raises(ValueError, match="met2 of vcn 0.130 um from x"):
        routes.settle([])


def test_routes_refuse_a_net_on_a_part_spine():
    routes = nbias_layout.Routes(nbias_layout.Block("scratch", ""))
    routes.met2(nbias_layout.Box(0, 0, 2, 0.26), "vbp")
    with pytest.raises(ValueError, match="met2 of vbp on vbn"):
        routes.settle([("met2", nbias_layout.Box(1.0, -5, 1.26, 5), "vbn")])


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_routes_close_a_narrow_gap_within_one_net(order):
    block = nbias_layout.Block("scratch", "")
    routes = nbias_layout.Routes(block)
    boxes = [nbias_layout.Box(0, 0, 2, 0.26), nbias_layout.Box(0.5, 0.39, 3, 0.65)]
    for box in boxes if order == "near first" else boxes[::-1]:
        routes.met2(box, "vcp")
    routes.settle([])
    fillers = [polygon.bounding_box() for polygon in block.layout.polygons][2:]
    assert [(tuple(a), tuple(b)) for a, b in fillers] == [((0.5, 0.26), (2.0, 0.39))]


def test_routes_leave_a_gap_at_the_spacing():
    block = nbias_layout.Block("scratch", "")
    routes = nbias_layout.Routes(block)
    routes.met2(nbias_layout.Box(0, 0, 2, 0.26), "vcn")
    routes.met2(nbias_layout.Box(0, 0.4, 2, 0.66), "x")
    routes.settle([])
    assert len(block.layout.polygons) == 2


def test_routes_refuse_met3_of_one_net_facing_over_less_than_its_width():
    routes = nbias_layout.Routes(nbias_layout.Block("scratch", ""))
    routes.met3(nbias_layout.Box(0, 0, 1, 0.3), "s2")
    routes.met3(nbias_layout.Box(0.8, 0.5, 2, 0.8), "s2")
    with pytest.raises(ValueError, match="met3 of s2 in two pieces"):
        routes.settle([])


def test_routes_refuse_one_net_facing_at_a_corner():
    routes = nbias_layout.Routes(nbias_layout.Block("scratch", ""))
    routes.met2(nbias_layout.Box(0, 0, 1, 0.26), "s2")
    routes.met2(nbias_layout.Box(1.05, 0.3, 2, 0.56), "s2")
    with pytest.raises(ValueError, match="two pieces"):
        routes.settle([])
