# cap_mim_m3_1 array

import pytest

import goalbias
from goalbias.checks import extracted
from goalbias.primitives import mim as array


def test_units_sit_at_the_capm_spacing():
    cell = goalbias.mim(rows=2, cols=2, w=5, l=5)
    corners = sorted((round(device["gate"].x0, 3), round(device["gate"].y0, 3)) for device in cell.devices)
    assert corners == [(0.14, 0.14), (0.14, 5.98), (5.98, 0.14), (5.98, 5.98)]
    assert list(cell.ports) == ["TOP", "BOT"]
    assert all(device["nets"] == ["TOP", "BOT"] for device in cell.devices)


def test_outline_is_the_bottom_plate():
    # 2 x 5 um + 0.84 um between, and 0.14 um of met3 all round
    cell = goalbias.mim(rows=2, cols=2, w=5, l=5)
    assert cell.bbox().width == pytest.approx(2 * 5 + 0.84 + 2 * 0.14)
    assert cell.area_um2 == pytest.approx((2 * 5 + 0.84 + 2 * 0.14) ** 2)


def test_capacitance_matches_hand_calculation():
    # the kit's 2 fF/um2 on (w + 0.15) x (l + 0.15): 4 x 2 x 5.15 x 5.15 = 212.18 fF
    cell = goalbias.mim(rows=2, cols=2, w=5, l=5)
    assert cell.report["capacitance_f"] == pytest.approx(212.18e-15, rel=1e-6)
    assert cell.report["drawn_area_um2"] == 100


EXTRACTED = """.subckt m TOP BOT
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 BOT TOP 1e-14
.ends m
"""
REQUEST = {"primitive": "mim", "rows": 1, "cols": 2, "w": 5.0, "l": 5.0}


def test_extracted_mim_passes():
    problems, lines = extracted.compare(REQUEST, extracted.parse(EXTRACTED))
    assert problems == []
    assert "units: requested 2, extracted 2" in lines


@pytest.mark.parametrize("old, new, expected", [
    ("X1 TOP BOT", "X1 BOT TOP", "1 units not from TOP to BOT, first X1"),
    ("X1 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n", "", "1 units, 2 requested"),
    ("l=5 w=5\nCw0", "l=5.06 w=5\nCw0", "X1: l = 5.06 um, 5 um requested"),
    ("X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=5 w=5", "X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=5 w=4.94", "X0: w = 4.94 um"),
], ids=["reversed", "missing-unit", "long-first", "narrow-second"])
def test_extracted_mim_fails(old, new, expected):
    problems, _ = extracted.compare(REQUEST, extracted.parse(EXTRACTED.replace(old, new)))
    assert any(problem.startswith(expected) for problem in problems), problems


def test_extracted_mim_refuses_a_capacitor_without_sizes():
    from goalbias.errors import CheckError
    with pytest.raises(CheckError):
        extracted.parse(EXTRACTED.replace("l=5 w=5\nX1", "w=5\nX1"))


def test_unit_limits():
    assert goalbias.mim(w=array.UNIT_MIN, l=array.UNIT_MIN).report["units"] == 1
