# Resistor body tempco

import math
import numbers
import os
import re
import shutil
import subprocess
from dataclasses import dataclass

from goalbias.requests import RequestError, check_choice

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

# passive corner files, as signoff swaps them
PASSIVES = {
    "low": ("res_low", "cap_low", "res_low__cap_low"),
    "typical": ("res_nom", "cap_nom", "res_typical__cap_typical"),
    "high": ("res_high", "cap_high", "res_high__cap_high"),
}
TEMPS_C = (-20.0, 27.0, 85.0)
LINE = re.compile(r"^rb_tempco temp=(\S+) kit=(\S+) plain=(\S+)\s*$", re.M)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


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


def deck(corner):
    """The bench with the passive corner's files in place of the typical ones."""
    check_choice("corner", corner, CORNERS)
    with open(DECK) as handle:
        text = handle.read()
    resistors, capacitors, rescap = PASSIVES[corner]
    for typical, wanted in (("parameters_res_nom", f"parameters_{resistors}"),
                            ("parameters_cap_nom", f"parameters_{capacitors}"),
                            ("res_typical__cap_typical", rescap)):
        if typical not in text:
            raise TempcoError(f"{DECK}: no {typical} to swap for the {corner} corner")
        text = text.replace(typical, wanted)
    return text


def measure(corner, run_dir):
    """Run the bench once at a resistor corner and return one Reading for each temperature."""
    text = deck(corner)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise TempcoError("ngspice is not on PATH")

    # fill the run folder
    os.makedirs(run_dir, exist_ok=True)
    with open(os.path.join(run_dir, "rb_tempco.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(run_dir, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)

    # run ngspice on one thread
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), OMP_NUM_THREADS="1")
    log = os.path.join(run_dir, "rb_tempco.log")
    try:
        result = subprocess.run([ngspice, "-b", "rb_tempco.sp"], cwd=run_dir, env=environment,
                                capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise TempcoError(f"ngspice ran past 300 s in {run_dir}") from None
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)

    # read one line for each temperature
    readings = [Reading(float(temp), float(kit), float(plain)) for temp, kit, plain in LINE.findall(result.stdout)]
    if result.returncode != 0 or tuple(reading.temp_c for reading in readings) != TEMPS_C:
        raise TempcoError(f"ngspice exited {result.returncode} with {len(readings)} of {len(TEMPS_C)} readings, see {log}")
    return readings


def measured_correction(corner, run_dir):
    """The correction from the plain resistor over the kit's leg, by temperature."""
    return {reading.temp_c: reading.factor for reading in measure(corner, run_dir)}
