# nbias start-up study: the attempts' schematics and the report

import io
import os
import re
from types import SimpleNamespace

import pytest

from goalbias import sim, startup
from goalbias.blocks import nbias as block
from goalbias.errors import CheckError
from goalbias.sizing import nbias as sizing, startup_study as study


@pytest.fixture(scope="module")
def base():
    return block.schematic(sizing.choose())


@pytest.fixture(scope="module")
def netlists():
    return study.netlists()


def section(text, name):
    lines = text.splitlines()
    head = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(index for index in range(head, len(lines)) if lines[index].startswith(".ends"))
    return lines[head + 1:end]


def flat(text):
    return [line for line in section(text, "nbias") if not line.split()[-1].startswith("nbias_")]


def start_up(text):
    instances = [line for line in section(text, "nbias") if line.split()[0] in ("Xnunits", "Xkick", "Xcx")]
    return instances + flat(text) + section(text, "nbias_cx")


def instance(text, name):
    found = [line for line in section(text, "nbias") if line.split()[0] == name]
    assert len(found) <= 1, name
    return found[0] if found else None


def plates(text):
    """The MiM plates on X and their other net: those of CX while the block uses it, and flat ones."""
    found = [(line.split()[2], line.split("cap_mim_m3_1 ")[1]) for line in flat(text)
             if "cap_mim_m3_1" in line and line.split()[1] == "x"]
    cx = instance(text, "Xcx")
    if cx:
        assert cx.split()[1:] == ["x", "VDD", "nbias_cx"]
        found += [("VDD", line.split("cap_mim_m3_1 ")[1]) for line in section(text, "nbias_cx")
                  if "cap_mim_m3_1" in line]
    return found


def kick_gates(text, name):
    """The gates in series in MS1 or MS2: two in the kick part while the block uses it, or the flat ones."""
    count = sum(line.startswith(f"X{name}_") for line in flat(text))
    if instance(text, "Xkick"):
        count += sum(line.split()[2] == "G" for line in section(text, "nbias_kick")) // 2
    return count


def test_the_block_itself_is_an_attempt(netlists, base):
    assert netlists["X on VDD"] == base


def test_every_other_line_is_kept(netlists, base):
    kept_base = [line for line in base.splitlines() if line not in start_up(base)]
    for name, text in netlists.items():
        print(f"startup_study: checking {name}")
        kept = [line for line in text.splitlines() if line not in start_up(text)]
        assert kept == kept_base, name


@pytest.mark.parametrize("name, parked", [("pfet kicks", True), ("inverter", True), ("X on VDD", False),
                                          ("X on VDD, larger CX", False), ("X on VDD, four CX plates", False),
                                          ("X on VDD, four-gate kicks", False)])
def test_msx_is_parked_only_where_replaced(netlists, base, name, parked):
    before = instance(base, "Xnunits").split()
    after = instance(netlists[name], "Xnunits").split()
    changed = [index for index, (old, new) in enumerate(zip(before, after)) if old != new]
    print(f"startup_study: {name}: Xnunits nets changed at {changed}")
    assert len(after) == len(before)
    position = 1 + next(line for line in base.splitlines()
                        if line.startswith(".subckt nbias_nunits")).split()[2:].index("D8")
    if parked:
        assert changed == [position] and before[position] == "x" and after[position] == "x_unused"
        # the parked net meets nothing else in the block
        assert netlists[name].split().count("x_unused") == 1
    else:
        assert changed == []


def test_pfet_kicks_are_the_old_start_up(netlists):
    text = netlists["pfet kicks"]
    lines = flat(text)
    print("\n".join(lines))
    assert instance(text, "Xkick") is None and instance(text, "Xcx") is None
    assert lines == [
        "XMSX_1 x vbp VDD VDD sky130_fd_pr__pfet_01v8 W=7.5 L=16",
        "XCX_1 VSS x VSS VSS sky130_fd_pr__nfet_01v8 W=5.5 L=5",
        "XMS1_1 vbn x ms1_1 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=7.5",
        "XMS1_2 ms1_1 x VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=7.5",
        "XMS2_1 vcn x ms2_1 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=7.5",
        "XMS2_2 ms2_1 x VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=7.5"]
    assert text.splitlines()[-1] == ".ends nbias"


@pytest.mark.parametrize("name, plate_list, gates", [("X on VDD", [("VDD", "W=22 L=22")], 2),
                                                     ("X on VDD, larger CX", [("VDD", "W=30 L=30")], 2),
                                                     ("X on VDD, four CX plates", [("VDD", "W=30 L=30")] * 4, 2),
                                                     ("X on VDD, four-gate kicks", [("VDD", "W=22 L=22")], 4),
                                                     ("inverter", [("VSS", "W=22 L=22")], 2),
                                                     ("pfet kicks", [], 2)])
def test_variants_change_only_their_part(netlists, name, plate_list, gates):
    text = netlists[name]
    found = plates(text)
    print(f"startup_study: {name}: plates {found}, gates {kick_gates(text, 'MS1')} and {kick_gates(text, 'MS2')}")
    assert found == plate_list
    assert kick_gates(text, "MS1") == gates
    assert kick_gates(text, "MS2") == gates


def without(text, *names):
    return "\n".join(line for line in text.splitlines() if line.split()[:1] not in [[name] for name in names]) + "\n"


def test_variant_refuses_a_schematic_without_start_up(base):
    text = without(base, "Xkick", "Xcx")
    with pytest.raises(CheckError, match="no start-up"):
        study.variant(text, [])
    with pytest.raises(CheckError, match="has no"):
        study.replaced(text, "cap_mim_m3_1 W=99 L=99", "")


def test_variant_needs_only_the_parts_it_replaces(base):
    # without CX, the kicks alone can still be replaced, the whole start-up not
    text = without(base, "Xcx")
    assert "Xkick" not in study.variant(text, [], replace=("kick",))
    with pytest.raises(CheckError, match="no start-up"):
        study.variant(text, [])


@pytest.mark.parametrize("case, message", [("msx on another net", "is on vcp, not x"), ("two kicks", "2 Xkick lines"),
                                           ("net taken", "already has a net x_unused"),
                                           ("short units line", "does not match"), ("no block", "0 subcircuits nbias,"),
                                           ("no units cell", "0 subcircuits nbias_nunits")])
def test_variant_refuses_a_garbled_schematic(base, case, message):
    row = next(line for line in base.splitlines() if line.startswith("Xnunits "))
    kick = next(line for line in base.splitlines() if line.startswith("Xkick "))
    text = {"msx on another net": base.replace(row, row.replace(" x VSS nbias_nunits", " vcp VSS nbias_nunits")),
            "two kicks": base.replace(kick, f"{kick}\n{kick}"),
            "net taken": base.replace("Xcx x VDD", "Xcx x_unused VDD"),
            "short units line": base.replace(row, row.replace(" x VSS nbias_nunits", " VSS nbias_nunits")),
            "no block": base.replace(".subckt nbias VDD", ".subckt nbias_top VDD"),
            "no units cell": base.replace(".subckt nbias_nunits", ".subckt nbias_nfets")}[case]
    assert text != base
    print(f"startup_study: {case}")
    with pytest.raises(CheckError, match=message):
        study.variant(text, [])


def test_variant_refuses_an_unknown_part(base):
    with pytest.raises(ValueError, match="msy"):
        study.variant(base, [], replace=("msy",))


@pytest.mark.parametrize("count", [0, 2])
def test_replaced_needs_exactly_one(base, count):
    text = base.replace(study.PLATE, "\n".join([study.PLATE] * count))
    with pytest.raises(CheckError, match="no|one expected"):
        study.replaced(text, study.PLATE, "")


@pytest.mark.parametrize("values, expected", [([3.0, 7.0], 7.0), ([7.0, 3.0], 7.0), ([3.0, None], None),
                                              ([None, 3.0], None)])
def test_worst_is_the_latest_output(values, expected):
    results = [SimpleNamespace(restart_us=value) for value in values]
    assert study.worst(results, "restart_us") == expected


def test_report_writes_every_row(tmp_path):
    path = tmp_path / "study.rst"
    rows = [("X on VDD", "ss, high resistors", 545.4, 140.2, 0.0, 133.0, 146.0, 397.3),
            ("pfet kicks", "sf, high resistors", 0.4, None, None, None, None, None)]
    study.write_report(rows, 60, "python -m goalbias.sizing.startup_study", str(path))
    text = path.read_text()
    print(text)
    assert text.startswith(".. generated by goalbias.sizing.startup_study")
    assert "   * - X on VDD\n     - ss, high resistors\n     - 545\n     - 140\n     - 0\n     - 133\n     - 146\n     - 397\n" in text
    assert "   * - pfet kicks\n     - sf, high resistors\n     - 0\n" + "     - never\n" * 5 in text


# the driver with its benches stubbed

PEAK_NA = {"ss": 301.0, "sf": 402.0, "fs": 503.0}
RESTART_US = {"zero": 11.0, "mid": 12.0, "shallow": 13.0}
ROWS = [("X on VDD", "ss, high resistors", 545.4, 140.2, 0.0, 133.0, 146.0, 397.3),
        ("pfet kicks", "sf, high resistors", 0.4, None, None, None, None, None)]


class InProcess:
    """A pool that runs every case here, so the stubbed benches stand in for ngspice."""

    def __init__(self, jobs=None):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *failure):
        return False

    def map(self, function, work):
        return [function(item) for item in work]


@pytest.fixture
def stubbed(monkeypatch):
    """Benches that give figures of their corner, and no simulator."""
    runs = []

    def simulate(folder, schematic, at, vdd=1.8):
        runs.append(("startup", at.process, at.passives, at.temp, vdd))
        figures = [SimpleNamespace(kick_peak_na=PEAK_NA[at.process], t90_us=100.0)]
        return {"fast": figures, "slow": [SimpleNamespace(kick_peak_na=1.0, t90_us=200.0)]}

    def simulate_dips(folder, schematic, at, vdd=1.8):
        runs.append(("dip", at.process, at.passives, at.temp, vdd))
        return {dip: [SimpleNamespace(restart_us=RESTART_US[dip])] for dip in startup.DIPS_V}

    def no_simulator(*args, **kwargs):
        raise AssertionError("the study started ngspice")

    monkeypatch.setattr(startup, "simulate", simulate)
    monkeypatch.setattr(startup, "simulate_dips", simulate_dips)
    monkeypatch.setattr(sim, "run", no_simulator)
    monkeypatch.setattr(study, "ProcessPoolExecutor", InProcess)
    return runs


def test_rows_name_the_process_then_the_resistors(stubbed, tmp_path):
    rows = study.study(jobs=1, folder=str(tmp_path / "run"))
    for row in rows:
        print(f"startup_study: {row}")
    assert len(rows) == len(study.ATTEMPTS) * len(study.CASES)
    assert {run[3:] for run in stubbed} == {(study.TEMP_C, study.VDD)}
    for index, (name, corner, peak, fast, slow, *dips) in enumerate(rows):
        process, passives = study.CASES[index % len(study.CASES)]
        assert name == list(study.ATTEMPTS)[index // len(study.CASES)]
        assert corner == f"{process}, {passives} resistors"
        assert peak == PEAK_NA[process] and (fast, slow) == (100.0, 200.0)
        assert dips == [RESTART_US[dip] for dip in startup.DIPS_V]


def test_main_writes_the_report_where_it_says(stubbed, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "doc").mkdir()
    assert study.main([]) == 0
    out = capsys.readouterr().out
    print(out)
    said = re.search(r"^startup_study: wrote (\S+)$", out, re.M).group(1)
    assert said == os.path.join("doc", "startup_study.rst") == study.REPORT
    written = [os.path.relpath(os.path.join(folder, name), tmp_path) for folder, _, names in os.walk(tmp_path)
               for name in names if name.endswith(".rst")]
    assert written == [said]
    text = (tmp_path / said).read_text()
    assert "Run: ``python -m goalbias.sizing.startup_study`` on " in text
    assert "   * - X on VDD\n     - fs, high resistors\n     - 503\n" in text


def test_report_parses_without_warnings(tmp_path):
    from docutils import core, nodes

    path = tmp_path / "study.rst"
    study.write_report(ROWS, 60, "python -m goalbias.sizing.startup_study", str(path))
    stream = io.StringIO()
    tree = core.publish_doctree(path.read_text(), settings_overrides={"report_level": 1, "halt_level": 5,
                                                                      "warning_stream": stream})
    messages = [message.astext() for message in tree.findall(nodes.system_message)]
    print(f"startup_study: docutils said {stream.getvalue()!r}")
    assert stream.getvalue() == "" and messages == []
    assert [comment.astext() for comment in tree.findall(nodes.comment)] == [
        "generated by goalbias.sizing.startup_study; run it again rather than edit this file"]
    assert len(list(tree.findall(nodes.table))) == 1


@pytest.mark.parametrize("floor", [startup.FLOOR_A, 2e-9], ids=["as-read", "moved"])
def test_report_gives_the_floor_of_the_startup_reader(tmp_path, monkeypatch, floor):
    monkeypatch.setattr(startup, "FLOOR_A", floor)
    path = tmp_path / "study.rst"
    study.write_report(ROWS, 60, "python -m goalbias.sizing.startup_study", str(path))
    text = " ".join(path.read_text().split())
    found = re.findall(r"settled above (\S+) nA", text)
    print(f"startup_study: floor {floor * 1e9:g} nA, the text gives {found}")
    assert found == [f"{floor * 1e9:g}"]


def test_a_second_write_replaces_the_report(tmp_path):
    path = tmp_path / "study.rst"
    fresh = tmp_path / "fresh.rst"
    study.write_report(ROWS, 60, "python -m goalbias.sizing.startup_study", str(path))
    study.write_report(ROWS[1:], 30, "python -m goalbias.sizing.startup_study --jobs 2", str(path))
    study.write_report(ROWS[1:], 30, "python -m goalbias.sizing.startup_study --jobs 2", str(fresh))
    text = path.read_text()
    print(text)

    # the time of the run may differ by a minute between the two writes
    def timeless(report):
        return re.sub(r"(?m)^Run: .*$", "Run:", report)

    assert timeless(text) == timeless(fresh.read_text())
    assert text.count(".. generated by") == 1 and "X on VDD\n     - ss" not in text
