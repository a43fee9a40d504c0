# nbias restart figures from a sign-off run

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from goalbias import startup  # noqa: E402
from goalbias.errors import CheckError  # noqa: E402

# the row restart_after_dip holds the dips where X swings back far enough to kick
ROWS = {"zero": "t_restart_us", "mid": "t_restart_us", "shallow": "t_restart_shallow_us"}


def main():
    folder = startup.run_folder("nbias_dip")
    if folder is None:
        return 2

    # read every dip before printing any figure
    figures = {}
    try:
        for dip in startup.DIPS_V:
            print(f"nbias_dip: reading {startup.dip_filename(dip)} in {folder}")
            figures[dip] = startup.read_dip(folder, dip)
    except CheckError as error:
        print(f"nbias_dip: {error}", file=sys.stderr)
        return 1

    # print the restart times, then the other figures, one line for each output in port order
    for dip, outputs in figures.items():
        for output in outputs:
            print(f"{ROWS[dip]} = {startup.figure_text(output.restart_us)}")
    for dip, outputs in figures.items():
        for name, field in (("floor", "floor_na"), ("peak", "peak_na"), ("settled", "settled_na")):
            for output in outputs:
                print(f"{name}_{dip}_na = {startup.figure_text(getattr(output, field))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
