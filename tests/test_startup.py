# nbias start-up figure tests

import os
import re

import numpy as np
import pytest

from decks import run_post
from goalbias import sim, startup
from goalbias.checks import transient
from goalbias.errors import CheckError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "nbias_startup.py")
FAST = startup.RAMPS_S["fast"]
SLOW = startup.RAMPS_S["slow"]
NANO = 1e-9
MICRO = 1e-6


def trace(knots, ramp_s=FAST):
    """A piecewise linear current from (time in us after the ramp, nA) knots, flat to the end of the window."""
    end = ramp_s + startup.SETTLE_S
    knot_time = np.array([ramp_s + time_us * MICRO for time_us, _ in knots])
    knot_current = np.array([current_na * NANO for _, current_na in knots])
    time = np.unique(np.round(np.concatenate((np.linspace(0, end, 1211), knot_time)), 12))
    time = time[time >= 0]
    return time, np.interp(time, knot_time, knot_current)


def settle(knots, ramp_s=FAST):
    time, current = trace(knots, ramp_s)
    return startup.figure("zcd_st", time, current, ramp_s)


def write(path, time, currents, names=startup.OUTPUTS):
    """A file in the form that wrdata writes with wr_singlescale and wr_vecnames."""
    lines = [" " + "".join(f"{name:<16}" for name in ("time", *names))]
    for row, moment in enumerate(time):
        lines.append(" " + "".join(f"{value:.8e}  " for value in [moment, *(currents[name][row] for name in names)]))
    path.write_text("\n".join(lines) + "\n")


def write_ramp(folder, ramp, shapes):
    """One file for a ramp, every output given its own knots."""
    time = None
    currents = {}
    for name in startup.OUTPUTS:
        time, currents[name] = trace(shapes[name], startup.RAMPS_S[ramp])
    write(folder / startup.filename(ramp), time, currents)


FLAT = [(-10, 0), (0, 10), (2000, 10)]


# start-up time

def test_overshoot_settles_by_hand():
    # 15 nA at 10 us after the ramp, down to 10 nA at 50 us, back under 11 nA at 10 + 40 * 4 / 5 = 42 us
    result = settle([(-10, 0), (0, 0), (10, 15), (50, 10), (2000, 10)])
    print(f"overshoot: {result}")
    assert result.t90_us == pytest.approx(42, abs=1e-6)
    assert result.settled_na == pytest.approx(10)
    assert result.kick_peak_na == pytest.approx(15)


@pytest.mark.parametrize("level_na", [0, 0.1, -3])
def test_dead_output_has_no_value(level_na):
    result = settle([(-10, level_na), (2000, level_na)])
    assert result.t90_us is None
    assert result.settled_na == pytest.approx(level_na)


def test_just_inside_the_band_from_the_ramp_on_is_zero():
    result = settle([(-10, 0), (0, 9.001), (20, 10), (2000, 10)])
    assert result.t90_us == 0


def test_just_outside_the_band_at_the_ramp_end_is_not_zero():
    # 8.999 nA at the ramp end crosses 9 nA at 20 * 0.001 / 1.001 us
    result = settle([(-10, 0), (0, 8.999), (20, 10), (2000, 10)])
    assert result.t90_us == pytest.approx(20 * 0.001 / 1.001, rel=1e-6)
    assert result.t90_us > 0


def test_late_start_fails_the_row():
    # dead until 300 us after the ramp, through 9 nA 0.9 us later
    result = settle([(-10, 0), (300, 0), (301, 10), (2000, 10)])
    print(f"late start: {result.t90_us:.3f} us")
    assert result.t90_us == pytest.approx(300.9, abs=1e-6)
    assert result.t90_us > 200


def test_never_back_in_the_band_reads_the_whole_window():
    # 10 nA, then 30 nA at the window end
    result = settle([(-10, 0), (0, 10), (1199, 10), (1200, 30)])
    assert result.t90_us == pytest.approx(startup.SETTLE_S / MICRO)


@pytest.mark.parametrize("peak_na, t90_us", [(11.01, 20 + 20 * 0.01 / 1.01), (10.99, 0)])
def test_overshoot_just_past_the_band(peak_na, t90_us):
    result = settle([(-10, 0), (0, 10), (20, peak_na), (40, 10), (2000, 10)])
    assert result.t90_us == pytest.approx(t90_us, rel=1e-6, abs=1e-9)


@pytest.mark.parametrize("knots, t90_us", [
    # overshoot, then an undershoot to 8.99 nA at 60 us, back over 9 nA at 60 + 10 * 0.01 / 1.01 us
    ([(0, 10), (20, 12), (40, 10), (60, 8.99), (70, 10), (2000, 10)], 60 + 10 * 0.01 / 1.01),
    # undershoot to 8.99 nA, then an overshoot to 12 nA at 50 us, back under 11 nA at 60 us
    ([(0, 10), (20, 8.99), (30, 10), (50, 12), (70, 10), (2000, 10)], 60),
    # the same overshoot first, with the undershoot just inside at 9.01 nA: back under 11 nA at 30 us
    ([(0, 10), (20, 12), (40, 10), (60, 9.01), (70, 10), (2000, 10)], 30),
    ([(0, 10), (20, 9.01), (30, 10), (50, 12), (70, 10), (2000, 10)], 60),
], ids=["over-then-under", "under-then-over", "over-then-inside", "inside-then-over"])
def test_last_excursion_sets_the_time(knots, t90_us):
    result = settle([(-10, 0), *knots])
    assert result.t90_us == pytest.approx(t90_us, rel=1e-6)


@pytest.mark.parametrize("level_na, has_value", [(4.99, False), (5.01, True), (19.99, True), (20.01, False),
                                              (4760, False)],
                         ids=["under-floor", "over-floor", "under-ceiling", "over-ceiling", "held-at-4.76-uA"])
def test_settled_floor(level_na, has_value):
    result = settle([(-10, 0), (0, level_na), (2000, level_na)])
    assert (result.t90_us is not None) == has_value


def test_slow_ramp_counts_from_its_own_end():
    result = settle([(-10000, 0), (0, 0), (10, 15), (50, 10), (2000, 10)], SLOW)
    assert result.t90_us == pytest.approx(42, abs=1e-6)


# settled value and kick peak

def test_settled_value_is_the_last_100_us():
    result = settle([(-10, 0), (0, 20), (1100, 20), (1100.001, 10), (2000, 10)])
    assert result.settled_na == pytest.approx(10, rel=1e-4)


@pytest.mark.parametrize("first_na, second_na", [(30, 20), (20, 30)])
def test_kick_peak_is_the_greatest(first_na, second_na):
    result = settle([(-10, 0), (-5, first_na), (0, 10), (100, second_na), (200, 10), (2000, 10)])
    assert result.kick_peak_na == pytest.approx(max(first_na, second_na))


def test_kick_peak_stops_at_the_averaging_window():
    result = settle([(-10, 0), (0, 10), (1150, 10), (1160, 40), (1170, 10), (2000, 10)])
    assert result.kick_peak_na == pytest.approx(10)


@pytest.mark.parametrize("start_s, stop_s, fails", [
    (FAST, FAST + startup.SETTLE_S, False),
    (FAST + 1e-9, FAST + startup.SETTLE_S, True),
    (0, FAST + startup.SETTLE_S - 1e-9, True),
], ids=["whole", "starts-late", "ends-early"])
def test_trace_must_span_the_window(start_s, stop_s, fails):
    time = np.array([start_s, (start_s + stop_s) / 2, stop_s])
    current = np.full(3, 10 * NANO)
    if fails:
        with pytest.raises(CheckError):
            startup.figure("zcd_st", time, current, FAST)
    else:
        assert startup.figure("zcd_st", time, current, FAST).t90_us == 0


# files

def good_file(folder, ramp="fast"):
    write_ramp(folder, ramp, {name: FLAT for name in startup.OUTPUTS})
    return folder / startup.filename(ramp)


def test_reads_a_good_file(tmp_path):
    good_file(tmp_path)
    results = startup.read(str(tmp_path), "fast")
    assert [result.output for result in results] == list(startup.OUTPUTS)
    assert all(result.t90_us == 0 and result.settled_na == pytest.approx(10) for result in results)


def garble(path, kind):
    lines = path.read_text().splitlines()
    if kind == "missing":
        path.unlink()
    elif kind == "empty":
        path.write_text("")
    elif kind == "missing-column":
        path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    elif kind == "extra-column":
        path.write_text("\n".join(line + " 1.0e-09" for line in lines) + "\n")
    elif kind == "renamed-column":
        path.write_text("\n".join([lines[0].replace("uvlo", "uvl0"), *lines[1:]]) + "\n")
    elif kind == "short-row":
        lines[5] = " ".join(lines[5].split()[:4])
        path.write_text("\n".join(lines) + "\n")
    elif kind in ("text", "nan", "inf"):
        fields = lines[5].split()
        fields[3] = {"text": "1.0e-0x9", "nan": "nan", "inf": "-inf"}[kind]
        lines[5] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    elif kind == "time-repeats":
        lines[6] = lines[5]
        path.write_text("\n".join(lines) + "\n")
    elif kind == "time-falls":
        lines[5], lines[6] = lines[6], lines[5]
        path.write_text("\n".join(lines) + "\n")
    elif kind == "blank-line":
        lines[5] = ""
        path.write_text("\n".join(lines) + "\n")
    elif kind == "truncated":
        path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    elif kind == "cut-mid-line":
        text = path.read_text()
        path.write_text(text[:len(text) - 30])


GARBLES = ["missing", "empty", "missing-column", "extra-column", "renamed-column", "short-row", "text", "nan",
           "inf", "time-repeats", "time-falls", "blank-line", "truncated", "cut-mid-line"]


@pytest.mark.parametrize("kind", GARBLES)
def test_bad_file_fails(tmp_path, kind):
    garble(good_file(tmp_path), kind)
    with pytest.raises(CheckError):
        startup.read(str(tmp_path), "fast")


def test_garbled_header_names_the_columns_it_found(tmp_path):
    path = good_file(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("uvlo", "uvl0"), *lines[1:]]) + "\n")
    with pytest.raises(CheckError) as error:
        startup.read(str(tmp_path), "fast")
    found = " ".join(["time", *startup.OUTPUTS]).replace("uvlo", "uvl0")
    assert f"columns {found}, expected time zcd_st" in str(error.value)


def deck_ramps():
    """The tramp and the tran stop time in force when the deck writes each trace file."""
    with open(startup.DECK) as handle:
        lines = handle.read().splitlines()
    tramp = stop = None
    written = {}
    for line in lines:
        words = line.split()
        ramp = re.match(r"\s*(?:\.param|alterparam)\s+tramp\s*=\s*(\S+)\s*$", line, re.I)
        if ramp:
            tramp = transient.spice_number(ramp.group(1))
        elif words and words[0].lower() == "tran":
            stop = transient.spice_number(words[2])
        elif words and words[0].lower() == "wrdata":
            written[words[1]] = (tramp, stop)
    return written


def test_reader_ramps_and_windows_follow_the_deck():
    written = deck_ramps()
    print(written)
    assert sorted(written) == sorted(startup.filename(ramp) for ramp in startup.RAMPS_S)
    for ramp, ramp_s in startup.RAMPS_S.items():
        tramp, stop = written[startup.filename(ramp)]
        assert ramp_s == pytest.approx(tramp, rel=1e-9)
        assert ramp_s + startup.SETTLE_S == pytest.approx(stop, rel=1e-9)


def test_unknown_ramp_fails(tmp_path):
    with pytest.raises(CheckError, match="ramp"):
        startup.read(str(tmp_path), "nokit")


def test_simulate_fails_without_the_schematic(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        startup.simulate(str(tmp_path / "run"), str(tmp_path / "nbias.spice"), sim.corner("tt"))


# post script

def test_post_prints_every_figure_in_port_order(tmp_path):
    fast = {name: FLAT for name in startup.OUTPUTS}
    fast["zcd_dd"] = [(-10, 0), (0, 0), (10, 15), (50, 10), (2000, 10)]
    fast["ldo_safe"] = [(-10, 0), (2000, 0)]
    write_ramp(tmp_path, "fast", fast)
    write_ramp(tmp_path, "slow", {name: [(-10000, 0), *FLAT[1:]] for name in startup.OUTPUTS})
    result = run_post(POST, tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr

    # figures by name
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(value)
    names = [f"{figure}_{ramp}_{unit}" for ramp in ("fast", "slow")
             for figure, unit in (("t90", "us"), ("kick_peak", "na"), ("settled", "na"))]
    assert list(figures) == names
    assert all(len(values) == len(startup.OUTPUTS) for values in figures.values())
    assert figures["t90_fast_us"] == ["0", "42", "0", "0", "0", "0", "0", "none"]
    assert figures["kick_peak_fast_na"][1] == "15"
    assert figures["settled_fast_na"][:2] == ["10", "10"] and figures["settled_fast_na"][7] == "0"
    assert figures["t90_slow_us"] == ["0"] * len(startup.OUTPUTS)


@pytest.mark.parametrize("case", ["unset", "empty", "missing-slow", "garbled-slow"])
def test_post_fails_when_it_cannot_read(tmp_path, case):
    good_file(tmp_path, "fast")
    if case == "garbled-slow":
        garble(good_file(tmp_path, "slow"), "nan")
    result = run_post(POST, {"unset": None, "empty": ""}.get(case, tmp_path))
    assert result.returncode != 0
    assert "nbias_startup:" in result.stderr
    assert " = " not in result.stdout


# deck

@pytest.mark.slow
def test_slow_block_without_kick_devices_does_not_start(tmp_path):
    # drop the instance of MS1 and MS2 from the schematic as it stands now
    with open(os.path.join(ROOT, "cells", "nbias.spice")) as handle:
        lines = handle.read().splitlines()
    kept = [line for line in lines if not line.startswith("Xkick ")]
    assert len(lines) - len(kept) == 1
    schematic = tmp_path / "nbias_no_kick.spice"
    schematic.write_text("\n".join(kept) + "\n")

    print(f"startup: running the bench without MS1 and MS2 in {tmp_path / 'run'}")
    results = startup.simulate(str(tmp_path / "run"), str(schematic), sim.corner("tt", 27))
    for ramp, outputs in results.items():
        for result in outputs:
            print(f"startup: {ramp} {result.output}: t90 {result.t90_us} us, settled {result.settled_na:.4g} nA")
            assert result.t90_us is None or result.t90_us > 200


def test_a_figure_prints_six_digits_or_none():
    assert startup.figure_text(131.23456) == "131.235"
    assert startup.figure_text(0.0) == "0"
    assert startup.figure_text(None) == "none"


def test_run_folder_is_none_without_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert startup.run_folder("nbias_x") is None
    assert capsys.readouterr().err.strip() == "nbias_x: SIGNOFF_DIR is not set"
    monkeypatch.setenv("SIGNOFF_DIR", "")
    assert startup.run_folder("nbias_x") is None
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp/run")
    assert startup.run_folder("nbias_x") == "/tmp/run"
