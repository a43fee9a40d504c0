# Command line as a user types it

import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

import goalbias
from goalbias import grid
from goalbias.tech import LAYERS, METALS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VENV = os.path.join(ROOT, "build", "venv")
CHECKS = ["area", "extracted", "lod", "resistance", "ring"]


def run_cli(*args, cwd=ROOT):
    result = subprocess.run([sys.executable, "-m", "goalbias.cli", *args], cwd=cwd, capture_output=True, text=True)
    print(result.stdout[-2000:], result.stderr[-2000:])
    return result


# checks that cannot run

@pytest.mark.parametrize("check", CHECKS)
@pytest.mark.parametrize("folder", ["empty", "missing"])
def test_check_on_a_folder_without_views_cannot_run(tmp_path, check, folder):
    views = tmp_path / folder
    if folder == "empty":
        views.mkdir()
    result = run_cli("check", check, "--dir", str(views), "--extracted", str(views))
    assert result.returncode == 1
    assert "cannot run" in result.stdout
    assert " 0 failed" not in result.stdout


def test_check_with_an_empty_list_fails(capsys):
    from goalbias import cli
    assert cli.run_check("area", [], "build/primitives", "build/extracted") == 1
    assert "cannot run" in capsys.readouterr().out


# writing views

def test_unwritable_output_writes_nothing(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("not a folder\n")
    target = blocker / "m.gds"
    result = run_cli("mirror", "--dev", "nfet_01v8", "--ratio", "1:1", "--w", "1", "--l", "1", "-o", str(target))
    assert result.returncode == 2
    assert result.stderr.strip() == f"goalbias: cannot write {target}"
    assert sorted(os.listdir(tmp_path)) == ["file"]


def test_a_view_that_cannot_be_moved_leaves_no_partial_set(tmp_path):
    (tmp_path / "m.lef").mkdir()
    result = run_cli("mirror", "--dev", "nfet_01v8", "--ratio", "1:1", "--w", "1", "--l", "1",
                     "-o", str(tmp_path / "m.gds"))
    assert result.returncode == 2
    assert sorted(os.listdir(tmp_path)) == ["m.lef"]


# refused sizes

@pytest.mark.parametrize("parameter, args", [
    ("w", ["--w", "nan", "--l", "1"]),
    ("w", ["--w", "inf", "--l", "1"]),
    ("l", ["--w", "1", "--l=-inf"]),
    ("l", ["--w", "1", "--l", "NaN"]),
    ("w", ["--w", "wide", "--l", "1"]),
    ("l", ["--w", "1", "--l", "long"]),
], ids=["w-nan", "w-inf", "l-minus-inf", "l-nan", "w-text", "l-text"])
def test_bad_size_names_its_parameter(tmp_path, parameter, args):
    result = run_cli("mirror", "--dev", "nfet_01v8", "--ratio", "1:1", *args, "-o", str(tmp_path / "m.gds"))
    assert result.returncode == 2
    assert f"refused: {parameter} = " in result.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("inner", [["a", "5"], ["5", "nan"]], ids=["text", "nan"])
def test_bad_ring_size_names_inner(tmp_path, inner):
    result = run_cli("ring", "--kind", "ptap", "--inner", *inner, "-o", str(tmp_path / "r.gds"))
    assert result.returncode == 2
    assert "refused: inner" in result.stderr
    assert list(tmp_path.iterdir()) == []


# parts not built yet

def test_build_nbias_writes_the_schematic_and_says_what_is_missing(tmp_path):
    result = run_cli("build", "nbias", "-o", str(tmp_path / "nbias"))
    assert result.returncode == 0
    assert "the layout and LEF are not built yet" in result.stdout
    assert sorted(os.listdir(tmp_path / "nbias")) == ["nbias.spice"]


def test_build_nbias_cannot_write(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("x\n")
    result = run_cli("build", "nbias", "-o", str(blocker / "nbias"))
    assert result.returncode == 2
    assert result.stderr.strip() == f"goalbias: cannot write {blocker / 'nbias' / 'nbias.spice'}"


def test_help_shows_devices_and_defaults():
    result = run_cli("mirror", "--help")
    assert result.returncode == 0
    text = " ".join(result.stdout.split())
    assert "nfet_01v8, pfet_01v8" in text
    for default in ["(default: 1)", "(default: True)", "(default: common)", "(default: None)"]:
        assert default in text
    ring = " ".join(run_cli("ring", "--help").stdout.split())
    assert "ptap, ntap" in ring


# names and paths

def test_default_names_tell_requests_apart():
    base = dict(ratio=[1, 1, 3], w=1, l=4, stack=2)
    variants = [base, dict(base, w=1.5), dict(base, l=2), dict(base, stack=1), dict(base, ratio=[1, 3, 1]),
                dict(base, dummies=False), dict(base, diode=False), dict(base, sources="separate"), dict(base, rows=10)]
    names = [goalbias.mirror("nfet_01v8", **variant).name for variant in variants]
    names.append(goalbias.mirror("pfet_01v8", **base).name)
    assert names[0] == "mirror_nfet_1x1x3_w1_l4_s2"
    assert len(set(names)) == len(names)


def test_views_without_a_path_go_to_the_current_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    m = goalbias.mirror("nfet_01v8", ratio=[1, 1], w=1, l=1)
    paths = [m.gds(), m.spice(), m.lef()]
    assert paths == [f"{m.name}.gds", f"{m.name}.spice", f"{m.name}.lef"]
    assert all((tmp_path / path).stat().st_size > 0 for path in paths)


# LEF pins against GDS pins

def lef_pins(text):
    pins = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S):
        layer = None
        for line in body.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                pins.setdefault(name, []).append((layer, tuple(round(float(value), 4) for value in words[1:5])))
    return pins


def gds_pins(path, name):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(name)
    lef_names = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}
    boxes = []
    for metal, (_, _, pin) in METALS.items():
        index = layout.find_layer(*LAYERS[pin])
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            box = shape.dbbox()
            boxes.append((lef_names[metal], (round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4))))
    return boxes


@pytest.mark.parametrize("name", list(grid.CELLS))
def test_every_lef_pin_equals_a_gds_pin(tmp_path, name):
    cell = grid.CELLS[name]()
    cell.rename(name)
    gds, _, lef, _ = cell.write(str(tmp_path / f"{name}.gds"))
    with open(lef) as handle:
        pins = [pin for shapes in lef_pins(handle.read()).values() for pin in shapes]
    drawn = gds_pins(gds, name)
    assert sorted(pins) == sorted(drawn)


# set-up as the README gives it

def readme_block(marker):
    with open(os.path.join(ROOT, "README.md")) as handle:
        lines = handle.read().splitlines()
    return [line.strip() for line in lines if line.startswith("    ") and marker in line]


def test_readme_commands_run_in_a_new_shell(tmp_path):
    commands = readme_block("goalbias mirror --dev") + readme_block("goalbias ring --kind")
    assert len(commands) == 2
    activate = os.path.join(VENV, "bin", "activate")
    assert os.path.isfile(activate), "run make setup first"
    for command in commands:
        result = subprocess.run(["bash", "-c", f". {activate} && {command}"], cwd=tmp_path, env={"PATH": "/usr/bin:/bin"},
                                capture_output=True, text=True)
        print(command, result.stdout, result.stderr)
        assert result.returncode == 0
    assert (tmp_path / "build" / "m13.gds").is_file() and (tmp_path / "build" / "ring.gds").is_file()


def test_readme_python_example_runs(tmp_path):
    lines = readme_block("m = goalbias.mirror(") + readme_block("m.gds(") + readme_block("m.area_um2")
    script = "import goalbias\n" + "\n".join(lines) + "\nprint(m.area_um2)\n"
    result = subprocess.run([os.path.join(VENV, "bin", "python"), "-c", script], cwd=tmp_path, capture_output=True,
                            text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert (tmp_path / "build" / "m.lef").is_file()


# the runner and the mirror filter

def test_one_failing_cell_fails_the_run(tmp_path, capsys):
    from goalbias import cli
    good = goalbias.ring("ptap", inner=(5, 3), name="good")
    good.write(str(tmp_path / "good.gds"))
    assert cli.run_check("area", ["good"], str(tmp_path), str(tmp_path)) == 0
    assert cli.run_check("area", ["good", "missing"], str(tmp_path), str(tmp_path)) == 1
    out = capsys.readouterr().out
    assert "missing: FAIL" in out and "check area: 1 passed, 1 failed" in out


def test_mirror_filter_keeps_mirrors_and_unreadable_summaries(tmp_path):
    from goalbias import cli
    goalbias.mirror("nfet_01v8", ratio=[1, 1], w=1, l=1, name="m").write(str(tmp_path / "m.gds"))
    goalbias.ring("ptap", inner=(5, 3), name="r").write(str(tmp_path / "r.gds"))
    (tmp_path / "garbled.json").write_text("{")
    (tmp_path / "listed.json").write_text('{"cell": "listed", "request": [], "area_um2": 1, "width_um": 1, "height_um": 1}')
    kinds = cli.SCOPE["lod"]
    assert cli._of_kind(str(tmp_path), ["m", "r", "garbled", "listed", "absent"], kinds) == ["m", "garbled", "listed", "absent"]
    assert cli._of_kind(str(tmp_path), ["m", "r"], None) == ["m", "r"]
    assert cli._of_kind(str(tmp_path), ["m", "r"], cli.SCOPE["resistance"]) == []
