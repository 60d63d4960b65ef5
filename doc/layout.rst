Layout
======

pontrim_ota and pontrim_cmfb are drawn in Magic by one script each (``layout/pontrim_ota.tcl`` and ``layout/pontrim_cmfb.tcl``), which place the kit's generated devices and wire them. ``make layout`` runs them in batch and writes ``build/gds/CELL.gds``. Magic leaves the EXTBlock and nSD layers out of an rhigh, so ``tools/rhigh_layers.py`` draws them into the OTA's GDS on the way. The GDS is built and never committed. The other leaf cells (pontrim_bias, pontrim_cmref, pontrim_dac and pontrim_comp) stay schematic, and the routes between the blocks keep estimated wire loads in ``spice/pontrim_core.spice``.

Every locked row simulates the two drawn cells from their extracted netlists (capacitance only), through their layout keys in ``signoff/pontrim.toml``. ``signoff/pontrim_core.toml`` (kind analog) runs the kit's DRC deck, LVS and extraction on the two cells, and holds one row on the drawn core, core_gain, from ``benches/core_ac.sp``. That bench includes the other leaves as schematics.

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

Plots
-----

The two pictures above are generated from the built GDS by ``tools/layout_png.py`` (``make layout-plots``) and committed. They are rebuilt by hand after a change of the layout.
