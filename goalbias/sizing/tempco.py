# Resistor body tempco

import math
import numbers
import os
import re
from dataclasses import dataclass

from .. import sim
from ..errors import CheckError
from ..requests import RequestError, check_choice

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DECK = os.path.join(ROOT, "benches", "rb_tempco.sp")

# body tempco of res_xhigh_po
# The kit's combined models write TC1 as -1.47e-3 - 5e-7 * sw_sky130_fd_pr__res_xhigh_po_rs, with that sheet
# resistance at 2000 + 300 * corner_factor ohm, and these values follow it. The older libs.tech/ngspice tree writes
# -1.47e-3 - 5e-7 * var_mult * rsheet with var_mult = 0.15 at its high corner, which would give TC1 = -1.62e-3 and
# factors of 1.0784 at -20 C and 0.9125 at 85 C. The locked cold and hot rows were computed from the values below.
TNOM_C = 25.0
TC1_BASE = -1.47e-3
TC1_PER_OHM = -5e-7
TC2 = 2.7e-6
SHEET_OHMS = {"low": 1700.0, "typical": 2000.0, "high": 2300.0}
CORNERS = tuple(SHEET_OHMS)

TEMPS_C = (-20.0, 27.0, 85.0)
LINE = re.compile(r"^rb_tempco temp=(\S+) kit=(\S+) plain=(\S+)\s*$", re.M)


class TempcoError(RuntimeError):
    """The deck could not be run or read."""


@dataclass(frozen=True)
class Reading:
    temp_c: float
    kit_ohms: float
    plain_ohms: float

    @property
    def factor(self):
        return self.plain_ohms / self.kit_ohms


def tc1(corner):
    check_choice("corner", corner, CORNERS)
    return TC1_BASE + TC1_PER_OHM * SHEET_OHMS[corner]


def correction(corner, temp_c):
    """R with the body tempco over R as simulated, the factor on a simulated current's divisor."""
    check_choice("corner", corner, CORNERS)
    if isinstance(temp_c, bool) or not isinstance(temp_c, numbers.Real) or not math.isfinite(temp_c):
        raise RequestError("temp_c", temp_c, "a finite temperature in C")
    delta = float(temp_c) - TNOM_C
    return 1.0 + tc1(corner) * delta + TC2 * delta * delta


def measure(corner, run_dir):
    """Run the bench once at a resistor corner and return one Reading for each temperature."""
    check_choice("corner", corner, CORNERS)
    with open(DECK) as handle:
        text = handle.read()
    header = sim.header(sim.Corner(f"tt, {corner} resistors", "tt", corner))
    try:
        output = sim.run(run_dir, text, {"header.spice": header}, timeout=300)
    except CheckError as error:
        raise TempcoError(str(error)) from None

    # read one line for each temperature
    readings = [Reading(float(temp), float(kit), float(plain)) for temp, kit, plain in LINE.findall(output)]
    if tuple(reading.temp_c for reading in readings) != TEMPS_C:
        raise TempcoError(f"{len(readings)} of {len(TEMPS_C)} readings, see {run_dir}/ngspice.out")
    return readings


def measured_correction(corner, run_dir):
    """The correction from the plain resistor over the kit's leg, by temperature."""
    return {reading.temp_c: reading.factor for reading in measure(corner, run_dir)}
