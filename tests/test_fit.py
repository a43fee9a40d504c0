# Kit fit of the unit devices

import copy
import json
import math

import numpy as np
import pytest

from goalbias.errors import CheckError
from goalbias.sizing import fit

SWEEP = np.arange(-0.3, 1.8, 0.005)


def synthetic_table(value=None):
    """A full table whose figures follow value(corner, temp, figure), all different by default."""
    value = value or (lambda corner, temp, figure: 1.0 + 0.01 * fit.CORNERS.index(corner) + 0.001 * temp)
    points = {}
    for corner in fit.CORNERS:
        points[corner] = {}
        for temp in fit.TEMPS_C:
            row = {device: {key: value(corner, temp, f"{device}.{key}") for key in fit.DEVICE_KEYS}
                   for device in fit.MODELS}
            row["vrb_v"] = value(corner, temp, "vrb_v")
            row["m"] = value(corner, temp, "m")
            points[corner][fit.temp_key(temp)] = row
    return {"generated": fit.GENERATED, "unit": {"w_um": 2.0, "l_um": 8.0}, "k": 8,
            "pair_current_a": 1e-8, "points": points}


def save(folder, data):
    path = folder / "fit_table.json"
    path.write_text(json.dumps(data))
    return str(path)


# EKV fit on synthetic currents

@pytest.mark.parametrize("n, vt0, ispec, temp_c", [
    (1.46, 0.57, 2.4e-7, 27.0),
    (1.75, 1.00, 6.1e-8, 27.0),
    (1.10, 0.30, 1.0e-8, -20.0),
    (1.60, 0.45, 5.0e-7, 85.0),
], ids=["nfet_like", "pfet_like", "low_n", "hot"])
def test_fit_recovers_known_parameters(n, vt0, ispec, temp_c):
    ut = fit.thermal_voltage(temp_c)
    fitted = fit.fit_ekv(SWEEP, fit.ekv_current(SWEEP, n, vt0, ispec, ut), ut)
    print(f"n {fitted['n']:.4f}, V_T0 {fitted['vt0_v']:.4f} V, I_spec {fitted['ispec_a']:.4g} A")
    assert fitted["n"] == pytest.approx(n, rel=0.01)
    assert fitted["vt0_v"] == pytest.approx(vt0, rel=0.01)
    assert fitted["ispec_a"] == pytest.approx(ispec, rel=0.01)


def test_fit_ignores_currents_outside_the_window():
    ut = fit.thermal_voltage(27.0)
    current = fit.ekv_current(SWEEP, 1.46, 0.57, 2.4e-7, ut)
    bent = np.where(current > 1e-6, 3.0 * current, current)
    bent = np.where(current < 1e-12, 0.5e-12, bent)
    fitted = fit.fit_ekv(SWEEP, bent, ut)
    assert fitted["n"] == pytest.approx(1.46, rel=0.01)
    assert fitted["vt0_v"] == pytest.approx(0.57, rel=0.01)
    assert fitted["ispec_a"] == pytest.approx(2.4e-7, rel=0.01)


def test_fit_takes_the_magnitude_of_negative_currents():
    ut = fit.thermal_voltage(27.0)
    current = -fit.ekv_current(SWEEP, 1.3, 0.6, 1e-7, ut)
    assert fit.fit_ekv(SWEEP, current, ut)["n"] == pytest.approx(1.3, rel=0.01)


def test_fit_refuses_a_sweep_outside_the_window():
    ut = fit.thermal_voltage(27.0)
    with pytest.raises(CheckError, match="sweep points"):
        fit.fit_ekv(SWEEP, np.full_like(SWEEP, 1e-3), ut)


def test_fit_refuses_a_nan_in_the_sweep():
    ut = fit.thermal_voltage(27.0)
    current = fit.ekv_current(SWEEP, 1.3, 0.6, 1e-7, ut)
    current[100] = math.nan
    with pytest.raises(CheckError, match="not finite"):
        fit.fit_ekv(SWEEP, current, ut)


def test_local_slope_of_an_exponential():
    ut = fit.thermal_voltage(27.0)
    current = 1e-15 * np.exp(SWEEP / (1.4 * ut))
    assert fit.local_slope(SWEEP, current, ut, 1e-8) == pytest.approx(1.4, rel=1e-3)


@pytest.mark.parametrize("temp_c", [-273.15, -300.0, math.nan])
def test_thermal_voltage_refuses_absolute_zero(temp_c):
    with pytest.raises(CheckError, match="absolute zero"):
        fit.thermal_voltage(temp_c)


# extremes over unequal points

@pytest.mark.parametrize("low, high", [
    (("ss", -20.0), ("sf", 85.0)),
    (("ff", 27.0), ("tt", -20.0)),
    (("fs", 85.0), ("ss", 27.0)),
])
@pytest.mark.parametrize("keys", [("m",), ("vrb_v",), ("nfet", "n"), ("pfet", "n_local")],
                         ids=["m", "vrb", "nfet_n", "pfet_n_local"])
def test_extremes_pick_the_lowest_and_highest_point(low, high, keys):
    figure = ".".join(keys)

    def value(corner, temp, name):
        if name == figure and (corner, temp) == low:
            return 1.0 - 1e-4
        if name == figure and (corner, temp) == high:
            return 2.0 + 1e-4
        return 1.5 + 0.001 * fit.CORNERS.index(corner) + 1e-5 * temp

    found_low, found_high = fit.extremes(synthetic_table(value), *keys)
    print(f"{figure}: lowest {found_low}, highest {found_high}")
    assert found_low == (*low, pytest.approx(1.0 - 1e-4))
    assert found_high == (*high, pytest.approx(2.0 + 1e-4))


# table on load

def test_table_round_trip(tmp_path):
    data = synthetic_table()
    path = fit.write(data, str(tmp_path / "fit_table.json"))
    assert fit.table(path) == data
    with open(path) as handle:
        assert next(iter(json.load(handle))) == "generated"


def test_missing_table_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        fit.table(str(tmp_path / "fit_table.json"))


def test_unreadable_table_fails(tmp_path):
    path = tmp_path / "fit_table.json"
    path.write_text("{\"generated\": ")
    with pytest.raises(CheckError, match="unreadable"):
        fit.table(str(path))


@pytest.mark.parametrize("corner", fit.CORNERS)
def test_table_missing_a_corner_fails(tmp_path, corner):
    data = synthetic_table()
    del data["points"][corner]
    with pytest.raises(CheckError, match=f"no corner {corner}"):
        fit.table(save(tmp_path, data))


@pytest.mark.parametrize("temp", ["-20", "27", "85"])
def test_table_missing_a_temperature_fails(tmp_path, temp):
    data = synthetic_table()
    del data["points"]["sf"][temp]
    with pytest.raises(CheckError, match=f"no sf at {temp} C"):
        fit.table(save(tmp_path, data))


@pytest.mark.parametrize("keys", [("m",), ("vrb_v",), ("nfet", "n"), ("pfet", "vt0_v"), ("nfet", "ispec_a")],
                         ids=["m", "vrb", "nfet_n", "pfet_vt0", "nfet_ispec"])
@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf], ids=["nan", "inf", "minus_inf"])
def test_table_holding_a_non_finite_value_fails(tmp_path, keys, bad):
    data = synthetic_table()
    row = data["points"]["ff"]["85"]
    for key in keys[:-1]:
        row = row[key]
    row[keys[-1]] = bad
    with pytest.raises(CheckError, match="not finite"):
        fit.table(save(tmp_path, data))


@pytest.mark.parametrize("keys", [("m",), ("pfet", "ispec_a"), ("nfet",)], ids=["m", "pfet_ispec", "nfet"])
def test_table_missing_a_figure_fails(tmp_path, keys):
    data = synthetic_table()
    row = data["points"]["tt"]["27"]
    for key in keys[:-1]:
        row = row[key]
    del row[keys[-1]]
    with pytest.raises(CheckError, match="no "):
        fit.table(save(tmp_path, data))


def test_table_with_text_for_a_number_fails(tmp_path):
    data = synthetic_table()
    data["points"]["tt"]["27"]["m"] = "1.25"
    with pytest.raises(CheckError, match="no m"):
        fit.table(save(tmp_path, data))


def test_table_without_the_generated_key_first_fails(tmp_path):
    data = synthetic_table()
    moved = {key: value for key, value in data.items() if key != "generated"}
    moved["generated"] = data["generated"]
    with pytest.raises(CheckError, match="first key"):
        fit.table(save(tmp_path, moved))


def test_write_refuses_a_nan(tmp_path):
    data = synthetic_table()
    data["points"]["tt"]["27"]["nfet"]["n"] = math.nan
    path = tmp_path / "fit_table.json"
    with pytest.raises(CheckError, match="not finite"):
        fit.write(data, str(path))
    assert not path.exists()


def test_committed_table_loads():
    data = fit.table()
    print("\n".join(fit.lines(data)))
    assert data["unit"] == {"w_um": fit.UNIT_W, "l_um": fit.UNIT_L}
    assert data["k"] == fit.RATIO
    low, high = fit.extremes(data, "m")
    assert 1.0 < low[2] <= high[2] < 1.5


# kit models in ngspice

def test_ngspice_fit_at_tt_27(tmp_path):
    print(f"running ngspice in {tmp_path}")
    result = fit.point("tt", 27.0, folder=str(tmp_path))
    nfet, pfet = result["nfet"], result["pfet"]
    print(f"nfet n {nfet['n']:.3f}, V_T0 {nfet['vt0_v']:.3f} V, I_spec {nfet['ispec_a']:.3e} A, "
          f"rms {nfet['rms']:.3f}")
    print(f"pfet n {pfet['n']:.3f}, V_T0 {pfet['vt0_v']:.3f} V, I_spec {pfet['ispec_a']:.3e} A, "
          f"rms {pfet['rms']:.3f}")
    print(f"VRB {result['vrb_v'] * 1e3:.2f} mV, m {result['m']:.3f}")
    assert 1.1 < nfet["n"] < 1.8
    assert 1.0 < result["m"] < 1.5


def test_ngspice_missing_from_path_fails(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(CheckError, match="ngspice is not on PATH"):
        fit.point("tt", 27.0, folder=str(tmp_path / "run"))


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(CheckError, match="corner"):
        fit.point("typical", 27.0, folder=str(tmp_path))


@pytest.mark.parametrize("keyword, value", [("w", 0.0), ("l", -8.0), ("current", math.nan), ("k", 1)])
def test_bad_bench_request_fails(tmp_path, keyword, value):
    with pytest.raises(CheckError, match=f"{keyword} = "):
        fit.point("tt", 27.0, folder=str(tmp_path), **{keyword: value})
