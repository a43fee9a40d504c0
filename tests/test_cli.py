# Command line as a user types it

import os
import re
import resource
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


@pytest.fixture(scope="module")
def two_rings(tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    for name in ("r1", "r2"):
        goalbias.ring("ptap", inner=(5, 3), name=name).write(str(folder / f"{name}.gds"))
    return str(folder)


@pytest.mark.parametrize("words", [["--dir", "{dir}", "area", "r1", "r2"], ["area", "--dir", "{dir}", "r1", "r2"],
                                   ["area", "r1", "--dir", "{dir}", "r2"], ["area", "r1", "r2", "--dir", "{dir}"],
                                   ["area", "--extracted", "{dir}", "r1", "--dir", "{dir}", "r2"]],
                         ids=["before-the-name", "after-the-name", "between-the-cells", "after-the-cells", "both"])
def test_check_options_stand_anywhere_after_check(two_rings, words):
    result = run_cli("check", *[word.format(dir=two_rings) for word in words])
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "check area: 2 passed, 0 failed"
    assert "r1: " in result.stdout and "r2: " in result.stdout


def test_check_options_after_the_name_reach_the_check(two_rings, tmp_path, monkeypatch, capsys):
    from goalbias import cli
    calls = []
    monkeypatch.setattr(cli, "run_check", lambda *args: calls.append(args) or 0)
    views, netlists = two_rings, str(tmp_path / "extracted")
    assert cli.main(["check", "extracted", "r1", "--extracted", netlists, "r2", "--dir", views]) == 0
    assert cli.main(["check", "--dir", views, "extracted", "--extracted", netlists, "r1", "r2"]) == 0
    print(f"check runs: {calls}")
    assert calls == [("extracted", ["r1", "r2"], views, netlists)] * 2


@pytest.mark.parametrize("words, message", [
    (["area", "r1", "--dir"], "argument --dir: expected one argument"),
    (["area", "--nokit", "r1"], "unrecognized arguments: --nokit"),
    (["nokit", "--dir", "{dir}", "r1"], "argument check: invalid choice: 'nokit'"),
], ids=["folder-left-out", "unknown-option", "unknown-check"])
def test_check_options_that_cannot_be_read_are_refused(two_rings, words, message):
    result = run_cli("check", *[word.format(dir=two_rings) for word in words])
    assert result.returncode == 2
    assert f"goalbias check: error: {message}" in result.stderr
    assert result.stdout == ""


def test_check_with_its_folder_missing_after_the_cells_cannot_run(tmp_path):
    missing = tmp_path / "missing"
    result = run_cli("check", "area", "r1", "--dir", str(missing))
    assert result.returncode == 1
    assert f"r1: FAIL {missing / 'r1.json'}: missing" in result.stdout
    assert "check area: 0 passed, 1 failed" in result.stdout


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


MIRROR_13 = ["mirror", "--dev", "nfet_01v8", "--ratio", "1:1:3", "--w", "1", "--l", "4", "--stack", "2"]


def test_a_gds_cut_short_by_a_file_size_limit_leaves_nothing(tmp_path):
    # The example's GDS is over 20 kB, so a limit of 2000 bytes cuts it short; gdstk reports no error.
    limit = 2000
    target = tmp_path / "m.gds"
    result = subprocess.run([sys.executable, "-m", "goalbias.cli", *MIRROR_13, "-o", str(target)], cwd=ROOT,
                            capture_output=True, text=True,
                            preexec_fn=lambda: resource.setrlimit(resource.RLIMIT_FSIZE, (limit, limit)))
    print(result.stdout, result.stderr)
    assert result.returncode == 2
    assert result.stderr.strip() == f"goalbias: cannot write {target}"
    assert "wrote" not in result.stdout
    assert list(tmp_path.iterdir()) == []

    unlimited = run_cli(*MIRROR_13, "-o", str(target))
    assert unlimited.returncode == 0
    assert target.stat().st_size > 10 * limit


def test_a_gds_cut_short_after_writing_leaves_nothing(tmp_path, monkeypatch, capsys):
    from goalbias import cli
    from goalbias.cell import Cell

    written = Cell.gds

    def cut_short(self, path=None):
        path = written(self, path)
        os.truncate(path, os.path.getsize(path) // 2)
        print(f"cut {path} to half")
        return path

    monkeypatch.setattr(Cell, "gds", cut_short)
    target = tmp_path / "m.gds"
    assert cli.main([*MIRROR_13, "-o", str(target)]) == 2
    captured = capsys.readouterr()
    assert captured.err.strip() == f"goalbias: cannot write {target}"
    assert "wrote" not in captured.out
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("view", ["spice", "lef", "json"])
def test_a_text_view_cut_short_leaves_nothing(tmp_path, monkeypatch, view):
    import builtins
    from goalbias import cell as cell_module

    def short_open(path, mode="r", *args, **kwargs):
        handle = builtins.open(path, mode, *args, **kwargs)
        if "w" in mode and f".{view}." in os.path.basename(path):
            write = handle.write
            handle.write = lambda text: write(text[:len(text) // 2])
        return handle

    monkeypatch.setattr(cell_module, "open", short_open, raising=False)
    cell = goalbias.ring("ptap", inner=(5, 3), name="r")
    with pytest.raises(OSError, match="read back"):
        cell.write(str(tmp_path / "r.gds"))
    assert list(tmp_path.iterdir()) == []


# output path

@pytest.mark.parametrize("output, allowed", [
    (".", "a path to a file ending in .gds"),
    ("/dev/full", "a path to a file ending in .gds"),
    ("out.txt", "a path to a file ending in .gds"),
    ("build/", "a path to a file ending in .gds"),
    (".gds", "a path to a file ending in .gds, with a name before .gds that does not start with a dot"),
    ("build/.hidden.gds", "a path to a file ending in .gds, with a name before .gds that does not start with a dot"),
], ids=["dot", "dev-full", "txt", "folder", "bare-suffix", "hidden"])
def test_output_that_is_not_a_gds_file_is_refused(tmp_path, output, allowed):
    result = run_cli(*MIRROR_13, "-o", output, cwd=tmp_path)
    assert result.returncode == 2
    assert result.stderr.strip() == f"goalbias: refused: -o = {output!r} is not allowed; -o must be {allowed}"
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("kind", ["folder", "device"])
def test_output_gds_that_is_a_folder_or_device_is_refused(tmp_path, kind):
    target = tmp_path / "m.gds"
    if kind == "folder":
        target.mkdir()
    else:
        target.symlink_to("/dev/null")
    result = run_cli("ring", "--kind", "ptap", "--inner", "5", "5", "-o", str(target))
    assert result.returncode == 2
    assert result.stderr.strip() == (f"goalbias: refused: -o = {str(target)!r} is not allowed; -o must be a path to "
                                     "a file ending in .gds, not a folder or a device")
    assert sorted(os.listdir(tmp_path)) == ["m.gds"]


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


# the block

def test_build_nbias_writes_every_view(tmp_path):
    result = run_cli("build", "nbias", "-o", str(tmp_path / "nbias"))
    assert result.returncode == 0
    assert "area_um2 = " in result.stdout
    assert sorted(os.listdir(tmp_path / "nbias")) == ["nbias.gds", "nbias.json", "nbias.lef", "nbias.spice"]


def test_build_nbias_cannot_write(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("x\n")
    result = run_cli("build", "nbias", "-o", str(blocker / "nbias"))
    assert result.returncode == 2
    assert result.stderr.strip() == f"goalbias: cannot write {blocker / 'nbias'}"


def test_help_shows_devices_and_defaults():
    result = run_cli("mirror", "--help")
    assert result.returncode == 0
    text = " ".join(result.stdout.split())
    assert "nfet_01v8, pfet_01v8" in text
    for default in ["(default: 1)", "(default: True)", "(default: common)", "(default: None)"]:
        assert default in text
    ring = " ".join(run_cli("ring", "--help").stdout.split())
    assert "ptap, ntap" in ring


@pytest.mark.parametrize("command, bounds", [
    ("mirror", ["0.42 to 100", "0.15 to 16", "1 to 32", "1 to 16 branches of 1 to 31 units", "0.27 to 16",
                "at most 32 units and 64 gates in all", "unit rows, 1 to 64"]),
    ("pair", ["0.42 to 100", "0.15 to 16", "1 to 32", "1 to 31 each, at most 32 units and 64 gates",
              "unit rows, 1 to 64"]),
    ("resistor", ["above 0 and at most 1e+08 ohm", "0.5 to 1000 um", "1 to 256", "0.35, 0.69, 1.41, 2.85, 5.73"]),
    ("mim", ["unit rows, 1 to 8, at most 32 units", "unit columns, 1 to 8", "2 to 30"]),
    ("pnp", ["unit rows, 1 to 24", "unit columns, 1 to 24", "0p68, 3p40"]),
    ("ring", ["1 to 1000 each"]),
])
def test_help_gives_every_bound_and_the_grid(command, bounds):
    result = run_cli(command, "--help")
    assert result.returncode == 0
    text = " ".join(result.stdout.split())
    for bound in bounds + ["5 nm grid", "NAME.gds, where NAME does not start with a dot"]:
        assert bound in text, bound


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
    assert len(commands) == 3
    activate = os.path.join(VENV, "bin", "activate")
    assert os.path.isfile(activate), "run make setup first"
    for command in commands:
        result = subprocess.run(["bash", "-c", f". {activate} && {command}"], cwd=tmp_path, env={"PATH": "/usr/bin:/bin"},
                                capture_output=True, text=True)
        print(command, result.stdout, result.stderr)
        assert result.returncode == 0
    assert (tmp_path / "build" / "m13.gds").is_file() and (tmp_path / "build" / "ring.gds").is_file()
    assert (tmp_path / "build" / "mc.gds").is_file()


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
