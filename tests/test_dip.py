# nbias restart figures after supply dips

import os
import re

import numpy as np
import pytest

from decks import run_post
from goalbias import sim, startup
from goalbias.checks import transient
from goalbias.errors import CheckError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "nbias_dip.py")
BACK, RETURNED = startup.dip_times()
STOP = RETURNED + startup.SETTLE_S
NANO = 1e-9
MICRO = 1e-6


def trace(after, before=((0, 0), (20, 30), (200, 10))):
    """Current from knots: (us, nA) from time 0 up to the dip, then (us after the return, nA) to the end."""
    dip_start = startup.DIP_AT_S
    knots = [(time_us * MICRO, current_na) for time_us, current_na in before]
    knots += [(dip_start, 10), (dip_start + startup.DIP_EDGE_S, 0.2), (BACK, 0.2)]
    knots += [(RETURNED + time_us * MICRO, current_na) for time_us, current_na in after]
    knots.append((STOP, knots[-1][1]))
    knot_time = np.array([time for time, _ in knots])
    knot_current = np.array([current for _, current in knots]) * NANO
    time = np.unique(np.round(np.concatenate((np.linspace(0, STOP, 3231), knot_time)), 12))
    return time, np.interp(time, knot_time, knot_current)


def restart(after, before=((0, 0), (20, 30), (200, 10))):
    time, current = trace(after, before)
    return startup.restart("zcd_st", time, current)


# restart time, floor and peak

def test_overshoot_after_the_return_by_hand():
    # 15 nA at 10 us after the return, down to 10 nA at 50 us, back under 11 nA at 10 + 40 * 4 / 5 = 42 us
    result = restart([(0, 0.2), (10, 15), (50, 10)])
    print(f"overshoot: {result}")
    assert result.restart_us == pytest.approx(42, abs=1e-6)
    assert result.settled_na == pytest.approx(10)
    assert result.peak_na == pytest.approx(15)
    assert result.floor_na == pytest.approx(0.2)


def test_late_restart_reads_its_time():
    # flat at 0.2 nA until 250 us, then straight to 10 nA at 260 us: 9 nA at 250 + 10 * 8.8 / 9.8 = 258.98 us
    result = restart([(0, 0.2), (250, 0.2), (260, 10)])
    assert result.restart_us == pytest.approx(250 + 10 * 8.8 / 9.8, abs=1e-3)


@pytest.mark.parametrize("level_na, has_value", [(19.99, True), (20.01, False), (4760, False)],
                         ids=["under-ceiling", "over-ceiling", "held-at-4.76-uA"])
def test_core_held_far_above_its_range_after_the_return_has_no_value(level_na, has_value):
    # the state seen at sf, -20 C, 1.4 V after a dip to 0.6 V with rshunt = 1e14: settled at 4.76 uA within 2 us
    result = restart([(0, 0.2), (1, level_na)])
    print(f"held at {level_na} nA: {result}")
    assert (result.restart_us is not None) == has_value


def test_core_left_off_has_no_value():
    result = restart([(0, 0.2)])
    assert result.restart_us is None
    assert result.settled_na == pytest.approx(0.2)


def test_floor_is_the_last_100_us_of_the_dip():
    time, current = trace([(0, 10)])
    # 1 nA over the first half of the last 100 us of the dip, 0 over the other half
    current = current.copy()
    late = (time >= BACK - startup.AVERAGE_S) & (time < BACK - startup.AVERAGE_S / 2)
    current[late] = NANO
    current[(time >= BACK - startup.AVERAGE_S / 2) & (time < BACK)] = 0
    result = startup.restart("zcd_st", time, current)
    assert result.floor_na == pytest.approx(0.5, rel=0.02)


@pytest.mark.parametrize("power_up_na, return_na", [(30, 20), (20, 30)])
def test_peak_counts_only_after_the_return(power_up_na, return_na):
    result = restart([(0, 0.2), (5, return_na), (40, 10)], before=((0, 0), (20, power_up_na), (200, 10)))
    assert result.peak_na == pytest.approx(return_na)


def test_restart_counts_from_the_end_of_the_return():
    # inside the band from the end of the return edge on gives 0, not minus the edge
    result = restart([(0, 10)])
    assert result.restart_us == 0


@pytest.mark.parametrize("start_s, stop_s, fails", [
    (0, STOP, False),
    (startup.DIP_AT_S + 1e-9, STOP, True),
    (0, STOP - 1e-9, True),
], ids=["whole", "starts-after-the-dip", "ends-early"])
def test_trace_must_span_the_dip_and_the_window(start_s, stop_s, fails):
    time = np.linspace(start_s, stop_s, 400)
    current = np.full(len(time), 10 * NANO)
    if fails:
        with pytest.raises(CheckError):
            startup.restart("zcd_st", time, current)
    else:
        assert startup.restart("zcd_st", time, current).restart_us == 0


# files

def write(folder, dip, shapes):
    time = None
    currents = {}
    for name in startup.OUTPUTS:
        time, currents[name] = trace(shapes[name])
    lines = [" " + "".join(f"{name:<16}" for name in ("time", *startup.OUTPUTS))]
    for row, moment in enumerate(time):
        lines.append(" " + "".join(f"{value:.8e}  " for value in [moment, *(currents[name][row] for name in startup.OUTPUTS)]))
    path = folder / startup.dip_filename(dip)
    path.write_text("\n".join(lines) + "\n")
    return path


FLAT = [(0, 10)]


def test_reads_every_output_in_port_order(tmp_path):
    write(tmp_path, "mid", {name: FLAT for name in startup.OUTPUTS})
    results = startup.read_dip(str(tmp_path), "mid")
    assert [result.output for result in results] == list(startup.OUTPUTS)
    assert all(result.restart_us == 0 for result in results)


@pytest.mark.parametrize("kind", ["missing", "empty", "nan", "short-row"])
def test_bad_file_fails(tmp_path, kind):
    path = write(tmp_path, "zero", {name: FLAT for name in startup.OUTPUTS})
    lines = path.read_text().splitlines()
    if kind == "missing":
        path.unlink()
    elif kind == "empty":
        path.write_text("")
    elif kind == "nan":
        fields = lines[5].split()
        fields[2] = "nan"
        lines[5] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    else:
        lines[5] = " ".join(lines[5].split()[:3])
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CheckError):
        startup.read_dip(str(tmp_path), "zero")


def test_unknown_dip_fails(tmp_path):
    with pytest.raises(CheckError, match="dip"):
        startup.read_dip(str(tmp_path), "brownout")


def test_simulate_fails_without_the_schematic(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        startup.simulate_dips(str(tmp_path / "run"), str(tmp_path / "nbias.spice"), sim.corner("tt"))


# deck

def deck_runs():
    """The dip level in force and the tran stop time when the deck writes each trace file, and its timing params."""
    with open(startup.DIP_DECK) as handle:
        lines = handle.read().splitlines()
    params = {}
    level = stop = None
    written = {}
    for line in lines:
        words = line.split()
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                params[name.lower()] = transient.spice_number(value)
            level = params.get("vlow")
        altered = re.match(r"\s*alterparam\s+vlow\s*=\s*(\S+)\s*$", line, re.I)
        if altered:
            level = transient.spice_number(altered.group(1))
        elif words and words[0].lower() == "tran":
            stop = transient.spice_number(words[2])
        elif words and words[0].lower() == "wrdata":
            written[words[1]] = (level, stop)
    return params, written


def test_reader_levels_and_times_follow_the_deck():
    params, written = deck_runs()
    print(params, written)
    assert params["tdip"] == pytest.approx(startup.DIP_AT_S, rel=1e-9)
    assert params["tedge"] == pytest.approx(startup.DIP_EDGE_S, rel=1e-9)
    assert params["thold"] == pytest.approx(startup.DIP_HOLD_S, rel=1e-9)
    assert sorted(written) == sorted(startup.dip_filename(dip) for dip in startup.DIPS_V)
    for dip, level in startup.DIPS_V.items():
        found_level, found_stop = written[startup.dip_filename(dip)]
        assert found_level == pytest.approx(level, abs=1e-12)
        assert found_stop == pytest.approx(STOP, rel=1e-9)


def test_mid_and_shallow_dips_lie_in_the_range_the_bench_names():
    assert startup.DIPS_V["zero"] == 0
    assert 0.5 <= startup.DIPS_V["mid"] < startup.DIPS_V["shallow"] <= 1.0


# post script

def test_post_prints_the_restart_of_every_output(tmp_path):
    late = {name: FLAT for name in startup.OUTPUTS}
    late["uvlo"] = [(0, 0.2), (250, 0.2), (260, 10)]
    write(tmp_path, "zero", {name: FLAT for name in startup.OUTPUTS})
    write(tmp_path, "mid", late)
    write(tmp_path, "shallow", {name: [(0, 0.2)] for name in startup.OUTPUTS})
    result = run_post(POST, tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(value)
    assert len(figures["t_restart_us"]) == 2 * len(startup.OUTPUTS)
    assert figures["t_restart_us"][:8] == ["0"] * 8
    assert figures["t_restart_us"][8 + startup.OUTPUTS.index("uvlo")] == "258.98"
    assert figures["t_restart_shallow_us"] == ["none"] * 8
    assert figures["floor_shallow_na"] == ["0.2"] * 8


@pytest.mark.parametrize("case", ["unset", "empty", "missing-shallow"])
def test_post_fails_when_it_cannot_read(tmp_path, case):
    write(tmp_path, "zero", {name: FLAT for name in startup.OUTPUTS})
    write(tmp_path, "mid", {name: FLAT for name in startup.OUTPUTS})
    result = run_post(POST, {"unset": None, "empty": ""}.get(case, tmp_path))
    assert result.returncode != 0
    assert "nbias_dip:" in result.stderr
    assert " = " not in result.stdout
