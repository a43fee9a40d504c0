# Layout picture

import hashlib
import struct
import subprocess
import sys

import gdstk
import klayout.lay as lay
import pytest

from goalbias.render import MARGIN
from goalbias.tech import LAYERS


def run_render(*args):
    result = subprocess.run([sys.executable, "-m", "goalbias.render", *args], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def png_size(path):
    with open(path, "rb") as stream:
        head = stream.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def _layer(name):
    layer, datatype = LAYERS[name]
    return {"layer": layer, "datatype": datatype}


@pytest.fixture
def two_parts(tmp_path):
    # two parts side by side under a met2 strap, 20 x 6 um in all
    library = gdstk.Library()
    wide = library.new_cell("part_wide")
    wide.add(gdstk.rectangle((0, 0), (12, 6), **_layer("met1")))
    wide.add(gdstk.rectangle((1, 1), (11, 5), **_layer("diff")))
    small = library.new_cell("part_small")
    small.add(gdstk.rectangle((0, 0), (6, 4), **_layer("poly")))
    top = library.new_cell("pair_top")
    top.add(gdstk.Reference(wide, (0, 0)), gdstk.Reference(small, (14, 1)))
    top.add(gdstk.rectangle((2, 2.5), (18, 3.5), **_layer("met2")))
    path = tmp_path / "pair_top.gds"
    library.write_gds(str(path))
    return path


def test_picture_has_the_cell_aspect_ratio_and_leaves_the_gds_alone(two_parts, tmp_path):
    before = hashlib.sha256(two_parts.read_bytes()).hexdigest()
    png = tmp_path / "pair_top.png"
    result = run_render(str(two_parts), str(png), "--width", "800")
    assert result.returncode == 0
    assert png.is_file()

    # compare with 20 x 6 um and the margin on every side
    margin = MARGIN * 20
    width, height = png_size(png)
    expected = 800 * (6 + 2 * margin) / (20 + 2 * margin)
    print(f"picture {width} x {height} px, {expected:.1f} px high expected")
    assert width == 800
    assert abs(height - expected) <= 3
    assert hashlib.sha256(two_parts.read_bytes()).hexdigest() == before

    # find the frame of part_wide on its left edge, halfway up
    pixels = lay.PixelBuffer.read_png(str(png))
    scale = width / (20 + 2 * margin)
    row = round(height / 2)
    column = round(margin * scale)
    colours = {pixels.pixel(x, row) & 0xffffff for x in range(column - 2, column + 3)}
    print(f"colours at the left frame: {sorted(hex(colour) for colour in colours)}")
    assert 0x000000 in colours


@pytest.mark.parametrize("case", ["missing", "not-a-gds", "no-such-cell"])
def test_bad_input_exits_2_with_one_line(two_parts, tmp_path, case):
    png = tmp_path / "out.png"
    if case == "missing":
        args = [str(tmp_path / "none.gds"), str(png)]
    elif case == "not-a-gds":
        text = tmp_path / "text.gds"
        text.write_text("not a layout\n")
        args = [str(text), str(png)]
    else:
        args = [str(two_parts), str(png), "--cell", "part_wide"]
    result = run_render(*args)
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1
    assert not png.exists()
