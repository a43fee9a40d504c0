# Mirror outline, tap reach and length of diffusion

import json

import pytest

import goalbias
from goalbias import lod
from goalbias.errors import CheckError
from goalbias.draw import Box
from goalbias.primitives import mirror_order as order
from goalbias.primitives.mirror_order import Arrangement, Unit
from goalbias.primitives.mirror_rows import REACH, reach
from goalbias.tech import LAYERS

SIDES = (-15.0, 15.0)


# reach from a diffusion box to the nearest tap contact

def test_reach_is_half_the_span_between_side_contacts():
    box = Box(-2.0, -1.0, 2.0, 1.0)
    assert reach(box, SIDES, [-40.0, 40.0]) == pytest.approx(15.0)


@pytest.mark.parametrize("sides, expected", [((-3.0, 20.0), 11.5), ((-10.0, 13.0), 11.5), ((-20.0, 3.0), 3.0)],
                         ids=["far-right", "far-left", "middle-outside"])
def test_reach_takes_the_middle_of_an_off_centre_box(sides, expected):
    # contacts at -3 and 20 meet at 8.5, inside the box, 11.5 from each; at -20 and 3 they
    # meet at -8.5, left of the box, so its left end is the farthest point, 3 from the right
    box = Box(0.0, 0.0, 10.0, 1.0)
    assert reach(box, sides, [-40.0, 40.0]) == pytest.approx(expected)


@pytest.mark.parametrize("edges", [[-2.0, 30.0], [30.0, -2.0]], ids=["bottom-first", "top-first"])
def test_reach_takes_the_nearer_contact_row(edges):
    # a row from y = 0 to 1: its top edge is 3 from the bottom contacts and 29 from the top ones
    box = Box(-20.0, 0.0, 20.0, 1.0)
    assert reach(box, (-100.0, 100.0), edges) == pytest.approx(3.0)


def test_reach_finds_the_middle_between_two_contact_rows():
    box = Box(-20.0, -10.0, 20.0, 10.0)
    assert reach(box, (-100.0, 100.0), [-12.0, 12.0]) == pytest.approx(12.0)


def tap_contact_reach(path, name):
    """Least growth of the tap contacts, in 5 nm steps, that covers every diffusion; read afresh with KLayout."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)

    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()

    diff = region("diff")
    contacts = region("licon") & region("tap")
    assert not diff.is_empty() and not contacts.is_empty()
    low, high = 0, int(30 / layout.dbu)
    while high - low > 5:
        middle = (low + high) // 2
        if (diff - contacts.sized(middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu


@pytest.fixture(scope="module")
def reach_cell(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reach")
    cell = goalbias.mirror("nfet_01v8", ratio=[1, 22], w=1, l=6.85, stack=2, rows=23, dummy_l=6.85, name="reach")
    cell.write(str(folder / "reach.gds"))
    return folder, cell


def test_reported_reach_matches_hand_calculation(reach_cell):
    # rows of 0.25 + 6.85 + 0.28 + 6.85 + 0.21 + 6.85 + 0.28 + 6.85 + 0.25 = 28.67 um, 0.27 um from the
    # ring, whose contacts lie 0.13 um inside it: 28.67 / 2 + 0.27 + 0.13 = 14.735 um
    _, cell = reach_cell
    assert cell.report["tap_reach_um"] == pytest.approx(14.735, abs=1e-3)
    assert 14.6 <= cell.report["tap_reach_um"] <= 14.9
    assert cell.report["groups"] == 1


def test_reported_reach_matches_drawn_contacts(reach_cell):
    folder, cell = reach_cell
    measured = tap_contact_reach(folder / "reach.gds", "reach")
    print(f"reach: reported {cell.report['tap_reach_um']} um, measured {measured:.3f} um")
    assert measured == pytest.approx(cell.report["tap_reach_um"], abs=0.01)


@pytest.mark.parametrize("l, groups", [(6.9, 1), (6.95, 2)], ids=["within", "past"])
def test_inner_tap_strip_starts_just_past_the_reach(l, groups):
    # rows of 4 l + 1.27 um with dummies as long as the gates: 14.835 um of reach at l = 6.9, and 14.935 um at l = 6.95
    cell = goalbias.mirror("nfet_01v8", ratio=[1, 22], w=1, l=l, stack=2, rows=23, dummy_l=l)
    assert cell.report["groups"] == groups
    assert cell.report["tap_reach_um"] <= REACH


def test_inner_tap_strip_reach_matches_drawn_contacts(tmp_path):
    cell = goalbias.mirror("nfet_01v8", ratio=[1, 22], w=1, l=6.95, stack=2, rows=23, dummy_l=6.95, name="split")
    cell.write(str(tmp_path / "split.gds"))
    assert tap_contact_reach(tmp_path / "split.gds", "split") == pytest.approx(cell.report["tap_reach_um"], abs=0.01)


# outline

@pytest.mark.parametrize("request_", [
    dict(dev="nfet_01v8", ratio=[1, 1, 3], w=1, l=4, stack=2),
    dict(dev="nfet_01v8", ratio=[1, 8], w=2, l=8, dummies=False),
    dict(dev="pfet_01v8", ratio=[2, 3, 1], w=1, l=0.5, stack=[1, 2, 3], sources="separate"),
], ids=["example", "bare-1-8", "mixed-stacks"])
def test_rows_hold_one_or_two_units_and_are_full(request_):
    cell = goalbias.mirror(**request_)
    rows = cell.report["rows"]
    assert all(len(row) == len(rows[0]) <= 2 and "." not in row for row in rows)


def test_long_stack_folds_across_two_rows():
    cell = goalbias.mirror("nfet_01v8", ratio=[1, 1], w=2, l=16, stack=2)
    assert cell.report["rows"] == ["A", "A", "B", "B"]
    assert cell.report["gates_per_slot"] == 1
    active = [device for device in cell.devices if device["nets"][1] == "G"]
    inner = [net for device in active for net in (device["nets"][0], device["nets"][2]) if net.startswith("i")]
    assert sorted(set(inner)) == ["i0_1", "i1_1"] and len(inner) == 4
    print(f"long stack: aspect {cell.report['aspect']}")


def test_dummy_gates_sit_on_the_ring_net():
    cell = goalbias.mirror("nfet_01v8", ratio=[1, 1, 3], w=1, l=4, stack=2)
    dummies = [device for device in cell.devices if device["nets"][1] != "G"]
    assert len(dummies) == 2 * len(cell.report["rows"])
    assert all(device["nets"][1] == "B" and device["nets"][2].startswith("f") for device in dummies)


# length of diffusion on the example

@pytest.fixture(scope="module")
def example(tmp_path_factory):
    folder = tmp_path_factory.mktemp("example")
    cell = goalbias.mirror("nfet_01v8", ratio=[1, 1, 3], w=1, l=4, stack=2, name="example")
    cell.write(str(folder / "example.gds"))
    return folder, cell


def test_first_gate_of_a_stack_matches_hand_calculation(example):
    # each row is 0.25 floating, a 0.15 um dummy, a 0.28 um contact column, gates of 4 um 0.21 um apart,
    # a column, a dummy and 0.25 um: 9.57 um. The first active gate starts at 0.25 + 0.15 + 0.28 = 0.68 um,
    # so sa = 0.68 um and sb = 9.57 - 0.68 - 4 = 4.89 um.
    folder, cell = example
    gates = lod.measure(str(folder / "example.gds"), "example")
    boxes = json.loads((folder / "example.json").read_text())["gates"]
    first = next(device for device in cell.devices if device["nets"][1] == "G")
    gate = next(gate for gate in gates if all(abs(a - b) < 1e-6 for a, b in zip(gate.box, boxes[first["name"]])))
    assert sorted((gate.sa, gate.sb)) == pytest.approx([0.68, 4.89], abs=1e-6)


def test_every_unit_of_the_example_sees_the_same_surroundings(example, tmp_path):
    folder, _ = example
    assert lod.run("example", str(folder), str(tmp_path / "example.spice")) == []


# like surroundings in every row

def two_rows(top, bottom):
    """Four units of stack 2 in two rows of two slots, every unit's first terminal given in snake order."""
    units = [Unit(0, 2, 0), Unit(0, 2, 1), Unit(2, 2, 2), Unit(4, 2, 3)]
    arrangement = Arrangement(2, 2, 2, units)
    occupant = [[(0, 0), (1, 0)], [(3, 0), (2, 0)]] if top else [[(2, 0), (3, 0)], [(1, 0), (0, 0)]]
    return arrangement, occupant


@pytest.mark.parametrize("top", [True, False], ids=["shared-drain-row-first", "shared-drain-row-last"])
def test_rows_of_opposite_orientation_are_counted(top):
    # S D S in the row of branch A, D S D in the other: both stack places sit at the row end in one row
    # and beside the middle column in the other
    arrangement, occupant = two_rows(top, None)
    mixed = ["S", "D", "D", "S"] if top else ["D", "S", "S", "D"]
    alike = ["D", "S", "D", "S"] if top else ["S", "D", "S", "D"]
    assert order.lod_mismatches(arrangement, mixed, occupant) == 2
    assert order.lod_mismatches(arrangement, alike, occupant) == 0


def test_orientation_takes_like_rows_when_they_exist():
    units = [Unit(0, 2, 0), Unit(0, 2, 1), Unit(2, 2, 2), Unit(4, 2, 3)]
    result = order.evaluate(Arrangement(2, 2, 2, units), "common", False, 1.0, 1.0)
    assert result.violations == result.mismatches == 0
    assert [row[0] for row in result.columns] == ["D1", "D5"] and [row[1] for row in result.columns] == ["S", "S"]


@pytest.mark.parametrize("w, l", [(2.345, 3.585), (2.0, 4.0)], ids=["odd-sizes", "even-sizes"])
@pytest.mark.parametrize("ratio", [[4, 3, 1, 1, 1], [5, 3, 1, 1]], ids=["sweep-odd-15", "5-3-1-1"])
def test_mirror_of_shared_drain_and_shared_source_rows_sees_like_surroundings(ratio, w, l, tmp_path):
    # sweep_odd_15's rows AA and BB once shared a drain and the rest a source; since the unit order gained its third
    # start it draws every row around a source, and 5:3:1:1 gives rows of both kinds
    cell = goalbias.mirror("pfet_01v8", ratio=ratio, w=w, l=l, stack=2, dummies=False, name="rows")
    cell.write(str(tmp_path / "rows.gds"))
    rows = cell.report["rows"]
    print(f"{ratio}: rows {rows}")
    if ratio[0] == 5:
        assert "AA" in rows and any(row[0] != row[1] for row in rows)
    assert lod.run("rows", str(tmp_path), str(tmp_path / "rows_lod.spice")) == []


# carrying sa and sb to an extracted netlist

REQUEST = """.subckt m G S D B
XM1 S G a B sky130_fd_pr__nfet_01v8 L=4 W=1 sa=1 sb=2
XM2 a G D B sky130_fd_pr__nfet_01v8 L=4 W=1 sa=2 sb=1
XM3 S B f1 B sky130_fd_pr__nfet_01v8 L=4 W=1 sa=0.25 sb=9
.ends m
"""

EXTRACTED = """* extracted
.subckt m G S D B
X0 D G net_1 B sky130_fd_pr__nfet_01v8 ad=0.1 w=1 l=4
X1 f B S B sky130_fd_pr__nfet_01v8 w=1 l=4
X2 net_1 G S B sky130_fd_pr__nfet_01v8 w=1 l=4
Cw0 B G 1e-15
.ends m
"""


def test_transfer_puts_each_twins_pair_on_the_extracted_device():
    out = lod.transfer(EXTRACTED, REQUEST)
    lines = {line.split()[0]: line for line in out.splitlines() if line.startswith("X")}
    assert lines["X0"].endswith("sa=1 sb=2")
    assert lines["X1"].endswith("sa=0.25 sb=9")
    assert lines["X2"].endswith("sa=1 sb=2")
    assert "Cw0 B G 1e-15" in out


def test_transfer_fails_when_twins_differ():
    # M1 and M2 mirror each other about the inner node, and so cannot be told apart
    request = REQUEST.replace("XM2 a G D B", "XM2 a G S B").replace("sa=2 sb=1", "sa=3 sb=1")
    extracted = EXTRACTED.replace("X0 D G net_1 B", "X0 S G net_1 B")
    with pytest.raises(CheckError, match="differ in sa and sb"):
        lod.transfer(extracted, request)


@pytest.mark.parametrize("old, new, message", [
    ("X1 f B S B", "X1 f G S B", "no twin"),
    (".subckt m G S D B", ".subckt m G S D", "ports"),
    ("X2 net_1 G S B sky130_fd_pr__nfet_01v8 w=1 l=4\n", "", "transistors"),
    ("w=1 l=4\nCw0", "l=4\nCw0", "no w"),
], ids=["no-twin", "ports", "count", "no-width"])
def test_transfer_fails_on_a_netlist_that_does_not_match(old, new, message):
    with pytest.raises(CheckError, match=message):
        lod.transfer(EXTRACTED.replace(old, new), REQUEST)


# dummy gate length

def dummies_of(cell):
    return [device for device in cell.devices if device["nets"][1] == "B"]


def test_dummies_default_to_the_shortest_gate():
    cell = goalbias.mirror("nfet_01v8", ratio=[1, 8], w=2, l=8)
    print(f"dummy length: default {cell.request['dummy_l']} um")
    assert cell.request["dummy_l"] == 0.15
    assert {device["params"]["L"] for device in dummies_of(cell)} == {0.15}
    assert {device["params"]["L"] for device in cell.devices if device["nets"][1] == "G"} == {8.0}


@pytest.mark.parametrize("dummy_l", [0.15, 1.5, 8.0], ids=["shortest", "between", "as-long-as-l"])
def test_netlist_writes_each_dummy_at_its_drawn_length(dummy_l):
    cell = goalbias.mirror("pfet_01v8", ratio=[1, 1], w=2, l=8, dummy_l=dummy_l)
    lengths = {round(device["gate"].width, 6) for device in dummies_of(cell)}
    assert lengths == {dummy_l}
    assert f"L={dummy_l:g} W=2" in cell.spice_text()


def test_row_grows_by_twice_the_dummy_length():
    # one row of a pfet 1:1 holds both units, so each step of dummy_l widens the cell twice
    short = goalbias.mirror("pfet_01v8", ratio=[1, 1], w=2, l=8)
    long = goalbias.mirror("pfet_01v8", ratio=[1, 1], w=2, l=8, dummy_l=8)
    assert long.bbox().width - short.bbox().width == pytest.approx(2 * (8 - 0.15), abs=1e-6)
    assert long.bbox().height == pytest.approx(short.bbox().height)


def test_short_gate_takes_a_dummy_no_longer_than_itself():
    cell = goalbias.mirror("nfet_01v8", ratio=[1, 1], w=1, l=0.15)
    assert cell.request["dummy_l"] == 0.15


@pytest.mark.parametrize("changes, allowed", [
    (dict(dummy_l=8.005), "at most l = 8 um"),
    (dict(dummy_l=0.145), "at least 0.15 um"),
    (dict(dummy_l=1.003), "on the 5 nm grid"),
    (dict(dummy_l=float("nan")), "a finite number"),
    (dict(dummy_l=1.0, dummies=False), "left out when dummies is false"),
], ids=["past-l", "under-kit", "off-grid", "nan", "without-dummies"])
def test_bad_dummy_length_is_refused(changes, allowed):
    with pytest.raises(goalbias.RequestError) as refusal:
        goalbias.mirror("nfet_01v8", ratio=[1, 8], w=2, l=8, **changes)
    assert refusal.value.parameter == "dummy_l"
    assert allowed in str(refusal.value)


def test_dummy_length_at_l_is_accepted():
    assert goalbias.mirror("nfet_01v8", ratio=[1, 8], w=2, l=8, dummy_l=8).request["dummy_l"] == 8


def test_pair_takes_a_dummy_length():
    cell = goalbias.pair("nfet_01v8", w=1, l=2, units=[1, 2], dummy_l=0.5)
    assert {device["params"]["L"] for device in dummies_of(cell)} == {0.5}
    assert cell.name.endswith("_d0p5")
    with pytest.raises(goalbias.RequestError, match="at most l = 2 um"):
        goalbias.pair("nfet_01v8", w=1, l=2, dummy_l=2.5)


def test_default_name_tells_dummy_lengths_apart():
    names = {goalbias.mirror("nfet_01v8", ratio=[1, 1], w=1, l=4, **extra).name
             for extra in (dict(), dict(dummy_l=0.15), dict(dummy_l=4), dict(dummies=False))}
    assert names == {"mirror_nfet_1x1_w1_l4_s1", "mirror_nfet_1x1_w1_l4_s1_d4", "mirror_nfet_1x1_w1_l4_s1_nodummies"}


def test_command_line_takes_the_dummy_length(tmp_path):
    import subprocess
    import sys

    base = [sys.executable, "-m", "goalbias.cli", "mirror", "--dev", "nfet_01v8", "--ratio", "1:1", "--w", "1",
            "--l", "4"]
    result = subprocess.run(base + ["--dummy-l", "2", "-o", str(tmp_path / "m.gds")], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    summary = json.loads((tmp_path / "m.json").read_text())
    assert summary["request"]["dummy_l"] == 2
    assert "L=2 W=1" in (tmp_path / "m.spice").read_text()

    result = subprocess.run(base + ["--dummy-l", "4.5", "-o", str(tmp_path / "n.gds")], capture_output=True, text=True)
    assert result.returncode == 2
    assert "refused: dummy_l = 4.5 is not allowed; dummy_l must be at most l = 4 um" in result.stderr
    assert not (tmp_path / "n.gds").exists()
