# Extracted sizes against the request

import os
import re

from ..errors import CheckError
from .common import joined_lines, read_summary

TOLERANCE = 0.01
SUFFIX = {"": 1.0, "u": 1.0}
MODELS = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8": "sky130_fd_pr__pfet_01v8"}
PRIMITIVES = ("mim", "mirror", "pair", "pnp", "resistor", "ring")
PNP = re.compile(r"sky130_fd_pr__pnp_05v5_W(0p68|3p40)L\1")
MIM = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR = re.compile(r"sky130_fd_pr__res_xhigh_po_(0p35|0p69|1p41|2p85|5p73)")
CASCODE = "C"
SOURCE = re.compile(r"S\d*")


def _number(text, where):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match or match.group(2).lower() not in SUFFIX:
        raise CheckError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2).lower()]


def parse(text, source="netlist"):
    """Ports and transistors of one flat subcircuit."""
    lines = joined_lines(text)
    ports = None
    devices = []
    ended = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        where = f"{source} line {number}"
        if head == ".subckt":
            if len(words) < 2:
                raise CheckError(f"{where}: .subckt without a name")
            ports = words[2:]
        elif head == ".ends":
            ended = True
        elif head.startswith("x") and ports is not None:
            params = {}
            positional = []
            for word in words[1:]:
                if "=" in word:
                    key, _, value = word.partition("=")
                    params[key.lower()] = value
                else:
                    positional.append(word)
            if len(positional) < 2:
                raise CheckError(f"{where}: cannot read the device {line.strip()!r}")
            model = positional[-1]
            if PNP.fullmatch(model):
                if len(positional) != 4 or params:
                    raise CheckError(f"{where}: pnp without exactly collector, base and emitter")
                devices.append({"name": words[0], "nets": positional[:3], "model": model, "kind": "pnp"})
                continue
            if model == MIM:
                if len(positional) != 3 or "w" not in params or "l" not in params:
                    raise CheckError(f"{where}: capacitor without two plates, w and l")
                devices.append({"name": words[0], "nets": positional[:2], "model": model, "kind": "capacitor",
                                "w": _number(params["w"], where), "l": _number(params["l"], where)})
                continue
            resistor = RESISTOR.fullmatch(model)
            if resistor:
                # the kit names each res_xhigh_po width in the model, and Magic writes l alone
                if len(positional) != 4 or "l" not in params:
                    raise CheckError(f"{where}: resistor without three nets and l")
                width = float(resistor.group(1).replace("p", "."))
                if "w" in params and abs(_number(params["w"], where) - width) > 1e-9:
                    raise CheckError(f"{where}: w = {params['w']} on a {model}")
                devices.append({"name": words[0], "nets": positional[:3], "model": model, "kind": "resistor",
                                "w": width, "l": _number(params["l"], where)})
                continue
            if model not in MODELS.values():
                raise CheckError(f"{where}: unknown device {model}")
            if len(positional) != 5 or "w" not in params or "l" not in params:
                raise CheckError(f"{where}: transistor without four nets, w and l")
            devices.append({"name": words[0], "nets": positional[:4], "model": model, "kind": "transistor",
                            "w": _number(params["w"], where), "l": _number(params["l"], where)})
        elif ports is not None and _wiring(words):
            continue
        elif head.startswith("."):
            continue
        elif ports is not None:
            raise CheckError(f"{where}: unknown device line {line.strip()!r}")
    if ports is None or not ended:
        raise CheckError(f"{source}: no complete .subckt")
    return {"ports": ports, "devices": devices}


def _wiring(words):
    """Wiring capacitance and the substrate ties that signoff extract writes; never a device."""
    name = words[0].lower()
    if name.startswith("cw") and len(words) == 4:
        return True
    return name.startswith("r") and len(words) == 4 and "untied_substrate" in words[1:3]


def walks(netlist, start, gates):
    """Series chains of transistors gated by one of gates that leave the net start.

    Each chain holds its device names, its gate nets from start on, and the port it ends on,
    None where it forks or stops on an inner net. A device with both ends on start is a chain
    of its own that ends on start.
    """
    ports = set(netlist["ports"])
    by_net = {}
    for device in netlist["devices"]:
        drain, _, source, _ = device["nets"]
        for net in {drain, source}:
            by_net.setdefault(net, []).append(device)
    found = []
    for first in by_net.get(start, []):
        drain, gate, source, _ = first["nets"]
        if gate not in gates:
            continue
        names = [first["name"]]
        nets = [gate]
        net = source if drain == start else drain
        while net not in ports:
            # a dummy gate may sit on a folded stack's inner node, so follow the branch's own gates only
            following = [d for d in by_net.get(net, []) if d["name"] not in names and d["nets"][1] in gates]
            if len(following) != 1:
                net = None
                break
            d, gate, s, _ = following[0]["nets"]
            names.append(following[0]["name"])
            nets.append(gate)
            net = s if d == net else d
        found.append({"names": names, "gates": nets, "end": net})
    return found


def _cascodes(request, count):
    """The cascode flag of each branch, false for each when the request holds none."""
    flags = request.get("cascode", [False] * count)
    if not (isinstance(flags, list) and len(flags) == count and all(isinstance(flag, bool) for flag in flags)):
        raise CheckError(f"the request's cascode {flags!r} is not a list of {count} true or false")
    return flags


def _sources(request, count):
    """The source net of each branch, from common, separate or a list of nets."""
    sources = request.get("sources", "common")
    if sources == "common":
        return ["S"] * count
    if sources == "separate":
        return [f"S{index + 1}" for index in range(count)]
    if not (isinstance(sources, list) and len(sources) == count
            and all(isinstance(net, str) and SOURCE.fullmatch(net) for net in sources)):
        raise CheckError(f"the request's sources {sources!r} is not common, separate or a list of {count} source nets")
    return sources


def _fingers(request):
    """Parallel fingers of every unit, 1 when the request holds none."""
    fingers = request.get("fingers", 1)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise CheckError(f"the request's fingers {fingers!r} is not a whole number of at least 1")
    return fingers


def expected(request):
    """Model, sizes, and each branch's drain, source, gate, units, stack and cascode, from a mirror or pair request.

    A unit of several fingers is that many parallel chains of the finger's width, so a branch counts its fingers.
    """
    model = MODELS[request["dev"]]
    stacks = request["stack"]
    fingers = _fingers(request)
    branches = []
    cascode_l = None
    if request["primitive"] == "mirror":
        count = len(request["ratio"])
        cascodes = _cascodes(request, count)
        sources = _sources(request, count)
        capacitor = request.get("capacitor") is True
        if capacitor and (count != 1 or request.get("diode") or any(cascodes)):
            raise CheckError("the request asks for a MOS capacitor with more than one branch, a diode or a cascode")
        for index, (units, stack) in enumerate(zip(request["ratio"], stacks)):
            if capacitor:
                drain = sources[index]
            else:
                drain = "G" if index == 0 and request["diode"] else f"D{index + 1}"
            branches.append({"drain": drain, "source": sources[index], "gate": "G", "units": units * fingers,
                             "stack": stack, "cascode": cascodes[index], "capacitor": capacitor})
        if any(cascodes):
            cascode_l = request.get("cascode_l")
    else:
        for index, (units, stack) in enumerate(zip(request["units"], stacks)):
            branches.append({"drain": f"D{index + 1}", "source": None, "gate": f"G{index + 1}",
                             "units": units * fingers, "stack": stack, "cascode": False, "capacitor": False})
    gates = {}
    for branch in branches:
        gates[branch["gate"]] = gates.get(branch["gate"], 0) + branch["units"] * branch["stack"]
    for branch in branches:
        if branch["cascode"]:
            gates[CASCODE] = gates.get(CASCODE, 0) + branch["units"]
    return {"model": model, "w": request["w"] / fingers, "l": request["l"], "branches": branches, "gates": gates,
            "fingers": fingers, "unit_w": request["w"],
            "dummy_l": request.get("dummy_l"), "cascode_l": cascode_l}


def _length(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def compare(request, netlist, tolerance=TOLERANCE):
    """Problems and report lines for one cell."""
    problems = []
    lines = []
    devices = netlist["devices"]
    primitive = request.get("primitive")
    if primitive not in PRIMITIVES:
        return [f"the request's primitive {primitive!r} is not one of {', '.join(PRIMITIVES)}"], lines
    if primitive == "ring":
        if devices:
            problems.append(f"{len(devices)} devices where the request has none")
        else:
            lines.append("no devices requested, none extracted")
        return problems, lines
    if primitive == "resistor":
        return compare_resistor(request, netlist, tolerance)
    if primitive == "mim":
        return compare_mim(request, netlist, tolerance)
    if primitive == "pnp":
        return compare_pnp(request, netlist)
    wrong = _kinds(devices, "transistor", primitive)
    if wrong:
        return [wrong], lines

    want = expected(request)
    for device in devices:
        if device["model"] != want["model"]:
            problems.append(f"{device['name']}: {device['model']}, {want['model']} requested")

    # cascode gates are never dummies, even where none were requested
    cascoded = CASCODE in want["gates"]
    own = set(want["gates"]) | ({CASCODE} if primitive == "mirror" else set())
    active = [device for device in devices if device["nets"][1] in want["gates"] and device["nets"][1] != CASCODE]
    cascodes = [device for device in devices if device["nets"][1] == CASCODE and primitive == "mirror"]
    dummies = [device for device in devices if device["nets"][1] not in own]
    size_problems, lines = _sizes(active, want, tolerance) if active else ([], [])
    problems += size_problems
    if want["fingers"] > 1:
        lines.append(f"fingers: {want['fingers']} of {want['w']:g} um in each unit of {want['unit_w']:g} um")

    # cascode and dummy gates keep the unit's width at their own lengths
    for judged, devices_at, key, label in ((cascoded, cascodes, "cascode_l", "cascode"),
                                           (request.get("dummies"), dummies, "dummy_l", "dummy")):
        if not (judged and devices_at):
            continue
        if not _length(want[key]):
            problems.append(f"the request has no {key} for its {len(devices_at)} {label} gates")
            continue
        length_problems, length_lines = _sizes(devices_at, dict(want, l=want[key]), tolerance, f"{label} ")
        problems += length_problems
        lines += length_lines

    for branch in want["branches"]:
        branch_problems, line = _branch(netlist, branch, {branch["gate"]} | (own & {CASCODE}))
        problems += branch_problems
        lines.append(line)
    for gate, requested in want["gates"].items():
        count = sum(1 for device in devices if device["nets"][1] == gate)
        lines.append(f"gates on {gate}: requested {requested}, extracted {count}")
        if count != requested:
            problems.append(f"{count} gates on {gate}, {requested} requested")
    if cascodes and not cascoded:
        lines.append(f"gates on {CASCODE}: requested 0, extracted {len(cascodes)}")
        problems.append(f"{len(cascodes)} gates on {CASCODE} where no branch is cascoded")
    if request.get("dummies"):
        if not dummies:
            problems.append("no dummy gates extracted")
    elif dummies:
        problems.append(f"{len(dummies)} gates off {' and '.join(want['gates'])} where no dummies were requested")
    lines.append(f"dummy gates: {len(dummies)}")
    return problems, lines


def _branch(netlist, branch, gates):
    """Problems and the report line of one branch, from the chains that leave its drain."""
    drain = branch["drain"]
    found = walks(netlist, drain, gates)
    if branch["capacitor"]:
        # a MOS capacitor unit runs from the source net back to it, and a stacked one is found from both ends
        unique = {}
        for walk in found:
            unique.setdefault(frozenset(walk["names"]), walk)
        found = list(unique.values())
    else:
        found = [walk for walk in found if len(walk["names"]) > 1 or walk["end"] != drain]
    lengths = [walk["gates"].count(branch["gate"]) if walk["end"] is not None else None for walk in found]
    units = len(found)
    stacks = sorted(set(lengths), key=lambda value: -1 if value is None else value)
    with_cascode = sum(CASCODE in walk["gates"] for walk in found)
    line = (f"branch {drain}: requested {branch['units']} units of stack {branch['stack']}, "
            f"extracted {units:g} units of stack {'/'.join(str(s) for s in stacks) or 'none'}")
    if branch["cascode"] or with_cascode:
        line += f", {with_cascode} with a cascode ({branch['units'] if branch['cascode'] else 0} requested)"

    problems = []
    if units != branch["units"]:
        problems.append(f"branch {drain}: {units:g} units, {branch['units']} requested")
    if any(length != branch["stack"] for length in lengths):
        problems.append(f"branch {drain}: stacks of {stacks}, {branch['stack']} requested")
    if branch["cascode"]:
        missing = sum(CASCODE not in walk["gates"] for walk in found)
        if missing:
            problems.append(f"branch {drain}: {missing} units without a cascode gate")
        misplaced = sum(CASCODE in walk["gates"] and (walk["gates"][0] != CASCODE or walk["gates"].count(CASCODE) > 1)
                        for walk in found)
        if misplaced:
            problems.append(f"branch {drain}: {misplaced} units whose cascode is not one gate next to the drain")
    elif with_cascode:
        problems.append(f"branch {drain}: {with_cascode} units with a cascode gate, none requested")
    if branch["source"] is not None:
        ends = sorted({walk["end"] for walk in found if walk["end"] not in (None, branch["source"])})
        if ends:
            stray = sum(walk["end"] in ends for walk in found)
            problems.append(f"branch {drain}: {stray} units end on {' and '.join(ends)}, {branch['source']} requested")
    return problems, line


def _kinds(devices, kind, primitive):
    """A problem when nothing was extracted, or when devices of another kind were."""
    if not devices:
        return f"no {kind} extracted"
    others = sum(device["kind"] != kind for device in devices)
    return f"{others} devices other than {kind} in a {primitive}" if others else None


def _sizes(devices, want, tolerance, label=""):
    """Each device's w and l against the request, and the worst of each, the first where two tie."""
    problems = []
    lines = []
    for key in ("w", "l"):
        errors = [abs(device[key] / want[key] - 1) for device in devices]
        worst = max(range(len(devices)), key=errors.__getitem__)
        lines.append(f"{label}{key}: requested {want[key]:g} um, worst {devices[worst][key]:g} um "
                     f"({devices[worst]['name']}, {100 * errors[worst]:.2f} %)")
        problems += [f"{device['name']}: {key} = {device[key]:g} um, {want[key]:g} um requested"
                     for device, error in zip(devices, errors) if error > tolerance]
    return problems, lines


def compare_mim(request, netlist, tolerance=TOLERANCE):
    """Each unit's w and l, the unit count, and the top plate first on every unit."""
    problems = []
    lines = []
    devices = netlist["devices"]
    wrong = _kinds(devices, "capacitor", "MiM array")
    if wrong:
        return [wrong], lines
    problems, lines = _sizes(devices, request, tolerance, "unit ")
    units = request["rows"] * request["cols"]
    lines.append(f"units: requested {units}, extracted {len(devices)}")
    if len(devices) != units:
        problems.append(f"{len(devices)} units, {units} requested")
    reversed_units = [device["name"] for device in devices if device["nets"] != ["TOP", "BOT"]]
    if reversed_units:
        problems.append(f"{len(reversed_units)} units not from TOP to BOT, first {reversed_units[0]}")
    return problems, lines


def compare_pnp(request, netlist):
    """Device kind and emitter, the unit count, and the centre unit on its own emitter when asked."""
    problems = []
    devices = netlist["devices"]
    wrong = _kinds(devices, "pnp", "pnp array")
    if wrong:
        return [wrong], []
    model = f"sky130_fd_pr__pnp_05v5_W{request['emitter']}L{request['emitter']}"
    wrong = [device["name"] for device in devices if device["model"] != model]
    if wrong:
        problems.append(f"{len(wrong)} devices that are not {model}, first {wrong[0]}")
    units = request["rows"] * request["cols"]
    centre = [device for device in devices if device["nets"][2] == "EC"]
    lines = [f"units: requested {units} {model}, extracted {len(devices)}, {len(centre)} on EC"]
    if len(devices) != units:
        problems.append(f"{len(devices)} units, {units} requested")
    if len(centre) != (1 if request.get("center") else 0):
        problems.append(f"{len(centre)} units on EC, {1 if request.get('center') else 0} requested")
    stray = [device["name"] for device in devices if device["nets"][:2] != ["C", "B"] or device["nets"][2] not in ("E", "EC")]
    if stray:
        problems.append(f"{len(stray)} units not on C, B and E or EC, first {stray[0]}")
    return problems, lines


def compare_resistor(request, netlist, tolerance=TOLERANCE):
    """Each leg's length and width, the legs in series from R0 to R1, and the total drawn squares (l / w)."""
    problems = []
    lines = []
    devices = netlist["devices"]
    wrong = _kinds(devices, "resistor", "resistor")
    if wrong:
        return [wrong], lines
    legs = [device for device in devices if set(device["nets"]) != {"B"}]
    dummies = len(devices) - len(legs)
    if legs:
        problems, lines = _sizes(legs, request, tolerance, "leg ")

    # walk the series chain from R0 to R1
    chain = 0
    net, seen = "R0", set()
    while net != "R1":
        following = [device for device in legs if device["name"] not in seen and net in device["nets"][:2]]
        if len(following) != 1:
            break
        seen.add(following[0]["name"])
        chain += 1
        first, second = following[0]["nets"][:2]
        net = second if first == net else first
    lines.append(f"legs: requested {request['fold']} in series, extracted {len(legs)}, {chain} from R0 to R1")
    if net != "R1" or chain != request["fold"] or len(legs) != request["fold"]:
        problems.append(f"{chain} legs in series from R0 to R1 and {len(legs)} in all, {request['fold']} requested")

    squares = sum(device["l"] / device["w"] for device in legs)
    wanted = request["fold"] * request["l"] / request["w"]
    lines.append(f"squares: requested {wanted:.3f}, extracted {squares:.3f}")
    if abs(squares / wanted - 1) > tolerance:
        problems.append(f"{squares:.3f} squares, {wanted:.3f} requested")
    if request.get("dummies") and dummies != 2:
        problems.append(f"{dummies} dummy legs on the ring net, 2 requested")
    elif not request.get("dummies") and dummies:
        problems.append(f"{dummies} dummy legs where none were requested")
    lines.append(f"dummy legs: {dummies}")
    return problems, lines


def check(folder, extracted_folder, cell):
    summary = read_summary(os.path.join(folder, cell + ".json"))
    path = os.path.join(extracted_folder, cell + ".spice")
    if not os.path.isfile(path):
        raise CheckError(f"{path}: missing; run signoff extract first")
    with open(path) as handle:
        netlist = parse(handle.read(), path)
    problems, lines = compare(summary["request"], netlist)
    return problems, "\n".join(f"{cell}: {line}" for line in lines)
