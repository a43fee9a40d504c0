# Kit models and ngspice runs

import pytest

from goalbias import sim
from goalbias.errors import CheckError


@pytest.mark.parametrize("name, files", [
    ("tt", ["parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "res_typical__cap_typical"]),
    ("ss", ["parameters_fet_ss", "parameters_res_high", "parameters_cap_high", "res_high__cap_high__lin"]),
    ("ff", ["parameters_fet_ff", "parameters_res_low", "parameters_cap_low", "res_low__cap_low"]),
    ("sf", ["parameters_fet_sf", "parameters_res_nom", "corners/sf.spice"]),
    ("fs", ["parameters_fet_fs", "parameters_cap_nom", "corners/fs/specialized_cells"]),
])
def test_header_follows_the_specification_corners(name, files):
    text = sim.header(sim.corner(name, 85))
    for part in files:
        assert part in text
    assert ".temp 85" in text and ".param MC_MM_SWITCH=0" in text


def test_header_switches_mismatch_and_seed():
    text = sim.header(sim.corner("tt"), mismatch=True, seed=17)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=17" in text


def test_header_refuses_an_unknown_corner():
    with pytest.raises(CheckError):
        sim.corner("nokit")


def test_header_fails_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CheckError, match="missing"):
        sim.header(sim.corner("tt"))


def test_run_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="not on PATH"):
        sim.run(str(tmp_path / "run"), "* empty\n.end\n")


def test_run_reads_a_value_and_fails_on_an_error(tmp_path):
    output = sim.run(str(tmp_path / "good"), "title\nV1 a 0 1.5\nR1 a 0 1k\n.control\nop\necho \"volts = $&v(a)\"\n.endc\n.end\n")
    assert sim.figures(output, "volts", 1) == [1.5]
    with pytest.raises(CheckError):
        sim.run(str(tmp_path / "bad"), "title\nX1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n")


@pytest.mark.parametrize("output, count", [("", None), ("volts = nan\n", None), ("volts = abc\n", None),
                                           ("volts = 1\nvolts = 2\n", 1)],
                         ids=["missing", "nan", "text", "too-many"])
def test_figures_fail_on_garbled_output(output, count):
    with pytest.raises(CheckError):
        sim.figures(output, "volts", count)


def test_schematic_options_add_the_shunt(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[spice]\noptions = "method=gear reltol=1e-4"\n')
    assert sim.schematic_options(str(path)) == "method=gear reltol=1e-4 rshunt=1e12"


def test_schematic_options_keep_a_shunt_already_given(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[spice]\noptions = "rshunt=1e14"\n')
    assert sim.schematic_options(str(path)) == "rshunt=1e14"


def test_schematic_options_of_a_config_without_options_are_the_shunt(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('kind = "analog"\n')
    assert sim.schematic_options(str(path)) == "rshunt=1e12"


def test_schematic_options_refuse_a_missing_config(tmp_path):
    with pytest.raises(CheckError):
        sim.schematic_options(str(tmp_path / "missing.toml"))
