# Area against Magic's own devices

import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass

from .checks.common import CheckError, read_summary

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "magic_devices.tcl")
MAGIC_RC = os.path.join("sky130A", "libs.tech", "magic", "sky130A.magicrc")
MAGIC_TIMEOUT_S = 300

# goalbias cell and the mirror request it was drawn from
REQUESTS = {
    "mirror_1_1_3": {"dev": "nfet_01v8", "ratio": [1, 1, 3], "w": 1, "l": 4, "stack": 2},
    "mirror_1_8_bare": {"dev": "nfet_01v8", "ratio": [1, 8], "w": 2, "l": 8, "stack": 1},
    "mirror_p_1_1_bare": {"dev": "pfet_01v8", "ratio": [1, 1], "w": 2, "l": 8, "stack": 1},
}

MAGIC_NAMES = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8": "sky130_fd_pr__pfet_01v8"}

FIGURES = ("gds_width", "gds_height", "gds_area", "box_width", "box_height", "box_area")
LINE_KEYS = ("cell", "device", "w", "l", "nf") + FIGURES


class CompareError(Exception):
    """A comparison that cannot run. It fails and prints no table."""


@dataclass(frozen=True)
class Device:
    cell: str
    device: str
    w: float
    l: float
    nf: int


@dataclass
class Row:
    request: str
    area: float
    width: float
    height: float
    devices: int
    gds_area: float
    box_area: float

    @property
    def aspect(self):
        return self.width / self.height

    # Magic's box also covers the pwell that its nfet generator paints around
    # the tap ring, and sky130A writes pwell to GDS as text and pins only, so
    # the ratio is taken against the GDS bounding box.
    @property
    def ratio(self):
        return self.area / self.gds_area


def magic_devices(name, request):
    """One Magic device for each branch and series gate, with one finger for each unit."""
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
    wanted = {"dev": request["dev"], "ratio": list(request["ratio"]), "w": float(request["w"]),
              "l": float(request["l"]), "stack": [request["stack"]] * len(request["ratio"])}
    for key, value in wanted.items():
        if drawn.get(key) != value:
            raise CompareError(f"{name}: summary request has {key} = {drawn.get(key)!r}, the comparison wants {value!r}")

    for key in ("area_um2", "width_um", "height_um"):
        value = summary[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise CompareError(f"{name}: summary {key} = {value!r} is not a positive number")
    return summary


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
    if set(fields) != set(LINE_KEYS):
        raise CompareError(f"garbled Magic line: {line!r}")

    # check the figures
    try:
        figures = {key: float(fields[key]) for key in FIGURES}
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
        cells = [device.cell for device in magic_devices(name, request)]
        rows.append(Row(request=name, area=summary["area_um2"], width=summary["width_um"],
                        height=summary["height_um"], devices=len(cells),
                        gds_area=sum(measures[cell]["gds_area"] for cell in cells),
                        box_area=sum(measures[cell]["box_area"] for cell in cells)))
    return rows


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
                                     description="goalbias mirror area against Magic's own devices")
    parser.add_argument("--primitives", default="build/primitives", help="folder of the goalbias summaries")
    parser.add_argument("--out", default="build/compare", help="folder that receives one run folder a run")
    parser.add_argument("--magic", default="magic", help="Magic command")
    args = parser.parse_args(argv)

    try:
        # read the goalbias summaries
        print(f"compare: reading {len(REQUESTS)} summaries from {args.primitives}", flush=True)
        summaries = {name: read_cell(args.primitives, name, request) for name, request in REQUESTS.items()}

        # draw Magic's devices
        devices = [device for name, request in REQUESTS.items() for device in magic_devices(name, request)]
        rcfile = magic_rc()
        os.makedirs(args.out, exist_ok=True)
        run = tempfile.mkdtemp(prefix="run_", dir=args.out)
        print(f"compare: drawing {len(devices)} Magic devices in {run}", flush=True)
        output = run_magic(devices, run, rcfile, magic=args.magic)
        measures = parse_magic(output, devices)
    except CompareError as error:
        print(f"compare: FAIL {error}", file=sys.stderr)
        return 1

    print(table(compare_rows(REQUESTS, summaries, measures)))
    print("Magic GDS is the bounding box of the GDS that Magic wrote, and the ratio uses it. Magic box is Magic's "
          "own cell box, which also covers the nfet's pwell.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
