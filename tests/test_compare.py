# Area comparison with Magic's own devices

import json
import os
import re
import shutil
import subprocess

import gdstk
import pytest

from goalbias import compare, grid
from goalbias.compare import CompareError, Device

NFET = "sky130_fd_pr__nfet_01v8"
XHIGH = "sky130_fd_pr__res_xhigh_po_0p35"
PROBE = Device("probe_nfet", NFET, 1.0, 4.0, 1)
RESISTOR = "res_divider"
LEG_UM = 27.145
STEP_UM = 0.005

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
SPECS = os.path.join(CASES, "compare_specs.toml")
REAL_SPECS = os.path.join(compare.ROOT, "signoff", "primitives.toml")
OWN_WITHIN = {"nbias_ndiode": 99.19, "mirror_moscap": 286.23, "mirror_wide_fingers": 3757.71}
MIRROR_OPTIONS = ("dummy_l", "diode", "sources", "cascode", "cascode_l", "capacitor", "fingers")


def line(cell="probe_nfet", device=NFET, w="1", l="4", nf="1", gds=(5.85, 2.99), box=(5.96, 3.10)):
    return (f"magic_device cell={cell} device={device} w={w} l={l} nf={nf} "
            f"gds_width={gds[0]:.4f} gds_height={gds[1]:.4f} gds_area={gds[0] * gds[1]:.6f} "
            f"box_width={box[0]:.4f} box_height={box[1]:.4f} box_area={box[0] * box[1]:.6f}")


def write_summary(folder, name, request, area=100.0, width=50.0, height=2.0, leg=LEG_UM):
    if request["primitive"] == "resistor":
        drawn = {"primitive": "resistor", "dev": request["dev"], "ohms": float(request["ohms"]),
                 "w": float(request["w"]), "fold": request["fold"], "dummies": True, "ring": "ptap", "l": leg}
    else:
        stack = request["stack"]
        drawn = {"primitive": "mirror", "dev": request["dev"], "ratio": list(request["ratio"]),
                 "w": float(request["w"]), "l": float(request["l"]),
                 "stack": list(stack) if isinstance(stack, list) else [stack] * len(request["ratio"]),
                 "dummies": request["dummies"]}
        drawn.update({key: request[key] for key in MIRROR_OPTIONS if key in request})
    with open(os.path.join(folder, name + ".json"), "w") as handle:
        json.dump({"cell": name, "request": drawn, "area_um2": area, "width_um": width, "height_um": height}, handle)


def fake_magic(folder, body):
    path = os.path.join(folder, "fake_magic")
    with open(path, "w") as handle:
        handle.write("#!/bin/sh\n" + body + "\n")
    os.chmod(path, 0o755)
    return path


# One magic_device line for each device that run_magic lists, with the same
# figures for every device, and ohms for a resistor.
STAND_IN = """emit() {
  case "$2" in sky130_fd_pr__res_*) ohms=" ohms=2.5e+06" ;; *) ohms="" ;; esac
  echo "magic_device cell=$1 device=$2 w=$3 l=$4 nf=$5 gds_width=4.0000 gds_height=2.5000 gds_area=10.000000 \
box_width=5.0000 box_height=3.0000 box_area=15.000000$ohms"
}
while read cell device w l nf; do emit "$cell" "$device" "$w" "$l" "$nf"; done < "$MAGIC_DEVICES_DIR/devices.txt"
"""
STAND_IN_GDS_UM2 = 10.0


def table_columns(lines):
    """Each data line of a table as a dict from heading to the cell that sits under it."""
    field = re.compile(r"\S+(?: \S+)*")
    heading, *rows = lines
    titles = [(match.start(), match.end(), match.group()) for match in field.finditer(heading)]
    columns = []
    for row in rows:
        cells = {}
        for match in field.finditer(row):
            over = [title for start, end, title in titles if match.start() < end and start < match.end()]
            assert len(over) == 1, f"{match.group()!r} sits under {over} in {row!r}"
            assert over[0] not in cells, f"two cells under {over[0]!r} in {row!r}"
            cells[over[0]] = match.group()
        columns.append(cells)
    return columns


def write_summaries(folder, chosen=None):
    """A summary for every compared cell, each with its own area, from the request that the comparison wants."""
    areas = {}
    for index, (name, request) in enumerate(compare.REQUESTS.items()):
        drawn = compare.wanted_request(request)
        if request["primitive"] == "resistor":
            drawn["l"] = LEG_UM
        areas[name] = (chosen or {}).get(name, 101.25 + 20 * index)
        with open(os.path.join(folder, name + ".json"), "w") as handle:
            json.dump({"cell": name, "request": drawn, "area_um2": areas[name], "width_um": 30.0 + index,
                       "height_um": 4.0}, handle)
    return areas


def magicrc_root(folder):
    # the stand-in ignores the rcfile, so an empty one will do
    path = os.path.join(folder, compare.MAGIC_RC)
    os.makedirs(os.path.dirname(path))
    open(path, "w").close()
    return folder


@pytest.fixture(scope="module")
def magic():
    # fail rather than skip, because a comparison that cannot run must not pass
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    return compare.magic_rc()


@pytest.fixture(scope="module")
def magic_run(magic, tmp_path_factory):
    """One Magic run of the nfet probe and the resistor, with the resistor's summary."""
    folder = tmp_path_factory.mktemp("magic")

    # Take the summary from goalbias itself, so that Magic gets the leg length
    # that goalbias works out and not a copy of it.
    cell = grid.CELLS[RESISTOR]()
    with open(folder / f"{RESISTOR}.json", "w") as handle:
        json.dump(cell.summary(), handle)
    summary = compare.read_cell(str(folder), RESISTOR, compare.REQUESTS[RESISTOR])

    devices = [PROBE] + compare.magic_devices(RESISTOR, compare.REQUESTS[RESISTOR], summary)
    run = folder / "run"
    print(f"magic: drawing {', '.join(device.cell for device in devices)} in {run}")
    output = compare.run_magic(devices, run, magic)
    return run, summary, compare.parse_magic(output, devices)


@pytest.fixture
def tclsh():
    path = shutil.which("tclsh")
    if path is None:
        pytest.fail("tclsh is not on PATH")
    return path


def tcl_extent(tclsh, gds_path):
    # run from a file, because tclsh reading stdin exits 0 after an error
    script = os.path.join(os.path.dirname(gds_path), "extent.tcl")
    with open(script, "w") as handle:
        handle.write(f"set magic_devices_procs_only 1\nsource {{{compare.SCRIPT}}}\nputs [gds_extent {{{gds_path}}}]\n")
    return subprocess.run([tclsh, script], capture_output=True, text=True)


def klayout_extent(gds_path):
    import klayout.db as db

    layout = db.Layout()
    layout.read(gds_path)
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


# request table

def test_mirror_1_1_3_is_six_devices():
    devices = compare.magic_devices("mirror_1_1_3", compare.REQUESTS["mirror_1_1_3"])
    print(*devices, sep="\n")
    assert [device.nf for device in devices] == [1, 1, 1, 1, 3, 3]
    assert {(device.device, device.w, device.l) for device in devices} == {(NFET, 1.0, 4.0)}
    assert len({device.cell for device in devices}) == 6


def test_resistor_is_one_snake_of_the_summary_legs():
    summary = {"request": {"l": LEG_UM}}
    (device,) = compare.magic_devices(RESISTOR, compare.REQUESTS[RESISTOR], summary)
    print(device)
    assert device == Device(RESISTOR, XHIGH, 0.35, LEG_UM, 12)
    assert device.resistor and not PROBE.resistor


@pytest.mark.parametrize("name, count, cascodes", [("nbias_nunits", 15, 6), ("nbias_punits", 14, 6)])
def test_cascoded_mirror_with_mixed_stacks(name, count, cascodes):
    request = compare.REQUESTS[name]
    devices = compare.magic_devices(name, request)
    print(*devices, sep="\n")
    assert len(devices) == count
    assert len({device.cell for device in devices}) == count

    # one cascode for each cascoded branch, with the branch's units
    cascode = [device for device in devices if device.cell.endswith("_cascode")]
    assert len(cascode) == cascodes
    assert {(device.w, device.l) for device in cascode} == {(float(request["w"]), 0.6)}
    expected = [units for units, flag in zip(request["ratio"], request["cascode"]) if flag]
    assert [device.nf for device in cascode] == expected

    # the series gates keep the mirror's length
    gates = [device for device in devices if device not in cascode]
    assert len(gates) == sum(request["stack"])
    assert {device.l for device in gates} == {16.0}


@pytest.mark.parametrize("stack, cascode, lengths", [
    ([3, 1], [True, False], [8.0, 8.0, 8.0, 0.5, 8.0]),
    ([1, 3], [False, True], [8.0, 8.0, 8.0, 8.0, 0.5]),
], ids=["deep_branch_cascoded", "shallow_branch_cascoded"])
def test_cascode_follows_its_branch(stack, cascode, lengths):
    request = {"primitive": "mirror", "dev": "nfet_01v8", "ratio": [1, 3], "w": 2, "l": 8, "stack": stack,
               "dummies": True, "cascode": cascode, "cascode_l": 0.5}
    devices = compare.magic_devices("probe", request)
    print(*devices, sep="\n")
    assert [device.l for device in devices] == lengths
    assert [device.nf for device in devices] == [1] * stack[0] + [1] * cascode[0] + [3] * stack[1] + [3] * cascode[1]


def test_capacitor_is_one_device_of_its_units():
    (device,) = compare.magic_devices("mirror_moscap", compare.REQUESTS["mirror_moscap"])
    print(device)
    assert device == Device("mirror_moscap_branch1_gate1", NFET, 5.0, 10.0, 4)


def test_one_branch_diode_stack_is_eight_gates():
    devices = compare.magic_devices("nbias_ndiode", compare.REQUESTS["nbias_ndiode"])
    assert [(device.w, device.l, device.nf) for device in devices] == [(0.5, 9.5, 1)] * 8
    assert len({device.cell for device in devices}) == 8


@pytest.mark.parametrize("change, match", [
    ({"stack": [1, 2, 1]}, "3 stacks for 2 branches"),
    ({"cascode": [True]}, "1 cascode flags for 2 branches"),
    ({"cascode": [True, False]}, "cascode_l"),
], ids=["stacks", "cascode_flags", "no_cascode_length"])
def test_request_that_does_not_fit_its_branches_fails(change, match):
    request = dict({"primitive": "mirror", "dev": "nfet_01v8", "ratio": [1, 3], "w": 2, "l": 8, "stack": 1,
                    "dummies": True}, **change)
    with pytest.raises(CompareError, match=match):
        compare.magic_devices("probe", request)


# script figure against KLayout

def test_script_figure_matches_gds_read_by_klayout(magic_run):
    run, _, measures = magic_run
    figures = measures[PROBE.cell]
    width, height = klayout_extent(str(run / f"{PROBE.cell}.gds"))
    print(f"script {figures['gds_width']} x {figures['gds_height']}, KLayout {width:.4f} x {height:.4f}, "
          f"Magic box {figures['box_width']} x {figures['box_height']}")
    assert abs(figures["gds_width"] - width) <= STEP_UM
    assert abs(figures["gds_height"] - height) <= STEP_UM


def test_resistor_row_matches_gds_read_by_klayout(magic_run):
    run, summary, measures = magic_run
    request = compare.REQUESTS[RESISTOR]
    (row,) = compare.compare_rows({RESISTOR: request}, {RESISTOR: summary}, measures)
    width, height = klayout_extent(str(run / f"{RESISTOR}.gds"))
    ohms = measures[RESISTOR]["ohms"]
    print(f"row {row.gds_area:.4f} um2, KLayout {width:.4f} x {height:.4f} = {width * height:.4f} um2, "
          f"Magic {ohms:.6g} ohm")
    print(row.note)
    assert row.devices == 1
    assert row.gds_area == pytest.approx(width * height, abs=STEP_UM * (width + height))
    assert row.ratio == pytest.approx(summary["area_um2"] / (width * height), rel=1e-3)

    # Twelve legs in parallel would read 144 times lower than in series.
    assert 0.5 < ohms / request["ohms"] < 1.5
    assert f"{ohms / 1e6:.3f} MOhm" in row.note


@pytest.mark.parametrize("order", ["left_first", "right_first"])
@pytest.mark.parametrize("precision", [1e-9, 5e-9])
def test_tcl_extent_matches_klayout(tclsh, tmp_path, order, precision):
    # place the shapes off centre, so each side of the box comes from a different shape
    left = gdstk.rectangle((-3.0, 1.0), (0.0, 2.5))
    right = gdstk.rectangle((1.0, -1.2), (5.5, 0.5), layer=1)
    cell = gdstk.Cell("offset")
    cell.add(*([left, right] if order == "left_first" else [right, left]))
    library = gdstk.Library(unit=1e-6, precision=precision)
    library.add(cell)
    path = str(tmp_path / "offset.gds")
    library.write_gds(path)

    result = tcl_extent(tclsh, path)
    assert result.returncode == 0, result.stderr
    width, height = (float(value) for value in result.stdout.split())
    expected = klayout_extent(path)
    print(f"Tcl {width} x {height}, KLayout {expected[0]} x {expected[1]}")
    assert (width, height) == pytest.approx((8.5, 3.7), abs=1e-9)
    assert (width, height) == pytest.approx(expected, abs=1e-9)


def test_tcl_extent_refuses_hierarchy(tclsh, tmp_path):
    child = gdstk.Cell("child")
    child.add(gdstk.rectangle((0, 0), (1, 1)))
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(child, (2, 0)))
    library = gdstk.Library()
    library.add(top, child)
    path = str(tmp_path / "hierarchy.gds")
    library.write_gds(path)

    result = tcl_extent(tclsh, path)
    assert result.returncode != 0
    assert "reference" in result.stderr


# failures

def test_missing_summary_fails(tmp_path):
    with pytest.raises(CompareError, match="missing"):
        compare.read_cell(str(tmp_path), "mirror_1_1_3", compare.REQUESTS["mirror_1_1_3"])


def test_summary_from_another_request_fails(tmp_path):
    request = dict(compare.REQUESTS["mirror_1_1_3"], stack=1)
    write_summary(str(tmp_path), "mirror_1_1_3", request)
    with pytest.raises(CompareError, match="stack"):
        compare.read_cell(str(tmp_path), "mirror_1_1_3", compare.REQUESTS["mirror_1_1_3"])


@pytest.mark.parametrize("name", ["nbias_nunits", "mirror_moscap"])
def test_goalbias_summary_of_a_new_cell_is_taken(tmp_path, name):
    # the case files are summaries that goalbias wrote
    shutil.copy(os.path.join(CASES, f"compare_{name}.json"), tmp_path / f"{name}.json")
    summary = compare.read_cell(str(tmp_path), name, compare.REQUESTS[name])
    assert summary["cell"] == name


@pytest.mark.parametrize("name, key, value", [
    ("nbias_nunits", "cascode_l", 0.5),
    ("nbias_nunits", "cascode", [True] * 8),
    ("nbias_nunits", "cascode", None),
    ("nbias_nunits", "stack", [1, 1, 1, 1, 1, 1, 1, 2]),
    ("nbias_nunits", "sources", "common"),
    ("nbias_nunits", "dummy_l", 0.15),
    ("mirror_moscap", "capacitor", None),
    ("mirror_moscap", "diode", True),
    ("mirror_moscap", "cascode_l", 0.6),
], ids=["cascode_l", "all_cascoded", "no_cascode", "stack_order", "sources", "dummy_l", "no_capacitor", "diode",
        "stray_cascode_l"])
def test_new_cell_summary_from_another_request_fails(tmp_path, name, key, value):
    with open(os.path.join(CASES, f"compare_{name}.json")) as handle:
        summary = json.load(handle)
    if value is None:
        del summary["request"][key]
    else:
        summary["request"][key] = value
    with open(tmp_path / f"{name}.json", "w") as handle:
        json.dump(summary, handle)
    with pytest.raises(CompareError, match=f"has {key} = "):
        compare.read_cell(str(tmp_path), name, compare.REQUESTS[name])


def test_capacitor_summary_for_a_mirror_fails(tmp_path):
    name = "mirror_1_8"
    write_summary(str(tmp_path), name, dict(compare.REQUESTS[name], capacitor=True))
    with pytest.raises(CompareError, match="has capacitor = True"):
        compare.read_cell(str(tmp_path), name, compare.REQUESTS[name])


@pytest.mark.parametrize("key, value", [("fold", 11), ("w", 0.69)])
def test_resistor_summary_from_another_request_fails(tmp_path, key, value):
    request = dict(compare.REQUESTS[RESISTOR], **{key: value})
    write_summary(str(tmp_path), RESISTOR, request)
    with pytest.raises(CompareError, match=f"has {key} = "):
        compare.read_cell(str(tmp_path), RESISTOR, compare.REQUESTS[RESISTOR])


@pytest.mark.parametrize("name", ["mirror_1_8", "mirror_1_8_bare"])
def test_summary_with_the_other_dummy_choice_fails(tmp_path, name):
    # the cells with and without dummies share every other key, so only this flag tells them apart
    request = compare.REQUESTS[name]
    write_summary(str(tmp_path), name, dict(request, dummies=not request["dummies"]))
    with pytest.raises(CompareError, match="has dummies = "):
        compare.read_cell(str(tmp_path), name, request)


def test_resistor_summary_without_leg_length_fails(tmp_path):
    write_summary(str(tmp_path), RESISTOR, compare.REQUESTS[RESISTOR], leg=None)
    with pytest.raises(CompareError, match="request l"):
        compare.read_cell(str(tmp_path), RESISTOR, compare.REQUESTS[RESISTOR])


def test_main_fails_on_missing_summary(tmp_path, capsys):
    assert compare.main(["--primitives", str(tmp_path), "--out", str(tmp_path / "compare")]) == 1
    captured = capsys.readouterr()
    assert "FAIL" in captured.err and "goalbias/Magic" not in captured.out


def test_main_fails_without_magic(tmp_path, capsys):
    for name, request in compare.REQUESTS.items():
        write_summary(str(tmp_path), name, request)
    status = compare.main(["--primitives", str(tmp_path), "--out", str(tmp_path / "compare"),
                           "--magic", str(tmp_path / "no_magic"), "--specs", SPECS])
    captured = capsys.readouterr()
    assert status == 1
    assert "not found" in captured.err and "goalbias/Magic" not in captured.out


@pytest.mark.parametrize("text", ["", "Magic 8.3 started\nmagic_devices: 1 devices written\n"],
                         ids=["empty", "no_device_line"])
def test_output_without_device_line_fails(text):
    with pytest.raises(CompareError, match="no parsable"):
        compare.parse_magic(text, [PROBE])


@pytest.mark.parametrize("text", [
    "magic_device cell=probe_nfet gds_width=5.85",
    line().replace("gds_height=2.9900", "gds_height=2.99x"),
    line().replace("gds_width=5.8500", "gds_width 5.8500"),
    line().replace("box_area=18.476000", "box_area=nan"),
    line().replace("gds_area=17.491500", "gds_area=20.000000"),
    line() + " gds_width=5.8500",
], ids=["truncated", "bad_number", "no_equals", "nan", "area_disagrees", "repeated_key"])
def test_garbled_line_fails(text):
    with pytest.raises(CompareError):
        compare.parse_magic(text, [PROBE])


def test_missing_device_fails():
    other = Device("probe_pfet", "sky130_fd_pr__pfet_01v8", 2.0, 8.0, 1)
    with pytest.raises(CompareError, match="probe_pfet"):
        compare.parse_magic(line(), [PROBE, other])


def test_device_drawn_otherwise_fails():
    with pytest.raises(CompareError, match="drew"):
        compare.parse_magic(line(nf="3"), [PROBE])


@pytest.mark.parametrize("first, second", [
    ((5.85, 2.99), (5.85, 2.99)),
    ((5.85, 2.99), (6.20, 3.40)),
    ((6.20, 3.40), (5.85, 2.99)),
], ids=["same_figures", "larger_second", "larger_first"])
def test_cell_printed_twice_fails(first, second):
    text = line(gds=first) + "\n" + line(gds=second)
    with pytest.raises(CompareError, match="probe_nfet twice"):
        compare.parse_magic(text, [PROBE])


def test_resistor_line_without_ohms_fails():
    device = Device(RESISTOR, XHIGH, 0.35, LEG_UM, 12)
    text = line(cell=RESISTOR, device=XHIGH, w="0.35", l=f"{LEG_UM:g}", nf="12")
    with pytest.raises(CompareError, match="lacks ohms"):
        compare.parse_magic(text, [device])
    assert compare.parse_magic(text + " ohms=1.884e+06", [device])[RESISTOR]["ohms"] == 1.884e6


def test_transistor_line_with_ohms_fails():
    with pytest.raises(CompareError, match="has ohms"):
        compare.parse_magic(line() + " ohms=1000", [PROBE])


def test_magic_exit_status_fails(tmp_path):
    magic = fake_magic(str(tmp_path), f"echo '{line()}'\nexit 1")
    with pytest.raises(CompareError, match="status 1"):
        compare.run_magic([PROBE], tmp_path / "run", os.devnull, magic=magic)


def test_silent_magic_fails(tmp_path):
    magic = fake_magic(str(tmp_path), "exit 0")
    output = compare.run_magic([PROBE], tmp_path / "run", os.devnull, magic=magic)
    with pytest.raises(CompareError, match="no parsable"):
        compare.parse_magic(output, [PROBE])


# choices between unequal values

@pytest.mark.parametrize("gds, box", [((5.0, 2.0), (6.0, 3.0)), ((6.0, 3.0), (5.0, 2.0))],
                         ids=["gds_smaller", "gds_larger"])
def test_ratio_uses_gds_figure(gds, box):
    name = "mirror_p_1_1_bare"
    request = compare.REQUESTS[name]
    devices = compare.magic_devices(name, request)
    output = "\n".join(line(cell=device.cell, device=device.device, w="2", l="8", nf=str(device.nf), gds=gds, box=box)
                       for device in devices)
    measures = compare.parse_magic(output, devices)
    summary = {"area_um2": 120.0, "width_um": 40.0, "height_um": 3.0}
    (row,) = compare.compare_rows({name: request}, {name: summary}, measures)
    assert row.gds_area == pytest.approx(2 * gds[0] * gds[1])
    assert row.box_area == pytest.approx(2 * box[0] * box[1])
    assert row.ratio == pytest.approx(120.0 / (2 * gds[0] * gds[1]))


@pytest.mark.parametrize("gds", [(5.85, 2.99), (2.99, 5.85)], ids=["wide", "tall"])
def test_parse_keeps_width_and_height(gds):
    figures = compare.parse_magic(line(gds=gds, box=(gds[1] + 1, gds[0] + 2)), [PROBE])[PROBE.cell]
    assert (figures["gds_width"], figures["gds_height"]) == gds
    assert (figures["box_width"], figures["box_height"]) == (gds[1] + 1, gds[0] + 2)


@pytest.mark.parametrize("width, height", [(40.0, 2.5), (2.5, 40.0)], ids=["wide", "tall"])
def test_aspect_is_width_over_height(tmp_path, width, height):
    name = "mirror_p_1_1_bare"
    write_summary(str(tmp_path), name, compare.REQUESTS[name], area=width * height, width=width, height=height)
    summary = compare.read_cell(str(tmp_path), name, compare.REQUESTS[name])
    row = compare.Row(request=name, area=summary["area_um2"], width=summary["width_um"],
                      height=summary["height_um"], devices=2, gds_area=80.0, box_area=90.0)
    assert row.aspect == pytest.approx(width / height)
    assert f"{width:.3f} x {height:.3f}" in compare.table([row])


# table columns

def test_table_puts_each_figure_under_its_heading():
    rows = [compare.Row(request="mirror_example", area=153.25, width=18.92, height=8.10, devices=6, gds_area=156.26,
                        box_area=164.05),
            compare.Row(request="res_example", area=412.60, width=61.5, height=6.71, devices=1, gds_area=388.45,
                        box_area=455.30)]
    text = compare.table(rows)
    print(text)
    assert table_columns(text.splitlines()) == [
        {"request": "mirror_example", "goalbias um2": "153.25", "W x H um": "18.920 x 8.100", "W/H": "2.34",
         "Magic devices": "6", "Magic GDS um2": "156.26", "Magic box um2": "164.05", "goalbias/Magic GDS": "0.98"},
        {"request": "res_example", "goalbias um2": "412.60", "W x H um": "61.500 x 6.710", "W/H": "9.17",
         "Magic devices": "1", "Magic GDS um2": "388.45", "Magic box um2": "455.30", "goalbias/Magic GDS": "1.06"},
    ]


# main with a stand-in Magic

def run_main(tmp_path, monkeypatch, body, specs=SPECS, chosen=OWN_WITHIN):
    primitives = tmp_path / "primitives"
    primitives.mkdir()
    areas = write_summaries(str(primitives), chosen)
    monkeypatch.setenv("PDK_ROOT", magicrc_root(str(tmp_path / "pdk")))
    magic = fake_magic(str(tmp_path), body)
    status = compare.main(["--magic", magic, "--primitives", str(primitives), "--out", str(tmp_path / "compare"),
                           "--specs", specs])
    return status, areas


def test_main_prints_a_row_for_each_request(tmp_path, monkeypatch, capsys):
    status, areas = run_main(tmp_path, monkeypatch, STAND_IN)
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    assert status == 0, captured.err

    lines = captured.out.splitlines()
    (start,) = [index for index, text in enumerate(lines) if text.split()[:1] == ["request"]]
    columns = table_columns(lines[start:start + 1 + len(compare.REQUESTS)])
    assert [cells["request"] for cells in columns] == list(compare.REQUESTS)
    for cells, (name, request) in zip(columns, compare.REQUESTS.items()):
        summary = {"request": {"l": LEG_UM}}
        devices = len(compare.magic_devices(name, request, summary))
        assert cells["goalbias um2"] == f"{areas[name]:.2f}"
        assert cells["Magic devices"] == str(devices)
        assert cells["Magic GDS um2"] == f"{devices * STAND_IN_GDS_UM2:.2f}"


def test_main_fails_on_cell_printed_twice(tmp_path, monkeypatch, capsys):
    repeat = ('head -n 1 "$MAGIC_DEVICES_DIR/devices.txt" | '
              'while read cell device w l nf; do emit "$cell" "$device" "$w" "$l" "$nf"; done')
    status, _ = run_main(tmp_path, monkeypatch, STAND_IN + repeat)
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    assert status == 1
    assert "twice" in captured.err and "goalbias/Magic" not in captured.out


def test_magic_table_rows_print_as_before():
    rows = [compare.Row(request="mirror_1_1_3", area=90.882, width=11.22, height=8.1, devices=6, gds_area=120.5,
                        box_area=131.25),
            compare.Row(request="res_divider", area=412.6, width=61.5, height=6.71, devices=1, gds_area=388.45,
                        box_area=455.3)]
    assert compare.table(rows) == (
        "request       goalbias um2        W x H um   W/H  Magic devices  Magic GDS um2  Magic box um2  goalbias/Magic GDS\n"
        "mirror_1_1_3         90.88  11.220 x 8.100  1.39              6         120.50         131.25                0.75\n"
        "res_divider         412.60  61.500 x 6.710  9.17              1         388.45         455.30                1.06")


# own area rows

def test_own_area_rows_of_the_project():
    specs = compare.own_area_specs(REAL_SPECS)
    print(specs)
    assert [(spec, cell) for spec, cell, _ in specs] == [
        ("nbias_nunits_area", "nbias_nunits"), ("nbias_punits_area", "nbias_punits"),
        ("nbias_ndiode_area", "nbias_ndiode"), ("mirror_moscap_area", "mirror_moscap"),
        ("mirror_wide_fingers_area", "mirror_wide_fingers")]


def test_own_area_rows_leave_out_magic_rows_and_other_figures():
    assert compare.own_area_specs(SPECS) == [("nbias_ndiode_area", "nbias_ndiode", 104.2),
                                             ("mirror_moscap_area", "mirror_moscap", 300.5)]


def own_lines(text):
    lines = text.splitlines()
    (start,) = [index for index, line in enumerate(lines) if line.split()[:1] == ["spec"]]
    return table_columns(lines[start:start + 3])


@pytest.mark.parametrize("diode, moscap, over", [
    (104.2, 300.51, "mirror_moscap_area"),
    (104.21, 300.5, "nbias_ndiode_area"),
], ids=["moscap_past", "diode_past"])
def test_own_area_just_past_and_at_the_limit(tmp_path, monkeypatch, capsys, diode, moscap, over):
    status, _ = run_main(tmp_path, monkeypatch, STAND_IN, chosen={"nbias_ndiode": diode, "mirror_moscap": moscap})
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    assert status == 1
    assert f"FAIL {over}" in captured.err and captured.err.count("FAIL") == 1

    # the table still prints, with the margin of each row
    rows = {cells["spec"]: cells for cells in own_lines(captured.out)}
    assert set(rows) == {"nbias_ndiode_area", "mirror_moscap_area"}
    for spec, cells in rows.items():
        if spec == over:
            assert (cells["margin um2"], cells["result"]) == ("-0.01", "over")
        else:
            assert (cells["margin um2"], cells["margin"], cells["result"]) == ("0.00", "0.0 %", "within")


def test_main_prints_own_area_rows(tmp_path, monkeypatch, capsys):
    status, _ = run_main(tmp_path, monkeypatch, STAND_IN)
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    assert status == 0, captured.err
    assert own_lines(captured.out) == [
        {"spec": "nbias_ndiode_area", "cell": "nbias_ndiode", "goalbias um2": "99.19", "W x H um": "38.000 x 4.000",
         "W/H": "9.50", "max um2": "104.2", "margin um2": "5.01", "margin": "4.8 %", "result": "within"},
        {"spec": "mirror_moscap_area", "cell": "mirror_moscap", "goalbias um2": "286.23",
         "W x H um": "39.000 x 4.000", "W/H": "9.75", "max um2": "300.5", "margin um2": "14.27", "margin": "4.7 %",
         "result": "within"},
    ]


@pytest.mark.parametrize("case, match", [
    ("compare_specs_garbled.toml", "unreadable"),
    ("compare_specs_text_max.toml", "max = '104.2'"),
    ("compare_specs_magic_only.toml", "no own area row"),
    ("compare_specs_none.toml", "missing"),
], ids=["garbled", "text_max", "magic_only", "missing"])
def test_unreadable_specs_fail(case, match):
    with pytest.raises(CompareError, match=match):
        compare.own_area_specs(os.path.join(CASES, case))


@pytest.mark.parametrize("case", ["compare_specs_garbled.toml", "compare_specs_no_summary.toml"],
                         ids=["garbled", "no_summary"])
def test_main_fails_on_own_area_input(tmp_path, monkeypatch, capsys, case):
    status, _ = run_main(tmp_path, monkeypatch, STAND_IN, specs=os.path.join(CASES, case))
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    assert status == 1
    assert "FAIL" in captured.err
    assert "goalbias/Magic" not in captured.out and "margin" not in captured.out
    assert not os.path.isdir(tmp_path / "compare"), "Magic ran although the own area rows could not be read"


@pytest.mark.parametrize("value", ["n/a", None, -5.0], ids=["text", "null", "negative"])
def test_own_summary_with_unreadable_area_fails(tmp_path, value):
    with open(os.path.join(CASES, "compare_mirror_moscap.json")) as handle:
        summary = json.load(handle)
    summary["area_um2"] = value
    with open(tmp_path / "mirror_moscap.json", "w") as handle:
        json.dump(summary, handle)
    with pytest.raises(CompareError, match="mirror_moscap summary area_um2"):
        compare.own_area_rows(str(tmp_path), [("mirror_moscap_area", "mirror_moscap", 300.5)])


def test_own_summary_missing_fails(tmp_path):
    with pytest.raises(CompareError, match="mirror_absent_area: .*missing"):
        compare.own_area_rows(str(tmp_path), [("mirror_absent_area", "mirror_absent", 120.0)])
