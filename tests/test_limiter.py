# Current-limiter offset

import math

import pytest

from goalbias.requests import RequestError
from goalbias.sizing import limiter


# weak inversion

def test_thermal_voltage_at_300_k():
    ut = limiter.thermal_voltage(300.0)
    print(f"U_T at 300 K = {ut * 1e3:.3f} mV")
    assert ut == pytest.approx(25.85e-3, abs=0.01e-3)


def test_ut_ln3_is_28p4_mv():
    # 25.85 mV times ln 3 = 1.0986
    offset = limiter.weak_offset(1.0, 300.0)
    print(f"U_T ln 3 at 300 K = {offset * 1e3:.2f} mV")
    assert offset == pytest.approx(25.85e-3 * 1.0986, rel=5e-4)
    assert round(offset * 1e3, 1) == 28.4


@pytest.mark.parametrize("n", [1.2, 1.5, 2.0])
def test_weak_offset_scales_with_n(n):
    assert limiter.weak_offset(n) == pytest.approx(n * limiter.weak_offset(1.0), rel=1e-12)


def test_weak_offset_scales_with_temperature():
    assert limiter.weak_offset(1.0, 360.0) == pytest.approx(1.2 * limiter.weak_offset(1.0, 300.0), rel=1e-12)


@pytest.mark.parametrize("n", [0.0, -1.3, math.nan, math.inf])
def test_bad_n_is_refused(n):
    with pytest.raises(RequestError, match="n ="):
        limiter.weak_offset(n)


@pytest.mark.parametrize("temp_k", [0.0, -20.0, math.nan])
def test_bad_temperature_is_refused(temp_k):
    with pytest.raises(RequestError, match="temp_k ="):
        limiter.weak_offset(1.0, temp_k)


@pytest.mark.parametrize("ratio", [1.0, 0.5, 0.0])
def test_ratio_of_one_or_less_is_refused(ratio):
    with pytest.raises(RequestError, match="ratio ="):
        limiter.weak_offset(1.0, ratio=ratio)


# strong inversion

def test_strong_offset_against_hand_value():
    # 100 mV times (1.7321 - 1)
    offset = limiter.strong_offset(0.1)
    print(f"V_ov = 100 mV: offset {offset * 1e3:.2f} mV")
    assert offset == pytest.approx(73.21e-3, abs=0.01e-3)


def test_strong_offset_scales_with_overdrive():
    assert limiter.strong_offset(0.3) == pytest.approx(3 * limiter.strong_offset(0.1), rel=1e-12)


def test_overdrive_for_quoted_offset():
    overdrive = limiter.overdrive_for(25e-3)
    print(f"square-law overdrive for 25 mV: {overdrive * 1e3:.2f} mV")
    assert overdrive == pytest.approx(34.15e-3, abs=0.01e-3)
    assert limiter.strong_offset(overdrive) == pytest.approx(25e-3, rel=1e-12)


@pytest.mark.parametrize("overdrive", [0.0, -0.1, math.nan])
def test_bad_overdrive_is_refused(overdrive):
    with pytest.raises(RequestError, match="overdrive ="):
        limiter.strong_offset(overdrive)


# printout

def test_printout_sets_both_beside_the_quoted_offset(capsys):
    assert limiter.main() == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "25.0 mV" in printed
    assert "28.4 mV" in printed
    assert "73.2 mV" in printed
