# Mirror LOD bench runner

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from goalbias.checks.common import CheckError  # noqa: E402
from goalbias.lod import read_netlist  # noqa: E402

DECK = os.path.join(ROOT, "benches", "mirror_lod.sp")
KIT_LIB = "/opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice"
NODES = {"G": "g", "S": "0", "D2": "d2", "D3": "d3", "B": "0"}
FIGURE = re.compile(r"^lod_ratio_err_pct = (\S+)$", re.M)

# the kit's spinit settings, and one thread
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def fail(message):
    print(f"mirror_lod: FAIL {message}")
    return 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="copy error of an annotated 1:1:3 mirror at 10 nA")
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build", "lod", "mirror_1_1_3.spice"))
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "lod", "mirror_lod"), help="run folder")
    args = parser.parse_args(argv)

    # read the annotated subcircuit
    print(f"mirror_lod: reading {args.netlist}")
    try:
        if not os.path.isfile(args.netlist):
            raise CheckError(f"{args.netlist}: missing")
        with open(args.netlist) as handle:
            text = handle.read()
        ports, devices = read_netlist(text, args.netlist)
    except CheckError as error:
        return fail(str(error))
    bare = [device.name for device in devices if "sa" not in device.params or "sb" not in device.params]
    if bare:
        return fail(f"{len(bare)} transistors without sa and sb, first {bare[0]} (run python -m goalbias.lod first)")
    if sorted(ports) != sorted(NODES):
        return fail(f"ports {' '.join(ports)}, the deck drives {' '.join(NODES)}")
    subckt = next(line.split()[1] for line in text.splitlines() if line.strip().lower().startswith(".subckt"))

    # find the kit's library
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = os.path.join(pdk, "sky130A", "libs.tech", "ngspice", "sky130.lib.spice")
    if not os.path.isfile(library):
        return fail(f"{library}: missing")

    # fill the run folder
    os.makedirs(args.run, exist_ok=True)
    with open(DECK) as handle:
        deck = handle.read().replace(KIT_LIB, library)
    with open(os.path.join(args.run, "mirror_lod.sp"), "w") as handle:
        handle.write(deck)
    shutil.copyfile(args.netlist, os.path.join(args.run, "mirror.spice"))
    with open(os.path.join(args.run, "dut.spice"), "w") as handle:
        handle.write(f"Xmirror {' '.join(NODES[port] for port in ports)} {subckt}\n")
    with open(os.path.join(args.run, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)

    # run ngspice
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        return fail("ngspice not on PATH")
    print(f"mirror_lod: running ngspice in {args.run}")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", "mirror_lod.sp"], cwd=args.run, env=environment,
                            capture_output=True, text=True)
    with open(os.path.join(args.run, "mirror_lod.out"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    figures = FIGURE.findall(result.stdout)
    if result.returncode != 0 or len(figures) != 2:
        return fail(f"ngspice exited {result.returncode} with {len(figures)} of 2 figures, see {args.run}/mirror_lod.out")

    print("mirror_lod: D2 against 10 nA, then D3 against 30 nA")
    for figure in figures:
        print(f"lod_ratio_err_pct = {figure}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
