# Model bins of the block's devices

import dataclasses
import os
import re

import pytest

from goalbias.blocks import nbias as block
from goalbias.blocks.nbias import Device
from goalbias.errors import CheckError
from goalbias.sizing import bins, nbias as sizing

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "bins_models.spice")


@pytest.fixture(scope="module")
def case_bins():
    return {"nfet": bins.read_bins("nfet", CASE)}


def test_reads_both_bins_of_the_case(case_bins):
    first, second = case_bins["nfet"]
    assert (first.name, second.name) == ("nshort_model.1", "nshort_model.2")
    assert (first.lmin, first.lmax, first.wmin, first.wmax) == pytest.approx((8, 20.2, 5, 7))
    assert (second.lmin, second.lmax) == pytest.approx((4, 8))


def test_reads_the_kit(case_bins):
    for kind in ("nfet", "pfet"):
        table = bins.read_bins(kind)
        print(f"{kind}: {len(table)} bins")
        assert len(table) > 10
        assert len({entry.name for entry in table}) == len(table)
        assert all(re.fullmatch(rf"{kind[0]}short_model\.\d+", entry.name) for entry in table)
        assert bins.find(kind, 7.5, 16, table)[0].wmin == pytest.approx(7)


# margins just inside and just past 2 %, at each edge

@pytest.mark.parametrize("w, l, fails", [
    (5.0 * 1.021, 12, False), (5.0 * 1.019, 12, True),
    (7.0 / 1.021, 12, False), (7.0 / 1.019, 12, True),
    (6, 8.0 * 1.021, False), (6, 8.0 * 1.019, True),
    (6, 20.2 / 1.021, False), (6, 20.2 / 1.019, True),
    (6, 8, True), (7, 12, True),
])
def test_margin_from_each_edge(case_bins, w, l, fails):
    problems = bins.edge_problems([("nfet", w, l)], case_bins)
    print(problems)
    assert bool(problems) == fails


def test_a_problem_names_the_bin_by_its_model(case_bins):
    problems = bins.edge_problems([("nfet", 6, 8)], case_bins)
    assert len(problems) == 1 and "edge of bin nshort_model.1 (W 5 to 7 um, L 8 to 20.2 um)" in problems[0]


def test_every_device_is_judged_whatever_its_place(case_bins):
    good, edge = ("nfet", 6, 12), ("nfet", 6, 8)
    assert len(bins.edge_problems([good, edge], case_bins)) == 1
    assert len(bins.edge_problems([edge, good], case_bins)) == 1


def test_outside_every_bin_fails(case_bins):
    problems = bins.edge_problems([("nfet", 3, 12)], case_bins)
    assert problems and "0 of the kit's bins" in problems[0]


def test_missing_and_garbled_models_fail(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        bins.read_bins("nfet", str(tmp_path / "none.spice"))
    with open(CASE) as handle:
        text = handle.read()
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text.replace("lmax = 2.02E-5", "lmax = x"))
    with pytest.raises(CheckError, match="lmax"):
        bins.read_bins("nfet", str(garbled))
    with pytest.raises(CheckError, match="no subcircuit"):
        bins.read_bins("pfet", CASE)
    with pytest.raises(CheckError, match="nokit"):
        bins.read_bins("nokit", CASE)


def test_geometries_of_the_schematic():
    chosen = sizing.choose()
    found = bins.geometries(block.schematic(chosen))
    assert found == sizing.devices(chosen) or sorted(found) == sorted(sizing.devices(chosen))
    with pytest.raises(CheckError, match="cannot read"):
        bins.geometries("XM1 d g s b sky130_fd_pr__nfet_01v8 W=1\n")
    with pytest.raises(CheckError, match="no fet"):
        bins.geometries("* empty\n")


def test_sizing_refuses_a_unit_on_a_bin_edge():
    # the pfet unit of the first sizing, whose ff runs stopped
    chosen = dataclasses.replace(sizing.choose(), punit=Device(7.0, 16.0))
    _, problems = sizing.report(chosen)
    assert any("pfet W = 7 um, L = 16 um" in problem for problem in problems)


def test_every_geometry_of_the_block_simulates(tmp_path):
    with open(os.path.join(ROOT, "cells", "nbias.spice")) as handle:
        devices = bins.geometries(handle.read())
    print("geometries: " + ", ".join(f"{kind} {w:g}/{l:g}" for kind, w, l in devices))
    problems = bins.simulate(devices, str(tmp_path))
    assert problems == []
    assert len(os.listdir(tmp_path)) == len(bins.points()) == 15


def test_a_geometry_that_does_not_simulate_fails(tmp_path):
    # no bin holds a 0.3 um wide nfet
    problems = bins.simulate([("nfet", 0.3, 8.0)], str(tmp_path), jobs=3)
    print(problems[0])
    assert len(problems) == 15
