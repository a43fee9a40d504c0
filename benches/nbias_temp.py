# nbias temperature bench post

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from goalbias import tempco_bench  # noqa: E402
from goalbias.errors import CheckError  # noqa: E402


def main(environment=None):
    environment = os.environ if environment is None else environment
    try:
        corner = tempco_bench.resistor_corner(environment.get("SIGNOFF_RES"))
        folder = environment.get("SIGNOFF_DIR")
        if not folder:
            raise CheckError("no run folder given (SIGNOFF_DIR is unset or empty)")
        log = os.path.join(folder, "run.log")
        if not os.path.isfile(log):
            raise CheckError(f"{log}: missing")
        with open(log, errors="replace") as handle:
            currents = tempco_bench.read_log(handle.read(), log)
        restored = tempco_bench.restore(currents, corner)
        lines = tempco_bench.figures(restored)
    except (CheckError, OSError) as error:
        print(f"nbias_temp: FAIL {error}", file=sys.stderr)
        return 1

    # name the corner and the outputs, then print the figures
    print(f"nbias_temp: resistor corner {environment['SIGNOFF_RES']}, body tempco of the {corner} sheet restored")
    print(f"nbias_temp: outputs in port order: {' '.join(currents[tempco_bench.ROOM_C])}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
