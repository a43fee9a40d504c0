# Model bins of the kit's 1.8 V fets

import math
import os
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

from .. import sim
from ..errors import CheckError

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
TEMPS_C = (-20.0, 27.0, 85.0)

# least distance from a bin edge, as a share of the size
# ngspice picks a bin by lmin <= L < lmax on sizes scaled to metres, so a size on an edge can land in either bin by
# rounding. The pfet bin of W 5 to 7 um has pclm = -0.561 + 3.93e-6 / Weff, which is negative just under 7 um, and
# the ff corner stops there with "Pclm is not positive".
MARGIN = 0.02

DEVICE = re.compile(r"^X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__[np]fet_01v8)"
                    r"\s+(?:W=(?P<w>\S+)\s+L=(?P<l>\S+)|L=(?P<l2>\S+)\s+W=(?P<w2>\S+))\s*$", re.I)


@dataclass(frozen=True)
class Bin:
    name: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float

    def holds(self, w, l):
        return self.wmin <= w < self.wmax and self.lmin <= l < self.lmax

    def margin(self, w, l):
        """Least distance of w and l from the bin's edges, as a share of each size."""
        return min(w / self.wmin - 1.0, 1.0 - w / self.wmax, l / self.lmin - 1.0, 1.0 - l / self.lmax)


def models_path():
    return os.path.join(sim.pdk_root(), "sky130A", "libs.tech", "combined", "continuous", "models_fet.spice")


def _number(text, key, source):
    match = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", text)
    if match is None:
        raise CheckError(f"{source}: a bin without {key}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise CheckError(f"{source}: {key} = {match.group(1)!r} is not a number") from None
    if not math.isfinite(value) or value <= 0.0:
        raise CheckError(f"{source}: {key} = {match.group(1)} is not a size")
    return value


def read_bins(kind, path=None):
    """The bins of one device kind, in um, from the kit's model file."""
    if kind not in MODELS:
        raise CheckError(f"device {kind!r} is not one of {', '.join(MODELS)}")
    path = path or models_path()
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError:
        raise CheckError(f"{path}: missing") from None
    start = re.search(rf"^\.subckt\s+{MODELS[kind]}\s", text, re.M)
    if start is None:
        raise CheckError(f"{path}: no subcircuit {MODELS[kind]}")
    end = text.find("\n.ends", start.end())
    body = text[start.end():end if end >= 0 else len(text)]

    # one .model card a bin, with its continuation lines
    bins = []
    for card in re.split(r"^\.model\s+", body, flags=re.M)[1:]:
        name = card.split()[0]
        head = "\n".join(card.splitlines()[:4])
        sizes = [_number(head, key, f"{path}: {name}") * 1e6 for key in ("lmin", "lmax", "wmin", "wmax")]
        bins.append(Bin(name, *sizes))
    if not bins:
        raise CheckError(f"{path}: no bins under {MODELS[kind]}")
    return bins


def find(kind, w, l, bins=None):
    """The bin that holds a device, and its margin; fails when no bin does."""
    bins = bins if bins is not None else read_bins(kind)
    holding = [entry for entry in bins if entry.holds(w, l)]
    if len(holding) != 1:
        raise CheckError(f"{kind} W = {w:g} um, L = {l:g} um lies in {len(holding)} of the kit's bins, 1 expected")
    return holding[0], holding[0].margin(w, l)


def edge_problems(devices, bins=None, margin=MARGIN):
    """Problems of devices given as (kind, w, l) that lie within margin of a bin edge."""
    problems = []
    tables = dict(bins or {})
    for kind, w, l in devices:
        if kind not in tables:
            tables[kind] = read_bins(kind)
        table = tables[kind]
        try:
            found, share = find(kind, w, l, table)
        except CheckError as error:
            problems.append(str(error))
            continue
        if share < margin:
            problems.append(f"{kind} W = {w:g} um, L = {l:g} um lies {100 * share:.2f} % from an edge of bin "
                            f"{found.name} (W {found.wmin:g} to {found.wmax:g} um, L {found.lmin:g} to "
                            f"{found.lmax:g} um), under {100 * margin:g} %")
    return problems


def geometries(schematic_text):
    """Distinct (kind, w, l) of the fets of a schematic, in order of first use."""
    found = []
    for line in schematic_text.splitlines():
        if not line.startswith("X") or "fet_01v8" not in line:
            continue
        match = DEVICE.match(line)
        if match is None:
            raise CheckError(f"cannot read the device line {line!r}")
        kind = "nfet" if "nfet" in match.group(1) else "pfet"
        try:
            entry = (kind, float(match.group("w") or match.group("w2")), float(match.group("l") or match.group("l2")))
        except ValueError:
            raise CheckError(f"cannot read the sizes of {line!r}") from None
        if entry not in found:
            found.append(entry)
    if not found:
        raise CheckError("the schematic holds no fet")
    return found


def deck(devices):
    """Every geometry biased on: nfets from VSS with 0.6 V on the gate, pfets from VDD with 0.6 V below it."""
    lines = ["every device geometry of the block in an operating point", ".include header.spice",
             "Vdd vdd 0 1.8", "Vgn gn 0 0.6", "Vgp gp 0 1.2"]
    for index, (kind, w, l) in enumerate(devices):
        if kind == "nfet":
            lines += [f"Vd{index} d{index} 0 0.9", f"X{index} d{index} gn 0 0 {MODELS[kind]} W={w:g} L={l:g}"]
        else:
            lines += [f"Vd{index} vdd d{index} 0.9", f"X{index} d{index} gp vdd vdd {MODELS[kind]} W={w:g} L={l:g}"]
    lines += [".control", "op"]
    lines += [f"let drain = abs(i(vd{index}))\necho \"id = $&drain\"" for index in range(len(devices))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _point(arguments):
    devices, corner, temp_c, folder = arguments
    at = sim.corner(corner, temp_c)
    run = os.path.join(folder, f"{corner}_{temp_c:g}")
    try:
        output = sim.run(run, deck(devices), {"header.spice": sim.header(at)}, timeout=120)
        sim.figures(output, "id", len(devices), source=os.path.join(run, "ngspice.out"))
    except CheckError as error:
        return f"{corner}, {temp_c:g} C: {error}"
    return None


def points():
    return [(corner, temp) for corner in sim.CORNERS for temp in TEMPS_C]


def simulate(devices, folder=os.path.join("build", "geometry"), jobs=None):
    """Problems of an operating point of every geometry at every corner and temperature."""
    work = [(devices, corner, temp, folder) for corner, temp in points()]
    with ProcessPoolExecutor(jobs or min(len(work), os.cpu_count() or 1)) as pool:
        return [problem for problem in pool.map(_point, work) if problem]
