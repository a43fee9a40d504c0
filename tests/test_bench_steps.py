# Time step over the supply edges of the transient benches

import os
import re

import pytest

from decks import logical_lines, read_params, source_args, value
from goalbias.checks import transient

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = ["nbias_startup.sp", "nbias_dip.sp", "nbias_brownout.sp", "nbias_op.sp", "nbias_line.sp", "nbias_mc.sp",
         "nbias_temp.sp", "nbias_compliance.sp"]
EDGE_STEP_S = 1e-6

# A supply segment longer than this is a slow ramp, not an edge: the 10 ms start-up ramp, which moves VDD by at most
# 1.95 mV in a 10 us step where a 1 us step over a 10 us edge moves it by up to 195 mV, and the line bench's falls
# of 300 to 500 us. 1 us steps through the whole slow ramp took up to 126 s a run at 85 C.
EDGE_LONGEST_S = 100e-6
RAMP_STEP_S = 10e-6
SUPPLIES = (1.4, 1.8, 1.95)

def runs(text, vdd=SUPPLIES[-1]):
    """Every tran of a deck: its stop, its largest step, the supply knots and the windows in force."""
    params = {"vdd": vdd}
    supply = None
    pulses = []
    found = []
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".param":
            read_params(line, params)
        elif head == "alterparam":
            name, expression = line.split(None, 1)[1].split("=")
            params[name.strip().lower()] = value(expression, params)
        elif head == "vdd":
            supply = source_args(line, "pwl")
        elif head.startswith("v") and source_args(line, "pulse"):
            pulses.append(source_args(line, "pulse"))
        elif head == "tran":
            knots = [value(item, params) for item in supply]
            windows = []
            for args in pulses:
                numbers = [value(item, params) for item in args]
                delay, rise, fall, width, period = numbers[2:7]
                count = numbers[7] if len(numbers) > 7 else float("inf")
                spacing = max(rise, fall, width, period - rise - fall - width)
                if width == 0:
                    # a pulse of zero width breaks the step in its first period alone
                    count = min(count, 1)
                windows.append((delay, delay + count * period, spacing))
            found.append({"stop": transient.spice_number(words[2]),
                          "tmax": transient.spice_number(words[4]) if len(words) > 4 else None,
                          "knots": list(zip(knots[::2], knots[1::2])), "windows": windows})
    return found


def edge_steps(run):
    """The largest step that each changing segment of the supply allows: (start, end, volts, step)."""
    steps = []
    knots = run["knots"]
    for (start, low), (end, high) in zip(knots, knots[1:]):
        if low == high or start >= run["stop"]:
            continue
        step = run["tmax"] if run["tmax"] is not None else (run["stop"]) / 50
        for window_start, window_end, spacing in run["windows"]:
            if window_start <= start and window_end >= end:
                step = min(step, spacing)
        steps.append((start, end, abs(high - low), step))
    return steps


def judge(text):
    """Every failure of a deck's stepping over its supply edges, as text."""
    failures = []
    for vdd in SUPPLIES:
        found = runs(text, vdd)
        if not found:
            return ["no tran"]
        for number, run in enumerate(found, start=1):
            failures += [f"{vdd:g} V, {failure}" for failure in judge_run(number, run)]
    return sorted(set(failures), key=failures.index)


def judge_run(number, run):
    failures = []
    steps = edge_steps(run)
    if not steps:
        failures.append(f"tran {number}: no supply edge")
    for start, end, volts, step in steps:
        where = f"tran {number}: {start * 1e6:g} to {end * 1e6:g} us"
        if end - start <= EDGE_LONGEST_S:
            if step > EDGE_STEP_S * (1 + 1e-9):
                failures.append(f"{where}: edge stepped at up to {step * 1e6:g} us")
        elif step > RAMP_STEP_S * (1 + 1e-9):
            failures.append(f"{where}: ramp stepped at up to {step * 1e6:g} us")
    return failures


def read(name):
    with open(os.path.join(ROOT, "benches", name)) as handle:
        return handle.read()


@pytest.mark.parametrize("name", DECKS)
def test_every_supply_edge_is_stepped_at_1_us_or_finer(name):
    for vdd in SUPPLIES:
        for number, run in enumerate(runs(read(name), vdd), start=1):
            for start, end, volts, step in edge_steps(run):
                print(f"{name} at {vdd:g} V, tran {number}: {start * 1e6:g} to {end * 1e6:g} us, {volts:.3g} V, "
                      f"step {step * 1e6:g} us")
    assert judge(read(name)) == []


def test_every_deck_of_the_block_is_judged():
    config = read(os.path.join("..", "signoff", "nbias.toml"))
    decks = set(re.findall(r'deck = "benches/(\w+\.sp)"', config))
    print(sorted(decks))
    assert decks == set(DECKS)


# the judge itself

DIP = read("nbias_dip.sp")


def test_dip_deck_without_its_return_window_fails():
    text = "\n".join(line for line in DIP.splitlines() if not line.startswith("Vwback"))
    failures = judge(text)
    print(failures)
    assert failures and all("edge stepped at up to 10 us" in failure for failure in failures)
    assert len(failures) == 3 * len(SUPPLIES)


def test_window_just_coarser_than_1_us_fails():
    text = DIP.replace("pulse(0 1 {tdip} 1u 1u 1u 4u 3)", "pulse(0 1 {tdip} 1.01u 1.01u 1.01u 4.04u 3)")
    failures = judge(text)
    print(failures)
    assert len(failures) == 3 * len(SUPPLIES) and all("1.01 us" in failure for failure in failures)


def test_window_that_ends_inside_the_edge_fails():
    text = DIP.replace("pulse(0 1 {tdip} 1u 1u 1u 4u 3)", "pulse(0 1 {tdip} 1u 1u 1u 4u 2)")
    assert len(judge(text)) == 3 * len(SUPPLIES)


def test_zero_width_pulse_covers_its_first_period_alone():
    text = DIP.replace("pulse(0 1 {tdip+tedge+thold} 1u 1u 1u 4u 3)", "pulse(0 1 {tdip+tedge+thold} 1u 1u 0 2u)")
    assert len(judge(text)) == 3 * len(SUPPLIES)


def test_slow_ramp_coarser_than_10_us_fails():
    text = read("nbias_startup.sp").replace("tran 1u 11.2m 0 10u uic", "tran 1u 11.2m 0 20u uic")
    failures = judge(text)
    print(failures)
    assert failures == [f"{vdd:g} V, tran 2: 0 to 10000 us: ramp stepped at up to 20 us" for vdd in SUPPLIES]


def test_deck_without_a_tran_fails():
    assert judge("title\nVdd vdd 0 pwl(0 0 10u 1)\n.end\n") == ["no tran"]
