# nbias brown-out band

import argparse
import datetime
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

from .. import sim, startup
from ..errors import CheckError

ROOT = startup.ROOT
DECK = os.path.join(ROOT, "benches", "nbias_brownout.sp")
SCHEMATIC = os.path.join(ROOT, "cells", "nbias.spice")
REPORT = os.path.join(ROOT, "doc", "dip_band.rst")
RUNS = os.path.join(ROOT, "build", "dip_band")
COMMAND = "python -m goalbias.sizing.dip_band"

VDD = 1.4
TEMPS_C = (-20.0, 27.0)
DEPTHS_V = tuple(round(0.60 + 0.05 * step, 2) for step in range(10))
LIMIT_US = 200.0
PASSIVES = ("low", "high")
WORDS = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten")
LEVELS = re.compile(r"^\.param\s+vlow1\s*=.*$", re.M | re.I)

# inputs whose uncommitted changes the report lists
INPUTS = ("benches/nbias_brownout.sp", "cells/nbias.spice", "signoff/nbias.toml", "goalbias/sim.py",
          "goalbias/startup.py", "goalbias/sizing/dip_band.py")


@dataclass(frozen=True)
class Miss:
    depth_v: float
    corner: str
    restart_us: float | None
    corners: int


@dataclass(frozen=True)
class Band:
    below_v: float | None
    misses: tuple
    holes: tuple
    above_v: float | None


def corners(config=startup.CONFIG):
    """The specification's corners, then the configuration's own, each as (name, process, passives)."""
    found = [(name, process, passives) for name, (process, passives) in sim.CORNERS.items()]
    try:
        with open(config, "rb") as handle:
            settings = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{config}: unreadable ({error})") from None
    for entry in settings.get("corner", []):
        name, process, res = entry.get("name"), entry.get("process"), entry.get("res")
        if res not in PASSIVES or not name or not process:
            raise CheckError(f"{config}: corner {name!r} needs a name, a process and res low or high")
        found.append((name, process, res))
    names = [name for name, _, _ in found]
    if len(set(names)) != len(names):
        raise CheckError(f"{config}: a corner name is used twice")
    return found


def groups(depths=DEPTHS_V, size=len(startup.BROWNOUTS_V)):
    """The depths in runs of the bench's size, the last run padded with its last depth."""
    runs = [list(depths[start:start + size]) for start in range(0, len(depths), size)]
    if runs:
        runs[-1] += [runs[-1][-1]] * (size - len(runs[-1]))
    return [tuple(run) for run in runs]


def bench(text, levels):
    """The brownout bench with its levels line replaced."""
    if len(levels) != len(startup.BROWNOUTS_V):
        raise CheckError(f"{len(levels)} levels, the bench holds {len(startup.BROWNOUTS_V)}")
    found = LEVELS.findall(text)
    if len(found) != 1:
        raise CheckError(f"the bench has {len(found)} .param lines that start with vlow1, one expected")
    names = re.findall(r"(\w+)\s*=", found[0][len(".param"):])
    expected = [f"vlow{index}" for index in range(1, len(levels) + 1)]
    if [name.lower() for name in names] != expected:
        raise CheckError(f"the bench's levels line names {' '.join(names)}, expected {' '.join(expected)}")
    line = ".param " + " ".join(f"vlow{index}={level:g}" for index, level in enumerate(levels, start=1))
    return LEVELS.sub(line, text)


def slowest(results):
    values = [result.restart_us for result in results]
    return None if None in values else max(values)


def _simulate(levels, folder, at):
    """The slowest restart of each brown-out of one run."""
    with open(DECK) as handle:
        text = bench(handle.read(), levels)
    os.makedirs(folder, exist_ok=True)

    # drop the file of an earlier study, so that a run that writes none fails
    written = os.path.join(folder, startup.BROWNOUT_FILE)
    if os.path.exists(written):
        os.remove(written)

    deck = os.path.join(folder, "bench.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    startup._run(deck, folder, SCHEMATIC, at, VDD)
    return [slowest(results) for results in startup.read_brownouts(folder).values()]


def _one(job):
    name, process, passives, temp, levels, folder = job
    at = sim.Corner(name, process, passives, temp)
    found = {}
    pending = list(dict.fromkeys(levels))
    runs = 0
    while pending:
        padded = tuple(pending + [pending[-1]] * (len(levels) - len(pending)))
        where = f"{folder}_{pending[0]:.2f}V"
        values = _simulate(padded, where, at)
        runs += 1
        # Run the levels after an unsettled brown-out again from power-up, because that brown-out leaves the block
        # outside its working state for the next one.
        rest = []
        for place, (level, value) in enumerate(zip(pending, values)):
            found[level] = value
            if value is None:
                rest = pending[place + 1:]
                break
        pending = rest
    return name, temp, found, runs


def study(jobs=None, folder=None):
    """The slowest restart of every corner, temperature and depth, and the count of runs."""
    folder = folder or RUNS
    work = [(name, process, passives, temp, levels,
             os.path.join(folder, f"{name}_{temp:g}C"))
            for temp in TEMPS_C for name, process, passives in corners() for levels in groups()]
    if jobs == 1:
        table, runs = _collect(map(_one, work), len(work))
    else:
        with ProcessPoolExecutor(jobs or os.cpu_count()) as pool:
            table, runs = _collect(pool.map(_one, work), len(work))

    # check that every depth was read
    absent = [(name, temp, depth) for temp in TEMPS_C for name, _, _ in corners() for depth in DEPTHS_V
              if (name, temp, depth) not in table]
    if absent:
        name, temp, depth = absent[0]
        raise CheckError(f"{len(absent)} restarts not read, the first {name} at {temp:g} C, {depth:.2f} V")
    return table, runs


def _collect(found, count):
    table = {}
    runs = 0
    for number, (name, temp, values, used) in enumerate(found, start=1):
        runs += used
        shown = ", ".join(f"{level:.2f} V {_us(value)}" for level, value in values.items())
        print(f"dip_band: {number}/{count} {name} at {temp:g} C: {shown}", flush=True)
        for level, value in values.items():
            table[(name, temp, level)] = value
    return table, runs


def _worse(value, than):
    if than is None:
        return False
    return value is None or value > than


def band(table, limit_us=LIMIT_US):
    """For each temperature, the levels that miss at some corner and the passing levels on either side of them."""
    temps = {}
    for key, value in table.items():
        if len(key) != 3:
            raise CheckError(f"table key {key!r} is not (corner, temperature, depth)")
        name, temp, depth = key
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                  or not math.isfinite(value) or value < 0):
            raise CheckError(f"{name} at {temp:g} C, {depth:.2f} V: restart {value!r} is not a time")
        temps.setdefault(temp, {}).setdefault(name, {})[depth] = value

    bands = {}
    for temp, by_corner in temps.items():
        depths = sorted({depth for values in by_corner.values() for depth in values})
        for name, values in by_corner.items():
            absent = [depth for depth in depths if depth not in values]
            if absent:
                missing = ", ".join(f"{depth:.2f} V" for depth in absent)
                raise CheckError(f"{name} at {temp:g} C: no restart at {missing}")

        # find the slowest corner at each depth
        misses = []
        for depth in depths:
            worst = None
            count = 0
            for name, values in by_corner.items():
                value = values[depth]
                if value is None or value > limit_us:
                    count += 1
                if worst is None or _worse(value, by_corner[worst][depth]):
                    worst = name
            if count:
                misses.append(Miss(depth, worst, by_corner[worst][depth], count))

        if not misses:
            bands[temp] = Band(None, (), (), None)
            continue
        low, high = misses[0].depth_v, misses[-1].depth_v
        missed = {miss.depth_v for miss in misses}
        passes = [depth for depth in depths if depth not in missed]
        below = [depth for depth in passes if depth < low]
        above = [depth for depth in passes if depth > high]
        bands[temp] = Band(below[-1] if below else None, tuple(misses),
                           tuple(depth for depth in passes if low < depth < high), above[0] if above else None)
    return bands


def commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                timeout=30)
        status = subprocess.run(["git", "status", "--porcelain", "--", *INPUTS], cwd=ROOT, capture_output=True,
                                text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return None, []
    if result.returncode != 0:
        return None, []
    changed = [line[3:].strip() for line in status.stdout.splitlines() if line.strip()]
    return result.stdout.strip(), changed


def _words(count):
    return WORDS[count] if 0 <= count < len(WORDS) else str(count)


def _us(value):
    return "none" if value is None else f"{value:.0f}"


def _volts(value):
    return "none" if value is None else f"{value:.2f}"


def _cell(value, limit_us=LIMIT_US):
    text = _us(value)
    return f"**{text}**" if value is None or value > limit_us else text


def write_report(table, bands, command, revision, changed, elapsed_s, runs, path=None):
    path = path or REPORT
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    names = list(dict.fromkeys(name for name, _, _ in table))
    temps = list(dict.fromkeys(temp for _, temp, _ in table))
    depths = sorted({depth for _, _, depth in table})
    levels = _words(len(startup.BROWNOUTS_V))
    if revision is None:
        source = "an unknown commit"
    elif changed:
        source = f"commit {revision} with uncommitted changes to {', '.join(changed)}"
    else:
        source = f"commit {revision}"
    title = f"nbias restart after brown-outs from {VDD:g} V"
    lines = [
        ".. generated by goalbias.sizing.dip_band; run it again rather than edit this file",
        "",
        title,
        "=" * len(title),
        "",
        f"The block restarts slowly after VDD falls from {VDD:g} V to a level where the core stops but X swings back "
        f"too little on the return to kick it. This study runs the brownout bench (benches/nbias_brownout.sp) with "
        f"its {levels} levels replaced, at levels from {depths[0]:.2f} to {depths[-1]:.2f} V in steps of 50 mV, to "
        f"find where that band begins and ends. Each brown-out falls in 10 us, holds for 1 ms and returns in 10 us, "
        f"and VDD then stays at {VDD:g} V for 1.2 ms before the next one.",
        "",
        f"A restart is the time from the end of the return edge until the slowest output stays within 90 to 110 % "
        f"of its settled value. It is none when an output has not settled within 5 to 20 nA by the end of the "
        f"1.2 ms window. A restart of {LIMIT_US:g} us or less passes, as in the row restart_after_brownout_dip.",
        "",
        "Running the study",
        "-----------------",
        "",
        f"You run the study from the repository with ``{COMMAND} [--jobs N]``. It reads the {len(names)} corners of "
        f"signoff/nbias.toml (the five of the specification and the six with low or high resistors), runs each at "
        f"{' and '.join(f'{temp:g}' for temp in temps)} C and {VDD:g} V with the simulator options of that file and "
        f"one ngspice thread, and writes this file. {levels.capitalize()} levels share a run. A run with fewer levels "
        f"left repeats its last level, and the repeat is not read. A brown-out that follows one after which the block "
        f"did not settle is run again from power-up, because it would not start from the working state.",
        "",
        f"This file was written by ``{command}`` at {source}, on {when}. It took {elapsed_s:.0f} s for {runs} runs.",
        "",
        "Slowest restart",
        "---------------",
        "",
        "The table gives the slowest output's restart in us. A miss is shown in bold.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - temperature (C)",
    ]
    lines += [f"     - {depth:.2f} V" for depth in depths]
    for temp in temps:
        for name in names:
            lines += [f"   * - {name}", f"     - {temp:g}"]
            lines += [f"     - {_cell(table.get((name, temp, depth)))}" for depth in depths]

    # write the band at each temperature
    lines += [
        "",
        "Band",
        "----",
        "",
        "A level misses when the restart misses at one corner or more. The band runs from the lowest to the highest "
        "missing level, and its edges are the passing levels next to it. Below the band the edge is the shallowest "
        "level that passes at every corner, and above the band it is the deepest. An edge is none when the band "
        "reaches the end of the levels run.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - temperature (C)",
        "     - passes below the band (V)",
        "     - misses (V)",
        "     - passes above the band (V)",
    ]
    for temp in temps:
        found = bands[temp]
        missed = ", ".join(f"{miss.depth_v:.2f}" for miss in found.misses) or "none"
        lines += [f"   * - {temp:g}", f"     - {_volts(found.below_v)}", f"     - {missed}",
                  f"     - {_volts(found.above_v)}"]
    lines.append("")

    holes = [(temp, depth) for temp in temps for depth in bands[temp].holes]
    if holes:
        text = ", ".join(f"{depth:.2f} V at {temp:g} C" for temp, depth in holes)
        lines += [f"These levels inside the band pass at every corner: {text}.", ""]

    if any(bands[temp].misses for temp in temps):
        lines += [
            "The next table gives the worst corner at each missing level.",
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - temperature (C)",
            "     - level (V)",
            "     - worst corner",
            "     - restart (us)",
            "     - corners that miss",
        ]
        for temp in temps:
            for miss in bands[temp].misses:
                lines += [f"   * - {temp:g}", f"     - {miss.depth_v:.2f}", f"     - {miss.corner}",
                          f"     - {_us(miss.restart_us)}", f"     - {miss.corners} of {len(names)}"]
        lines.append("")
    else:
        lines += ["Every level passes at every corner and temperature.", ""]

    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND,
                                     description="restart after brown-outs from 1.4 V at every corner, written to "
                                                 "doc/dip_band.rst")
    parser.add_argument("--jobs", type=int, default=None)
    arguments = parser.parse_args(argv)
    if arguments.jobs is not None and arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")
    start = time.time()

    # run and read every corner before writing anything
    try:
        table, runs = study(arguments.jobs)
        bands = band(table)
    except CheckError as error:
        print(f"dip_band: {error}", file=sys.stderr)
        return 1

    command = COMMAND + (f" --jobs {arguments.jobs}" if arguments.jobs else "")
    revision, changed = commit()
    write_report(table, bands, command, revision, changed, time.time() - start, runs)
    for temp, found in bands.items():
        missed = ", ".join(f"{miss.depth_v:.2f} V ({miss.corner} {_us(miss.restart_us)} us)" for miss in found.misses)
        print(f"dip_band: {temp:g} C: passes at {_volts(found.below_v)} V below, misses {missed or 'none'}, "
              f"passes at {_volts(found.above_v)} V above")
    print(f"dip_band: wrote {os.path.relpath(REPORT, ROOT)} in {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
