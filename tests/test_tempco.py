# Resistor tempco tests

import math

import pytest

from goalbias.requests import RequestError
from goalbias.sizing import tempco


# hand factors

def test_high_corner_by_hand():
    # TC1 = -1.47e-3 - 5e-7 * 2300 = -2.62e-3
    # -20 C: 1 + 2.62e-3 * 45 + 2.7e-6 * 45**2 = 1.12337
    # 85 C: 1 - 2.62e-3 * 60 + 2.7e-6 * 60**2 = 0.85252
    cold = tempco.correction("high", -20)
    hot = tempco.correction("high", 85)
    print(f"high corner: {cold:.6f} at -20 C, {hot:.6f} at 85 C")
    assert round(cold, 4) == 1.1234
    assert round(hot, 4) == 0.8525


@pytest.mark.parametrize("corner", tempco.CORNERS)
def test_unity_at_tnom(corner):
    assert tempco.correction(corner, 25) == 1.0
    assert tempco.correction(corner, 25.0) == 1.0


@pytest.mark.parametrize("corner", tempco.CORNERS)
def test_falls_with_temperature(corner):
    factors = [tempco.correction(corner, temp) for temp in range(-40, 126, 5)]
    print(f"{corner}: {factors[0]:.4f} at -40 C down to {factors[-1]:.4f} at 125 C")
    assert all(later < earlier for earlier, later in zip(factors, factors[1:]))


def test_high_corner_is_the_widest():
    cold = [tempco.correction(corner, -20) for corner in ("low", "typical", "high")]
    hot = [tempco.correction(corner, 85) for corner in ("low", "typical", "high")]
    assert cold == sorted(cold)
    assert hot == sorted(hot, reverse=True)


# refusals

@pytest.mark.parametrize("corner", ["tt", "High", "", None])
def test_refuses_unknown_corner(corner):
    with pytest.raises(RequestError, match="corner"):
        tempco.correction(corner, 27)


@pytest.mark.parametrize("temp", [math.nan, math.inf, -math.inf, "27", None, True])
def test_refuses_bad_temperature(temp):
    with pytest.raises(RequestError, match="temp_c"):
        tempco.correction("typical", temp)


# bench

def test_measure_refuses_an_unknown_corner(tmp_path):
    with pytest.raises(RequestError):
        tempco.measure("nokit", str(tmp_path))


def test_deck_at_tt(tmp_path):
    print(f"running benches/rb_tempco.sp at the typical corner in {tmp_path}")
    readings = {reading.temp_c: reading for reading in tempco.measure("typical", str(tmp_path))}
    for reading in readings.values():
        print(f"{reading.temp_c:5.0f} C: kit {reading.kit_ohms:.0f} ohm, plain {reading.plain_ohms:.0f} ohm")

    # kit leg reads the same at every temperature
    kit = [reading.kit_ohms for reading in readings.values()]
    assert max(kit) / min(kit) - 1 < 1e-3
    assert readings[27.0].kit_ohms == pytest.approx(737.4e3, rel=1e-3)

    # plain resistor follows TC1 and TC2
    ratio = readings[85.0].plain_ohms / readings[27.0].plain_ohms
    hand = tempco.correction("typical", 85) / tempco.correction("typical", 27)
    print(f"plain resistor 85 C over 27 C: {ratio:.5f}, by hand {hand:.5f}")
    assert ratio == pytest.approx(hand, rel=1e-3)
