# Length-of-diffusion tests

import json
import os
import re
import shutil
import subprocess

import gdstk
import pytest

from goalbias import grid, lod
from goalbias.errors import CheckError
from goalbias.tech import LAYERS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "lod_case"
CAP = 0.13


def write_gds(path, diff=(), poly=(), tap=(), polygons=()):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(CELL)
    for layer, boxes in (("diff", diff), ("poly", poly), ("tap", tap)):
        number, datatype = LAYERS[layer]
        for x0, y0, x1, y1 in boxes:
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    for layer, points in polygons:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.Polygon(points, layer=number, datatype=datatype))
    library.write_gds(str(path))
    return str(path)


def finger(x0, x1, y0, y1):
    """Poly across a strip from y0 to y1, with its end caps."""
    return (x0, y0 - CAP, x1, y1 + CAP)


# strip of three gates at y 0 to 0.5, with a tap butted on its right end
STRIP = (0.0, 0.0, 13.41, 0.5)
STRIP_GATES = [(0.285, 4.285), (4.495, 8.495), (9.125, 13.125)]

# strip broken after 5 um, one gate on each island, fingers joined by a poly bar below
BROKEN = [(0.0, 3.0, 5.0, 3.5), (5.27, 3.0, 10.0, 3.5)]
BROKEN_GATES = [(0.285, 4.285), (5.555, 9.555)]
BAR = (0.285, 2.5, 9.555, 3.0 - CAP)


def sample(tmp_path):
    return write_gds(tmp_path / "sample.gds",
                     diff=[STRIP] + BROKEN,
                     poly=[finger(x0, x1, 0.0, 0.5) for x0, x1 in STRIP_GATES]
                     + [finger(x0, x1, 3.0, 3.5) for x0, x1 in BROKEN_GATES] + [BAR],
                     tap=[(13.41, 0.0, 13.75, 0.5)])


def by_box(gates):
    return {gate.box: (gate.sa, gate.sb) for gate in gates}


# measure

def test_three_gates_on_one_strip(tmp_path):
    found = by_box(lod.measure(sample(tmp_path), CELL))
    print("strip gates:", found)

    # middle gate by hand: sa = 4.495 - 0 = 4.495, sb = 13.41 - 8.495 = 4.915
    assert found[(4.495, 0.0, 8.495, 0.5)] == pytest.approx((4.495, 4.915))
    assert found[(0.285, 0.0, 4.285, 0.5)] == pytest.approx((0.285, 9.125))
    assert found[(9.125, 0.0, 13.125, 0.5)] == pytest.approx((9.125, 0.285))


def test_break_ends_the_island(tmp_path):
    found = by_box(lod.measure(sample(tmp_path), CELL))
    print("broken strip gates:", found)
    assert found[(0.285, 3.0, 4.285, 3.5)] == pytest.approx((0.285, 0.715))
    assert found[(5.555, 3.0, 9.555, 3.5)] == pytest.approx((0.285, 0.445))
    assert len(found) == 5


def test_island_is_read_within_the_gate_row(tmp_path):
    # a tab above the strip reaches further left, outside the gate's y span
    island = [(2, 0), (10, 0), (10, 0.5), (3, 0.5), (3, 2), (0, 2), (0, 0.5), (2, 0.5)]
    path = write_gds(tmp_path / "tab.gds", polygons=[("diff", island)], poly=[finger(4, 5, 0, 0.5)])
    (gate,) = lod.measure(path, CELL)
    print("gate beside a tab:", gate)
    assert (gate.sa, gate.sb) == pytest.approx((2.0, 5.0))


def test_missing_file_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        lod.measure(str(tmp_path / "none.gds"), CELL)


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "junk.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(CheckError, match="unreadable"):
        lod.measure(str(path), CELL)


@pytest.mark.parametrize("poly", [[], [(0, 1, 5, 2)]], ids=["no poly", "poly beside diff"])
def test_layout_without_gate_fails(tmp_path, poly):
    path = write_gds(tmp_path / "bare.gds", diff=[(0, 0, 5, 0.5)], poly=poly)
    with pytest.raises(CheckError, match="no gate"):
        lod.measure(path, CELL)


BAD_GATES = {
    "poly along x": ([(0, 0, 0.5, 10)], [(-CAP, 4, 0.5 + CAP, 5)], "top to bottom"),
    "poly ends on diff": ([(0, 0, 10, 0.5)], [(4, -CAP, 5, 0.3)], "top to bottom"),
    "notched gate": ([(0, 0, 10, 0.5)], [finger(4, 5, 0, 0.5), (5, 0.1, 6, 0.3)], "not a rectangle"),
    "no diff beyond": ([(0, 0, 5, 0.5)], [finger(4, 6, 0, 0.5)], "no diffusion on one side"),
}


@pytest.mark.parametrize("case", sorted(BAD_GATES))
def test_gate_that_is_not_a_plain_crossing_fails(tmp_path, case):
    diff, poly, message = BAD_GATES[case]
    path = write_gds(tmp_path / "bad.gds", diff=diff, poly=poly)
    with pytest.raises(CheckError, match=message):
        lod.measure(path, CELL)


# annotate

NETLIST = """* lod_case, written by goalbias from the request
.subckt lod_case G S D2 B
XM1 S G n1 B sky130_fd_pr__nfet_01v8 L=4 W=0.5
XM2 n1 G D2 B sky130_fd_pr__nfet_01v8 L=4 W=0.5
XM3 D2 G S B sky130_fd_pr__nfet_01v8 L=4 W=0.5
XM4 S G D2 B sky130_fd_pr__nfet_01v8 L=4 W=0.5
XM5 D2 G S B sky130_fd_pr__nfet_01v8 L=4 W=0.5
.ends lod_case
"""


def positions():
    boxes = [(x0, 0.0, x1, 0.5) for x0, x1 in STRIP_GATES] + [(x0, 3.0, x1, 3.5) for x0, x1 in BROKEN_GATES]
    return {f"M{index + 1}": list(box) for index, box in enumerate(boxes)}


def annotated_values(text):
    return {match[0]: (float(match[1]), float(match[2]))
            for match in re.findall(r"^X(M\d+) .* sa=(\S+) sb=(\S+)$", text, re.M)}


def test_annotate_adds_sa_and_sb(tmp_path):
    text = lod.annotate(NETLIST, positions(), lod.measure(sample(tmp_path), CELL))
    print(text)
    assert annotated_values(text) == {"M1": (0.285, 9.125), "M2": (4.495, 4.915), "M3": (9.125, 0.285),
                                      "M4": (0.285, 0.715), "M5": (0.285, 0.445)}
    assert "XM2 n1 G D2 B sky130_fd_pr__nfet_01v8 L=4 W=0.5 sa=4.495 sb=4.915\n" in text
    assert text.startswith("* lod_case") and ".ends lod_case\n" in text


@pytest.mark.parametrize("shift, fails", [(0.004, False), (0.006, True)], ids=["within", "past"])
def test_gate_box_matches_within_one_grid_step(tmp_path, shift, fails):
    boxes = positions()
    boxes["M2"] = [value + shift for value in boxes["M2"]]
    gates = lod.measure(sample(tmp_path), CELL)
    if fails:
        with pytest.raises(CheckError, match="M2: no gate drawn"):
            lod.annotate(NETLIST, boxes, gates)
    else:
        assert annotated_values(lod.annotate(NETLIST, boxes, gates))["M2"] == (4.495, 4.915)


def test_device_without_gate_fails(tmp_path):
    boxes = positions()
    boxes["M4"] = [20.0, 0.0, 24.0, 0.5]
    with pytest.raises(CheckError, match="M4: no gate drawn"):
        lod.annotate(NETLIST, boxes, lod.measure(sample(tmp_path), CELL))


def test_gate_matched_twice_fails(tmp_path):
    boxes = positions()
    boxes["M5"] = boxes["M4"]
    with pytest.raises(CheckError, match="both match"):
        lod.annotate(NETLIST, boxes, lod.measure(sample(tmp_path), CELL))


def test_missing_gate_box_fails(tmp_path):
    boxes = positions()
    del boxes["M3"]
    with pytest.raises(CheckError, match="M3: no gate box recorded"):
        lod.annotate(NETLIST, boxes, lod.measure(sample(tmp_path), CELL))


def test_drawn_gate_without_device_fails(tmp_path):
    netlist = NETLIST.replace("XM5 D2 G S B sky130_fd_pr__nfet_01v8 L=4 W=0.5\n", "")
    boxes = positions()
    del boxes["M5"]
    with pytest.raises(CheckError, match="1 drawn gates match no device"):
        lod.annotate(netlist, boxes, lod.measure(sample(tmp_path), CELL))


def test_gate_box_of_unknown_device_fails(tmp_path):
    boxes = positions()
    boxes["M9"] = [50.0, 0.0, 54.0, 0.5]
    with pytest.raises(CheckError, match="not in the netlist: M9"):
        lod.annotate(NETLIST, boxes, lod.measure(sample(tmp_path), CELL))


UNREADABLE = {
    "three nets": "XM3 D2 G S sky130_fd_pr__nfet_01v8 L=4 W=0.5",
    "word after parameters": "XM3 D2 G S B sky130_fd_pr__nfet_01v8 L=4 W=0.5 fast",
    "empty value": "XM3 D2 G S B sky130_fd_pr__nfet_01v8 L=4 W=",
    "continuation": "+ nf=2",
    "bare element": "M3 D2 G S B nmos L=4 W=0.5",
    "annotated before": "XM3 D2 G S B sky130_fd_pr__nfet_01v8 L=4 W=0.5 sa=1 sb=1",
}


@pytest.mark.parametrize("case", sorted(UNREADABLE))
def test_unreadable_netlist_line_fails(tmp_path, case):
    netlist = NETLIST.replace("XM3 D2 G S B sky130_fd_pr__nfet_01v8 L=4 W=0.5", UNREADABLE[case])
    with pytest.raises(CheckError):
        lod.annotate(netlist, positions(), lod.measure(sample(tmp_path), CELL))


def test_netlist_without_subckt_fails(tmp_path):
    netlist = NETLIST.replace(".subckt lod_case G S D2 B\n", "")
    with pytest.raises(CheckError, match="no .subckt"):
        lod.annotate(netlist, positions(), lod.measure(sample(tmp_path), CELL))


# same surroundings

PORTS = ["G", "S", "D2", "D3", "B"]


def unit(first, drain, inner, outer, next_to_drain):
    """Two stack-2 halves around a drain, given the sa and sb of the outer gate and of the gate next to the drain."""
    names = [f"M{first + index}" for index in range(4)]
    nets = [("S", "G", inner + "a"), (inner + "a", "G", drain), (drain, "G", inner + "b"), (inner + "b", "G", "S")]
    values = [outer, next_to_drain, next_to_drain[::-1], outer[::-1]]
    return [{"name": name, "nets": list(net) + ["B"], "sa": sa, "sb": sb}
            for name, net, (sa, sb) in zip(names, nets, values)]


def mirror_units(third_outer=(4.775, 6.985)):
    return (unit(1, "G", "n1", (4.775, 6.985), (8.985, 2.775))
            + unit(5, "D2", "n2", (4.775, 6.985), (8.985, 2.775))
            + unit(9, "D3", "n3", third_outer, (8.985, 2.775)))


def test_equal_surroundings_pass():
    assert lod.compare_branches(mirror_units(), PORTS) == []


def test_pair_is_unordered():
    assert lod.compare_branches(mirror_units(third_outer=(6.985, 4.775)), PORTS) == []


def test_dummies_are_left_out():
    dummy = {"name": "M13", "nets": ["S", "S", "S", "B"], "sa": 0.285, "sb": 12.0}
    assert lod.compare_branches(mirror_units() + [dummy], PORTS) == []


@pytest.mark.parametrize("order", ["given", "reversed"])
@pytest.mark.parametrize("odd", ["M1", "M9"])
def test_odd_gate_is_listed_in_any_order(order, odd):
    entries = mirror_units()
    for entry in entries:
        if entry["name"] == odd:
            entry["sa"] = 0.285
    if order == "reversed":
        entries.reverse()
    problems = lod.compare_branches(entries, PORTS)
    print(problems)
    assert len(problems) == 1 and problems[0].startswith(f"{odd}: sa/sb 0.285/6.985 um against 4.775/6.985 um")


@pytest.mark.parametrize("step, fails", [(0.004, False), (0.006, True)], ids=["within", "past"])
def test_compare_limit_is_one_grid_step(step, fails):
    problems = lod.compare_branches(mirror_units(third_outer=(4.775 + step, 6.985)), PORTS)
    assert (problems != []) == fails


def test_no_active_gate_fails():
    with pytest.raises(CheckError, match="no active gate"):
        lod.compare_branches([{"name": "M1", "nets": ["S", "S", "S", "B"], "sa": 1, "sb": 1}], PORTS)


# cascodes and MOS capacitors

CASCODE_PORTS = ["G", "C", "S", "D2", "D3", "D4", "B"]
CASCODE_NEAR = (0.695, 33.995)
GATE_NEAR = (1.505, 17.785)


def cascoded(first, drain, cascode, gate):
    """A cascoded unit from drain to S: its cascode on C, then its gate on G, each with its sa and sb."""
    inner = f"u{first}_c"
    return [{"name": f"M{first}", "nets": [drain, "C", inner, "B"], "sa": cascode[0], "sb": cascode[1]},
            {"name": f"M{first + 1}", "nets": [inner, "G", "S", "B"], "sa": gate[0], "sb": gate[1]}]


def cascode_rows(third_cascode=CASCODE_NEAR):
    """Three cascoded units, the second the mirror image of the others, and a plain stack of 2 on D4.

    The stack's gate next to D4 sits where the cascodes sit in their stacks, drawn at the place of a gate on G.
    """
    stack = [{"name": "M7", "nets": ["D4", "G", "i7", "B"], "sa": GATE_NEAR[0], "sb": GATE_NEAR[1]},
             {"name": "M8", "nets": ["i7", "G", "S", "B"], "sa": GATE_NEAR[1], "sb": GATE_NEAR[0]}]
    return (cascoded(1, "G", CASCODE_NEAR, GATE_NEAR)
            + cascoded(3, "D2", CASCODE_NEAR[::-1], GATE_NEAR[::-1])
            + cascoded(5, "D3", third_cascode, GATE_NEAR) + stack)


def test_cascoded_units_pass():
    assert lod.compare_branches(cascode_rows(), CASCODE_PORTS) == []


def test_cascode_and_gate_at_one_place_are_compared_apart():
    entries = cascode_rows()
    places, capacitor = lod._stack_places(entries, CASCODE_PORTS)
    print("places:", places)
    assert not capacitor
    assert places["M7"] == places["M1"] == (1, 0) and places["M8"] == places["M2"] == (0, 1)
    assert lod.compare_branches(entries, CASCODE_PORTS) == []

    # a cascode like the gate on G at its place must fail, though it matches that gate
    entries[4]["sa"], entries[4]["sb"] = GATE_NEAR
    problems = lod.compare_branches(entries, CASCODE_PORTS)
    print(problems)
    assert len(problems) == 1 and problems[0].startswith("M5: sa/sb 1.505/17.785 um against 0.695/33.995 um")


@pytest.mark.parametrize("order", ["given", "reversed"])
@pytest.mark.parametrize("odd", ["M1", "M5"])
def test_odd_cascode_is_listed_in_any_order(order, odd):
    entries = cascode_rows()
    for entry in entries:
        if entry["name"] == odd:
            entry["sa"] = 0.285
    if order == "reversed":
        entries.reverse()
    problems = lod.compare_branches(entries, CASCODE_PORTS)
    print(problems)
    assert problems == [f"{odd}: sa/sb 0.285/33.995 um against 0.695/33.995 um, the median of the cascode gates "
                        "at place 2 of 2 from the source"]


@pytest.mark.parametrize("step, fails", [(0.004, False), (0.006, True)], ids=["within", "past"])
def test_cascode_limit_is_one_grid_step(step, fails):
    problems = lod.compare_branches(cascode_rows(third_cascode=(CASCODE_NEAR[0] + step, CASCODE_NEAR[1])),
                                    CASCODE_PORTS)
    assert (problems != []) == fails


def capacitor(first, pairs):
    """A MOS capacitor unit from S back to S, one gate for each sa and sb pair."""
    nets = ["S"] + [f"c{first}_{index}" for index in range(1, len(pairs))] + ["S"]
    return [{"name": f"M{first + index}", "nets": [nets[index], "G", nets[index + 1], "B"], "sa": sa, "sb": sb}
            for index, (sa, sb) in enumerate(pairs)]


def test_capacitor_units_of_one_gate_pass():
    entries = [entry for first in range(1, 5) for entry in capacitor(first, [(0.68, 10.96)[::(-1) ** first]])]
    places, capacitor_found = lod._stack_places(entries, ["G", "S", "B"])
    assert capacitor_found and set(places.values()) == {(0, 0)}
    assert lod.compare_branches(entries, ["G", "S", "B"]) == []


@pytest.mark.parametrize("order", ["given", "reversed"])
@pytest.mark.parametrize("odd", [1, 4])
def test_odd_capacitor_unit_is_listed_in_any_order(order, odd):
    entries = [entry for first in range(1, 5) for entry in capacitor(first, [(0.285 if first == odd else 0.68, 10.96)])]
    if order == "reversed":
        entries.reverse()
    problems = lod.compare_branches(entries, ["G", "S", "B"])
    print(problems)
    assert problems == [f"M{odd}: sa/sb 0.285/10.96 um against 0.68/10.96 um, the median of the gates of rank 1 of 1 "
                        "by sa and sb in their capacitor units"]


@pytest.mark.parametrize("step, fails", [(0.004, False), (0.006, True)], ids=["within", "past"])
def test_stacked_capacitor_units_are_compared_gate_by_gate_in_rank(step, fails):
    # the second unit holds the same gates in the other order, which a capacitor does not mind
    entries = (capacitor(1, [(0.68, 9.0), (4.8, 4.9), (2.0, 7.0)])
               + capacitor(4, [(7.0, 2.0), (9.0, 0.68), (4.9, 4.8 + step)])
               + capacitor(7, [(4.8, 4.9), (0.68, 9.0), (2.0, 7.0)]))
    problems = lod.compare_branches(entries, ["G", "S", "B"])
    print(problems)
    assert problems == ([f"M6: sa/sb {lod._um(4.8 + step)}/4.9 um against 4.8/4.9 um, the median of the gates of "
                         "rank 3 of 3 by sa and sb in their capacitor units"] if fails else [])


def test_capacitor_gate_off_the_source_fails():
    entries = capacitor(1, [(0.68, 10.96)]) + [{"name": "M2", "nets": ["x", "G", "y", "B"], "sa": 0.68, "sb": 10.96}]
    with pytest.raises(CheckError, match="M2: not in a stack between source ports"):
        lod.compare_branches(entries, ["G", "S", "B"])


def test_unit_from_source_to_source_in_a_mirror_fails():
    entries = cascode_rows() + capacitor(9, [(0.68, 10.96)])
    with pytest.raises(CheckError, match="M9: not in a stack from a source port to a drain port"):
        lod.compare_branches(entries, CASCODE_PORTS)


@pytest.mark.parametrize("name", ["nbias_nunits", "nbias_punits", "nbias_ndiode", "mirror_moscap"])
def test_written_cell_sees_the_same_surroundings(tmp_path, name):
    cell = grid.CELLS[name]()
    cell.rename(name)
    cell.write(str(tmp_path / f"{name}.gds"))
    output = tmp_path / "lod" / f"{name}.spice"
    print(f"lod {name}: drawn and written to {tmp_path}")
    problems = lod.run(name, str(tmp_path), str(output))
    assert problems == []
    transistors = [line for line in output.read_text().splitlines() if line.startswith("X")]
    assert transistors and all(" sa=" in line and " sb=" in line for line in transistors)


# command

def write_cell(folder, with_gates=True):
    sample(folder)
    os.replace(folder / "sample.gds", folder / f"{CELL}.gds")
    (folder / f"{CELL}.spice").write_text(NETLIST)
    summary = {"cell": CELL, "request": {}, "area_um2": 1.0, "width_um": 1.0, "height_um": 1.0}
    if with_gates:
        summary["gates"] = positions()
    (folder / f"{CELL}.json").write_text(json.dumps(summary))


def test_command_writes_netlist_and_lists_odd_gates(tmp_path, capsys):
    write_cell(tmp_path)
    output = tmp_path / "lod" / f"{CELL}.spice"
    status = lod.main([CELL, "--dir", str(tmp_path), "-o", str(output)])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1
    assert annotated_values(output.read_text())["M2"] == (4.495, 4.915)
    assert f"{CELL}: M2 sa = 4.495 sb = 4.915" in printed
    assert re.findall(r"FAIL (M\d+)", printed) == ["M3", "M5"]


def test_command_without_gate_boxes_fails(tmp_path, capsys):
    write_cell(tmp_path, with_gates=False)
    status = lod.main([CELL, "--dir", str(tmp_path), "-o", str(tmp_path / "out.spice")])
    assert status == 1
    assert "no gates" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


# units in ngspice

# Only the nfet_01v8 files of the tt section are read, because the whole library takes about half a
# minute to load. They are the same files that corners/tt.spice includes for this device.
UNITS_DECK = """sa and sb units of sky130_fd_pr__nfet_01v8
.param mc_mm_switch=0 mc_pr_switch=0
.include {tech}/all.spice
.include {ref}/sky130_fd_pr__nfet_01v8__mismatch.corner.spice
.include {ref}/sky130_fd_pr__nfet_01v8__tt.pm3.spice
.option temp=27
Vd d 0 0.5
Vg g 0 0.48
Vplain d dplain 0
Vnear d dnear 0
Vref d dref 0
Xplain dplain g 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1
Xnear dnear g 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 sa=0.285 sb=0.285
Xref dref g 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 sa=3 sb=3
.control
set num_threads=1
op
let plain = i(vplain)
let near = i(vnear)
let ref = i(vref)
let sa = @m.xnear.msky130_fd_pr__nfet_01v8[sa]
echo "plain = $&plain"
echo "near = $&near"
echo "ref = $&ref"
echo "sa = $&sa"
.endc
.end
"""


def test_ngspice_reads_sa_and_sb_in_um():
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    run = os.path.join(ROOT, "build", "lod", "test_units")
    os.makedirs(run, exist_ok=True)
    with open(os.path.join(run, "units.sp"), "w") as handle:
        handle.write(UNITS_DECK.format(tech=f"{pdk}/sky130A/libs.tech/ngspice",
                                       ref=f"{pdk}/sky130A/libs.ref/sky130_fd_pr/spice"))

    print(f"running ngspice in {run}")
    result = subprocess.run([ngspice, "-b", "units.sp"], cwd=run, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=300)
    values = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    print(values)
    assert result.returncode == 0 and set(values) >= {"plain", "near", "ref", "sa"}, result.stdout + result.stderr

    # sa = sb = saref (3 um) must leave the current alone, and 0.285 um must lower it by a few percent
    assert 5e-9 < values["plain"] < 20e-9
    assert values["sa"] == pytest.approx(0.285e-6)
    assert values["ref"] == pytest.approx(values["plain"], rel=1e-6)
    change = values["near"] / values["plain"] - 1
    print(f"sa = sb = 0.285 um: {100 * change:.2f} % current")
    assert -0.15 < change < -0.02
