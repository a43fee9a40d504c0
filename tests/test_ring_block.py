# Ring check on laid-out blocks

import json
import os

import gdstk
import pytest

from goalbias.blocks.nbias_layout import layout as nbias_layout
from goalbias.cell import Cell
from goalbias.checks import ring as ring_check
from goalbias.draw import Box
from goalbias.errors import CheckError
from goalbias.primitives.ring import draw_ring
from goalbias.sizing import nbias as sizing
from goalbias.tech import LAYERS

SPARE = 5.0
WELL_LOOP = "tiny_p0"


def part(name, kind, width, height):
    """A part cell: a tap ring of kind around one diffusion of the other implant."""
    cell = Cell(name)
    draw_ring(cell, kind, Box(0, 0, width, height))
    inside = Box(1, 1, width - 1, height - 1)
    cell.rect("diff", inside)
    cell.rect("psdm" if kind == "ntap" else "nsdm", inside.grow(0.125))
    return cell.layout


def write_block(folder, wells=((3, 3),), name="tiny"):
    """A top cell with one nfet part, a pfet part for each n-well size and a guard ring with spare room on the right.

    Returns the guard ring's outer box.
    """
    top = Cell(name)
    parts = [(part("tiny_n", "ptap", 3, 3), 0.0)]
    x = 5.0
    for index, (width, height) in enumerate(wells):
        parts.append((part(f"tiny_p{index}", "ntap", width, height), x))
        x += width + 2.0
    for cell, origin in parts:
        top.layout.add(gdstk.Reference(cell, (origin, 0)))
    box = top.bbox()
    inner = Box(box.x0 - 1.0, box.y0 - 1.0, box.x1 + 1.0 + SPARE, box.y1 + 1.0)
    outer = draw_ring(top, "ptap", inner)

    library = gdstk.Library()
    library.add(top.layout, *top.layout.dependencies(True))
    library.write_gds(str(folder / f"{name}.gds"))
    box = top.bbox()
    summary = {"cell": name, "request": {"block": name}, "area_um2": box.width * box.height,
               "width_um": box.width, "height_um": box.height}
    (folder / f"{name}.json").write_text(json.dumps(summary))
    return outer


def edit(folder, name, cell_name, change):
    """Write the GDS again with change(cell) applied to one of its cells."""
    path = str(folder / f"{name}.gds")
    library = gdstk.read_gds(path)
    change(next(cell for cell in library.cells if cell.name == cell_name))
    library.write_gds(path)


def cut(folder, name, cell_name, box, layers):
    """Remove the box from every shape of the named layers in one cell."""
    cutter = gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1))
    chosen = {LAYERS[layer] for layer in layers}

    def change(cell):
        for polygon in [p for p in cell.polygons if (p.layer, p.datatype) in chosen]:
            cell.remove(polygon)
            cell.add(*gdstk.boolean(polygon, cutter, "not", layer=polygon.layer, datatype=polygon.datatype))
    edit(folder, name, cell_name, change)


def add(folder, name, shapes):
    """Draw (layer, box) pairs in the top cell."""
    def change(cell):
        for layer, box in shapes:
            number, datatype = LAYERS[layer]
            cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=number, datatype=datatype))
    edit(folder, name, name, change)


STRAPPED = ["tap", "li", "met1", "licon", "mcon"]


# the real block

@pytest.fixture(scope="module")
def real_block(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nbias")
    print("ring block check: building the nbias block")
    nbias_layout(sizing.choose()).write(str(folder / "nbias.gds"))
    return folder


def test_real_block_passes(real_block):
    problems, report = ring_check.check(real_block, "nbias")
    print(f"ring block check: {report}")
    assert problems == []
    assert report == "nbias: guard ring closed, 1 n-well with its tap loops"


def test_real_block_fails_on_a_gap_in_its_guard_ring(real_block, tmp_path):
    for suffix in ("gds", "json"):
        (tmp_path / f"nbias.{suffix}").write_bytes((real_block / f"nbias.{suffix}").read_bytes())
    (x0, y0), (x1, y1) = gdstk.read_gds(str(tmp_path / "nbias.gds")).top_level()[0].bounding_box()
    y = y0 + (y1 - y0) / 3
    print(f"ring block check: nbias with its guard ring cut across the left side at y = {y:.2f} um")
    cut(tmp_path, "nbias", "nbias", Box(x0 - 0.1, y - 0.2, x0 + 0.6, y + 0.2), STRAPPED)
    problems, report = ring_check.check(tmp_path, "nbias")
    assert len(problems) == 1 and problems[0].startswith("no p+ tap loop encloses the block"), problems
    assert report.startswith("nbias: guard ring open")


# drawn blocks

def test_drawn_block_passes(tmp_path):
    write_block(tmp_path)
    print("ring block check: tiny block as drawn")
    problems, report = ring_check.check(tmp_path, "tiny")
    assert problems == []
    assert report == "tiny: guard ring closed, 1 n-well with its tap loops"


def test_drawn_block_fails_on_a_gap_across_the_guard_ring(tmp_path):
    outer = write_block(tmp_path)
    print("ring block check: tiny block with a gap across the guard ring's top side")
    cut(tmp_path, "tiny", "tiny", Box(outer.cx - 0.2, outer.y1 - 0.6, outer.cx + 0.2, outer.y1 + 0.1), STRAPPED)
    problems, report = ring_check.check(tmp_path, "tiny")
    assert len(problems) == 1 and problems[0].startswith("no p+ tap loop encloses the block: "), problems
    assert report == "tiny: guard ring open, 1 n-well with its tap loops"


def test_drawn_block_fails_on_a_gap_across_the_guard_ring_met1(tmp_path):
    outer = write_block(tmp_path)
    print("ring block check: tiny block without met1 over a piece of the guard ring's top side")
    cut(tmp_path, "tiny", "tiny", Box(outer.cx - 0.5, outer.y1 - 0.6, outer.cx + 0.5, outer.y1 + 0.1), ["met1"])
    problems, report = ring_check.check(tmp_path, "tiny")
    assert len(problems) == 1 and problems[0].startswith("guard ring not strapped in met1 over "), problems
    assert report.startswith("tiny: guard ring faulty")


def test_drawn_block_fails_on_diffusion_outside_the_guard_ring(tmp_path):
    outer = write_block(tmp_path)
    print("ring block check: tiny block with a diffusion right of the guard ring")
    stray = Box(outer.x1 + 1.0, 1.0, outer.x1 + 2.0, 2.0)
    add(tmp_path, "tiny", [("diff", stray), ("nsdm", stray.grow(0.125))])
    problems, _ = ring_check.check(tmp_path, "tiny")
    assert len(problems) == 1, problems
    assert problems[0].startswith("no p+ tap loop encloses the block: 1 diffusion shapes lie outside the largest")


def test_drawn_block_fails_on_an_open_well_tap_loop(tmp_path):
    write_block(tmp_path)
    print("ring block check: tiny block with the n-well's tap loop cut across its top side")
    cut(tmp_path, "tiny", WELL_LOOP, Box(1.3, 2.9, 1.7, 3.5), ["tap", "li", "met1"])
    problems, report = ring_check.check(tmp_path, "tiny")
    assert problems == ["n-well at 4.39,-0.61 to 8.61,3.61 um holds p+ diffusion, and its n+ tap forms no closed loop"]
    assert report == "tiny: guard ring closed, 0 n-wells with their tap loops, 1 without"


def test_drawn_block_fails_on_a_second_well_without_tap(tmp_path):
    outer = write_block(tmp_path)
    print("ring block check: tiny block with a second n-well of p+ diffusion and no tap in the spare room")
    well = Box(outer.x1 - 0.43 - SPARE + 0.5, 0.0, outer.x1 - 0.43 - 0.5, 3.0)
    add(tmp_path, "tiny", [("nwell", well), ("diff", well.grow(-1.0)), ("psdm", well.grow(-0.875))])
    problems, report = ring_check.check(tmp_path, "tiny")
    corners = f"{well.x0:g},{well.y0:g} to {well.x1:g},{well.y1:g} um"
    assert problems == [f"n-well at {corners} holds p+ diffusion and no n+ tap"]
    assert report == "tiny: guard ring closed, 1 n-well with its tap loops, 1 without"


@pytest.mark.parametrize("wells", [((3, 3), (6, 4)), ((6, 4), (3, 3))], ids=["small-first", "large-first"])
def test_drawn_block_passes_two_wells_each_with_its_loop(tmp_path, wells):
    write_block(tmp_path, wells)
    print(f"ring block check: tiny block with n-well loops of {wells[0]} and {wells[1]} um, in that order")
    problems, report = ring_check.check(tmp_path, "tiny")
    assert problems == []
    assert report == "tiny: guard ring closed, 2 n-wells with their tap loops"


# inputs

def test_block_check_refuses_a_missing_gds(tmp_path):
    write_block(tmp_path)
    os.remove(tmp_path / "tiny.gds")
    print("ring block check: tiny block without its GDS")
    with pytest.raises(CheckError):
        ring_check.check(tmp_path, "tiny")


@pytest.mark.parametrize("text", [None, '{"cell": "tiny", "request"', "null\n"],
                         ids=["missing", "not-json", "not-an-object"])
def test_block_check_fails_without_a_readable_summary(tmp_path, text):
    write_block(tmp_path)
    path = tmp_path / "tiny.json"
    print(f"ring block check: tiny block with its summary {'removed' if text is None else 'garbled'}")
    if text is None:
        os.remove(path)
    else:
        path.write_text(text)
    problems, report = ring_check.check(tmp_path, "tiny")
    assert problems and problems[0].startswith(str(path)), problems
    assert "a block, which is judged only with its summary" in problems[0]
    assert report.endswith("not judged")
