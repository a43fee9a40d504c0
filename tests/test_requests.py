# Request refusals and entry points

import os
import subprocess
import sys

import pytest

import goalbias
from goalbias import RequestError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "goalbias.cli", *args], cwd=ROOT,
                          capture_output=True, text=True)


def nfet(**changes):
    request = {"ratio": [1, 1, 3], "w": 1, "l": 4, "stack": 2}
    request.update(changes)
    return goalbias.mirror("nfet_01v8", **request)


REFUSED = [
    ("dev", lambda: goalbias.mirror("nokit"), "nfet_01v8, pfet_01v8"),
    ("ratio", lambda: nfet(ratio="1:0:3"), "whole numbers of at least 1"),
    ("ratio", lambda: nfet(ratio="1:a"), "whole numbers of at least 1"),
    ("ratio", lambda: nfet(ratio=""), "whole numbers of at least 1"),
    ("ratio", lambda: nfet(ratio="1.5:1"), "whole numbers of at least 1"),
    ("stack", lambda: nfet(stack=0), "at least 1"),
    ("w", lambda: nfet(w=0.41), "at least the kit minimum 0.42 um"),
    ("w", lambda: nfet(w=1.003), "on the 5 nm grid"),
    ("rows", lambda: nfet(rows=2), "one of 5, 10, so that every row holds one or two slots"),
    ("rows", lambda: nfet(rows=6), "one of 5, 10"),
    ("rows", lambda: goalbias.mirror("nfet_01v8", ratio=[1, 2, 1], w=1, l=1, sources="separate", dummies=False,
                                     rows=2), "share its source or drain"),
    ("l", lambda: nfet(l=16.5), "at most 16 um"),
    ("ring", lambda: nfet(ring="ntap"), "ptap for nfet_01v8"),
    ("sources", lambda: nfet(sources="shared"), "common, separate"),
    ("units", lambda: goalbias.pair("nfet_01v8", units=[1, 0]), "a whole number of at least 1"),
    ("units", lambda: goalbias.pair("nfet_01v8", units=[1, 2, 3]), "two whole numbers"),
    ("pattern", lambda: goalbias.pair("nfet_01v8", pattern="checkerboard"), "interdigitated, common_centroid"),
    ("dev", lambda: goalbias.pair("nokit"), "nfet_01v8, pfet_01v8"),
    ("dev", lambda: goalbias.resistor("nokit", ohms=1e5), "res_xhigh_po"),
    ("w", lambda: goalbias.resistor("res_xhigh_po", ohms=1e5, w=0.5), "0.35, 0.69, 1.41, 2.85, 5.73"),
    ("ohms", lambda: goalbias.resistor("res_xhigh_po", ohms=0), "greater than 0"),
    ("ohms", lambda: goalbias.resistor("res_xhigh_po", ohms=-1e5), "greater than 0"),
    ("fold", lambda: goalbias.resistor("res_xhigh_po", ohms=1e5, fold=0), "at least 1"),
    ("ohms", lambda: goalbias.resistor("res_xhigh_po", ohms=3e4, fold=12), "0.5 um or longer between its heads"),
    ("rows", lambda: goalbias.mim(rows=0), "at least 1"),
    ("cols", lambda: goalbias.mim(cols=0), "at least 1"),
    ("w", lambda: goalbias.mim(w=1.995), "at least the kit minimum 2 um"),
    ("l", lambda: goalbias.mim(l=1.5), "at least the kit minimum 2 um"),
    ("l", lambda: goalbias.mim(l=30.5), "at most 30 um"),
    ("kind", lambda: goalbias.ring("nokit"), "ptap, ntap"),
    ("inner width", lambda: goalbias.ring("ptap", inner=(0.5, 5)), "at least 1"),
    ("inner height", lambda: goalbias.ring("ptap", inner=(5, 0.5)), "at least 1"),
]


@pytest.mark.parametrize("parameter, build, allowed", REFUSED,
                         ids=[f"{case[0]}-{index}" for index, case in enumerate(REFUSED)])
def test_bad_request_names_parameter_and_allowed_values(parameter, build, allowed):
    with pytest.raises(RequestError) as refusal:
        build()
    assert refusal.value.parameter == parameter
    assert str(refusal.value).startswith(parameter + " = ")
    assert allowed in str(refusal.value)


def test_narrowest_width_is_accepted():
    assert nfet(w=0.42).area_um2 > 0


def test_sixteen_um_gate_is_accepted():
    cell = goalbias.mirror("nfet_01v8", ratio=[1, 1], w=0.42, l=16)
    assert cell.request["l"] == 16


MIRROR = ["mirror", "--dev", "nfet_01v8", "--w", "1", "--l", "4"]

CLI_REFUSED = [
    ("dev", ["mirror", "--dev", "nokit", "--ratio", "1:1", "--w", "1", "--l", "4"]),
    ("ratio", MIRROR + ["--ratio", "1:0:3"]),
    ("ratio", MIRROR + ["--ratio", "1:a"]),
    ("ratio", MIRROR + ["--ratio", ""]),
    ("ratio", MIRROR + ["--ratio", "1.5:1"]),
    ("stack", MIRROR + ["--ratio", "1:1", "--stack", "0"]),
    ("w", ["mirror", "--dev", "nfet_01v8", "--ratio", "1:1", "--w", "0.41", "--l", "4"]),
    ("l", ["mirror", "--dev", "nfet_01v8", "--ratio", "1:1", "--w", "1", "--l", "16.5"]),
    ("ring", MIRROR + ["--ratio", "1:1", "--ring", "ntap"]),
    ("sources", MIRROR + ["--ratio", "1:1", "--sources", "shared"]),
    ("units", ["pair", "--dev", "nfet_01v8", "--w", "1", "--l", "1", "--units", "1:0"]),
    ("pattern", ["pair", "--dev", "nfet_01v8", "--w", "1", "--l", "1", "--pattern", "spiral"]),
    ("w", ["resistor", "--dev", "res_xhigh_po", "--ohms", "1e5", "--w", "0.5"]),
    ("ohms", ["resistor", "--dev", "res_xhigh_po", "--ohms", "0"]),
    ("fold", ["resistor", "--dev", "res_xhigh_po", "--ohms", "1e5", "--fold", "0"]),
    ("rows", ["mim", "--rows", "0"]),
    ("w", ["mim", "--w", "1"]),
    ("kind", ["ring", "--kind", "nokit", "--inner", "20", "10"]),
    ("inner width", ["ring", "--kind", "ptap", "--inner", "0.5", "10"]),
]


@pytest.mark.parametrize("parameter, args", CLI_REFUSED,
                         ids=[f"{case[0]}-{index}" for index, case in enumerate(CLI_REFUSED)])
def test_cli_refuses_with_status_2_and_writes_nothing(tmp_path, parameter, args):
    result = run_cli(*args, "-o", str(tmp_path / "refused.gds"))
    assert result.returncode == 2
    assert f"refused: {parameter} = " in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_cli_mirror_writes_every_view(tmp_path):
    result = run_cli("mirror", "--dev", "nfet_01v8", "--ratio", "1:1:3", "--w", "1", "--l", "4",
                     "--stack", "2", "--dummies", "--ring", "ptap", "-o", str(tmp_path / "m13.gds"))
    assert result.returncode == 0, result.stderr
    for suffix in ("gds", "spice", "lef", "json"):
        assert (tmp_path / f"m13.{suffix}").stat().st_size > 0


def test_cli_ring_writes_gds(tmp_path):
    result = run_cli("ring", "--kind", "ntap", "--inner", "20", "10", "-o", str(tmp_path / "r.gds"))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "r.gds").stat().st_size > 0


def test_python_mirror_writes_views(tmp_path):
    m = goalbias.mirror("pfet_01v8", ratio=[1, 1, 3], w=1, l=4, stack=2)
    paths = [m.gds(str(tmp_path / "m.gds")), m.spice(str(tmp_path / "m.spice")), m.lef(str(tmp_path / "m.lef"))]
    assert all(os.path.getsize(path) > 0 for path in paths)
    assert m.area_um2 > 0
