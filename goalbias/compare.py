# Area against Magic's own devices

import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile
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
}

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
    for each unit. A resistor takes one snake of fold legs, each as long as the
    leg body in the goalbias summary.
    """
    if request["primitive"] == "resistor":
        if summary is None:
            raise CompareError(f"{name}: a resistor needs its summary for the leg length")
        model = f"{MAGIC_NAMES[request['dev']]}_{request['w']:.2f}".replace(".", "p")
        return [Device(name, model, float(request["w"]), float(summary["request"]["l"]), request["fold"])]

    devices = []
    for branch, units in enumerate(request["ratio"], 1):
        for gate in range(1, request["stack"] + 1):
            devices.append(Device(f"{name}_branch{branch}_gate{gate}", MAGIC_NAMES[request["dev"]],
                                  float(request["w"]), float(request["l"]), units))
    return devices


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
    return {"primitive": "mirror", "dev": request["dev"], "ratio": list(request["ratio"]), "w": float(request["w"]),
            "l": float(request["l"]), "stack": [request["stack"]] * len(request["ratio"]), "dummies": request["dummies"]}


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
    widths = [max(len(line[column]) for line in [heading] + lines) for column in range(len(heading))]
    text = []
    for line in [heading] + lines:
        cells = [line[0].ljust(widths[0])] + [cell.rjust(width) for cell, width in zip(line[1:], widths[1:])]
        text.append("  ".join(cells))
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m goalbias.compare",
                                     description="goalbias cell area against Magic's own devices")
    parser.add_argument("--primitives", default="build/primitives", help="folder of the goalbias summaries")
    parser.add_argument("--out", default="build/compare", help="folder that receives one run folder a run")
    parser.add_argument("--magic", default="magic", help="Magic command")
    args = parser.parse_args(argv)

    try:
        # read the goalbias summaries
        print(f"compare: reading {len(REQUESTS)} summaries from {args.primitives}", flush=True)
        summaries = {name: read_cell(args.primitives, name, request) for name, request in REQUESTS.items()}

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
    return 0


if __name__ == "__main__":
    sys.exit(main())
