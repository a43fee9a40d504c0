# Restored tempco against a re-simulation with the body tempco

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from .. import sim, tempco_bench
from ..errors import CheckError
from .common import joined_lines, read_text, verdict

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DECK = os.path.join(ROOT, "benches", "nbias_temp.sp")
SCHEMATIC = os.path.join(ROOT, "cells", "nbias.spice")
RUNS = os.path.join(ROOT, "build", "tempco")
CONFIG = os.path.join(ROOT, "signoff", "nbias.toml")

# Restored and re-simulated tempcos differ by about 95 ppm/K at tt, because the outputs do not scale exactly as
# 1 / RB. A factor of 2 or a swapped sign misses by over 2900 ppm/K, and the older tree's TC1 by about 1000.
TOLERANCE_PPM_PER_K = 300.0
VDD = 1.8
CORNER = "tt"
TIMEOUT = 300

KIT_CELL = "sky130_fd_pr__res_xhigh_po_0p35"
KIT_BODY = "sky130_fd_pr__res_xhigh_po"
BODY_MODEL = "resbody"
TC_CELL = "nbias_res_xhigh_po_0p35_tc"
TC_BODY = "nbias_res_xhigh_po_tc"


def kit_files():
    combined = os.path.join(sim.pdk_root(), "sky130A", "libs.tech", "combined")
    return (os.path.join(combined, "continuous", "models_resistors.spice"),
            os.path.join(combined, "rescap", "sky130_fd_pr__model__res.model.spice"))


def subckt_lines(text, name, source):
    """The lines of one subcircuit, .subckt to .ends, with comments dropped and continuations joined."""
    # drop comment lines first, because a continuation line carries on past them
    plain = "\n".join(re.sub(r"\s;.*$", "", line) for line in text.splitlines()
                      if line.strip() and not line.lstrip().startswith("*"))
    found, inside = [], False
    for line in joined_lines(plain):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            if found:
                raise CheckError(f"{source}: .subckt {name} twice")
            inside = True
        elif inside and words[0].lower() == ".subckt":
            raise CheckError(f"{source}: .subckt {name} has no .ends before .subckt {' '.join(words[1:2])}")
        if inside:
            found.append(line)
            if words[0].lower() == ".ends":
                if words[1:] not in ([], [name]):
                    raise CheckError(f"{source}: .subckt {name} ends as {' '.join(words[1:])}")
                inside = False
    if not found:
        raise CheckError(f"{source}: no .subckt {name}")
    if inside:
        raise CheckError(f"{source}: .subckt {name} has no .ends")
    return found


def _parameters(text):
    return {name.lower(): value.strip("{}") for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", text)}


def tc_models(body_text, cells_text, source="the kit's resistor models"):
    """Copies of the kit's res_xhigh_po and its 0p35 cell whose body carries its model's TC1 and TC2.

    ngspice drops a model's tempco on a resistor whose value is an expression of node voltages, so the factor
    1 + TC1 (T - TNOM) + TC2 (T - TNOM)^2 goes into the expression itself, and the copy's model is left bare.
    """
    lines = subckt_lines(body_text, KIT_BODY, source)

    # read the kit's own tempco expressions
    models = [line for line in lines if re.match(rf"\.model\s+{BODY_MODEL}\s+r\b", line, re.I)]
    if len(models) != 1:
        raise CheckError(f"{source}: {len(models)} .model {BODY_MODEL} lines in {KIT_BODY}, 1 expected")
    given = _parameters(models[0].split(None, 3)[3] if len(models[0].split()) > 3 else "")
    missing = [name for name in ("tc1", "tc2", "tnom") if name not in given]
    if missing:
        raise CheckError(f"{source}: .model {BODY_MODEL} has no {', '.join(missing)}")
    tnom = f"(temper-({given['tnom']}))"
    factor = f"(1+({given['tc1']})*{tnom}+({given['tc2']})*{tnom}**2)"

    # put the factor into the body's expression
    copy, bodies = [], 0
    for line in lines:
        words = line.split()
        if line == models[0]:
            line = f".model {BODY_MODEL} r"
        elif words[0].lower() == ".subckt":
            line = line.replace(KIT_BODY, TC_BODY, 1)
        elif words[0].lower() == ".ends":
            line = f".ends {TC_BODY}"
        elif words[0][0].lower() == "r" and len(words) > 3 and words[3] == BODY_MODEL:
            line, count = re.subn(r"(\br\s*=\s*\{.*)\}\s*$", rf"\1*{factor}}}", line)
            if count != 1:
                raise CheckError(f"{source}: cannot read the value of {words[0]}")
            bodies += 1
        copy.append(line)
    if bodies != 1:
        raise CheckError(f"{source}: {bodies} resistors on {BODY_MODEL} in {KIT_BODY}, 1 expected")

    # wrap it as the 0p35 cell
    wrapper = [line.replace(KIT_CELL, TC_CELL) for line in subckt_lines(cells_text, KIT_CELL, source)]
    calls = sum(bool(re.match(rf"x\S*\s.*\s{re.escape(KIT_BODY)}(\s|$)", line, re.I)) for line in wrapper)
    if calls != 1:
        raise CheckError(f"{source}: {KIT_CELL} calls {KIT_BODY} {calls} times, 1 expected")
    copy += [re.sub(rf"(?<!\S){re.escape(KIT_BODY)}(?!\S)", TC_BODY, line) for line in wrapper]
    return "\n".join(copy) + "\n"


def with_tc_resistors(schematic_text, source="the schematic"):
    """The schematic with every res_xhigh_po_0p35 on the copy, and how many there are."""
    text, count = re.subn(rf"(?im)^(x\S*\s.*?\s){re.escape(KIT_CELL)}(?=\s|$)", rf"\g<1>{TC_CELL}",
                          schematic_text)
    if count == 0:
        raise CheckError(f"{source}: no {KIT_CELL}, so no RB to re-simulate")
    return text, count


def deck(bench_text, includes, config=CONFIG):
    """The bench deck with the kit's models, the supply, the options with the schematic's shunt and the netlists."""
    return sim.bench_deck(bench_text, sim.schematic_options(config), includes, VDD, DECK)


def simulate(run, bench_text, files, includes):
    """Output currents in nA by temperature, as tempco_bench.read_log gives them."""
    files = {"header.spice": sim.header(sim.corner(CORNER)), **files}
    output = sim.run(run, deck(bench_text, includes), files, TIMEOUT)
    return tempco_bench.read_log(output, os.path.join(run, "ngspice.out"))


def compare(restored, simulated, tolerance=TOLERANCE_PPM_PER_K):
    """Problems and report lines; every output of the bench must be re-simulated and agree within tolerance."""
    if not restored or list(restored) != list(simulated):
        raise CheckError(f"the bench gives outputs {' '.join(restored)}, the re-simulation {' '.join(simulated)}")
    lines = [f"{'output':<10} {'restored':>10} {'simulated':>10} {'difference':>10}  ppm/K"]
    problems = []
    for output, tc in restored.items():
        difference = tc - simulated[output]
        lines.append(f"{output:<10} {tc:10.1f} {simulated[output]:10.1f} {difference:+10.1f}")
        if abs(difference) > tolerance:
            problems.append(f"{output}: restored {tc:.1f} ppm/K is {difference:+.1f} ppm/K from the re-simulated "
                            f"{simulated[output]:.1f} ppm/K, the limit is {tolerance:g} ppm/K")
    worst = max(restored, key=lambda output: abs(restored[output] - simulated[output]))
    lines.append(f"worst: {worst}, {restored[worst] - simulated[worst]:+.1f} ppm/K against a limit of "
                 f"{tolerance:g} ppm/K")
    return problems, lines


def current_lines(restored, simulated):
    lines = [f"{'output':<10} {'temp_c':>6} {'restored_na':>12} {'simulated_na':>13}"]
    for temp in tempco_bench.TEMPS_C:
        for output, value in restored[temp].items():
            lines.append(f"{output:<10} {temp:6g} {value:12.4f} {simulated[temp][output]:13.4f}")
    return lines


def check(schematic_path=SCHEMATIC, runs=RUNS):
    """Run the bench with the kit's resistor and with the copy, in parallel, and compare the tempcos."""
    bench_text = read_text(DECK)
    schematic_text = read_text(schematic_path)
    body_path, cells_path = kit_files()
    models = tc_models(read_text(body_path), read_text(cells_path), f"{body_path} and {cells_path}")
    copied, legs = with_tc_resistors(schematic_text, schematic_path)

    # run both benches side by side
    plans = {"kit": {"nbias.spice": schematic_text},
             "tc": {"res_xhigh_po_tc.spice": models, "nbias.spice": copied}}
    with ThreadPoolExecutor(max_workers=len(plans)) as pool:
        futures = {name: pool.submit(simulate, os.path.join(runs, name), bench_text, files, list(files))
                   for name, files in plans.items()}
        results = {name: future.result() for name, future in futures.items()}

    restored = tempco_bench.restore(results["kit"], tempco_bench.resistor_corner("typ"))
    simulated = results["tc"]
    problems, lines = compare(tempco_bench.tempcos(restored), tempco_bench.tempcos(simulated))
    heading = [f"{schematic_path}: {legs} legs of {KIT_CELL} on the copy with the body tempco, tt"]
    return problems, heading + lines + current_lines(restored, simulated)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m goalbias.checks.tempco",
                                     description="restored tempco of nbias against a re-simulation with the "
                                                 "resistor's body tempco")
    parser.add_argument("--schematic", default=SCHEMATIC, help="nbias schematic")
    parser.add_argument("--runs", default=RUNS, help="folder of the two run folders")
    args = parser.parse_args(argv)

    print(f"check tempco: running {os.path.relpath(DECK, ROOT)} at tt with the kit's RB and with RB carrying its "
          f"body tempco, in {args.runs}")
    start = time.monotonic()
    return verdict("tempco", lambda: check(args.schematic, args.runs), start)


if __name__ == "__main__":
    sys.exit(main())
