# Area against Magic's own devices

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass

from .checks.common import read_summary
from .errors import CheckError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "magic_devices.tcl")
MAGIC_RC = os.path.join("sky130A", "libs.tech", "magic", "sky130A.magicrc")
MAGIC_TIMEOUT_S = 300

# goalbias cell and the request it was drawn from
REQUESTS = {
    "mirror_1_1_3": {"primitive": "mirror", "dev": "nfet_01v8", "ratio": [1, 1, 3], "w": 1, "l": 4, "stack": 2,
                     "dummies": True},
    "mirror_1_8": {"primitive": "mirror", "dev": "nfet_01v8", "ratio": [1, 8], "w": 2, "l": 8, "stack": 1,
                   "dummies": True},
    "mirror_1_8_bare": {"primitive": "mirror", "dev": "nfet_01v8", "ratio": [1, 8], "w": 2, "l": 8, "stack": 1,
                        "dummies": False},
    "mirror_p_1_1": {"primitive": "mirror", "dev": "pfet_01v8", "ratio": [1, 1], "w": 2, "l": 8, "stack": 1,
                     "dummies": True},
    "mirror_p_1_1_bare": {"primitive": "mirror", "dev": "pfet_01v8", "ratio": [1, 1], "w": 2, "l": 8, "stack": 1,
                          "dummies": False},
    "res_divider": {"primitive": "resistor", "dev": "res_xhigh_po", "ohms": 2.4e6, "w": 0.35, "fold": 12},
    "nbias_nunits": {"primitive": "mirror", "dev": "nfet_01v8", "ratio": [1, 8, 1, 1, 1, 1, 1, 1], "w": 5.5, "l": 16,
                     "stack": [1, 1, 1, 1, 1, 1, 2, 1], "dummies": True, "dummy_l": 0.165, "diode": True,
                     "sources": ["S", "S2", "S", "S", "S", "S", "S", "S"],
                     "cascode": [True, True, True, True, True, True, False, False], "cascode_l": 0.6},
    "nbias_punits": {"primitive": "mirror", "dev": "pfet_01v8", "ratio": [1] * 7, "w": 7.5, "l": 16,
                     "stack": [1] * 6 + [2], "dummies": True, "dummy_l": 0.165, "diode": True, "sources": "common",
                     "cascode": [True] * 6 + [False], "cascode_l": 0.6},
    "nbias_ndiode": {"primitive": "mirror", "dev": "nfet_01v8", "ratio": [1], "w": 0.5, "l": 9.5, "stack": [8],
                     "dummies": True, "dummy_l": 0.165, "diode": True, "sources": "common"},
    "mirror_moscap": {"primitive": "mirror", "dev": "nfet_01v8", "ratio": [4], "w": 5, "l": 10, "stack": [1],
                      "dummies": True, "dummy_l": 0.15, "diode": False, "sources": "common", "capacitor": True},
    "mirror_wide_fingers": {"primitive": "mirror", "dev": "pfet_01v8", "ratio": [1, 1], "w": 100, "l": 16,
                            "stack": [1, 1], "dummies": True, "dummy_l": 0.15, "diode": True, "sources": "common",
                            "fingers": 4},
}

# mirror keys compared when the request gives them
MIRROR_OPTIONS = ("dummy_l", "diode", "sources")

# A request without these keys wants a summary without them, because goalbias writes the cascode keys only for
# a cascoded branch, capacitor only when true and fingers only for a unit split into them.
MIRROR_ONLY_WHEN_SET = ("cascode", "cascode_l", "capacitor", "fingers")

# specs held against Magic's devices, told apart from the own area rows by name
MAGIC_SPECS = ("mirror_area", "mirror_area_1_8", "mirror_area_p_1_1", "mirror_area_short_dummies",
               "mirror_area_1_8_dummies", "mirror_area_p_1_1_dummies")
AREA_FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\.area_um2")

MAGIC_NAMES = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8": "sky130_fd_pr__pfet_01v8",
               "res_xhigh_po": "sky130_fd_pr__res_xhigh_po"}
RESISTOR_PREFIX = "sky130_fd_pr__res_"

FIGURES = ("gds_width", "gds_height", "gds_area", "box_width", "box_height", "box_area")
LINE_KEYS = ("cell", "device", "w", "l", "nf") + FIGURES
RESISTOR_KEYS = LINE_KEYS + ("ohms",)


class CompareError(Exception):
    """A comparison that cannot run. It fails and prints no table."""


@dataclass(frozen=True)
class Device:
    cell: str
    device: str
    w: float
    l: float
    nf: int

    # nf counts the legs of a resistor, which Magic joins into one snake
    @property
    def resistor(self):
        return self.device.startswith(RESISTOR_PREFIX)


@dataclass
class OwnRow:
    spec: str
    cell: str
    area: float
    width: float
    height: float
    limit: float

    @property
    def aspect(self):
        return self.width / self.height

    @property
    def margin(self):
        return self.limit - self.area

    @property
    def over(self):
        return self.area > self.limit


@dataclass
class Row:
    request: str
    area: float
    width: float
    height: float
    devices: int
    gds_area: float
    box_area: float
    note: str = ""

    @property
    def aspect(self):
        return self.width / self.height

    # Magic's box also covers the pwell that its nfet and resistor generators
    # paint around the guard ring, and sky130A writes pwell to GDS as text and
    # pins only, so the ratio is taken against the GDS bounding box.
    @property
    def ratio(self):
        return self.area / self.gds_area


def magic_devices(name, request, summary=None):
    """Magic's devices for one goalbias cell.

    A mirror takes one device for each branch and series gate, with one finger
    for each unit, and one more of length cascode_l for a cascoded branch. A MOS
    capacitor is drawn as the mirror it is built from. A resistor takes one
    snake of fold legs, each as long as the leg body in the goalbias summary.
    """
    if request["primitive"] == "resistor":
        if summary is None:
            raise CompareError(f"{name}: a resistor needs its summary for the leg length")
        model = f"{MAGIC_NAMES[request['dev']]}_{request['w']:.2f}".replace(".", "p")
        return [Device(name, model, float(request["w"]), float(summary["request"]["l"]), request["fold"])]

    ratio = request["ratio"]
    stacks = branch_stacks(name, request)
    cascodes = request.get("cascode") or [False] * len(ratio)
    if len(cascodes) != len(ratio):
        raise CompareError(f"{name}: {len(cascodes)} cascode flags for {len(ratio)} branches")
    if any(cascodes) and not positive(request.get("cascode_l")):
        raise CompareError(f"{name}: cascode_l = {request.get('cascode_l')!r} is not a positive number")

    # a unit of several fingers takes as many of Magic's fingers, each of the finger's width
    fingers = request.get("fingers", 1)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise CompareError(f"{name}: fingers = {fingers!r} is not a whole number of at least 1")
    model = MAGIC_NAMES[request["dev"]]
    w = float(request["w"]) / fingers
    devices = []
    for branch, (units, stack, cascode) in enumerate(zip(ratio, stacks, cascodes), 1):
        for gate in range(1, stack + 1):
            devices.append(Device(f"{name}_branch{branch}_gate{gate}", model, w, float(request["l"]),
                                  units * fingers))
        if cascode:
            devices.append(Device(f"{name}_branch{branch}_cascode", model, w, float(request["cascode_l"]),
                                  units * fingers))
    return devices


def branch_stacks(name, request):
    stack = request["stack"]
    if isinstance(stack, int):
        return [stack] * len(request["ratio"])
    if len(stack) != len(request["ratio"]):
        raise CompareError(f"{name}: {len(stack)} stacks for {len(request['ratio'])} branches")
    return list(stack)


# goalbias summaries

def read_cell(folder, name, request):
    try:
        summary = read_summary(os.path.join(folder, name + ".json"))
    except CheckError as error:
        raise CompareError(str(error)) from None

    # refuse a cell drawn from another request
    drawn = summary["request"]
    if not isinstance(drawn, dict):
        raise CompareError(f"{name}: summary request is not an object")
    for key, value in wanted_request(request).items():
        if drawn.get(key) != value:
            raise CompareError(f"{name}: summary request has {key} = {drawn.get(key)!r}, the comparison wants {value!r}")

    for key in ("area_um2", "width_um", "height_um"):
        if not positive(summary[key]):
            raise CompareError(f"{name}: summary {key} = {summary[key]!r} is not a positive number")

    # check the leg length that Magic is given
    if request["primitive"] == "resistor" and not positive(drawn.get("l")):
        raise CompareError(f"{name}: summary request l = {drawn.get('l')!r} is not a positive number")
    return summary


def wanted_request(request):
    if request["primitive"] == "resistor":
        return {"primitive": "resistor", "dev": request["dev"], "ohms": float(request["ohms"]),
                "w": float(request["w"]), "fold": request["fold"]}
    wanted = {"primitive": "mirror", "dev": request["dev"], "ratio": list(request["ratio"]), "w": float(request["w"]),
              "l": float(request["l"]), "stack": branch_stacks("request", request), "dummies": request["dummies"]}
    for key in MIRROR_OPTIONS:
        if key in request:
            wanted[key] = request[key]
    for key in MIRROR_ONLY_WHEN_SET:
        wanted[key] = request.get(key)
    if wanted["cascode_l"] is not None:
        wanted["cascode_l"] = float(wanted["cascode_l"])
    if "dummy_l" in wanted:
        wanted["dummy_l"] = float(wanted["dummy_l"])
    return wanted


# own area rows

def own_area_specs(path):
    """The (spec, cell, max) of every own area row in a signoff configuration."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except FileNotFoundError:
        raise CompareError(f"{path}: missing") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"{path}: unreadable ({error})") from None

    specs = config.get("spec", [])
    if not isinstance(specs, list):
        raise CompareError(f"{path}: spec is not a list of tables")
    rows = []
    for index, spec in enumerate(specs, 1):
        if not isinstance(spec, dict) or not isinstance(spec.get("name"), str) or \
                not isinstance(spec.get("figure"), str):
            raise CompareError(f"{path}: spec {index} has no name or figure")
        name, figure = spec["name"], spec["figure"]
        if not name.endswith("_area") or not figure.endswith(".area_um2") or name in MAGIC_SPECS:
            continue

        # read the cell and its limit
        match = AREA_FIGURE.fullmatch(figure)
        if match is None:
            raise CompareError(f"{path}: {name} has figure {figure!r}, not <cell>.area_um2")
        limit = spec.get("max")
        if not positive(limit):
            raise CompareError(f"{path}: {name} has max = {limit!r}, not a positive number")
        rows.append((name, match.group(1), float(limit)))

    if not rows:
        raise CompareError(f"{path}: no own area row")
    return rows


def own_area_rows(folder, specs):
    rows = []
    for spec, cell, limit in specs:
        try:
            summary = read_summary(os.path.join(folder, cell + ".json"))
        except CheckError as error:
            raise CompareError(f"{spec}: {error}") from None
        for key in ("area_um2", "width_um", "height_um"):
            if not positive(summary[key]):
                raise CompareError(f"{spec}: {cell} summary {key} = {summary[key]!r} is not a positive number")
        rows.append(OwnRow(spec=spec, cell=cell, area=summary["area_um2"], width=summary["width_um"],
                           height=summary["height_um"], limit=limit))
    return rows


def positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


# Magic run

def magic_rc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set")
    path = os.path.join(root, MAGIC_RC)
    if not os.path.isfile(path):
        raise CompareError(f"{path}: missing")
    return path


def run_magic(devices, folder, rcfile, magic="magic", script=SCRIPT):
    """Draw every device in one Magic process and return what it printed."""
    if shutil.which(magic) is None:
        raise CompareError(f"{magic}: not found on PATH")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)

    # write the device list
    with open(os.path.join(folder, "devices.txt"), "w") as handle:
        for device in devices:
            handle.write(f"{device.cell} {device.device} {device.w:g} {device.l:g} {device.nf}\n")

    # Run in the fresh run folder, because Magic's load picks up a .mag file of
    # the same name from the working folder. Closed stdin ends a stalled script.
    command = [magic, "-dnull", "-noconsole", "-rcfile", rcfile, os.path.abspath(script)]
    try:
        result = subprocess.run(command, cwd=folder, env=dict(os.environ, MAGIC_DEVICES_DIR=folder),
                                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=MAGIC_TIMEOUT_S)
    except OSError as error:
        raise CompareError(f"{magic}: cannot run ({error})") from None
    except subprocess.TimeoutExpired:
        raise CompareError(f"{magic}: no exit after {MAGIC_TIMEOUT_S} s") from None

    # keep the log beside the GDS
    log = os.path.join(folder, "magic.log")
    with open(log, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-5:])
        raise CompareError(f"{magic} exited with status {result.returncode} (log {log})\n{tail}")
    return result.stdout


def parse_line(line):
    fields = {}
    for token in line.split()[1:]:
        key, equals, value = token.partition("=")
        if not equals or key in fields:
            raise CompareError(f"garbled Magic line: {line!r}")
        fields[key] = value
    if set(fields) not in (set(LINE_KEYS), set(RESISTOR_KEYS)):
        raise CompareError(f"garbled Magic line: {line!r}")

    # check the figures
    try:
        figures = {key: float(fields[key]) for key in FIGURES + ("ohms",) if key in fields}
    except ValueError:
        raise CompareError(f"garbled Magic line: {line!r}") from None
    for key, value in figures.items():
        if not math.isfinite(value) or value <= 0:
            raise CompareError(f"Magic line has {key} = {fields[key]}: {line!r}")
    for prefix in ("gds", "box"):
        width, height, area = (figures[f"{prefix}_{key}"] for key in ("width", "height", "area"))
        if abs(area - width * height) > 1e-4 * (width + height):
            raise CompareError(f"Magic line has {prefix}_area {area} against {width} x {height}: {line!r}")
    return fields, figures


def parse_magic(text, devices):
    """Figures of every device, from the magic_device lines of a Magic run."""
    wanted = {device.cell: device for device in devices}
    measures = {}
    for line in text.splitlines():
        if line.split()[:1] != ["magic_device"]:
            continue
        fields, figures = parse_line(line)
        device = wanted.get(fields["cell"])
        if device is None:
            raise CompareError(f"Magic printed a cell that was not asked for: {line!r}")
        if fields["cell"] in measures:
            raise CompareError(f"Magic printed {fields['cell']} twice")

        # check that Magic drew what was asked
        try:
            drawn = (fields["device"], float(fields["w"]), float(fields["l"]), int(fields["nf"]))
        except ValueError:
            raise CompareError(f"garbled Magic line: {line!r}") from None
        if drawn != (device.device, device.w, device.l, device.nf):
            raise CompareError(f"Magic drew {drawn} for {device}")
        if ("ohms" in figures) != device.resistor:
            raise CompareError(f"Magic line {'lacks' if device.resistor else 'has'} ohms for {device.cell}: {line!r}")
        measures[device.cell] = figures

    if not measures:
        raise CompareError("Magic printed no parsable magic_device line")
    missing = [cell for cell in wanted if cell not in measures]
    if missing:
        raise CompareError(f"Magic printed no figure for {', '.join(missing)}")
    return measures


# table

def compare_rows(requests, summaries, measures):
    rows = []
    for name, request in requests.items():
        summary = summaries[name]
        devices = magic_devices(name, request, summary)
        cells = [device.cell for device in devices]
        note = resistor_note(name, request, devices[0], measures[name]) if request["primitive"] == "resistor" else ""
        rows.append(Row(request=name, area=summary["area_um2"], width=summary["width_um"],
                        height=summary["height_um"], devices=len(cells),
                        gds_area=sum(measures[cell]["gds_area"] for cell in cells),
                        box_area=sum(measures[cell]["box_area"] for cell in cells), note=note))
    return rows


def resistor_note(name, request, device, measure):
    return (f"{name}: Magic draws its {device.nf} legs of {device.l:g} um in series as one snake joined by "
            f"resistor poly turns, inside its guard ring and without dummy legs. Magic's estimate for the snake is "
            f"{measure['ohms'] / 1e6:.3f} MOhm against {request['ohms'] / 1e6:g} MOhm asked, because it divides by "
            f"the drawn {device.w:g} um width and not the kit model's effective width.")


def table(rows):
    heading = ("request", "goalbias um2", "W x H um", "W/H", "Magic devices", "Magic GDS um2", "Magic box um2",
               "goalbias/Magic GDS")
    lines = [(row.request, f"{row.area:.2f}", f"{row.width:.3f} x {row.height:.3f}", f"{row.aspect:.2f}",
              str(row.devices), f"{row.gds_area:.2f}", f"{row.box_area:.2f}", f"{row.ratio:.2f}")
             for row in rows]
    return layout_table(heading, lines)


def own_table(rows):
    heading = ("spec", "cell", "goalbias um2", "W x H um", "W/H", "max um2", "margin um2", "margin", "result")
    lines = [(row.spec, row.cell, f"{row.area:.2f}", f"{row.width:.3f} x {row.height:.3f}", f"{row.aspect:.2f}",
              f"{row.limit:g}", f"{row.margin:.2f}", f"{100 * row.margin / row.limit:.1f} %",
              "over" if row.over else "within")
             for row in rows]
    return layout_table(heading, lines, text_columns=2)


def layout_table(heading, lines, text_columns=1):
    widths = [max(len(line[column]) for line in [heading] + lines) for column in range(len(heading))]
    text = []
    for line in [heading] + lines:
        cells = [cell.ljust(width) if column < text_columns else cell.rjust(width)
                 for column, (cell, width) in enumerate(zip(line, widths))]
        text.append("  ".join(cells))
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m goalbias.compare",
                                     description="goalbias cell area against Magic's own devices")
    parser.add_argument("--primitives", default="build/primitives", help="folder of the goalbias summaries")
    parser.add_argument("--out", default="build/compare", help="folder that receives one run folder a run")
    parser.add_argument("--magic", default="magic", help="Magic command")
    parser.add_argument("--specs", default="signoff/primitives.toml", help="signoff configuration of the area limits")
    args = parser.parse_args(argv)

    try:
        # read the goalbias summaries
        print(f"compare: reading {len(REQUESTS)} summaries from {args.primitives}", flush=True)
        summaries = {name: read_cell(args.primitives, name, request) for name, request in REQUESTS.items()}

        # read the own area rows
        specs = own_area_specs(args.specs)
        print(f"compare: reading {len(specs)} own area rows from {args.specs}", flush=True)
        own_rows = own_area_rows(args.primitives, specs)

        # draw Magic's devices
        devices = [device for name, request in REQUESTS.items()
                   for device in magic_devices(name, request, summaries[name])]
        rcfile = magic_rc()
        os.makedirs(args.out, exist_ok=True)
        run = tempfile.mkdtemp(prefix="run_", dir=args.out)
        print(f"compare: drawing {len(devices)} Magic devices in {run}", flush=True)
        output = run_magic(devices, run, rcfile, magic=args.magic)
        measures = parse_magic(output, devices)
    except CompareError as error:
        print(f"compare: FAIL {error}", file=sys.stderr)
        return 1

    rows = compare_rows(REQUESTS, summaries, measures)
    print(table(rows))
    print("Magic GDS is the bounding box of the GDS that Magic wrote, and the ratio uses it. Magic box is Magic's "
          "own cell box, which also covers the pwell around the nfet and resistor guard rings.")
    for row in rows:
        if row.note:
            print(row.note)

    # print the own area rows
    print()
    print(own_table(own_rows))
    print(f"These cells are held to their own limits in {args.specs}, and the margin is the max less the area.")
    over = [row for row in own_rows if row.over]
    for row in over:
        print(f"compare: FAIL {row.spec}: {row.cell} is {row.area:.2f} um2, over its max of {row.limit:g} um2",
              file=sys.stderr)
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
