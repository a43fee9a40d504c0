# goalbias

goalbias draws compact SKY130 layout primitives for nanoamp analog circuits. Each primitive is a Python function (and a command) that takes a request, draws the layout with gdstk and writes GDS, a SPICE netlist written from the request, and a LEF abstract. The first block built from them, nbias, is a beta-multiplier current reference with eight cascoded 10 nA outputs for a harvesting power manager. Its schematic and its layout are both written from one list of primitive requests, and every row of its specification is judged on the netlist that Magic extracts from the layout.

## Set-up

On a fresh machine with the PDK in `$PDK_ROOT`, run these from the repository root:

    make setup grid   # Python environment in build/venv, then every primitive-grid cell in build/primitives/
    make test         # pytest, the own checks and both sign-off runs

`make grid` draws the primitive grid, and `make nbias` sizes the block and writes its views to `build/nbias/`. `make setup` needs GNU make and a Python 3.11 with the klayout module (`$PYTHON_EXE`), and installs gdstk and pytest from PyPI. CI runs `.ci/run`, which installs what is missing, runs the same two commands and prints `signoff/pending`.

The `make` targets find the environment themselves. To type `goalbias` or `python` with `import goalbias` yourself, activate the environment in each new shell first:

    . build/venv/bin/activate

`make drc`, `make lvs` and `make pex` run the matching groups of `signoff run` on the primitive grid and on the nbias block, and `make sim` runs the specification rows of both configurations, the nbias rows on the block's extracted netlist.

## Tools

The flow needs `signoff`, the machine's sign-off command, together with Magic, Netgen, KLayout and ngspice on `PATH`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`, which CI prints.

| package | used for |
|---|---|
| gdstk | drawing and writing GDS |
| klayout (Python module) | reading GDS back in the own checks |
| numpy | gdstk's arrays |
| pytest | tests |

`make compare` also needs Magic with the kit's `sky130A.magicrc` under `$PDK_ROOT`.

Every package that the plan names was served by PyPI.

## Primitives

### Mirror

    goalbias mirror --dev nfet_01v8 --ratio 1:1:3 --w 1 --l 4 --stack 2 --dummies --ring ptap -o build/m13.gds

The same call from Python:

    import goalbias
    m = goalbias.mirror("pfet_01v8", ratio=[1, 1, 3], w=1, l=4, stack=2)
    m.gds("build/m.gds"); m.spice("build/m.spice"); m.lef("build/m.lef")
    m.area_um2

Every unit is drawn at its full width W as one stack of series gates, with a contacted column at each end. The units lie in rows of one or two, and two units in a row share their middle column (a drain within one branch, or their source). Every row holds the same pattern, so the gate poly runs as one column from the bottom row to the gate strip over the top row, where one poly bar, licon row, li bar and met1 line join every gate on `G`. Each row holds one unit or two mirror-image units, every row is full, and every row turns the same way, so each active gate sees exactly the same length of diffusion (sa and sb) as the gates at its place in the other units. Where a row of two branches must share its source, a row of one branch shares its source too, although it could share its drain, because the first gate of each stack would otherwise lie at the row end in one row and beside the middle column in the next. The unit order counts such stack places as faults, like two nets on one column. Units are placed in a snake, row by row, to bring each branch's centroid to the centre, and `m.report` gives each branch's centroid offset in um and the outline's aspect ratio. The search starts from three orders (grouped by branch, dealt out one unit of each branch at a time, and the largest branch split in two halves about the others), improves each by swapping pairs of units and keeps the best. The reference branch's offset counts twice in that cost, because every other branch copies it. A stack that is long beside W is split over two or more rows, with the inner node contacted in both rows and joined in li1 (the 1:1 mirror at L = 16 um and stack 2 is drawn that way). Each part of the stack keeps inner nodes of its own in the netlist (grid cell `mirror_folded_stack`, a stack of four in two places of two gates).

With `dummies`, a dummy gate of length `dummy_l` sits at each row end, with floating diffusion beyond it. The dummy gates are joined into one column with the rows and tied in li1 straight up into the ring, so they sit on the ring net `B`. This saves a source strip under the rows, where the cascode gates are contacted when the bottom row holds a cascode, and with more than one source net no single source serves every row. One tap ring encloses the array (ptap for nfet, ntap in an n-well for pfet). Where the farthest diffusion would lie more than 14.9 um from a tap contact (Magic's LU.2 grows 14.915 um from the contacts), the rows are split into groups with an inner tap strip between them, each group under its own gate strip; `m.report["tap_reach_um"]` gives the greatest distance and `m.report["groups"]` the number of groups. The builder first starts a new group at the first row out of reach and repeats until every row is in reach. Where fewer groups of even size also keep every row in reach, the fewest such groups are drawn instead. The NMOS units of nbias (grid cell `nbias_nunits`) are drawn in two groups this way, and the split at the first far row alone gave three (measured by drawing the cell once with the even split taken out of the builder).

A unit whose row would lie out of tap reach even alone between two tap strips is drawn as equal parallel fingers, as Magic's generator does with nf. The mirror first draws whole units. Where a row then lies out of reach, each unit is split into the fewest equal fingers of at most 25 um whose width lies on the 5 nm grid, and every finger is placed as a unit of its own branch, with its own inner nodes and its own row between tap strips. A lone row reaches about 28 um between the taps above and below it, so a finger of 25 um always lies in reach. A short row of a wide unit stays whole, because the side contacts reach every point of it (one 0.15 um gate at W = 100 um is one row of 3.6 um). The summary's request and `m.report` give `fingers`, the netlist writes each finger at its own width, and the extracted-size check counts the fingers of every unit. The pfet 1:1 at W = 100 um and L = 16 um (grid cell `mirror_wide_fingers`) is four fingers of 25 um in each unit, in four rows of two with an inner tap strip between each two rows, 35.40 x 106.15 um. The review's request at W = 29 um draws as two fingers of 14.5 um in each unit. The grid cell `mirror_odd_fingers` draws a cascoded 1:1 at W = 57.015 um and L = 15.995 um as three fingers of 19.005 um.

`dummy_l` defaults to the kit's shortest gate, 0.15 um, and may be as long as `l`. A dummy only has to give the outer gate of each row a poly neighbour at the same spacing as inside the row, and to end the diffusion at the same distance from every unit. Every unit of a row is a mirror image of the others, so the dummy's length sets sa and sb alike for every active gate and changes no copy ratio (`make check-lod` and the length-of-diffusion bench hold this). Its length moves the current of every unit alike through the kit's stress terms, so a dummy of length L only costs area: the 1:8 nfet mirror at W = 2 um, L = 8 um is 244.2 um2 with the default and 592.4 um2 with `dummy_l = 8`. The dummy is off (its gate is on `B`) and its outer diffusion floats, so it leaks only into that node's junction. The netlist writes each dummy at its drawn length, and `make check-extracted` holds the extracted dummies to `dummy_l`.

    goalbias mirror --dev nfet_01v8 --ratio 1:2:1 --stack 1:1:2 --w 2 --l 4 --cascode 1:1:0 --cascode-l 0.6 -o build/mc.gds

With `cascode`, each unit carries a cascode gate on its own strip of diffusion, which runs source, the unit's gates, uncontacted diffusion at the minimum poly spacing (0.21 um), the cascode gate of length `cascode_l` at the unit's width, and drain. Every slot of a cascoded request holds a cascode place, so each slot grows by `cascode_l` plus 0.21 um. The place lies on the right in a row of one unit, and towards the row ends in a row of two, so both drains lie outside and the two units share their source in the middle. A branch left uncascoded in the same request leaves its place as bare diffusion, which keeps sa and sb of every gate the same, and a unit that fills several slots carries its cascode in the slot that holds its drain. A cascoded unit's drain must lie on its cascode's side, and the unit order counts a drain on the other side as a fault, like a clash. The cascode gates form poly columns of their own with their own port `C`, contacted in the gap under their rows, while the gates on `G` are contacted over the group. A diode-connected reference takes its gate from the drain of its cascode. The netlist writes every unit's cascode with its own inner node `u<unit>_c` between the cascode and the unit's gates, and the centroids in `m.report` count only the gates on `G`. With the default 0.5 um cascodes, the 1:1:3 example above grows from 90.88 um2 to 101.05 um2, as `goalbias.mirror("nfet_01v8", ratio=[1, 1, 3], w=1, l=4, stack=2, cascode=True).area_um2` gives. In a cascoded mirror, `l` and `cascode_l` must both be at least 0.27 um, because a narrower gate widens its contact bar to within the poly spacing of its neighbour.

Besides `common` and `separate`, `sources` can name one source net for each branch, each `S` or `S` followed by a number from 1 (`sources=["S", "S2", "S"]` in Python, `--sources S:S2:S`). Branches of one net share diffusion, and units of different source nets never share a column. A row of two then holds units of one net, and a row of one unit is its own diffusion island between its own dummies.

A ratio of one branch is drawn as a diode stack with the ports `G`, `S` and `B`, or without the diode as one device with its drain `D1`. With `capacitor` (`--capacitor --no-diode`) the branch is a MOS capacitor whose drains and sources all lie on the source net (ports `G`, `S` and `B`). A capacitor may not be cascoded and may not have a second branch.

| parameter | meaning |
|---|---|
| `dev` | `nfet_01v8` or `pfet_01v8` |
| `ratio` | unit count of each branch, reference first; one branch or more |
| `w`, `l` | unit width and gate length in um |
| `stack` | series gates in each unit, one number or one for each branch (`2:4`) |
| `dummies` | dummy gates at the row ends (default on) |
| `dummy_l` | dummy gate length in um (`--dummy-l`), 0.15 um when left out |
| `diode` | tie the reference drain to the gate (default on); `--no-diode` leaves `D1` a port of its own |
| `sources` | `common` (one source net `S`), `separate` (one source `Sk` for each branch), or a list of one net for each branch (`S:S2:S`); a row of two units holds units of one source net |
| `cascode` | a cascode gate on every unit (`True`, bare `--cascode`), or a flag for each branch (`[True, True, False]`, `--cascode 1:1:0`); off when left out |
| `cascode_l` | cascode gate length in um (`--cascode-l`), 0.5 um when left out; refused when no branch is cascoded |
| `capacitor` | one branch as a MOS capacitor, drain and source on the source net (`--capacitor`, with `--no-diode`) |
| `ring` | `ptap` or `ntap`, the one that matches the device |
| `rows` | unit rows (rows of fingers for a unit drawn as fingers); when left out, the smallest outline of 3 : 1 or squarer, or the squarest the mirror can draw when none is; a count that leaves a row short, or more than two units in a row, is refused |

A row holds two units at most, so a request of many short units has no outline of 3 : 1 or squarer and is drawn long. Of the 40 cells of the grid's two seeded sweeps (`sweep_requests` with seed 130 and `odd_requests` with seed 505 in `goalbias/grid.py`), 20 are longer than 3 : 1, up to 11.4 : 1 (`sweep_odd_00`, 6.70 x 76.31 um), and the longest cell of the grid is `mirror_odd_mixed_stacks` at 15.2 : 1 (6.32 x 95.75 um, 25 units).

The ports are `G`, the cascode gate `C` when a branch is cascoded, the source nets (`S`, `S1` ... `Sn` with separate sources, or the nets of a source list in the order they first appear), the branch drains `D1` ... `Dn` (without `D1` when the reference is diode-connected, and none for a capacitor) and the ring `B`, all labelled on met1. Columns of one net in neighbouring rows are joined in li1 straight through the gap. Every other piece of a net gets a met1 track over its row, and a net left in several pieces gets a met2 spine over the array, so the routing costs no area beside the rows.

Against Magic's own devices for the same requests, placed side by side and not routed (`make compare`, one run):

| request | goalbias | outline | Magic's devices |
|---|---|---|---|
| nfet 1:1:3, W = 1, L = 4, stack 2, dummies | 90.88 um2 | 11.22 x 8.10 um | six devices, 156.26 um2 |
| nfet 1:8, W = 2, L = 8, dummies | 244.20 um2 | 11.01 x 22.18 um | nf = 1 and nf = 8, 310.14 um2 |
| nfet 1:8, W = 2, L = 8, no dummies | 226.68 um2 | 10.22 x 22.18 um | nf = 1 and nf = 8, 310.14 um2 |
| pfet 1:1, W = 2, L = 8, dummies | 71.17 um2 | 11.12 x 6.40 um | two devices, 83.46 um2 |
| pfet 1:1, W = 2, L = 8, no dummies | 66.11 um2 | 10.33 x 6.40 um | two devices, 83.46 um2 |
| nbias NMOS units (`nbias_nunits`), cascoded | 1877.66 um2 | 36.94 x 50.83 um | 15 devices, 2214.12 um2 |
| nbias PMOS units (`nbias_punits`), cascoded, mixed stacks | 1294.34 um2 | 37.05 x 34.94 um | 14 devices, 1541.10 um2 |
| nbias VCN diode (`nbias_ndiode`), one branch, stack 8 | 99.19 um2 | 12.54 x 7.91 um | 8 devices, 226.09 um2 |
| MOS capacitor (`mirror_moscap`), four units of W = 5, L = 10 | 286.23 um2 | 23.29 x 12.29 um | one device of nf = 4, 298.61 um2 |
| pfet 1:1, W = 100, L = 16 (`mirror_wide_fingers`), four fingers of 25 um in each unit | 3757.71 um2 | 35.40 x 106.15 um | two devices of W = 25 um and nf = 4, 3634.22 um2 |

The dummies in this table are of the default length (0.165 um in the nbias parts). Magic's devices carry none, so the rows with dummies compare a cell that has them with bare devices. Magic draws a cascode as a device of its own for each branch, with nf = the branch's units, and the nbias rows come from the CI run of 3c4dc79. A unit drawn as fingers is given to Magic as nf = units times fingers at the finger's width. Magic's single device of W = 100 um and L = 16 um is 17.96 x 102.19 um (1835.33 um2), and of W = 25 um and nf = 4 66.83 x 27.19 um (1817.11 um2), from `goalbias.compare.run_magic` on the two devices, and the wide row comes from `make compare` at the commit that added it.

Magic's figures are the bounding boxes of the GDS that Magic writes. Magic's own cell box is larger for an nfet (164.05 and 319.6 um2), because it covers the pwell that the generator paints around the tap ring, which is not written to GDS.

### Pair

    goalbias pair --dev nfet_01v8 --w 2 --l 8 --units 1:8 --pattern common_centroid --no-common-source -o build/core_pair.gds

From Python, `goalbias.pair("nfet_01v8", w=2, l=8, units=[1, 8], pattern="common_centroid", common_source=False)`. A pair draws two devices, each of its own unit count, from the mirror's unit and on the mirror's rows, with dummies and one ring as in the mirror. Each device has its own gate (`G1`, `G2`) and drain (`D1`, `D2`). With a common source the two share `S`, and a row of two units may hold one unit of each device around the shared source. Without one (`S1`, `S2`, as M1 and M2 of the core need) a row holds one device, so the devices never share diffusion and need no break.

Because the gates differ, a gate column runs through the rows only while its net stays the same. Each run of gate columns is contacted once, in a gap between rows or in the strip over or under the array, and a gap carries contacts of one gate net only. A gap whose contacts face the end of a gate of the other device is 0.825 um high, and one whose contacts sit on a gate that runs through it is 0.64 um.

| pattern | rows |
|---|---|
| `interdigitated` | the two devices alternate along each row and from row to row in the same order (A B / A B), the fewer spread evenly through the more |
| `common_centroid` | the arrangement that brings both devices' centroids to the middle, with rows of two crossed (A B / B A) |

The grid holds the 1:8 pair of the core (`pair_1_8`, rows B B B B A B B B B), a 1:1 pfet pair with a common source in one interdigitated row (`pair_p_1_1`), and a 2:2 pair in two crossed rows (`pair_2_2_crossed`).

### res_xhigh_po meander

    goalbias resistor --dev res_xhigh_po --ohms 2.4e6 --w 0.35 --fold 12 -o build/rdiv.gds

From Python, `goalbias.resistor("res_xhigh_po", ohms=2.4e6, w=0.35, fold=12, dummies=True)`. The meander draws `fold` legs of width `w` (one of the kit's five widths) side by side, 0.21 um apart, under one urpm, npc and p+ cover. Each leg is a separate resistor with poly.res (66/13) over its body and a contact head at each end, whose licons are 0.19 x 2.0 um slots. li1 straps join alternate heads, so the legs run in series from `R0` to `R1`, and the body `B` is the ring. With `dummies`, a dummy leg on each side has both heads tied in li1 to the ring. The resistor poly stays 0.48 um from the ring's tap (poly.9 in Magic's deck).

The leg length is solved from the kit's own expression, with its effective width and length and its head resistance, and never from the drawn width:

    R_leg = 2000 (l - 0.0592) / weff + 2 x 188.2 / (weff + 1.41),  weff = w - 0.056 - 0.0672 max(0.69 - w, 0)

A leg of w = 0.35 um and l = 100 um is 737.4 kOhm. The netlist writes `fold` legs of that l and w, and the dummies with both ends on `B`. Because the leg's body has bounds of its own, each fold and width allows only a range of ohms, and a request outside it is refused on `ohms` with that range in the message. At w = 0.35 um, for example, 100 MOhm needs a fold of 14 or more.

### MiM array

    goalbias mim --rows 2 --cols 2 --w 5 --l 5 -o build/mim.gds

From Python, `goalbias.mim(rows=2, cols=2, w=5, l=5)`. The array places cap_mim_m3_1 units (capm over met3) of `w` by `l` um 0.84 um apart on one met3 bottom plate, which extends 0.14 um past every capm. Each unit's top plate is contacted by a via3 array 0.2 um inside its capm, and one met4 sheet over the array joins the top plates, because separate straps leave notches that the wide-metal spacing of met4 refuses. The ports are `TOP` on met4 and `BOT` on met3, and the netlist writes one `sky130_fd_pr__cap_mim_m3_1` per unit with the top plate first. `m.report["capacitance_f"]` gives the kit's 2 fF/um2 on (w + 0.15) by (l + 0.15) um for every unit at the typical corner.

### pnp array

    goalbias pnp --rows 3 --cols 3 --emitter 0p68 --center -o build/pnp.gds

From Python, `goalbias.pnp(3, 3, emitter="0p68", center=True)`. The array draws sky130_fd_pr__pnp_05v5 units itself, with no kit cell read: each unit is a p+ emitter (0.68 or 3.40 um square) in one shared n-well base, with a mesh of n+ tap lines between the units as the base contact and a p+ tap ring around the well as the collector. Each unit carries its own PNPID marker (82/44), because Magic extracts one device for each marked region of the well. The ports are `E` (every emitter, or the outer ones), `EC` (the centre unit's emitter, with `center`, so a 3 x 3 array is 1:8), `B` and `C`, all on met1, and the netlist writes `C B E` for every unit. A unit of 0.68 um is 2.77 x 2.77 um (7.67 um2), against 15.84 um2 for Magic's own device. A centre on an array without one (an even count, or fewer than three rows or columns) is refused.

### Tap ring

    goalbias ring --kind ptap --inner 20 10 -o build/ring.gds

`goalbias.ring("ptap", inner=(20, 10))` draws a closed tap loop around a clear inside of 20 um by 10 um, contacted to li1 and strapped in li1 and met1 all round. An ntap ring lies in an n-well. The ring is one net, the port `B`.

### Names and output files

A cell that you name is written under that name. Left out, the name encodes the request (`mirror_nfet_1x1x3_w1_l4_s2`, with `nodummies`, `nodiode`, `separate`, `r5` or a dummy length other than the default such as `d4` added where they apply). A cascoded mirror adds its cascode length (`c0p5`), followed by a flag for each branch when only some are cascoded (`c0p5b110`). A MOS capacitor adds `moscap` in place of `nodiode`, and a source list adds the number of each net, 0 for `S` (`src0x2x0` for `S:S2:S`). `S0` is refused, so that no two different mirrors share a name. In Python, `m.gds()`, `m.spice()` and `m.lef()` without a path write `NAME.gds`, `NAME.spice` and `NAME.lef` in the current folder and return the path. On the command line, `-o` names the GDS file, and the SPICE netlist, LEF and JSON summary go beside it under the same name. It must end in `.gds` after a name that is not empty and does not start with a dot, and it must not be an existing folder or device, so `-o .`, `-o build/`, `-o out.txt` and `-o /dev/full` are refused before anything is drawn.

The command writes the four views to temporary names beside the target and reads each one back before any is moved into place. The GDS is read with gdstk and must hold exactly the cells drawn (one for a primitive, the top cell and its parts for a block), each with the drawn number of polygons on every layer, the same labels and the same cell uses. The SPICE, LEF and JSON files must read back as exactly the text written. Only when every view passes are the four moved into place together. This read-back is needed because gdstk reports no error when its write is cut short (by a full disk or a file-size limit such as `ulimit -f`) and leaves a short GDS behind. An output that cannot be written or does not read back gives `goalbias: cannot write PATH` (the `-o` argument), status 2 and no file at all, temporary files included. `goalbias build nbias -o FOLDER` writes the block's four views in the same way (`nbias.gds`, `nbias.spice`, `nbias.lef` and `nbias.json`).

### Refused requests

A request that the kit cannot draw, or that lies outside the bounds below, is refused before anything is drawn or written. The message names the parameter and what is allowed, and the command exits with status 2:

    goalbias: refused: w = 1000000.0 is not allowed; w must be at most 100 um, the widest bin of the kit's models

Every size is in um and must lie on the 5 nm grid. Any size on the grid is drawn, odd multiples of 5 nm included. A contact, pad or spine centred on a span of odd length would sit halfway between grid points, so the generators snap such a centre, or the first edge of a contact array, before they set other edges from it, and a value halfway between grid points always rounds up. Sizes and counts must be numbers, so NaN, infinity, text and booleans (`w="1"`, `stack=True`) are refused from Python as they are on the command line, each named by its own parameter. A ratio may still be given as text in the form `"1:1:3"`.

| primitive | parameter | lower bound | upper bound |
|---|---|---|---|
| mirror, pair | `w` | 0.42 um | 100 um |
| mirror, pair | `l` | 0.15 um | 16 um |
| mirror, pair | `dummy_l` | 0.15 um | `l` |
| mirror | `l` with a cascoded branch | 0.27 um | 16 um |
| mirror | `cascode_l` | 0.27 um | 16 um |
| mirror, pair | `stack` | 1 | 32 |
| mirror | `ratio` | 1 branch of 1 unit | 16 branches, 31 units each |
| pair | `units` | 1 each | 31 each |
| mirror | units of every branch together, each finger counted | 1 | 32 |
| pair | units of both devices together, each finger counted | 2 | 32 |
| mirror | gates of every unit together, each finger counted | 1 | 64 |
| pair | gates of every unit together, each finger counted | 2 | 64 |
| mirror, pair | `rows` | 1 | 64 |
| resistor | `ohms` | above 0 | 100 MOhm |
| resistor | `fold` | 1 | 256 |
| resistor | leg body between its heads | 0.5 um | 1000 um |
| resistor | `w` | 0.35, 0.69, 1.41, 2.85 or 5.73 um | |
| mim | `w`, `l` | 2 um | 30 um |
| mim | `rows`, `cols` | 1 | 8 |
| mim | units | 1 | 32 |
| pnp | `rows`, `cols` | 1 | 24 |
| ring | inner width and height | 1 um | 1000 um |

Every unit up to 100 um is drawn, as fingers where a whole unit lies out of tap reach (see Mirror), and each finger counts as a unit and its gates as gates in the bounds above. A request whose fingers would pass those bounds is refused with `w` named and the widest `w` that it allows, which is 25 um times the fingers that fit, or the widest whole unit when no second finger fits (`ratio=[1, 31]` at L = 16 um: at most 28.625 um). A `w` that no count of equal fingers splits on the 5 nm grid is refused with the nearest widths that do (29.005 um: 29 or 29.01 um). Out-of-reach rows are named only when you gave `rows`.

The widest unit is the widest W bin of the kit's 1.8 V corner models, and a longer gate than 16 um makes the kit's ss section abort ngspice. The other upper bounds keep the largest request under ten seconds and 120 MB (the slowest requests found took 8.4 s and the largest 114 MB, drawn and written under `/usr/bin/time -v`). The mirror's search for its unit order grows with the square of the unit count times the rows, so its bounds are the tightest. Requests are also refused for an unknown device, a ring that does not match the device, and a row count that the mirror cannot fill with one or two units in every row. The mirror also refuses a `cascode_l` without a cascoded branch, a list of cascode flags or source nets that does not give one for every branch, a source net other than `S` or `S` followed by a number, and a capacitor with two branches, with the diode or with a cascode.

## nbias

nbias is a weak-inversion beta multiplier. M1 (one nfet unit) and M2 (K = 8 units) share the gate line VBN, RB lies between the source of M2 and VSS, and the pfet pair M3 and M4 on VBP forces equal currents, so the core current is the drop across RB over RB. Every core device is cascoded (VCN and VCP), each bias line is fed from a half-unit into a long diode, and a start-up node X on a MiM capacitor to VDD pulls VBP and VCP down through two nfets, MS1 and MS2, until an nfet unit on VBN discharges it. Four sinks (nfet unit under an nfet cascode) and four sources (pfet unit under a pfet cascode) copy the core current 1:1.

| port | kind | nominal |
|---|---|---|
| `VDD`, `VSS` | supply, 1.4 to 1.95 V | 1.8 V |
| `isnk_zcd_st`, `isnk_zcd_dd`, `isnk_ilim_ref`, `isnk_ilim_sns` | sink | 10 nA |
| `isrc_mppt`, `isrc_uvlo`, `isrc_ldo_ea`, `isrc_ldo_safe` | source | 10 nA |

The block is sized in Python before any netlist exists:

    goalbias size nbias          # the sizing report: devices, RB, predicted currents, margins
    make nbias                   # the report, then the block's views in build/nbias/
    make check-sizing            # the schematic simulated at tt and 27 C against the prediction

`goalbias/sizing/fit.py` fits n, V_T0 and I_spec of one unit of each kind, and the drop across RB of a 1 : 8 nfet pair with both bulks on VSS, at the five corners and at -20, 27 and 85 C (`python -m goalbias.sizing.fit` writes `goalbias/sizing/fit_table.json`, which is committed with it). The fit uses the block's nfet unit (W = 5.5 um, L = 16 um). The drop is 65.9 mV at tt and 27 C, 1.225 U_T ln K, not n U_T ln K. `goalbias/sizing/nbias.py` solves RB for 10 nA from it through the meander's own solver, predicts every output at every corner and temperature with and without RB's tempco restored, and holds the nominal to 7.6 to 12.5 nA, the cold outputs to 5.62 nA or more and the hot ones to 17.05 nA or less. It also predicts the drain-source voltage that the cascodes leave on the mirror devices, which must be 100 mV or more at tt. `goalbias/blocks/nbias.py` turns the sizing into the block's primitive requests and writes the schematic from them (see Parts below); `make nbias` writes the block's views to `build/nbias/`. The schematic and the LEF are also committed as `cells/nbias.spice` and `lef/nbias.lef`, copied from `build/nbias/` after a change, and two `[[rebuilt]]` entries hold them equal to the fresh build. `python -m goalbias.sizing.limiter` recomputes the offset of the power-manager paper's 1:3 current limiter beside its quoted 25 mV, and `python -m goalbias.sizing.mismatch` runs the 300-run Monte Carlo study recorded in `doc/mismatch_300.rst`. `python -m goalbias.sizing.startup_study` runs five start-ups at 1.4 V and -20 C through the startup and dip benches and writes `doc/startup_study.rst`.

Every unit is one gate of 16 um (nfet W = 5.5 um, pfet W = 7.5 um) under a cascode of 0.6 um at the unit's own width, the bias diodes are stacks of eight 9.5 um gates 0.5 um wide, and MS1 and MS2 are nfet stacks of two 7.5 um gates 0.5 um wide. Every dummy gate is 0.165 um long, 10 % inside the kit's shortest bin (0.15 to 0.18 um), so that it keeps clear of the bin's edges like every other gate. Stacked units left floating inner nodes that made the ff, 85 C transient take about 20 times longer, and a 0.42 um gate of 16 um needed some 30 iterations a time point. Every width and length lies at least 2 % inside its bin of the kit's models (`goalbias/sizing/bins.py` reads the bins from the kit's model file). ngspice picks a bin by comparing sizes scaled to metres, so a size on an edge can land in either bin, and the pfet bin of W = 5 to 7 um has a pclm that turns negative just under 7 um, where every ff run stopped. `goalbias size nbias` refuses a size nearer an edge than that, then runs every distinct device geometry of the schematic in an operating point at the five corners and -20, 27 and 85 C, and refuses the sizing when any run gives an ngspice error.

### Parts

The block is one list of primitive requests and the nets between them (`parts` in `goalbias/blocks/nbias.py`), made from the sizing, and each part is a cell named `nbias_<part>`. The schematic holds each part's own netlist as a subcircuit, dummies and their inner nets included, and the nbias subcircuit instantiates the seven parts with the nets written out. The layout (`goalbias/blocks/nbias_layout.py`, see Layout below) draws the same requests, so it matches the schematic in LVS whatever unit order and row ends the outline chooser picks.

| part | primitive | devices | branches (drain net) |
|---|---|---|---|
| `nbias_nunits` | mirror, nfet_01v8, W 5.5 um, L 16 um, cascodes of 0.6 um on VCN | M1, M2, four sinks, MBN, MSX | M1 (diode through its cascode, VBN), M2 (8 units on the source S2, VBP), the sinks, MBN (stack 2, no cascode, VCP), MSX (no cascode, X) |
| `nbias_punits` | mirror, pfet_01v8, W 7.5 um, L 16 um, cascodes of 0.6 um on VCP | M4, M3, four sources, MBP | M4 (diode through its cascode, VBP), M3 (VBN), the sources, MBP (stack 2, no cascode, VCN) |
| `nbias_ndiode` | mirror of one branch, nfet_01v8, W 0.5 um, L 9.5 um, stack 8 | MDN | diode, VCN |
| `nbias_pdiode` | mirror of one branch, pfet_01v8, W 0.5 um, L 9.5 um, stack 8 | MDP | diode, VCP |
| `nbias_kick` | mirror, nfet_01v8, W 0.5 um, L 7.5 um, stack 2, no diode | MS1, MS2 | MS1 (VBP), MS2 (VCP), gate X |
| `nbias_cx` | mim, one 22 x 22 um plate | CX | top plate X, bottom plate VDD |
| `nbias_rb` | resistor, res_xhigh_po, w 0.35 um, 20 legs of 44.685 um | RB | from S2 to VSS |

The op bench reads the drain-source voltage of M1 and of the first sink under their cascodes on the inner nodes `xnunits.u0_c` and `xnunits.u9_c`, which are M1's unit and the first unit after the eight of M2 in `nbias_nunits`.

### Layout

![nbias layout](doc/nbias.png)

The block is 93.82 um wide and 53.065 um high (4978.56 um2, 1.77 : 1), against the specification's 12000 um2 and the 5000 um2 that the project aims at. Magic's own devices for the same netlist measure 5334 um2 unrouted and without rings (goalbias architecture, section Area). Each part is a cell of its own under the name that the schematic gives it, and its use in the top cell carries the schematic's instance name (GDS property 61, which Magic reads), so the extracted netlist keeps the schematic's hierarchy in its net names (`xnunits_u0_c`). `python -m goalbias.render build/nbias/nbias.gds doc/nbias.png` draws the picture above with the klayout module, each part framed and named.

| part | place | W x H, um | area, um2 |
|---|---|---|---|
| `nbias_punits` | left, over the row of bias diodes and kick | 37.05 x 34.935 | 1294.34 |
| `nbias_ndiode`, `nbias_pdiode`, `nbias_kick` | one row under the PMOS units | 12.54 x 7.91, 12.65 x 8.02, 10.54 x 4.83 | 99.19, 101.45, 50.91 |
| `nbias_cx` | over the PMOS units | 22.28 x 22.28 | 496.40 |
| `nbias_nunits` | right of the channel | 36.94 x 50.83 | 1877.66 |
| `nbias_rb` | along the outer side of the NMOS units, mirrored top to bottom | 14.18 x 50.915 | 721.97 |

The parts other than CX come to 4145.5 um2, and the channel, the gaps, the n-well bridge and the outer ring take the other 833 um2. RB is drawn in 20 legs so that it stands at the height of the NMOS units. Its 6.58762 MOhm lie 33 ppm under the 6.58784 MOhm that the sizing solves for, and 17 ppm under the 16 legs drawn before, from rounding the leg to the 5 nm grid.

The PMOS units sit on the left and the NMOS units on the right, with their gate lines facing a channel of five met1 lines (VCP, VBP, VCN, X, VBN from left to right, 0.3 um wide at a pitch of 0.5 um). Every port of a part is a met1 piece inside the part's closed met1 ring strap, so each leaves its part on a met2 stub over the ring and drops to its channel line through a via1. VCN leaves the PMOS units under their met2 spines and drops to the gate spine of the VCN bias diode below. VCP leaves the NMOS units on the right, rises over their top ring on met2 and runs left above it into the channel, and S2 rises from its spine and crosses to the top of RB on met3. CX's top plate (met4) lands on a met3 pad 1.2 um from the plate, which drops into the channel on X, and its bottom plate is widened over the PMOS units' top ring, where a row of via2 and via1 reaches VDD.

Neighbouring parts lie 0.4 um apart, which keeps their p+ implants over the 0.38 um spacing and their rings apart, never edge on edge. One n-well drawn by the block joins the n-wells of the PMOS units and the VCP bias diode across the gap between them, and one ptap guard ring, 0.52 um clear of every part, encloses the whole block. Each source that sits on a supply is tied to its part's ring, in met1 straight across to the ring's strap or, for the PMOS units, through their met2 source spine and a via1 on the ring's top strap. The VCP bias diode's ring is tied in met1 to the PMOS units' ring, and each ptap ring to the guard ring. The met3 output lines cross over the guard ring, which holds only tap, li1 and met1. Every routed met2 and met3 shape carries its net while it is drawn, and the layout refuses to draw where one comes within the spacing of another net, routed or a part's own spine, and closes a narrower gap between two pieces of one net. With RB in 18 to 24 legs, the kick at stack 3, either bias diode at stack 4 or 11 and CX of 30 um, the block drew clean in drc and lvs (scratch configurations run with `signoff run --only drc,lvs` during this change).

| port | metal | place |
|---|---|---|
| `isnk_zcd_st`, `isnk_zcd_dd`, `isnk_ilim_sns` | met3 | bottom edge, over the left side of RB |
| `isnk_ilim_ref`, `isrc_ldo_safe` | met3 | bottom edge, in the channel |
| `isrc_mppt`, `isrc_uvlo`, `isrc_ldo_ea` | met3 | bottom edge, at the left side |
| `VDD` | met1 | the PMOS units' ntap ring |
| `VSS` | met1 | the outer guard ring, left side |

Every port is labelled on its metal in the top cell, and so is S2 (met2), which the op bench reads. `signoff run signoff/nbias.toml` passes drc (the kit's KLayout deck and Magic's rules), lvs (pins and device sizes), pex and lef on the block, the locked area row holds it under 12000 um2 and the row block_area of the project's own under 5227.5 um2, its first measured area plus 5 %. `make check-area` and `make check-ring` judge the block as they judge the grid: its reported area against its GDS, the outer guard ring as one closed, strapped loop around every diffusion, tap and n-well, and the n-well's ntap loops around every p+ diffusion in it.

### Start-up

The start-up is a node X on CX, a 22 um by 22 um cap_mim_m3_1 plate (0.98 pF) to VDD, and three nfets. While VDD ramps, X follows it through CX, and MS1 and MS2, two stacks of 7.5 um gates with their gates on X, pull VBP and VCP towards VSS. With VBP low, the pfet units and the VCN half-unit conduct, and with VCP low the pfet cascodes pass M3's current into VBN. MSX, an nfet unit on VBN, then discharges X under the nfet threshold, and both kicks stop. Once the core runs, X sits at VSS and MSX has no voltage across it, so the start-up draws leakage only. MS1 and MS2 are the part `nbias_kick`, MSX is the last unit of `nbias_nunits`, and CX is the part `nbias_cx`, a MiM plate that can lie over a bank.

The kicks are nfets because the kit's pfet threshold is 1.15 V at -20 C (`goalbias/sizing/fit_table.json`), which leaves a pfet with its gate at 0 V under 0.3 V of overdrive from a 1.4 V supply. The start-up of commit 9e68c3b kicked VBN and VCN with pfets and never settled above 5 nA within 1.2 ms at ss and sf with high resistors, -20 C and 1.4 V. `goalbias size nbias` holds X's level at the end of a ramp to 1.4 V (1.242 V, CX against the 124 fF of the kick gates) at least 0.3 V above the nfet threshold at every corner at -20 C (631 mV least, fs).

X sits on a capacitor to VDD, not to VSS, so that a supply dip resets it. When VDD falls, X falls below VSS with it, and MSX and its drain junction pull X back up during the dip. When VDD returns, X rises by the depth of the dip and kicks again. An X on a capacitor to VSS that is charged from VDD only falls to about one pfet threshold during a dip, and at 1.4 V and -20 C the kick that follows is too weak (doc/startup_study.rst, attempt "inverter", which never settled after a dip to 0.6 V).

The plan kicked the nfet cascode line VCN too (MS2 of DR1). Here VCN needs no kick, because the VCN half-unit sits on VBP and conducts as soon as MS1 pulls VBP down. The pfet cascode line VCP does need one. Without MS2, VBP is pulled down while VCP stays near VDD, the pfet cascodes stay off, nothing pulls VBP back up, and the block does not start. The planted fault `cascode_kick_removed` leaves the drain of MS2 off VCP and must fail output_current.

The last output reaches its band 92 to 141 us after the fast ramp, and the design aims at 100 us. The time is set by the core's own slowest mode, not by the kick. In doc/startup_study.rst, halving the kick's strength or making CX four times larger moves the start-up time at 1.4 V and -20 C by 18 us at most. A hand estimate shows why. At ss and -20 C the outputs settle at 7.3 nA, so each line's gm is I / (n U_T) = 7.3 nA / (1.45 x 21.8 mV) = 0.23 uS. VBN carries 16 nfet unit gates (1408 um2), about 3.6 pF in weak inversion, taken as the share (n - 1) / n of Cox = 8.3 fF/um2, so the line alone settles with C / gm = 16 us. The loop of VBN and VBP has a gain of 1 / (1 + VRB / (n U_T)) = 0.36, and its slowest mode decays with (16 us) / (1 - 0.6), about 40 us. The kick leaves the outputs at two to three times their final value, and the last 10 % takes two to three of those time constants. The sources peak at 0.5 to 0.8 uA after a ramp to 1.4 V and at up to 2.5 uA after a ramp to 1.95 V. MS1 and MS2 of four gates lower that peak by about 40 % but restart more slowly after a dip to 0.8 V (doc/startup_study.rst).

A core stopped while VDD stays up restarts only after a dip deep enough to swing X above the nfet threshold, because a start-up that draws no static current cannot sense the core. From 1.8 V every dip from 0 to 0.8 V restarts the block within 128 us. From 1.4 V, a brown-out to a level between 0.75 and 0.95 V stops the core at -20 C, and on the return X rises from 0 V by only 0.28 to 0.61 V (levels 1.0 to 0.75 V at fs_res_low, ss and sf_res_high), at or under the nfet threshold of about 0.6 V. MS1 then gives little or no kick, and the core climbs back on its own loop gain in up to 403 us. `python -m goalbias.sizing.dip_band` runs the brownout bench at levels from 0.60 to 1.05 V in steps of 50 mV at the eleven corners and writes `doc/dip_band.rst`, which gives the band's edges and names the commit it ran at. At -20 C the restart passes at 0.70 V (163 us at most), misses from 0.75 V on (5, 9, 11, 9 and 4 of the 11 corners at 0.75, 0.80, 0.85, 0.90 and 0.95 V) and passes again at 1.0 V (158 us at most). At 27 C only 0.80 V misses (ss, 215 us). A hold of 10 ms at 0.85 V restarts later still (485 us at ss and -20 C in the design review's run). Two rows hold the band and stay on the pending list with their figures: restart_after_shallow_dip (0.8 V, from 1.4 and 1.8 V at -20, 27 and 85 C) and restart_after_brownout_dip (1.0, 0.95, 0.9, 0.85 and 0.75 V from 1.4 V at -20 and 27 C). Closing the band takes a kick of lower threshold or a core that keeps running under 1 V, which is not studied yet.

Three planted faults of the start-up, `tests/faults/startup_grounded.patch`, `cascode_kick_removed.patch` and `weak_kick.patch`, are `[[fault]]` entries of `signoff/nbias.toml`. Each patches the part list or the layout code, so that the block's layout and its schematic change together, and its `build` rewrites both views in the copy. The layout then still matches its schematic in LVS, and the op bench's probes of M1's and the first sink's inner nodes, which have no metal to label, resolve through that match (a fault that breaks the match leaves only nets labelled in the top cell, such as S2, to probe). signoff runs a fault's row one simulation at a time, so each fault is judged on the cheapest row that must see it. The two that leave the block off must fail output_current on the op bench, whose runs are shorter than a start-up run, and the weak kick must fail startup_fast_ramp_cold, the project's row of the two runs of startup_fast_ramp at ss and sf and -20 C, where the block starts slowest. In `signoff run signoff/nbias.toml` of 2026-12-21 16:51 UTC (all three faults in 64 s on 6 cores), with X tied to VSS every op run read 0.0135 nA or less at the eleven corners and three temperatures. With the drain of MS2 off the VCP line, 28 of the 33 runs read 1.2 nA or less, but at 85 C the block started on its own leakage at ff, ff_res_high, fs, fs_res_high and fs_res_low (10.4 to 14.7 nA). With MS1 as a stack of 24 gates of 16 um, a kick about 26 times weaker, the block started in 278.8 to 328.9 us at ss and sf and -20 C.

The schematic's drain and source nodes have no junctions, so every simulation of the schematic by the project's own checks and studies adds `rshunt=1e12` (1 TOhm from every node to ground, `goalbias.sim.SCHEMATIC_SHUNT`) to the options of `signoff/nbias.toml`, where a junction would clamp and discharge a node. Without it, the node between M1 and its cascode jumped to 13 V within 1 ns in one dip run of the flat schematic (ss_res_low, -20 C, 1.4 V) and left the block off. The shunt also draws about 1 pA through each of the 64 floating diffusions beyond the dummy gates, 24 of them in the n-well on VDD, which raises the line sensitivity at tt from 0.51 to 0.84 %/V, and a weaker shunt of 100 TOhm left VBP and S2 under VSS and every output at 4.76 uA after a dip to 0.6 V at sf, -20 C and 1.4 V. The extracted netlist carries the junctions, so `signoff/nbias.toml` itself names no shunt, and the rows that it judges on the extracted netlist run without one. Every row ran once that way (`signoff run signoff/nbias.toml`, 2026-12-21 15:52 UTC) and every run gave its figures. The line sensitivity at tt reads 0.510 %/V on the extracted netlist without the shunt and 0.842 %/V with it (`signoff sim` of the line bench on a copy of the configuration with `rshunt=1e12`), and with the shunt the slow ramp of the startup bench at sf, 85 C and 1.4 V was still running after 10 minutes, against 6 s without it. The start-up and dip readers give no value for an output that settles above 20 nA, the specification's largest output, so such a state fails its row rather than reading as a restart after 1.2 us.

### Benches

The benches are plain ngspice decks in `benches/`, judged by `signoff run signoff/nbias.toml` against the locked rows. Each ramps VDD from 0 V with `uic`, because the block's zero-current state is also a DC solution, holds every output at VDD / 2 and averages every current over the last 100 us of its window. The op, line, mc, temp and compliance decks let the step grow to 10 us, because they read only settled averages; the op figures at tt agreed to six digits with 1 us steps and took 7.7 s in place of 16.6 s (`signoff sim signoff/nbias.toml op --corner tt --schematic`). Sinks and sources both read positive in their normal direction. Until the block is laid out, `signoff` judges each row on the committed schematic as the item ROW/schematic, and the row itself stays on the pending list.

| bench | deck | what it does | figures |
|---|---|---|---|
| op | `nbias_op.sp` | 10 us ramp, outputs averaged from 1.91 to 2.01 ms | `iout_na` (eight), `isupply_na` (VDD current less the four sources), `vds_m1_mv` and `vds_sink_mv` |
| line | `nbias_line.sp` | start-up at 1.95 V, then a slow fall through holds at 1.8, 1.6 and 1.4 V | `sens_pct_per_v` = (max - min) / I(1.8 V) / 0.55 V, eight values |
| mc | `nbias_mc.sp` | the op bench with the kit's mismatch, 40 seeds | `i_zcd_st` to `i_ldo_safe`, one name for each output |
| startup | `nbias_startup.sp` with `nbias_startup.py` | 10 us and 10 ms ramps, each run to 1.2 ms after its end | `t90_fast_us`, `t90_slow_us`, `kick_peak_*_na`, `settled_*_na`, eight values each |
| dip | `nbias_dip.sp` with `nbias_dip.py` | 10 us ramp and 1 ms settle, VDD down in 10 us to 0, 0.6 and 0.8 V (three runs), held for 1 ms, back in 10 us, 1.2 ms more | `t_restart_us` (0 and 0.6 V, sixteen values), `t_restart_shallow_us` (0.8 V, eight), `floor_*_na`, `peak_*_na`, `settled_*_na` |
| brownout | `nbias_brownout.sp` with `nbias_brownout.py` | 10 us ramp to 1.4 V and 1 ms settle, then five brown-outs in one run, to 1.0, 0.95, 0.9, 0.85 and 0.75 V, each down in 10 us, held for 1 ms, back in 10 us and followed by 1.2 ms | `t_restart_us` (every level, forty values), and for each level (`1v00` to `0v75`) `t_restart_<level>_us`, `floor_<level>_na`, `peak_<level>_na`, `settled_<level>_na` |
| temp | `nbias_temp.sp` with `nbias_temp.py` | the op bench at -20, 27 and 85 C | `tc_ppm_per_k` with RB's tempco restored, and the restored currents |
| compliance | `nbias_compliance.sp` | every output at VDD / 2, at 0.3 V and at 0.3 V under VDD | `spread_pct`, eight values |

The start-up time of an output is the last time after the end of the ramp at which it lies outside 90 to 110 % of its settled value, 0 if it never leaves that band. The settled value is the average over the last 100 us of the window, which ends 1.2 ms after the ramp, and a settled value under 5 nA or over 20 nA gives `none`, which fails the row, because a core left off, or held far above its range, is settled too. The kick peak is the highest value of each output before the averaging window. `goalbias/startup.py` computes these from the traces that the deck writes, and `tests/test_startup.py` holds the reader to hand figures (an overshoot that settles late, a dead output, one inside the band, one that starts 300 us late) and fails a garbled or missing trace. The same tests run the schematic without MS1 and MS2, which settles near 1 pA and gives no value on either ramp. The fast ramp's run is stepped at 1 us or finer throughout. The slow ramp lets the step grow to 10 us, which moves VDD by 1.95 mV at most, because 1 us steps through the whole slow ramp took up to 126 s a run at 85 C.

The restart time after a dip is the same figure counted from the end of the return edge, over the trace from the start of that edge. The dip floor is the average of each output over the last 100 us of the dip, which shows that the core has stopped (about 0.2 nA at 0.6 V, the discharge of VBN through M1, against 7 to 14 nA running). `tests/test_dip.py` holds the reader to hand figures (an overshoot after the return, a late restart, a core left off, the floor and a peak before the dip that must not count) and fails a garbled or missing trace, and it checks that the deck's dip levels and times are the reader's. The brownout bench runs its five levels one after another, each from a block that has settled at 1.4 V for 1.2 ms, and reads each brown-out from its own window. The order matters little: the 0.75 V level, the last of the bench's run, reads 292 us at fs_res_low and -20 C as it does in `doc/dip_band.rst`, where it follows three deeper brown-outs, and the study's 0.8 V level reads 382 us at ss and -20 C as the dip bench does (381.7 us), and the study's figures moved by 1 us at most when its levels were regrouped from runs of four to runs of five. A brown-out after which the block does not settle fails the row, and the levels after it in the same run then start from that state. `tests/test_brownout.py` holds the reader to hand figures in the same way, and `tests/test_dip_band.py` holds the study's reading of the band.

Every supply edge of every deck is stepped at 1 us or finer. Trains of three 4 us pulses put a breakpoint every microsecond from the start of each 10 us edge to 2 us past its end (the power-up ramp of every deck, and both edges of each dip and brown-out). Elsewhere the step may grow to 10 us, over the slow ramp, the line bench's falls of 300 to 500 us and the settling after each edge. `tests/test_bench_steps.py` reads every deck that `signoff/nbias.toml` names, at 1.4, 1.8 and 1.95 V, and fails on an edge stepped coarser than 1 us or a ramp coarser than 10 us. Until this change the startup and dip decks held one pulse of zero width at the end of the ramp or the return, which ngspice breaks only in its first period, so the step grew back to 10 us 2 us after the edge and every edge of the dip runs was stepped by the solver alone. In the design review's run, a dip to 0.85 V at sf with high resistors, -20 C and 1.4 V then left every output at 4.76 uA, with VBP and S2 driven under VSS within 3 us of the return, and restarted in 314 us with 1 us steps over the edge. All runs of the dip, op, line, mc, temp and compliance benches and the slow-ramp runs of the startup bench changed with the windows, and the worst figure of every row in the results below moved by one in its last digit at most. The settling after an edge is still stepped at up to 10 us: at sf with high resistors, -20 C and 1.4 V, the dip deck run with its largest step set to 1 us read the restart after the dips to 0 and 0.6 V 5.5 and 4.7 us later (139.8 against 134.3 us, 143.3 against 138.6 us) and after 0.8 and 0.85 V within 0.7 us, for 2.7 times the run time (24.4 s against 9.1 s for four dips on one core).

The temp bench divides each simulated current by `goalbias.sizing.tempco.correction` for its resistor corner and prints (I(85 C) - I(-20 C)) / (I(27 C) x 105 K). The compliance spread of an output is its largest departure, at any of the three voltages, from the mean of all eight outputs at VDD / 2. That row has no limit in the specification, so it is only printed. The tempco row is a stretch row and is listed as `goalbias:stretch:tempco` while it is unmet.

Every row is judged on the netlist that Magic extracts from the block's layout, at the five corners of the specification and the six resistor crossings. The extracted column comes from `signoff run signoff/nbias.toml` (2026-12-21, 16:51 UTC, on this machine, with the layout, benches and options of this commit). The schematic column comes from the same configuration run at 16:22 UTC with `layout = ""` and `rshunt=1e12` (so every row holds the schematic), worst value with its corner:

| row | limit | schematic | extracted | where (extracted) |
|---|---|---|---|---|
| supply_current | at most 50 nA | 32.62 nA | 32.08 nA | tt |
| output_current | 5 to 20 nA | 7.447 and 14.12 nA | 7.416 and 14.13 nA | ff_res_high, -20 C and sf_res_low, 85 C |
| output_current_cold | at least 5.62 nA | 7.447 nA | 7.416 nA | ff_res_high, -20 C |
| output_current_hot | at most 17.05 nA | 14.12 nA | 14.13 nA | sf_res_low, 85 C |
| line_sensitivity | at most 3 %/V | 0.841 %/V | 0.510 %/V | tt |
| mismatch (eight rows) | sigma / mean at most 5 % | 2.67 % (`ilim_sns`) | 2.89 % (`zcd_dd`) | tt, 40 seeds |
| startup_fast_ramp | at most 200 us | 131.2 us | 134.2 us | sf_res_high, -20 C |
| startup_slow_ramp | at most 200 us | 0 us | 0 us | every corner |
| area | at most 12000 um2 | | 4978.6 um2 | the block's outline |
| block_area (own) | at most 5227.5 um2 | | 4978.6 um2 | the block's outline |
| startup_fast_ramp_range (own) | at most 200 us | 141.4 us | 144.4 us | sf_res_high, -20 C, 1.4 V |
| startup_fast_ramp_cold (own) | at most 200 us | 131.0 us | 134.0 us | ss, -20 C |
| startup_slow_ramp_range (own) | at most 200 us | 0 us | 0 us | every corner, 1.4 and 1.95 V |
| restart_after_dip (own) | at most 200 us | 145.6 us | 149.7 us | ss, -20 C, from 1.4 V to 0.6 V |
| restart_after_shallow_dip (own) | at most 200 us | 381.7 us, missed | 401.2 us, missed | ss, -20 C, from 1.4 V to 0.8 V |
| restart_after_brownout_dip (own) | at most 200 us | 403.0 us, missed | 400.8 us, missed | ss, -20 C, from 1.4 V to 0.85 V |
| tempco (stretch) | at most 1000 ppm/K | +5974 ppm/K, missed | +6045 ppm/K, missed | sf_res_high |
| compliance_matching (stretch) | none | 0.26 % | 0.23 % | ff |

The currents in this table are simulated with RB at its 25 C resistance, because ngspice drops the body tempco of res_xhigh_po. Only the tempco row restores it. The factors of the high-resistor corner in the Resistor tempco study (section Results) put the outputs about 11 % lower at -20 C and up to 17 % higher at 85 C than the table shows. Divided by the factor of its own resistor corner, the extracted extremes come to 6.60 nA (ff_res_high, -20 C) and 16.23 nA (sf_res_low, 85 C, where the low-resistor corner's factor is 0.8705). The limits of output_current_cold and output_current_hot are the specification's 5 and 20 nA scaled by the high corner's factors, so they allow for the shift.

Extraction moves the supply and output currents by 1.7 % at most and the start-up times after both ramps by 3.1 us at most. The line sensitivity falls from 0.841 to 0.510 %/V, because the extracted netlist runs without the shunt (see above). The eight mismatch figures move by -17 to +22 %, within twice the 11 % by which a 40-run estimate spreads (goalbias architecture, section Mismatch), and the compliance spread by -11 %. The restart after the dips to 0 and 0.6 V is 4.0 us slower at its worst, after the dip to 0.8 V 19.6 us slower, and after the brown-outs 2.2 us faster. After extraction the dip from 1.4 V to 0.8 V misses at ten of the eleven corners at -20 C and at ss and ss_res_low at 27 C (221.4 us), and the brown-outs from 1.4 V miss at -20 C at 0.95 V (3 corners, 257.6 us at most), 0.9 V (9, 346.9 us), 0.85 V (11, 400.8 us) and 0.75 V (5, 318.6 us), while 1.0 V and every level at 27 C pass (190.6 us at most). Both rows stay on the pending list with these figures.

Against the flat schematic of the start-up issue (commit 6130f44), the line sensitivity rose from 0.379 to 0.841 %/V. Each of M2's eight units now carries its own cascode, at an eighth of M1's current density, where the flat schematic had one cascode for all eight; that alone gives 0.519 %/V on the flat schematic (`signoff sim signoff/nbias.toml line --corner tt --schematic` on a copy with the eight cascodes). The rest is the shunt's current through the dummy gates' floating diffusions, described above. The core current at tt rose from 9.94 to 10.03 nA for the same reason, since M2's drain sits higher by about n U_T ln 8 (75 mV), and the extreme outputs moved from 7.328 and 13.98 nA to 7.446 and 14.12 nA.

The rows marked own are the project's (`signoff/nbias.toml`). They run the start-up at 1.4 and 1.95 V and the dips from 1.4 and 1.8 V, at every corner and at -20, 27 and 85 C, and the six corners of the project's own pair ss with low resistors, ff with high ones, and sf and fs with both. The locked rows run at those corners too. After the fast ramp the sources peak at 0.51 to 0.80 uA at 1.4 V, 1.62 to 2.29 uA at 1.8 V and 1.92 to 2.49 uA at 1.95 V. After the slow ramp the printed peak is the settled value at most corners, but at 85 C thirteen runs read 20 to 383 nA. In the runs of the flat schematic such readings came from two to five samples in the first 6.2 us, while VDD was still under 1 mV, which are the solver's first steps rather than a kick; the runs of this schematic were not traced again.

`make check-transient` runs the op bench at tt and 27 C and at ff with low resistors and 85 C, then an operating point of the same circuit seeded with `.nodeset` from every node of the transient's end state, and holds each output's average within 0.5 % of that operating point. `make check-tempco` runs the temp bench at tt with the kit's RB and again with a copy of the kit's res_xhigh_po_0p35 model whose body carries TC1 and TC2, and holds the restored tempco of each output within 300 ppm/K of the re-simulated one.

## Checks

| command | checks |
|---|---|
| `make drc`, `make lvs`, `make pex` | the matching groups of `signoff run` on both configurations |
| `make sim` | the specification rows, `signoff run --only spec` |
| `make check-area` | `area_um2` against the bounding box of the written GDS read afresh, within one 5 nm grid step, for every grid cell and the nbias block |
| `make check-extracted` | every extracted transistor's W and L against the request within 1 % (the dummies' L against `dummy_l`, the cascodes' against `cascode_l`), and each branch's unit count, stack, cascode and source net and the gate count on `G` and `C` exactly (after `signoff extract`); a MOS capacitor's units must run from `S` back to `S`; an unknown device line or primitive fails |
| `make check-ring` | the tap ring is one closed loop strapped in li1 and met1 around every diffusion, for mirrors, pairs, meanders and rings; for a pnp array, the p+ collector ring is one closed loop around the n-well, strapped in li1 and met1, and the n+ base mesh is one net inside it (joined in tap, or in li1 through licons); the MiM arrays have no ring; for the nbias block, one p+ tap loop, strapped in li1 and met1 and contacted, encloses every diffusion, every other tap and every n-well, and every p+ diffusion in an n-well lies inside a closed, strapped n+ tap loop of that well |
| `make check-resistance` | each grid meander's extracted netlist simulated in ngspice at tt and 27 C, with the kit's combined models, within 2 % of its requested ohms (after `signoff extract`) |
| `make check-lod` | every active gate of each grid mirror, measured from its GDS, sees the same sa and sb as the gates at the same place in every other unit; cascode gates count in the places and are compared with cascode gates only |
| `make check-sizing` | the op bench (`benches/nbias_op.sp`) on the nbias schematic at tt and 27 C, run as `signoff` runs it; the predicted core current must lie within 10 % of the simulated drop across RB over RB |
| `make check-transient` | each output of the nbias op bench against a DC operating point seeded from the transient's end state, within 0.5 %, at tt and 27 C and at ff, low resistors and 85 C |
| `make check-tempco` | the tempco of the nbias temp bench with RB's tempco restored against a run with the tempco in a copy of the resistor model, within 300 ppm/K at tt |
| `make compare` | each area row's request drawn with Magic's own device generator in one Magic run, printed beside the goalbias cell with the ratio |
| `make test` | pytest, the eight checks above, `make compare`, and `signoff run` on `signoff/primitives.toml` and `signoff/nbias.toml` |

Each own check also runs on cells that you name, in a folder of written views, with the options before or after the check name and the cells:

    goalbias check area --dir build/primitives mirror_1_8 pair_1_8
    goalbias check extracted mirror_wide_fingers --dir build/primitives --extracted build/extracted

On this machine `.ci/run` took 26 min 21 s pinned to two cores with `taskset -c 0,1` and 9 min 22 s on 8 cores (CI runs of 2026-12-21 on commit 54ecffd, in fresh clones), against the 60 minutes allowed. Of that, `signoff run signoff/nbias.toml` took 1100 s for the specification rows on the extracted netlist and 109 s for the three start-up faults on two cores, and 268 s and 61 s on 8. Before the layout (commit 0af39ce, the schematic with its shunt) the same two-core measurement gave 21 min 6 s with 873 s for the rows. The op, line, mc, temp and compliance decks let the step grow to 10 us away from the supply edges, and signoff runs each fault's row one simulation at a time, so the faults are judged on rows of few runs (see Start-up). Every ngspice run uses one thread. In the two-core CI run of 54ecffd, the runs of each bench took (the sum over its runs, two at a time):

| bench | runs | total | longest run |
|---|---|---|---|
| op | 34 | 144 s | 12 s |
| line | 1 | 4 s | 4 s |
| mc | 40 | 123 s | 5 s |
| startup | 99 | 848 s | 18 s |
| dip | 66 | 735 s | 27 s |
| brownout | 22 | 150 s | 14 s |
| temp | 11 | 89 s | 12 s |
| compliance | 11 | 48 s | 11 s |

A run of the mc bench spends most of its time before the first time step, because the kit's mismatch gives every one of the 146 devices a model of its own: one run at tt took 6.7 s alone, of which 5.9 s went to a transient of 0.1 ms. On the extracted netlist the mc runs took half the time of the schematic's (123 s against 275 s for the 40 runs in the two-core CI runs of 54ecffd and 0af39ce), while the startup and dip runs took 1.5 and 1.3 times longer.

The primitive grid (`signoff/primitives.toml`, cells from `goalbias/grid.py`) holds the 1:1:3 nfet mirror of the command-line example, the two area cells without dummies (nfet 1:8 and pfet 1:1 at W = 2 um, L = 8 um), the same 1:1 pfet and 1:8 nfet with dummies of the default length, a cascode row with its own gate, separate sources and a stack for each branch, a 1:1 mirror at L = 16 um and stack 2 that folds its stacks, a mirror of 26 rows split by an inner tap strip and a mirror whose farthest diffusion lies 14.735 um from the nearest tap contact (both with dummies as long as their gates), two short-gate mirrors, three pairs, three res_xhigh_po meanders (the 2.4 MOhm divider, a two-leg 100 kOhm and one of w = 1.41 um), a 2 x 2 and a 1 x 4 MiM array, a single pnp and a 3 x 3 pnp array with its centre apart, a ptap and an ntap ring, and 24 mirror requests drawn from a fixed seed over every option, the dummy length included (`sweep_00` to `sweep_23`). Sizes on odd multiples of 5 nm have cells of their own: five requests that drew DRC errors before centres were snapped (`mirror_odd_separate`, `pair_odd_interdigitated`, `mirror_odd_mixed_stacks`, `mirror_odd_narrow` and `mirror_odd_common`), and 16 mirrors and pairs drawn from a second fixed seed with every width, length and dummy length an odd multiple of 5 nm (`sweep_odd_00` to `sweep_odd_15`). Three cells are parts of nbias at their real sizes, drawn from the block's own requests: the NMOS units with M2 on its own source and MBN and MSX without cascodes (`nbias_nunits`), the PMOS units of mixed stacks (`nbias_punits`) and the VCN bias diode as one branch (`nbias_ndiode`). `mirror_moscap` is a MOS capacitor of one branch (four units of W = 5 um, L = 10 um). Each of these four has an area row of the project's own at its first measured area plus 5 %, which `make compare` prints after its table against Magic's devices. Four more draw the new options at sizes on odd multiples of 5 nm: a cascoded nfet mirror with a source list and an uncascoded stack (`mirror_odd_cascoded`), a cascoded pfet mirror (`mirror_odd_p_cascoded`), a diode stack of five gates (`mirror_odd_diode`) and a stacked pfet MOS capacitor (`mirror_odd_moscap`). Three hold the fold and finger rules: a stack of four folded across two places of two gates (`mirror_folded_stack`), the pfet 1:1 at W = 100 um and L = 16 um as four fingers of 25 um in each unit (`mirror_wide_fingers`, with an area row of its own at its first measured area plus 5 %), and a cascoded nfet 1:1 at W = 57.015 um and L = 15.995 um as three fingers of 19.005 um (`mirror_odd_fingers`). The binding area rows hold the example under 164 um2 and, with its default dummies, under 110 um2, the 1:8 under 319.6 um2 bare and under 280 um2 with dummies, and the pfet 1:1 under 83.4 um2 both bare and with dummies.

Two benches run on the extracted mirrors. `benches/mirror_ratio.sp` is a ratio and connectivity check of three named mirrors (the example, the 1:8 and the pfet 1:1 with dummies): each output, held at its reference's drain voltage, must copy its ratio of a 10 nA reference within 2 % at tt, ss and ff. `benches/mirror_lod.py` measures sa and sb of every gate of the example from its GDS (`python -m goalbias.lod`), puts them on the matching devices of the request netlist by gate position, carries them to the extracted twins of those devices, and holds each copy ratio within 1 % at 10 nA and tt. Three planted faults (`tests/faults/`) break what only the own checks can see (a mirror drawn at stack 1 whatever was asked, a gap in every tap ring, and a gap in the pnp collector ring), and `signoff run` confirms that each is caught. The ring cells hold no device, and `signoff`'s LVS refuses a schematic without one, so their LVS items stay on the pending list with a `tool:` reason and `make check-ring` stands in.

ngspice drops the body tempco of res_xhigh_po, so every simulated current through a meander misses it. `goalbias.sizing.tempco.correction(corner, temp_c)` returns the factor that restores it (1.1234 at -20 C and 0.8525 at 85 C at the high-resistor corner), and `benches/rb_tempco.py` runs the kit's leg beside a plain resistor that carries the kit's TC1 and TC2 as a second simulation. The run and its figures are in `doc/rb_tempco.rst`.

The design review of the block and the tests that cover each finding are in `doc/design_review.rst`.
