# Mirror LOD bench runner

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from goalbias import lod  # noqa: E402
from goalbias.errors import CheckError  # noqa: E402

DECK = os.path.join(ROOT, "benches", "mirror_lod.sp")
MODELS = re.compile(r"^\.lib .*$", re.M)
NODES = {"G": "g", "S": "0", "D2": "d2", "D3": "d3", "B": "0"}
FIGURE = re.compile(r"^lod_ratio_err_pct = (\S+)$", re.M)

# the kit's spinit settings, and one thread
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def fail(message):
    print(f"mirror_lod: FAIL {message}")
    return 1


def models_line():
    """The corner's models from signoff, or the kit's typical section when run by hand."""
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        return f".include {header}"
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return f".lib {os.path.join(pdk, 'sky130A', 'libs.tech', 'ngspice', 'sky130.lib.spice')} tt"


def main(argv=None):
    parser = argparse.ArgumentParser(description="copy error of the extracted 1:1:3 example with its drawn sa and sb, at 10 nA")
    parser.add_argument("--cell", default="mirror_1_1_3")
    parser.add_argument("--dir", default=os.path.join(ROOT, "build", "primitives"), help="folder of the written views")
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "lod", "mirror_lod")),
                        help="run folder")
    args = parser.parse_args(argv)
    os.makedirs(args.run, exist_ok=True)

    # measure sa and sb on the request netlist, then carry them to the extracted twins
    request = os.path.join(args.run, "request.spice")
    extracted = os.environ.get("SIGNOFF_NETLIST", os.path.join(ROOT, "build", "extracted", args.cell + ".spice"))
    netlist = os.path.join(args.run, "mirror.spice")
    print(f"mirror_lod: measuring sa and sb of {args.cell}, carrying them to {extracted}")
    try:
        lod.run(args.cell, args.dir, request)
        with open(request) as handle:
            annotated = handle.read()
        if not os.path.isfile(extracted):
            raise CheckError(f"{extracted}: missing")
        with open(extracted) as handle:
            text = lod.transfer(handle.read(), annotated, extracted)
        with open(netlist, "w") as handle:
            handle.write(text)
        ports, _ = lod.read_netlist("\n".join(line for line in text.splitlines() if not line[:1].lower() in "cr"), netlist)
    except CheckError as error:
        return fail(str(error))
    if sorted(ports) != sorted(NODES):
        return fail(f"ports {' '.join(ports)}, the deck drives {' '.join(NODES)}")
    subckt = next(line.split()[1] for line in text.splitlines() if line.strip().lower().startswith(".subckt"))

    # fill the run folder
    with open(DECK) as handle:
        deck = MODELS.sub(lambda _: models_line(), handle.read(), count=1)
    deck = deck.replace(".option temp=27", f".option temp={os.environ.get('SIGNOFF_TEMP', '27')}")
    with open(os.path.join(args.run, "mirror_lod.sp"), "w") as handle:
        handle.write(deck)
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
