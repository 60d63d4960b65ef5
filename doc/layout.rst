Layout
======

pontrim_ota and pontrim_cmfb are drawn in Magic by one script each (``layout/pontrim_ota.tcl`` and ``layout/pontrim_cmfb.tcl``), which place the kit's generated devices and wire them. ``make layout`` runs them in batch and writes ``build/gds/CELL.gds``. Magic leaves the EXTBlock and nSD layers out of an rhigh, so ``tools/rhigh_layers.py`` draws them into the OTA's GDS on the way. The GDS is built and never committed. The other leaf cells (pontrim_bias, pontrim_cmref, pontrim_dac and pontrim_comp) stay schematic, and the routes between the blocks keep estimated wire loads in ``spice/pontrim_core.spice``.

Every locked row simulates the two drawn cells from their extracted netlists (capacitance only), through their layout keys in ``signoff/pontrim.toml``. ``signoff/pontrim_core.toml`` (kind analog) runs the kit's DRC deck, LVS and extraction on the two cells, and holds one row on the drawn core, core_gain, from the ac bench, with the other leaves included as schematics through its ``[spice]`` include list.

pontrim_ota
-----------

.. image:: pontrim_ota_layout.png

The cell is 99.5 um by 135.3 um, symmetric about its vertical axis.

- The input halves form one common-centroid array in an n-well of their own, tied to the tail node. Each half (90 um by 1 um in ten fingers) is split into two units of five fingers, and the eight units sit in two rows of four, each half's units at point-symmetric positions (upper row XM1A XM2A XM1B XM2B, lower row XM2B XM1B XM2A XM1A). inp and inn each take two diagonal positions, and all four halves share one centroid. A shorted dummy ends each row.
- The folding-node demodulator sits in one row just under the array, and the two recycling mirrors share the row below it in the same p-ring, each mirror as three single-finger sinks and the diode between dummies, the foldp mirror left of the axis and the foldn mirror mirrored onto the right.
- The NMOS cascodes sit level with the array on either side, with the PMOS cascodes and top sources above them in one n-well a side, each pair mirrored about the axis. The cascodes' sources (csp, csn) reach the demodulator on Metal4 trunks beside the array, and the tsp, tsn and topp, topn nodes reach the top-node chopper on Metal4 trunks over the columns.
- The tail source sits above the array on the axis, with the input modulator and the shunt gates on either side of it. The drive, input and cal lines run across the switches on Metal4.
- The top-node chopper sits in its own n-well above the top rails, on the axis.
- The lead resistors and the output short are below the core, and the two output capacitors of 44 um by 44 um are side by side under it.
- Metal3 carries the bars over the devices, Metal4 the trunks, the switch drive lines and edge power, Metal5 the bias lines across the cell and TopMetal1 the capacitor top plates.

The three choppers are drawn so that the straight and the crossed state see the same wiring. Each chopper is mirrored about the axis with p and n exchanged, and the connections that cross from one half to the other run on the same layer for both nets:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Chopper
     - Placement
   * - input modulator
     - Each side holds the four gates onto its own gate net, the gp side left and the gn side right. In the tail source's well the crossed PMOS half lies next to the axis, then the straight one and the shunt. In the ring outside it the NMOS shunt comes first, then the straight and the crossed NMOS halves. inp and inn run across the whole strip on Metal4 and reach each series gate through a Metal3 riser at its end column nearest the axis. The lines from the bottom up are cal_b, inp, vcmi, inn, cal, ms, ms_b, mx, mx_b and a vdd line, so each input lies between vcmi and one static cal line, and each of the four drives lies between two lines.
   * - folding-node demodulator
     - One row, left to right XMDP, XMDXN, XMDXP and XMDN, so the csp switches are left of the axis, the csn switches right of it, and the crossed switches meet at the axis. The cs bars run in the middle of the row, and the foldp bar above and the foldn bar below both span the row from the foldp trunk to the foldn trunk, whichever switch they reach.
   * - top-node chopper
     - The same order (XMTP, XMTXN, XMTXP, XMTN), with the ts bars in the middle and the topp and topn bars spanning from one column's trunk to the other's. The tsp and tsn trunks run on the inner side of each column's centre, away from the topp and topn trunks.

Both gate lines of the demodulator and of the top chopper span all four switches, so the straight and crossed drives carry equal wire. The coupling between the nodes that each chopper exchanges, from the merged extracted netlist of commit 213f46f, is the same in both states within 6 %:

.. list-table::
   :header-rows: 1

   * - Chopper
     - Straight pairs
     - Crossed pairs
   * - input modulator
     - inp-gp 6.10 fF, inn-gn 6.11 fF
     - inp-gn 5.79 fF, inn-gp 5.78 fF
   * - folding-node demodulator
     - foldp-csp 4.82 fF, foldn-csn 4.82 fF
     - foldp-csn 4.78 fF, foldn-csp 4.78 fF
   * - top-node chopper
     - topp-tsp 10.68 fF, topn-tsn 10.73 fF
     - topp-tsn 10.16 fF, topn-tsp 10.23 fF

The total wiring capacitance of each pair of nets matches within 4 % (inp 31.7 fF and inn 31.1 fF, ms 17.6 fF and mx 17.7 fF, ds 4.1 fF and dx 3.9 fF, ts_b 6.6 fF and tx_b 6.5 fF). The chopper's row above the rails, the demodulator's row and the taller set of drive lines made the cell 20 um taller, and the wider switch strip made it 1.9 um wider.

pontrim_cmfb
------------

.. image:: pontrim_cmfb_layout.png

The cell is 47.2 um by 33.3 um. The clock buffer, the two NOR gates and their delay chains run along the top, phase 1 left of the axis and phase 2 mirrored on the right, and the phase drivers at the centre feed both switch groups from the middle. The transmission gates sit below, the p side mirrored onto the n side. The sense capacitors XC1 and XC2 lie side by side at the axis with their vcmfb plates joined across the gap, and the sampling capacitors XC3 and XC4 lie outside them. The bottom plates of the sampling capacitors run on Metal5, since the phase lines coupled charge onto them when they ran lower (design notes).

Checks
------

``signoff run signoff/pontrim_core.toml`` on commit 90c1259 ended SIGNOFF PASS:

.. list-table::
   :header-rows: 1

   * - Cell
     - DRC
     - LVS
     - Area
     - Wiring capacitance
   * - pontrim_ota
     - no violation
     - 41 devices, 25 ports match
     - 13457 um2
     - 659 fF
   * - pontrim_cmfb
     - no violation
     - 48 devices, 8 ports match
     - 1569 um2
     - 115 fF

core_gain read 61.83 dB at slow_hot, its worst corner. The planted layout fault ``tests/faults/ota_gates_crossed.patch`` crosses the gate wires of the inp half XM1A and the inn half XM2A in the array's lower row, which leaves half of each device on the wrong input. LVS catches it.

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
     - 5.83 um
     - 6.26 um
   * - Space beside a wide line, Metal1
     - at least 0.22 um
     - 0.660 um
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

No line is wider than 10 um on Metal1 to Metal4, and neither cell draws TopMetal2. The figures are from ``make layout-figures`` on commit 90c1259.

Extraction with the choppers
----------------------------

The ac and loop benches were run on commit 90c1259 with the two cells extracted and merged (``signoff sim signoff/pontrim.toml ac loop --corner typ,fast_cold,slow_hot --samples 0 -j 2 --out build/ext_check``), and once more with ``--schematic``. The figures are of the straight state, with the crossed state's phase margin beside them:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typ, schematic / extracted
     - fast_cold, schematic / extracted
     - slow_hot, schematic / extracted
   * - gain_db (dB)
     - at least 60
     - 63.76 / 63.76
     - 64.55 / 64.55
     - 61.84 / 61.84
   * - ugf_mhz (MHz)
     - at least 25
     - 52.09 / 51.10
     - 56.97 / 56.12
     - 40.21 / 39.40
   * - pm_deg (deg)
     - at least 60
     - 67.56 / 66.96
     - 64.57 / 64.05
     - 69.74 / 68.97
   * - pm_crossed_deg (deg)
     - at least 60
     - 68.39 / 67.81
     - 65.17 / 64.68
     - 70.61 / 69.90
   * - cm_pm_deg (deg)
     - at least 60
     - 90.61 / 90.83
     - 90.29 / 90.54
     - 89.84 / 90.02

Extraction takes 0.8 to 1.0 MHz of unity-gain frequency and 0.5 to 0.8 degrees of differential margin, in both states alike, so the wiring adds nothing to the 0.6 to 0.9 degrees by which the two states already differ on the schematic. The gain does not move. The lowest differential margin is 64.05 degrees at fast_cold.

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
