# Temperature bench, its post and the tempco check

import os
import re
import subprocess
import sys

import pytest

from goalbias import sim, tempco_bench
from goalbias.checks import tempco as tempco_check
from goalbias.checks.resistance import subckt_ports
from goalbias.errors import CheckError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
POST = os.path.join(ROOT, "benches", "nbias_temp.py")
OUTPUTS = ["zcd_st", "zcd_dd", "ilim_ref", "ilim_sns", "mppt", "uvlo", "ldo_ea", "ldo_safe"]
FIGURE = re.compile(r"^(\w+) = ([-+]?\d+\.\d+)$")


def read_case(name="nbias_temp_run.txt"):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def changed(text, old, new, count=1):
    assert old in text
    return text.replace(old, new, count)


# tempco by hand

def test_tc_by_hand():
    # (12 - 8) / (10 * 105) * 1e6 = 3809.52 ppm/K
    assert tempco_bench.tc_ppm_per_k(8.0, 10.0, 12.0) == pytest.approx(3809.52, abs=0.01)
    assert tempco_bench.tc_ppm_per_k(12.0, 10.0, 8.0) == pytest.approx(-3809.52, abs=0.01)


def test_restored_tc_by_hand():
    # typical sheet: factors 1.1166175 at -20 C, 0.9950708 at 27 C, 0.86152 at 85 C
    # zcd_st: 8.49056 / 1.1166175 = 7.60382, 9.95226 / 0.9950708 = 10.00156, 11.8024 / 0.86152 = 13.69951
    # (13.69951 - 7.60382) / (10.00156 * 105) * 1e6 = 5804.5 ppm/K
    restored = tempco_bench.restore(tempco_bench.read_log(read_case()), "typical")
    assert restored[-20.0]["zcd_st"] == pytest.approx(7.60382, abs=1e-5)
    assert restored[27.0]["zcd_st"] == pytest.approx(10.00156, abs=1e-5)
    assert restored[85.0]["zcd_st"] == pytest.approx(13.69951, abs=1e-5)
    tcs = tempco_bench.tempcos(restored)
    print(f"restored tempco by output: {tcs}")
    assert list(tcs) == OUTPUTS
    assert tcs["zcd_st"] == pytest.approx(5804.5, abs=0.1)
    assert tcs["mppt"] == pytest.approx(5805.3, abs=0.1)


def test_high_sheet_restores_more_than_typical():
    simulated = tempco_bench.read_log(read_case())
    typical = tempco_bench.tempcos(tempco_bench.restore(simulated, "typical"))
    high = tempco_bench.tempcos(tempco_bench.restore(simulated, "high"))
    assert all(high[output] > typical[output] + 100 for output in OUTPUTS)


def test_tc_refuses_no_current_at_room():
    with pytest.raises(CheckError, match="27 C"):
        tempco_bench.tc_ppm_per_k(8.0, 0.0, 12.0)


# resistor corners

@pytest.mark.parametrize("name, corner", [("typ", "typical"), ("low", "low"), ("high", "high")])
def test_resistor_corner_names(name, corner):
    assert tempco_bench.resistor_corner(name) == corner


@pytest.mark.parametrize("name", ["tt", "nom", "typical", "TYP", "High", "nokit"])
def test_wrong_resistor_corner_fails(name):
    with pytest.raises(CheckError, match="not one of"):
        tempco_bench.resistor_corner(name)


@pytest.mark.parametrize("name", [None, "", "  "])
def test_missing_resistor_corner_fails(name):
    with pytest.raises(CheckError, match="SIGNOFF_RES"):
        tempco_bench.resistor_corner(name)


# log lines

def test_log_is_read_in_order():
    currents = tempco_bench.read_log(read_case())
    assert list(currents) == [-20.0, 27.0, 85.0]
    for outputs in currents.values():
        assert list(outputs) == OUTPUTS
    assert currents[85.0]["ldo_safe"] == 11.7913


@pytest.mark.parametrize("old, new, message", [
    ("nbias_temp temp=27 out=uvlo simulated_na=9.94272\n", "", "no line for uvlo at 27 C"),
    ("nbias_temp temp=85 out=ldo_safe simulated_na=11.7913\n", "", "no line for ldo_safe at 85 C"),
    ("nbias_temp temp=-20 out=zcd_st simulated_na=8.49056\n", "", "no line for zcd_st at -20 C"),
], ids=["middle", "last", "first"])
def test_missing_line_fails(old, new, message):
    with pytest.raises(CheckError, match=message):
        tempco_bench.read_log(changed(read_case(), old, new))


def test_missing_temperature_fails():
    text = "\n".join(line for line in read_case().splitlines() if not line.startswith("nbias_temp temp=85 "))
    with pytest.raises(CheckError, match="temperatures -20, 27 C"):
        tempco_bench.read_log(text)


@pytest.mark.parametrize("text", ["", "Doing analysis at TEMP = 27.000000\n"], ids=["empty", "no-lines"])
def test_log_without_lines_fails(text):
    with pytest.raises(CheckError, match="temperatures none"):
        tempco_bench.read_log(text)


@pytest.mark.parametrize("old, new, message", [
    ("simulated_na=9.94272", "simulated_na=abc", "not a number"),
    ("simulated_na=9.94272", "simulated_na=nan", "not finite"),
    ("simulated_na=9.94272", "simulated_na=", "cannot read"),
    ("out=uvlo simulated_na=9.94272", "out=uvlo", "cannot read"),
    ("simulated_na=9.94272", "simulated_na=9.94272 extra", "cannot read"),
    ("temp=27 out=uvlo", "temp=twenty out=uvlo", "not a number"),
    ("simulated_na=9.94272", "simulated_na=0", "not a current"),
    ("simulated_na=9.94272", "simulated_na=-9.94272", "not a current"),
    ("out=uvlo simulated_na=9.94272", "out=mppt simulated_na=9.94272", "twice"),
], ids=["text", "nan", "empty", "cut", "extra", "temperature", "zero", "negative", "repeated"])
def test_garbled_line_fails(old, new, message):
    with pytest.raises(CheckError, match=message):
        tempco_bench.read_log(changed(read_case(), old, new))


def test_temperature_out_of_order_fails():
    lines = read_case().splitlines()
    cold = [line for line in lines if line.startswith("nbias_temp temp=-20 ")]
    rest = [line for line in lines if line.startswith("nbias_temp ") and line not in cold]
    with pytest.raises(CheckError, match="temperatures 27, 85, -20 C"):
        tempco_bench.read_log("\n".join(rest + cold))


def test_outputs_in_another_order_fail():
    text = changed(read_case(), "temp=85 out=zcd_st", "temp=85 out=swap")
    text = changed(text, "temp=85 out=zcd_dd", "temp=85 out=zcd_st")
    text = changed(text, "temp=85 out=swap", "temp=85 out=zcd_dd")
    with pytest.raises(CheckError, match="order"):
        tempco_bench.read_log(text)


def test_temperature_run_twice_fails():
    lines = [line for line in read_case().splitlines() if line.startswith("nbias_temp ")]
    with pytest.raises(CheckError, match="twice"):
        tempco_bench.read_log("\n".join(lines + lines[:8]))


# post

def run_post(folder, resistors="typ", log=None):
    """The post as signoff starts it, in the project root; returns its exit code and both streams."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    if resistors is not None:
        environment["SIGNOFF_RES"] = resistors
    if log is not None:
        (folder / "run.log").write_text(log)
    done = subprocess.run([sys.executable, POST], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)
    print(done.stdout + done.stderr)
    return done.returncode, done.stdout, done.stderr


def test_post_prints_the_figures(tmp_path):
    code, stdout, _ = run_post(tmp_path, log=read_case())
    assert code == 0
    figures = [FIGURE.match(line) for line in stdout.splitlines() if not line.startswith("nbias_temp: ")]
    assert all(figures)
    names = [figure[1] for figure in figures]
    assert names == ["tc_ppm_per_k"] * 8 + ["iout_m20_na"] * 8 + ["iout_27_na"] * 8 + ["iout_85_na"] * 8
    assert float(figures[0][2]) == pytest.approx(5804.5, abs=0.1)
    assert float(figures[8][2]) == pytest.approx(7.60382, abs=1e-5)
    assert "zcd_st zcd_dd ilim_ref ilim_sns mppt uvlo ldo_ea ldo_safe" in stdout


def test_post_follows_the_resistor_corner(tmp_path):
    first = {}
    for resistors in ("typ", "high"):
        _, stdout, _ = run_post(tmp_path, resistors, read_case())
        first[resistors] = float(re.search(r"(?m)^tc_ppm_per_k = (\S+)$", stdout)[1])
    assert first["high"] > first["typ"] + 100


@pytest.mark.parametrize("resistors", [None, "", "tt", "nokit"])
def test_post_fails_on_a_wrong_or_missing_corner(tmp_path, resistors):
    code, stdout, stderr = run_post(tmp_path, resistors, read_case())
    assert code != 0 and "FAIL" in stderr
    assert "tc_ppm_per_k" not in stdout


def test_post_fails_without_a_log(tmp_path):
    code, stdout, stderr = run_post(tmp_path)
    assert code != 0 and "missing" in stderr and "tc_ppm_per_k" not in stdout


def test_post_fails_on_a_garbled_log(tmp_path):
    code, stdout, stderr = run_post(tmp_path, log=changed(read_case(), "simulated_na=11.7913", "simulated_na=1.1e"))
    assert code != 0 and "not a number" in stderr and "tc_ppm_per_k" not in stdout


def test_post_fails_without_a_run_folder(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_RES"] = "typ"
    done = subprocess.run([sys.executable, POST], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr


# bench deck against the schematic

def test_deck_drives_the_ports_in_order():
    with open(tempco_check.DECK) as handle:
        deck = handle.read()
    with open(tempco_check.SCHEMATIC) as handle:
        ports = subckt_ports(handle.read(), "nbias", tempco_check.SCHEMATIC)
    instance = re.search(r"(?m)^Xdut (.*) nbias$", deck)[1].split()
    assert instance[:2] == ["vdd", "0"]
    assert [re.sub(r"^is(nk|rc)_", "", port) for port in ports[2:]] == instance[2:] == OUTPUTS
    loop = re.search(r"(?m)^\s*foreach out (.*)$", deck)[1].split()
    measured = re.findall(r"(?m)^\s*meas tran (\w+) avg i\(v(\w+)\)", deck)
    assert loop == OUTPUTS
    assert [name for name, _ in measured] == [source for _, source in measured] == OUTPUTS
    assert re.search(r"(?m)^foreach celsius -20 27 85$", deck)


# comparison

def tcs(first, last, middle=5800.0, count=8):
    values = [first] + [middle] * (count - 2) + [last]
    return dict(zip(OUTPUTS, values))


@pytest.mark.parametrize("sign", [1, -1], ids=["restored-above", "restored-below"])
@pytest.mark.parametrize("end", ["first", "last"])
@pytest.mark.parametrize("step, fails", [(299.9, False), (tempco_check.TOLERANCE_PPM_PER_K, False), (300.1, True)],
                         ids=["inside", "at", "past"])
def test_comparison_limit(sign, end, step, fails):
    simulated = tcs(5900.0, 5900.0, 5900.0)
    off = 5900.0 + sign * step
    restored = tcs(off, 5900.0 + sign * 10, 5900.0) if end == "first" else tcs(5900.0 + sign * 10, off, 5900.0)
    problems, lines = tempco_check.compare(restored, simulated)
    worst = OUTPUTS[0] if end == "first" else OUTPUTS[-1]
    print("\n".join(lines))
    assert lines[-1].startswith(f"worst: {worst}, {sign * step:+.1f} ppm/K")
    if fails:
        assert len(problems) == 1 and problems[0].startswith(f"{worst}:")
    else:
        assert problems == []


def test_comparison_names_every_miss():
    problems, _ = tempco_check.compare(tcs(5000.0, 6500.0), tcs(5900.0, 5900.0, 5800.0))
    assert [problem.split(":")[0] for problem in problems] == [OUTPUTS[0], OUTPUTS[-1]]


@pytest.mark.parametrize("restored, simulated", [
    (tcs(5800.0, 5800.0), {}),
    ({}, {}),
    (tcs(5800.0, 5800.0), dict(list(tcs(5800.0, 5800.0).items())[:7])),
    (dict(reversed(tcs(5800.0, 5800.0).items())), tcs(5800.0, 5800.0)),
], ids=["nothing", "none-at-all", "one-short", "other-order"])
def test_comparison_fails_on_other_outputs(restored, simulated):
    with pytest.raises(CheckError, match="outputs"):
        tempco_check.compare(restored, simulated)


@pytest.mark.parametrize("restored, simulated", [(11600.0, 5800.0), (2900.0, 5800.0), (-5800.0, 5800.0)],
                         ids=["double", "half", "sign"])
def test_comparison_catches_a_factor_of_two_or_a_sign(restored, simulated):
    problems, _ = tempco_check.compare(tcs(restored, restored, restored), tcs(simulated, simulated, simulated))
    assert len(problems) == 8


# resistor copy

def kit_texts():
    body, cells = tempco_check.kit_files()
    with open(body) as handle_body, open(cells) as handle_cells:
        return handle_body.read(), handle_cells.read()


def test_copy_carries_the_kit_tempco():
    models = tempco_check.tc_models(*kit_texts())
    print(models)
    body = [line for line in models.splitlines() if line.startswith("rbody ")]
    assert len(body) == 1
    assert body[0].endswith("*(1+(-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(temper-(25))"
                            "+(2.7e-6)*(temper-(25))**2)}")
    assert ".model resbody r" in models.splitlines()
    assert f".subckt {tempco_check.TC_CELL} " in models
    assert f" {tempco_check.TC_BODY} l=l w=0.35" in models
    assert "sky130_fd_pr__res_xhigh_po " not in models and "sky130_fd_pr__res_xhigh_po_0p35" not in models
    assert not re.search(r"(?m)^\s*[*+]", models)


@pytest.mark.parametrize("part, old, new, message", [
    ("body", ".model resbody r tc1", ".model resbody_x r tc1", "0 .model resbody"),
    ("body", "tc2 = 2.7e-6 tnom", "tnom", "no tc2"),
    ("body", "rbody t1 t2 resbody", "rbody t1 t2 resbody_x", "0 resistors on resbody"),
    ("body", ".subckt  sky130_fd_pr__res_xhigh_po ", ".subckt  sky130_fd_pr__res_xhigh_px ", "no .subckt"),
    ("body", ".ends sky130_fd_pr__res_xhigh_po\n", "\n", "no .ends before"),
    ("cells", "x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=0.35",
     "x0 r0 r1 sub sky130_fd_pr__res_high_po l=l w=0.35", "calls"),
    ("cells", ".subckt sky130_fd_pr__res_xhigh_po_0p35 ", ".subckt sky130_fd_pr__res_xhigh_po_0p36 ", "no .subckt"),
], ids=["no-model", "no-tc2", "no-body", "no-subckt", "no-ends", "wrapper-call", "no-wrapper"])
def test_copy_fails_on_a_changed_kit(part, old, new, message):
    body, cells = kit_texts()
    if part == "body":
        body = changed(body, old, new)
    else:
        cells = changed(cells, old, new)
    with pytest.raises(CheckError, match=message):
        tempco_check.tc_models(body, cells)


def test_schematic_copy_moves_every_leg():
    with open(tempco_check.SCHEMATIC) as handle:
        text = handle.read()
    legs = len(re.findall(rf"(?m)^X\S+ .* {tempco_check.KIT_CELL} ", text))
    copied, count = tempco_check.with_tc_resistors(text)
    assert count == legs > 0
    assert tempco_check.KIT_CELL not in copied
    assert copied.count(tempco_check.TC_CELL) == legs


def test_schematic_without_the_resistor_fails():
    with pytest.raises(CheckError, match="no RB"):
        tempco_check.with_tc_resistors(".subckt nbias a b\nR1 a b 1meg\n.ends\n")


def test_deck_without_a_title_fails():
    with pytest.raises(CheckError, match="title"):
        tempco_check.deck(".include x\n.end\n", [])


# check as run

def test_check_fails_without_the_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert tempco_check.main(["--runs", str(tmp_path / "runs")]) == 1
    assert "cannot run" in capsys.readouterr().out


def test_check_fails_without_the_schematic(tmp_path, capsys):
    assert tempco_check.main(["--schematic", str(tmp_path / "nbias.spice"), "--runs", str(tmp_path)]) == 1
    assert "cannot run" in capsys.readouterr().out


def test_check_fails_on_a_miss(monkeypatch, capsys):
    monkeypatch.setattr(tempco_check, "check", lambda schematic, runs: (["zcd_st: off"], ["table"]))
    assert tempco_check.main([]) == 1
    assert "FAIL zcd_st: off" in capsys.readouterr().out


def test_both_runs_of_the_check_are_at_tt(tmp_path, monkeypatch):
    # stand in for ngspice with a recorded log, and keep the header that each run was given
    headers = []

    def run(folder, deck, files=None, timeout=None):
        headers.append(files["header.spice"])
        return read_case()

    monkeypatch.setattr(tempco_check.sim, "run", run)
    tempco_check.check(runs=str(tmp_path))
    tt = sim.header(sim.corner("tt"))
    assert tt != sim.header(sim.corner("ss"))
    assert headers == [tt, tt]


def test_check_end_to_end(tmp_path, capsys):
    print(f"running the tempco check in {tmp_path}")
    status = tempco_check.main(["--runs", str(tmp_path)])
    out = capsys.readouterr().out
    with capsys.disabled():
        print(out)
    assert status == 0 and "check tempco: passed" in out
    rows = re.findall(r"(?m)^(\w+)\s+(\d+\.\d)\s+(\d+\.\d)\s+([-+]\d+\.\d)$", out)
    assert [row[0] for row in rows] == OUTPUTS
    assert all(1000 < float(restored) and 1000 < float(simulated) for _, restored, simulated, _ in rows)
    assert os.path.isfile(tmp_path / "tc" / "res_xhigh_po_tc.spice")
