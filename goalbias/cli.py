# goalbias command

import argparse
import os
import sys

from . import grid, lod
from .checks import area, extracted, ring as ring_check
from .checks.common import CheckError, read_summary
from .primitives.mirror import mirror
from .primitives.ring import ring
from .requests import RequestError, parse_ratio


def _stack(text):
    parts = text.split(":")
    try:
        values = [int(part) for part in parts]
    except ValueError:
        raise RequestError("stack", text, "a whole number of at least 1, or one for each branch as 2:4") from None
    return values[0] if len(values) == 1 else values


def _size(text):
    try:
        return float(text)
    except ValueError:
        raise RequestError("size", text, "a number in um") from None


def _parser():
    parser = argparse.ArgumentParser(prog="goalbias", description="SKY130 layout primitives for nanoamp analog circuits")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("mirror", help="stacked shared-diffusion mirror")
    command.add_argument("--dev", required=True)
    command.add_argument("--ratio", required=True, help="branch unit counts, reference first, as 1:1:3")
    command.add_argument("--w", required=True, type=str, help="unit width in um, drawn as two halves")
    command.add_argument("--l", required=True, type=str, help="gate length in um")
    command.add_argument("--stack", default="1", help="series gates per half, or one per branch as 2:4")
    command.add_argument("--dummies", action=argparse.BooleanOptionalAction, default=True)
    command.add_argument("--diode", action=argparse.BooleanOptionalAction, default=True,
                         help="tie the reference drain to the gate")
    command.add_argument("--sources", default="common", help="common or separate")
    command.add_argument("--ring", default=None, help="ptap or ntap")
    command.add_argument("--rows", default=None, help="strip rows, chosen from the length when left out")
    command.add_argument("--name", default=None)
    command.add_argument("-o", "--output", required=True, help="GDS path; the .spice, .lef and .json go beside it")

    command = commands.add_parser("ring", help="closed tap ring")
    command.add_argument("--kind", required=True, help="ptap or ntap")
    command.add_argument("--inner", nargs=2, required=True, metavar=("W", "H"), help="clear inside in um")
    command.add_argument("--name", default=None)
    command.add_argument("-o", "--output", required=True)

    command = commands.add_parser("grid", help="write every cell of the primitive grid")
    command.add_argument("-o", "--output", default="build/primitives", help="folder")

    command = commands.add_parser("check", help="run an own check on written cells")
    command.add_argument("check", choices=sorted(CHECKS))
    command.add_argument("cells", nargs="*", help="cell names; every grid cell when left out")
    command.add_argument("--dir", default="build/primitives", help="folder of the written views")
    command.add_argument("--extracted", default="build/extracted", help="folder of signoff extract's netlists")

    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        if args.command == "mirror":
            rows = None if args.rows is None else _count(args.rows)
            cell = mirror(args.dev, ratio=parse_ratio(args.ratio), w=_size(args.w), l=_size(args.l),
                          stack=_stack(args.stack), dummies=args.dummies, ring=args.ring, diode=args.diode,
                          sources=args.sources, rows=rows, name=args.name)
        elif args.command == "ring":
            cell = ring(args.kind, inner=[_size(value) for value in args.inner], name=args.name)
        elif args.command == "check":
            cells = args.cells or list(grid.CELLS)
            if args.check == "lod" and not args.cells:
                cells = _mirrors(args.dir, cells)
            return run_check(args.check, cells, args.dir, args.extracted)
        else:
            for cell in grid.build(args.output):
                print(f"{cell.name}: area_um2 = {cell.area_um2:.4f}")
            return 0
    except RequestError as error:
        print(f"goalbias: refused: {error}", file=sys.stderr)
        return 2

    for path in cell.write(args.output):
        print(f"wrote {path}")
    print(f"{cell.name}: area_um2 = {cell.area_um2:.4f}")
    return 0


def _lod(folder, extracted_folder, cell):
    problems = lod.run(cell, folder, os.path.join("build", "lod", cell + ".spice"))
    return problems, f"{cell}: {'surroundings differ' if problems else 'every unit sees the same surroundings'}"


CHECKS = {
    "area": lambda folder, extracted_folder, cell: area.check(folder, cell),
    "extracted": extracted.check,
    "lod": _lod,
    "ring": lambda folder, extracted_folder, cell: ring_check.check(folder, cell),
}


def _mirrors(folder, cells):
    """Grid cells drawn as mirrors; a cell whose summary cannot be read stays in, so it fails."""
    kept = []
    for cell in cells:
        try:
            if read_summary(os.path.join(folder, cell + ".json"))["request"].get("primitive") != "mirror":
                print(f"{cell}: not a mirror, holds no gate to measure")
                continue
        except CheckError:
            pass
        kept.append(cell)
    return kept


def run_check(name, cells, folder, extracted_folder):
    """Every cell is checked; an unreadable input fails like a mismatch."""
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


def _count(text):
    try:
        return int(text)
    except ValueError:
        raise RequestError("rows", text, "a whole number of at least 1") from None


if __name__ == "__main__":
    sys.exit(main())
