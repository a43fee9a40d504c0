Resistor tempco study
=====================

ngspice ignores the body tempco of res_xhigh_po, because the kit writes the body resistance as an expression of the terminal voltage. Every simulated current through RB is therefore computed with the resistance at TNOM = 25 C, whatever the temperature. This study measures that on one leg and checks the correction that the cold and hot rows of the specification rely on.

Testbench
---------

``benches/rb_tempco.sp`` places one ``sky130_fd_pr__res_xhigh_po_0p35`` leg of l = 100 um beside a plain ngspice resistor. The plain resistor carries the kit's body model, TC1 = -1.47e-3 - 5e-7 Rsh per K and TC2 = 2.7e-6 per K2 at TNOM = 25 C, with Rsh taken from the corner's own ``sw_sky130_fd_pr__res_xhigh_po_rs``. Its value is set to the leg's reading at 27 C and taken as its value at TNOM, because the simulated leg reads its TNOM value at every temperature. The ratio of the plain resistor to the leg at a temperature is then the correction factor.

Each resistor is biased at +50 mV and -50 mV on its two ends, with the body at 0 V. The deck runs an operating point at -20, 27 and 85 C and prints both resistances at each.

The deck carries the kit's typical header. For a resistor corner, the parameter file and the rescap files are swapped together, as ``signoff`` does (``parameters_res_high.spice``, ``parameters_cap_high.spice`` and ``rescap/res_high__cap_high*.spice`` for the high corner). Note that the sheet resistance of the corner is set in ``parameters_res_*.spice`` (2000 + 300 ``corner_factor`` ohm), not in the rescap files. If you swap only the rescap files, the leg stays at 737.4 kOhm and keeps the typical TC1.

Running it
----------

From the repository root:

    build/venv/bin/python benches/rb_tempco.py --corner typical --corner high --corner low

Without ``--corner`` the typical and high corners are run. Each corner runs one ngspice thread in its own folder, ``build/rb_tempco/CORNER/``, which holds the deck as run, its ``.spiceinit`` and ``rb_tempco.log``. ``PDK_ROOT`` is read from the environment and defaults to ``/opt/pdk``.

From Python:

    from goalbias.sizing import tempco
    tempco.correction("high", -20)                              # 1.12337, by hand
    tempco.measured_correction("high", "build/rb_tempco/high")  # {-20.0: 1.12337, 27.0: ..., 85.0: ...}

``correction(corner, temp_c)`` is the resistance with the body tempco over the resistance as simulated. A simulated current is divided by it to give the current with the tempco restored. The corner is ``low``, ``typical`` or ``high`` (Rsh = 1700, 2000 or 2300 ohm per square), and an unknown corner or a temperature that is not a finite number is refused with a ``RequestError``. ``tests/test_tempco.py`` holds the hand values and runs the deck at the typical corner. It fails when ngspice is missing.

Results
-------

The run below was made with the command above on 2026-12-20 at 19:07 UTC (machine clock), with ngspice-45 and the combined models under ``/opt/pdk``.

.. list-table:: Resistance in kOhm
   :header-rows: 1

   * - Corner
     - Temperature
     - Kit leg
     - Plain resistor
   * - typical
     - -20 C
     - 737.399
     - 823.394
   * - typical
     - 27 C
     - 737.400
     - 733.765
   * - typical
     - 85 C
     - 737.384
     - 635.285
   * - high
     - -20 C
     - 848.003
     - 952.620
   * - high
     - 27 C
     - 848.004
     - 843.570
   * - high
     - 85 C
     - 847.986
     - 722.940
   * - low
     - -20 C
     - 626.794
     - 695.661
   * - low
     - 27 C
     - 626.796
     - 623.894
   * - low
     - 85 C
     - 626.782
     - 545.638

The kit leg moves by 0.002 % over the whole range at every corner. That residue comes from the contact heads, whose own tempco (TC1 = -4.3e-4 per K) ngspice does apply. The body tempco is missing.

.. list-table:: Correction factor
   :header-rows: 1

   * - Corner
     - TC1 (per K)
     - By hand, -20 C
     - Measured, -20 C
     - By hand, 85 C
     - Measured, 85 C
   * - low
     - -2.32e-3
     - 1.10987
     - 1.10987
     - 0.87052
     - 0.87054
   * - typical
     - -2.47e-3
     - 1.11662
     - 1.11662
     - 0.86152
     - 0.86154
   * - high
     - -2.62e-3
     - 1.12337
     - 1.12337
     - 0.85252
     - 0.85254

At the high corner the factors round to 1.1234 at -20 C and 0.8525 at 85 C, which are the figures from which the limits of ``output_current_cold`` (5.62 nA) and ``output_current_hot`` (17.05 nA) were computed. The measured and hand factors agree within 3e-5, the share of the heads. The high corner gives the largest correction at both temperatures.

Caveats
-------

The kit's combined models, which the project simulates, write the body TC1 as -1.47e-3 - 5e-7 ``sw_sky130_fd_pr__res_xhigh_po_rs``, and that parameter is 1700, 2000 and 2300 ohm at the three corners. They agree with the values above. The older ``libs.tech/ngspice`` tree of the same PDK writes -1.47e-3 - 5e-7 ``var_mult`` ``rsheet`` with ``rsheet`` = 2000 and ``sky130_fd_pr__res_xhigh_po__var_mult`` = 0.15, 0 and -0.15 at the high, typical and low corners. That reading gives a much smaller tempco, and the two do not agree.

.. list-table:: The two readings of TC1
   :header-rows: 1

   * - Model tree
     - TC1 at the high corner (per K)
     - -20 C
     - 85 C
   * - ``combined`` (used here)
     - -2.62e-3
     - 1.1234
     - 0.8525
   * - ``ngspice``, with ``var_mult``
     - -1.62e-3
     - 1.0784
     - 0.9125

At the typical corner the older tree gives TC1 = -1.47e-3, with factors of 1.0716 and 0.9215. The locked rows keep the combined reading, which is the stronger correction of the two.

The substrate term of the combined model reads v(sub, r1) twice instead of once from each end, so the symmetric bias does not cancel it. At 50 mV it raises the leg by about 3e-5, the same at every temperature, and it has no effect on the factors.
