# nbias sizing, schematic and the sizing check

import os
import re

import pytest

from goalbias.blocks import nbias as block
from goalbias.checks import sizing as sizing_check
from goalbias.errors import CheckError
from goalbias.sizing import fit, nbias as sizing

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture(scope="module")
def chosen():
    return sizing.choose()


def test_rb_sets_the_target_at_tt(chosen):
    # RB = VRB / 10 nA from the fitted 1 : 8 pair at tt and 27 C
    vrb = fit.lookup(fit.table(), "tt", 27, "vrb_v")
    assert sizing.rb_ohms(chosen, "tt") == pytest.approx(vrb / 10e-9, rel=1e-3)
    assert sizing.core_current(chosen, "tt", 27) == pytest.approx(10e-9, rel=1e-3)


def test_rb_follows_the_resistor_corner(chosen):
    typical = sizing.rb_ohms(chosen, "tt")
    assert sizing.rb_ohms(chosen, "ss") == pytest.approx(typical * 2300 / 2000)
    assert sizing.rb_ohms(chosen, "ff") == pytest.approx(typical * 1700 / 2000)
    assert sizing.rb_ohms(chosen, "sf") == pytest.approx(typical)


def test_restored_tempco_matches_hand_factor(chosen):
    # at ss (high resistors) and -20 C the kit's resistor is 12.34 % higher than simulated
    simulated = sizing.core_current(chosen, "ss", -20)
    assert sizing.core_current(chosen, "ss", -20, restored=True) == pytest.approx(simulated / 1.1234, rel=1e-4)


def test_report_meets_the_sizing_targets():
    lines, problems = sizing.report()
    assert problems == []
    assert any(line.startswith("| ss | -20 |") for line in lines)


def test_report_names_a_nominal_out_of_range(chosen):
    import dataclasses
    low = dataclasses.replace(chosen, rb_leg_l=chosen.rb_leg_l * 1.4)
    _, problems = sizing.report(low)
    assert any(problem.startswith("nominal") for problem in problems)
    assert any("under 5.62 nA" in problem for problem in problems)


def test_no_gate_is_longer_than_16_um(chosen):
    gates = [line for line in block.schematic(chosen).splitlines() if line.startswith("X") and "fet_01v8" in line]
    lengths = [float(re.search(r" L=(\S+)", line).group(1)) for line in gates]
    assert len(lengths) == len(gates) and max(lengths) <= 16


def test_schematic_ports_and_devices(chosen):
    text = block.schematic(chosen)
    head = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert head.split()[2:] == list(block.PORTS)
    devices = [line for line in text.splitlines() if line.startswith("X")]
    nfets = [line for line in devices if "nfet" in line]
    resistors = [line for line in devices if "res_xhigh_po" in line]
    # M1, K M2, 2 cascodes, VCP half-unit and diode, X capacitor, 4 sinks and their cascodes
    expected_n = (1 + chosen.k + 2 + 4 + 4) * chosen.nunit.stack + 2 * chosen.nunit.stack + chosen.ndiode.stack + 1
    assert len(nfets) == expected_n
    assert len(resistors) == chosen.rb_fold


def test_committed_schematic_equals_a_fresh_build(chosen):
    with open(os.path.join(ROOT, "cells", "nbias.spice")) as handle:
        assert handle.read() == block.schematic(chosen)


@pytest.mark.parametrize("simulated, fails", [(10e-9 / 1.099, False), (10e-9 / 1.101, True), (10e-9 / 0.901, False),
                                              (10e-9 / 0.899, True)],
                         ids=["high-within", "high-past", "low-within", "low-past"])
def test_sizing_check_limit_is_ten_percent(simulated, fails):
    problems, _ = sizing_check.compare(10e-9, simulated)
    assert bool(problems) is fails


def fake_ngspice(folder, text):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\ncat <<'EOF'\n" + text + "\nEOF\n")
    script.chmod(0o755)
    return str(folder)


@pytest.mark.parametrize("output", ["", "vrb = nan", "vrb = 0.06\n", "vrb = -0.06\n" + "\n".join(
    f"{port} = 1e-8" for port in block.SINKS + block.SOURCES), "vrb = 0.06\n" + "\n".join(
    f"{port} = 1e-8" for port in block.SINKS + block.SOURCES)], ids=["empty", "nan", "no-outputs", "dead-core", "no-supply"])
def test_sizing_check_fails_on_garbled_output(tmp_path, monkeypatch, output, chosen):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, output) + ":/usr/bin:/bin")
    path = tmp_path / "nbias.spice"
    path.write_text(block.schematic(chosen))
    with pytest.raises(CheckError):
        sizing_check.check(str(path), 10e-9, sizing.rb_ohms(chosen, "tt"), run=str(tmp_path / "run"))


def test_sizing_check_fails_on_a_missing_schematic(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        sizing_check.check(str(tmp_path / "nbias.spice"), 10e-9, 6.7e6)


def test_sizing_check_runs_the_schematic(tmp_path, chosen):
    path = tmp_path / "nbias.spice"
    path.write_text(block.schematic(chosen))
    problems, lines = sizing_check.check(str(path), sizing.core_current(chosen, "tt", 27), sizing.rb_ohms(chosen, "tt"),
                                         run=str(tmp_path / "run"))
    print("\n".join(lines))
    assert problems == []
    outputs = {line.split(":")[0]: float(line.split()[1]) for line in lines[1:]}
    supply = outputs.pop("supply")
    assert len(outputs) == 8 and all(9 < value < 11 for value in outputs.values())
    # 3 I of a core at about 9.7 nA, by hand
    assert 25 < supply < 35
