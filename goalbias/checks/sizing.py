# Predicted core current against the schematic

import os

from .. import sim
from ..blocks.nbias import SINKS, SOURCES
from ..errors import CheckError
from .common import read_text

TOLERANCE = 0.10
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BENCH = os.path.join(ROOT, "benches", "nbias_op.sp")
CONFIG = os.path.join(ROOT, "signoff", "nbias.toml")


def simulate(run, schematic_text, rb_ohms, seed=1, mismatch=False):
    """Core current (VRB over RB at tt), the eight output currents and the supply less the sources, in A.

    The op bench runs as signoff runs it, with the schematic's shunt added: a supply ramp from 0 V, never a bare operating point, because the block's
    zero-current state is a DC solution too.
    """
    deck = sim.bench_deck(read_text(BENCH), sim.schematic_options(CONFIG), source=BENCH)
    files = {"header.spice": sim.header(sim.corner("tt"), mismatch=mismatch, seed=seed), "nbias.spice": schematic_text}
    output = sim.run(run, deck, files)
    source = os.path.join(run, "ngspice.out")
    vrb = sim.figures(output, "vrb", 1, source)[0]
    if vrb <= 0:
        raise CheckError(f"{run}: VRB = {vrb:g} V, the core has not started")
    currents = sim.figures(output, "iout_na", len(SINKS + SOURCES), source)
    outputs = {port: current * 1e-9 for port, current in zip(SINKS + SOURCES, currents)}
    outputs["supply"] = sim.figures(output, "isupply_na", 1, source)[0] * 1e-9
    return vrb / rb_ohms, outputs


def compare(predicted, simulated, tolerance=TOLERANCE):
    error = predicted / simulated - 1
    lines = [f"core current at tt, 27 C: predicted {predicted * 1e9:.3f} nA, simulated {simulated * 1e9:.3f} nA, "
             f"prediction {100 * error:+.2f} %"]
    problems = []
    if abs(error) > tolerance:
        problems.append(f"predicted {predicted * 1e9:.3f} nA is {100 * error:+.2f} % from the simulated "
                        f"{simulated * 1e9:.3f} nA, the limit is {100 * tolerance:g} %")
    return problems, lines


def check(schematic_path, predicted, rb_ohms, run=os.path.join("build", "sizing", "tt_27")):
    if not os.path.isfile(schematic_path):
        raise CheckError(f"{schematic_path}: missing; run make nbias first")
    with open(schematic_path) as handle:
        text = handle.read()
    simulated, outputs = simulate(run, text, rb_ohms)
    problems, lines = compare(predicted, simulated)
    lines += [f"{port}: {current * 1e9:.3f} nA" for port, current in outputs.items()]
    return problems, lines
