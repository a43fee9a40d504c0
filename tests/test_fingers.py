# Units wider than the tap reach, drawn as parallel fingers

import json
import os

import pytest

from goalbias import compare
from goalbias.checks import extracted
from goalbias.errors import CheckError
from goalbias.primitives import mirror as mirror_module
from goalbias.primitives.mirror import FINGER_W, mirror
from goalbias.primitives.mirror_rows import REACH
from goalbias.primitives.pair import pair
from goalbias.requests import RequestError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
WIDE = dict(dev="pfet_01v8", ratio=[1, 1], w=100, l=16, stack=1)


def branch_widths(cell):
    """Total gate width of each branch's gates, and the width of each of its devices."""
    totals, widths = {}, {}
    for device in cell.devices:
        if device["branch"] is None:
            continue
        totals[device["branch"]] = totals.get(device["branch"], 0.0) + device["params"]["W"]
        widths.setdefault(device["branch"], set()).add(device["params"]["W"])
    return totals, widths


# the request of the review and the widest unit

def test_review_request_at_29_um_draws_as_two_fingers():
    cell = mirror("pfet_01v8", ratio=[1, 1], w=29, l=16, stack=1, dummies=True, diode=True)
    totals, widths = branch_widths(cell)
    print(cell.report, totals, widths)
    assert cell.request["fingers"] == 2 and cell.report["fingers"] == 2
    assert widths == {0: {14.5}, 1: {14.5}}
    assert totals == {0: pytest.approx(29), 1: pytest.approx(29)}
    assert cell.report["tap_reach_um"] <= REACH


def test_widest_unit_draws_as_four_fingers_of_25_um():
    cell = mirror(**WIDE)
    totals, widths = branch_widths(cell)
    print(cell.report, totals)
    assert cell.request["fingers"] == 4
    assert widths == {0: {25.0}, 1: {25.0}}
    assert totals == {0: pytest.approx(100), 1: pytest.approx(100)}
    assert cell.report["tap_reach_um"] <= REACH


def test_fingers_keep_inner_nodes_of_their_own():
    cell = mirror("nfet_01v8", ratio=[1, 1], w=60, l=8, stack=2)
    inner = [device["nets"][2] for device in cell.devices if device["branch"] is not None and
             device["nets"][2].startswith("u")]
    print(cell.request["fingers"], inner)
    assert cell.request["fingers"] == 3
    assert len(inner) == len(set(inner)) == 2 * 3


def test_unit_that_fits_one_row_has_no_fingers():
    cell = mirror("pfet_01v8", ratio=[1, 1], w=25, l=16, stack=1)
    assert "fingers" not in cell.request and "fingers" not in cell.report
    assert {device["params"]["W"] for device in cell.devices} == {25.0}


def test_short_row_of_a_wide_unit_stays_whole():
    # one 0.15 um gate leaves the row short, so the side contacts reach every point of it
    cell = mirror("nfet_01v8", ratio=[1, 1], w=100, l=0.15, stack=1)
    assert "fingers" not in cell.request
    assert cell.report["tap_reach_um"] <= REACH


def test_pair_of_wide_devices_draws_fingers():
    cell = pair("nfet_01v8", w=60, l=16, units=[1, 1])
    totals, _ = branch_widths(cell)
    print(cell.request, totals)
    assert cell.request["fingers"] == 3
    assert totals == {0: pytest.approx(60), 1: pytest.approx(60)}


def test_fingers_take_the_fewest_equal_widths_on_the_grid():
    # 50.005 um is 10001 grid steps, 73 x 137, so two to seventy-two fingers cannot share it equally
    assert mirror_module.finger_counts(50.005, 2, 2)[0] == []
    assert mirror_module.finger_counts(50.01, 2, 2)[0][0] == 3
    assert mirror_module.finger_counts(FINGER_W * 2, 2, 2)[0][0] == 2
    assert mirror_module.finger_counts(FINGER_W * 2 + 0.01, 2, 2)[0][0] == 3


# requests still refused name what the user gave

def test_width_that_splits_into_no_equal_fingers_names_w():
    with pytest.raises(RequestError) as refused:
        mirror("nfet_01v8", ratio=[1, 1], w=29.005, l=16, stack=1)
    print(refused.value)
    assert refused.value.parameter == "w"
    assert "29 or 29.01 um" in str(refused.value)


def test_too_many_fingers_names_w_and_its_true_bound():
    request = dict(dev="nfet_01v8", ratio=[1, 31], l=16, stack=1)
    with pytest.raises(RequestError) as refused:
        mirror(w=100, **request)
    message = str(refused.value)
    print(message)
    assert refused.value.parameter == "w"
    bound = float(message.split("at most ")[1].split(" um")[0])
    mirror(w=bound, **request)
    with pytest.raises(RequestError):
        mirror(w=round(bound + 0.005, 3), **request)


def test_out_of_reach_rows_that_the_user_gave_name_rows():
    with pytest.raises(RequestError) as refused:
        mirror("nfet_01v8", ratio=[1, 1], w=100, l=16, stack=1, rows=1)
    print(refused.value)
    assert refused.value.parameter == "rows"


def test_far_top_row_starts_a_group_under_it():
    # both rows out of reach of the far tap together; the top one now gets a tap strip under it
    cell = mirror("nfet_01v8", ratio=[1, 3], w=14.185, l=8, stack=2, rows=2)
    print(cell.report)
    assert cell.report["groups"] == 2
    assert cell.report["tap_reach_um"] <= REACH


# checks and comparisons read the fingers

def test_extracted_check_wants_every_finger_at_its_width():
    want = extracted.expected(mirror(**WIDE).request)
    print(want)
    assert want["w"] == pytest.approx(25) and want["unit_w"] == 100 and want["fingers"] == 4
    assert [branch["units"] for branch in want["branches"]] == [4, 4]
    assert want["gates"] == {"G": 8}


@pytest.mark.parametrize("fingers", [0, True, "4", 2.0])
def test_extracted_check_refuses_garbled_fingers(fingers):
    request = dict(mirror(**WIDE).request, fingers=fingers)
    with pytest.raises(CheckError, match="fingers"):
        extracted.expected(request)


def test_magic_devices_take_one_finger_each():
    devices = compare.magic_devices("mirror_wide_fingers", compare.REQUESTS["mirror_wide_fingers"])
    print(devices)
    assert [(device.w, device.l, device.nf) for device in devices] == [(25.0, 16.0, 4), (25.0, 16.0, 4)]


# the extracted-size check on Magic's netlist of the grid cell

def wide_netlist(old=None, new=None):
    with open(os.path.join(CASES, "extracted_mirror_wide_fingers.spice")) as handle:
        text = handle.read()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    return extracted.parse(text)


def test_extracted_wide_cell_passes_with_its_fingers():
    problems, lines = extracted.compare(mirror(**WIDE).request, wide_netlist())
    print("\n".join(lines))
    assert problems == []
    assert "fingers: 4 of 25 um in each unit of 100 um" in lines


@pytest.mark.parametrize("old, new, message", [
    ("X0 D2 G S B sky130_fd_pr__pfet_01v8 ad=3.5 pd=25.28 as=3.5 ps=25.28 w=25 l=16\n", "", "3 units, 4 requested"),
    ("X0 D2 G S B sky130_fd_pr__pfet_01v8 ad=3.5 pd=25.28 as=3.5 ps=25.28 w=25 ",
     "X0 D2 G S B sky130_fd_pr__pfet_01v8 ad=3.5 pd=25.28 as=3.5 ps=25.28 w=20 ", "w"),
], ids=["finger-missing", "finger-narrow"])
def test_extracted_wide_cell_fails_on_a_wrong_finger(old, new, message):
    problems, _ = extracted.compare(mirror(**WIDE).request, wide_netlist(old, new))
    print(problems)
    assert any(message in problem for problem in problems)


def test_extracted_wide_cell_fails_against_a_request_without_fingers():
    request = dict(mirror(**WIDE).request)
    del request["fingers"]
    problems, _ = extracted.compare(request, wide_netlist())
    print(problems)
    assert "X0: w = 25 um, 100 um requested" in problems
    assert "branch G: 4 units, 1 requested" in problems and "8 gates on G, 2 requested" in problems


@pytest.mark.parametrize("fingers", [None, 2], ids=["left-out", "two"])
def test_comparison_refuses_a_summary_of_other_fingers(tmp_path, fingers):
    summary = mirror(**WIDE, name="mirror_wide_fingers").summary()
    if fingers is None:
        del summary["request"]["fingers"]
    else:
        summary["request"]["fingers"] = fingers
    (tmp_path / "mirror_wide_fingers.json").write_text(json.dumps(summary))
    with pytest.raises(compare.CompareError, match="fingers"):
        compare.read_cell(str(tmp_path), "mirror_wide_fingers", compare.REQUESTS["mirror_wide_fingers"])


def test_comparison_takes_the_summary_of_the_grid_cell(tmp_path):
    summary = mirror(**WIDE, name="mirror_wide_fingers").summary()
    (tmp_path / "mirror_wide_fingers.json").write_text(json.dumps(summary))
    taken = compare.read_cell(str(tmp_path), "mirror_wide_fingers", compare.REQUESTS["mirror_wide_fingers"])
    assert taken["request"]["fingers"] == 4
