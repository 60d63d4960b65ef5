Layout
======

pontrim_ota and pontrim_cmfb are drawn in Magic by one script each (``layout/pontrim_ota.tcl`` and ``layout/pontrim_cmfb.tcl``), which place the kit's generated devices and wire them. ``make layout`` runs them in batch and writes ``build/gds/CELL.gds``. Magic leaves the EXTBlock and nSD layers out of an rhigh, so ``tools/rhigh_layers.py`` draws them into the OTA's GDS on the way. The GDS is built and never committed. The other leaf cells (pontrim_bias, pontrim_cmref, pontrim_dac and pontrim_comp) stay schematic, and the routes between the blocks keep estimated wire loads in ``spice/pontrim_core.spice``.

Every locked row simulates the two drawn cells from their extracted netlists (capacitance only), through their layout keys in ``signoff/pontrim.toml``. ``signoff/pontrim_core.toml`` (kind analog) runs the kit's DRC deck, LVS and extraction on the two cells, and holds one row on the drawn core, core_gain, from the ac bench, with the other leaves included as schematics through its ``[spice]`` include list.

pontrim_ota
-----------

.. image:: pontrim_ota_layout.png

The cell is 91.6 um by 109.4 um, symmetric about its vertical axis.

- The input halves form one common-centroid array in an n-well of their own, tied to the tail node. Each half (90 um by 1 um in ten fingers) is split into two units of five fingers, and the eight units sit in two rows of four, each half's units at point-symmetric positions (upper row XM1A XM2A XM1B XM2B, lower row XM2B XM1B XM2A XM1A). inp and inn each take two diagonal positions, and all four halves share one centroid. A shorted dummy ends each row.
- The two recycling mirrors share one row under the array, each as three single-finger sinks and the diode between dummies, the foldp mirror left of the axis and the foldn mirror mirrored onto the right.
- The NMOS cascodes sit level with the array on either side, with the PMOS cascodes and top sources above them in one n-well a side, each pair mirrored about the axis.
- The tail source sits above the array on the axis, between the input series and shunt gates of the two sides.
- The lead resistors and the output short are below the core, and the two output capacitors of 44 um by 44 um are side by side under it.
- Metal3 carries the bars over the devices, Metal4 the trunks and edge power, Metal5 the bias lines across the cell and TopMetal1 the capacitor top plates.

pontrim_cmfb
------------

.. image:: pontrim_cmfb_layout.png

The cell is 47.2 um by 33.3 um. The clock buffer, the two NOR gates and their delay chains run along the top, phase 1 left of the axis and phase 2 mirrored on the right, and the phase drivers at the centre feed both switch groups from the middle. The transmission gates sit below, the p side mirrored onto the n side. The sense capacitors XC1 and XC2 lie side by side at the axis with their vcmfb plates joined across the gap, and the sampling capacitors XC3 and XC4 lie outside them. The bottom plates of the sampling capacitors run on Metal5, since the phase lines coupled charge onto them when they ran lower (design notes).

Checks
------

``signoff run signoff/pontrim_core.toml`` on commit ddf612a ended SIGNOFF PASS:

.. list-table::
   :header-rows: 1

   * - Cell
     - DRC
     - LVS
     - Area
     - Wiring capacitance
   * - pontrim_ota
     - no violation
     - 29 devices, 17 ports match
     - 10020 um2
     - 426 fF
   * - pontrim_cmfb
     - no violation
     - 48 devices, 8 ports match
     - 1569 um2
     - 115 fF

core_gain read 62.11 dB at slow_hot, its worst corner. The planted layout fault ``tests/faults/ota_gates_crossed.patch`` crosses the gate wires of the inp half XM1A and the inn half XM2A in the array's lower row, which leaves half of each device on the wrong input. LVS catches it.

Ties and wide lines
-------------------

The kit's deck, run by signoff, judges every rule. ``tools/layout_rules.py`` measures two of them on the built GDS as figures of the layout's own, and ``make layout-figures`` prints them (``.ci/run`` does so after the tests). The tie distance is the largest distance from any point of an N+ area outside an n-well, gates included, to the nearest contacted p+ tie. The wide-line space is the smallest space from a line wider than 0.3 um (Metal1) or 0.39 um (Metal2 to Metal5) to another shape beside it over a run above 1 um.

.. list-table::
   :header-rows: 1

   * - Figure
     - Rule
     - pontrim_ota
     - pontrim_cmfb
   * - Largest distance to a substrate tie
     - at most 20 um (LU.b)
     - 5.53 um
     - 6.26 um
   * - Space beside a wide line, Metal1
     - at least 0.22 um
     - 0.915 um
     - 1.140 um
   * - Space beside a wide line, Metal2
     - at least 0.24 um
     - 0.760 um
     - no wide line beside another shape
   * - Space beside a wide line, Metal3
     - at least 0.24 um
     - 0.550 um
     - no wide line beside another shape
   * - Space beside a wide line, Metal4
     - at least 0.24 um
     - 0.400 um
     - no wide line beside another shape
   * - Space beside a wide line, Metal5
     - at least 0.24 um
     - 1.200 um
     - 1.000 um
   * - Space beside a line wider than 10 um, Metal5
     - at least 0.6 um
     - 1.200 um
     - no such line beside another shape

No line is wider than 10 um on Metal1 to Metal4, and neither cell draws TopMetal2. The figures are from ``make layout-figures`` on commit ddf612a.

What extraction moved
---------------------

The figures below set each row's worst case on the schematic, from ``.ci/run`` on a clean clone of commit b45cbf8, beside the same row with both cells extracted, from ``.ci/run`` on a clean clone of commit 43786c2. The schematic then carried estimated wire loads inside the two cells, which now sit on the routes between the blocks. Samples are drawn per device instance, and the extracted netlist holds other instances than the schematic, so a mismatch row's sample is another die on each side. Those rows compare two draws of eight dies, not one die drawn twice.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic, worst
     - Extracted core, worst
   * - dc_gain (dB)
     - at least 60
     - 62.11 slow_hot
     - 62.12 slow_hot
   * - unity_gain_frequency (MHz)
     - at least 25
     - 39.31 slow_hot
     - 38.77 slow_hot
   * - phase_margin (deg)
     - at least 60
     - 65.81 fast_cold
     - 65.61 fast_cold
   * - cm_phase_margin (deg)
     - at least 60
     - 90.26 slow_cold
     - 90.34 slow_cold
   * - ref_phase_margin (deg)
     - at least 60
     - 83.89 fast_cold
     - 83.91 fast_cold
   * - input_noise (nV/rtHz)
     - at most 25
     - 20.29 slow_hot
     - 20.28 slow_hot
   * - supply_current (uA)
     - at most 300
     - 204.4 typ
     - 204.6 typ
   * - cm_startup (mV)
     - at most 10
     - 1.49 fast_cold
     - 1.93 fast_cold
   * - cm_startup_mismatch (mV)
     - at most 10
     - 2.11 typ sample 4
     - 3.00 typ sample 4
   * - cm_after_calibration (mV)
     - at most 10
     - 4.73 typ
     - 4.96 fast_cold
   * - trim_step (uV)
     - 120 to 250
     - 154.3 to 189.7
     - 154.2 to 189.6
   * - trim_span (mV)
     - at least 15
     - 19.61 slow_cold
     - 19.60 slow_cold
   * - trim_monotonic (uV)
     - at least 0
     - 112.4 typ sample 2
     - 99.9 typ sample 6
   * - round_step (LSB)
     - -0.6 to -0.4
     - -0.497 fast_cold
     - -0.497 fast_cold
   * - trim_typical (uV)
     - at most 250
     - 76.2 typ
     - 76.1 typ
   * - trim_corners (uV)
     - at most 250
     - 79.5 slow_hot
     - 79.4 slow_hot
   * - trim_mismatch (uV)
     - at most 250
     - 88.7 typ sample 2
     - 77.2 typ sample 6
   * - trim_mismatch_corners (uV)
     - at most 250
     - 25.2 slow_hot sample 1
     - 90.1 slow_hot sample 1
   * - trim_cycles
     - at most 100
     - 91
     - 91
   * - cmrr (dB, stretch)
     - at least 80
     - 92.4 typ sample 3
     - 83.2 typ sample 1
   * - ota_saturation (mV)
     - at least 0
     - 49.6 fast_cold
     - 49.6 fast_cold
   * - bias, dac and cmref saturation (mV)
     - at least 0
     - 61.1, 69.9, 119.2
     - 61.1, 69.9, 119.2
   * - step_overshoot (%, stretch)
     - none
     - 0
     - 0

No row moved by more than its margin. The unity-gain frequency lost 0.5 MHz and the differential margin 0.2 degrees, mostly to about 30 fF on each mirror gate (mirp, mirn), which is nearly all inside the input units and the mirror devices themselves. The start-up common-mode error rose by 0.4 to 0.9 mV with the load on the CMFB's phase lines, after the clock coupling onto the sampling capacitors was mended (design notes).

Magic writes every finger of a transistor as a device of its own, which made the whole sign-off about half as slow again (157 CPU-minutes for ``signoff run signoff/pontrim.toml`` on commit ddf612a). ``tools/merge_fingers.py`` merges the fingers of each transistor back into one device of the summed width, with each finger's diffusion areas on the net they belong to, and the locked rows simulate that netlist (``build/merged/CELL.spice``, set as each cell's ``extracted`` key). signoff matches it against the schematic and counts its capacitance in ``signoff/pontrim_core.toml``. At typical the startup bench read 1.670 mV merged against 1.660 mV with every finger apart, in 70 s of CPU against 88 s.

Crossings on the extracted core
-------------------------------

The crossings that were hardest on the schematic (lowest gain, unity-gain frequency and differential margin) were run once more with both cells extracted, by ``signoff sim sweeps/crossings.toml ac loop startup --corner ff_low_hot,sf_hot,fs_hot,ss_hot_fast_passives --samples 0`` on commit 116620b, with every finger apart:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff 1.08 V 85 C
     - sf 85 C
     - fs 85 C
     - ss 85 C, bcs passives
   * - gain_db (dB)
     - at least 60
     - 61.68
     - 61.76
     - 62.02
     - 62.12
   * - ugf_mhz (MHz)
     - at least 25
     - 37.97
     - 36.84
     - 37.67
     - 35.40
   * - pm_deg (deg)
     - at least 60
     - 62.34
     - 67.06
     - 66.89
     - 62.20
   * - cm_pm_deg (deg)
     - at least 60
     - 90.75
     - 93.52
     - 89.69
     - 89.17
   * - ref_pm_deg (deg)
     - at least 60
     - 84.42
     - 85.29
     - 85.12
     - 84.85
   * - cm_error_mv (mV)
     - at most 10
     - 3.24
     - 2.01
     - 0.70
     - 1.32

On the schematic those crossings read 62.95 and 63.06 degrees of differential margin at ff, 1.08 V, 85 C and at ss, 85 C with bcs passives, and extraction took 0.6 and 0.9 degrees of it, leaving 62.34 and 62.20 degrees. The lowest gain stayed at 61.68 dB. The op bench was not part of that run, since it then still read the OTA's devices by name.

Plots
-----

The two pictures above are generated from the built GDS by ``tools/layout_png.py`` (``make layout-plots``) and committed. They are rebuilt by hand after a change of the layout.
