# nbias start-up study

import argparse
import datetime
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor

from .. import sim, startup
from ..blocks.nbias import CAPACITOR, NFET, PFET, schematic
from ..errors import CheckError
from . import nbias as sizing

REPORT = os.path.join("doc", "startup_study.rst")
VDD = 1.4
CASES = (("ss", "high"), ("sf", "high"), ("fs", "high"))
TEMP_C = -20.0

# start-up parts of the block: MSX is the last nfet unit, the kicks and CX are parts of their own
BLOCK = "nbias"
UNITS_INSTANCE = "Xnunits"
UNITS_CELL = "nbias_nunits"
MSX_PORT = "D8"
INSTANCES = {"kick": "Xkick", "cx": "Xcx"}
START_UP = ("msx", "kick", "cx")
UNUSED = "x_unused"
PLATE = f"XC1 TOP BOT {CAPACITOR} W=22 L=22"


def _fet(name, model, drain, gate, source, w, l, stack=1):
    body = "VDD" if model == PFET else "VSS"
    nodes = [drain] + [f"{name.lower()}_{index}" for index in range(1, stack)] + [source]
    return [f"X{name}_{index + 1} {nodes[index]} {gate} {nodes[index + 1]} {body} {model} W={w:g} L={l:g}"
            for index in range(stack)]


def _span(lines, name):
    """Where the body of one subcircuit lies, or a CheckError."""
    heads = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(heads) != 1:
        raise CheckError(f"the schematic has {len(heads)} subcircuits {name}, one expected")
    for index in range(heads[0] + 1, len(lines)):
        if lines[index].startswith(".ends"):
            return heads[0], index
    raise CheckError(f"the schematic has no .ends for {name}")


def _instance(lines, start, end, name):
    found = [index for index in range(start + 1, end) if lines[index].split()[:1] == [name]]
    if len(found) != 1:
        raise CheckError(f"the schematic has no start-up to replace ({len(found)} {name} lines in {BLOCK})")
    return found[0]


def variant(base, start_up, replace=START_UP):
    """The schematic with the named start-up parts taken out and flat device lines added to the block."""
    unknown = set(replace) - set(START_UP)
    if unknown:
        raise ValueError(f"no start-up part {', '.join(sorted(unknown))}")
    lines = base.splitlines()
    start, end = _span(lines, BLOCK)

    # drop the replaced parts' instances
    dropped = {_instance(lines, start, end, INSTANCES[part]) for part in replace if part != "msx"}

    # park MSX on a net of its own
    if "msx" in replace:
        if UNUSED in base.split():
            raise CheckError(f"the schematic already has a net {UNUSED}")
        row = _instance(lines, start, end, UNITS_INSTANCE)
        head, _ = _span(lines, UNITS_CELL)
        ports = lines[head].split()[2:]
        if MSX_PORT not in ports:
            raise CheckError(f"the schematic has no start-up to replace ({UNITS_CELL} has no port {MSX_PORT})")
        nets = lines[row].split()
        if len(nets) != len(ports) + 2 or nets[-1] != UNITS_CELL:
            raise CheckError(f"the schematic's {UNITS_INSTANCE} line does not match the ports of {UNITS_CELL}")
        position = 1 + ports.index(MSX_PORT)
        if nets[position] != "x":
            raise CheckError(f"the schematic has no start-up to replace ({MSX_PORT} of {UNITS_INSTANCE} is on "
                             f"{nets[position]}, not x)")
        # The drain then meets only its own dummy and the simulator's shunt, so the unit carries no current.
        nets[position] = UNUSED
        lines[row] = " ".join(nets)

    # add the flat lines at the end of the block
    body = [line for index, line in enumerate(lines[:end]) if index not in dropped]
    return "\n".join(body + start_up + lines[end:]) + "\n"


def replaced(base, old, new):
    count = base.count(old)
    if count == 0:
        raise CheckError(f"the schematic has no {old!r}")
    if count > 1:
        raise CheckError(f"the schematic has {count} of {old!r}, one expected")
    return base.replace(old, new)


def _pfet_kicks(base):
    return variant(base, _fet("MSX", PFET, "x", "vbp", "VDD", 7.5, 16) + _fet("CX", NFET, "VSS", "x", "VSS", 5.5, 5)
                   + _fet("MS1", PFET, "vbn", "x", "VDD", 0.5, 7.5, 2) + _fet("MS2", PFET, "vcn", "x", "VDD", 0.5, 7.5, 2))


def _inverter(base):
    return variant(base, _fet("MSX", PFET, "x", "vbp", "VDD", 7.5, 16) + [f"XCX_1 x VSS {CAPACITOR} W=22 L=22"]
                   + _fet("MIP", PFET, "xb", "x", "VDD", 4, 0.75) + _fet("MIN", NFET, "xb", "x", "VSS", 0.5, 16, 2)
                   + _fet("MSL", NFET, "x", "xb", "VSS", 0.5, 16, 4)
                   + _fet("MS1", NFET, "vbp", "xb", "VSS", 0.5, 7.5, 2) + _fet("MS2", NFET, "vcp", "xb", "VSS", 0.5, 7.5, 2))


def _four_gates(base):
    kicks = _fet("MS1", NFET, "vbp", "x", "VSS", 0.5, 7.5, 4) + _fet("MS2", NFET, "vcp", "x", "VSS", 0.5, 7.5, 4)
    return variant(base, kicks, replace=("kick",))


def _plates(count, side):
    return "\n".join(f"XC{index} TOP BOT {CAPACITOR} W={side:g} L={side:g}" for index in range(1, count + 1))


# each attempt: what it is, and its schematic from the block's own
ATTEMPTS = {
    "pfet kicks": (
        "X on an nfet gate to VSS, charged by a pfet unit on VBP; MS1 and MS2 are pfets from VDD into VBN and VCN "
        "with their gates on X (the start-up of commit 9e68c3b)", _pfet_kicks),
    "inverter": (
        "X on a 22 um MiM plate to VSS, charged by a pfet unit on VBP; an inverter (pfet 4 / 0.75 um, nfet two "
        "0.5 / 16 um gates) drives XB, nfets gated by XB pull VBP and VCP down while X is low, and an nfet gated by "
        "XB holds X low once the kick has begun", _inverter),
    "X on VDD": (
        "the block's start-up: X on a 22 um MiM plate to VDD, discharged by an nfet unit on VBN; MS1 and MS2 are "
        "nfets gated by X that pull VBP and VCP down", lambda base: base),
    "X on VDD, larger CX": (
        "the block's start-up with a 30 um MiM plate (1.9 pF in place of 0.98 pF)",
        lambda base: replaced(base, PLATE, _plates(1, 30))),
    "X on VDD, four CX plates": (
        "the block's start-up with four 30 um MiM plates in parallel (3.9 pF)",
        lambda base: replaced(base, PLATE, _plates(4, 30))),
    "X on VDD, four-gate kicks": (
        "the block's start-up with MS1 and MS2 as stacks of four 7.5 um gates", _four_gates),
}


def netlists():
    base = schematic(sizing.choose())
    return {name: build(base) for name, (_, build) in ATTEMPTS.items()}


def _one(arguments):
    name, text, process, passives, folder = arguments
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "nbias.spice")
    with open(path, "w") as handle:
        handle.write(text)
    at = sim.Corner(f"{process}_{passives}", process, passives, TEMP_C)
    ramps = startup.simulate(os.path.join(folder, "startup"), path, at, VDD)
    dips = startup.simulate_dips(os.path.join(folder, "dip"), path, at, VDD)
    return name, process, passives, ramps, dips


def worst(results, field):
    values = [getattr(result, field) for result in results]
    return None if None in values else max(values)


def study(jobs=None, folder=os.path.join("build", "startup_study")):
    work = [(name, text, process, passives, os.path.join(folder, f"{index}_{process}_{passives}"))
            for index, (name, text) in enumerate(netlists().items()) for process, passives in CASES]
    with ProcessPoolExecutor(jobs or os.cpu_count()) as pool:
        found = list(pool.map(_one, work))
    rows = []
    for name, process, passives, ramps, dips in found:
        print(f"startup_study: {name}, {process} with {passives} resistors done", flush=True)
        rows.append((name, f"{process}, {passives} resistors", worst(ramps["fast"], "kick_peak_na"),
                     worst(ramps["fast"], "t90_us"), worst(ramps["slow"], "t90_us"),
                     *(worst(dips[dip], "restart_us") for dip in startup.DIPS_V)))
    return rows


def _us(value):
    return "never" if value is None else f"{value:.0f}"


def write_report(rows, elapsed_s, command, path=REPORT):
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    levels = ", ".join(f"{level:g} V" for level in startup.DIPS_V.values())
    lines = [
        ".. generated by goalbias.sizing.startup_study; run it again rather than edit this file",
        "",
        "nbias start-up at 1.4 V and -20 C",
        "=================================",
        "",
        f"Each start-up below replaced the block's own in the committed schematic, and the startup and dip benches "
        f"ran at {VDD:g} V and {TEMP_C:g} C, where the pfet threshold of the kit reaches about 1.15 V. A time is the "
        "last time any output lies outside 90 to 110 % of its settled value, counted from the end of the ramp or of "
        f"the return edge, and never means that the block had not settled above {startup.FLOOR_A * 1e9:g} nA "
        f"{startup.SETTLE_S * 1e3:g} ms later. The dips hold VDD at {levels} for {startup.DIP_HOLD_S * 1e3:g} ms.",
        "",
        f"Run: ``{command}`` on {when}, {elapsed_s:.0f} s.",
        "",
    ]
    for name, (text, _) in ATTEMPTS.items():
        lines.append(f"- {name}: {text}.")
    lines += ["", ".. list-table::", "   :header-rows: 1", "",
              "   * - start-up", "     - corner", "     - kick peak (nA)", "     - fast ramp (us)",
              "     - slow ramp (us)"]
    lines += [f"     - dip to {level:g} V (us)" for level in startup.DIPS_V.values()]
    for name, corner, peak, *times in rows:
        lines += [f"   * - {name}", f"     - {corner}", f"     - {peak:.0f}"] + [f"     - {_us(value)}" for value in times]
    lines.append("")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m goalbias.sizing.startup_study",
                                     description="start-up attempts at 1.4 V and -20 C, written to doc/startup_study.rst")
    parser.add_argument("--jobs", type=int, default=None)
    arguments = parser.parse_args(argv)
    start = time.time()
    try:
        rows = study(arguments.jobs)
    except CheckError as error:
        print(f"startup_study: {error}", file=sys.stderr)
        return 1
    command = "python -m goalbias.sizing.startup_study" + (f" --jobs {arguments.jobs}" if arguments.jobs else "")
    write_report(rows, time.time() - start, command)
    print(f"startup_study: wrote {REPORT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
