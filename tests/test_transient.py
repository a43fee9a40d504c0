# Transient reads of nbias against a seeded operating point

import concurrent.futures
import os
import re
import shutil

import pytest

from goalbias import sim
from goalbias.checks import transient
from goalbias.errors import CheckError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCHEMATIC = os.path.join(ROOT, "cells", "nbias.spice")
BENCH = os.path.join(ROOT, "benches", "nbias_op.sp")
CONFIG = os.path.join(ROOT, "signoff", "nbias.toml")
TT = (("tt", 27.0),)

# a two-point end state in ngspice's ASCII raw form, kept as text here rather than as a waveform file
END_STATE = (
    'Title: ramp into two resistors\n'
    'Date: Sun Dec 20 23:27:20  2026\n'
    'Plotname: Transient Analysis\n'
    'Flags: real\n'
    'No. Variables: 5\n'
    'No. Points: 2\n'
    'Variables:\n'
    '\t0\ttime\ttime\n'
    '\t1\tv(in)\tvoltage\n'
    '\t2\tv(xdut.mid)\tvoltage\n'
    '\t3\ti(v1)\tcurrent\n'
    '\t4\tv(m.xdut.xm1.msky130_fd_pr__nfet_01v8#body)\tvoltage\n'
    'Values:\n'
    ' 0\t0.000000000000000e+00\n'
    '\t0.000000000000000e+00\n'
    '\t0.000000000000000e+00\n'
    '\t0.000000000000000e+00\n'
    '\t0.000000000000000e+00\n'
    '\n'
    ' 1\t1.000000000000000e-04\n'
    '\t1.200000000000000e+00\n'
    '\t6.000000000000000e-01\n'
    '\t-6.000000000000000e-04\n'
    '\t1.000000000000000e-02\n'
    '\n'
)


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def printed(values):
    return "".join(f"iout_na = {value:g}\n" for value in values)


# comparison against the 0.5 % limit

@pytest.mark.parametrize("operating, fails", [(10.0499, False), (10.0501, True), (9.9501, False), (9.9499, True)],
                         ids=["above-inside", "above-past", "below-inside", "below-past"])
def test_compare_holds_the_limit_in_both_directions(operating, fails):
    bench = [10.0] * 8
    problems, lines, worst = transient.compare(bench, [operating] + [10.0] * 7)
    print("\n".join(lines))
    assert bool(problems) == fails
    assert worst[0] == transient.OUTPUTS[0]
    assert worst[1] == pytest.approx(operating / 10 - 1)


@pytest.mark.parametrize("position", range(8))
def test_compare_finds_the_worst_anywhere(position):
    # one output 0.3 % low among outputs 0.1 % high, at every position
    operating = [10.01] * 8
    operating[position] = 9.97
    _, _, worst = transient.compare([10.0] * 8, operating)
    assert worst[0] == transient.OUTPUTS[position]
    assert worst[1] == pytest.approx(-0.003)


@pytest.mark.parametrize("first, second, expected", [(10.02, 9.96, -0.004), (9.96, 10.02, -0.004),
                                                     (10.04, 9.98, 0.004), (9.98, 10.04, 0.004)])
def test_compare_takes_the_larger_difference_in_either_order(first, second, expected):
    _, _, worst = transient.compare([10.0] * 8, [first, second] + [10.0] * 6)
    assert worst[1] == pytest.approx(expected)


def test_compare_reports_every_output_and_fails_on_each_past_the_limit():
    problems, lines, _ = transient.compare([10.0] * 8, [10.1, 10.0, 9.9] + [10.0] * 5)
    assert len(lines) == 8
    assert len(problems) == 2
    assert transient.OUTPUTS[0] in problems[0] and transient.OUTPUTS[2] in problems[1]


def test_compare_fails_on_a_zero_bench_figure():
    problems, _, _ = transient.compare([0.0] + [10.0] * 7, [0.0] + [10.0] * 7)
    assert len(problems) == 1 and "is 0 nA" in problems[0]


@pytest.mark.parametrize("bench, operating", [(8, 7), (7, 8), (7, 7)])
def test_compare_refuses_a_count_mismatch(bench, operating):
    with pytest.raises(CheckError, match="figures for 8 outputs"):
        transient.compare([10.0] * bench, [10.0] * operating)


@pytest.mark.parametrize("order", [("tt, 27 C", "ff, 85 C"), ("ff, 85 C", "tt, 27 C")])
def test_worst_of_finds_the_larger_point_in_either_order(order):
    results = {"tt, 27 C": ("isrc_uvlo", 0.001), "ff, 85 C": ("isnk_zcd_dd", -0.002)}
    found = transient.worst_of({point: results[point] for point in order})
    assert found == ("ff, 85 C", "isnk_zcd_dd", -0.002)


def test_worst_of_skips_a_point_that_did_not_run():
    assert transient.worst_of({"tt, 27 C": None, "ff, 85 C": ("isrc_mppt", 0.001)}) == ("ff, 85 C", "isrc_mppt", 0.001)
    assert transient.worst_of({"tt, 27 C": None}) is None


# ngspice output

def test_read_currents_takes_eight_figures():
    assert transient.read_currents(printed([9.95] * 8)) == [9.95] * 8


@pytest.mark.parametrize("output", ["", printed([9.95] * 7), printed([9.95] * 9),
                                    printed([9.95] * 7) + "iout_na = 9.9x\n", printed([9.95] * 7) + "iout_na = nan\n"],
                         ids=["missing", "seven", "nine", "garbled", "nan"])
def test_read_currents_fails_on_missing_or_garbled_output(output):
    with pytest.raises(CheckError):
        transient.read_currents(output)


# end state

def test_read_end_state_takes_the_last_point(tmp_path):
    path = tmp_path / "end_state.raw"
    path.write_text(END_STATE)
    end, state = transient.read_end_state(str(path))
    assert end == pytest.approx(1e-4)
    assert state == {"in": 1.2, "xdut.mid": 0.6, "m.xdut.xm1.msky130_fd_pr__nfet_01v8#body": 0.01}


@pytest.mark.parametrize("old, new", [
    ("\t6.000000000000000e-01\n\t-6", "\tabc\n\t-6"),
    ("\t6.000000000000000e-01\n\t-6", "\tnan\n\t-6"),
    ("No. Points: 2", "No. Points: 3"),
    ("No. Variables: 5", "No. Variables: 6"),
    ("Values:\n", ""),
    ("Flags: real", "Flags: complex"),
    ("\t2\tv(xdut.mid)\tvoltage", "\t2\tv(xdut.mid)"),
    (" 1\t1.000", " 0\t1.000"),
], ids=["text", "nan", "short", "columns", "no-values", "complex", "no-kind", "numbering"])
def test_read_end_state_fails_on_a_garbled_file(tmp_path, old, new):
    text = END_STATE
    assert old in text
    path = tmp_path / "end_state.raw"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(CheckError):
        transient.read_end_state(str(path))


def test_read_end_state_fails_on_a_missing_file(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        transient.read_end_state(str(tmp_path / "end_state.raw"))


# decks

def test_transient_deck_keeps_the_title_first_and_writes_the_end_state():
    lines = transient.transient_deck(read_case("ramp_bench.sp"), "method=gear").splitlines()
    assert lines[0] == "ramp into two resistors"
    assert lines[1:5] == [".include header.spice", ".option method=gear", ".param vdd=1.8", ".include nbias.spice"]
    at = lines.index("tran 1u 100u uic")
    assert lines[at + 1:at + 3] == ["set filetype=ascii", "write end_state.raw"]
    assert lines[at + 3].startswith("meas tran iin avg")


def test_operating_deck_seeds_the_nodes_and_reads_the_measures():
    state = {"in": 1.2, "xdut.mid": 0.6, "step": 0.0, "mid": 0.6, "m.xdut.xm1.msky130_fd_pr__nfet_01v8#body": 0.01}
    text = transient.operating_deck(read_case("ramp_bench.sp"), "", state)
    lines = text.splitlines()
    print(text)
    assert ".nodeset v(xdut.mid)=0.6" in lines and ".nodeset v(in)=1.2" in lines
    assert not any("#" in line for line in lines)
    assert "V1 in 0 dc 1.2 pwl(0 0 10u {vdd})" in lines
    assert "Vstep step 0 dc 0.0 ac 1 pulse(0 1 1u 1u 1u 1m 2m)" in lines
    assert "Vinner a b pwl(0 0 1u 1)" in lines
    assert "op" in lines and not any(line.startswith("tran") for line in lines)
    assert "let iin = i(v1)" in lines and "let vtop = v(mid)" in lines and "let vspread = abs(v(mid))" in lines
    assert 'echo "iout_na = $&value"' in lines and lines[-1] == ".end"


@pytest.mark.parametrize("old, new, message", [
    ("meas tran vtop max v(mid) from=50u to=100u", "meas tran vtop find v(mid) at=100u", "cannot read the measure"),
    ("tran 1u 100u uic", "tran 1u 100u uic\ntran 1u 50u", "2 tran lines"),
    (".control\n", "", ".control"),
    ("ramp into two resistors\n", ".option method=gear\n", "no title"),
    ("R3 step 0 1k", "R3 step 0 1k\nI1 step 0 pwl(0 0 1u 1n)", "current source"),
    ("V1 in 0", "V1 top 0", "no end state for its node top"),
    ("tran 1u 100u uic", "tran 1u", "gives no stop time"),
], ids=["find", "two-tran", "no-control", "no-title", "current-ramp", "unknown-node", "no-stop-time"])
def test_operating_deck_fails_on_what_it_cannot_read(old, new, message):
    bench = read_case("ramp_bench.sp")
    assert old in bench
    state = {"in": 1.2, "mid": 0.6, "step": 0.0}
    with pytest.raises(CheckError, match=message):
        transient.operating_deck(bench.replace(old, new, 1), "", state)


def test_transient_deck_fails_on_a_tran_without_a_stop_time():
    bench = read_case("ramp_bench.sp").replace("tran 1u 100u uic", "tran 1u", 1)
    with pytest.raises(CheckError, match="gives no stop time"):
        transient.transient_deck(bench, "")


@pytest.mark.parametrize("ground", ["0", "gnd", "GND"])
def test_a_source_to_ground_is_seeded_from_its_node_alone(ground):
    line = transient.with_dc(f"V1 in {ground} pwl(0 0 10u 1.8)", {"in": 1.2})
    assert line == f"V1 in {ground} dc 1.2 pwl(0 0 10u 1.8)"
    line = transient.with_dc(f"Vneg {ground} in pwl(0 0 10u 1.8)", {"in": 1.2})
    assert line == f"Vneg {ground} in dc -1.2 pwl(0 0 10u 1.8)"


def test_main_runs_tt_and_ff_with_low_resistors_at_85_c(tmp_path, monkeypatch, capsys):
    # run the points in threads, so the stand-in below sees each call
    seen = []

    def point(process, temp, *rest):
        seen.append((process, temp))
        return [], [f"{process}, {temp:g} C: stand-in"], None

    monkeypatch.setattr(transient, "check_point", point)
    monkeypatch.setattr(transient, "ProcessPoolExecutor", concurrent.futures.ThreadPoolExecutor)
    assert transient.main(["--runs", str(tmp_path)]) == 0
    print(capsys.readouterr().out)
    assert sorted(seen) == [("ff", 85.0), ("tt", 27.0)]
    assert sim.corner("ff", 85.0).passives == "low" and sim.corner("tt").passives == "typical"


@pytest.mark.parametrize("end, fails", [(2.01e-3 * (1 - 0.5e-6), False), (2.01e-3 * (1 - 2e-6), True),
                                       (2.01e-3 * (1 + 0.5e-6), False), (2.01e-3 * (1 + 2e-6), True)],
                         ids=["early-inside", "early-past", "late-inside", "late-past"])
def test_check_end_holds_the_stop_time(end, fails):
    if fails:
        with pytest.raises(CheckError, match="ended at"):
            transient.check_end(end, 2.01e-3, "run")
    else:
        transient.check_end(end, 2.01e-3, "run")


def test_check_seeds_fails_on_an_ignored_node():
    transient.check_seeds("Note: vdd: dc value used for op\n", "run")
    with pytest.raises(CheckError, match="ignored the seed of 1 nodes"):
        transient.check_seeds("Warning : Nodeset on non-existent node - xdut.gone, ignored\n", "run")


@pytest.mark.parametrize("text, value", [("2.01m", 2.01e-3), ("10u", 1e-5), ("1meg", 1e6), ("5", 5.0), ("3ns", 3e-9)])
def test_spice_number_reads_suffixes(text, value):
    assert transient.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["{tstop}", "m2", ""])
def test_spice_number_fails_on_an_expression(text):
    with pytest.raises(CheckError):
        transient.spice_number(text)


def test_read_options_follows_the_configuration(tmp_path):
    assert "method=gear" in sim.spice_options(CONFIG)
    bare = tmp_path / "bare.toml"
    bare.write_text('[[cell]]\nname = "nbias"\n')
    assert sim.spice_options(str(bare)) == ""


@pytest.mark.parametrize("text", [None, "[spice\noptions = 1\n", "[spice]\noptions = 3\n", "spice = 3\n"],
                         ids=["missing", "garbled", "not-text", "not-a-table"])
def test_read_options_fails_on_a_bad_configuration(tmp_path, text):
    path = tmp_path / "nbias.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CheckError):
        sim.spice_options(str(path))


# whole runs

def test_check_passes_at_tt(tmp_path):
    problems, lines = transient.check(SCHEMATIC, BENCH, CONFIG, str(tmp_path), TT)
    print("\n".join(lines))
    assert problems == []
    assert sum(line.startswith("tt, 27 C: is") for line in lines) == 8
    assert lines[-1].startswith("worst difference")
    assert os.path.isfile(tmp_path / "tt_27" / "op" / "deck.sp")


def test_check_fails_on_a_read_taken_before_the_block_settles(tmp_path):
    # move the bench's window into the start-up, so its averages are no longer settled values
    with open(BENCH) as handle:
        text = handle.read()
    early, count = re.subn(r"from=\S+ to=\S+", "from=10u to=30u", text)
    assert count >= 8
    bench = tmp_path / "early.sp"
    bench.write_text(early)
    problems, lines = transient.check(SCHEMATIC, str(bench), CONFIG, str(tmp_path / "runs"), TT)
    print("\n".join(lines + problems))
    assert len(problems) >= 1 and all("the limit is 0.5 %" in problem for problem in problems)


def test_check_fails_when_ngspice_fails(tmp_path):
    with open(SCHEMATIC) as handle:
        text = handle.read()
    schematic = tmp_path / "nbias.spice"
    schematic.write_text(text.replace(".subckt nbias ", ".subckt nokit_nbias ", 1))
    problems, _ = transient.check(str(schematic), BENCH, CONFIG, str(tmp_path / "runs"), TT)
    assert len(problems) == 1 and "cannot run" in problems[0]


@pytest.mark.parametrize("missing", ["schematic", "bench", "config"])
def test_check_fails_on_a_missing_input(tmp_path, missing):
    paths = {"schematic": SCHEMATIC, "bench": BENCH, "config": CONFIG, missing: str(tmp_path / "absent")}
    with pytest.raises(CheckError, match="missing"):
        transient.check(paths["schematic"], paths["bench"], paths["config"], str(tmp_path / "runs"), TT)


def test_main_exits_1_when_it_cannot_run(tmp_path, capsys):
    assert transient.main(["--schematic", str(tmp_path / "absent"), "--runs", str(tmp_path)]) == 1
    assert "cannot run" in capsys.readouterr().out


def test_point_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with open(SCHEMATIC) as handle, open(BENCH) as bench:
        problems, lines, worst = transient.check_point("tt", 27.0, handle.read(), bench.read(), "", str(tmp_path))
    assert problems == ["tt, 27 C: cannot run: ngspice is not on PATH"] and worst is None
