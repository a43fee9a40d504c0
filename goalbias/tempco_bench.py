# nbias temperature bench

import re

from . import sim
from .errors import CheckError
from .sizing import tempco

TEMPS_C = (-20.0, 27.0, 85.0)
COLD_C, ROOM_C, HOT_C = TEMPS_C

# signoff's resistor corner names against those of the tempco module
RESISTOR_CORNERS = {"typ": "typical", "low": "low", "high": "high"}

PREFIX = "nbias_temp"
LINE = re.compile(rf"^{PREFIX} temp=(\S+) out=(\S+) simulated_na=(\S+)$")


def resistor_corner(name):
    """The tempco module's corner for signoff's SIGNOFF_RES; a missing or unknown name fails."""
    if name is None or not name.strip():
        raise CheckError("no resistor corner given (SIGNOFF_RES is unset or empty)")
    if name not in RESISTOR_CORNERS:
        raise CheckError(f"resistor corner {name!r} is not one of {', '.join(RESISTOR_CORNERS)}")
    return RESISTOR_CORNERS[name]


def read_log(text, source="the bench's log"):
    """Simulated output currents in nA, {temperature: {output: current}}, outputs in the order printed.

    Every temperature of TEMPS_C must be there once, in that order, with the same outputs.
    """
    currents = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.split(" ", 1)[0] != PREFIX:
            continue

        # read one line
        match = LINE.match(line)
        if not match:
            raise CheckError(f"{source}, line {number}: cannot read {line!r}")
        temp = sim.number(match[1], "temperature", source)
        output = match[2]
        value = sim.number(match[3], f"current of {output}", source)
        if value <= 0:
            raise CheckError(f"{source}: {output} carries {value:g} nA at {temp:g} C, not a current out of a "
                             "started block")

        # keep temperatures in the order run
        if temp in currents and list(currents)[-1] != temp:
            raise CheckError(f"{source}: {temp:g} C appears twice")
        outputs = currents.setdefault(temp, {})
        if output in outputs:
            raise CheckError(f"{source}: {output} appears twice at {temp:g} C")
        outputs[output] = value

    # check the temperatures and outputs
    if tuple(currents) != TEMPS_C:
        found = ", ".join(f"{temp:g}" for temp in currents) or "none"
        raise CheckError(f"{source}: temperatures {found} C, the bench runs {', '.join(f'{t:g}' for t in TEMPS_C)} C")
    names = list(dict.fromkeys(output for outputs in currents.values() for output in outputs))
    for temp, outputs in currents.items():
        missing = [output for output in names if output not in outputs]
        if missing:
            raise CheckError(f"{source}: no line for {' '.join(missing)} at {temp:g} C")
        if list(outputs) != names:
            raise CheckError(f"{source}: outputs at {temp:g} C in the order {' '.join(outputs)}, elsewhere "
                             f"{' '.join(names)}")
    return currents


def restore(currents, corner):
    """The currents with the body tempco of RB restored, at one of the tempco module's resistor corners."""
    return {temp: {output: value / tempco.correction(corner, temp) for output, value in outputs.items()}
            for temp, outputs in currents.items()}


def tc_ppm_per_k(cold, room, hot):
    """(I(85) - I(-20)) / (I(27) * 105 K), in ppm/K."""
    if room <= 0:
        raise CheckError(f"current at {ROOM_C:g} C is {room:g}, no tempco follows")
    return (hot - cold) / (room * (HOT_C - COLD_C)) * 1e6


def tempcos(currents):
    """{output: tc in ppm/K}, in the order of the outputs."""
    return {output: tc_ppm_per_k(currents[COLD_C][output], currents[ROOM_C][output], currents[HOT_C][output])
            for output in currents[ROOM_C]}


def figures(restored):
    """The post's figure lines: tc_ppm_per_k, then the restored currents at each temperature, each in output order."""
    lines = [f"tc_ppm_per_k = {tc:.2f}" for tc in tempcos(restored).values()]
    for temp in TEMPS_C:
        label = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
        lines += [f"iout_{label}_na = {value:.5f}" for value in restored[temp].values()]
    return lines
