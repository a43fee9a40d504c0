# Kit models and ngspice runs

import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass

from .errors import CheckError

TIMEOUT = 600
PASSIVES = {"typical": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}

# the specification's corners: process and the passives that follow it
CORNERS = {
    "tt": ("tt", "typical"),
    "ss": ("ss", "high"),
    "ff": ("ff", "low"),
    "sf": ("sf", "typical"),
    "fs": ("fs", "typical"),
}

# the kit's spinit settings, and one thread
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    passives: str
    temp: float = 27.0


def corner(name, temp=27.0):
    if name not in CORNERS:
        raise CheckError(f"corner {name!r} is not one of {', '.join(CORNERS)}")
    process, passives = CORNERS[name]
    return Corner(name, process, passives, temp)


def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def header(at, mismatch=False, seed=1):
    """The kit's combined models for a corner, as the sign-off sets them up."""
    combined = os.path.join(pdk_root(), "sky130A", "libs.tech", "combined")
    resistors, rescap = PASSIVES[at.passives]
    files = [f"continuous/parameters_fet_{at.process}.spice",
             f"continuous/parameters_res_{resistors}.spice",
             f"continuous/parameters_cap_{resistors}.spice",
             "continuous/models_global.spice",
             "continuous/models_fet.spice",
             "continuous/models_bjt.spice",
             "continuous/models_diodes.spice",
             "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice",
             f"corners/{at.process}.spice",
             f"corners/{at.process}/specialized_cells.spice",
             f"rescap/res_{rescap}__cap_{rescap}.spice",
             f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    lines = [f"* {at.name} at {at.temp:g} C",
             f".param MC_MM_SWITCH={1 if mismatch else 0}",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    for path in files:
        full = os.path.join(combined, path)
        if not os.path.isfile(full):
            raise CheckError(f"{full}: missing")
        lines.append(f".include {full}")
    lines += [f".option seed={seed}", f".temp {at.temp:g}"]
    return "\n".join(lines) + "\n"


def run(folder, deck, files=None, timeout=TIMEOUT):
    """Run one deck in its own folder with one thread; returns ngspice's output, or fails."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CheckError("ngspice is not on PATH")
    os.makedirs(folder, exist_ok=True)
    for name, text in (files or {}).items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{folder}: ngspice ran past {timeout} s") from None
    except OSError as error:
        raise CheckError(f"ngspice cannot start ({error})") from None
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "ngspice.out"), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise CheckError(f"{folder}: ngspice exited {result.returncode}, see ngspice.out")
    if re.search(r"^\s*(Error|Fatal)", output, re.M | re.I):
        raise CheckError(f"{folder}: ngspice reported an error, see ngspice.out")
    return output


def number(text, what, source):
    """A finite number read from text, or a CheckError that names what it was."""
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"{source}: {what} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CheckError(f"{source}: {what} = {text} is not finite")
    return value


def figures(output, name, count=None, source="ngspice output"):
    """The finite values printed as 'name = value' or measured; fails on a missing, extra or unreadable value."""
    values = []
    # a measure line carries its window after the value
    for match in re.finditer(rf"^\s*{re.escape(name)}\s*=\s*(\S+)(?:\s+from=\s*\S+\s+to=\s*\S+)?\s*$", output, re.M):
        values.append(number(match.group(1), name, source))
    if not values:
        raise CheckError(f"{source}: no {name}")
    if count is not None and len(values) != count:
        raise CheckError(f"{source}: {len(values)} values of {name}, {count} expected")
    return values


def spice_options(config):
    """The simulator options that signoff adds to every run of a configuration, empty when it names none."""
    if not os.path.isfile(config):
        raise CheckError(f"{config}: missing")
    try:
        with open(config, "rb") as handle:
            settings = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{config}: unreadable ({error})") from None
    spice = settings.get("spice", {})
    options = spice.get("options", "") if isinstance(spice, dict) else None
    if not isinstance(options, str):
        raise CheckError(f"{config}: spice.options is not text")
    return options


# The schematic's drain and source nodes have no junctions, so a node between two devices that are both off is held
# only by their off currents and can run away during a supply step (13 V within 1 ns in a dip run at ss_res_low,
# -20 C and 1.4 V). A shunt of 1 TOhm from every node to ground stands in for the junctions that the extracted
# netlist carries, in every simulation of the schematic.
SCHEMATIC_SHUNT = "rshunt=1e12"


def schematic_options(config):
    """The options of a configuration with the schematic's shunt added."""
    options = spice_options(config)
    return options if "rshunt" in options else f"{options} {SCHEMATIC_SHUNT}".strip()


def bench_head(title, options, includes=("nbias.spice",), vdd=1.8):
    """The lines that signoff puts in front of a bench: its title, the models, the options, vdd and the netlists."""
    lines = [title, ".include header.spice"]
    if options.strip():
        lines.append(f".option {options.strip()}")
    return lines + [f".param vdd={vdd:g}"] + [f".include {name}" for name in includes]


def bench_deck(text, options, includes=("nbias.spice",), vdd=1.8, source="bench"):
    """A bench deck as signoff runs it; the deck must begin with its title line."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise CheckError(f"{source}: no title line")
    return "\n".join(bench_head(lines[0], options, includes, vdd) + lines[1:]) + "\n"
