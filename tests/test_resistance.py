# Meander resistance: leg solver and check

import os
import shlex
import stat

import pytest

import goalbias
from goalbias.checks import resistance
from goalbias.errors import CheckError
from goalbias.primitives.resistor import leg_length, leg_ohms

MEANDERS = {
    "res_divider": {"ohms": 2.4e6, "w": 0.35, "fold": 12},
    "res_100k": {"ohms": 1e5, "w": 0.35, "fold": 2},
    "res_w1p41": {"ohms": 2e5, "w": 1.41, "fold": 4},
}


def simulate_leg(run, w, l):
    model = f"sky130_fd_pr__res_xhigh_po_{f'{w:.2f}'.replace('.', 'p')}"
    netlist = f".subckt leg R0 R1 B\nX1 R0 R1 B {model} l={l:g}\n.ends leg\n"
    return resistance.simulate(str(run), "leg", netlist, ["R0", "R1", "B"])


def write_meander(folder, name="res_100k"):
    cell = goalbias.resistor("res_xhigh_po", dummies=True, name=name, **MEANDERS[name])
    cell.write(str(folder / f"{cell.name}.gds"))
    return cell


# leg solver against the kit's models

@pytest.mark.parametrize("w", [0.35, 1.41])
@pytest.mark.parametrize("target", [20e3, 500e3])
def test_solved_leg_simulates_to_target(tmp_path, w, target):
    l = leg_length(target, w)
    simulated = simulate_leg(tmp_path, w, l)
    print(f"w = {w:g} um, l = {l:g} um: target {target:g} ohm, simulated {simulated:.6g} ohm")
    assert simulated == pytest.approx(target, rel=0.01)


def test_hand_leg(tmp_path):
    assert leg_ohms(0.35, 100) == pytest.approx(737.4e3, rel=0.001)
    simulated = simulate_leg(tmp_path, 0.35, 100)
    print(f"0p35 leg of 100 um: simulated {simulated:.6g} ohm")
    assert simulated == pytest.approx(leg_ohms(0.35, 100), rel=0.01)


# limit of 2 %

@pytest.mark.parametrize("error, fails", [(0.021, True), (-0.021, True), (0.019, False), (-0.019, False)],
                         ids=["plus_2p1", "minus_2p1", "plus_1p9", "minus_1p9"])
def test_limit_is_two_percent(error, fails):
    problems, lines = resistance.compare(1e5, 1e5 * (1 + error))
    assert len(problems) == (1 if fails else 0)
    assert f"{100 * error:+.2f} %" in lines[0]


def test_bias_is_split_about_the_ring():
    text = resistance.deck("cell", ["R0", "R1", "B"])
    assert "Vr0 r0 0 0.05\n" in text and "Vr1 r1 0 -0.05\n" in text and "Vb b 0 0\n" in text


# the whole check on a grid meander

@pytest.mark.parametrize("name", sorted(MEANDERS))
def test_check_passes_on_grid_meander(tmp_path, name):
    # The request netlist written beside the cell stands in for Magic's extraction, which needs signoff.
    # It holds the same legs with L and W, so the cell folder serves as the extracted folder as well.
    write_meander(tmp_path, name)
    problems, report = resistance.check(str(tmp_path), str(tmp_path), name, runs=str(tmp_path / "runs"))
    print(report)
    assert problems == []
    assert f"{name}: requested {MEANDERS[name]['ohms']:.6g} ohm, simulated" in report
    assert os.path.isfile(tmp_path / "runs" / name / ".spiceinit")


# inputs that stop the check

def fake_ngspice(folder, output, status=0):
    # print with the shell's own printf, because PATH holds nothing but this folder
    script = folder / "ngspice"
    lines = " ".join(shlex.quote(line) for line in output.splitlines())
    script.write_text(f"#!/bin/sh\nprintf '%s\\n' {lines}\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(folder)


@pytest.fixture
def meander(tmp_path):
    write_meander(tmp_path)
    return tmp_path


def run_check(folder, extracted=None):
    return resistance.check(str(folder), str(extracted or folder), "res_100k", runs=str(folder / "runs"))


def test_missing_summary_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        run_check(tmp_path)


def test_missing_extracted_netlist_fails(meander, tmp_path_factory):
    with pytest.raises(CheckError, match="missing; run signoff extract first"):
        run_check(meander, tmp_path_factory.mktemp("extracted"))


def test_request_that_is_not_a_resistor_fails(tmp_path):
    cell = goalbias.ring("ptap", inner=(8, 3), name="res_100k")
    cell.write(str(tmp_path / f"{cell.name}.gds"))
    with pytest.raises(CheckError, match="not a resistor"):
        run_check(tmp_path)


def test_ports_that_the_testbench_does_not_drive_fail(meander):
    path = meander / "res_100k.spice"
    path.write_text(path.read_text().replace(".subckt res_100k R0 R1 B", ".subckt res_100k R0 R1 SUB"))
    with pytest.raises(CheckError, match="ports R0 R1 SUB"):
        run_check(meander)


def test_ngspice_missing_from_path_fails(meander, tmp_path_factory, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path_factory.mktemp("empty")))
    with pytest.raises(CheckError, match="ngspice is not on PATH"):
        run_check(meander)


def test_ngspice_failing_fails(meander, tmp_path_factory, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path_factory.mktemp("bin"), "i(vr0) = -1e-06", status=1))
    with pytest.raises(CheckError, match="ngspice exited 1"):
        run_check(meander)


@pytest.mark.parametrize("output, says", [
    ("Error: no such subcircuit", "ngspice reported an error"),
    ("no current printed", "0 values of i\\(vr0\\)"),
    ("i(vr0) = garbage", "cannot read i\\(vr0\\)"),
    ("i(vr0) = nan", "no resistance follows"),
    ("i(vr0) = 0", "no resistance follows"),
    ("i(vr0) = 1e-06", "not a positive value"),
    ("i(vr0) = -1e-06\ni(vr0) = -2e-06", "2 values of i\\(vr0\\)"),
], ids=["error", "no_number", "text", "nan", "zero", "negative", "twice"])
def test_garbled_ngspice_output_fails(meander, tmp_path_factory, monkeypatch, output, says):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path_factory.mktemp("bin"), output))
    with pytest.raises(CheckError, match=says):
        run_check(meander)


def test_fake_ngspice_value_is_read(meander, tmp_path_factory, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path_factory.mktemp("bin"), "i(vr0) = -1e-06"))
    problems, report = run_check(meander)
    assert problems == []
    assert "simulated 100000 ohm" in report
