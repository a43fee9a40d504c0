# goalbias command

import argparse
import os
import stat
import sys

from . import grid, lod
from .checks import area, extracted, resistance, ring as ring_check
from .checks.common import read_summary, verdict
from .errors import CheckError
from .primitives.mim import MAX_SIDE as MIM_SIDE, MAX_UNITS as MIM_UNITS, UNIT_MAX as MIM_MAX, UNIT_MIN as MIM_MIN, mim
from .primitives.mirror import (CASCODE_L_MIN, DEFAULT_CASCODE_L, MAX_BRANCH_UNITS, MAX_BRANCHES, MAX_GATES, MAX_ROWS,
                                MAX_STACK, MAX_UNITS, mirror)
from .primitives.pair import PATTERNS, pair
from .primitives.pnp import EMITTERS, MAX_SIDE as PNP_SIDE, pnp
from .primitives.resistor import DEVICES as RESISTORS, L_MAX, L_MIN, MAX_FOLD, MAX_OHMS, WIDTHS, resistor
from .primitives.ring import IMPLANT, INNER_MAX, INNER_MIN, ring
from .requests import RequestError, parse_ratio
from .tech import DEVICES, MAX_GATE_L, MAX_UNIT_W, rule

PRIMITIVES = ("mirror", "pair", "resistor", "mim", "pnp", "ring")
OUTPUT = "a path to a file ending in .gds"

# help texts that give each bound
GRID_NOTE = "Sizes are in um, on the 5 nm grid."
UNIT_W = f"unit width in um, {rule('difftap.2'):g} to {MAX_UNIT_W:g}, on the 5 nm grid"
UNIT_L = (f"gate length in um, {min(info['l_min'] for info in DEVICES.values()):g} to {MAX_GATE_L:g}, "
          "on the 5 nm grid")
ROWS = f"unit rows, 1 to {MAX_ROWS}; the smallest outline of 3:1 or squarer when left out"
OUTPUT_HELP = "GDS path NAME.gds, where NAME does not start with a dot; the .spice, .lef and .json go beside it"

NOT_BUILT = {}


def _stack(text):
    parts = text.split(":")
    try:
        values = [int(part) for part in parts]
    except ValueError:
        raise RequestError("stack", text, "a whole number of at least 1, or one for each branch as 2:4") from None
    return values[0] if len(values) == 1 else values


def _size(parameter, text):
    try:
        return float(text)
    except ValueError:
        raise RequestError(parameter, text, "a number in um") from None


def _dummy_l(args):
    return None if args.dummy_l is None else _size("dummy_l", args.dummy_l)


def _cascode(text):
    """Every branch for the bare flag, else one 1 or 0 for each branch as 1:1:0."""
    if text is None or text is True:
        return bool(text)
    flags = {"1": True, "0": False}
    parts = text.split(":")
    if not all(part in flags for part in parts):
        raise RequestError("cascode", text, "the bare flag for every branch, or a 1 or 0 for each branch as 1:1:0")
    return [flags[part] for part in parts]


def _sources(text):
    return text if text in ("common", "separate") else text.split(":")


def _count(text):
    return _count_of("rows", text)


def _count_of(parameter, text):
    try:
        return int(text)
    except ValueError:
        raise RequestError(parameter, text, "a whole number of at least 1") from None


def _units(text):
    parts = text.split(":")
    if len(parts) != 2:
        raise RequestError("units", text, "two whole numbers of at least 1, as 1:8")
    return [_count_of("units", part) for part in parts]


def _output(path):
    """The -o path of a primitive: a file NAME.gds, where NAME does not start with a dot."""
    name = os.path.basename(path)
    if not name.endswith(".gds"):
        raise RequestError("-o", path, OUTPUT)
    if name == ".gds" or name.startswith("."):
        raise RequestError("-o", path, OUTPUT + ", with a name before .gds that does not start with a dot")
    try:
        mode = os.stat(path).st_mode
    except OSError:
        return path
    if not stat.S_ISREG(mode):
        raise RequestError("-o", path, OUTPUT + ", not a folder or a device")
    return path


def _parser():
    parser = argparse.ArgumentParser(prog="goalbias", description="SKY130 layout primitives for nanoamp analog circuits")
    commands = parser.add_subparsers(dest="command", required=True)
    defaults = argparse.ArgumentDefaultsHelpFormatter

    command = commands.add_parser("mirror", help="stacked shared-diffusion mirror", formatter_class=defaults,
                                  description=GRID_NOTE)
    command.add_argument("--dev", required=True, help="device: " + ", ".join(DEVICES))
    command.add_argument("--ratio", required=True, help=f"branch unit counts, reference first, as 1:1:3; 1 to "
                         f"{MAX_BRANCHES} branches of 1 to {MAX_BRANCH_UNITS} units, at most {MAX_UNITS} units "
                         f"and {MAX_GATES} gates in all")
    command.add_argument("--w", required=True, help=UNIT_W)
    command.add_argument("--l", required=True, help=UNIT_L)
    command.add_argument("--stack", default="1", help=f"series gates in each unit, 1 to {MAX_STACK}, or one for "
                         "each branch as 2:4")
    command.add_argument("--dummies", action=argparse.BooleanOptionalAction, default=True,
                         help="dummy gates at the row ends")
    command.add_argument("--dummy-l", default=None,
                         help="dummy gate length in um, from 0.15 up to l; the kit's shortest gate, 0.15, when left out")
    command.add_argument("--diode", action=argparse.BooleanOptionalAction, default=True,
                         help="tie the reference drain to the gate")
    command.add_argument("--sources", default="common",
                         help="common, separate, or a source net for each branch as S:S2:S; branches of one net share "
                              "diffusion")
    command.add_argument("--cascode", nargs="?", const=True, default=None,
                         help="a cascode gate on each unit's strip, between its gates and its drain: the bare flag for "
                              "every branch, or a 1 or 0 for each branch as 1:1:0")
    command.add_argument("--cascode-l", default=None,
                         help=f"cascode gate length in um, {CASCODE_L_MIN:g} to {MAX_GATE_L:g}; "
                              f"{DEFAULT_CASCODE_L:g} when left out")
    command.add_argument("--capacitor", action=argparse.BooleanOptionalAction, default=False,
                         help="one branch as a MOS capacitor, drain and source on S; needs --no-diode")
    command.add_argument("--ring", default=None, help="ptap or ntap; the one that matches the device when left out")
    command.add_argument("--rows", default=None, help=ROWS)
    command.add_argument("--name", default=None, help="cell name; one that encodes the request when left out")
    command.add_argument("-o", "--output", required=True, help=OUTPUT_HELP)

    command = commands.add_parser("pair", help="matched pair", formatter_class=defaults, description=GRID_NOTE)
    command.add_argument("--dev", required=True, help="device: " + ", ".join(DEVICES))
    command.add_argument("--w", required=True, help=UNIT_W)
    command.add_argument("--l", required=True, help=UNIT_L)
    command.add_argument("--stack", default="1", help=f"series gates in each unit, 1 to {MAX_STACK}")
    command.add_argument("--units", default="1:1", help=f"unit counts of the two devices, as 1:8; 1 to "
                         f"{MAX_BRANCH_UNITS} each, at most {MAX_UNITS} units and {MAX_GATES} gates together")
    command.add_argument("--pattern", default="common_centroid", help="pattern: " + ", ".join(PATTERNS))
    command.add_argument("--common-source", action=argparse.BooleanOptionalAction, default=True,
                         help="one source S for both devices, else S1 and S2")
    command.add_argument("--dummies", action=argparse.BooleanOptionalAction, default=True,
                         help="dummy gates at the row ends")
    command.add_argument("--dummy-l", default=None,
                         help="dummy gate length in um, from 0.15 up to l; the kit's shortest gate, 0.15, when left out")
    command.add_argument("--ring", default=None, help="ptap or ntap; the one that matches the device when left out")
    command.add_argument("--rows", default=None, help=ROWS)
    command.add_argument("--name", default=None, help="cell name; one that encodes the request when left out")
    command.add_argument("-o", "--output", required=True, help=OUTPUT_HELP)

    command = commands.add_parser("resistor", help="res_xhigh_po meander", formatter_class=defaults,
                                  description="The leg length is solved from ohms and drawn on the 5 nm grid.")
    command.add_argument("--dev", required=True, help="device: " + ", ".join(RESISTORS))
    command.add_argument("--ohms", required=True, help=f"resistance at the typical corner, above 0 and at most "
                         f"{MAX_OHMS:g} ohm, with each leg's body {L_MIN:g} to {L_MAX:g} um long")
    command.add_argument("--w", default="0.35", help="leg width in um: " + ", ".join(f"{w:g}" for w in WIDTHS))
    command.add_argument("--fold", default="1", help=f"legs in series, 1 to {MAX_FOLD}")
    command.add_argument("--dummies", action=argparse.BooleanOptionalAction, default=True,
                         help="a dummy leg on each side, on the ring net")
    command.add_argument("--name", default=None, help="cell name; one that encodes the request when left out")
    command.add_argument("-o", "--output", required=True, help=OUTPUT_HELP)

    command = commands.add_parser("mim", help="cap_mim_m3_1 array", formatter_class=defaults, description=GRID_NOTE)
    mim_side = f"1 to {MIM_SIDE}, at most {MIM_UNITS} units in all"
    command.add_argument("--rows", default="1", help=f"unit rows, {mim_side}")
    command.add_argument("--cols", default="1", help=f"unit columns, {mim_side}")
    command.add_argument("--w", default="5", help=f"unit width in um, {MIM_MIN:g} to {MIM_MAX:g}, on the 5 nm grid")
    command.add_argument("--l", default="5", help=f"unit length in um, {MIM_MIN:g} to {MIM_MAX:g}, on the 5 nm grid")
    command.add_argument("--name", default=None, help="cell name; one that encodes the request when left out")
    command.add_argument("-o", "--output", required=True, help=OUTPUT_HELP)

    command = commands.add_parser("pnp", help="pnp_05v5 array", formatter_class=defaults,
                                  description="The emitter sizes are the kit's own, and every shape lies on the 5 nm grid.")
    command.add_argument("--rows", default="1", help=f"unit rows, 1 to {PNP_SIDE}")
    command.add_argument("--cols", default="1", help=f"unit columns, 1 to {PNP_SIDE}")
    command.add_argument("--emitter", default="0p68", help="emitter: " + ", ".join(EMITTERS))
    command.add_argument("--center", action=argparse.BooleanOptionalAction, default=False,
                         help="wire the centre unit's emitter apart, as EC")
    command.add_argument("--name", default=None, help="cell name; one that encodes the request when left out")
    command.add_argument("-o", "--output", required=True, help=OUTPUT_HELP)

    command = commands.add_parser("ring", help="closed tap ring", formatter_class=defaults, description=GRID_NOTE)
    command.add_argument("--kind", required=True, help="tap kind: " + ", ".join(IMPLANT))
    command.add_argument("--inner", nargs=2, required=True, metavar=("W", "H"),
                         help=f"clear inside in um, {INNER_MIN:g} to {INNER_MAX:g} each, on the 5 nm grid")
    command.add_argument("--name", default=None, help="cell name; one that encodes the request when left out")
    command.add_argument("-o", "--output", required=True, help=OUTPUT_HELP)

    command = commands.add_parser("size", help="nbias sizing report, or its check against a simulation",
                                  formatter_class=defaults)
    command.add_argument("what", choices=["nbias", "check"], help="nbias prints the report; check simulates it")
    command.add_argument("--schematic", default="cells/nbias.spice", help="schematic that check simulates")

    command = commands.add_parser("build", help="write a block's views", formatter_class=defaults)
    command.add_argument("block", choices=["nbias"])
    command.add_argument("-o", "--output", default="build/nbias", help="folder")

    command = commands.add_parser("grid", help="write every cell of the primitive grid", formatter_class=defaults)
    command.add_argument("-o", "--output", default="build/primitives", help="folder")

    check = commands.add_parser("check", help="run an own check on written cells", formatter_class=defaults,
                                description="The options may stand anywhere after check, among the cell names too.")
    check.add_argument("check", choices=sorted(CHECKS))
    check.add_argument("cells", nargs="*", help="cell names; every grid cell when left out")
    check.add_argument("--dir", default="build/primitives", help="folder of the written views")
    check.add_argument("--extracted", default="build/extracted", help="folder of signoff extract's netlists")

    for name, what in NOT_BUILT.items():
        commands.add_parser(name, help=f"{what} (not built yet)")
    return parser, check


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] in NOT_BUILT:
        print(f"goalbias: {NOT_BUILT[argv[0]]} is not built yet; signoff/pending lists it", file=sys.stderr)
        return 2
    parser, check = _parser()
    if argv[:1] == ["check"]:
        # Argparse takes the check name and the cells in one go, so an option between them would end the cells;
        # the check's own parser reads its options first and its names after.
        args = check.parse_intermixed_args(argv[1:], argparse.Namespace(command="check"))
    else:
        args = parser.parse_args(argv)
    try:
        if args.command in PRIMITIVES:
            _output(args.output)
        if args.command == "mirror":
            rows = None if args.rows is None else _count(args.rows)
            cell = mirror(args.dev, ratio=parse_ratio(args.ratio), w=_size("w", args.w), l=_size("l", args.l),
                          stack=_stack(args.stack), dummies=args.dummies, ring=args.ring, diode=args.diode,
                          sources=_sources(args.sources), rows=rows, name=args.name, dummy_l=_dummy_l(args),
                          cascode=_cascode(args.cascode),
                          cascode_l=None if args.cascode_l is None else _size("cascode_l", args.cascode_l),
                          capacitor=args.capacitor)
        elif args.command == "pair":
            rows = None if args.rows is None else _count(args.rows)
            cell = pair(args.dev, w=_size("w", args.w), l=_size("l", args.l), stack=_count_of("stack", args.stack),
                        units=_units(args.units), pattern=args.pattern, common_source=args.common_source,
                        dummies=args.dummies, ring=args.ring, rows=rows, name=args.name, dummy_l=_dummy_l(args))
        elif args.command == "resistor":
            cell = resistor(args.dev, ohms=_size("ohms", args.ohms), w=_size("w", args.w),
                            fold=_count_of("fold", args.fold), dummies=args.dummies, name=args.name)
        elif args.command == "mim":
            cell = mim(rows=_count_of("rows", args.rows), cols=_count_of("cols", args.cols), w=_size("w", args.w),
                       l=_size("l", args.l), name=args.name)
        elif args.command == "pnp":
            cell = pnp(rows=_count_of("rows", args.rows), cols=_count_of("cols", args.cols), emitter=args.emitter,
                       center=args.center, name=args.name)
        elif args.command == "ring":
            cell = ring(args.kind, inner=[_size("inner", value) for value in args.inner], name=args.name)
        elif args.command == "size":
            return _size_nbias(args.what, args.schematic)
        elif args.command == "build":
            return _build_nbias(args.output)
        elif args.command == "check":
            cells = args.cells or _of_kind(args.dir, list(grid.CELLS), SCOPE.get(args.check))
            return run_check(args.check, cells, args.dir, args.extracted)
        else:
            for cell in grid.build(args.output):
                print(f"{cell.name}: area_um2 = {cell.area_um2:.4f}")
            return 0
    except RequestError as error:
        print(f"goalbias: refused: {error}", file=sys.stderr)
        return 2

    try:
        paths = cell.write(args.output)
    except OSError:
        print(f"goalbias: cannot write {args.output}", file=sys.stderr)
        return 2
    for path in paths:
        print(f"wrote {path}")
    print(f"{cell.name}: area_um2 = {cell.area_um2:.4f}")
    return 0


def _size_nbias(what, schematic_path):
    from .checks import sizing as sizing_check
    from .sizing import nbias as sizing

    lines, problems = sizing.report()
    if what == "nbias":
        print("\n".join(lines))
        return _simulate_geometries(sizing.choose()) if not problems else 1
    chosen = sizing.choose()
    return verdict("sizing", lambda: sizing_check.check(schematic_path, sizing.core_current(chosen, "tt", 27),
                                                        sizing.rb_ohms(chosen, "tt")))


def _simulate_geometries(chosen):
    from .blocks.nbias import schematic
    from .sizing import bins

    devices = bins.geometries(schematic(chosen))
    print(f"\noperating point of {len(devices)} device geometries at {len(bins.points())} corners and temperatures")
    try:
        problems = bins.simulate(devices)
    except CheckError as error:
        problems = [str(error)]
    for problem in problems:
        print(f"size nbias: does not simulate: {problem}")
    print(f"size nbias: {'refused' if problems else 'every geometry simulates'}")
    return 1 if problems else 0


def _build_nbias(folder):
    from .blocks.nbias_layout import layout
    from .sizing import nbias as sizing

    block = layout(sizing.choose())
    try:
        paths = block.write(os.path.join(folder, "nbias.gds"))
    except OSError:
        print(f"goalbias: cannot write {folder}", file=sys.stderr)
        return 2
    for path in paths:
        print(f"wrote {path}")
    box = block.bbox()
    print(f"nbias: {box.width:.2f} x {box.height:.2f} um, area_um2 = {block.area_um2:.2f}")
    return 0


def _lod(folder, extracted_folder, cell):
    problems = lod.run(cell, folder, os.path.join("build", "lod", cell + ".spice"))
    return problems, f"{cell}: {'surroundings differ' if problems else 'every unit sees the same surroundings'}"


CHECKS = {
    "area": lambda folder, extracted_folder, cell: area.check(folder, cell),
    "extracted": extracted.check,
    "lod": _lod,
    "resistance": resistance.check,
    "ring": lambda folder, extracted_folder, cell: ring_check.check(folder, cell),
}


# the primitives that a check judges when no cell is named; the others hold nothing it measures
SCOPE = {
    "lod": ("mirror", "pair"),
    "resistance": ("resistor",),
    "ring": ("mirror", "pair", "pnp", "resistor", "ring"),
}


def _of_kind(folder, cells, primitives):
    """Grid cells of the given primitives; a cell whose summary cannot be read stays in, so it fails."""
    if primitives is None:
        return cells
    kept = []
    for cell in cells:
        try:
            primitive = read_summary(os.path.join(folder, cell + ".json"))["request"].get("primitive")
            if primitive not in primitives:
                print(f"{cell}: a {primitive}, not judged by this check")
                continue
        except (CheckError, AttributeError):
            pass
        kept.append(cell)
    return kept


def run_check(name, cells, folder, extracted_folder):
    """Every cell is checked; an unreadable input fails like a mismatch, and no cell at all fails."""
    if not cells:
        print(f"check {name}: cannot run, no cell to check")
        return 1
    failed = 0
    for cell in cells:
        try:
            problems, report = CHECKS[name](folder, extracted_folder, cell)
        except CheckError as error:
            problems, report = [str(error)], f"{cell}: cannot run"
        print(report)
        for problem in problems:
            print(f"{cell}: FAIL {problem}")
        failed += bool(problems)
    print(f"check {name}: {len(cells) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
