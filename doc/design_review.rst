nbias design review
===================

The plan of nbias was reviewed three times before any layout existed, each time for one kind of failure (ordinary operation, limits and mode changes, and budgets). The figures below are schematic-level results of ngspice runs on the plan's topology with assumed sizes (unit W = 2 um, L = 8 um, K = 8, cascodes W = 2 um, L = 2 um), not post-layout values. The fix for every finding is part of the design described in goalbias architecture (sections "Primitives" and "The nbias block"), and the last column names the check or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 28

   * - ID
     - Finding
     - Severity
     - Fix
     - Covered by
   * - DR1
     - After a 10 us ramp to 1.8 V at tt and 27 C, MS1 pulls VBN up but VCN is still at 0.09 V after 1 ms, because VCN is fed from VBP, which falls only once the NMOS cascodes conduct. The outputs carry 0.002 to 0.016 nA, and at ss, high resistors and -20 C the block was still off after 20 ms.
     - High
     - A second start-up PMOS, MS2, with its gate on X drives VCN from VDD. With it, ss, high resistors and -20 C reached 90 % 33 us after the fast ramp and was settled at the end of the slow ramp.
     - The redesigned start-up (DR17, DR23) pulls VBP down, which turns on the VCN half-unit, so VCN needs no kick of its own. The pfet cascode line VCP does, and MS2 is now an nfet that pulls VCP down while X is high (goalbias/blocks/nbias.py). The startup bench (benches/nbias_startup.sp) runs both ramps at the five corners, the six resistor crossings and -20, 27 and 85 C, at 1.8 V (startup_fast_ramp, startup_slow_ramp) and at 1.4 and 1.95 V (startup_fast_ramp_range, startup_slow_ramp_range): 141.4 us at most after the fast ramp and 0 us after the slow one. The planted fault cascode_kick_removed (tests/faults/cascode_kick_removed.patch) leaves the drain of MS2 off the VCP line in the layout and the schematic, and output_current fails.
   * - DR2
     - In the dead core of DR1 at ss and -20 C, a sink reads 0.1324 nA at 210 us and 0.1314 nA at 2 ms, which is already within 10 % of its own settled value when the ramp ends. The start-up time is 0 us, and both start-up rows pass while the block is off.
     - High
     - The settled value is the average over the last 100 us of a window that ends at least 1 ms after the ramp. A settled value below 5 nA gives no value, which fails the row.
     - goalbias/startup.py computes the figure from the settled value over the last 100 us of a window ending 1.2 ms after the ramp and gives no value under 5 nA. tests/test_startup.py holds a dead output to no value, an output that starts 300 us after the ramp to about 300 us, one inside the band to 0 and an overshoot that settles late to its hand figure, and runs the schematic with MS1 and MS2 removed, which gives no value on both ramps. The planted fault startup_grounded ties X to VSS in the layout and the schematic, and output_current fails.
   * - DR3
     - RB was sized from n UT ln K with n = 1.6 and from the drawn resistor width. The body effect of M2 lowers the drop across RB to 68 mV and a leg of w = 0.35 um draws 1.21 times the requested resistance, so the outputs came to 4.8 nA at ss, high resistors and -20 C, under the 5 nA limit.
     - High
     - The drop across RB is fitted from a simulated 1 : K pair with its real bulk connections, and the leg length is solved from the kit's full expression with its heads (about 6.8 MOhm, 930 um at w = 0.35 um). The sizing check is tightened to 10 %.
     - The meander solves each leg from the kit's expression (goalbias/primitives/resistor.py). tests/test_resistance.py simulates one leg of each solved length in ngspice within 1 % of its target, and ``make check-resistance`` simulates the extracted netlist of each grid meander (res_divider, res_100k, res_w1p41) at tt and 27 C within 2 % of its request. goalbias/sizing/fit.py fits the drop across RB from a simulated 1 : 8 pair of the block's nfet unit with both bulks on VSS (65.9 mV at tt and 27 C, 1.225 U_T ln K), and ``make check-sizing`` holds the predicted core current at tt and 27 C within 10 % of the simulated schematic (10.00 nA against 10.03 nA). The op bench gives 7.462 nA at ss, high resistors and -20 C (output_current_cold/schematic).
   * - DR4
     - In the 1:1:3 mirror with stack 2 and dummies, a unit placed between units of other branches needs a source at both ends, so LVS merges their drains, and a stacked dummy with floating inner diffusion appears as an extra device. M1 and M2 of the core have different sources (VSS and RB) and cannot share diffusion.
     - High
     - The first drawing put each unit as two half-width stacks around its drain. The redrawn mirror (DR12) holds one or two units in a row, and two units share their middle column only where it is the same net (a drain within one branch, or the common source). Dummies are one gate each with a floating outer diffusion, netlisted with that net. M1 and M2 are separated by diffusion breaks or rows, and the pair primitive takes unequal unit counts.
     - Primitive-grid LVS of the 1:1:3 nfet mirror with stack 2 and dummies (mirror_1_1_3 in signoff/primitives.toml) and of every other grid mirror, of the interdigitated pfet pair (pair_p_1_1), of the crossed 2:2 pair (pair_2_2_crossed) and of the 1:8 pair with separate sources (pair_1_8), whose rows each hold one device.
   * - DR5
     - ngspice ignores the TC1 and TC2 of res_xhigh_po, and a leg of w = 0.35 um and l = 100 um reads 737.4 kOhm at -20, 27 and 85 C. The simulated output range of 0.74 to 1.40 of nominal is 0.655 to 1.605 with the tempco.
     - Medium
     - Two locked rows hold every simulated output at 5.62 nA or more at -20 C and at 17.05 nA or less at 85 C, which are the specification limits with the tempco of the high-resistor corner put back. The tempco figure is computed with the tempco restored, and the datasheet states this.
     - The study in doc/rb_tempco.rst runs the kit's leg beside a plain resistor carrying its TC1 and TC2, and goalbias/sizing/tempco.py returns the correction factor (tests/test_tempco.py: 1.1234 at -20 C and 0.8525 at 85 C for the high-resistor corner). The op bench holds every output at 7.446 nA or more at -20 C (ff_res_high) and 14.12 nA or less at 85 C (ss_res_low) on the schematic (output_current_cold/schematic and output_current_hot/schematic). The temp bench restores the tempco for its corner's resistors, and ``make check-tempco`` re-simulates it at tt with a copy of the resistor model that carries TC1 and TC2 (+5805 ppm/K restored against +5901 re-simulated, within 300 ppm/K).
   * - DR6
     - At ff, low resistors and 85 C the sink current jumps between 9.0 and 14.7 nA from step to step while VBN is steady. At tt a 2 ms end-point read gave 7.34 nA against a true 7.81 nA.
     - Medium
     - The simulator options are method=gear and reltol=1e-4, and every current is averaged over the last 100 us of its window.
     - ``make check-transient`` holds every output of the op bench within 0.5 % of a DC operating point seeded with every node of the transient's end state, at tt and 27 C and at ff, low resistors and 85 C (tests/test_transient.py). On the current schematic the two agree to the six digits that the bench prints at both points.
   * - DR7
     - With whole units feeding VCN and VCP, the supply current less the sourced outputs is 4.15 I (41.5 nA at 10 nA) instead of the planned 30 nA. The 41.5 nA grows to the 50 nA limit with a core 20.5 % high (50 / 41.5 = 1.205).
     - Medium
     - Both bias branches are fed from half-units, which brings the total to about 3 I.
     - The schematic feeds VCN and VCP from half-units (goalbias/blocks/nbias.py). ``goalbias size nbias`` predicts 3 I = 30.0 nA at tt and 27 C, and the op bench gives 31.80 nA (supply_current/schematic). tests/test_benches.py holds the printed supply to the bench's own measures by hand and within 10 % of three times the mean output.
   * - DR8
     - The sinks mirror M1, which carries about 1.38 times the M3 to M4 error, and a 200-run Monte Carlo gave 4.4 to 4.6 % for the sinks. A 40-run estimate spreads by about 11 %, so a true 4.5 % reads over 5 % about one time in seven.
     - Medium
     - M1, M3, M4 and the sink units are grown to a true sigma of 3.5 % or less on every output, sized from a 300-run schematic Monte Carlo. Growing M3 and M4 alone by four reached only 4.0 %.
     - The 300-run schematic Monte Carlo of ``python -m goalbias.sizing.mismatch``, recorded in doc/mismatch_300.rst, gives 2.65 to 2.81 % for the sinks and 1.90 to 1.96 % for the sources with nfet W = 5.5 um, L = 16 um and pfet W = 7.5 um, L = 16 um. The eight 40-run mc rows give 1.69 to 2.69 % on the schematic (mismatch_zcd_st/schematic to mismatch_ldo_safe/schematic).
   * - DR9
     - The meander cover had urpm, psdm and npc but no poly.res (66/13) over the leg bodies. Magic then reads the poly under urpm as contact head and extracts no resistor.
     - Medium
     - Each leg body is covered with poly.res.
     - Primitive-grid LVS of the 2.4 MOhm divider (res_divider), whose legs Magic extracts as sky130_fd_pr__res_xhigh_po_0p35 devices, and the extracted-size check of every grid meander (each leg's l and w, the legs in series and the total squares).
   * - DR10
     - A pfet_01v8 of W = 0.42 um and L = 20 um aborts ngspice in the kit's ss section ("Pclm is not positive"), which voids the run. An over-strong MS1 drove the sinks to about 760 nA for 20 us.
     - Medium
     - Longer devices are drawn as stacks of gates no longer than 16 um, and MS1 and MS2 are sized to keep the kick short.
     - The mirror refuses a single gate longer than 16 um (tests/test_requests.py), and no gate of the nbias schematic is longer than 16 um (tests/test_nbias_sizing.py); MS1 and MS2 are nfet stacks of two 7.5 um gates. The startup bench prints each output's kick peak: after the fast ramp the sources reach 0.52 to 0.81 uA at 1.4 V and up to 2.50 uA at 1.95 V. Stacks of four gates lowered the peak by about 40 % at 1.4 V but restarted the block more slowly after a dip to 0.8 V (doc/startup_study.rst). The planted fault weak_kick draws and netlists MS1 as a stack of 24 gates of 16 um, and startup_fast_ramp_cold fails.
   * - DR11
     - Bias diodes at 1/18 of the cascode W/L left 77 to 83 mV of drain-source voltage on the mirror devices, against the planned 150 mV.
     - Low
     - The bias diodes are sized for at least 100 mV (about 4 UT) at tt and 27 C.
     - ``goalbias size nbias`` predicts 184 mV on the nfet mirror devices and 214 mV on the pfet ones at tt and 27 C from the fit, and fails under 100 mV. The op bench prints the drain voltage of M1 and of one sink unit (``vds_m1_mv`` and ``vds_sink_mv``).

Second review
-------------

Two more cases were found later by reading the plan, with no simulation. Case 7.1 changed the definition of the start-up figure, which the startup and dip benches use. Case 7.2 was fixed in the mirror primitive.

.. list-table::
   :header-rows: 1
   :widths: 6 32 32 30

   * - Case
     - Finding
     - Fix
     - Covered by
   * - 7.1
     - The start-up time stops at the first 90 % crossing of each output, and the kick itself produces that crossing before the output has settled.
     - The start-up figure is the last time each output is outside 90 to 110 % of its settled value, counted from the end of the ramp. It is 0 only if the output stays inside that band from then on.
     - goalbias/startup.py computes the figure for both ramps of the startup bench and for the return of each dip of the dip bench (benches/nbias_dip.sp). tests/test_startup.py and tests/test_dip.py hold an output that overshoots past 110 % after the ramp or the return and settles later to its hand figure (42 us), and an output inside the band from the end of the ramp on to 0.
   * - 7.2
     - The mirror primitive always diode-connects its reference branch and ties every source to one rail. The cascoded banks need branches gated from a bias line and cascode rows whose sources sit on the drains below, and the primitive cannot build them.
     - The mirror has its own gate port G, an option to diode-connect the reference branch, a stack count for each branch and an option for separate sources in cascode rows.
     - Primitive-grid LVS and the extracted-size check of a cascode row with a separate gate, separate sources, no diode connection and stacks of 1, 1 and 2 (mirror_cascode_row in signoff/primitives.toml). A bank of a mirror row under its cascode row in one ring is not on the grid yet, and the block will draw its banks from two such rows.

Mirror density review
---------------------

The first drawing of the command-line example measured 376.7 um2 against the 164.2 um2 that Magic's per-device generator quotes for the same devices. The mirror section of the plan was rewritten, and one more review worked it against the kit rules, Magic's deck and the kit's models. The mirror was then redrawn. The figures below come from ``make test`` on the redrawn mirror (``make grid``, ``make compare`` and ``signoff run signoff/primitives.toml``).

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 28

   * - ID
     - Finding
     - Severity
     - Fix
     - Covered by
   * - DR12
     - The 1:1:3 example with a dummy stack at each row end cannot be under 164 um2 and compact. One row is 61.6 x 2.6 um (23.7 : 1), and five rows of one unit are at least 27.1 x 8.2 um (223 um2).
     - High
     - A dummy is one gate of length l, whatever the stack, and a row may hold one unit. The redrawn example has five rows of one unit and is 18.92 x 8.10 um, 153.25 um2 at 2.34 : 1.
     - The binding rows mirror_area (under 164 um2), mirror_area_1_8 (under 319.6 um2) and mirror_area_p_1_1 (under 83.4 um2) in signoff/primitives.toml, and ``make compare``, which draws Magic's devices for the same three requests in one Magic run and prints both. tests/test_compare.py compares one Magic device's figure with the bounding box of the GDS that Magic wrote, read with the klayout module. tests/test_cells.py holds the example, the 1:8 with dummies and the 1:8 without to 3 : 1 or squarer.
   * - DR13
     - A 1:1 nfet at W = 2 um, L = 16 um and stack 2 cannot fold into a compact outline, because one stack is 32.21 um long (99.1 x 5.95 um, 16.7 : 1).
     - Medium
     - A stack may be split over two rows, with its inner node contacted in both and joined in li1. The default outline is the smallest of 3 : 1 or squarer, or the squarest where none is, and the cell reports its aspect ratio.
     - The grid cell mirror_long_stack (four rows of one gate, reported in its summary), its LVS, and the extracted-size check, which finds both units at stack 2. With dummies of length l it was 50.71 x 10.83 um (4.68 : 1), and with the short dummies of DR20 it is 19.01 x 10.83 um (1.76 : 1).
   * - DR14
     - A W = 1 um, L = 4 um, stack 2 unit whose drain-side gate lies 0.285 um from a bare break carries 5.0 % less current at 27 C, and neither LVS nor the benches see it, because netgen drops sa, sb and sd and the request netlist carries none.
     - High
     - No active gate faces a bare break. A row holds one unit or two mirror-image units, every row is full, and with dummies each row ends in a dummy gate (of length ``dummy_l`` since DR20), so every active gate sees the same sa and sb. Every row turns the same way: the unit order counts a stack place whose gates lie at different distances from the row ends as a fault, like a clash of nets (added with DR24, whose odd-size sweep drew a common-source mirror with rows of one branch sharing a drain beside rows of two branches sharing a source).
     - ``make check-lod`` measures sa and sb of every gate of each grid mirror from its GDS and fails where a gate differs from the gates at the same place in the other units. The bench ``lod`` (benches/mirror_lod.py) carries the measured sa and sb of the example onto its extracted netlist and holds each copy ratio within 1 % at 10 nA and tt (row mirror_copy_lod). tests/test_mirror.py compares the first gate of a stack with a hand calculation from the drawn coordinates (sa = 0.68 um, sb = 4.89 um with the default dummy of 0.15 um), counts two rows of opposite turn in either order as two faulty stack places, and holds the mirror of sweep_odd_15 (pfet 4:3:1:1:1, stack 2, no dummies) to like surroundings at odd and even sizes, which the unit order before DR24 failed.
   * - DR15
     - Magic's LU.2 grows 14.915 um from the tap contacts, so with a 0.43 um ring a diffusion edge 14.80 um from the ring's inner edge fails and 14.78 um passes.
     - Medium
     - Rows are split into groups under inner tap strips by the distance from each diffusion to the nearest tap contact, at most 14.9 um, counting the ring's contacts 0.13 um inside its inner edge.
     - The grid cell mirror_tap_reach (dummies as long as its 6.85 um gates), whose farthest diffusion lies 14.735 um from the nearest tap contact, through Magic's full deck in ``signoff``. tests/test_mirror.py compares its reported reach with a hand calculation and with the least growth of the drawn tap contacts that covers every diffusion, read with the klayout module, and holds a request 14.835 um from the contacts to one group and one at 14.935 um to two. mirror_inner_tap (26 rows in two groups) passes the same deck.

Review of the sized schematic and the grid
------------------------------------------

The sized schematic and the primitive grid were measured once more before any nbias bench or layout existed. The start-up of DR17 and DR18 was redesigned later, with DR23. The figures for DR20 come from ``make grid`` and ``make compare`` after the dummy length was added.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 28

   * - ID
     - Finding
     - Severity
     - Fix
     - Covered by
   * - DR16
     - The pfet unit at W = 7 um, L = 16 um lies on the border of two bins of the kit's pfet_01v8. The bin of W = 5 to 7 um has pclm = -0.561 + 3.93e-6 / Weff, which is negative just under 7 um, and the independent run of the schematic stopped at every ff temperature with "Fatal: Pclm = -0.00207926 is not positive". On this machine the same schematic simulated at ff, because ngspice's rounding put it in the other bin.
     - High
     - Every device lies at least 2 % inside its bin: units nfet W = 5.5 um and pfet W = 7.5 um at L = 16 um, cascodes L = 0.6 um, bias diodes 0.5 um by 9.5 um and the kick 0.5 um by 7.5 um. The fit was redone at the nfet unit and RB solved again (6.588 MOhm), and the 300-run Monte Carlo was run again.
     - ``goalbias size nbias`` reads the bins from the kit's model file and refuses a size within 2 % of an edge (tests/test_bins.py: cases just inside and just past each edge, the first pfet unit refused), then runs every distinct geometry of the schematic in an operating point at the five corners and -20, 27 and 85 C and refuses on any ngspice error. tests/test_bins.py runs the same operating points on the committed schematic (seven geometries) and fails an nfet of W = 0.3 um, which no bin holds. ngspice's "Fatal" lines now fail every run of goalbias.sim.
   * - DR17
     - After the 10 us ramp the last output left 90 to 110 % of its settled value 220 us (tt), 239 us (ss, high resistors) and 257 us (sf) after the ramp at -20 C. MS1 and MS2 kicked VBN and VCN only, and VBP, which carries the gates of every pfet unit, was pulled down by M2's branch alone at about 7 mV/us. The sinks meanwhile ran at 5.6 to 14 times their settled value for 50 to 180 us.
     - High
     - The start-up pulls VBP down directly. X sits on a 0.98 pF MiM plate to VDD, and two nfets gated by X pull VBP (MS1) and VCP (MS2) towards VSS until an nfet unit on VBN discharges X. The aim of 100 us is met with low resistors at 27 and 85 C from 1.8 V up and at 85 C at 1.4 V, lies within 1 us with low resistors at -20 C from 1.8 V up, and is missed by up to 42 us elsewhere. Elsewhere the core's own slowest mode, about 40 us at -20 C by hand, sets 100 to 142 us whatever the kick (README, section Start-up).
     - The startup bench at 1.8 V: 74.0 to 131.2 us after the fast ramp (startup_fast_ramp/schematic) and 0 us after the slow ramp at every corner and temperature. The startup bench prints every output's kick peak, and the sources reach 1.62 to 2.29 uA at 1.8 V.
   * - DR18
     - Dips from 1.8 V to 0.6 V for 1 ms, or to 0 V for 100 us, recovered in 202 to 250 us at tt, 27 C and in 309 to 542 us at ss, high resistors, -20 C, because X followed VDD down only to about 0.6 V. With X at VDD and the core off, the block stays off, because that is a DC solution.
     - Medium
     - X now sits on a capacitor to VDD, so a dip takes it below VSS, MSX and its drain junction pull it back during the dip, and it returns above the nfet threshold with VDD. The dip bench (benches/nbias_dip.sp) settles the block, takes VDD to 0, 0.6 or 0.8 V in 10 us, holds it for 1 ms and brings it back in 10 us. A core stopped while VDD stays up still restarts only after a dip, because a start-up with no static current cannot sense the core.
     - restart_after_dip, a row of the project's own (signoff/nbias.toml): every output within 200 us of the return after dips to 0 V and 0.6 V, from 1.4 and 1.8 V, at every corner and temperature, 145.7 us at most on the schematic. restart_after_shallow_dip holds the dip to 0.8 V and misses it from 1.4 V at -20 and 27 C (381.6 us at ss, -20 C), because X swings back by at most the 0.6 V depth of the dip, under the nfet threshold. It stands in signoff/pending with the attempts of doc/startup_study.rst.
   * - DR19
     - At tt the outputs rise from 8.32 nA at -20 C to 11.57 nA at 85 C, +3170 ppm/K as simulated and about +5800 ppm/K with RB's tempco restored, against the 1000 ppm/K stretch row.
     - Medium
     - The temp bench reports the restored figure. A compensation study from the project's own primitives records three attempts, and until one meets the row it stays listed with its best figure.
     - The temp bench (benches/nbias_temp.sp and benches/nbias_temp.py) gives +5609 (fs_res_low) to +6005 ppm/K (sf_res_high) on the schematic, and ``make check-tempco`` re-simulates the tt point with the tempco in a copy of the resistor model. The row stands in signoff/pending as goalbias:stretch:tempco. The compensation study is not run yet.
   * - DR20
     - Dummy gates of length l took most of a long-L mirror. The 1:8 nfet at W = 2 um, L = 8 um was 592.4 um2 with dummies against 226.7 um2 without, and the pfet 1:1 171.7 against 66.1 um2. The two banks of nbias at L = 16 um would be 4369 and 3746 um2 with dummies against 1472 and 1233 um2 without.
     - High
     - The dummy gate's length is the parameter ``dummy_l``, 0.15 um (the kit's shortest gate) by default and never longer than l. The example is now 90.88 um2 (11.22 x 8.10 um), the 1:8 with dummies 244.20 um2 and the pfet 1:1 with dummies 71.17 um2. The two banks, each as one mirror request with dummies, are 1536.0 um2 (nfet, 19.01 x 80.80 um) and 1286.6 um2 (pfet, 19.12 x 67.29 um), each in one tap group.
     - The binding rows mirror_area_short_dummies (under 110 um2), mirror_area_1_8_dummies (under 280 um2) and mirror_area_p_1_1_dummies (under 83.4 um2) in signoff/primitives.toml, beside the earlier rows, and ``make compare``, which prints the cells with and without dummies beside Magic's devices. ``make check-lod`` holds every active gate of each grid mirror to the same sa and sb, and the bench ``lod`` holds the example's copy ratios within 1 % with the default dummies. ``make check-extracted`` holds every extracted dummy to its requested ``dummy_l`` within 1 % (tests/test_checks.py has a case just past the limit in each direction, in both orders). The seeded sweep draws dummies at the default length, at l and between.
   * - DR21
     - ``goalbias resistor --ohms 1e12`` grew to 24 GB, ``goalbias mirror --w 1e6`` ran 6 minutes and wrote a 1.3 GB GDS, a write cut short by a file-size limit reported success, ``-o /dev/full`` and ``-o .`` wrote files where none belonged, and text and booleans were drawn as sizes from Python.
     - Medium
     - Every size and count of every primitive has an upper bound, refused before anything is drawn (the table under "Refused requests" in the README). Text and booleans are refused as sizes and counts from Python. Each view is read back from its temporary file before the four are moved into place, and ``-o`` must name a file ending in ``.gds`` that is not a folder or a device.
     - tests/test_requests.py: a request just past each bound is refused with the parameter and the bound named, one at the bound is drawn, every text and boolean case is refused, and ``goalbias resistor --ohms 1e12`` and ``goalbias mirror --ratio 1:1 --w 1e6 --l 4`` exit 2 with no file. tests/test_cli.py: a GDS cut short by a file-size limit in a subprocess, a GDS and each text view cut short after writing, ``-o .``, ``-o /dev/full``, ``-o out.txt`` and a ``.gds`` that is a folder or a device each give status 2 and leave no file, and every ``--help`` gives its bounds. gdstk 1.0.2 reported no error when its write was cut short and left a GDS of exactly the size limit, which the read-back refuses.
   * - DR22
     - With seed 20261220, two of the surviving mutations of the own checks showed missing tests. Magic's output naming the same cell twice was accepted with the last line winning, and the comparison table printed the area in the request column and still exited 0.
     - Low
     - Tests for a cell that Magic names twice, with the same figures and with different figures in both orders, and for the columns of the table.
     - tests/test_compare.py: each order of a repeated ``magic_device`` line fails, the table of two rows with distinct figures is read back column by column under its headings, and ``python -m goalbias.compare`` run end to end with a stand-in for Magic prints every request in its first column and exits 1 when the stand-in repeats a line. On a copy of the code with the repeat check removed, or with the area in the first column, these tests fail.

Review of the crossings, a fresh draw and the layout plan
---------------------------------------------------------

The third round looked where the benches and the grid did not: the schematic at the crossings of the specification's ranges, forty primitive requests with sizes anywhere on the 5 nm grid, and a one-line mutation probe of the code added for the benches. DR26 and DR27 concern the layout of the block. DR27 is met by the schematic written from the block's primitive requests, and DR26 by the layout (see the last section).

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 28

   * - ID
     - Finding
     - Severity
     - Fix
     - Covered by
   * - DR23
     - At sf with high resistors, -20 C and 1.4 V, the ramp lifted X to 0.43 V through the gate capacitance of the pfet kicks while CX, an nfet gate at that level, was in depletion, and MS1 raised VBN at about 0.3 mV/us. The last output settled 2780 us after the ramp (ss 1885 us, ff 1482 us, fs 1113 us, all with high resistors at -20 C), and dips from 1.4 V restarted in up to 2785 us.
     - High
     - The kicks are nfets, because the pfet threshold reaches 1.15 V at -20 C and leaves a pfet gated from 1.4 V almost no overdrive. X follows VDD on a MiM plate, 1.242 V after a ramp to 1.4 V against the 124 fF of the kick gates, and ``goalbias size nbias`` holds it at least 0.3 V above the nfet threshold at every corner at -20 C (631 mV least, fs). Own rows hold the start-up at 1.4 and 1.95 V, and six corners of the project's own pair ss with low resistors, ff with high ones and sf and fs with both.
     - startup_fast_ramp_range and startup_slow_ramp_range (signoff/nbias.toml) at 1.4 and 1.95 V, at the eleven corners and -20, 27 and 85 C: 141.4 us at most (sf_res_high, -20 C, 1.4 V) and 0 us. doc/startup_study.rst runs the start-up of commit 9e68c3b and four other attempts at 1.4 V and -20 C; the old one never settled at ss and sf with high resistors. tests/test_nbias_sizing.py holds X's level by hand and the overdrive limit with a case just past it and the worst corner in both orders.
   * - DR28
     - ``signoff sim signoff/nbias.toml startup --corner tt --schematic`` took 19 s at -20 C and 126 s at 85 C on one core, where the slow ramp alone took 122 s because the deck forced 1 us steps for 11.2 ms.
     - Medium
     - A pulse source in the startup and dip decks was meant to put a breakpoint every microsecond from the end of the ramp or of the return on, and the step may grow to 10 us before that. The pulse had zero width, which ngspice breaks only in its first period, so the step grew back to 10 us 2 us after the edge (found under DR32, where the decks were mended).
     - On one core, ``goalbias.startup.simulate`` ran both ramps at tt, 85 C and 1.8 V in 12.2 s, and ``goalbias.startup.simulate_dips`` ran the three dips at ff, low resistors, 85 C and 1.8 V in 14.3 s. tests/test_startup.py and tests/test_dip.py hold the readers' ramps, levels and windows to the decks. The README gives ``signoff run signoff/nbias.toml`` and ``.ci/run`` on 8 and 2 cores.
   * - DR24
     - 15 of 37 accepted requests of a fresh draw (seed 1221) failed the kit's DRC (li.5, licon.1 to licon.3, met2.2), each with a width or length that is an odd multiple of 5 nm. A centre fell halfway between grid points, and edges set from it were rounded apart by float error: li1 0.075 um past a licon, gate licons 0.165 um wide or apart, met2 spines 0.135 um apart. The grid's own cells used even sizes, so CI never drew one.
     - High
     - ``snap`` sends a value halfway between grid points up, whatever its float error, and ``snap_up`` rounds the track bands up. A contact array snaps its first edge before its centres are taken, so the li and met1 set from the centres stay a rule away. The mirror snaps the centre of each narrow gate pad, the met1 line over a gate strip, a short track and the first met2 spine before it sets edges from them, and the spines follow at a whole pitch.
     - Five requests of the draw are grid cells (mirror_odd_separate, pair_odd_interdigitated, mirror_odd_mixed_stacks, mirror_odd_narrow, mirror_odd_common), and the seeded sweep sweep_odd_00 to sweep_odd_15 (seed 505) draws mirrors and pairs whose every width, length and dummy length is an odd multiple of 5 nm. All 21 pass drc, lvs, pex and lef in ``signoff run signoff/primitives.toml`` and every own check. tests/test_draw.py holds ``snap`` and ``snap_up`` at halfway values with float error either way and the cut arrays to the grid and their enclosure on spans of odd length, and 18 of its 42 cases for ``snap`` and the cut arrays fail on the helpers before the fix, which had no ``snap_up``. The sweep also drew a common-source mirror whose rows turned opposite ways, which ``make check-lod`` failed at odd and even sizes alike (DR14).
   * - DR25
     - With seed 20261221, 29 of 40 one-line mutations of the start-up reader, the transient-reads check, the tempco check and the bin reader were caught. Eight of the survivors showed missing cases: a ``tran`` line without a stop time crashed the transient check, a source to ``gnd`` was not seeded as to ``0``, the ff point at 85 C could be dropped from the transient check, the tempco re-simulation could move from tt to ss, a tempco difference of exactly 300 ppm/K failed, the reader's slow ramp could differ from the deck's, and two error messages named the wrong thing (a garbled header by the last row's numbers, a bin by the last word of its card).
     - Medium
     - A short test for each.
     - tests/test_transient.py: a ``tran`` line without a stop time fails with the check's own message in both decks, sources to ``0``, ``gnd`` and ``GND`` on either side are seeded from the other node, and ``main`` runs exactly tt at 27 C and ff with low resistors at 85 C. tests/test_tempco_bench.py: both runs of the tempco check get the tt header, and a difference of exactly the limit passes in either sign. tests/test_startup.py: the reader's ramps and windows equal the deck's ``tramp`` and ``tran`` stop times, and a renamed column is reported with the columns found. tests/test_bins.py: the bins are named by their model names (nshort_model.1 and nshort_model.2 in the case, distinct names in the kit), and an edge problem names its bin. Each of the eight mutations, applied alone to a copy, fails its test.
   * - DR27
     - Every mirror writes its dummies as devices with the row-end net, the ring net and a floating node, and signoff drops only devices whose drain, gate and source are one net. At one unit per row the two banks add about 48 dummies that a hand-written flat schematic does not hold, and which row end each touches depends on the unit order that the outline chooser picks.
     - High
     - The block is one list of primitive requests, each named nbias_<part>, and the nets between them (``parts`` in goalbias/blocks/nbias.py, made from the sizing). cells/nbias.spice is written from that list, with each request's own netlist as a subcircuit, dummies included, instantiated in the nbias subcircuit. The mirror draws each unit's cascode on its strip (``cascode``, ``cascode_l``), takes a source net for each branch and one branch (a diode stack or a MOS capacitor), so every device of the block, RB, CX and the start-up included, lies in one of seven requests.
     - Until the block's layout exists, the grid cells nbias_nunits, nbias_punits and nbias_ndiode, which are the block's own requests drawn by goalbias/grid.py, and mirror_moscap pass drc, lvs (45, 22, 24 and 8 devices with their dummies), pex and lef in ``signoff run signoff/primitives.toml``, with ``make check-extracted`` (units, stacks, cascodes and source nets of every branch) and ``make check-lod`` on them. tests/test_nbias_sizing.py holds every device of the circuit in a part and each instance's nets to its part's ports in order, and the block's rows were judged again on the new schematic. The block's own LVS waits for its layout (nbias:lvs on the pending list).

Review of the dip band, the bench's stepping, the surviving mutants and wide units
----------------------------------------------------------------------------------

The fourth round looked at main (commit 14dbd76) outside CI: the restart after brown-outs from 1.4 V at levels between those of the rows, the time step over the dip bench's edges, a one-line mutation probe of the code of the last three issues (seed 7331), and requests at the ends of the README's bounds.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 28

   * - ID
     - Finding
     - Severity
     - Fix
     - Covered by
   * - DR31
     - Dips from 1.4 V to 0.85, 0.9 and 0.95 V for 1 ms restarted in 204 to 403 us at ss and -20 C, and only the dip to 0.8 V was in a row. During the dip the pfet units lose their VSG and the core stops; on the return X rises by only 0.28 to 0.61 V, at or under the nfet threshold, so MS1 gives little or no kick.
     - Medium
     - The band is a row of the project's own, restart_after_brownout_dip, run from 1.4 V at every corner at -20 and 27 C, with the levels 1.0, 0.95, 0.9, 0.85 and 0.75 V one after another in one run of the brownout bench. It misses and stands in signoff/pending with its figures and the mechanism. Closing the band takes a kick of lower threshold or a core that keeps running under 1 V, which is not studied yet.
     - restart_after_brownout_dip (signoff/nbias.toml), missed on the schematic at 402.9 us (ss, -20 C, 0.85 V); at -20 C 0.85 V misses at every corner, 0.9 V at 9, 0.75 V at 5 and 0.95 V at 4 of the 11, 1.0 V passes (158 us at most), and every level passes at 27 C (183 us at most). doc/dip_band.rst (``python -m goalbias.sizing.dip_band``) gives the band's edges from 0.60 to 1.05 V: at -20 C it passes at 0.70 V and again from 1.0 V, so 0.75 V, which the review did not name, joined the row. tests/test_brownout.py holds the brown-out reader to hand figures and the deck to the reader's levels and times, and tests/test_dip_band.py the study's reading of the band.
   * - DR32
     - With the bench's stepping, a dip to 0.85 V at sf with high resistors, -20 C and 1.4 V ended with every output held at 4.76 uA: within 3 us of the 10 us return edge VBP fell to -0.55 V and S2 to -0.66 V. The step was limited only from the end of the edge, and only for 2 us, because the decks' breakpoint pulse had zero width.
     - Medium
     - Every supply edge of every deck carries a train of three 4 us pulses from its start to 2 us past its end, so it is stepped at 1 us or finer, and the fast ramp runs at 1 us throughout. The slow ramp of 10 ms and the line bench's falls of 300 to 500 us are stepped at up to 10 us.
     - tests/test_bench_steps.py reads every deck that signoff/nbias.toml names, at 1.4, 1.8 and 1.95 V, and fails on an edge stepped coarser than 1 us or a ramp coarser than 10 us; its own cases fail a deck without its return window, one with breakpoints 1.01 us apart, one that ends inside the edge and one with a pulse of zero width. The latch did not recur in the runs made here: the same dip as a fourth run of copies of the dip deck, with the old stepping, with the windows or with 1 us steps throughout, restarted in 313.7 to 314.1 us, and in the brownout bench in 314.1 us. The README names the runs that changed with the windows.
   * - DR33
     - With seed 7331, 28 of 40 one-line mutations of the code of the last three issues were caught. The survivors: a request summary with ``"capacitor": false`` read as a capacitor, a stray-unit count in a message, ``sources`` as a tuple from Python, the inner nodes of a unit folded across two places merged into one, the arrangement with fewer li joins chosen, the supply named in the sizing report, and five in the start-up study's driver.
     - Medium
     - A short test for each, and a grid cell with a stack folded across two places.
     - tests/test_checks.py: ``test_capacitor_false_in_a_summary_is_read_as_a_mirror`` and ``test_stray_units_are_counted_on_their_own_branch``. tests/test_mirror_sources.py: ``test_source_tuple_draws_the_cell_of_the_list``, ``test_folded_units_keep_their_inner_nodes_apart`` and ``test_the_order_that_joins_most_columns_in_li_is_chosen`` (mirror_p_separate at rows A B B C B A, 2 li joins and 10 met1 tracks). tests/test_nbias_sizing.py: ``test_report_names_the_supply_of_the_kick_threshold``. tests/test_startup_study.py: the row labels, the report path that ``main`` prints, a report that docutils parses without warnings, the floor of the reader's ``FLOOR_A`` (which the report text had hard-coded; it now follows the reader), and a second write that replaces the report. Each of the eleven mutations, applied alone to a copy, fails its test. The grid cell mirror_folded_stack (stack 4 in two places of two gates) passes drc, lvs, pex and lef in ``signoff run signoff/primitives.toml``.
   * - DR34
     - ``goalbias mirror --dev pfet_01v8 --ratio 1:1 --w 29 --l 16 --stack 1 --dummies --diode`` was refused with a message about ``rows``, which the request did not give, though the README allows ``w`` up to 100 um.
     - Medium
     - A unit whose row lies out of tap reach is drawn as the fewest equal fingers of at most 25 um on the 5 nm grid, each placed as a unit of its own branch with its own inner nodes; the summary, the netlist and the extracted-size check carry the fingers. A far row at the top of its group now starts a new group under it. Building a cell no longer keeps the joins of a rejected trial of even groups, which had shorted S to B across an inner tap strip in the first draw of the wide cell. A request still refused names ``w`` and its true bound, or ``rows`` only when you gave it.
     - The grid cell mirror_wide_fingers (pfet 1:1, W = 100 um, L = 16 um, four fingers of 25 um in each unit, 3757.71 um2 against 3634.22 um2 for Magic's two devices of nf = 4) passes drc, lvs, pex and lef, and its own area row. tests/test_fingers.py: the review's request draws as two fingers of 14.5 um, the netlist holds each branch's full W, the extracted-size check passes on Magic's netlist of the grid cell and fails on a missing or narrow finger and against a summary without fingers, a width that splits into no equal fingers and a request whose fingers pass the bounds are refused with ``w`` named, and the bound given draws while 5 nm more is refused. The 76 cells of the grid before the change draw the same polygons and views.

Review of the block's layout plan
---------------------------------

The layout plan was written again from the parts as drawn (outlines and pins read from the grid's GDS at commit 14dbd76) and given to one reviewer with the requirements (the design review's own account of its last round), whose findings are DR29 and DR30. DR26 came from the third round and is covered here, because the block's layout is where it applies. The figures in the last column come from ``signoff run signoff/nbias.toml`` on the laid-out block and from the tests named.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 28

   * - ID
     - Finding
     - Severity
     - Fix
     - Covered by
   * - DR26
     - Two ptap rings of the ring primitive placed with one side on the other gave licon.2, ct.2 and ct.1_b errors in the kit's KLayout deck, because each ring centres its contacts in its own side, so two arrays in one strip are out of step.
     - High
     - Every part keeps its own whole ring, and neighbouring parts lie 0.4 um apart, which also keeps their p+ implants over the 0.38 um spacing of psdm.1. One ptap guard ring drawn by the block encloses them 0.52 um clear, and met1 bridges tie each ptap ring to it.
     - drc passes on the block in the kit's KLayout deck and Magic's rules. tests/test_nbias_layout.py holds every pair of part outlines apart by at least 0.38 um, CX aside, which lies over the PMOS units, and ``make check-ring`` judges the guard ring and the n-well's tap loops (tests/test_ring_block.py cuts the guard ring, its met1 strap and an n-well's loop, and each fails). A draw with 0.3 um between parts failed psdm.1 in 16 places (``signoff run --only drc`` on a scratch configuration of that draw).
   * - DR29
     - Every port of a part is a met1 piece inside the part's closed met1 ring strap, and the met2 drain spines block horizontal met2 across each bank, so VCN's and VCP's pins face away from the channel, VCP can only cross over the NMOS bank's top ring, S2 leaves at the top centre and the outputs come out on three sides.
     - Medium
     - Each port leaves its part on a met2 stub over its ring and drops to a met1 channel line through a via1. VCN leaves the PMOS units under their spines, VCP rises over the NMOS units' top ring on met2, and S2 rises from its spine and crosses to RB's top on met3. The eight outputs run on met3 to pins on the bottom edge.
     - lvs passes on the block (pins and device sizes), and lef passes. tests/test_nbias_layout.py holds the eight output pins on met3 at the bottom edge, VDD on the PMOS units' ring strap and VSS on the guard ring's strap, and every port labelled in the top cell. The layout refuses to draw where a routed met2 or met3 shape comes within the spacing of another net, its own or a part's spine, and tests/test_nbias_layout.py holds that refusal and the closing of a narrow gap within one net.
   * - DR30
     - RB drawn at the NMOS units' height needs about 21 legs, so the block comes to about 95 by 53 um, 1.8 : 1, and cannot be near square.
     - Low
     - The outline and its aspect ratio are reported. RB is drawn in 20 legs of 44.685 um (14.18 x 50.915 um), beside the NMOS units at their height, 33 ppm under the ohms that the sizing solves for, from the leg's rounding to the 5 nm grid.
     - The block is 93.82 x 53.065 um, 4978.56 um2 and 1.77 : 1 (``goalbias build nbias``), under the locked row of 12000 um2 and the project's row block_area of 5227.5 um2. tests/test_nbias_layout.py holds the ohms of RB's drawn legs within 1e-4 of the sizing's target, the floorplan's order of parts, and a block that still draws with RB in 18 and 24 legs, the kick at stack 3, either bias diode at stack 11 and CX of 30 um.

