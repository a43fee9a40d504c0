# nbias bench decks: their printed figures against a hand calculation from their own measures

import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from goalbias import sim

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUTS = ("zcd_st", "zcd_dd", "ilim_ref", "ilim_sns", "mppt", "uvlo", "ldo_ea", "ldo_safe")
DECKS = ("nbias_op", "nbias_line", "nbias_compliance", "nbias_mc")


def as_signoff_runs(name):
    """The deck at tt and 27 C with the models, the options and shunt, vdd and the schematic put in front."""
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as handle:
        text = handle.read()
    return sim.bench_deck(text, sim.schematic_options(os.path.join(ROOT, "signoff", "nbias.toml")), source=name)


@pytest.fixture(scope="module")
def outputs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("benches")
    with open(os.path.join(ROOT, "cells", "nbias.spice")) as handle:
        files = {"header.spice": sim.header(sim.corner("tt")), "nbias.spice": handle.read()}

    def run(name):
        print(f"running {name} at tt, 27 C", flush=True)
        return name, sim.run(str(folder / name), as_signoff_runs(name), files)

    with ThreadPoolExecutor(3) as pool:
        return dict(pool.map(run, DECKS))


def measure(output, name):
    return sim.figures(output, name, 1)[0]


def test_every_deck_starts_with_a_title_and_uses_vdd():
    for name in DECKS + ("nbias_startup", "nbias_dip", "nbias_temp"):
        with open(os.path.join(ROOT, "benches", f"{name}.sp")) as handle:
            text = handle.read()
        first = text.splitlines()[0]
        assert first.strip() and not first.startswith((".", "*")), name
        assert "{vdd}" in text, name
        # no figure from a bare operating point
        assert not any(line.strip().lower() == "op" for line in text.splitlines()), name


def test_op_figures_by_hand(outputs):
    output = outputs["nbias_op"]
    printed = sim.figures(output, "iout_na", 8)
    measured = [measure(output, name) * 1e9 for name in OUTPUTS]
    assert printed == pytest.approx(measured, rel=1e-5)

    # supply less the sourced outputs, and about three unit currents (two core branches and two half-units)
    supply = -measure(output, "vdd_in") * 1e9 - sum(measure(output, name) * 1e9 for name in OUTPUTS[4:])
    assert sim.figures(output, "isupply_na", 1)[0] == pytest.approx(supply, rel=1e-5)
    unit = sum(measured) / len(measured)
    print(f"supply {supply:.3f} nA, three units {3 * unit:.3f} nA")
    assert supply == pytest.approx(3 * unit, rel=0.10)


def test_line_sensitivity_by_hand(outputs):
    output = outputs["nbias_line"]
    printed = sim.figures(output, "sens_pct_per_v", 8)
    for name, figure in zip(OUTPUTS, printed):
        values = {hold: measure(output, f"{name}_{hold}") for hold in ("top", "nom", "mid", "low")}
        hand = 100 * (max(values.values()) - min(values.values())) / values["nom"] / 0.55
        print(f"{name}: {figure:.4f} %/V printed, {hand:.4f} %/V by hand")
        assert figure == pytest.approx(hand, rel=1e-4)
        # the current falls with the supply, so the widest spread runs from 1.95 V to 1.4 V
        assert values["top"] > values["low"]


def test_compliance_spread_by_hand(outputs):
    output = outputs["nbias_compliance"]
    printed = sim.figures(output, "spread_pct", 8)
    levels = {name: [measure(output, f"{name}_{level}") for level in ("half", "low", "high")] for name in OUTPUTS}
    mean = sum(values[0] for values in levels.values()) / len(OUTPUTS)
    for name, figure in zip(OUTPUTS, printed):
        hand = 100 * max(abs(value - mean) for value in levels[name]) / mean
        assert figure == pytest.approx(hand, rel=1e-4)


def test_mc_names_one_figure_for_each_output(outputs):
    output = outputs["nbias_mc"]
    for name in OUTPUTS:
        assert sim.figures(output, f"i_{name}", 1)[0] == pytest.approx(measure(output, name) * 1e9, rel=1e-5)
