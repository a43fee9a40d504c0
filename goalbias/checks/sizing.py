# Predicted core current against the schematic

import os

from .. import sim
from ..blocks.nbias import PORTS, SINKS, SOURCES
from ..errors import CheckError

TOLERANCE = 0.10
RAMP_S = 10e-6
STOP_S = 2e-3
WINDOW_S = 100e-6


def deck(name="nbias"):
    """A supply ramp, outputs held at VDD / 2, and currents averaged over the last 100 us.

    A bare operating point is never used, because the block's zero-current state is a DC solution too.
    """
    start = STOP_S - WINDOW_S
    lines = [f"{name} core current after a supply ramp", ".include header.spice", f".include {name}.spice",
             f"Vdd vdd 0 pwl(0 0 {RAMP_S:g} 1.8)", "Vhalf half 0 0.9"]
    nodes = []
    for port in PORTS:
        if port == "VDD":
            nodes.append("vdd")
        elif port == "VSS":
            nodes.append("0")
        else:
            nodes.append(port)
            lines.append(f"V{port} {port} half 0" if port in SINKS else f"V{port} half {port} 0")
    # start from all nodes at 0 V with VDD, so no operating point is solved at all: under mismatch the kit's
    # resistor expressions overflowed in the Newton steps of the first point, and the run took minutes
    lines += [f"Xdut {' '.join(nodes)} {name}", ".option method=gear reltol=1e-4", ".control",
              f"tran 1u {STOP_S:g} uic",
              f"meas tran vrb avg v(xdut.s2) from={start:g} to={STOP_S:g}",
              f"meas tran ivdd avg i(vdd) from={start:g} to={STOP_S:g}"]
    for port in SINKS + SOURCES:
        lines.append(f"meas tran {port} avg i(v{port}) from={start:g} to={STOP_S:g}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(run, schematic_text, rb_ohms, name="nbias", seed=1, mismatch=False):
    """Core current (VRB over RB at tt), the eight output currents and the supply less the sources, in A."""
    files = {"header.spice": sim.header(sim.corner("tt"), mismatch=mismatch, seed=seed), f"{name}.spice": schematic_text}
    output = sim.run(run, deck(name), files)
    vrb = sim.figures(output, "vrb", 1)[0]
    outputs = {port: abs(sim.figures(output, port, 1)[0]) for port in SINKS + SOURCES}
    if vrb <= 0:
        raise CheckError(f"{run}: VRB = {vrb:g} V, the core has not started")
    outputs["supply"] = abs(sim.figures(output, "ivdd", 1)[0]) - sum(outputs[port] for port in SOURCES)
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
