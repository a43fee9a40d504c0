# Request refusals and entry points

import os
import subprocess
import sys

import pytest

import goalbias
from goalbias import RequestError
from goalbias.primitives.resistor import leg_ohms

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


# upper bounds: one request just past each, and one at it

def short(**changes):
    request = {"ratio": [1, 1], "w": 1, "l": 0.15}
    request.update(changes)
    return goalbias.mirror("nfet_01v8", **request)


def pair(**changes):
    request = {"w": 1, "l": 0.15}
    request.update(changes)
    return goalbias.pair("nfet_01v8", **request)


def meander(**changes):
    request = {"ohms": 1e6, "w": 0.35}
    request.update(changes)
    return goalbias.resistor("res_xhigh_po", **request)


LEG_AT_BOUND = leg_ohms(0.35, 1000)
LEG_PAST_BOUND = leg_ohms(0.35, 1000.005)

BOUNDS = [
    ("mirror w", "w", lambda: short(w=100.005), lambda: short(w=100), "at most 100 um"),
    ("mirror l", "l", lambda: short(l=16.005), lambda: short(l=16, w=0.42), "at most 16 um"),
    ("mirror stack", "stack", lambda: short(stack=33), lambda: short(stack=32), "at most 32"),
    ("mirror stack list", "stack", lambda: short(stack=[1, 33]), lambda: short(stack=[1, 32]), "at most 32"),
    ("mirror ratio entry", "ratio", lambda: short(ratio=[1, 32]), lambda: short(ratio=[1, 31]), "at most 31 each"),
    ("mirror branches", "ratio", lambda: short(ratio=[1] * 17), lambda: short(ratio=[1] * 16), "at most 16 branches"),
    ("mirror units", "ratio", lambda: short(ratio=[16, 17]), lambda: short(ratio=[16, 16]),
     "at most 32 units in all branches"),
    ("mirror gates", "stack", lambda: short(ratio=[11, 11], stack=3), lambda: short(ratio=[16, 16], stack=2),
     "at most 64 gates"),
    ("mirror rows", "rows", lambda: short(stack=32, rows=65), lambda: short(stack=32, rows=64), "at most 64"),
    ("pair units", "units", lambda: pair(units=[1, 32]), lambda: pair(units=[1, 31]), "at most 31"),
    ("pair units in all", "units", lambda: pair(units=[16, 17]), lambda: pair(units=[16, 16]),
     "at most 32 units in both devices"),
    ("pair stack", "stack", lambda: pair(stack=33), lambda: pair(stack=32), "at most 32"),
    ("pair gates", "stack", lambda: pair(units=[11, 11], stack=3), lambda: pair(units=[2, 2], stack=16),
     "at most 64 gates"),
    ("pair rows", "rows", lambda: pair(stack=32, rows=65), lambda: pair(stack=32, rows=64), "at most 64"),
    ("resistor ohms", "ohms", lambda: meander(ohms=100.001e6, fold=16), lambda: meander(ohms=100e6, fold=16),
     "at most 1e+08 ohm"),
    ("resistor fold", "fold", lambda: meander(ohms=1e7, fold=257), lambda: meander(ohms=1e7, fold=256),
     "at most 256"),
    ("resistor leg", "ohms", lambda: meander(ohms=LEG_PAST_BOUND), lambda: meander(ohms=LEG_AT_BOUND),
     "1000 um or shorter"),
    ("mim rows", "rows", lambda: goalbias.mim(rows=9, w=2, l=2), lambda: goalbias.mim(rows=8, w=2, l=2), "at most 8"),
    ("mim cols", "cols", lambda: goalbias.mim(cols=9, w=2, l=2), lambda: goalbias.mim(cols=8, w=2, l=2), "at most 8"),
    ("mim units", "cols", lambda: goalbias.mim(rows=8, cols=5, w=2, l=2), lambda: goalbias.mim(rows=8, cols=4, w=2, l=2),
     "at most 32 units"),
    ("pnp rows", "rows", lambda: goalbias.pnp(25, 1), lambda: goalbias.pnp(24, 1), "at most 24"),
    ("pnp cols", "cols", lambda: goalbias.pnp(1, 25), lambda: goalbias.pnp(1, 24), "at most 24"),
    ("ring width", "inner width", lambda: goalbias.ring("ptap", inner=(1000.005, 1)),
     lambda: goalbias.ring("ptap", inner=(1000, 1)), "at most 1000 um"),
    ("ring height", "inner height", lambda: goalbias.ring("ntap", inner=(1, 1000.005)),
     lambda: goalbias.ring("ntap", inner=(1, 1000)), "at most 1000 um"),
]


@pytest.mark.parametrize("parameter, past, allowed", [case[1:3] + case[4:] for case in BOUNDS],
                         ids=[case[0] for case in BOUNDS])
def test_request_past_a_bound_names_it(parameter, past, allowed):
    with pytest.raises(RequestError) as refusal:
        past()
    print(refusal.value)
    assert refusal.value.parameter == parameter
    assert str(refusal.value).startswith(parameter + " = ")
    assert allowed in str(refusal.value)


@pytest.mark.parametrize("at", [case[3] for case in BOUNDS], ids=[case[0] for case in BOUNDS])
def test_request_at_a_bound_is_drawn(at):
    cell = at()
    print(f"{cell.name}: {cell.area_um2} um2")
    assert cell.area_um2 > 0


def test_leg_at_its_bound_is_exactly_the_bound():
    assert meander(ohms=LEG_AT_BOUND).report["leg_l_um"] == 1000
    assert meander(ohms=2 * LEG_AT_BOUND, fold=2).report["leg_l_um"] == 1000


def test_ring_size_off_the_grid_is_refused():
    with pytest.raises(RequestError, match="inner width = 20.001 .* on the 5 nm grid"):
        goalbias.ring("ptap", inner=(20.001, 10))


# text and booleans from Python, refused as on the command line

TYPES = [
    ("w", lambda: nfet(w="1")),
    ("w", lambda: nfet(w=True)),
    ("l", lambda: nfet(l="4")),
    ("stack", lambda: nfet(stack=True)),
    ("stack", lambda: nfet(stack="2")),
    ("ratio", lambda: nfet(ratio=[1, True])),
    ("ratio", lambda: nfet(ratio=["1", "1"])),
    ("ratio", lambda: nfet(ratio="1:1:1e400")),
    ("ratio", lambda: nfet(ratio="nan:1")),
    ("rows", lambda: nfet(rows=True)),
    ("w", lambda: goalbias.pair("nfet_01v8", w="2")),
    ("units", lambda: goalbias.pair("nfet_01v8", units=[1, True])),
    ("units", lambda: goalbias.pair("nfet_01v8", units=["1", "8"])),
    ("rows", lambda: goalbias.pair("nfet_01v8", rows=True)),
    ("fold", lambda: goalbias.resistor("res_xhigh_po", ohms=1e5, fold=True)),
    ("ohms", lambda: goalbias.resistor("res_xhigh_po", ohms="1e5")),
    ("w", lambda: goalbias.mim(w=True)),
    ("rows", lambda: goalbias.mim(rows=True)),
    ("rows", lambda: goalbias.pnp(True, 3)),
    ("cols", lambda: goalbias.pnp(3, "3")),
    ("inner width", lambda: goalbias.ring("ptap", inner=("20", 10))),
    ("inner height", lambda: goalbias.ring("ptap", inner=(20, True))),
]


@pytest.mark.parametrize("parameter, build", TYPES, ids=[f"{case[0]}-{index}" for index, case in enumerate(TYPES)])
def test_text_or_boolean_is_refused_from_python(parameter, build):
    with pytest.raises(RequestError) as refusal:
        build()
    print(refusal.value)
    assert refusal.value.parameter == parameter


def test_ratio_as_text_and_whole_floats_still_work():
    assert nfet(ratio="1:1:3").request["ratio"] == [1, 1, 3]
    assert nfet(ratio=[1.0, 1, 3.0], stack=2.0).name == "mirror_nfet_1x1x3_w1_l4_s2"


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


@pytest.mark.parametrize("args, message", [
    (["resistor", "--dev", "res_xhigh_po", "--ohms", "1e12"],
     "goalbias: refused: ohms = 1000000000000.0 is not allowed; ohms must be at most 1e+08 ohm"),
    (["mirror", "--dev", "nfet_01v8", "--ratio", "1:1", "--w", "1e6", "--l", "4"],
     "goalbias: refused: w = 1000000.0 is not allowed; w must be at most 100 um, the widest bin of the kit's models"),
], ids=["ohms-1e12", "w-1e6"])
def test_cli_refuses_a_size_past_its_bound_before_drawing(tmp_path, args, message):
    result = run_cli(*args, "-o", str(tmp_path / "big.gds"))
    print(result.stderr)
    assert result.returncode == 2
    assert result.stderr.strip() == message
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
