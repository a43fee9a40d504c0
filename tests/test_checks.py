# Own checks: area, extracted sizes, guard ring

import json
import os
import re
import shutil

import gdstk
import pytest

import goalbias
from goalbias.checks import area, extracted, ring as ring_check
from goalbias.errors import CheckError
from goalbias.draw import Box
from goalbias.tech import GRID, LAYERS

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

REQUEST_1_1_3 = {"primitive": "mirror", "dev": "nfet_01v8", "ratio": [1, 1, 3], "w": 1.0, "l": 4.0,
                 "stack": [2, 2, 2], "dummies": True, "dummy_l": 4.0, "diode": True, "sources": "common"}
REQUEST_P_1_1 = {"primitive": "mirror", "dev": "pfet_01v8", "ratio": [1, 1], "w": 2.0, "l": 8.0,
                 "stack": [1, 1], "dummies": True, "dummy_l": 8.0, "diode": True, "sources": "common"}


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def with_key(request, key, value):
    """A copy of the request with key set, or left out for None."""
    changed = {name: item for name, item in request.items() if name != key}
    if value is not None:
        changed[key] = value
    return changed


def netlist_1_1_3():
    return extracted.parse(read_case("mirror_1_1_3.spice"), "mirror_1_1_3.spice")


# area

WIDTH, HEIGHT = 10.0, 5.0


def summary(width=WIDTH, height=HEIGHT, area_um2=WIDTH * HEIGHT):
    return {"width_um": width, "height_um": height, "area_um2": area_um2}


@pytest.mark.parametrize("key", ["width", "height"])
@pytest.mark.parametrize("sign", [1, -1], ids=["larger", "smaller"])
@pytest.mark.parametrize("step, fails", [(0.004, False), (0.006, True)], ids=["within", "past"])
def test_area_size_limit_is_one_grid_step(key, sign, step, fails):
    reported = {"width": WIDTH, "height": HEIGHT}
    reported[key] += sign * step
    problems, _ = area.compare(summary(**reported), WIDTH, HEIGHT)
    if fails:
        assert len(problems) == 1 and problems[0].startswith(f"{key}_um")
    else:
        assert problems == []


@pytest.mark.parametrize("sign", [1, -1], ids=["larger", "smaller"])
def test_area_within_allowance_passes(sign):
    allowance = GRID * (WIDTH + HEIGHT)
    problems, measured = area.compare(summary(area_um2=WIDTH * HEIGHT + sign * (allowance - 0.001)), WIDTH, HEIGHT)
    assert problems == []
    assert measured == pytest.approx(WIDTH * HEIGHT)


@pytest.mark.parametrize("sign", [1, -1], ids=["larger", "smaller"])
def test_area_past_allowance_fails(sign):
    allowance = GRID * (WIDTH + HEIGHT)
    problems, _ = area.compare(summary(area_um2=WIDTH * HEIGHT + sign * (allowance + 0.001)), WIDTH, HEIGHT)
    assert len(problems) == 1 and problems[0].startswith("area_um2")


@pytest.fixture
def written_ring(tmp_path):
    cell = goalbias.ring("ptap", inner=(8, 3))
    cell.write(str(tmp_path / f"{cell.name}.gds"))
    return tmp_path, cell.name


def test_area_check_passes_on_written_cell(written_ring):
    problems, _ = area.check(*written_ring)
    assert problems == []


def test_area_check_fails_on_swapped_width_and_height(written_ring):
    folder, name = written_ring
    path = folder / f"{name}.json"
    record = json.loads(path.read_text())
    assert abs(record["width_um"] - record["height_um"]) > 1
    record["width_um"], record["height_um"] = record["height_um"], record["width_um"]
    path.write_text(json.dumps(record))
    problems, _ = area.check(folder, name)
    assert [problem.split()[0] for problem in problems] == ["width_um", "height_um"]


@pytest.mark.parametrize("key", ["width_um", "height_um", "area_um2"])
@pytest.mark.parametrize("value", ["NaN", "Infinity", "-Infinity"])
def test_area_check_refuses_values_that_are_not_finite(written_ring, key, value):
    folder, name = written_ring
    path = folder / f"{name}.json"
    text = re.sub(rf'"{key}": [^,\n]+', f'"{key}": {value}', path.read_text())
    assert value in text
    path.write_text(text)
    with pytest.raises(CheckError):
        area.check(folder, name)


def test_area_check_refuses_an_empty_cell(written_ring):
    folder, name = written_ring
    cell = gdstk.Cell(name)
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(folder / f"{name}.gds"))
    with pytest.raises(CheckError, match="empty"):
        area.check(folder, name)


def test_area_check_refuses_missing_json(written_ring):
    folder, name = written_ring
    os.remove(folder / f"{name}.json")
    with pytest.raises(CheckError):
        area.check(folder, name)


@pytest.mark.parametrize("text", ['{"cell": "x", "request"', '{"cell": "x", "request": {}, "area_um2": 1}'],
                         ids=["not-json", "missing-key"])
def test_area_check_refuses_garbled_json(written_ring, text):
    folder, name = written_ring
    (folder / f"{name}.json").write_text(text)
    with pytest.raises(CheckError):
        area.check(folder, name)


def test_area_check_refuses_json_that_is_not_an_object(written_ring):
    folder, name = written_ring
    (folder / f"{name}.json").write_text("null\n")
    with pytest.raises(CheckError):
        area.check(folder, name)


def test_area_check_refuses_missing_gds(written_ring):
    folder, name = written_ring
    os.remove(folder / f"{name}.gds")
    with pytest.raises(CheckError):
        area.check(folder, name)


def test_area_check_refuses_junk_gds(written_ring):
    folder, name = written_ring
    (folder / f"{name}.gds").write_bytes(b"not a stream file\x00\x17" * 40)
    with pytest.raises(CheckError):
        area.check(folder, name)


def test_area_check_refuses_gds_without_the_cell(tmp_path):
    goalbias.ring("ptap", inner=(5, 5)).write(str(tmp_path / "other.gds"))
    with pytest.raises(CheckError):
        area.check(tmp_path, "other")


# extracted netlist

def test_parse_reads_magic_netlist():
    netlist = netlist_1_1_3()
    assert netlist["ports"] == ["G", "S", "D2", "D3", "B"]
    assert len(netlist["devices"]) == 20
    assert netlist["devices"][0] == {"name": "X0", "nets": ["D3", "G", "net_9_355_2_095", "B"],
                                     "model": "sky130_fd_pr__nfet_01v8", "kind": "transistor", "w": 1.0, "l": 4.0}


@pytest.mark.parametrize("old, new", [
    (".subckt", "* .subckt"),
    (".ends", "* .ends"),
    (" w=1 l=4", " l=4"),
    (" w=1 l=4", " w=1"),
    ("w=1", "w=abc"),
    ("w=1", "w=1q"),
], ids=["no-subckt", "no-ends", "no-w", "no-l", "unreadable-value", "unknown-suffix"])
def test_parse_refuses_garbled_netlist(old, new):
    text = read_case("mirror_1_1_3.spice").replace(old, new, 1)
    with pytest.raises(CheckError):
        extracted.parse(text)


def test_compare_passes_on_matching_extraction():
    problems, lines = extracted.compare(REQUEST_1_1_3, netlist_1_1_3())
    assert problems == []
    assert "gates on G: requested 10, extracted 10" in lines


WANT = {"w": 1.0, "l": 4.0}


@pytest.mark.parametrize("key", ["w", "l"])
@pytest.mark.parametrize("sign", [1, -1], ids=["large", "small"])
def test_compare_within_tolerance_passes(key, sign):
    netlist = netlist_1_1_3()
    for device in netlist["devices"]:
        device[key] = WANT[key] * (1 + sign * 0.008)
    problems, _ = extracted.compare(REQUEST_1_1_3, netlist)
    assert problems == []


@pytest.mark.parametrize("key", ["w", "l"])
@pytest.mark.parametrize("sign", [1, -1], ids=["large", "small"])
@pytest.mark.parametrize("worst", [0, -1], ids=["worst-first", "worst-last"])
def test_compare_past_tolerance_fails_and_names_worst(key, sign, worst):
    netlist = netlist_1_1_3()
    devices = [device for device in netlist["devices"] if device["nets"][1] == "G"]
    other = -1 - worst
    devices[worst][key] = WANT[key] * (1 + sign * 0.012)
    devices[other][key] = WANT[key] * (1 + sign * 0.008)
    problems, lines = extracted.compare(REQUEST_1_1_3, netlist)
    assert problems == [f"{devices[worst]['name']}: {key} = {devices[worst][key]:g} um, {WANT[key]:g} um requested"]
    worst_line = next(line for line in lines if line.startswith(f"{key}: "))
    assert f"({devices[worst]['name']}, 1.20 %)" in worst_line


@pytest.mark.parametrize("sign", [1, -1], ids=["long", "short"])
@pytest.mark.parametrize("worst", [0, -1], ids=["worst-first", "worst-last"])
def test_dummy_length_limit_names_the_worst_dummy(sign, worst):
    netlist = netlist_1_1_3()
    dummies = [device for device in netlist["devices"] if device["nets"][1] == "B"]
    dummies[worst]["l"] = 4.0 * (1 + sign * 0.012)
    dummies[-1 - worst]["l"] = 4.0 * (1 + sign * 0.008)
    problems, lines = extracted.compare(REQUEST_1_1_3, netlist)
    assert problems == [f"{dummies[worst]['name']}: l = {dummies[worst]['l']:g} um, 4 um requested"]
    assert f"({dummies[worst]['name']}, 1.20 %)" in next(line for line in lines if line.startswith("dummy l: "))


def test_dummies_are_judged_at_their_own_length():
    # the case was drawn with dummies as long as the gates, so a request for short dummies must fail
    problems, _ = extracted.compare(dict(REQUEST_1_1_3, dummy_l=0.15), netlist_1_1_3())
    assert len(problems) == 10 and all("l = 4 um, 0.15 um requested" in problem for problem in problems)
    print(f"dummy length: {problems[0]}")


def test_active_gates_at_the_dummy_length_fail():
    netlist = netlist_1_1_3()
    for device in netlist["devices"]:
        if device["nets"][1] == "G":
            device["l"] = 0.15
    problems, _ = extracted.compare(dict(REQUEST_1_1_3, dummy_l=0.15), netlist)
    assert len(problems) == 20


@pytest.mark.parametrize("value", [None, "0.15", True], ids=["missing", "text", "boolean"])
def test_dummies_without_a_readable_dummy_length_fail(value):
    request = with_key(REQUEST_1_1_3, "dummy_l", value)
    problems, _ = extracted.compare(request, netlist_1_1_3())
    assert problems == ["the request has no dummy_l for its 10 dummy gates"]


def test_compare_fails_on_missing_unit():
    netlist = netlist_1_1_3()
    netlist["devices"] = [d for d in netlist["devices"] if "net_9_355_2_095" not in d["nets"]]
    problems, _ = extracted.compare(REQUEST_1_1_3, netlist)
    assert "branch D3: 2 units, 3 requested" in problems


def test_compare_fails_on_stack_of_one_where_two_requested():
    netlist = extracted.parse(read_case("mirror_p_1_1.spice"))
    assert extracted.compare(REQUEST_P_1_1, netlist)[0] == []
    problems, _ = extracted.compare(dict(REQUEST_P_1_1, stack=[2, 2]), netlist)
    assert "branch G: stacks of [1], 2 requested" in problems


def test_compare_fails_on_one_chain_at_the_wrong_stack():
    netlist = netlist_1_1_3()
    # drop the inner node of one D3 unit, so that chain is one gate long
    inner = "net_9_355_2_095"
    first = next(d for d in netlist["devices"] if inner in d["nets"] and "D3" in d["nets"])
    netlist["devices"] = [d for d in netlist["devices"] if not (inner in d["nets"] and d is not first)]
    first["nets"] = ["D3", "G", "S", "B"]
    problems, _ = extracted.compare(REQUEST_1_1_3, netlist)
    assert "branch D3: stacks of [1, 2], 2 requested" in problems
    assert "branch G: stacks" not in " ".join(problems)


def test_compare_fails_on_an_extra_half_width_unit():
    netlist = netlist_1_1_3()
    netlist["devices"] += [
        {"name": "X90", "nets": ["D3", "G", "extra", "B"], "model": "sky130_fd_pr__nfet_01v8", "kind": "transistor",
         "w": 0.5, "l": 4.0},
        {"name": "X91", "nets": ["extra", "G", "S", "B"], "model": "sky130_fd_pr__nfet_01v8", "kind": "transistor",
         "w": 0.5, "l": 4.0},
    ]
    problems, _ = extracted.compare(REQUEST_1_1_3, netlist)
    assert "branch D3: 4 units, 3 requested" in problems
    assert "12 gates on G, 10 requested" in problems


def test_compare_counts_units_exactly():
    request = dict(REQUEST_1_1_3, ratio=[1, 1, 50])
    problems, _ = extracted.compare(request, netlist_1_1_3())
    assert "branch D3: 3 units, 50 requested" in problems


def test_compare_fails_on_an_empty_device_list():
    netlist = netlist_1_1_3()
    netlist["devices"] = []
    problems, _ = extracted.compare(REQUEST_1_1_3, netlist)
    assert problems == ["no transistor extracted"]


def test_compare_fails_on_stray_gates_with_dummies_off():
    problems, _ = extracted.compare(dict(REQUEST_1_1_3, dummies=False), netlist_1_1_3())
    assert problems == ["10 gates off G where no dummies were requested"]


def test_compare_fails_on_a_gate_count_error_alone():
    netlist = netlist_1_1_3()
    netlist["devices"].append({"name": "X99", "nets": ["S", "G", "S", "B"], "model": "sky130_fd_pr__nfet_01v8",
                               "kind": "transistor", "w": 1.0, "l": 4.0})
    problems, _ = extracted.compare(REQUEST_1_1_3, netlist)
    assert problems == ["11 gates on G, 10 requested"]


@pytest.mark.parametrize("line", [
    "X98 a b sky130_fd_pr__res_high_po_0p35 l=10",
    "R1 D2 S 1k",
    "C1 D2 S 1p",
    "Rfloat0 a b 1e15",
    "D1 S D2 diode",
], ids=["subckt-not-fet", "resistor", "capacitor", "resistor-off-substrate", "diode"])
def test_parse_refuses_an_unknown_device_line(line):
    text = read_case("mirror_1_1_3.spice").replace(".ends", line + "\n.ends", 1)
    with pytest.raises(CheckError):
        extracted.parse(text)


def test_parse_accepts_wiring_and_substrate_ties():
    netlist = extracted.parse(read_case("mirror_p_1_1.spice"))
    assert len(netlist["devices"]) > 0


@pytest.mark.parametrize("primitive", [None, "npn", "nokit"], ids=["missing", "not-built", "unknown"])
def test_compare_fails_on_a_primitive_it_does_not_know(primitive):
    request = with_key(REQUEST_1_1_3, "primitive", primitive)
    problems, _ = extracted.compare(request, netlist_1_1_3())
    assert len(problems) == 1 and "is not one of mim, mirror, pair, pnp, resistor, ring" in problems[0]


def test_compare_fails_on_wrong_model():
    netlist = netlist_1_1_3()
    netlist["devices"][7]["model"] = "sky130_fd_pr__pfet_01v8"
    problems, _ = extracted.compare(REQUEST_1_1_3, netlist)
    assert problems == ["X7: sky130_fd_pr__pfet_01v8, sky130_fd_pr__nfet_01v8 requested"]


def test_compare_fails_when_dummies_missing():
    netlist = netlist_1_1_3()
    netlist["devices"] = [d for d in netlist["devices"] if d["nets"][1] == "G"]
    problems, _ = extracted.compare(REQUEST_1_1_3, netlist)
    assert problems == ["no dummy gates extracted"]


def write_summary(folder, cell, request):
    folder.mkdir(exist_ok=True)
    record = {"cell": cell, "request": request, "area_um2": 1.0, "width_um": 1.0, "height_um": 1.0}
    (folder / f"{cell}.json").write_text(json.dumps(record))


def test_extracted_check_passes_on_case(tmp_path):
    write_summary(tmp_path / "views", "mirror_1_1_3", REQUEST_1_1_3)
    (tmp_path / "extracted").mkdir()
    shutil.copy(os.path.join(CASES, "mirror_1_1_3.spice"), tmp_path / "extracted")
    problems, _ = extracted.check(tmp_path / "views", tmp_path / "extracted", "mirror_1_1_3")
    assert problems == []


def test_extracted_check_refuses_missing_netlist(tmp_path):
    write_summary(tmp_path / "views", "mirror_1_1_3", REQUEST_1_1_3)
    (tmp_path / "extracted").mkdir()
    with pytest.raises(CheckError):
        extracted.check(tmp_path / "views", tmp_path / "extracted", "mirror_1_1_3")


# guard ring

INNER = 5.0
SIDE = 0.43


def ring_sides(inner=INNER, width=SIDE):
    outer = inner + width
    return [(-width, -width, outer, 0), (-width, inner, outer, outer), (-width, 0, 0, inner), (inner, 0, outer, inner)]


def write_drawn_ring(folder, name, layers):
    cell = gdstk.Cell(name)
    for layer, boxes in layers.items():
        number, datatype = LAYERS[layer]
        for x0, y0, x1, y1 in boxes:
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(folder / f"{name}.gds"))


CUT = [(1.0, -0.3, 1.17, -0.13)]


def test_ring_check_passes_closed_ring_around_diffusion(tmp_path):
    cell = goalbias.ring("ptap", inner=(5, 5))
    cell.rect("diff", Box(2, 2, 3, 3))
    cell.gds(str(tmp_path / f"{cell.name}.gds"))
    problems, report = ring_check.check(tmp_path, cell.name)
    assert problems == []
    assert report.endswith("guard ring closed")


def test_ring_check_fails_on_gap(tmp_path):
    sides = ring_sides()
    sides[3] = (INNER, 1.0, INNER + SIDE, INNER)
    write_drawn_ring(tmp_path, "gap", {"tap": sides, "li": sides, "met1": sides, "licon": CUT, "mcon": CUT})
    problems, _ = ring_check.check(tmp_path, "gap")
    assert problems == ["0 closed tap loops, one expected"]


def test_ring_check_fails_on_missing_met1_side(tmp_path):
    sides = ring_sides()
    write_drawn_ring(tmp_path, "strap", {"tap": sides, "li": sides, "met1": sides[:3], "licon": CUT, "mcon": CUT})
    problems, _ = ring_check.check(tmp_path, "strap")
    assert len(problems) == 1 and problems[0].startswith("ring not strapped in met1")


def test_ring_check_fails_on_diffusion_outside(tmp_path):
    cell = goalbias.ring("ptap", inner=(5, 5))
    cell.rect("diff", Box(2, 2, 3, 3))
    cell.rect("diff", Box(8, 2, 9, 3))
    cell.gds(str(tmp_path / f"{cell.name}.gds"))
    problems, _ = ring_check.check(tmp_path, cell.name)
    assert problems == ["1 diffusion shapes outside the ring"]


def full_ring(**changes):
    sides = ring_sides()
    layers = {"tap": sides, "li": sides, "met1": sides, "licon": CUT, "mcon": CUT, "diff": [(2, 2, 3, 3)]}
    layers.update(changes)
    return {layer: boxes for layer, boxes in layers.items() if boxes}


def test_drawn_ring_fixture_passes(tmp_path):
    write_drawn_ring(tmp_path, "good", full_ring())
    assert ring_check.check(tmp_path, "good")[0] == []


@pytest.mark.parametrize("changes, expected", [
    (dict(tap=[]), "no tap drawn"),
    (dict(tap=ring_sides() + [(10, 0, 10.43, 5), (15, 0, 15.43, 5), (10, -0.43, 15.43, 0), (10, 5, 15.43, 5.43)]),
     "2 closed tap loops, one expected"),
    (dict(tap=ring_sides() + [(2, 4, 3, 4.5)]), "1 tap shapes apart from the ring"),
    (dict(diff=[(2, 2, 3, 3), (-0.3, 2, 0.2, 3)]), "diffusion overlaps the ring"),
    (dict(li=ring_sides()[:3]), "ring not strapped in li1"),
    (dict(licon=[]), "ring has no licon"),
    (dict(mcon=[]), "ring has no mcon"),
], ids=["no-tap", "two-loops", "loose-tap", "diffusion-on-ring", "side-without-li1", "no-licon", "no-mcon"])
def test_ring_check_fails_on_each_fault(tmp_path, changes, expected):
    write_drawn_ring(tmp_path, "bad", full_ring(**changes))
    problems, _ = ring_check.check(tmp_path, "bad")
    assert any(problem.startswith(expected) for problem in problems), problems


def test_ring_check_refuses_missing_file(tmp_path):
    with pytest.raises(CheckError):
        ring_check.check(tmp_path, "ring_ptap")


def test_ring_check_refuses_missing_cell(tmp_path):
    cell = goalbias.ring("ptap", inner=(5, 5))
    cell.gds(str(tmp_path / "other.gds"))
    with pytest.raises(CheckError):
        ring_check.check(tmp_path, "other")


# survivors of a one-line mutation probe of the own checks

def test_read_summary_refuses_each_missing_key(tmp_path):
    from goalbias.checks.common import read_summary
    full = {"cell": "x", "request": {}, "area_um2": 1.0, "width_um": 1.0, "height_um": 1.0}
    for key in full:
        path = tmp_path / f"{key}.json"
        path.write_text(json.dumps({name: value for name, value in full.items() if name != key}))
        with pytest.raises(CheckError, match=f"no {key}"):
            read_summary(str(path))


def test_area_refuses_a_boolean_size():
    with pytest.raises(CheckError):
        area.compare(summary(width=True), WIDTH, HEIGHT)


@pytest.mark.parametrize("key", ["width", "height"])
def test_area_size_off_by_exactly_one_grid_step_passes(key):
    reported = {"width": WIDTH, "height": HEIGHT}
    reported[key] += GRID
    assert area.compare(summary(**reported), WIDTH, HEIGHT)[0] == []


@pytest.mark.parametrize("error, fails", [(0.0095, False), (0.0105, True)], ids=["within", "past"])
def test_extracted_size_limit_sits_at_one_percent(error, fails):
    netlist = netlist_1_1_3()
    netlist["devices"][0]["l"] = WANT["l"] * (1 + error)
    problems, _ = extracted.compare(REQUEST_1_1_3, netlist)
    assert bool(problems) is fails


def test_parse_refuses_a_subckt_without_a_name():
    with pytest.raises(CheckError):
        extracted.parse(".subckt\n.ends\n")


def test_parse_refuses_a_transistor_with_five_nets():
    text = read_case("mirror_1_1_3.spice").replace("X0 D3 G net_9_355_2_095 B", "X0 D3 G net_9_355_2_095 B extra", 1)
    with pytest.raises(CheckError):
        extracted.parse(text)


def test_compare_skips_a_shorted_device_in_the_chains():
    netlist = netlist_1_1_3()
    netlist["devices"].append({"name": "X99", "nets": ["D2", "G", "D2", "B"], "model": "sky130_fd_pr__nfet_01v8",
                               "kind": "transistor", "w": 1.0, "l": 4.0})
    problems, _ = extracted.compare(REQUEST_1_1_3, netlist)
    assert problems == ["11 gates on G, 10 requested"]


def test_compare_reports_a_chain_that_ends_on_an_inner_net():
    netlist = netlist_1_1_3()
    netlist["devices"] = [d for d in netlist["devices"] if d["name"] != "X16"]
    problems, _ = extracted.compare(REQUEST_1_1_3, netlist)
    assert "branch D3: stacks of [None, 2], 2 requested" in problems


def test_compare_follows_only_gates_of_the_branch():
    # a dummy gate on an inner node, as a folded stack extracts
    netlist = netlist_1_1_3()
    netlist["devices"].append({"name": "X98", "nets": ["net_9_355_2_095", "B", "f98", "B"],
                               "model": "sky130_fd_pr__nfet_01v8", "kind": "transistor", "w": 1.0, "l": 4.0})
    assert extracted.compare(REQUEST_1_1_3, netlist)[0] == []


def test_compare_counts_too_few_gates():
    netlist = netlist_1_1_3()
    netlist["devices"] = [d for d in netlist["devices"] if "net_9_355_2_095" not in d["nets"]]
    problems, _ = extracted.compare(REQUEST_1_1_3, netlist)
    assert "8 gates on G, 10 requested" in problems


def test_ring_request_refuses_transistors():
    problems, _ = extracted.compare({"primitive": "ring"}, netlist_1_1_3())
    assert problems == ["20 devices where the request has none"]


def test_compare_follows_the_diode_flag():
    problems, _ = extracted.compare(dict(REQUEST_1_1_3, diode=False), netlist_1_1_3())
    assert "branch D1: 0 units, 1 requested" in problems


# cascodes, source lists, one-branch diodes and MOS capacitors

REQUEST_CASCODE = {"primitive": "mirror", "dev": "nfet_01v8", "ratio": [1, 1, 1], "w": 2.0, "l": 4.0,
                   "stack": [1, 1, 2], "dummies": True, "dummy_l": 0.15, "diode": True, "sources": ["S", "S2", "S"],
                   "cascode": [True, True, False], "cascode_l": 0.5}
REQUEST_MOSCAP = {"primitive": "mirror", "dev": "nfet_01v8", "ratio": [2], "w": 2.0, "l": 4.0, "stack": [2],
                  "dummies": True, "dummy_l": 0.15, "diode": False, "sources": "common", "capacitor": True}


def cascode_netlist(old=None, new=None):
    text = read_case("mirror_cascode.spice")
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    return extracted.parse(text, "mirror_cascode.spice")


def moscap_netlist(name, old=None, new=None):
    text = read_case(name)
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    return extracted.parse(text, name)


def test_cascoded_mirror_passes():
    problems, lines = extracted.compare(REQUEST_CASCODE, cascode_netlist())
    print("\n".join(lines))
    assert problems == []
    assert "gates on G: requested 4, extracted 4" in lines and "gates on C: requested 2, extracted 2" in lines
    assert ("branch D2: requested 1 units of stack 1, extracted 1 units of stack 1, 1 with a cascode (1 requested)"
            in lines)
    assert "branch D3: requested 1 units of stack 2, extracted 1 units of stack 2" in lines
    assert "cascode l: requested 0.5 um, worst 0.5 um (X0, 0.00 %)" in lines
    assert "dummy gates: 7" in lines


def test_cascodes_are_not_taken_for_dummies():
    netlist = cascode_netlist()
    netlist["devices"] = [device for device in netlist["devices"] if device["nets"][1] != "B"]
    problems, lines = extracted.compare(dict(REQUEST_CASCODE, dummies=False), netlist)
    assert problems == []
    assert "dummy gates: 0" in lines


@pytest.mark.parametrize("sign", [1, -1], ids=["long", "short"])
def test_cascode_length_within_the_limit_passes(sign):
    netlist = cascode_netlist()
    for device in netlist["devices"]:
        if device["nets"][1] == "C":
            device["l"] = 0.5 * (1 + sign * 0.0095)
    assert extracted.compare(REQUEST_CASCODE, netlist)[0] == []


@pytest.mark.parametrize("sign", [1, -1], ids=["long", "short"])
@pytest.mark.parametrize("worst", [0, -1], ids=["worst-first", "worst-last"])
def test_cascode_length_past_the_limit_names_the_worst(sign, worst):
    netlist = cascode_netlist()
    cascodes = [device for device in netlist["devices"] if device["nets"][1] == "C"]
    cascodes[worst]["l"] = 0.5 * (1 + sign * 0.0105)
    cascodes[-1 - worst]["l"] = 0.5 * (1 + sign * 0.0095)
    problems, lines = extracted.compare(REQUEST_CASCODE, netlist)
    print(problems)
    name = cascodes[worst]["name"]
    assert problems == [f"{name}: l = {cascodes[worst]['l']:g} um, 0.5 um requested"]
    assert f"({name}, 1.05 %)" in next(line for line in lines if line.startswith("cascode l: "))


def test_cascodes_are_judged_at_the_cascode_length():
    problems, _ = extracted.compare(dict(REQUEST_CASCODE, cascode_l=4.0), cascode_netlist())
    assert problems == ["X0: l = 0.5 um, 4 um requested", "X3: l = 0.5 um, 4 um requested"]


@pytest.mark.parametrize("value", [None, "0.5", True], ids=["missing", "text", "boolean"])
def test_cascodes_without_a_readable_cascode_length_fail(value):
    problems, _ = extracted.compare(with_key(REQUEST_CASCODE, "cascode_l", value), cascode_netlist())
    assert problems == ["the request has no cascode_l for its 2 cascode gates"]


def test_branch_without_its_cascode_fails():
    netlist = cascode_netlist("X2 S2 G net_5_2 B", "X2 S2 G D2 B")
    netlist["devices"] = [device for device in netlist["devices"] if device["name"] != "X3"]
    problems, _ = extracted.compare(REQUEST_CASCODE, netlist)
    print(problems)
    assert problems == ["branch D2: 1 units without a cascode gate", "1 gates on C, 2 requested"]


def test_cascode_next_to_the_source_fails():
    # swap the gate nets and lengths of the diode branch's two gates
    netlist = cascode_netlist("X0 G C net_1_2 B", "X0 G G net_1_2 B")
    first, second = netlist["devices"][:2]
    second["nets"][1] = "C"
    first["l"], second["l"] = second["l"], first["l"]
    problems, _ = extracted.compare(REQUEST_CASCODE, netlist)
    assert problems == ["branch G: 1 units whose cascode is not one gate next to the drain"]


def test_cascode_on_an_uncascoded_branch_fails():
    netlist = cascode_netlist("X4 D3 G net_1_5 B sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.21 ps=2.21 w=2 l=4",
                              "X4 D3 C net_1_5 B sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.21 ps=2.21 w=2 l=0.5")
    problems, _ = extracted.compare(REQUEST_CASCODE, netlist)
    print(problems)
    assert "branch D3: 1 units with a cascode gate, none requested" in problems
    assert "3 gates on C, 2 requested" in problems


def test_cascode_gate_on_an_uncascoded_request_fails():
    # a dummy on S moved to C keeps the dummy length, so only the cascode count can catch it
    netlist = netlist_1_1_3()
    stray = next(device for device in netlist["devices"] if device["nets"][1] == "B" and "S" in device["nets"][::2])
    stray["nets"][1] = "C"
    problems, lines = extracted.compare(REQUEST_1_1_3, netlist)
    print(f"{stray['name']} on C: {problems}")
    assert problems == ["1 gates on C where no branch is cascoded"]
    assert "gates on C: requested 0, extracted 1" in lines and "dummy gates: 9" in lines


def test_cascoded_cell_against_an_uncascoded_request_fails():
    request = with_key(with_key(REQUEST_CASCODE, "cascode", None), "cascode_l", None)
    problems, _ = extracted.compare(request, cascode_netlist())
    print(problems)
    assert "branch G: 1 units with a cascode gate, none requested" in problems
    assert "2 gates on C where no branch is cascoded" in problems


@pytest.mark.parametrize("sources, old, new, expected", [
    (["S", "S2", "S"], "X2 S2 G net_5_2 B", "X2 S G net_5_2 B", "branch D2: 1 units end on S, S2 requested"),
    (["S", "S2", "S"], "X5 net_1_5 G S B", "X5 net_1_5 G S2 B", "branch D3: 1 units end on S2, S requested"),
    ("common", None, None, "branch D2: 1 units end on S2, S requested"),
], ids=["on-S-for-S2", "on-S2-for-S", "list-read-as-common"])
def test_unit_on_another_source_net_fails(sources, old, new, expected):
    problems, _ = extracted.compare(dict(REQUEST_CASCODE, sources=sources), cascode_netlist(old, new))
    assert problems == [expected]


@pytest.mark.parametrize("key, value", [
    ("cascode", [True, False]),
    ("cascode", True),
    ("cascode", [True, "yes", False]),
    ("sources", ["S", "S2"]),
    ("sources", ["S", "D2", "S"]),
    ("sources", "nokit"),
    ("capacitor", True),
], ids=["cascode-short", "cascode-not-a-list", "cascode-text", "sources-short", "sources-drain", "sources-unknown",
        "capacitor-of-three-branches"])
def test_garbled_request_options_fail(key, value):
    with pytest.raises(CheckError):
        extracted.compare(dict(REQUEST_CASCODE, **{key: value}), cascode_netlist())


def test_stacked_capacitor_passes():
    problems, lines = extracted.compare(REQUEST_MOSCAP, moscap_netlist("moscap_stack2.spice"))
    print("\n".join(lines))
    assert problems == []
    assert "branch S: requested 2 units of stack 2, extracted 2 units of stack 2" in lines


@pytest.mark.parametrize("name, old, new, expected", [
    ("extracted_mirror_moscap.spice", "X1 S G S B", "X1 B G S B", "branch S: 1 units end on B, S requested"),
    ("extracted_mirror_moscap.spice", "X4 S G S B", "X4 S G G B", "branch S: 1 units end on G, S requested"),
    ("extracted_mirror_moscap.spice", "X5 S G S B", "X5 net_9 G S B", "branch S: stacks of [None, 1], 1 requested"),
    ("moscap_stack2.spice", "X3 net_3_4 G S B", "X3 net_3_4 G B B", "branch S: 1 units end on B, S requested"),
], ids=["unit-on-B", "unit-on-G", "unit-on-an-inner-net", "stacked-unit-on-B"])
def test_capacitor_unit_with_its_drain_on_another_net_fails(name, old, new, expected):
    request = REQUEST_MOSCAP if name == "moscap_stack2.spice" else dict(REQUEST_MOSCAP, ratio=[4], stack=[1])
    problems, _ = extracted.compare(request, moscap_netlist(name, old, new))
    print(problems)
    assert expected in problems


def test_capacitor_counts_each_stacked_unit_once():
    problems, _ = extracted.compare(dict(REQUEST_MOSCAP, ratio=[3]), moscap_netlist("moscap_stack2.spice"))
    assert problems == ["branch S: 2 units, 3 requested", "4 gates on G, 6 requested"]


# pairs and resistors

REQUEST_PAIR = {"primitive": "pair", "dev": "nfet_01v8", "units": [1, 2], "w": 1.0, "l": 1.0, "stack": [1, 1],
                "dummies": False}
PAIR = """.subckt p G1 G2 S D1 D2 B
X0 D1 G1 S B sky130_fd_pr__nfet_01v8 w=1 l=1
X1 D2 G2 S B sky130_fd_pr__nfet_01v8 w=1 l=1
X2 S G2 D2 B sky130_fd_pr__nfet_01v8 w=1 l=1
.ends p
"""


def test_pair_compare_passes_and_counts_each_gate_net():
    problems, lines = extracted.compare(REQUEST_PAIR, extracted.parse(PAIR))
    assert problems == []
    assert "gates on G1: requested 1, extracted 1" in lines and "gates on G2: requested 2, extracted 2" in lines


@pytest.mark.parametrize("old, new, expected", [
    ("X0 D1 G1 S B", "X0 D1 G2 S B", "branch D1: 0 units, 1 requested"),
    ("X2 S G2 D2 B", "X2 S G1 D2 B", "branch D2: 1 units, 2 requested"),
], ids=["gate-swapped-into-2", "gate-swapped-into-1"])
def test_pair_compare_fails_on_a_gate_on_the_other_device(old, new, expected):
    problems, _ = extracted.compare(REQUEST_PAIR, extracted.parse(PAIR.replace(old, new)))
    assert expected in problems


REQUEST_RESISTOR = {"primitive": "resistor", "dev": "res_xhigh_po", "ohms": 1e5, "w": 0.35, "fold": 2, "l": 6.81,
                    "dummies": True}
RESISTOR = """.subckt r R0 R1 B
X0 B B B sky130_fd_pr__res_xhigh_po_0p35 l=6.81
X1 B B B sky130_fd_pr__res_xhigh_po_0p35 l=6.81
X2 net_1 R1 B sky130_fd_pr__res_xhigh_po_0p35 l=6.81
X3 net_1 R0 B sky130_fd_pr__res_xhigh_po_0p35 l=6.81
Cw0 B R0 1e-17
.ends r
"""


def test_resistor_compare_passes_on_two_legs_in_series():
    problems, lines = extracted.compare(REQUEST_RESISTOR, extracted.parse(RESISTOR))
    assert problems == []
    assert "legs: requested 2 in series, extracted 2, 2 from R0 to R1" in lines


@pytest.mark.parametrize("leg, error, fails", [("X2", 0.0095, False), ("X2", 0.0105, True), ("X3", -0.0105, True),
                                               ("X3", -0.0095, False)],
                         ids=["long-within", "long-past", "short-past", "short-within"])
def test_resistor_leg_length_limit_in_both_orders(leg, error, fails):
    text = RESISTOR.replace(f"{leg} net_1", f"{leg} net_1").replace(
        f"{leg} net_1 R{1 if leg == 'X2' else 0} B sky130_fd_pr__res_xhigh_po_0p35 l=6.81",
        f"{leg} net_1 R{1 if leg == 'X2' else 0} B sky130_fd_pr__res_xhigh_po_0p35 l={6.81 * (1 + error):.6f}")
    problems, lines = extracted.compare(REQUEST_RESISTOR, extracted.parse(text))
    assert any(problem.startswith(f"{leg}: l =") for problem in problems) is fails
    assert any(line.startswith("leg l:") and f"({leg}," in line for line in lines)


@pytest.mark.parametrize("old, new, expected", [
    ("X3 net_1 R0 B", "X3 net_2 R0 B", "1 legs in series from R0 to R1"),
    ("sky130_fd_pr__res_xhigh_po_0p35 l=6.81\nX3", "sky130_fd_pr__res_xhigh_po_0p69 l=6.81\nX3", "X2: w = 0.69 um"),
    ("X0 B B B", "X0 R0 B B", "legs in series"),
], ids=["open-chain", "wrong-width", "dummy-off-ring"])
def test_resistor_compare_fails(old, new, expected):
    problems, _ = extracted.compare(REQUEST_RESISTOR, extracted.parse(RESISTOR.replace(old, new, 1)))
    assert any(expected in problem for problem in problems), problems


def test_resistor_compare_refuses_transistors_and_an_empty_list():
    assert extracted.compare(REQUEST_RESISTOR, netlist_1_1_3())[0] == ["20 devices other than resistor in a resistor"]
    empty = extracted.parse(".subckt r R0 R1 B\n.ends r\n")
    assert extracted.compare(REQUEST_RESISTOR, empty)[0] == ["no resistor extracted"]


def test_ring_check_fails_on_met1_over_the_outer_half_only(tmp_path):
    sides = ring_sides()
    half = [(x0, y0, x1, y1) for x0, y0, x1, y1 in sides[:3]] + [(INNER + SIDE / 2, 0, INNER + SIDE, INNER)]
    write_drawn_ring(tmp_path, "half", full_ring(met1=half))
    problems, _ = ring_check.check(tmp_path, "half")
    assert any(problem.startswith("ring not strapped in met1") for problem in problems)


def test_ring_check_passes_a_mirror_with_an_inner_tap_strip(tmp_path):
    cell = goalbias.mirror("nfet_01v8", ratio=[1, 25], w=1, l=8, stack=2, rows=26, dummy_l=8, name="tall")
    assert cell.report["groups"] == 2
    cell.write(str(tmp_path / "tall.gds"))
    assert ring_check.check(tmp_path, "tall")[0] == []


# pnp arrays

REQUEST_PNP = {"primitive": "pnp", "rows": 1, "cols": 3, "emitter": "0p68", "center": False}
PNP = """.subckt q E B C
X0 C B E sky130_fd_pr__pnp_05v5_W0p68L0p68
X1 C B E sky130_fd_pr__pnp_05v5_W0p68L0p68
X2 C B E sky130_fd_pr__pnp_05v5_W0p68L0p68
Cw0 B C 1e-15
.ends q
"""


def test_pnp_compare_passes():
    assert extracted.compare(REQUEST_PNP, extracted.parse(PNP))[0] == []


@pytest.mark.parametrize("old, new, request_change, expected", [
    ("X2 C B E sky130_fd_pr__pnp_05v5_W0p68L0p68\n", "", {}, "2 units, 3 requested"),
    ("X2 C B E sky130_fd_pr__pnp_05v5_W0p68L0p68", "X2 C B E sky130_fd_pr__pnp_05v5_W3p40L3p40", {},
     "1 devices that are not sky130_fd_pr__pnp_05v5_W0p68L0p68"),
    ("X1 C B E", "X1 C B EC", {}, "1 units on EC, 0 requested"),
    ("", "", {"center": True}, "0 units on EC, 1 requested"),
    ("X0 C B E", "X0 E B C", {}, "1 units not on C, B and E or EC"),
], ids=["missing-unit", "other-emitter", "stray-centre", "no-centre", "collector-swapped"])
def test_pnp_compare_fails(old, new, request_change, expected):
    text = PNP.replace(old, new, 1) if old else PNP
    problems, _ = extracted.compare(dict(REQUEST_PNP, **request_change), extracted.parse(text))
    assert any(problem.startswith(expected) for problem in problems), problems


def test_parse_refuses_a_pnp_with_parameters():
    with pytest.raises(CheckError):
        extracted.parse(PNP.replace("W0p68L0p68\nX1", "W0p68L0p68 area=1\nX1", 1))


@pytest.mark.parametrize("request_, text", [
    (REQUEST_1_1_3, RESISTOR.replace(".subckt r R0 R1 B", ".subckt m G S D2 D3 B")),
    ({"primitive": "mim", "rows": 1, "cols": 1, "w": 5.0, "l": 5.0}, PNP),
    (REQUEST_PNP, RESISTOR),
], ids=["resistors-in-a-mirror", "pnp-in-a-mim", "resistors-in-a-pnp"])
def test_compare_refuses_devices_of_another_kind(request_, text):
    problems, _ = extracted.compare(request_, extracted.parse(text))
    assert len(problems) == 1 and "devices other than" in problems[0]


# ring check on pnp arrays: the collector ring of p+ tap and the base mesh of n+ tap

def write_pnp(folder, rows=1, cols=1, center=False):
    cell = goalbias.pnp(rows, cols, center=center)
    cell.write(str(folder / f"{cell.name}.gds"))
    return cell.name


def pnp_boxes(folder, name, layer):
    """Bounding boxes of the shapes of one layer of a written cell."""
    library = gdstk.read_gds(str(folder / f"{name}.gds"))
    cell = next(cell for cell in library.cells if cell.name == name)
    return [polygon.bounding_box() for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == LAYERS[layer]]


def pnp_outline(folder, name, layer):
    boxes = pnp_boxes(folder, name, layer)
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def rewrite_pnp(folder, name, layers, change):
    """Write the cell's GDS again, each shape of the named layers replaced by change(shape), a list."""
    path = str(folder / f"{name}.gds")
    library = gdstk.read_gds(path)
    cell = next(cell for cell in library.cells if cell.name == name)
    chosen = {LAYERS[layer] for layer in layers}
    for polygon in [p for p in cell.polygons if (p.layer, p.datatype) in chosen]:
        cell.remove(polygon)
        cell.add(*change(polygon))
    library.write_gds(path)


def cut_pnp(folder, name, box, layers):
    x0, y0, x1, y1 = box
    cutter = gdstk.rectangle((x0, y0), (x1, y1))
    rewrite_pnp(folder, name, layers, lambda polygon: gdstk.boolean(
        polygon, cutter, "not", layer=polygon.layer, datatype=polygon.datatype))


def drop_outside_well(folder, name, layers):
    x0, y0, x1, y1 = pnp_outline(folder, name, "nwell")

    def inside(polygon):
        (a, b), (c, d) = polygon.bounding_box()
        return x0 <= a and y0 <= b and c <= x1 and d <= y1
    rewrite_pnp(folder, name, layers, lambda polygon: [polygon] if inside(polygon) else [])


PNP_ARRAYS = pytest.mark.parametrize("rows, cols, center", [(1, 1, False), (3, 3, True)], ids=["1x1", "3x3"])


@PNP_ARRAYS
def test_ring_check_passes_a_pnp_array(tmp_path, rows, cols, center):
    name = write_pnp(tmp_path, rows, cols, center)
    print(f"pnp ring check: {name} as drawn")
    problems, report = ring_check.check(tmp_path, name)
    assert problems == []
    assert report == f"{name}: pnp collector ring and base mesh whole"


@PNP_ARRAYS
def test_ring_check_fails_on_a_gap_in_the_pnp_collector(tmp_path, rows, cols, center):
    name = write_pnp(tmp_path, rows, cols, center)
    print(f"pnp ring check: {name} with a gap across the collector's top side")
    x0, y0, x1, y1 = pnp_outline(tmp_path, name, "tap")
    middle = (x0 + x1) / 2
    cut_pnp(tmp_path, name, (middle - 0.1, y1 - 0.3, middle + 0.1, y1 + 0.2), ["tap", "li", "met1", "licon", "mcon"])
    problems, report = ring_check.check(tmp_path, name)
    assert problems == ["collector not closed: the p+ tap has no loop around the n-well"]
    assert report.endswith("faulty")


def test_ring_check_fails_on_a_pnp_collector_strapped_in_met1_over_part(tmp_path):
    name = write_pnp(tmp_path)
    print(f"pnp ring check: {name} with no met1 over the collector's left side")
    x0, y0, x1, y1 = pnp_outline(tmp_path, name, "tap")
    cut_pnp(tmp_path, name, (x0 - 0.1, y0 - 0.1, x0 + 0.23, y1 + 0.1), ["met1"])
    problems, _ = ring_check.check(tmp_path, name)
    assert len(problems) == 1 and problems[0].startswith("collector not strapped in met1 over"), problems


def column_one_band(folder, name):
    """A band 0.15 um wide across the whole mesh, between the second mesh column and its emitters."""
    emitter = sorted(box[0][0] for box in pnp_boxes(folder, name, "diff"))
    x = sorted(set(emitter))[1]
    _, y0, _, y1 = pnp_outline(folder, name, "nwell")
    return (x - 0.22, y0, x - 0.07, y1)


def test_ring_check_fails_on_a_pnp_base_mesh_in_two_pieces(tmp_path):
    name = write_pnp(tmp_path, 3, 3, True)
    print(f"pnp ring check: {name} with its base mesh cut in two, in tap and li1")
    cut_pnp(tmp_path, name, column_one_band(tmp_path, name), ["tap", "li", "licon"])
    problems, _ = ring_check.check(tmp_path, name)
    assert problems == ["base mesh in 2 pieces, one net expected (joined in n+ tap, or in li1 through licons)"]


def test_ring_check_passes_a_pnp_base_mesh_cut_in_tap_under_whole_li1(tmp_path):
    name = write_pnp(tmp_path, 3, 3, True)
    print(f"pnp ring check: {name} with its base tap cut in two and li1 left whole over the cut")
    cut_pnp(tmp_path, name, column_one_band(tmp_path, name), ["tap", "licon"])
    assert ring_check.check(tmp_path, name)[0] == []


@pytest.mark.parametrize("layers", [["tap", "li", "met1", "licon", "mcon", "psdm"], ["psdm"]],
                         ids=["collector-removed", "psdm-removed"])
def test_ring_check_fails_on_a_pnp_without_a_collector(tmp_path, layers):
    name = write_pnp(tmp_path, 3, 3, True)
    print(f"pnp ring check: {name} with {', '.join(layers)} outside the n-well removed")
    drop_outside_well(tmp_path, name, layers)
    problems, _ = ring_check.check(tmp_path, name)
    assert "no collector: no tap under psdm" in problems


@pytest.mark.parametrize("text", [None, '{"cell": "pnp_1x1", "request"', "null\n"],
                         ids=["missing", "not-json", "not-an-object"])
def test_ring_check_fails_on_a_pnp_without_a_readable_summary(tmp_path, text):
    name = write_pnp(tmp_path)
    print(f"pnp ring check: {name} with its summary {'removed' if text is None else 'garbled'}")
    path = tmp_path / f"{name}.json"
    if text is None:
        os.remove(path)
    else:
        path.write_text(text)
    problems, report = ring_check.check(tmp_path, name)
    assert len(problems) == 1 and problems[0].startswith(str(path)), problems
    assert "the layout holds a pnp array" in problems[0]
    assert report.endswith("faulty")


def test_ring_check_follows_the_summary_over_the_layout(tmp_path):
    name = write_pnp(tmp_path)
    print(f"pnp ring check: {name} with a summary that asks for a ring")
    path = tmp_path / f"{name}.json"
    record = json.loads(path.read_text())
    record["request"] = {"primitive": "ring", "kind": "ptap"}
    path.write_text(json.dumps(record))
    problems, _ = ring_check.check(tmp_path, name)
    assert problems == ["2 closed tap loops, one expected"]


def test_ring_check_scope_holds_the_pnp_arrays_and_not_the_mim_arrays():
    from goalbias import cli
    print("pnp ring check: scope of check ring")
    assert "pnp" in cli.SCOPE["ring"] and "mim" not in cli.SCOPE["ring"]


# a capacitor flag of false, and the count of stray units

ONE_BRANCH = """.subckt one_branch G S D1 B
X0 D1 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
X1 S G D1 B sky130_fd_pr__nfet_01v8 w=2 l=4
.ends one_branch
"""
REQUEST_ONE_BRANCH = {"primitive": "mirror", "dev": "nfet_01v8", "ratio": [2], "w": 2.0, "l": 4.0, "stack": [1],
                      "dummies": False, "diode": False, "sources": "common"}


@pytest.mark.parametrize("request_, case", [(REQUEST_ONE_BRANCH, None), (REQUEST_1_1_3, "mirror_1_1_3.spice"),
                                            (REQUEST_CASCODE, "mirror_cascode.spice")],
                         ids=["one-branch", "three-branches", "cascoded"])
def test_capacitor_false_in_a_summary_is_read_as_a_mirror(tmp_path, request_, case):
    # write both summaries as JSON, so the flag is read back as the check reads it
    text = ONE_BRANCH if case is None else read_case(case)
    (tmp_path / "extracted").mkdir()
    for cell, request in (("without", request_), ("false", dict(request_, capacitor=False))):
        write_summary(tmp_path / "views", cell, request)
        (tmp_path / "extracted" / f"{cell}.spice").write_text(text)
    plain_problems, plain = extracted.check(tmp_path / "views", tmp_path / "extracted", "without")
    problems, report = extracted.check(tmp_path / "views", tmp_path / "extracted", "false")
    print(report)
    assert plain_problems == []
    assert problems == []
    assert report == plain.replace("without: ", "false: ")
    assert all(not branch["capacitor"] for branch in extracted.expected(dict(request_, capacitor=False))["branches"])


def test_stray_units_are_counted_on_their_own_branch():
    # two of the three units of D3 stay on S where the request gives D3 a source of its own
    netlist = netlist_1_1_3()
    netlist["ports"].insert(netlist["ports"].index("S") + 1, "S3")
    moved = next(device for device in netlist["devices"] if device["name"] == "X6")
    assert moved["nets"] == ["net_9_355_5_905", "G", "S", "B"]
    moved["nets"][2] = "S3"
    problems, lines = extracted.compare(dict(REQUEST_1_1_3, sources=["S", "S", "S3"]), netlist)
    print(problems)
    assert problems == ["branch D3: 2 units end on S, S3 requested"]
    assert "branch D3: requested 3 units of stack 2, extracted 3 units of stack 2" in lines
