# nbias sizing, schematic and the sizing check

import dataclasses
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


def subcircuits(text):
    """Device lines of each subcircuit, and the instance lines of the nbias subcircuit."""
    blocks, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            name = words[1]
            blocks[name] = {"ports": words[2:], "lines": []}
        elif words[:1] == [".ends"]:
            name = None
        elif name and line.startswith("X"):
            blocks[name]["lines"].append(line)
    return blocks


def test_schematic_ports_and_parts(chosen):
    blocks = subcircuits(block.schematic(chosen))
    assert blocks["nbias"]["ports"] == list(block.PORTS)
    names = [part.name for part in block.parts(chosen)]
    print("parts: " + ", ".join(names))
    assert names == ["nbias_nunits", "nbias_punits", "nbias_ndiode", "nbias_pdiode", "nbias_kick", "nbias_cx",
                     "nbias_rb"]
    assert list(blocks) == names + ["nbias"]

    # one instance of each part, its nets in the order of the part's ports
    instances = {line.split()[-1]: line.split()[1:-1] for line in blocks["nbias"]["lines"]}
    for part in block.parts(chosen):
        assert instances[part.name] == [part.nets[port] for port in blocks[part.name]["ports"]]


def active_gates(blocks, part, gate):
    return [line for line in blocks[part]["lines"] if line.split()[2] == gate]


def test_every_device_of_the_circuit_is_in_a_part(chosen):
    blocks = subcircuits(block.schematic(chosen))
    n, p = chosen.nunit, chosen.punit

    # M1, K M2 and four sinks each with a cascode, MBN at twice the stack, MSX
    assert len(active_gates(blocks, "nbias_nunits", "G")) == (1 + chosen.k + 4 + 2 + 1) * n.stack
    assert len(active_gates(blocks, "nbias_nunits", "C")) == 1 + chosen.k + 4
    # M3, M4 and four sources each with a cascode, MBP at twice the stack
    assert len(active_gates(blocks, "nbias_punits", "G")) == (2 + 4 + 2) * p.stack
    assert len(active_gates(blocks, "nbias_punits", "C")) == 2 + 4
    assert len(active_gates(blocks, "nbias_ndiode", "G")) == chosen.ndiode.stack
    assert len(active_gates(blocks, "nbias_pdiode", "G")) == chosen.pdiode.stack
    assert len(active_gates(blocks, "nbias_kick", "G")) == 2 * chosen.kick.stack
    assert blocks["nbias_cx"]["lines"] == [f"XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W={chosen.cap.w:g} "
                                           f"L={chosen.cap.l:g}"]
    legs = [line for line in blocks["nbias_rb"]["lines"] if line.split()[1:4] != ["B", "B", "B"]]
    assert len(legs) == chosen.rb_fold and all(f"L={chosen.rb_leg_l:g} " in line for line in legs)

    # cascodes at the unit's width, dummies at their own length
    for part, unit, cascode in (("nbias_nunits", n, chosen.ncascode), ("nbias_punits", p, chosen.pcascode)):
        assert {line.split()[-2] for line in active_gates(blocks, part, "C")} == {f"L={cascode.l:g}"}
        assert {line.split()[-1] for line in active_gates(blocks, part, "C")} == {f"W={unit.w:g}"}
        assert {line.split()[-2] for line in active_gates(blocks, part, "B")} == {f"L={chosen.dummy_l:g}"}


def test_branch_nets_of_the_banks(chosen):
    nets = {part.name: part.nets for part in block.parts(chosen)}
    assert nets["nbias_nunits"] == dict(G="vbn", C="vcn", S="VSS", S2="s2", D2="vbp", D3="isnk_zcd_st",
                                        D4="isnk_zcd_dd", D5="isnk_ilim_ref", D6="isnk_ilim_sns", D7="vcp", D8="x",
                                        B="VSS")
    assert nets["nbias_punits"] == dict(G="vbp", C="vcp", S="VDD", D2="vbn", D3="isrc_mppt", D4="isrc_uvlo",
                                        D5="isrc_ldo_ea", D6="isrc_ldo_safe", D7="vcn", B="VDD")
    assert nets["nbias_kick"] == dict(G="x", S="VSS", D1="vbp", D2="vcp", B="VSS")
    assert nets["nbias_cx"] == dict(TOP="x", BOT="VDD")


def test_a_part_whose_ports_differ_from_its_nets_is_refused(chosen, monkeypatch):
    original = block.parts

    def broken(sizing_):
        found = original(sizing_)
        found[4] = dataclasses.replace(found[4], nets={**found[4].nets, "D3": "vcn"})
        return found

    monkeypatch.setattr(block, "parts", broken)
    with pytest.raises(ValueError, match="nbias_kick: ports"):
        block.schematic(chosen)


def test_a_cascode_narrower_than_its_unit_is_refused(chosen):
    narrow = dataclasses.replace(chosen, ncascode=block.Device(4.0, 0.6))
    with pytest.raises(ValueError, match="unit's width, 5.5 um"):
        block.parts(narrow)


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


def test_report_names_the_supply_of_the_kick_threshold(chosen, monkeypatch):
    lines, _ = sizing.report(chosen)
    ramp = next(line for line in lines if line.startswith("X after a ramp"))
    kick = next(line for line in lines if line.startswith("kick overdrive"))
    print(ramp)
    print(kick)

    # the ramp's end and the kick's supply are one, and every margin is X's level there over the threshold
    ramp_v, level = (float(value) for value in re.match(r"X after a ramp to (\S+) V: (\S+) V ", ramp).groups())
    kick_v, temp_c = (float(value) for value in re.match(r"kick overdrive .* at (\S+) V and (\S+) C: ", kick).groups())
    assert ramp_v == kick_v == sizing.VDD_MIN and temp_c == sizing.COLD_C
    assert level == pytest.approx(sizing.x_start(chosen, kick_v), abs=5e-4)
    table = fit.table()
    for corner in sizing.fit_corners(table):
        margin = sizing.x_start(chosen, kick_v) - fit.lookup(table, corner, sizing.COLD_C, "nfet", "vt0_v")
        assert f"{corner} {margin * 1e3:.0f} mV" in kick, corner

    # a margin under the limit is named at the same supply
    real = fit.lookup

    def lookup(data, corner, temp_c, *keys):
        if keys == ("nfet", "vt0_v") and temp_c == sizing.COLD_C and corner == "ss":
            return sizing.x_start(chosen, sizing.VDD_MIN) - 0.2
        return real(data, corner, temp_c, *keys)

    monkeypatch.setattr(fit, "lookup", lookup)
    _, problems = sizing.report(chosen, table)
    print(problems)
    assert f"kick overdrive 200 mV at ss, {kick_v:g} V and {sizing.COLD_C} C, under 300 mV" in problems


def test_kick_overdrive_fails_on_a_table_without_thresholds(chosen):
    with pytest.raises(KeyError):
        sizing.kick_overdrive(chosen, {"points": {"tt": {"-20": {"nfet": {"n": 1.45}}}}})
    with pytest.raises(ValueError, match="no corner"):
        sizing.kick_overdrive(chosen, {"points": {}})


def test_op_bench_reads_m1_and_the_first_sink_under_their_cascodes(chosen):
    with open(os.path.join(ROOT, "benches", "nbias_op.sp")) as handle:
        probes = dict(re.findall(r"meas tran (vds_\w+) avg v\(xdut\.xnunits\.(\w+)\)", handle.read()))
    print(f"op bench probes: {probes}")
    assert set(probes) == {"vds_m1", "vds_sink"}
    lines = subcircuits(block.schematic(chosen))["nbias_nunits"]["lines"]

    def around(node):
        return sorted((line.split()[2], line.split()[1] if line.split()[3] == node else line.split()[3])
                      for line in lines if node in line.split()[1:4:2])

    # M1: its gate from S, its cascode up to the gate line; the first sink's cascode up to D3
    assert around(probes["vds_m1"]) == [("C", "G"), ("G", "S")]
    assert around(probes["vds_sink"]) == [("C", "D3"), ("G", "S")]


def test_rb_legs_that_the_meander_cannot_draw_back_are_refused(chosen):
    # a leg off the 5 nm grid comes back from its ohms at another length
    off_grid = dataclasses.replace(chosen, rb_leg_l=chosen.rb_leg_l + 0.002)
    with pytest.raises(ValueError, match="nbias_rb: .* does not give back legs of"):
        block.parts(off_grid)
    assert len(block.parts(chosen)) == 7
