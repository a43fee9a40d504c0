# nbias brown-out band

import io
import math
import re
from pathlib import Path

import docutils.core
import numpy as np
import pytest

from goalbias import sim, startup
from goalbias.errors import CheckError
from goalbias.sizing import dip_band

NANO = 1e-9
MICRO = 1e-6
FLOOR_NA = 0.2
DEPTHS = list(dip_band.DEPTHS_V)
SIZE = len(startup.BROWNOUTS_V)
RUNS = math.ceil(len(DEPTHS) / SIZE)
BENCH_LINE = ".param vlow1=1.0 vlow2=0.95 vlow3=0.9 vlow4=0.85 vlow5=0.75"


def table_of(rows, temp=-20.0, depths=DEPTHS):
    """A table from {corner: [restart at each depth]}."""
    return {(name, temp, depth): value for name, values in rows.items() for depth, value in zip(depths, values)}


def passing(count=len(DEPTHS), value=120.0):
    return [value] * count


def with_values(changes, value=120.0):
    """Restarts at every depth, changed at the depths given as {depth: restart}."""
    return [changes.get(depth, value) for depth in DEPTHS]


# the band

@pytest.mark.parametrize("value, misses", [(200.01, True), (199.99, False), (200.0, False)],
                         ids=["200.01-misses", "199.99-passes", "200-passes"])
def test_limit_is_200_us(value, misses):
    found = dip_band.band(table_of({"ss": with_values({0.85: value})}))[-20.0]
    print(f"0.85 V at {value} us: {found}")
    if misses:
        assert [miss.depth_v for miss in found.misses] == [0.85]
        assert (found.below_v, found.above_v) == (0.8, 0.9)
    else:
        assert found == dip_band.Band(None, (), (), None)


def test_none_counts_as_a_miss():
    found = dip_band.band(table_of({"ss": with_values({0.9: None}), "sf": with_values({})}))[-20.0]
    print(found)
    assert found.misses == (dip_band.Miss(0.9, "ss", None, 1),)
    assert (found.below_v, found.above_v) == (0.85, 0.95)


def test_band_with_two_holes():
    # misses at 0.75, 0.85 and 0.95 V, passes at 0.8 and 0.9 V between them
    rows = {"tt": with_values({0.75: 250.0, 0.95: 210.0}), "sf_res_high": with_values({0.85: None})}
    found = dip_band.band(table_of(rows))[-20.0]
    print(found)
    assert [miss.depth_v for miss in found.misses] == [0.75, 0.85, 0.95]
    assert found.holes == (0.8, 0.9)
    assert (found.below_v, found.above_v) == (0.7, 1.0)


def test_table_with_no_miss():
    found = dip_band.band(table_of({"tt": passing(), "ss": passing(value=200.0)}))
    assert found == {-20.0: dip_band.Band(None, (), (), None)}


@pytest.mark.parametrize("low, high, below, above", [(0.6, 0.7, None, 0.75), (0.95, 1.05, 0.9, None),
                                                     (0.6, 1.05, None, None)],
                         ids=["at-the-deep-end", "at-the-shallow-end", "everywhere"])
def test_band_at_the_end_of_the_levels_has_no_edge_there(low, high, below, above):
    values = [300.0 if low <= depth <= high else 100.0 for depth in DEPTHS]
    found = dip_band.band(table_of({"ss": values}))[-20.0]
    print(found)
    assert (found.below_v, found.above_v) == (below, above)
    assert found.misses[0].depth_v == low and found.misses[-1].depth_v == high


@pytest.mark.parametrize("first, second, worst", [
    (("ss", 250.0), ("sf", 300.0), "sf"),
    (("sf", 300.0), ("ss", 250.0), "sf"),
    (("ss", None), ("sf", 300.0), "ss"),
    (("sf", 300.0), ("ss", None), "ss"),
    (("ss", 150.0), ("sf", 300.0), "sf"),
    (("sf", 300.0), ("ss", 150.0), "sf"),
], ids=["250-300", "300-250", "none-300", "300-none", "pass-miss", "miss-pass"])
def test_worst_corner_whichever_comes_first(first, second, worst):
    rows = {first[0]: with_values({0.9: first[1]}), second[0]: with_values({0.9: second[1]})}
    found = dip_band.band(table_of(rows))[-20.0]
    print(found)
    missing = sum(1 for _, value in (first, second) if value is None or value > 200)
    expected = dict((first, second))[worst]
    assert found.misses == (dip_band.Miss(0.9, worst, expected, missing),)


def test_temperatures_are_read_apart():
    table = table_of({"ss": with_values({0.9: 313.0})}, temp=-20.0)
    table.update(table_of({"ss": passing()}, temp=27.0))
    found = dip_band.band(table)
    assert [miss.depth_v for miss in found[-20.0].misses] == [0.9]
    assert found[27.0] == dip_band.Band(None, (), (), None)


@pytest.mark.parametrize("case", ["depth-missing", "nan", "text", "negative", "bool", "short-key"])
def test_missing_or_garbled_table_fails(case):
    table = table_of({"ss": passing(), "sf": passing()})
    if case == "depth-missing":
        del table[("sf", -20.0, 0.9)]
    elif case == "short-key":
        table[("sf", 0.9)] = 100.0
    else:
        table[("sf", -20.0, 0.9)] = {"nan": float("nan"), "text": "120", "negative": -1.0, "bool": True}[case]
    print(f"garbled table: {case}")
    with pytest.raises(CheckError):
        dip_band.band(table)


# runs

def test_depths_fill_two_runs():
    runs = dip_band.groups()
    print(runs)
    assert DEPTHS == pytest.approx([0.6 + 0.05 * step for step in range(10)], abs=1e-12)
    assert runs == [(0.6, 0.65, 0.7, 0.75, 0.8), (0.85, 0.9, 0.95, 1.0, 1.05)]
    assert len(runs) == RUNS
    assert sorted({depth for run in runs for depth in run}) == DEPTHS


@pytest.mark.parametrize("count, last", [(8, (0.85, 0.9, 0.95, 0.95, 0.95)), (6, (0.85, 0.85, 0.85, 0.85, 0.85)),
                                         (9, (0.85, 0.9, 0.95, 1.0, 1.0))])
def test_last_run_is_padded_with_its_last_depth(count, last):
    runs = dip_band.groups(DEPTHS[:count])
    print(runs)
    assert runs == [(0.6, 0.65, 0.7, 0.75, 0.8), last]
    assert all(len(run) == SIZE for run in runs)


def test_bench_replaces_only_the_levels():
    with open(dip_band.DECK) as handle:
        text = handle.read()
    changed = dip_band.bench(text, (0.6, 0.65, 0.7, 0.75, 0.8))
    before, after = text.splitlines(), changed.splitlines()
    differ = [(old, new) for old, new in zip(before, after) if old != new]
    print(differ)
    assert len(before) == len(after)
    assert differ == [(BENCH_LINE, ".param vlow1=0.6 vlow2=0.65 vlow3=0.7 vlow4=0.75 vlow5=0.8")]


@pytest.mark.parametrize("case", ["no-line", "two-lines", "four-levels", "six-levels", "other-names",
                                  "four-names"])
def test_bench_refuses_a_deck_it_cannot_change(case):
    with open(dip_band.DECK) as handle:
        text = handle.read()
    assert BENCH_LINE in text.splitlines()
    levels = (0.6, 0.65, 0.7, 0.75, 0.8)
    if case == "no-line":
        text = text.replace(BENCH_LINE, ".param vlow=1.0")
    elif case == "two-lines":
        text = text.replace(BENCH_LINE, f"{BENCH_LINE}\n{BENCH_LINE}")
    elif case == "four-levels":
        levels = (0.6, 0.65, 0.7, 0.75)
    elif case == "six-levels":
        levels = (0.6, 0.65, 0.7, 0.75, 0.8, 0.85)
    elif case == "other-names":
        text = text.replace(BENCH_LINE, ".param vlow1=1.0 vlow2=0.95 vlow3=0.9 vlow4=0.85 vhigh=1.4")
    else:
        text = text.replace(BENCH_LINE, ".param vlow1=1.0 vlow2=0.95 vlow3=0.9 vlow4=0.85")
    with pytest.raises(CheckError):
        dip_band.bench(text, levels)


def test_corners_are_the_eleven_of_the_configuration():
    found = dip_band.corners()
    print(found)
    assert len(found) == 11
    assert found[:5] == [(name, *sim.CORNERS[name]) for name in ("tt", "ss", "ff", "sf", "fs")]
    assert [name for name, _, _ in found[5:]] == ["ss_res_low", "ff_res_high", "sf_res_high", "sf_res_low",
                                                  "fs_res_high", "fs_res_low"]
    assert all(passives in ("low", "high") and name.startswith(process) and name.endswith(passives)
               for name, process, passives in found[5:])


@pytest.mark.parametrize("case", ["missing", "typical", "no-process", "garbled"])
def test_corners_refuse_a_bad_configuration(tmp_path, case):
    config = tmp_path / "nbias.toml"
    entry = {"typical": 'name = "tt_res"\nprocess = "tt"\nres = "typical"\n',
             "no-process": 'name = "ss_res_low"\nres = "low"\n',
             "garbled": 'name = "ss_res_low\n'}.get(case)
    if entry is not None:
        config.write_text(f"[[corner]]\n{entry}")
    with pytest.raises(CheckError):
        dip_band.corners(str(config))


# the study on runs that write a file by hand

def start_us(level, temp):
    """When the outputs of a fake run rise after the return: later the deeper the level, and later when cold."""
    return round((1.1 - level) * 200) + (20 if temp < 0 else 0)


def restart_at(level, temp):
    # a rise from 0.2 to 10 nA in 10 us crosses 9 nA after 10 * 8.8 / 9.8 us
    return start_us(level, temp) + 10 * (0.9 * 10 - FLOOR_NA) / (10 - FLOOR_NA)


def brownout_file(path, levels, temp, off=()):
    """A brownout file whose outputs rise at each level's hand time, or stay off from the first level in off on."""
    stop = startup.brownout_at(len(levels))
    knots = [(0.0, 0.0), (20 * MICRO, 10.0)]
    stuck = False
    for index, level in enumerate(levels):
        dip_at = startup.brownout_at(index)
        back, returned = startup.dip_times(dip_at)
        knots += [(dip_at, knots[-1][1]), (dip_at + startup.DIP_EDGE_S, FLOOR_NA), (back, FLOOR_NA),
                  (returned, FLOOR_NA)]
        stuck = stuck or level in off
        if not stuck:
            start = returned + start_us(level, temp) * MICRO
            knots += [(start, FLOOR_NA), (start + 10 * MICRO, 10.0)]
        knots.append((startup.brownout_at(index + 1), knots[-1][1]))
    knot_time = np.array([time for time, _ in knots])
    time = np.unique(np.round(np.concatenate((np.linspace(0, stop, round(stop / (10 * MICRO)) + 1), knot_time)), 12))
    current = np.interp(time, knot_time, np.array([value for _, value in knots]) * NANO)
    lines = [" " + "".join(f"{name:<16}" for name in ("time", *startup.OUTPUTS))]
    lines += [" " + "  ".join(f"{value:.10e}" for value in [moment] + [value] * len(startup.OUTPUTS))
              for moment, value in zip(time, current)]
    path.write_text("\n".join(lines) + "\n")


class FakeRuns:
    """Stands in for startup._run: writes a file from the deck's levels, or fails as told."""

    def __init__(self, fail=None, off=None):
        self.fail = fail
        self.off = off or {}
        self.runs = []

    def __call__(self, deck_path, folder, schematic, at, vdd):
        with open(deck_path) as handle:
            line = re.search(r"^\.param (vlow1=.*)$", handle.read(), re.M).group(1)
        pairs = [item.split("=") for item in line.split()]
        assert [name for name, _ in pairs] == [f"vlow{index}" for index in range(1, SIZE + 1)]
        levels = tuple(float(value) for _, value in pairs)
        self.runs.append((at.name, at.temp, levels, folder))
        assert vdd == 1.4 and at.temp in (-20.0, 27.0)
        if self.fail == "run":
            raise CheckError(f"{folder}: ngspice exited 1, see ngspice.out")
        if self.fail == "nothing":
            return
        path = Path(folder) / startup.BROWNOUT_FILE
        brownout_file(path, levels, at.temp, self.off.get((at.name, at.temp), ()))
        if self.fail == "garbled":
            lines = path.read_text().splitlines()
            lines[40] = lines[40].replace("e", "x", 1)
            path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def two_corners(monkeypatch):
    monkeypatch.setattr(dip_band, "corners", lambda config=None: [("ss", "ss", "high"), ("sf_res_high", "sf", "high")])


def test_study_reads_every_depth_once(tmp_path, monkeypatch, two_corners):
    fake = FakeRuns()
    monkeypatch.setattr(startup, "_run", fake)
    table, runs = dip_band.study(jobs=1, folder=str(tmp_path))
    print(table)
    assert runs == len(fake.runs) == 2 * 2 * RUNS
    assert sorted(table) == sorted((name, temp, depth) for name in ("ss", "sf_res_high") for temp in (-20.0, 27.0)
                                   for depth in DEPTHS)
    for (name, temp, depth), value in table.items():
        assert value == pytest.approx(restart_at(depth, temp), abs=1e-3)
    # a fixed order, each run as grouped
    assert [run[:3] for run in fake.runs[:RUNS]] == [("ss", -20.0, levels) for levels in dip_band.groups()]
    assert len({run[3] for run in fake.runs}) == len(fake.runs)


@pytest.mark.parametrize("off, after, again", [
    (0.7, 0.75, [(0.6, 0.65, 0.7, 0.75, 0.8), (0.75, 0.8, 0.8, 0.8, 0.8), (0.85, 0.9, 0.95, 1.0, 1.05)]),
    (0.9, 0.95, [(0.6, 0.65, 0.7, 0.75, 0.8), (0.85, 0.9, 0.95, 1.0, 1.05), (0.95, 1.0, 1.05, 1.05, 1.05)]),
    (0.85, 0.9, [(0.6, 0.65, 0.7, 0.75, 0.8), (0.85, 0.9, 0.95, 1.0, 1.05), (0.9, 0.95, 1.0, 1.05, 1.05)]),
], ids=["inside-the-first-run", "inside-the-last-run", "first-of-the-last-run"])
def test_brownout_after_one_left_off_is_run_again(tmp_path, monkeypatch, two_corners, off, after, again):
    fake = FakeRuns(off={("sf_res_high", 27.0): (off,)})
    monkeypatch.setattr(startup, "_run", fake)
    table, runs = dip_band.study(jobs=1, folder=str(tmp_path))
    found_runs = [run for run in fake.runs if run[0] == "sf_res_high" and run[1] == 27.0]
    print(found_runs)
    assert runs == 2 * 2 * RUNS + 1
    assert [run[2] for run in found_runs] == again
    assert table[("sf_res_high", 27.0, off)] is None
    assert table[("sf_res_high", 27.0, after)] == pytest.approx(restart_at(after, 27.0), abs=1e-3)
    found = dip_band.band(table)
    assert found[27.0].misses == (dip_band.Miss(off, "sf_res_high", None, 1),)


def test_study_in_parallel_reads_the_same_table(tmp_path, monkeypatch, two_corners):
    # the workers are forked, so they carry the fake runs with them
    monkeypatch.setattr(startup, "_run", FakeRuns(off={("ss", -20.0): (0.7,)}))
    serial = dip_band.study(jobs=1, folder=str(tmp_path / "serial"))
    parallel = dip_band.study(jobs=2, folder=str(tmp_path / "parallel"))
    assert parallel == serial
    assert list(parallel[0]) == list(serial[0])


@pytest.mark.parametrize("fail", ["run", "nothing", "garbled"], ids=["run-fails", "no-file", "garbled-file"])
def test_study_fails_on_a_bad_run(tmp_path, monkeypatch, two_corners, fail, capsys):
    monkeypatch.setattr(startup, "_run", FakeRuns(fail=fail))
    monkeypatch.setattr(dip_band, "RUNS", str(tmp_path / "runs"))
    report = tmp_path / "dip_band.rst"
    monkeypatch.setattr(dip_band, "REPORT", str(report))
    with pytest.raises(CheckError):
        dip_band.study(jobs=1, folder=str(tmp_path / "direct"))
    assert dip_band.main(["--jobs", "1"]) == 1
    error = capsys.readouterr().err
    print(error)
    assert error.startswith("dip_band: ")
    assert not report.exists()


def test_file_of_an_earlier_study_is_not_read_again(tmp_path, monkeypatch, two_corners):
    monkeypatch.setattr(startup, "_run", FakeRuns())
    dip_band.study(jobs=1, folder=str(tmp_path))
    monkeypatch.setattr(startup, "_run", FakeRuns(fail="nothing"))
    with pytest.raises(CheckError, match="cannot be read"):
        dip_band.study(jobs=1, folder=str(tmp_path))


# report

def hand_table():
    table = table_of({"ss": with_values({0.85: 403.0, 0.9: 313.36, 0.95: 204.2}),
                      "sf_res_high": with_values({0.85: None, 0.9: 346.0})}, temp=-20.0)
    table.update(table_of({"ss": passing(), "sf_res_high": passing(value=98.3)}, temp=27.0))
    return table


def test_report_holds_the_run_the_table_and_the_band(tmp_path):
    path = tmp_path / "dip_band.rst"
    table = hand_table()
    dip_band.write_report(table, dip_band.band(table), "python -m goalbias.sizing.dip_band --jobs 4", "14dbd76",
                          ["benches/nbias_brownout.sp"], 131.4, 66, str(path))
    text = path.read_text()
    print(text)
    assert text.startswith(".. generated by goalbias.sizing.dip_band")
    assert "``python -m goalbias.sizing.dip_band --jobs 4`` at commit 14dbd76 with uncommitted changes to " \
           "benches/nbias_brownout.sp, on " in text
    assert re.search(r"on \d{4}-\d\d-\d\d \d\d:\d\d UTC\. It took 131 s for 66 runs\.", text)
    assert "   * - sf_res_high\n     - -20\n" + "     - 120\n" * 5 + "     - **none**\n     - **346**\n" in text
    assert "   * - ss\n     - 27\n" + "     - 120\n" * 10 in text
    assert "   * - -20\n     - 0.80\n     - 0.85, 0.90, 0.95\n     - 1.00\n" in text
    assert "   * - 27\n     - none\n     - none\n     - none\n" in text
    assert "   * - -20\n     - 0.85\n     - sf_res_high\n     - none\n     - 2 of 2\n" in text
    assert "   * - -20\n     - 0.95\n     - ss\n     - 204\n     - 1 of 2\n" in text


@pytest.mark.parametrize("count, word", [(None, "five"), (4, "four")], ids=["bench", "four-levels"])
def test_report_gives_the_levels_of_a_run(tmp_path, monkeypatch, count, word):
    if count is None:
        assert len(startup.BROWNOUTS_V) == 5
    else:
        monkeypatch.setattr(startup, "BROWNOUTS_V", dict(list(startup.BROWNOUTS_V.items())[:count]))
    path = tmp_path / "dip_band.rst"
    table = table_of({"tt": passing()}, temp=27.0)
    dip_band.write_report(table, dip_band.band(table), "python -m goalbias.sizing.dip_band", None, [], 10, 2,
                          str(path))
    text = " ".join(path.read_text().split())
    print(text)
    assert f"with its {word} levels replaced" in text
    assert f"{word.capitalize()} levels share a run." in text
    assert "A run with fewer levels left repeats its last level, and the repeat is not read." in text


def test_report_without_a_miss_says_so(tmp_path):
    path = tmp_path / "dip_band.rst"
    table = table_of({"tt": passing()}, temp=27.0)
    dip_band.write_report(table, dip_band.band(table), "python -m goalbias.sizing.dip_band", None, [], 10, 3,
                          str(path))
    text = path.read_text()
    assert "at an unknown commit" in text
    assert "Every level passes at every corner and temperature." in text
    assert "worst corner" not in text


@pytest.mark.parametrize("build", ["with-misses", "with-holes", "no-miss"])
def test_report_parses_without_warnings(tmp_path, build):
    table = {"with-misses": hand_table(),
             "with-holes": table_of({"ss": with_values({0.75: 250.0, 0.85: None, 0.95: 210.0})}),
             "no-miss": table_of({"tt": passing()})}[build]
    path = tmp_path / "dip_band.rst"
    dip_band.write_report(table, dip_band.band(table), "python -m goalbias.sizing.dip_band", "14dbd76", [], 10, 3,
                          str(path))
    stream = io.StringIO()
    settings = {"warning_stream": stream, "report_level": 2, "halt_level": 5}
    docutils.core.publish_doctree(path.read_text(), settings_overrides=settings)
    print(stream.getvalue())
    assert stream.getvalue() == ""
