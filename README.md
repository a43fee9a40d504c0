# goalbias

goalbias draws compact SKY130 layout primitives for nanoamp analog circuits. Each primitive is a Python function (and a command) that takes a request, draws the layout with gdstk and writes GDS, a SPICE netlist written from the request, and a LEF abstract. The first block built from them, nbias, is a beta-multiplier current reference with eight cascoded 10 nA outputs for a harvesting power manager. It is not laid out yet.

## Set-up

On a fresh machine with the PDK in `$PDK_ROOT`, run these from the repository root:

    make setup grid   # Python environment in build/venv, then every primitive-grid cell in build/primitives/
    make test         # pytest, the own checks and both sign-off runs

The main job is the primitive grid for now. Once nbias exists, `make nbias` builds it. `make setup` needs GNU make and a Python 3.11 with the klayout module (`$PYTHON_EXE`), and installs gdstk and pytest from PyPI. CI runs `.ci/run`, which installs what is missing, runs the same two commands and prints `signoff/pending`.

## Tools

The flow needs `signoff`, the machine's sign-off command, together with Magic, Netgen, KLayout and ngspice on `PATH`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`, which CI prints.

| package | used for |
|---|---|
| gdstk | drawing and writing GDS |
| klayout (Python module) | reading GDS back in the own checks |
| numpy | gdstk's arrays |
| pytest | tests |

Every package that the plan names was served by PyPI.

## Primitives

### Mirror

    goalbias mirror --dev nfet_01v8 --ratio 1:1:3 --w 1 --l 4 --stack 2 --dummies --ring ptap -o build/m13.gds

The same call from Python:

    import goalbias
    m = goalbias.mirror("pfet_01v8", ratio=[1, 1, 3], w=1, l=4, stack=2)
    m.gds("build/m.gds"); m.spice("build/m.spice"); m.lef("build/m.lef")
    m.area_um2

Every unit sits on one diffusion strip as two half-width stacks that share the unit's drain, so every unit boundary is a source and any order is legal. The units are ordered to bring each branch's centroid to the middle of the strip, and `m.report` gives each branch's centroid offset in um. A dummy stack at each end of a row has its gates and outer diffusion on the source. One tap ring encloses the strip (ptap for nfet, ntap in an n-well for pfet). A strip longer than 120 um is folded into rows, and rows are grouped with an inner tap strip between groups, so no diffusion lies more than 15 um from a tap.

| parameter | meaning |
|---|---|
| `dev` | `nfet_01v8` or `pfet_01v8` |
| `ratio` | unit count of each branch, reference first |
| `w`, `l` | unit width (two halves of w/2, each at least 0.42 um) and gate length (at most 16 um) |
| `stack` | series gates in each half, one number or one for each branch (`2:4`) |
| `dummies` | dummy stacks at the row ends (default on) |
| `diode` | tie the reference drain to the gate (default on); `--no-diode` leaves `D1` a port of its own |
| `sources` | `common` (one source rail `S`) or `separate` (one source `Sk` for each branch, with diffusion breaks between branches), for cascode rows |
| `ring` | `ptap` or `ntap`, the one that matches the device |
| `rows` | strip rows, chosen from the strip length when left out |

The ports are `G`, `S` (or `S1` ... `Sn`), the branch drains `D1` ... `Dn` (without `D1` when the reference is diode-connected) and the ring `B`, all labelled on met1. The gate line runs on met1 under the strip, the source rail on met1 over it, and each branch drain on its own met2 track. A diode-connected reference drain drops to the gate line in li1 and needs no track.

### Tap ring

    goalbias ring --kind ptap --inner 20 10 -o build/ring.gds

`goalbias.ring("ptap", inner=(20, 10))` draws a closed tap loop around a clear inside of 20 um by 10 um, contacted to li1 and strapped in li1 and met1 all round. An ntap ring lies in an n-well. The ring is one net, the port `B`.

### Refused requests

A request that the kit cannot draw is refused before anything is written, with a message that names the parameter and the allowed values, and the command exits with status 2. This covers an unknown device, a ratio with a zero or in the wrong form, a stack below 1, a half-width below 0.42 um, a gate longer than 16 um and a ring that does not match the device.

## Checks

| command | checks |
|---|---|
| `make drc`, `make lvs`, `make pex` | the matching groups of `signoff run` on both configurations |
| `make sim` | the specification rows, `signoff run --only spec` |
| `make check-area` | `area_um2` against the bounding box of the written GDS read afresh, within one 5 nm grid step |
| `make check-extracted` | every extracted transistor's W and L, and each branch's unit and stack counts, against the request within 1 % (after `signoff extract`) |
| `make check-ring` | the tap ring is one closed loop strapped in li1 and met1 around every diffusion |
| `make test` | pytest, the three checks above, and `signoff run` on `signoff/primitives.toml` and `signoff/nbias.toml` |

The primitive grid (`signoff/primitives.toml`, cells from `goalbias/grid.py`) holds a 1:1:3 nfet mirror with stack 2 and dummies, a 1:1 pfet mirror, a 1:8 nfet mirror folded into two rows, a cascode row with its own gate, separate sources and a stack for each branch, a mirror of 16 rows with an inner tap strip, two short-gate mirrors, a ptap and an ntap ring, and 24 mirror requests drawn from a fixed seed over every option (`sweep_00` to `sweep_23`). Two planted faults (`tests/faults/`) break what only the own checks can see, and `signoff run` confirms that each is caught. The bench `benches/mirror_ratio.sp` checks that each extracted mirror copies its ratio at 10 nA. The ring cells hold no device, and `signoff`'s LVS refuses a schematic without one, so their LVS items stay on the pending list with a `tool:` reason and `make check-ring` stands in.

The design review of the block and the tests that cover each finding are in `doc/design_review.rst`.
