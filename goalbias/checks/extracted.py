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


def chains(netlist, start, gate):
    """Series chains of transistors gated by gate that leave the net start; gate counts of each."""
    ports = set(netlist["ports"])
    by_net = {}
    for device in netlist["devices"]:
        drain, device_gate, source, _ = device["nets"]
        for net in {drain, source}:
            by_net.setdefault(net, []).append(device)
    lengths = []
    for first in by_net.get(start, []):
        drain, device_gate, source, _ = first["nets"]
        if device_gate != gate or drain == source:
            continue
        count = 1
        previous = first
        net = source if drain == start else drain
        seen = {first["name"]}
        while net not in ports:
            # a dummy gate may sit on a folded stack's inner node, so follow gates on the same line only
            following = [d for d in by_net.get(net, []) if d["name"] not in seen and d["nets"][1] == gate]
            if len(following) != 1:
                count = None
                break
            previous = following[0]
            seen.add(previous["name"])
            count += 1
            d, _, s, _ = previous["nets"]
            net = s if d == net else d
        lengths.append(count)
    return lengths


def expected(request):
    """Model, sizes, and each branch's drain, gate, unit count and stack, from a mirror or pair request."""
    model = MODELS[request["dev"]]
    stacks = request["stack"]
    branches = []
    if request["primitive"] == "mirror":
        for index, (units, stack) in enumerate(zip(request["ratio"], stacks)):
            drain = "G" if index == 0 and request["diode"] else f"D{index + 1}"
            branches.append({"drain": drain, "gate": "G", "units": units, "stack": stack})
    else:
        for index, (units, stack) in enumerate(zip(request["units"], stacks)):
            branches.append({"drain": f"D{index + 1}", "gate": f"G{index + 1}", "units": units, "stack": stack})
    gates = {}
    for branch in branches:
        gates[branch["gate"]] = gates.get(branch["gate"], 0) + branch["units"] * branch["stack"]
    return {"model": model, "w": request["w"], "l": request["l"], "branches": branches, "gates": gates,
            "dummy_l": request.get("dummy_l")}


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
    active = [device for device in devices if device["nets"][1] in want["gates"]]
    dummies = [device for device in devices if device["nets"][1] not in want["gates"]]
    size_problems, lines = _sizes(active, want, tolerance) if active else ([], [])
    problems += size_problems

    # dummy gates keep the unit's width at their own length
    if request.get("dummies") and dummies:
        if not isinstance(want["dummy_l"], (int, float)) or isinstance(want["dummy_l"], bool):
            problems.append(f"the request has no dummy_l for its {len(dummies)} dummy gates")
        else:
            dummy_problems, dummy_lines = _sizes(dummies, dict(want, l=want["dummy_l"]), tolerance, "dummy ")
            problems += dummy_problems
            lines += dummy_lines

    for branch in want["branches"]:
        found = chains(netlist, branch["drain"], branch["gate"])
        units = len(found)
        stacks = sorted(set(found), key=lambda value: -1 if value is None else value)
        lines.append(f"branch {branch['drain']}: requested {branch['units']} units of stack {branch['stack']}, "
                     f"extracted {units:g} units of stack {'/'.join(str(s) for s in stacks) or 'none'}")
        if units != branch["units"]:
            problems.append(f"branch {branch['drain']}: {units:g} units, {branch['units']} requested")
        if any(length != branch["stack"] for length in found):
            problems.append(f"branch {branch['drain']}: stacks of {stacks}, {branch['stack']} requested")
    for gate, requested in want["gates"].items():
        active = sum(1 for device in devices if device["nets"][1] == gate)
        lines.append(f"gates on {gate}: requested {requested}, extracted {active}")
        if active != requested:
            problems.append(f"{active} gates on {gate}, {requested} requested")
    if request.get("dummies"):
        if not dummies:
            problems.append("no dummy gates extracted")
    elif dummies:
        problems.append(f"{len(dummies)} gates off {' and '.join(want['gates'])} where no dummies were requested")
    lines.append(f"dummy gates: {len(dummies)}")
    return problems, lines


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
