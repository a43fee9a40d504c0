# Simulated meander resistance

import math
import os
import re

from .. import sim
from ..errors import CheckError
from .common import joined_lines, read_summary

TOLERANCE = 0.02
VOLTS = 0.1
TIMEOUT = 120
PORTS = {"R0": "r0", "R1": "r1", "B": "b"}

CURRENT = re.compile(r"^\s*i\(vr0\)\s*=\s*(\S+)\s*$", re.M | re.I)


def subckt_ports(text, name, source):
    """Ports of the subcircuit name, continuation lines joined."""
    for line in joined_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CheckError(f"{source}: no .subckt {name}")


def deck(name, ports, volts=VOLTS):
    """Testbench that drives the meander's ports and prints the current into R0."""
    # Split the bias about the ring (R0 at +V/2, R1 at -V/2, B at 0 V) and keep it small, because the kit
    # scales each leg's body by a substrate term that is linear in its r1-to-sub voltage and by a voltage
    # coefficient in its own drop. The split cancels the first, and 0.1 V leaves the second below 1e-5.
    nodes = " ".join(PORTS[port] for port in ports)
    return (f"* resistance of {name}\n"
            ".include header.spice\n"
            f".include {name}.spice\n"
            f"Xdut {nodes} {name}\n"
            f"Vr0 r0 0 {volts / 2:g}\n"
            f"Vr1 r1 0 {-volts / 2:g}\n"
            "Vb b 0 0\n"
            ".control\n"
            "op\n"
            "print i(vr0)\n"
            ".endc\n"
            ".end\n")


def read_resistance(output, volts=VOLTS, source="ngspice output"):
    """R = V / I from the printed source current; anything but one finite, positive value fails."""
    found = CURRENT.findall(output)
    if len(found) != 1:
        raise CheckError(f"{source}: {len(found)} values of i(vr0), 1 expected")
    try:
        current = -float(found[0])
    except ValueError:
        raise CheckError(f"{source}: cannot read i(vr0) = {found[0]!r}") from None
    if not math.isfinite(current) or current == 0.0:
        raise CheckError(f"{source}: i(vr0) = {found[0]}, no resistance follows")
    ohms = volts / current
    if not math.isfinite(ohms) or ohms <= 0.0:
        raise CheckError(f"{source}: resistance {ohms:g} ohm is not a positive value")
    return ohms


def compare(requested, simulated, tolerance=TOLERANCE):
    """Problems and report lines for one meander."""
    error = simulated / requested - 1
    lines = [f"requested {requested:.6g} ohm, simulated {simulated:.6g} ohm, error {100 * error:+.2f} %"]
    problems = []
    if abs(error) > tolerance:
        problems.append(f"simulated {simulated:.6g} ohm is {100 * error:+.2f} % from the requested "
                        f"{requested:.6g} ohm, the limit is {100 * tolerance:g} %")
    return problems, lines


def simulate(run, name, netlist_text, ports, volts=VOLTS, timeout=TIMEOUT):
    """Run ngspice on one meander at tt and 27 C in its own folder and return the resistance."""
    files = {"header.spice": sim.header(sim.corner("tt")), f"{name}.spice": netlist_text}
    output = sim.run(run, deck(name, ports, volts), files, timeout)
    return read_resistance(output, volts, os.path.join(run, "ngspice.out"))


def check(folder, extracted_folder, cell, runs=os.path.join("build", "resistance")):
    summary = read_summary(os.path.join(folder, cell + ".json"))
    request = summary["request"]
    if not isinstance(request, dict) or request.get("primitive") != "resistor":
        primitive = request.get("primitive") if isinstance(request, dict) else request
        raise CheckError(f"the request is a {primitive!r}, not a resistor")
    requested = request.get("ohms")
    if isinstance(requested, bool) or not isinstance(requested, (int, float)) or not math.isfinite(requested) \
            or requested <= 0:
        raise CheckError(f"the request's ohms {requested!r} is not a positive number")

    # read the extracted netlist and its ports
    path = os.path.join(extracted_folder, cell + ".spice")
    if not os.path.isfile(path):
        raise CheckError(f"{path}: missing; run signoff extract first")
    with open(path) as handle:
        text = handle.read()
    ports = subckt_ports(text, cell, path)
    if sorted(ports) != sorted(PORTS):
        raise CheckError(f"{path}: ports {' '.join(ports) or 'none'}, the testbench drives {', '.join(PORTS)}")

    simulated = simulate(os.path.join(runs, cell), cell, text, ports)
    problems, lines = compare(float(requested), simulated)
    return problems, "\n".join(f"{cell}: {line}" for line in lines)
