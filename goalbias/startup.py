# nbias start-up figures

import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from . import sim
from .errors import CheckError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "nbias_startup.sp")
DIP_DECK = os.path.join(ROOT, "benches", "nbias_dip.sp")
CONFIG = os.path.join(ROOT, "signoff", "nbias.toml")

OUTPUTS = ("zcd_st", "zcd_dd", "ilim_ref", "ilim_sns", "mppt", "uvlo", "ldo_ea", "ldo_safe")
RAMPS_S = {"fast": 10e-6, "slow": 10e-3}
SETTLE_S = 1.2e-3
AVERAGE_S = 100e-6
FLOOR_A = 5e-9
CEILING_A = 20e-9     # the specification's largest output; a core held far above it has not started either
BAND = (0.9, 1.1)

# allow for rounding of the stop time in the file
END_TOLERANCE = 1e-9

# supply dips: the level of each run, and the times of the dip bench's supply
DIPS_V = {"zero": 0.0, "mid": 0.6, "shallow": 0.8}
DIP_AT_S = 1.01e-3
DIP_EDGE_S = 10e-6
DIP_HOLD_S = 1e-3

# brown-outs of the brownout bench, one after another in one run, each followed by the start-up window
BROWNOUTS_V = {"1v00": 1.0, "0v95": 0.95, "0v90": 0.9, "0v85": 0.85, "0v75": 0.75}
BROWNOUT_FILE = "brownout.txt"
BROWNOUT_CYCLE_S = 2 * DIP_EDGE_S + DIP_HOLD_S + SETTLE_S


@dataclass(frozen=True)
class Startup:
    output: str
    settled_na: float
    kick_peak_na: float
    t90_us: float | None


def filename(ramp):
    if ramp not in RAMPS_S:
        raise CheckError(f"ramp {ramp!r} is not one of {', '.join(RAMPS_S)}")
    return f"startup_{ramp}.txt"


def read_traces(path, names=OUTPUTS):
    """Time and one current for each name from a wrdata file with a single time column and vector names."""
    try:
        with open(path) as handle:
            lines = handle.read().rstrip().splitlines()
    except OSError as error:
        raise CheckError(f"{path}: cannot be read ({error.strerror})") from None

    # check the header
    expected = ["time", *names]
    if not lines or lines[0].split() != expected:
        found = lines[0].split() if lines else []
        raise CheckError(f"{path}: columns {' '.join(found) or 'none'}, expected {' '.join(expected)}")

    # read the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise CheckError(f"{path}:{number}: {len(fields)} columns, {len(expected)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CheckError(f"{path}:{number}: {line.strip()!r} does not parse") from None
        if not all(math.isfinite(value) for value in values):
            raise CheckError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise CheckError(f"{path}: {len(rows)} rows, no trace")

    # check that time rises
    table = np.array(rows)
    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 3
        raise CheckError(f"{path}:{row}: time does not increase")
    return time, {name: table[:, column] for column, name in enumerate(names, start=1)}


def _trapezoid(time, values):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2)


def _span(time, current, start, stop):
    """The trace from start to stop, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    span_time = np.concatenate(([start], time[inside], [stop]))
    return span_time, np.interp(span_time, time, current)


def _last_exit(time, current, low, high):
    """The time at which the trace last comes back into the band, its start if it never leaves it."""
    outside = (current < low) | (current > high)
    if not outside.any():
        return float(time[0])
    last = int(np.flatnonzero(outside)[-1])
    if last == len(time) - 1:
        return time[-1]
    edge = high if current[last] > high else low
    share = (edge - current[last]) / (current[last + 1] - current[last])
    return time[last] + share * (time[last + 1] - time[last])


def figure(output, time, current, ramp_s):
    """Settled value, kick peak and start-up time of one output after a ramp that ends at ramp_s."""
    end = ramp_s + SETTLE_S
    average_start = end - AVERAGE_S
    if time[0] > ramp_s:
        raise CheckError(f"{output}: the trace starts at {time[0]:g} s, after the ramp ends at {ramp_s:g} s")
    if time[-1] < end * (1 - END_TOLERANCE):
        raise CheckError(f"{output}: the trace ends at {time[-1]:g} s, before the window ends at {end:g} s")

    # average the last 100 us
    window_time, window_current = _span(time, current, average_start, end)
    settled = _trapezoid(window_time, window_current) / AVERAGE_S

    # find the kick peak before the averaging window
    kick_time, kick_current = _span(time, current, max(time[0], 0.0), average_start)
    kick_peak = float(np.max(kick_current))

    # time the start-up from the end of the ramp
    t90_us = None
    if FLOOR_A <= settled <= CEILING_A:
        after_time, after_current = _span(time, current, ramp_s, end)
        back = _last_exit(after_time, after_current, BAND[0] * settled, BAND[1] * settled)
        t90_us = float(back - ramp_s) * 1e6
    return Startup(output, settled * 1e9, kick_peak * 1e9, t90_us)


def read(folder, ramp):
    """One Startup for each output, in port order, from the ramp's file in a run folder."""
    path = os.path.join(folder, filename(ramp))
    time, currents = read_traces(path)
    return [figure(name, time, currents[name], RAMPS_S[ramp]) for name in OUTPUTS]


@dataclass(frozen=True)
class Restart:
    output: str
    floor_na: float
    peak_na: float
    settled_na: float
    restart_us: float | None


def dip_filename(dip):
    if dip not in DIPS_V:
        raise CheckError(f"dip {dip!r} is not one of {', '.join(DIPS_V)}")
    return f"dip_{dip}.txt"


def dip_times(dip_at=DIP_AT_S):
    """Start of the return edge and its end, when the restart is counted from."""
    back = dip_at + DIP_EDGE_S + DIP_HOLD_S
    return back, back + DIP_EDGE_S


def brownout_at(index):
    """Start of the brown-out of the given place in the run."""
    return DIP_AT_S + index * BROWNOUT_CYCLE_S


def restart(output, time, current, dip_at=DIP_AT_S):
    """Current at the end of the dip, and the peak, settled value and restart time after the supply returns."""
    back, returned = dip_times(dip_at)
    if time[0] > dip_at:
        raise CheckError(f"{output}: the trace starts at {time[0]:g} s, after the dip starts at {dip_at:g} s")

    # average the last 100 us of the dip
    floor_time, floor_current = _span(time, current, back - AVERAGE_S, back)
    floor = _trapezoid(floor_time, floor_current) / AVERAGE_S

    # read the return as a start-up from the end of its edge
    after = time > back
    result = figure(output, np.concatenate(([back], time[after])),
                    np.concatenate(([np.interp(back, time, current)], current[after])), returned)
    return Restart(output, floor * 1e9, result.kick_peak_na, result.settled_na, result.t90_us)


def read_dip(folder, dip):
    """One Restart for each output, in port order, from the dip's file in a run folder."""
    path = os.path.join(folder, dip_filename(dip))
    time, currents = read_traces(path)
    return [restart(name, time, currents[name]) for name in OUTPUTS]


def read_brownouts(folder):
    """One Restart for each output, in port order, for every brown-out of the run, deepest last."""
    path = os.path.join(folder, BROWNOUT_FILE)
    time, currents = read_traces(path)
    return {level: [restart(name, time, currents[name], brownout_at(index)) for name in OUTPUTS]
            for index, level in enumerate(BROWNOUTS_V)}


def _run(deck_path, folder, schematic, at, vdd):
    """Run a bench on a schematic as sign-off sets it up."""
    with open(deck_path) as handle:
        text = handle.read()
    if not os.path.isfile(schematic):
        raise CheckError(f"{schematic}: missing")
    deck = sim.bench_deck(text, sim.schematic_options(CONFIG), [os.path.abspath(schematic)], vdd, deck_path)
    sim.run(folder, deck, {"header.spice": sim.header(at)})


def simulate_dips(folder, schematic, at, vdd=1.8):
    """Run the dip bench and read every dip."""
    _run(DIP_DECK, folder, schematic, at, vdd)
    return {dip: read_dip(folder, dip) for dip in DIPS_V}


def simulate(folder, schematic, at, vdd=1.8):
    """Run the startup bench and read both ramps."""
    _run(DECK, folder, schematic, at, vdd)
    return {ramp: read(folder, ramp) for ramp in RAMPS_S}


def figure_text(value):
    """A figure as the post scripts print it, none where the reader gave no value."""
    return "none" if value is None else f"{value:.6g}"


def run_folder(script):
    """The run folder that signoff gives a post script, or None once the script has said that it is missing."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{script}: SIGNOFF_DIR is not set", file=sys.stderr)
        return None
    return folder
