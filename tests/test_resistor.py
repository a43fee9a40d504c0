# res_xhigh_po meander

import klayout.db as db
import pytest

import goalbias
from goalbias.primitives import resistor as meander
from goalbias.tech import LAYERS


def test_leg_resistance_matches_hand_calculation():
    # w = 0.35 um: weff = 0.35 - 0.056 - 0.0672 x 0.34 = 0.271152 um; body 2000 x 99.9408 / 0.271152
    # = 737156 ohm; each head 188.2 / (0.271152 + 1.41) = 111.95 ohm
    assert meander.leg_ohms(0.35, 100) == pytest.approx(737156 + 2 * 111.95, rel=1e-5)


@pytest.mark.parametrize("w", meander.WIDTHS)
@pytest.mark.parametrize("ohms", [5e4, 2e5, 1e6])
def test_leg_length_inverts_leg_resistance(w, ohms):
    # within half a 5 nm grid step of body
    l = meander.leg_length(ohms, w)
    step = meander.RSHEET * 0.0025 / meander.model_width(w)
    assert meander.leg_ohms(w, l) == pytest.approx(ohms, abs=step + 1e-6)


def test_divider_splits_its_value_over_the_legs():
    cell = goalbias.resistor("res_xhigh_po", ohms=2.4e6, w=0.35, fold=12)
    assert cell.request["l"] == meander.leg_length(2.4e6 / 12, 0.35)
    assert cell.report["ohms"] == pytest.approx(2.4e6, rel=1e-4)
    legs = [device for device in cell.devices if device["nets"][:2] != ["B", "B"]]
    dummies = [device for device in cell.devices if device["nets"][:2] == ["B", "B"]]
    assert len(legs) == 12 and len(dummies) == 2
    assert list(cell.ports) == ["R0", "R1", "B"]


def test_legs_run_in_series_from_r0_to_r1():
    cell = goalbias.resistor("res_xhigh_po", ohms=3e5, w=0.69, fold=5, dummies=False)
    net, seen = "R0", set()
    while net != "R1":
        following = [d for d in cell.devices if d["name"] not in seen and net in d["nets"][:2]]
        assert len(following) == 1
        seen.add(following[0]["name"])
        first, second = following[0]["nets"][:2]
        net = second if first == net else first
    assert len(seen) == 5


@pytest.mark.parametrize("w, slots", [(0.35, 1), (0.69, 1), (1.41, 2), (2.85, 4), (5.73, 8)])
def test_each_head_carries_the_slots_that_fit(tmp_path, w, slots):
    cell = goalbias.resistor("res_xhigh_po", ohms=2e4 * w, w=w, fold=1, dummies=False, name="one")
    cell.write(str(tmp_path / "one.gds"))
    layout = db.Layout()
    layout.read(str(tmp_path / "one.gds"))
    top = layout.cell("one")
    licon = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["licon"])))
    tap = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["tap"])))
    heads = [box for box in (polygon.bbox() for polygon in (licon - tap).each()) if box.height() > 1000]
    assert len(heads) == 2 * slots
    assert all(box.width() == 190 and box.height() == 2000 for box in heads)


def test_body_marker_covers_each_leg_body_only(tmp_path):
    cell = goalbias.resistor("res_xhigh_po", ohms=1e5, w=0.35, fold=2, name="two")
    cell.write(str(tmp_path / "two.gds"))
    layout = db.Layout()
    layout.read(str(tmp_path / "two.gds"))
    top = layout.cell("two")
    marker = [polygon.bbox() for polygon in db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["poly_res"]))).each()]
    assert len(marker) == 4
    assert all(abs(box.height() * layout.dbu - cell.request["l"]) < 1e-6 and box.width() == 350 for box in marker)
