# Length of diffusion of drawn gates

import argparse
import hashlib
import os
import re
import statistics
import sys
from dataclasses import dataclass

from .checks.common import read_gds, read_summary, read_text, region
from .errors import CheckError
from .tech import GRID

TOLERANCE = GRID + 1e-9
SOURCE = re.compile(r"S\d*")
CASCODE = "C"
ACTIVE = re.compile(r"G\d*|C")


@dataclass(frozen=True)
class Gate:
    box: tuple  # x0, y0, x1, y1 in um
    sa: float
    sb: float


@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict
    line: int


def _um(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _where(box):
    return f"({_um(box[0])}, {_um(box[1])})"


# layout

def measure(gds_path, cell_name):
    """Every gate of a cell, with its distances to the ends of its diffusion island."""
    import klayout.db as db

    layout, cell = read_gds(gds_path, cell_name)
    scale = layout.dbu
    diff = region(layout, cell, "diff")
    poly = region(layout, cell, "poly")
    channels = (poly & diff).merged()
    if channels.is_empty():
        raise CheckError(f"{gds_path}: no gate (poly over diff) in {cell_name}")

    span = diff.bbox()
    gates = []
    for polygon in channels.each():
        box = polygon.bbox()
        where = f"{gds_path}: gate at {_where([box.left * scale, box.bottom * scale])}"
        if not polygon.is_box():
            raise CheckError(f"{where} is not a rectangle")

        # check that the poly crosses the island top to bottom
        above = db.Region(db.Box(box.left, box.top, box.right, box.top + 1)) & diff
        below = db.Region(db.Box(box.left, box.bottom - 1, box.right, box.bottom)) & diff
        if not above.is_empty() or not below.is_empty():
            raise CheckError(f"{where} does not cross its diffusion top to bottom (poly along x is not read)")

        # find the island piece in the gate's row band
        band = (diff & db.Region(db.Box(span.left, box.bottom, span.right, box.top))).merged()
        pieces = list(band.interacting(db.Region(box)).each())
        if len(pieces) != 1:
            raise CheckError(f"{where} lies on {len(pieces)} diffusion pieces")
        island = pieces[0].bbox()
        if island.left >= box.left or island.right <= box.right:
            raise CheckError(f"{where} has no diffusion on one side along x")

        gates.append(Gate(box=tuple(round(value * scale, 6) for value in (box.left, box.bottom, box.right, box.top)),
                          sa=round((box.left - island.left) * scale, 6),
                          sb=round((island.right - box.right) * scale, 6)))
    gates.sort(key=lambda gate: (gate.box[1], gate.box[0]))
    return gates


# netlist

def read_netlist(text, source="netlist"):
    """Ports and transistor calls of one subcircuit written from the request."""
    ports = None
    devices = []
    for number, raw in enumerate(text.splitlines()):
        words = raw.split()
        where = f"{source} line {number + 1}"
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None or len(words) < 3:
                raise CheckError(f"{where}: cannot read {raw.strip()!r}")
            ports = words[2:]
        elif head in (".ends", ".end"):
            continue
        elif head.startswith("x") and len(head) > 1:
            devices.append(_device(words, number, where, raw))
        else:
            raise CheckError(f"{where}: cannot read {raw.strip()!r}")
    if ports is None:
        raise CheckError(f"{source}: no .subckt line")
    if not devices:
        raise CheckError(f"{source}: no transistor")
    return ports, devices


def _device(words, number, where, raw):
    positional = []
    params = {}
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if not equals:
            if params:
                raise CheckError(f"{where}: cannot read {raw.strip()!r}")
            positional.append(word)
        elif not key or not value:
            raise CheckError(f"{where}: cannot read the parameter {word!r}")
        else:
            params[key.lower()] = value
    if len(positional) != 5:
        raise CheckError(f"{where}: a transistor call needs four nets and a model, read {raw.strip()!r}")
    return Device(name=words[0][1:], nets=positional[:4], model=positional[4], params=params, line=number)


def _same_box(first, second):
    return all(abs(a - b) <= TOLERANCE for a, b in zip(first, second))


def match(devices, positions, gates):
    """The measured gate of each device, by its recorded gate box."""
    found = {}
    owner = {}
    for device in devices:
        if device.name not in positions:
            raise CheckError(f"{device.name}: no gate box recorded")
        box = positions[device.name]
        hits = [index for index, gate in enumerate(gates) if _same_box(gate.box, box)]
        if not hits:
            raise CheckError(f"{device.name}: no gate drawn at {list(box)}")
        if len(hits) > 1:
            raise CheckError(f"{device.name}: {len(hits)} gates drawn at {list(box)}")
        index = hits[0]
        if index in owner:
            raise CheckError(f"{device.name} and {owner[index]} both match the gate at {_where(gates[index].box)}")
        owner[index] = device.name
        found[device.name] = gates[index]

    # refuse drawn gates that no device claims, and boxes of no device
    spare = [_where(gate.box) for index, gate in enumerate(gates) if index not in owner]
    if spare:
        raise CheckError(f"{len(spare)} drawn gates match no device, first at {spare[0]}")
    names = {device.name for device in devices}
    stale = sorted(set(positions) - names)
    if stale:
        raise CheckError(f"gate boxes recorded for devices not in the netlist: {', '.join(stale)}")
    return found


def annotate(spice_text, positions, gates):
    """The netlist with sa and sb added to each transistor from its drawn gate."""
    _, devices = read_netlist(spice_text)
    return _annotated(spice_text, devices, match(devices, positions, gates))


def _annotated(spice_text, devices, found):
    lines = spice_text.splitlines()

    # sa and sb go out in um without a suffix. The kit's .option scale=1.0u multiplies them
    # like l and w (ngspice reports sa=0.285 as 2.85e-07, and sa=sb=3 leaves the current unchanged).
    for device in devices:
        if "sa" in device.params or "sb" in device.params:
            raise CheckError(f"X{device.name} already carries sa or sb")
        gate = found[device.name]
        lines[device.line] = f"{lines[device.line].rstrip()} sa={_um(gate.sa)} sb={_um(gate.sb)}"
    return "\n".join(lines) + "\n"


# extracted netlist

def _labels(ports, devices):
    """A label for each device that depends only on the circuit around it.

    Labels are refined from the device kind and the port names outwards, so the same
    device in two netlists that match (the request and its extraction) gets the same label.
    """
    def digest(value):
        return hashlib.sha1(repr(value).encode()).hexdigest()[:16]

    ports = set(ports)
    nets = {net for device in devices for net in device.nets}
    net_label = {net: digest(("port", net)) if net in ports else digest("net") for net in nets}
    size = {device.name: digest((device.model, round(_size(device, "w"), 3), round(_size(device, "l"), 3)))
            for device in devices}
    device_label = dict(size)
    for _ in range(len(devices) + 1):
        device_label = {device.name: digest((size[device.name], net_label[device.nets[1]], net_label[device.nets[3]],
                                             sorted([net_label[device.nets[0]], net_label[device.nets[2]]])))
                        for device in devices}
        touching = {net: [] for net in nets}
        for device in devices:
            for role, net in zip(("sd", "g", "sd", "b"), device.nets):
                touching[net].append((role, device_label[device.name]))
        net_label = {net: net_label[net] if net in ports else digest(sorted(touching[net])) for net in nets}
    return device_label


def _size(device, key):
    value = device.params.get(key)
    if value is None:
        raise CheckError(f"X{device.name}: no {key}")
    try:
        return float(value)
    except ValueError:
        raise CheckError(f"X{device.name}: cannot read {key} = {value!r}") from None


def transfer(extracted_text, annotated_text, source="extracted netlist"):
    """The extracted netlist with each transistor's sa and sb taken from its twin in the annotated request.

    A twin is found by the circuit around it. Twins that the circuit cannot tell apart must
    carry the same sa and sb, taken as an unordered pair, else the transfer fails. The pair is
    written smaller first, because the kit's stress terms take sa and sb alike.
    """
    kept = []
    for raw in extracted_text.splitlines():
        head = raw.split()[0].lower() if raw.split() else ""
        if head.startswith("c") or head.startswith("r"):
            continue
        kept.append(raw)
    ports, extracted = read_netlist("\n".join(kept), source)
    request_ports, request = read_netlist(annotated_text, "annotated netlist")
    if sorted(ports) != sorted(request_ports):
        raise CheckError(f"{source}: ports {' '.join(ports)}, the request has {' '.join(request_ports)}")
    if len(extracted) != len(request):
        raise CheckError(f"{source}: {len(extracted)} transistors, the request has {len(request)}")

    pairs = {}
    for device, label in zip(request, _labels(request_ports, request).values()):
        pair = tuple(sorted((_size(device, "sa"), _size(device, "sb"))))
        pairs.setdefault(label, set()).add(pair)
    lines = extracted_text.splitlines()
    offset = {index: number for index, number in enumerate(
        number for number, raw in enumerate(lines) if raw.split() and raw.split()[0].lower().startswith("x"))}
    for index, (device, label) in enumerate(zip(extracted, _labels(ports, extracted).values())):
        found = pairs.get(label)
        if not found:
            raise CheckError(f"X{device.name}: no twin in the request")
        if len(found) > 1:
            raise CheckError(f"X{device.name}: twins in the request differ in sa and sb ({sorted(found)})")
        if "sa" in device.params or "sb" in device.params:
            raise CheckError(f"X{device.name} already carries sa or sb")
        sa, sb = next(iter(found))
        number = offset[index]
        lines[number] = f"{lines[number].rstrip()} sa={_um(sa)} sb={_um(sb)}"
    return "\n".join(lines) + "\n"


# same surroundings

def _stack_places(devices, ports):
    """Each active gate's place in its stack, and whether the cell is a MOS capacitor.

    A place counts the gates from the device to a source port and to a drain port along its
    stack, cascode gates included. A MOS capacitor has both ends of every unit on a source port
    and no drain port, so its stacks have no direction, and the netlist cannot tell the gates
    of one unit apart. Its capacitance is the sum over the gates in any order, so the gates of
    each unit are ranked by their unordered sa and sb, and a gate's place is its rank and the
    count of gates after it in the unit.
    """
    ports = set(ports)
    named = {device["name"]: device for device in devices}
    by_net = {}
    for device in devices:
        drain, _, source = device["nets"][:3]
        for net in {drain, source} - ports:
            by_net.setdefault(net, []).append(device["name"])

    def hops(is_end):
        distance = {}
        frontier = [device["name"] for device in devices
                    if any(net in ports and is_end(net) for net in (device["nets"][0], device["nets"][2]))]
        step = 0
        while frontier:
            following = []
            for name in frontier:
                if name in distance:
                    continue
                distance[name] = step
                drain, _, source = named[name]["nets"][:3]
                for net in {drain, source} - ports:
                    following += by_net[net]
            frontier = following
            step += 1
        return distance

    ends = {net for device in devices for net in (device["nets"][0], device["nets"][2]) if net in ports}
    to_source = hops(lambda net: SOURCE.fullmatch(net) is not None)
    if ends and all(SOURCE.fullmatch(net) for net in ends):
        return _capacitor_places(named, by_net, to_source), True

    to_drain = hops(lambda net: SOURCE.fullmatch(net) is None)
    places = {}
    for name in named:
        if name not in to_source or name not in to_drain:
            raise CheckError(f"{name}: not in a stack from a source port to a drain port")
        places[name] = (to_source[name], to_drain[name])
    return places, False


def _capacitor_places(named, by_net, to_source):
    """Rank of each gate in its capacitor unit by unordered sa and sb, and the gates after it."""
    places = {}
    for name in sorted(named, key=_natural):
        if name not in to_source:
            raise CheckError(f"{name}: not in a stack between source ports")
        if name in places:
            continue

        # gather the unit through its inner nodes
        unit = {name}
        frontier = [name]
        while frontier:
            drain, _, source = named[frontier.pop()]["nets"][:3]
            for net in (drain, source):
                for other in by_net.get(net, []):
                    if other not in unit:
                        unit.add(other)
                        frontier.append(other)
        ranked = sorted(unit, key=lambda member: (_pair(named[member]), _natural(member)))
        for rank, member in enumerate(ranked):
            places[member] = (rank, len(ranked) - 1 - rank)
    return places


def _pair(entry):
    return tuple(sorted((entry["sa"], entry["sb"])))


def compare_branches(gates_with_nets, ports):
    """Active gates (on G, G1, G2 or the cascode net C) whose unordered sa and sb differ from the others at their place.

    Each entry holds name, nets (drain, gate, source, body), sa and sb. The gates of one stack always
    sit at different distances from the island ends, so only gates at the same place are compared.
    Cascode gates are compared with cascode gates alone, so a cascoded unit's gate on G and an
    uncascoded stack's gate on G at the same place are compared with each other, never with a cascode.
    """
    active = [entry for entry in gates_with_nets if ACTIVE.fullmatch(entry["nets"][1])]
    if not active:
        raise CheckError("no active gate (gate net G, G1, G2 or C)")
    places, capacitor = _stack_places(active, ports)

    # group by stack place and by cascode or not
    groups = {}
    for entry in active:
        cascode = entry["nets"][1] == CASCODE
        groups.setdefault((places[entry["name"]], cascode), []).append(entry)

    # compare with the lower median pair, so the verdict does not depend on the order given
    problems = []
    for (place, cascode), entries in sorted(groups.items()):
        pairs = {entry["name"]: _pair(entry) for entry in entries}
        near, far = statistics.median_low(pairs.values())
        if capacitor:
            where = f"gates of rank {place[0] + 1} of {sum(place) + 1} by sa and sb in their capacitor units"
        else:
            kind = "cascode gates" if cascode else "gates"
            where = f"{kind} at place {place[0] + 1} of {sum(place) + 1} from the source"
        for name in sorted(pairs, key=_natural):
            low, high = pairs[name]
            if abs(low - near) > TOLERANCE or abs(high - far) > TOLERANCE:
                problems.append(f"{name}: sa/sb {_um(low)}/{_um(high)} um against {_um(near)}/{_um(far)} um, the median "
                                f"of the {where}")
    return problems


def _natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


# command

def _positions(summary, path):
    if "gates" not in summary:
        raise CheckError(f"{path}: no gates")
    positions = summary["gates"]
    if not isinstance(positions, dict):
        raise CheckError(f"{path}: gates is not an object")
    for name, box in positions.items():
        if not (isinstance(box, list) and len(box) == 4 and all(isinstance(v, (int, float)) for v in box)):
            raise CheckError(f"{path}: gate box of {name} is not [x0, y0, x1, y1]")
    return positions


def run(cell, folder, output):
    stem = os.path.join(folder, cell)
    positions = _positions(read_summary(stem + ".json"), stem + ".json")
    gates = measure(stem + ".gds", cell)
    text = read_text(stem + ".spice")

    ports, devices = read_netlist(text, stem + ".spice")
    found = match(devices, positions, gates)
    annotated = _annotated(text, devices, found)
    folder_out = os.path.dirname(output)
    if folder_out:
        os.makedirs(folder_out, exist_ok=True)
    with open(output, "w") as handle:
        handle.write(annotated)
    print(f"wrote {output}")

    # report active gates
    entries = []
    for device in devices:
        gate = found[device.name]
        entries.append({"name": device.name, "nets": device.nets, "sa": gate.sa, "sb": gate.sb})
        if ACTIVE.fullmatch(device.nets[1]):
            print(f"{cell}: {device.name} sa = {_um(gate.sa)} sb = {_um(gate.sb)}")
    return compare_branches(entries, ports)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m goalbias.lod",
                                     description="add each gate's drawn sa and sb to a cell's netlist")
    parser.add_argument("cell")
    parser.add_argument("--dir", default="build/primitives", help="folder of the written views")
    parser.add_argument("-o", "--output", default=None, help="annotated netlist (build/lod/CELL.spice)")
    args = parser.parse_args(argv)
    output = args.output or os.path.join("build", "lod", args.cell + ".spice")

    try:
        problems = run(args.cell, args.dir, output)
    except CheckError as error:
        print(f"{args.cell}: cannot run: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"{args.cell}: FAIL {problem}")
    print(f"lod {args.cell}: {'surroundings differ' if problems else 'same surroundings'}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
