# nbias restart figures after brown-outs

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from goalbias import startup  # noqa: E402
from goalbias.errors import CheckError  # noqa: E402


def main():
    folder = startup.run_folder("nbias_brownout")
    if folder is None:
        return 2

    # read every brown-out before printing any figure
    print(f"nbias_brownout: reading {startup.BROWNOUT_FILE} in {folder}")
    try:
        figures = startup.read_brownouts(folder)
    except CheckError as error:
        print(f"nbias_brownout: {error}", file=sys.stderr)
        return 1

    # the row's figure holds every depth, then each depth on its own, one line for each output in port order
    for outputs in figures.values():
        for output in outputs:
            print(f"t_restart_us = {startup.figure_text(output.restart_us)}")
    for level, outputs in figures.items():
        for name, field in (("t_restart", "restart_us"), ("floor", "floor_na"), ("peak", "peak_na"),
                            ("settled", "settled_na")):
            unit = "us" if name == "t_restart" else "na"
            for output in outputs:
                print(f"{name}_{level}_{unit} = {startup.figure_text(getattr(output, field))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
