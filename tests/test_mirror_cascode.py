# Mirror cascodes on the strip, sources of their own and one branch

import json
import subprocess
import sys

import pytest

import goalbias
from goalbias.primitives.mirror_rows import COLUMN, POLY_SPACE, REACH, Geometry

CASCODED = dict(dev="nfet_01v8", ratio=[1, 2, 1], w=2, l=4, stack=[1, 1, 2], cascode=[True, True, False],
                cascode_l=0.5)


def active(cell, gate):
    return [device for device in cell.devices if device["nets"][1] == gate]


def units_of(cell):
    """Each unit's devices, by the unit index in its inner node names or its lone gate."""
    chains = {}
    for device in cell.devices:
        if device["nets"][1] not in ("G", "C"):
            continue
        names = [net for net in (device["nets"][0], device["nets"][2]) if net.startswith(("u", "i"))]
        key = names[0].split("_")[0].lstrip("ui") if names else device["name"]
        chains.setdefault(key, []).append(device)
    return chains


# cascoded units

def test_each_cascoded_unit_holds_one_cascode_between_its_gates_and_its_drain():
    cell = goalbias.mirror(**CASCODED)
    cascodes = active(cell, "C")
    print(cell.spice_text())
    assert len(cascodes) == 3
    for device in cascodes:
        drain, _, inner, _ = device["nets"]
        if drain.startswith("u"):
            drain, inner = inner, drain
        assert drain in ("G", "D2") and inner.endswith("_c")
        assert device["params"] == {"L": 0.5, "W": 2}
        below = [other for other in active(cell, "G") if inner in (other["nets"][0], other["nets"][2])]
        assert len(below) == 1
    assert len({net for device in cascodes for net in device["nets"] if net.endswith("_c")}) == 3


def test_uncascoded_branch_has_no_cascode_and_keeps_its_stack():
    cell = goalbias.mirror(**CASCODED)
    third = [device for device in cell.devices if "D3" in device["nets"][::2] and device["nets"][1] != "B"]
    assert [device["nets"][1] for device in third] == ["G"]
    assert len(active(cell, "G")) == 1 + 2 + 2


def test_reference_is_a_diode_through_its_cascode():
    cell = goalbias.mirror(**CASCODED)
    reference = [device for device in active(cell, "C") if "G" in device["nets"][::2]]
    assert len(reference) == 1
    assert "C" in cell.ports and list(cell.ports)[:2] == ["G", "C"]


def test_cascode_gate_is_drawn_at_its_length_and_the_units_width():
    cell = goalbias.mirror(**CASCODED)
    for device in active(cell, "C"):
        assert device["gate"].width == pytest.approx(0.5) and device["gate"].height == pytest.approx(2)


@pytest.mark.parametrize("slots", [1, 2])
def test_cascode_place_lengthens_each_slot_by_its_gate_and_one_poly_space(slots):
    plain = Geometry(1, slots, 4, True, 0.15)
    cascoded = Geometry(1, slots, 4, True, 0.15, cascode_l=0.5)
    print(f"{slots} slots: {plain.length} um plain, {cascoded.length} um cascoded")
    assert cascoded.length - plain.length == pytest.approx(slots * (0.5 + POLY_SPACE), abs=1e-9)
    assert cascoded.slot_pitch - plain.slot_pitch == pytest.approx(0.5 + POLY_SPACE, abs=1e-9)

    # the cascode stands at the poly spacing from the gate, on the side away from the middle of the row
    gate = cascoded.gate_x[-1][0]
    place = cascoded.cascode_x[-1]
    assert place[0] - gate[1] == pytest.approx(POLY_SPACE)
    if slots == 2:
        assert cascoded.gate_x[0][0][0] - cascoded.cascode_x[0][1] == pytest.approx(POLY_SPACE)
        assert cascoded.column_x[1] - cascoded.gate_x[0][0][1] == pytest.approx(COLUMN / 2)


def test_cascoded_rows_put_every_drain_on_the_cascode_side():
    cell = goalbias.mirror("pfet_01v8", ratio=[1, 1, 1, 1], w=3, l=2, cascode=True, cascode_l=0.6)
    for device in active(cell, "C"):
        drain = device["nets"][0] if not device["nets"][0].endswith("_c") else device["nets"][2]
        assert drain in ("G", "D2", "D3", "D4")
    assert cell.report["tap_reach_um"] <= REACH


# sources of their own

def test_sources_of_their_own_share_diffusion_only_with_their_own_net():
    cell = goalbias.mirror("nfet_01v8", ratio=[1, 4, 1, 1, 1], w=2, l=4, sources=["S", "S2", "S", "S", "S"],
                           cascode=True, cascode_l=0.5)
    print(cell.report["rows"])
    assert list(cell.ports) == ["G", "C", "S", "S2", "D2", "D3", "D4", "D5", "B"]
    second = [device for device in active(cell, "G") if "S2" in device["nets"][::2]]
    assert len(second) == 4
    for device in active(cell, "G"):
        ends = set(device["nets"][::2])
        assert not {"S", "S2"} <= ends


@pytest.mark.parametrize("sources, allowed", [
    (["S", "X2"], "each S or S followed by a number"),
    (["S", "S0"], "a number from 1"),
    (["S"], "a list of 2 source nets"),
    ("shared", "common, separate"),
], ids=["bad-name", "zero", "too-few", "unknown-word"])
def test_bad_source_list_is_refused(sources, allowed):
    with pytest.raises(goalbias.RequestError) as refusal:
        goalbias.mirror("nfet_01v8", ratio=[1, 1], w=2, l=4, sources=sources)
    assert refusal.value.parameter == "sources" and allowed in str(refusal.value)


# one branch

def test_one_branch_diode_stack_has_gate_source_and_ring_only():
    cell = goalbias.mirror("nfet_01v8", ratio=[1], w=0.5, l=9.5, stack=8)
    assert list(cell.ports) == ["G", "S", "B"]
    gates = active(cell, "G")
    assert len(gates) == 8 and {device["params"]["L"] for device in gates} == {9.5}
    ends = [net for device in gates for net in device["nets"][::2] if not net.startswith(("i", "u"))]
    assert sorted(ends) == ["G", "S"]


def test_mos_capacitor_puts_drain_and_source_on_one_net():
    cell = goalbias.mirror("nfet_01v8", ratio=[4], w=5, l=10, diode=False, capacitor=True)
    assert list(cell.ports) == ["G", "S", "B"]
    gates = active(cell, "G")
    assert len(gates) == 4 and all(device["nets"][0] == device["nets"][2] == "S" for device in gates)
    assert cell.name.endswith("_moscap")


def test_stacked_mos_capacitor_ends_each_unit_on_its_source():
    cell = goalbias.mirror("pfet_01v8", ratio=[2], w=2, l=4, stack=2, diode=False, capacitor=True)
    gates = active(cell, "G")
    ends = [net for device in gates for net in device["nets"][::2] if not net.startswith(("i", "u"))]
    assert len(gates) == 4 and set(ends) == {"S"} and len(ends) == 4


@pytest.mark.parametrize("changes, parameter, allowed", [
    (dict(ratio=[1, 1], diode=False, capacitor=True), "capacitor", "one branch and diode false"),
    (dict(ratio=[2], capacitor=True), "capacitor", "one branch and diode false"),
    (dict(ratio=[2], diode=False, capacitor=True, cascode=True), "cascode", "false for a MOS capacitor"),
    (dict(capacitor="yes"), "capacitor", "true or false"),
], ids=["two-branches", "diode", "cascoded", "not-a-flag"])
def test_bad_capacitor_request_is_refused(changes, parameter, allowed):
    request = dict(dev="nfet_01v8", ratio=[1], w=2, l=4)
    request.update(changes)
    with pytest.raises(goalbias.RequestError) as refusal:
        goalbias.mirror(**request)
    assert refusal.value.parameter == parameter and allowed in str(refusal.value)


# cascode bounds

@pytest.mark.parametrize("changes, parameter, allowed", [
    (dict(cascode=True, cascode_l=0.265), "cascode_l", "at least 0.27 um"),
    (dict(cascode=True, cascode_l=16.005), "cascode_l", "at most 16 um"),
    (dict(cascode=True, cascode_l=0.503), "cascode_l", "on the 5 nm grid"),
    (dict(cascode_l=0.5), "cascode_l", "left out when no branch is cascoded"),
    (dict(cascode=[True]), "cascode", "a list of 2 of them"),
    (dict(cascode=[True, 1]), "cascode", "a list of 2 of them"),
    (dict(cascode=True, l=0.265), "l", "at least 0.27 um in a cascoded mirror"),
], ids=["short", "long", "off-grid", "without-cascode", "too-few-flags", "not-a-flag", "short-unit"])
def test_bad_cascode_request_is_refused(changes, parameter, allowed):
    request = dict(dev="nfet_01v8", ratio=[1, 1], w=2, l=4)
    request.update(changes)
    with pytest.raises(goalbias.RequestError) as refusal:
        goalbias.mirror(**request)
    assert refusal.value.parameter == parameter and allowed in str(refusal.value)


@pytest.mark.parametrize("cascode_l", [0.27, 16.0], ids=["shortest", "longest"])
def test_cascode_length_at_each_bound_is_accepted(cascode_l):
    cell = goalbias.mirror("nfet_01v8", ratio=[1, 1], w=2, l=16, cascode=True, cascode_l=cascode_l)
    assert {device["params"]["L"] for device in active(cell, "C")} == {cascode_l}


def test_cascode_defaults_to_half_a_micron():
    cell = goalbias.mirror("nfet_01v8", ratio=[1, 1], w=2, l=4, cascode=True)
    assert cell.request["cascode_l"] == 0.5 and cell.name.endswith("_c0p5")


def test_request_without_cascodes_is_written_as_before():
    cell = goalbias.mirror("nfet_01v8", ratio=[1, 1, 3], w=1, l=4, stack=2)
    assert "cascode" not in cell.request and "C" not in cell.ports


def test_default_name_tells_cascode_choices_apart():
    names = {goalbias.mirror("nfet_01v8", ratio=[1, 1], w=2, l=4, **extra).name
             for extra in (dict(), dict(cascode=True), dict(cascode=[True, False]), dict(cascode=True, cascode_l=1),
                           dict(sources=["S", "S2"]))}
    assert len(names) == 5
    print(sorted(names))


# the block's banks

# The unit order takes rows at an even pitch, so rows 3 and 4 tie, while the inner tap strip drawn later puts the
# reference's row 0.06 um further from the centre than a sink's. Listed as goalbias:miss:nbias_nunits_reference_centre.
@pytest.mark.xfail(strict=True, reason="listed miss goalbias:miss:nbias_nunits_reference_centre")
def test_nmos_bank_keeps_the_reference_by_the_centre():
    from goalbias import grid
    cell = grid.CELLS["nbias_nunits"]()
    offsets = cell.report["centroid_offset_um"]
    print(cell.report["rows"], offsets)
    reference = sum(value * value for value in offsets["D1"]) ** 0.5
    others = sorted(sum(value * value for value in offset) ** 0.5 for branch, offset in offsets.items()
                    if branch not in ("D1", "D2"))
    assert reference <= others[0] + 1e-9
    assert offsets["D2"] == pytest.approx([0.0, 0.0], abs=0.1)


def test_nmos_bank_takes_two_tap_groups_where_the_first_far_row_gave_three():
    from goalbias import grid
    cell = grid.CELLS["nbias_nunits"]()
    assert cell.report["groups"] == 2 and cell.report["tap_reach_um"] <= REACH


# command line

def test_command_line_takes_cascodes_sources_and_a_capacitor(tmp_path):
    base = [sys.executable, "-m", "goalbias.cli", "mirror", "--dev", "nfet_01v8", "--w", "2", "--l", "4"]
    runs = {
        "cascoded": ["--ratio", "1:2:1", "--stack", "1:1:2", "--cascode", "1:1:0", "--cascode-l", "0.6"],
        "sources": ["--ratio", "1:2", "--sources", "S:S2", "--cascode"],
        "capacitor": ["--ratio", "3", "--capacitor", "--no-diode"],
    }
    for name, extra in runs.items():
        result = subprocess.run(base + extra + ["-o", str(tmp_path / f"{name}.gds")], capture_output=True, text=True)
        print(name, result.stdout.splitlines()[-1:], result.stderr)
        assert result.returncode == 0
    request = json.loads((tmp_path / "cascoded.json").read_text())["request"]
    assert request["cascode"] == [True, True, False] and request["cascode_l"] == 0.6
    assert json.loads((tmp_path / "sources.json").read_text())["request"]["sources"] == ["S", "S2"]
    assert json.loads((tmp_path / "capacitor.json").read_text())["request"]["capacitor"] is True

    refused = subprocess.run(base + ["--ratio", "1:1", "--cascode", "1:2", "-o", str(tmp_path / "x.gds")],
                             capture_output=True, text=True)
    assert refused.returncode != 0 and "cascode" in refused.stderr
