Verification tools
==================

Saturation margin bench
-----------------------

``benches/op.sp`` solves the operating point of pontrim_core at code 128 with round low, held by the servos and nodeset of ``benches/ac.sp`` through ``benches/fixture_core.spice``. For each analog block it prints the smallest VDS minus VDSsat over the devices that are meant to be saturated, and names the device that sets it. A negative figure means that a device is in triode.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Output
     - Meaning
   * - ``ota_sat_mv``, ``bias_sat_mv``, ``dac_sat_mv``, ``cmref_sat_mv``
     - smallest VDS minus VDSsat of the block in mV
   * - ``worst of BLOCK: DEVICE``
     - the device that sets the block's figure
   * - ``BLOCK DEVICE: vds ..., vdsat ..., margin ...``
     - one line for each listed device, in mV
   * - ``servo_cm_mv``, ``servo_dm_uv``, ``out_cm_mv``
     - the bench servos, as in ``ac.sp``

The listed devices are every MOS of pontrim_ota, pontrim_bias, pontrim_dac and pontrim_cmref, except the following. The OTA's series, shunt and output-short gates are switches. In the DAC, the steering switches that are off at code 128 are left out, while the MSB switches that are on are listed, because they cascode the unit cells. The divider's switches (xml*, xmh*) set the LSB ratios by their widths and may run in triode, so they are left out. The comparator and the CMFB's switches are dynamic and are not read. Each entry of the deck's ``saturated`` list is a block, a polarity (n or p) and an instance name, and the block is the instance name in pontrim_core without its leading x. A listed device that is not in the netlist makes ngspice report an error, and its block then prints no figure.

Rows of the project's own (ota_saturation, bias_saturation, dac_saturation and cmref_saturation) hold each figure at 0 mV or more at every corner, and ``make crossings`` runs the bench at the crossings of the ranges.

Reading VDSsat
~~~~~~~~~~~~~~

sg13_lv_nmos and sg13_lv_pmos are subcircuits around one PSP 103 instance, named after the subcircuit with an n in front, of the OSDI model cards sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp (model type psp103va). Its operating-point outputs are read as device vectors, for example ``@n.xdut.xota.xm3a.nsg13_lv_nmos[vdss]``, and they are available in DC sweeps when saved. PSP reports ``vds``, ``vgs`` and ``vdss`` in the channel's own sign, so all three are positive for a PMOS in saturation, while its node voltages are negative. When VDS reverses, PSP swaps source and drain, reports the swapped VDS as positive and sets ``sdint`` to -1, so the bench takes VDS as ``sdint`` times ``vds``. The kit's external series resistances (rse, rde) are zero, so ``vds`` equals the terminal voltage. PSP's own ``vsat`` output is ``vds - vdss`` without the sign of ``sdint`` and is not used.

``vdss`` was compared with the bend of the output conductance on one sg13_lv_nmos and one sg13_lv_pmos (w=2u l=2u, mos_tt, 27 C, source on the bulk) by sweeping VDS from 0 to 1.2 V at each gate drive. The bend is taken where the tangent to gds at its steepest fall meets the gds at 1.2 V, which lands on VGS minus VT for a square-law device. ``vdss`` moves by less than 0.05 mV over the sweep.

.. list-table:: VDSsat against the bend of gds, in mV
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - VGS (V)
     - nmos vdss
     - nmos bend
     - nmos gds at vdss / gds at 0
     - pmos vdss
     - pmos bend
     - pmos gds at vdss / gds at 0
   * - 0.4
     - 186
     - 123
     - 0.059
     - 128
     - 70
     - 0.032
   * - 0.5
     - 247
     - 186
     - 0.068
     - 175
     - 118
     - 0.048
   * - 0.6
     - 313
     - 261
     - 0.075
     - 235
     - 180
     - 0.060
   * - 0.7
     - 382
     - 347
     - 0.083
     - 301
     - 254
     - 0.070
   * - 0.8
     - 453
     - 459
     - 0.090
     - 370
     - 339
     - 0.079
   * - 0.9
     - 524
     - 537
     - 0.097
     - 440
     - 442
     - 0.088
   * - 1.0
     - 595
     - 616
     - 0.104
     - 512
     - 522
     - 0.096

From VGS 0.8 V up ``vdss`` is within 4 % of the bend. From VGS 0.4 to 0.7 V it lies 35 to 65 mV above the bend, where gds has already fallen to 3 to 8 % of its value at VDS 0, so a small negative margin of a device at high gm/ID means a device near the bend rather than deep in triode. ``tests/test_op.py`` repeats this check at VGS 0.6 and 0.9 V.

Results
~~~~~~~

.. list-table:: Smallest VDS minus VDSsat in mV, and the device that sets it
   :header-rows: 1

   * - Corner
     - ota_sat_mv
     - bias_sat_mv
     - dac_sat_mv
     - cmref_sat_mv
   * - typ
     - 56.2 (xm3a)
     - 176.2 (xb1)
     - 103.3 (xmkn)
     - 134.5 (xm0)
   * - slow_cold
     - 63.1 (xm3a)
     - 123.0 (xb4)
     - 102.8 (xmkn)
     - 119.2 (xm0)
   * - slow_hot
     - 50.3 (xm6p)
     - 61.1 (xb4)
     - 69.9 (xmu6a)
     - 145.3 (xm0)
   * - fast_cold
     - 49.6 (xm3a)
     - 160.1 (xb1)
     - 95.3 (xmkn)
     - 132.2 (xm0)
   * - ff, 1.08 V, 85 C
     - 45.7 (xm6p)
     - 86.9 (xb1)
     - 23.7 (xms4n)
     - 93.7 (xm3)
   * - sf, 1.08 V, 85 C
     - 32.2 (xm1b)
     - 130.6 (xb4)
     - 40.9 (xms4n)
     - 118.4 (xm2)
   * - fs, 1.08 V, 85 C
     - 46.7 (xm6p)
     - 79.1 (xb4)
     - 85.6 (xmu6a)
     - 109.1 (xm3)

The four corners are from ``signoff sim signoff/pontrim.toml op dac ac`` and the three hot crossings from ``signoff sim sweeps/crossings.toml op dac ac --corner ff_low_hot,sf_hot,fs_hot --samples 0``, both on commit 7b9327b. The other crossings are recorded with ``make crossings`` in the crossing record.

Swing bench
-----------

``benches/swing.sp`` measures the differential output swing of pontrim_core at code 128 directly, from the open-loop DC transfer. The core, its source resistances of 1 kohm, the common-mode servo and the differential servo come from ``benches/fixture_core.spice``, as in ``benches/ac.sp``. An operating point with the differential servo closed finds the input that nulls the output. The inputs are then switched from the servo to that null plus a swept difference of ±1 mV in steps of 1 uV, while the common-mode servo keeps holding the output common mode at 0.55 V. The incremental gain is the central difference of outp minus outn over the swept input. From the null the bench walks out on each side to the first point where the gain falls below 1 dB and 6 dB under its value at the null, and interpolates the output there linearly.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Output
     - Meaning
   * - ``null_gain_db``
     - incremental differential gain at the null, in dB
   * - ``swing_1db_mv``, ``swing_6db_mv``
     - differential output, in mV, at which the gain has fallen 1 dB and 6 dB, the smaller magnitude of the two polarities
   * - ``side S, D dB down at ... mV``
     - each polarity (1 for outp above outn, -1 for below) and each drop

A failed analysis still leaves a plot whose vectors have no length, so the bench checks the length of each one. An operating point without a solution, a sweep that stops short, or a gain that stays within a limit to the end of the sweep on either side makes it report an error and quit with no figure. The row output_swing holds ``swing_6db_mv`` at 150 mV or more at every corner.

``tests/test_benches.py`` runs the bench on a stand-in core whose differential output is S tanh(A x / S) of the input past an offset, with its own S on each side. Its gain falls to A g where the output is S (1 - g)^0.5, so a 200 mV side gives 66.0 mV at 1 dB and 141.2 mV at 6 dB. The tests place the smaller side on either polarity, double the gain, and check that a side which never falls within the sweep, on either polarity, and a missing core fail the run.

.. list-table:: Swing bench at the four corners, OTA and CMFB extracted
   :header-rows: 1

   * - Corner
     - null_gain_db
     - swing_1db_mv
     - swing_6db_mv
     - CPU-s
   * - typ
     - 64.39
     - 223.6
     - 306.6
     - 14.7
   * - slow_cold
     - 64.84
     - 246.6
     - 343.3
     - 13.7
   * - slow_hot
     - 62.11
     - 90.0
     - 181.7
     - 12.2
   * - fast_cold
     - 65.16
     - 284.7
     - 359.9
     - 14.5

The figures are from ``signoff sim signoff/pontrim.toml swing --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 2`` on commit 91eb61f, which took 32 s on two cores. The CPU times are from a run of each corner alone with ``signoff sim``, on the same commit. The gain at the null agrees with the open-loop gain that the datasheet quotes from the ac bench (64.4 dB at typ, 62.1 dB at slow_hot), and the two polarities agree within 0.1 mV at every corner.

Drift bench
-----------

``benches/drift.sp`` holds each die at the code that calibration would settle at 27 C and reads its offset at 0, 27 and 85 C. The code is found by a DC bisection in place of the calibration transient, which keeps a run near 15 CPU-seconds against about 300. Each of the eight trials sets the trial bit with the half-step cell on, finds the operating point with the differential servo closed, and applies the comparator's rule to the sign of the servo voltage (a negative servo input means that outp sits above outn at zero input, which clears the bit). The bisection leaves out the comparator's own offset and the eight periods of open-loop integration, which the calibration transient has. The offset is then read with the half-step cell off and the temperature set to 0, 27 and 85 C in turn (``option temp`` between operating points). drift_uv_per_c is the largest of the three changes over their temperature differences (0 to 27, 27 to 85 and 0 to 85 C).

On commit c329b6a, ``signoff sim signoff/pontrim.toml drift --corner typ --samples 8 -j 2`` chose the same code as the cal bench's transient on every one of the eight samples of ``.ci/run`` on commit 9253004 (120, 126, 131, 130, 125, 121, 127 and 130), with offsets at 27 C within 0.5 uV of the cal bench's. The drift ranged from 1.01 to 3.03 uV/C (sample 1, -64.7 uV at 27 C, -138.5 uV at 0 C and 111.0 uV at 85 C), against the specification's 10 uV/C. The run took 123 CPU-seconds for the eight samples.

Mismatch sweep of the short benches
-----------------------------------

``make mismatch`` runs ``tools/mismatch.py``, which runs the dac, startup, ac and loop benches at typ over 32 mismatch samples with ``signoff sim --samples 32 --seed 3``, two runs at a time. Seed 3 gives the sample seeds 30001 to 30032, a draw of the project's own apart from the sign-off's samples 1 to 8. For each row of ``signoff/pontrim.toml`` and its limits file whose figure one of these benches prints, it reports the least and greatest value over the samples and the number of samples outside the row's limit. A value equal to a limit meets it, and a sample that prints a figure twice counts once. Rows held to other corners only are left out.

The target fails when signoff reports a failed run or prints no mismatch summary for a bench, when a bench has fewer samples than asked or other samples than the first bench, and when a figure is missing or is not a finite number in any sample. Samples outside a limit are reported and do not fail the target, because only rows with samples are held under mismatch. ``build/mismatch/sim.log`` keeps signoff's output and ``build/mismatch/samples.csv`` every figure of every sample.

Without mismatch a run of startup takes 66 CPU-s, dac 39 s, loop 6 s and ac 2 s at typ, and a mismatch sample takes somewhat longer.

Last results
~~~~~~~~~~~~

On commit 7b9327b, ``python3 tools/mismatch.py dac startup ac loop --samples 32 --seed 3 --jobs 6`` (``make mismatch`` with six jobs in place of two) took 91.5 CPU-minutes and exited 1, because one run failed:

.. list-table::
   :header-rows: 1

   * - Row
     - Least
     - Greatest
     - Outside the limit
   * - round_step (LSB)
     - -0.526
     - -0.423
     - 0 of 31
   * - trim_step (uV)
     - 159.6
     - 173.4
     - 0 of 31
   * - trim_span (mV)
     - 20.29
     - 21.99
     - 0 of 31
   * - trim_monotonic (uV)
     - 53.9
     - 154.2
     - 0 of 31
   * - cm_startup and cm_startup_mismatch (mV)
     - 0.73
     - 2.66
     - 0 of 32
   * - dc_gain (dB)
     - 64.17
     - 64.59
     - 0 of 32
   * - unity_gain_frequency (MHz)
     - 50.3
     - 54.2
     - 0 of 32
   * - phase_margin (deg)
     - 68.3
     - 69.2
     - 0 of 32
   * - cm_phase_margin (deg)
     - 91.3
     - 91.7
     - 0 of 32
   * - ref_phase_margin (deg)
     - 84.7
     - 85.1
     - 0 of 32

The failed run is the dac bench on sample 30006, whose DC sweep of the code stopped at code 12 (timestep too small at node iref), so that sample has no DAC figures. It is listed in ``signoff/pending`` with what was tried. A larger iteration limit of the sweep (itl2=400) made it converge at five times the CPU time, itl2=100 made it converge but stopped sample 30009 at code 44, and a 1 Tohm shunt on every node (rshunt) made every sample converge but put sample 30011 on a wrong solution at code 20, where it read a step of -4.2 mV that the plain sweep does not. The bench keeps the plain sweep, whose failures stop the run rather than print a wrong figure. The sweep then ran in blocks of 16 codes, each from a fresh operating point, and now runs once in eighths of a code (design notes). ``tools/mismatch.py dac --samples 32 --seed 3 --jobs 6`` on the extracted core (commit 43786c2 with the block sweep, 34.9 CPU-minutes) finished every sample: round_step_lsb -0.531 to -0.475, lsb_uv 159.5 to 171.7, span_mv 20.25 to 21.77 and min_step_uv 82.4 to 158.1, none outside its limit. The extracted netlist holds other device instances than the schematic, so those 32 samples are other dies than the ones above.

The same target on commit 243f155, before the common-mode reference follower, took 72 CPU-minutes. There, 3 of 32 samples missed cm_startup (30001 at 13.6 mV, 30007 at 10.9 mV and 30031 at 10.7 mV). Each miss was the replica's mismatch, which the switched-capacitor CMFB passed to the output common mode one to one (vcmfb minus vb), and which the follower removes. That loop bench still read the common-mode margin modulo 360 degrees and printed 450.9 degrees on four samples.

Layout figures
--------------

``make layout-figures`` runs ``tools/layout_rules.py`` on the GDS files of the drawn cells and prints two of the kit's rules as measured on each top cell, flattened, for the datasheet. The kit's DRC deck run by signoff remains the check of these rules, and the script reports no pass or fail of its own. It takes the numbers of the drawing layers from the kit's ``sg13g2.lyp``, and its geometry is written with ``klayout.db`` apart from the deck.

The tie distance is the largest distance from any point of n+ active outside NWell (Activ not under pSD) to the nearest substrate tie, which is p+ active (Activ under pSD) outside NWell that touches a contact. Gates are counted as n+ area. The distance is found by bisection on the smallest growth of the ties by a 256-sided polygon inscribed in a circle that covers the whole n+ area, to 0.002 um, so a point inside an edge is found as well as a vertex. The figure is never below the true distance, and up to 20 um it is at most 0.005 um above it. LU.b holds it at 20 um. A cell with n+ area outside NWell and no tie makes the script fail.

The wide-line space is the smallest gap from an edge of a wide line to an antiparallel edge of any shape of the same layer that faces it, where the facing edge's projection onto the wide line's edge is longer than the run. The wide lines are what is left of the layer after it is shrunk and grown again by half the width, so they are strictly wider than the width. Only facing edges count, so a comb of short teeth beside a line gives no run above 1 um even when its back is long. Inductor regions are not left out on TopMetal2.

.. list-table::
   :header-rows: 1

   * - Class
     - Layers
     - Width above
     - Run above
     - Kit rule
   * - ``wide``
     - Metal1
     - 0.3 um
     - 1 um
     - M1.e, 0.22 um
   * - ``wide``
     - Metal2 to Metal5
     - 0.39 um
     - 1 um
     - M2.e to M5.e, 0.24 um
   * - ``wide10``
     - Metal1 to Metal5
     - 10 um
     - 10 um
     - M1.f to M5.f, 0.6 um
   * - ``wide5``
     - TopMetal2
     - 5 um
     - 50 um
     - TM2.bR, 5 um

Each line reads ``CELL.FIGURE = VALUE``, with the value in um to three decimals or a ``none`` that gives the reason.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Meaning
   * - ``nplus_tie_distance_max_um``
     - the tie distance, or ``none (no n+ active outside nwell)``
   * - ``metal1.wide_space_min_um`` to ``metal5.wide10_space_min_um``
     - the wide-line space of each class, or ``none (no line wider than ...)``, or ``none (no shape beside ...)`` when no shape faces a wide line over the run
   * - ``topmetal2.wide5_space_min_um``
     - as above, printed only where the cell has TopMetal2
   * - ``topmetal1.wide_space_min_um``
     - always ``none``, printed only where the cell has TopMetal1, because the kit has no wide-line rule on it

The script exits 1 when a GDS file is missing or unreadable or has no single top cell (``--cell`` names one), after printing the figures of the other files, and 2 when the layer map can't be read.

On the kit's standard cells (``sg13g2_stdcell.gds`` with ``--cell``), sg13g2_inv_1 gives a tie distance of 1.180 um and no Metal1 shape beside a wide line over a run above 1 um, and sg13g2_dfrbp_1 gives 1.630 um and a Metal1 wide-line space of 0.220 um. No other layer of either cell has a wide line. A search over a 1 nm grid near the farthest point of each cell gives the same two tie distances.

``make layout-plots`` writes ``doc/pontrim_ota_layout.png`` and ``doc/pontrim_cmfb_layout.png`` with ``tools/layout_png.py``, which draws the top cell with KLayout's LayoutView in the kit's layer colours on white, 800 pixels on the long side, with two rulers that give the cell's width and height in um. It fails when the image would exceed 200 kB.
