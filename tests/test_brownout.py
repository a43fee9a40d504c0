# nbias restart figures after brown-outs

import os

import numpy as np
import pytest

from decks import logical_lines, read_params, run_post, source_args, value
from goalbias import startup
from goalbias.checks import transient
from goalbias.errors import CheckError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "nbias_brownout.py")
DECK = os.path.join(ROOT, "benches", "nbias_brownout.sp")
LEVELS = list(startup.BROWNOUTS_V)
LAST = len(LEVELS) - 1
LATER = list(range(1, len(LEVELS)))
STOP = startup.brownout_at(len(LEVELS))
POWER_UP = ((0, 0), (20, 30), (200, 10))
FLOOR_NA = 0.2
NANO = 1e-9
MICRO = 1e-6

SETTLED = [(0, 10)]
OFF = [(0, FLOOR_NA)]
OVERSHOOT = [(0, FLOOR_NA), (10, 15), (50, 10)]
LATE = [(0, FLOOR_NA), (250, FLOOR_NA), (260, 10)]


def trace(shapes, before=POWER_UP):
    """Current from knots: (us, nA) from time 0 to the first brown-out, then (us after each return, nA) to the next."""
    knots = [(time_us * MICRO, current_na) for time_us, current_na in before]
    for index, after in enumerate(shapes):
        dip_at = startup.brownout_at(index)
        back, returned = startup.dip_times(dip_at)
        knots += [(dip_at, knots[-1][1]), (dip_at + startup.DIP_EDGE_S, FLOOR_NA), (back, FLOOR_NA)]
        knots += [(returned + time_us * MICRO, current_na) for time_us, current_na in after]
        knots.append((startup.brownout_at(index + 1), knots[-1][1]))
    knot_time = np.array([time for time, _ in knots])
    knot_current = np.array([current for _, current in knots]) * NANO
    # Sample every 1 us, where every knot falls, so that the outputs of one file share their time column.
    time = np.unique(np.round(np.concatenate((np.linspace(0, STOP, round(STOP / MICRO) + 1), knot_time)), 12))
    return time, np.interp(time, knot_time, knot_current)


def placed(index, after, others=SETTLED):
    """The shapes of a run with one brown-out given its own return, every other one its settled return."""
    return [after if place == index else others for place in range(len(LEVELS))]


def restart(index, shapes, before=POWER_UP):
    time, current = trace(shapes, before)
    return startup.restart("zcd_st", time, current, startup.brownout_at(index))


# hand figures at a later place in the run

def test_brownouts_follow_one_another_in_the_run():
    # each cycle ends where the next brown-out starts, and the last one where the run stops
    for index in range(len(LEVELS)):
        back, returned = startup.dip_times(startup.brownout_at(index))
        end = returned + startup.SETTLE_S
        print(f"brown-out {index}: from {startup.brownout_at(index) * 1e3:g} ms, window ends {end * 1e3:g} ms")
        assert end == pytest.approx(startup.brownout_at(index + 1), abs=1e-12)

    # 1.01 ms + 5 x (10 us + 1 ms + 10 us + 1.2 ms) = 1.01 ms + 5 x 2.22 ms = 12.11 ms
    assert len(LEVELS) == 5
    assert STOP == pytest.approx(12.11e-3, abs=1e-12)


@pytest.mark.parametrize("index", LATER)
def test_overshoot_after_a_later_return_by_hand(index):
    # 15 nA at 10 us after the return, down to 10 nA at 50 us, back under 11 nA at 10 + 40 * 4 / 5 = 42 us
    result = restart(index, placed(index, OVERSHOOT))
    print(f"brown-out {index}, overshoot: {result}")
    assert result.restart_us == pytest.approx(42, abs=1e-6)
    assert result.settled_na == pytest.approx(10)
    assert result.peak_na == pytest.approx(15)
    assert result.floor_na == pytest.approx(FLOOR_NA)


@pytest.mark.parametrize("index", LATER)
def test_late_restart_at_a_later_place_reads_its_time(index):
    # flat at 0.2 nA until 250 us, then straight to 10 nA at 260 us: 9 nA at 250 + 10 * 8.8 / 9.8 = 258.98 us
    result = restart(index, placed(index, LATE))
    print(f"brown-out {index}, late: {result}")
    assert result.restart_us == pytest.approx(250 + 10 * 8.8 / 9.8, abs=1e-3)
    assert result.settled_na == pytest.approx(10)


def test_restart_just_inside_the_window_ignores_the_next_fall():
    # the next brown-out falls from the end of the window, so the settled average still reads 10 nA
    shape = [(0, FLOOR_NA), (1050, FLOOR_NA), (1060, 10)]
    result = restart(1, placed(1, shape))
    print(f"restart at 1.05 ms: {result}")
    assert result.settled_na == pytest.approx(10, rel=1e-9)
    assert result.restart_us == pytest.approx(1050 + 10 * 8.8 / 9.8, abs=1e-3)


@pytest.mark.parametrize("index", LATER)
def test_core_left_off_at_a_later_place_has_no_value(index):
    result = restart(index, placed(index, OFF))
    print(f"brown-out {index}, left off: {result}")
    assert result.restart_us is None
    assert result.settled_na == pytest.approx(FLOOR_NA)


@pytest.mark.parametrize("level_na, has_value", [(19.99, True), (20.01, False), (4760, False)],
                         ids=["under-ceiling", "over-ceiling", "held-at-4.76-uA"])
def test_core_held_above_its_range_at_a_later_place_has_no_value(level_na, has_value):
    result = restart(2, placed(2, [(0, FLOOR_NA), (1, level_na)]))
    print(f"held at {level_na} nA: {result}")
    assert (result.restart_us is not None) == has_value


def test_floor_is_the_last_100_us_of_the_hold():
    # 1 nA over the first half of the last 100 us of the last hold, 0 over the other half
    time, current = trace(placed(LAST, SETTLED))
    back, _ = startup.dip_times(startup.brownout_at(LAST))
    current = current.copy()
    current[(time >= back - startup.AVERAGE_S) & (time < back - startup.AVERAGE_S / 2)] = NANO
    current[(time >= back - startup.AVERAGE_S / 2) & (time < back)] = 0
    result = startup.restart("zcd_st", time, current, startup.brownout_at(LAST))
    print(f"half-held floor: {result}")
    assert result.floor_na == pytest.approx(0.5, rel=0.02)


# each brown-out read from its own window

@pytest.mark.parametrize("first_na, second_na", [(30, 20), (20, 30)])
def test_peak_stays_in_its_own_cycle(first_na, second_na):
    shapes = placed(1, [(0, FLOOR_NA), (5, first_na), (40, 10)])
    shapes[2] = [(0, FLOOR_NA), (5, second_na), (40, 10)]
    time, current = trace(shapes, before=((0, 0), (20, 50), (200, 10)))
    found = [startup.restart("zcd_st", time, current, startup.brownout_at(index)).peak_na
             for index in range(len(LEVELS))]
    print(f"peaks: {found}")
    assert found == pytest.approx([10, first_na, second_na] + [10] * (len(LEVELS) - 3))


@pytest.mark.parametrize("dead", [1, 2], ids=["dead-first", "dead-second"])
def test_dead_output_stays_in_its_own_cycle(dead):
    shapes = placed(1, OVERSHOOT)
    shapes[2] = OVERSHOOT
    shapes[dead] = OFF
    time, current = trace(shapes)
    found = [startup.restart("zcd_st", time, current, startup.brownout_at(index)) for index in range(len(LEVELS))]
    for result in found:
        print(f"dead at {dead}: {result}")
    alive = 3 - dead
    assert found[dead].restart_us is None
    assert found[dead].settled_na == pytest.approx(FLOOR_NA)
    assert found[alive].restart_us == pytest.approx(42, abs=1e-6)
    assert found[alive].settled_na == pytest.approx(10)
    assert found[alive].floor_na == pytest.approx(FLOOR_NA)
    others = [result.restart_us for place, result in enumerate(found) if place not in (1, 2)]
    assert others == [0] * (len(LEVELS) - 2)


def test_floor_stays_in_its_own_hold():
    # a hold at 3 nA in the second brown-out leaves the floors of its neighbours at 0.2 nA
    time, current = trace(placed(1, SETTLED))
    back, _ = startup.dip_times(startup.brownout_at(1))
    current = current.copy()
    current[(time > startup.brownout_at(1) + startup.DIP_EDGE_S) & (time <= back)] = 3 * NANO
    found = [startup.restart("zcd_st", time, current, startup.brownout_at(index)).floor_na
             for index in range(len(LEVELS))]
    print(f"floors: {found}")
    assert found == pytest.approx([FLOOR_NA, 3] + [FLOOR_NA] * (len(LEVELS) - 2))


# files

def write_file(folder, shapes, name=startup.BROWNOUT_FILE):
    """A file in the form that wrdata writes, every output given its own shapes."""
    time = None
    currents = {}
    for output in startup.OUTPUTS:
        time, currents[output] = trace(shapes[output])
    lines = [" " + "".join(f"{column:<16}" for column in ("time", *startup.OUTPUTS))]
    for row, moment in enumerate(time):
        values = [moment, *(currents[output][row] for output in startup.OUTPUTS)]
        lines.append(" " + "".join(f"{value:.10e}  " for value in values))
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def every(shapes):
    return {output: shapes for output in startup.OUTPUTS}


def test_reads_every_brownout_and_output_in_order(tmp_path):
    write_file(tmp_path, every(placed(LAST, LATE)))
    found = startup.read_brownouts(str(tmp_path))
    print({level: [result.restart_us for result in results] for level, results in found.items()})
    assert list(found) == LEVELS
    for level, results in found.items():
        assert [result.output for result in results] == list(startup.OUTPUTS)
    assert all(result.restart_us == 0 for level in LEVELS[:LAST] for result in found[level])
    assert all(result.restart_us == pytest.approx(258.98, abs=1e-2) for result in found[LEVELS[LAST]])


@pytest.mark.parametrize("kind", ["missing", "empty", "nan", "short-row", "columns", "time-back", "ends-early"])
def test_bad_file_fails(tmp_path, kind):
    path = write_file(tmp_path, every(placed(0, SETTLED)))
    lines = path.read_text().splitlines()
    if kind == "missing":
        path.unlink()
    elif kind == "empty":
        path.write_text("")
    elif kind == "nan":
        fields = lines[5].split()
        fields[2] = "nan"
        lines[5] = " ".join(fields)
    elif kind == "short-row":
        lines[5] = " ".join(lines[5].split()[:3])
    elif kind == "columns":
        lines[0] = lines[0].replace("zcd_st", "zcd_xx")
    elif kind == "time-back":
        lines[6], lines[7] = lines[7], lines[6]
    else:
        # the run stopped 1 us before the last window ends
        lines = [line for line in lines[1:] if float(line.split()[0]) < STOP - MICRO]
        lines.insert(0, path.read_text().splitlines()[0])
    if kind not in ("missing", "empty"):
        path.write_text("\n".join(lines) + "\n")
    print(f"bad file: {kind}")
    with pytest.raises(CheckError):
        startup.read_brownouts(str(tmp_path))


def test_dip_file_is_not_read_as_a_brownout_file(tmp_path):
    write_file(tmp_path, every(placed(0, SETTLED)), name=startup.dip_filename("mid"))
    with pytest.raises(CheckError, match="cannot be read"):
        startup.read_brownouts(str(tmp_path))


# deck

def read_deck(vdd=1.4):
    """The deck's params, supply knots, tran lines and wrdata lines, with continuations joined."""
    with open(DECK) as handle:
        text = handle.read()
    lines = logical_lines(text)
    params = {"vdd": vdd}
    knots = None
    trans, written, altered = [], [], []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".param":
            read_params(line, params)
        elif head == "vdd":
            values = [value(item, params) for item in source_args(line, "pwl")]
            knots = list(zip(values[::2], values[1::2]))
        elif head == "tran":
            trans.append(words)
        elif head == "wrdata":
            written.append(words[1:])
        elif head == "alterparam":
            altered.append(line)
    return params, knots, trans, written, altered


def test_deck_levels_follow_the_reader():
    params, _, _, _, altered = read_deck()
    levels = [params[f"vlow{index}"] for index in range(1, len(LEVELS) + 1)]
    print(f"deck levels {levels}, reader {list(startup.BROWNOUTS_V.values())}")
    assert levels == pytest.approx(list(startup.BROWNOUTS_V.values()), abs=1e-12)
    assert f"vlow{len(LEVELS) + 1}" not in params
    assert altered == []


def test_deck_times_follow_the_reader():
    params, _, trans, _, _ = read_deck()
    print({name: value for name, value in params.items() if name.startswith("t")})
    assert params["tdip"] == pytest.approx(startup.DIP_AT_S, rel=1e-9)
    assert params["tedge"] == pytest.approx(startup.DIP_EDGE_S, rel=1e-9)
    assert params["thold"] == pytest.approx(startup.DIP_HOLD_S, rel=1e-9)
    assert params["tsettle"] == pytest.approx(startup.SETTLE_S, rel=1e-9)
    assert params["tcycle"] == pytest.approx(startup.BROWNOUT_CYCLE_S, rel=1e-9)
    for index in range(len(LEVELS)):
        assert params[f"t{index + 1}"] == pytest.approx(startup.brownout_at(index), rel=1e-9)
    assert len(trans) == 1
    assert transient.spice_number(trans[0][2]) == pytest.approx(startup.brownout_at(len(LEVELS)), rel=1e-9)


@pytest.mark.parametrize("vdd", [1.4, 1.8])
def test_deck_supply_falls_to_each_level_in_turn(vdd):
    _, knots, _, _, _ = read_deck(vdd)
    expected = [(0, 0), (startup.DIP_EDGE_S, vdd)]
    for index, level in enumerate(startup.BROWNOUTS_V.values()):
        dip_at = startup.brownout_at(index)
        back, returned = startup.dip_times(dip_at)
        expected += [(dip_at, vdd), (dip_at + startup.DIP_EDGE_S, level), (back, level), (returned, vdd)]
    print(f"supply knots at {vdd} V: {knots}")
    assert len(knots) == len(expected)
    for (time, volts), (expected_time, expected_volts) in zip(knots, expected):
        assert time == pytest.approx(expected_time, rel=1e-9, abs=1e-15)
        assert volts == pytest.approx(expected_volts, abs=1e-12)


def test_deck_writes_the_file_the_reader_reads():
    _, _, _, written, _ = read_deck()
    print(f"wrdata: {written}")
    assert written == [[startup.BROWNOUT_FILE, *startup.OUTPUTS]]


# post script

def rising(start_us, settled_na):
    """Off until start_us, then straight to its settled value 10 us later."""
    return [(0, FLOOR_NA), (start_us, FLOOR_NA), (start_us + 10, settled_na)]


def rising_us(start_us, settled_na):
    return start_us + 10 * (0.9 * settled_na - FLOOR_NA) / (settled_na - FLOOR_NA)


def test_post_prints_every_figure_in_port_order(tmp_path):
    # each output settles at its own level and restarts at its own time in each brown-out, the last one stays off
    shapes = {output: [rising(100 * (index + 1) + 10 * place, 6 + place) for index in range(LAST)] + [OFF]
              for place, output in enumerate(startup.OUTPUTS)}
    shapes["uvlo"][1] = OFF
    write_file(tmp_path, shapes)
    result = run_post(POST, tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr

    figures = {}
    names = []
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(value)
            if not names or names[-1] != name:
                names.append(name)
    expected_names = ["t_restart_us"]
    for level in LEVELS:
        expected_names += [f"t_restart_{level}_us", f"floor_{level}_na", f"peak_{level}_na", f"settled_{level}_na"]
    assert names == expected_names

    # figures as numbers, none for a core left off
    def hand(index, place, output):
        if index == LAST or (output == "uvlo" and index == 1):
            return None
        return rising_us(100 * (index + 1) + 10 * place, 6 + place)

    expected = [hand(index, place, output) for index in range(len(LEVELS))
                for place, output in enumerate(startup.OUTPUTS)]
    assert len(figures["t_restart_us"]) == len(LEVELS) * len(startup.OUTPUTS)
    for value, figure in zip(figures["t_restart_us"], expected):
        assert value == "none" if figure is None else float(value) == pytest.approx(figure, abs=1e-3)
    for index, level in enumerate(LEVELS):
        assert figures[f"t_restart_{level}_us"] == figures["t_restart_us"][8 * index:8 * index + 8]
        assert [float(value) for value in figures[f"floor_{level}_na"]] == pytest.approx([FLOOR_NA] * 8)
        settled = [float(value) for value in figures[f"settled_{level}_na"]]
        peaks = [float(value) for value in figures[f"peak_{level}_na"]]
        if index == LAST:
            assert settled == pytest.approx([FLOOR_NA] * 8)
            continue
        levels_na = [6 + place for place in range(8)]
        if index == 1:
            levels_na[startup.OUTPUTS.index("uvlo")] = FLOOR_NA
        assert settled == pytest.approx(levels_na)
        assert peaks == pytest.approx(levels_na)


@pytest.mark.parametrize("case", ["unset", "empty", "missing", "garbled"])
def test_post_fails_when_it_cannot_read(tmp_path, case):
    path = write_file(tmp_path, every(placed(0, SETTLED)))
    if case == "missing":
        path.unlink()
    elif case == "garbled":
        lines = path.read_text().splitlines()
        lines[9] = lines[9].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    result = run_post(POST, {"unset": None, "empty": ""}.get(case, tmp_path))
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "nbias_brownout:" in result.stderr
    assert " = " not in result.stdout
