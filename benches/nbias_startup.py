# nbias start-up figures from a sign-off run

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from goalbias import startup  # noqa: E402
from goalbias.errors import CheckError  # noqa: E402


def main():
    folder = startup.run_folder("nbias_startup")
    if folder is None:
        return 2

    # read both ramps before printing any figure
    figures = {}
    try:
        for ramp in startup.RAMPS_S:
            print(f"nbias_startup: reading {startup.filename(ramp)} in {folder}")
            figures[ramp] = startup.read(folder, ramp)
    except CheckError as error:
        print(f"nbias_startup: {error}", file=sys.stderr)
        return 1

    # print one line for each output, in port order
    for ramp, outputs in figures.items():
        for name, field in (("t90", "t90_us"), ("kick_peak", "kick_peak_na"), ("settled", "settled_na")):
            unit = field.rsplit("_", 1)[1]
            for output in outputs:
                print(f"{name}_{ramp}_{unit} = {startup.figure_text(getattr(output, field))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
