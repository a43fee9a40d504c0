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
    capacitors = [line for line in devices if "cap_mim_m3_1" in line]
    # M1, K M2, 2 cascodes, 4 sinks and their cascodes, the X discharger, VCP half-unit and diode, MS1 and MS2
    expected_n = ((1 + chosen.k + 2 + 4 + 4 + 1) * chosen.nunit.stack + 2 * chosen.nunit.stack + chosen.ndiode.stack
                  + 2 * chosen.kick.stack)
    assert len(nfets) == expected_n
    assert len(resistors) == chosen.rb_fold
    assert capacitors == [f"XCX_1 x VDD sky130_fd_pr__cap_mim_m3_1 W={chosen.cap.w:g} L={chosen.cap.l:g}"]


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


# start-up sizing

def test_x_start_by_hand(chosen):
    # CX = 2 fF/um2 * 22.15 um * 22.15 um = 981.2 fF; kick gates 2 * 2 * 0.5 um * 7.5 um * 8.3 fF/um2 = 124.5 fF
    assert sizing.x_capacitance(chosen) == pytest.approx(981.2e-15, rel=1e-3)
    assert sizing.x_load(chosen) == pytest.approx(124.5e-15, rel=1e-3)
    assert sizing.x_start(chosen, 1.4) == pytest.approx(1.4 * 981.2 / (981.2 + 124.5), rel=1e-3)


def table_with_thresholds(**thresholds):
    return {"points": {corner: {"-20": {"nfet": {"vt0_v": vt0}}} for corner, vt0 in thresholds.items()}}


@pytest.mark.parametrize("thresholds, worst", [({"tt": 0.60, "ss": 0.65}, "ss"), ({"tt": 0.65, "ss": 0.60}, "tt")])
def test_kick_overdrive_picks_the_highest_threshold(chosen, thresholds, worst):
    margins, found = sizing.kick_overdrive(chosen, table_with_thresholds(**thresholds))
    assert found == worst
    assert margins[worst] == pytest.approx(sizing.x_start(chosen, 1.4) - 0.65)


@pytest.mark.parametrize("margin, fails", [(0.3001, False), (0.2999, True)])
def test_report_holds_the_kick_overdrive_limit(chosen, monkeypatch, margin, fails):
    table = fit.table()
    level = sizing.x_start(chosen, sizing.VDD_MIN)
    real = fit.lookup

    def lookup(data, corner, temp_c, *keys):
        if keys == ("nfet", "vt0_v") and temp_c == sizing.COLD_C and corner == "sf":
            return level - margin
        return real(data, corner, temp_c, *keys)

    monkeypatch.setattr(fit, "lookup", lookup)
    _, problems = sizing.report(chosen, table)
    print(problems)
    assert any(problem.startswith("kick overdrive") and "at sf" in problem for problem in problems) == fails


def test_kick_overdrive_fails_on_a_table_without_thresholds(chosen):
    with pytest.raises(KeyError):
        sizing.kick_overdrive(chosen, {"points": {"tt": {"-20": {"nfet": {"n": 1.45}}}}})
    with pytest.raises(ValueError, match="no corner"):
        sizing.kick_overdrive(chosen, {"points": {}})
