# Resistor tempco study runner

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from goalbias.sizing import tempco  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="res_xhigh_po leg against a plain resistor with the body tempco")
    parser.add_argument("--corner", action="append", choices=tempco.CORNERS,
                        help="resistor corner, repeatable (default typical and high)")
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "rb_tempco"), help="folder of the run folders")
    args = parser.parse_args(argv)

    status = 0
    for corner in args.corner or ["typical", "high"]:
        run_dir = os.path.join(args.run, corner)
        print(f"rb_tempco: running the {corner} resistor corner in {run_dir}")
        try:
            readings = tempco.measure(corner, run_dir)
        except tempco.TempcoError as error:
            print(f"rb_tempco: FAIL {error}")
            status = 1
            continue

        # print the readings beside the hand factor
        print(f"rb_tempco: {corner}, TC1 = {tempco.tc1(corner):.3e} /K, TC2 = {tempco.TC2:.1e} /K2")
        print(f"{'temp_c':>7} {'kit_kohm':>10} {'plain_kohm':>11} {'measured':>9} {'hand':>7}")
        for reading in readings:
            print(f"{reading.temp_c:7.0f} {reading.kit_ohms / 1e3:10.3f} {reading.plain_ohms / 1e3:11.3f}"
                  f" {reading.factor:9.4f} {tempco.correction(corner, reading.temp_c):7.4f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
