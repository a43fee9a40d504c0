# Transient reads of nbias against a seeded operating point

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor

from .. import sim
from ..blocks.nbias import SINKS, SOURCES
from ..errors import CheckError
from .common import joined_lines, read_text, verdict

TOLERANCE = 0.005
TIMEOUT = 300
OUTPUTS = SINKS + SOURCES
FIGURE = "iout_na"
POINTS = (("tt", 27.0), ("ff", 85.0))
VDD = 1.8
END_STATE = "end_state.raw"

SCHEMATIC = os.path.join("cells", "nbias.spice")
BENCH = os.path.join("benches", "nbias_op.sp")
CONFIG = os.path.join("signoff", "nbias.toml")
RUNS = os.path.join("build", "transient")

FUNCTION = re.compile(r"\b(pwl|pulse|sin|exp|sffm|am|trnoise|trrandom)\s*\(", re.I)
MEASURE = re.compile(r"^\s*meas(?:ure)?\s+tran\s+(\S+)\s+(avg|min|max|rms)\s+(.+?)\s+from\s*=\s*\S+\s+to\s*=\s*\S+\s*$",
                     re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix (2.01m, 10u, 1meg); anything else fails."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", text.strip(), re.I)
    if not match:
        raise CheckError(f"cannot read {text!r} as a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def split_bench(text, source="bench"):
    """The title line, the circuit lines and the control lines of a deck with one .control block."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise CheckError(f"{source}: no title line")
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise CheckError(f"{source}: {len(starts)} .control and {len(ends)} .endc lines, one block expected")
    circuit = lines[1:starts[0]] + lines[ends[0] + 1:]
    return lines[0], circuit, lines[starts[0] + 1:ends[0]]


def transient_at(control, source="bench"):
    """Index and stop time of the one tran line of the control block."""
    found = [index for index, line in enumerate(control) if re.match(r"\s*tran\s", line, re.I)]
    if len(found) != 1:
        raise CheckError(f"{source}: {len(found)} tran lines in the control block, one expected")
    words = control[found[0]].split()
    if len(words) < 3:
        raise CheckError(f"{source}: {control[found[0]].strip()!r} gives no stop time")
    return found[0], spice_number(words[2])


def preamble(title, options):
    return sim.bench_head(title, options, vdd=VDD)


def transient_deck(bench_text, options, source="bench"):
    """The bench as signoff runs it on the schematic, shunt added, with the end state written after the transient."""
    title, _, control = split_bench(bench_text, source)
    at, _ = transient_at(control, source)
    lines = bench_text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")

    # write every vector after the transient, before the measures add their own
    lines[start + 1 + at + 1:start + 1 + at + 1] = ["set filetype=ascii", f"write {END_STATE}"]
    return "\n".join(preamble(title, options) + lines[1:]) + "\n"


def with_dc(line, state):
    """A top-level voltage source with a time function, given its end-state voltage as its DC value.

    ngspice takes the value at time 0 as the DC value of such a source, which for the supply ramp is 0 V.
    """
    words = line.split()
    function = FUNCTION.search(line)
    if function is None or not words or words[0][0].lower() not in "vi":
        return line
    if words[0][0].lower() == "i":
        raise CheckError(f"{words[0]}: a current source with a time function has no end state to hold")
    if len(words) < 4:
        raise CheckError(f"{words[0]}: cannot read {line.strip()!r}")
    volts = []
    for node in words[1:3]:
        if node.lower() in ("0", "gnd"):
            volts.append(0.0)
        elif node.lower() in state:
            volts.append(state[node.lower()])
        else:
            raise CheckError(f"{words[0]}: no end state for its node {node}")

    # drop a DC value before the function, keep anything else (ac 1)
    head = line[:function.start()].split()[3:]
    if head and head[0].lower() == "dc":
        head = head[2:]
    elif head and head[0].lower() not in ("ac", "distof1", "distof2"):
        head = head[1:]
    return " ".join(words[:3] + ["dc", repr(volts[0] - volts[1])] + head) + " " + line[function.start():]


def operating_deck(bench_text, options, state, source="bench"):
    """The same circuit seeded with the end state, with op in place of the transient and each measure read at once."""
    title, circuit, control = split_bench(bench_text, source)
    transient_at(control, source)
    seeds = [f".nodeset v({node})={volts!r}" for node, volts in state.items() if "#" not in node]
    if not seeds:
        raise CheckError(f"{source}: no node to seed")

    # give each swept supply its final value
    body, inside = [], 0
    for line in joined_lines("\n".join(circuit)):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            inside += 1
        elif word == ".ends":
            inside -= 1
        body.append(with_dc(line, state) if inside == 0 else line)
    end = [line for line in body if line.strip().lower() == ".end"]
    body = [line for line in body if line.strip().lower() != ".end"]

    # read each average as the value it averages
    steps = []
    for line in joined_lines("\n".join(control)):
        if re.match(r"\s*tran\s", line, re.I):
            steps.append("op")
            continue
        if re.match(r"\s*meas", line, re.I):
            match = MEASURE.match(line)
            if match is None:
                raise CheckError(f"{source}: cannot read the measure {line.strip()!r} at an operating point")
            name, kind, expression = match.groups()
            steps.append(f"let {name} = {'abs(' + expression + ')' if kind.lower() == 'rms' else expression}")
            continue
        steps.append(line)
    return "\n".join(preamble(title, options) + body + seeds + [".control"] + steps + [".endc"] + end) + "\n"


def read_end_state(path):
    """The final point of an ASCII raw file: its time and every node voltage, keyed by node name in lower case."""
    text = read_text(path, "missing; the transient wrote no end state")
    parts = re.split(r"^Variables:[ \t]*$|^Values:[ \t]*$", text, flags=re.M)
    if len(parts) != 3:
        raise CheckError(f"{path}: not an ASCII raw file of one plot")
    head, listing, values = parts
    fields = dict(re.findall(r"^(No\. Variables|No\. Points|Flags):\s*(.+?)\s*$", head, re.M))
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise CheckError(f"{path}: flags {fields.get('Flags')!r}, real values expected")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise CheckError(f"{path}: no readable count of variables and points") from None

    # name and kind of each variable
    names = []
    for line in listing.strip().splitlines():
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise CheckError(f"{path}: cannot read the variable line {line.strip()!r}")
        names.append((words[1].lower(), words[2].lower()))
    if len(names) != count or count < 2 or names[0][1] != "time":
        raise CheckError(f"{path}: {len(names)} variables listed, {count} declared, time first")

    # take the last point
    words = values.split()
    if points < 1 or len(words) != points * (count + 1):
        raise CheckError(f"{path}: {len(words)} numbers for {points} points of {count} variables")
    last = words[-count - 1:]
    if last[0] != str(points - 1):
        raise CheckError(f"{path}: the last point is numbered {last[0]}, {points - 1} expected")
    state = {}
    for (name, kind), word in zip(names, last[1:]):
        value = sim.number(word, name, path)
        if kind == "voltage":
            match = re.fullmatch(r"v\((.+)\)", name)
            state[match.group(1) if match else name] = value
    if not state:
        raise CheckError(f"{path}: no node voltage")
    return float(last[1]), state


def read_currents(output, source="ngspice output"):
    return sim.figures(output, FIGURE, len(OUTPUTS), source)


def compare(bench, operating, names=OUTPUTS, tolerance=TOLERANCE):
    """Problems, report lines and the worst (name, difference) of the op currents against the bench averages."""
    if not len(bench) == len(operating) == len(names):
        raise CheckError(f"{len(bench)} bench and {len(operating)} op figures for {len(names)} outputs")
    problems, lines, worst = [], [], None
    for name, average, value in zip(names, bench, operating):
        if average == 0:
            problems.append(f"{name}: the bench average is 0 nA, so no difference can be taken")
            lines.append(f"{name:14s} {average:10.6g} {value:10.6g}          -")
            continue
        difference = (value - average) / abs(average)
        lines.append(f"{name:14s} {average:10.6g} {value:10.6g} {100 * difference:+9.3f} %")
        if worst is None or abs(difference) > abs(worst[1]):
            worst = (name, difference)
        if abs(difference) > tolerance:
            problems.append(f"{name}: op {value:.6g} nA is {100 * difference:+.3f} % from the bench's "
                            f"{average:.6g} nA, the limit is {100 * tolerance:g} %")
    return problems, lines, worst


def worst_of(results):
    """The (point, name, difference) of greatest size among {point: (name, difference) or None}."""
    found = None
    for point, worst in results.items():
        if worst is not None and (found is None or abs(worst[1]) > abs(found[2])):
            found = (point, *worst)
    return found


def check_end(end, stop, source):
    if not math.isclose(end, stop, rel_tol=1e-6):
        raise CheckError(f"{source}: the transient ended at {end:.9g} s, not at {stop:.9g} s")


def check_seeds(output, source):
    ignored = re.findall(r"Nodeset on non-existent node - (\S+)", output)
    if ignored:
        raise CheckError(f"{source}: ngspice ignored the seed of {len(ignored)} nodes ({ignored[0]} first)")


def label(process, temp):
    return f"{process}, {temp:g} C"


def simulate(process, temp, schematic_text, bench_text, options, runs=RUNS, timeout=TIMEOUT):
    """Bench averages and seeded op currents in nA at one point, each run in its own folder under runs."""
    at = sim.corner(process, temp)
    folder = os.path.join(runs, f"{process}_{temp:g}")
    files = {"header.spice": sim.header(at), "nbias.spice": schematic_text}
    name = label(process, temp)

    # run the bench and read its end state
    print(f"{name}: transient", flush=True)
    _, _, control = split_bench(bench_text)
    _, stop = transient_at(control)
    transient = os.path.join(folder, "tran")
    if os.path.exists(os.path.join(transient, END_STATE)):
        os.remove(os.path.join(transient, END_STATE))
    output = sim.run(transient, transient_deck(bench_text, options), files, timeout)
    bench = read_currents(output, os.path.join(transient, "ngspice.out"))
    end, state = read_end_state(os.path.join(transient, END_STATE))
    check_end(end, stop, transient)

    # solve the operating point from there
    print(f"{name}: op seeded from {sum('#' not in node for node in state)} nodes at {end:g} s", flush=True)
    operating_folder = os.path.join(folder, "op")
    output = sim.run(operating_folder, operating_deck(bench_text, options, state), files, timeout)
    check_seeds(output, operating_folder)
    notes = [f"{name}: the op converged only by ngspice's transient fallback"] if "Transient op" in output else []
    return bench, read_currents(output, os.path.join(operating_folder, "ngspice.out")), notes


def check_point(process, temp, schematic_text, bench_text, options, runs=RUNS, tolerance=TOLERANCE):
    """Problems, report lines and the worst difference at one point; a run that fails is a problem."""
    name = label(process, temp)
    start = time.monotonic()
    try:
        bench, operating, notes = simulate(process, temp, schematic_text, bench_text, options, runs)
    except (CheckError, OSError) as error:
        return [f"{name}: cannot run: {error}"], [f"{name}: cannot run"], None
    problems, lines, worst = compare(bench, operating, tolerance=tolerance)
    header = [f"{name}: {'output':14s} {'bench nA':>10s} {'op nA':>10s} {'difference':>11s}"]
    lines = header + [f"{name}: {line}" for line in lines] + notes
    if worst is not None:
        lines.append(f"{name}: worst {100 * worst[1]:+.3f} % on {worst[0]}, {time.monotonic() - start:.1f} s")
    return [f"{name}: {problem}" for problem in problems], lines, worst


def check(schematic=SCHEMATIC, bench=BENCH, config=CONFIG, runs=RUNS, points=POINTS, tolerance=TOLERANCE):
    """Problems and report lines of every point, the points run side by side."""
    schematic_text = read_text(schematic, "missing; run make nbias first")
    bench_text = read_text(bench)
    options = sim.schematic_options(config)

    # read the bench before any run
    transient_deck(bench_text, options, bench)

    with ProcessPoolExecutor(max_workers=min(2, len(points))) as pool:
        jobs = [pool.submit(check_point, process, temp, schematic_text, bench_text, options, runs, tolerance)
                for process, temp in points]
        results = [job.result() for job in jobs]
    problems, lines, worst = [], [], {}
    for (process, temp), (found, report, point_worst) in zip(points, results):
        problems += found
        lines += report
        worst[label(process, temp)] = point_worst
    overall = worst_of(worst)
    if overall is not None:
        lines.append(f"worst difference {100 * overall[2]:+.3f} % on {overall[1]} at {overall[0]}, "
                     f"the limit is {100 * tolerance:g} %")
    return problems, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m goalbias.checks.transient",
                                     description="nbias op bench averages against a DC point seeded from its end state",
                                     formatter_class=argparse.ArgumentDefaultsHelpFormatter)
    parser.add_argument("--schematic", default=SCHEMATIC, help="nbias schematic")
    parser.add_argument("--bench", default=BENCH, help="op bench deck")
    parser.add_argument("--config", default=CONFIG, help="signoff configuration that gives the simulator options")
    parser.add_argument("--runs", default=RUNS, help="folder of the run folders, one for each point")
    args = parser.parse_args(argv)

    start = time.monotonic()
    print(f"check transient: {', '.join(label(*point) for point in POINTS)}, limit {100 * TOLERANCE:g} %", flush=True)
    return verdict("transient", lambda: check(args.schematic, args.bench, args.config, args.runs), start)


if __name__ == "__main__":
    sys.exit(main())
