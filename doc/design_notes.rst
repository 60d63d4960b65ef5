Design notes
============

Each note records a failure met while designing, its cause and the fix.

Replica at the wrong current density
------------------------------------

The first replica half circuit had half-width input halves carrying the full 15 uA, so its devices ran at twice the density of the OTA's and vb came out 107 mV below the vcmfb that balances the branches (0.523 V against 0.630 V at typical). The replica is now a two-thirds copy at equal density in every device (tail, halves, 3:1 mirror, both cascodes, top source), and the ac bench reads vcmfb minus vb at about -2 mV.

Recycling sinks in triode
-------------------------

With mirrors at gm/ID 6 the sinks had a VDSsat of 0.29 V while the folding nodes sat at 0.27 V. The 3:1 ratio fell to 2.8, and the replica, whose folding node sat 30 mV higher, no longer matched. The mirrors then went to gm/ID 8 (3 um and 9 um wide at L of 2 um), and the stacked cascode bias put the folding nodes at 0.33 V.

Operating point with an unbounded servo
---------------------------------------

The first common-mode bench servo, an unbounded gain of 100 into vcmfb, converged to a solution with vcmfb at 62 V and both outputs at vdd, where gate current carried the branch. The servos are now clamped between 0.2 V and vdd (common mode) and to plus or minus 0.1 V (differential), and every small-signal bench has a nodeset near the intended operating point.

Kit variable in the environment
-------------------------------

xschem exited with status 10 and no netlist when run from make, because this machine exports PDK=sky130A and the kit's xschemrc resolves its symbols through it. The Makefile now sets PDK to ihp-sg13g2 for its own commands.

Verilator library name
----------------------

``ngspice vlnggen`` takes SystemVerilog sources only after ``--``, names its output ``.so`` when the top file is not a ``.v`` file, and exits 0 when Verilator fails. The Makefile moves ``.so`` to ``pontrim_sar_cosim.so``, so a failed build stops there.

d_cosim output history
----------------------

d_cosim leaves its output history uninitialised, so a rising output can be dropped when the memory happens to hold a one, most often in a second transient within one ngspice process. The wrapper leaves trim[7] inverted so that every output is 0 in reset, every bench runs one transient per process, and the cal bench reads done and the final code, so a dropped output shows as a failed run or a wrong offset rather than a pass.

Comparison in the ngspice control language
------------------------------------------

The cal bench printed an empty ``code`` because ``>`` in a ``let`` line is read as output redirection. The bench compares with ``gt``.

Trim DAC headroom and sinks
---------------------------

The first DAC cells (2.4 um by 8 um at gm/ID 5.5) put the ibias pin at 0.365 V at slow_cold, 65 mV above the bias generator's floor. Cells of 3.6 um by 8 um raised it to 0.419 V with the same matching. The common-mode sinks carried 4% too little at an exact 1:8 ratio, because their diode sees 0.37 V of VDS against 0.25 V, and a ratio of 8.3 corrects it. Their flicker noise was halved by going from 10/4 um to 20/8 um at the same W/L.

Gain at slow_hot
----------------

With NMOS cascodes of 24 um by 1 um the differential gain was 61.5 dB at typical and 58.6 dB at slow_hot (ac bench, schematic), against the specification's 60 dB at the worst corner. At slow_hot the folding nodes rise to 0.36 V, which leaves the cascodes 0.19 V of VDS, and the folding nodes' conductance is led by the recycling sinks (11 to 13 uS of 17 uS). Four changes were tried, each with the ac bench at slow_hot and typical and the loop bench at fast_cold:

.. list-table::
   :header-rows: 1

   * - Change
     - Gain at slow_hot
     - Phase margin at fast_cold
   * - cascodes 48 um by 1 um (higher gm/ID)
     - no gain at typical (61.6 dB)
     - not run
   * - sinks at gm/ID 9 with the folding nodes 80 mV lower
     - 60.8 dB at typical, worse, as the sinks' gds rose
     - not run
   * - cascodes 36 um by 1.5 um
     - 59.5 dB
     - 67.5 degrees
   * - cascodes 48 um by 2 um
     - 60.0 dB
     - 62.9 degrees
   * - triode (Sooch) cascode bias in place of the stacked diodes
     - 54.8 dB, as the folding nodes fell into the sinks' triode region
     - not run

The cascodes of 48 um by 2 um are kept. They meet both rows at the schematic level with little margin, and the folding pole now sits near 4 x UGF.

Phase margin at slow_cold
-------------------------

The first full sign-off run gave a phase margin of 59.9 degrees at slow_cold (loop bench, schematic), against 60. The input series gates (4 um wide) and the gate capacitance of the input pair form a pole inside the unity-feedback loop. Gates three times wider raised the margin to 65.9 degrees at slow_cold and moved the noise at slow_hot from 23.6 to 23.1 nV/rtHz. The input halves were then widened from 60 um to 90 um at L of 1 um, which took the gain at slow_hot from 60.0 to 60.9 dB, the unity-gain frequency at slow_hot from 27.5 to 29.3 MHz and the noise at slow_hot to 20.5 nV/rtHz, for a margin of 63.4 degrees at slow_cold. Recycling mirrors at L of 2.5 um were tried as well and dropped, since they gave 0.3 dB of gain for 4.5 degrees of margin.

Phase margin read by a lone voltage injection
---------------------------------------------

The first loop bench broke the differential loop with a series voltage source alone. The input pair and its series gates hang about 1.2 pF on each output through the feedback, and a voltage injection drives that capacitance from the source instead of the output, so it read 63 to 65 degrees where the true margin was 54 to 57. The loop bench now breaks each loop with a series voltage and then a shunt current at the same point and combines them (Middlebrook's double injection), unwraps the phase from its value at 1 kHz and wraps the margin into plus or minus 180 degrees. Its tests use a stand-in whose input capacitance loads its output, where the voltage injection alone reads 11.8 degrees high and the combination agrees with the analytic return ratio to 0.01 degree. A closed-loop 20 mV step in direct unity feedback (step bench) overshot by 8.91 % at typical on that design, as a 56 degree loop does.

The phase lost beyond the output pole was located by changing one thing at a time at typical (loop bench by double injection, schematic netlists with only that change, ngspice on the deck that ``signoff sim signoff/pontrim.toml loop --corner typ`` writes):

.. list-table::
   :header-rows: 1

   * - Change
     - Phase margin at typical
     - Cost
   * - none
     - 55.7 degrees
     -
   * - recycling mirrors at L 1 um instead of 2 um
     - 63.6 degrees
     - mirror flicker noise and sink output conductance, so gain at slow_hot
   * - NMOS cascodes 24 um by 1 um instead of 48 um by 2 um
     - 62.7 degrees
     - gain at slow_hot, which fell to 58.6 dB with these cascodes before
   * - input series gates twice as wide
     - 56.5 degrees
     - input capacitance
   * - 800 ohm (ideal) in series with each output cap_cmim
     - 66.8 degrees
     - none at DC, unity-gain frequency up from 37.5 to 41.8 MHz

So the mirror doublet and the folding-node pole each cost about 7 to 8 degrees and the series gates about 1. Rather than give up gain or noise, each 2.9 pF output capacitor now has an rhigh resistor in series, which puts a zero near 45 MHz and a pole at about twice that from the remaining output capacitance. An rhigh of 4 um by 3 um gave 68.5, 69.0, 70.4 and 65.0 degrees at typ, slow_cold, slow_hot and fast_cold, and 4 um by 3.6 um (about 1.2 kohm) gave 68.8 at typ and 65.7 at fast_cold, with 4.2 um no better. The 3.6 um length is kept. Noise at slow_hot stayed at 20.5 nV/rtHz, and the step no longer overshoots.

Devices at the edge of saturation
---------------------------------

The folding nodes were set by a stacked diode pair (a cascode-density diode on a diode at gm/ID 12), so they followed the NMOS threshold while the recycling sinks' saturation voltage follows their overdrive. At ff, 1.08 V and 85 C the sinks kept 25 mV over VDSsat, against 177 mV at slow_cold. VDS minus VDSsat (PSP's vdss) of the devices that must be saturated, from an operating point of pontrim_core with the bench servos, at code 128, in mV:

.. list-table::
   :header-rows: 1

   * - Device
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
     - ff, 1.08 V, 85 C
   * - recycling sinks, before
     - 115
     - 177
     - 94
     - 106
     - 25
   * - recycling sinks, after
     - 56
     - 63
     - 63
     - 50
     - 50
   * - DAC reference sink XB9, before
     - 8
     - 43
     - -43
     - 24
     - -73
   * - DAC reference sink XB9, after
     - 423
     - 276
     - 240
     - 599
     - 339
   * - top sources XM7, before and after
     - 28, 78
     - 24, 73
     - 24, 76
     - 30, 80
     - 28, 75
   * - vbpc pull-down XB4, before and after
     - 187, 252
     - 55, 123
     - -20, 61
     - 375, 427
     - 76, 150

The NMOS cascodes' gate now comes from one diode in strong inversion (1 um by 2 um, gm/ID 5.3), so the folding nodes sit at the difference of its overdrive and the cascodes' and move with the sinks' overdrive over temperature and process. Diode widths of 1, 1.5 and 2 um left the sinks 50 to 63, -3 to 9 and -51 to -24 mV over VDSsat, and 1.2 and 1.1 um left 20 to 38 and 34 to 50 mV. The cascode XB10 that sat between the DAC pin and its reference sink is removed, since the pin is only 0.43 V above ground at 1.08 V. The reference copies run four times wider at the same length, so they saturate near 0.15 V. The PMOS cascodes are twice as wide, which moves the PMOS headroom at 1.08 V from the cascodes to the top sources and leaves each at least 45 mV. Gain rose from 60.9 to 62.1 dB at slow_hot and from 60.2 to 61.7 dB at ff, 1.08 V, 85 C.

The DAC's top-bit steering switch then kept only its threshold less the folding-node voltage, and the saturation bench at the crossings read it 27 mV into triode at ff, 1.08 V, 85 C and 16 mV at sf, 85 C (``make crossings``, with the folding-node bias above). Halving the switches' length gained 11 mV and the kit's minimum length of 0.13 um lost 2 mV, because the threshold rolls off at short length when hot. A switch in strong inversion keeps part of its overdrive above VDSsat, so the steering switches now run at 6 uA/um instead of 0.75 uA/um (the top pair 2 um by 0.5 um instead of 16 um by 0.5 um, the others scaled with their currents). The top switch then keeps 38 mV at ff, 1.08 V, 85 C in an operating point of the harness, and the saturation bench reads the DAC's smallest margin as 23.7 mV (the bit-4 switch) at that crossing and 69.9 mV at slow_hot (op bench, commit 7b9327b).

Follower mirror length
----------------------

The reference follower was first sized with the mirror diode's VGS close to vb, as the plan asked, to null its systematic offset. At 0.3 uA that takes a mirror of 0.5 um by 20 um, and with the kit's non-quasi-static PSP (rfmode=1) a deck of the cell alone read its margin 4.0 to 4.8 degrees below the quasi-static one. The non-quasi-static delay grows with the square of L, and a narrower mirror pays the kit's width mismatch (4 nm a device). A wider, shorter mirror has a lower VGS and a larger systematic offset, since the NMOS Early voltage is only about 5 V. The deck held vcmfb at each corner's value (0.638 V typ, 0.473 V slow_cold, 0.798 V fast_cold), and sigma comes from the Pelgrom figures of the mismatch library.

.. list-table::
   :header-rows: 1

   * - Mirror W by L
     - Systematic offset, slow_cold to fast_cold
     - Margin lost to non-quasi-static phase
     - Sigma(Vos)
   * - 0.5 um by 20 um
     - +0.12 to -1.63 mV
     - 4.0 to 4.8 degrees
     - 0.82 mV
   * - 1 um by 14 um
     - -0.64 to -3.18 mV
     - 1.8 to 2.3 degrees
     - 0.82 mV
   * - 1 um by 10 um
     - -0.94 to -4.00 mV
     - 1.1 to 1.6 degrees
     - 0.96 mV

The mirror of 1 um by 14 um is kept. Its systematic offset is opposite in sign to the rest of the common-mode error (-1.1 to -2.5 mV at the four corners), and 200 mismatch samples of the cell at typ, slow_cold and fast_cold give a sigma of 0.88 mV.

Clock coupling onto the CMFB's sampling capacitors
--------------------------------------------------

The first drawing of pontrim_cmfb raised the start-up common-mode error at typical from 1.0 mV on the schematic to 3.0 mV on the extracted netlist. Deleting the extracted capacitances in groups pointed at the bottom plates of the sampling capacitors (botp, botn): without their wiring capacitance the error fell to 1.6 mV, and without any wiring capacitance to 0.8 mV. The ph2b line ran beside the bottom-plate route and coupled about 0.18 fF onto each plate, against 0.01 fF from ph2. That charge reaches vcmfb once a period and moves the output common mode by q over Cs, about 2 mV. The bottom plates are now routed on Metal5 all the way, each complementary phase line runs beside its true phase, with the order within each pair chosen from the extracted netlist so that the net coupling onto botp and botn stays under 0.01 fF, a vdd line on Metal2 lies between the lowest phase line and the capacitor plates, and the ph2 pair drops between the switch columns instead of at the cell's edge. The error at typical is now 1.6 mV. The rest of the difference comes from the 18 to 21 fF of line on each phase, which slows the minimum-size drivers' edges.

Extracted devices split by finger
---------------------------------

Magic extracts every finger of a drawn transistor as a device of its own, so the extracted OTA holds about four times as many devices as its schematic, and the devices are renumbered. Two consequences were met. The cal bench at typical took 337 s of CPU with both cells extracted against 255 s on the schematic, and the op bench stopped with an unknown device, since it reads each device's VDS and VDSsat by name. The op bench now reads the OTA's devices from a copy of its schematic (build/op/pontrim_ota_copy.spice, written by make from the xschem netlist), every net of which is held at the extracted net's voltage by an ideal buffer. The copy's devices therefore sit at the drawn devices' terminal voltages. The extraction holds capacitance only, so the operating point does not move: ota_sat_mv read 56.2 mV at typical on both netlists (signoff sim of the op bench, commit ddf612a).

Trim sweep stopping where the upper bits turn over
--------------------------------------------------

The dac bench swept the code from 0 to 255 in one DC sweep, each point starting from the one before. On the first clean-clone CI run with both cells extracted (commit 43786c2) the planted fault that swaps bit 5 stopped that sweep at code 224 on typ sample 1 ("timestep too small", trouble at node iref), so the fault was not counted as caught. Raising itl2 to 200 let that run finish but stopped the unfaulted sweep at typ at code 208 instead. Both stops sit where five or more bits turn over at once (207 to 208, 223 to 224), which switches most of the DAC's cells in one step and leaves Newton far from the new point. The sweep now runs in blocks of 16 codes, each from a fresh operating point, so every step of five or more bits starts a block. Both failing runs finish, the unfaulted one reads the same steps as before to the last digit printed, and a run takes 53 to 67 s of CPU against 82 s for the single sweep. The blocks were later replaced by one sweep in eighths of a code (CPU time of the sign-off, below).

Reference current without compliance
------------------------------------

The dac bench failed on dies of mismatch draws that the project had not used before. Each failure was an operating point that did not converge, either the one that starts a block of the sweep or a point within a block. Gmin stepping, source stepping and the transient operating point all failed, and ngspice named iref as the node in trouble. The runs were made at typ on commit 6839574 with ``signoff sim signoff/pontrim.toml dac --corner typ --samples N --seed S -j 2``, outside CI:

.. list-table::
   :header-rows: 1

   * - Draw
     - Failed samples
     - Where the run stopped
   * - seed 5, 16 samples
     - 1 (sample 10)
     - first operating point of the block from code 32
   * - seed 11, 32 samples
     - 2 (samples 1 and 9)
     - block from code 48 at code 56, block from code 32 at code 36

The cause is the bench's reference, an ideal 10 uA source into iref. Only the diode XB1 sets the voltage of that node, so when a Newton step leaves XB1 below threshold the whole 10 uA lands on a node with almost no conductance, and nothing bounds the next step at iref. The solution itself exists. On sample 10 of seed 5 an operating point at code 32 started from the nodeset converged through dynamic gmin stepping, as most operating points of this bench do (iref at 0.329 V), and the same point failed only when the sweep started it from the solution at code 31. It is not a start-up state, since the bias generator holds no loop that could rest at zero current. The cal bench ramps the supplies and iref from zero, so its operating point is the trivial one and iref is never stepped from a distant solution.

The fix gives the bench's reference the compliance of a real one, whose output transistor cannot pull iref above vdd. The ideal source becomes ``biref 0 iref i = 10u*tanh((v(vdd) - v(iref))/0.05)``, which is 10 uA to a part in 1e14 at 0.33 V and falls to zero at vdd. The IP is unchanged. With this source alone changed, copies of the decks of the three failing dies, with the control section of the dac bench of commit 7cf9bc0, ran to the end in ngspice:

.. list-table::
   :header-rows: 1

   * - Die
     - lsb_uv
     - min_step_uv
     - max_step_uv
     - span_mv
     - round_step_lsb
   * - seed 5, sample 10
     - 163.547
     - 135.799
     - 180.842
     - 20.7727
     - -0.539715
   * - seed 11, sample 1
     - 160.387
     - 120.367
     - 171.11
     - 20.3461
     - -0.494652
   * - seed 11, sample 9
     - 164.204
     - 131.76
     - 178.326
     - 20.8793
     - -0.488519

At typ without mismatch the same change leaves every figure of the dac bench as it was to the digits printed (lsb_uv = 166.026, round_step_lsb = -0.49678). The source is in ``benches/fixture_core.spice``, in the reference of ``benches/loop.sp`` and in the core transients of the chopped mode (``benches/chop.sp``, ``benches/ripple.sp``). With it, ``signoff sim signoff/pontrim.toml dac --corner typ --samples 32 --seed 11 -j 4`` on commit 6d48cb4 (OTA and CMFB extracted, outside CI) ran all 32 samples to the end, where the ideal source had failed on 2 of the same 32: lsb_uv 159.9 to 173.3 uV, span_mv 20.3 to 22.0 mV, round_step_lsb -0.572 to -0.464, and min_step_uv 54.8 uV at its smallest (sample 2), so every die stayed monotonic.

Figures printed after a failed analysis
---------------------------------------

ngspice carries on after a failed analysis, and the vectors that the deck reads next are stale or partial. On sample 9 of seed 11 above, the sweep stopped at code 36, and the dac bench still printed min_step_uv = 0, max_step_uv = 2144.69 and round_step_lsb = -91.8375, read from the partial block and from the last good plot. signoff counted the run as failed from its log, but the figures were wrong. Every analysis in the benches (op, dc, ac, noise and tran) is now followed by a check of ngspice's ``sim_status``, which is 1 after an aborted analysis. The bench prints an Error line that names the analysis and quits with status 1, so no figure follows a failed analysis.

The tests of the dac bench run it on its stand-in core with a branch that has no solution above a given code. With that code at 219 the deck stops with "Error: sweep of codes 208 to 223 failed" (since the single sweep below, "Error: sweep of the codes failed") and with the code at 100 with "Error: operating point at code 128 failed", each with exit status 1 and none of the bench's figures printed. The deck before the check printed lsb_uv = 1.00009E+06 in the first case. On sample 10 of seed 5, with the ideal reference, the deck of commit 7cf9bc0 stopped with "Error: sweep of codes 32 to 47 failed" and exit status 1, and printed no figure.

Reset during a calibration on a mismatch die
--------------------------------------------

A pulse on rst_n after the fourth trial had restarted the search at typ and slow_cold, but on the die without mismatch, whose code is 128, the reset code itself. The same restart was therefore run on a die whose code is not 128, sample 3 of seed 5 at typ, outside CI. Both runs are copies of the deck that ``make cal`` wrote on commit 424b9e6 (``build/cal/spec/cal/typ/run.sp``), with the mismatch libraries and ``.option seed=50003`` in place of the typical ones, run with ngspice in a folder of their own. In the second, rst_n falls again at 62.2 us, after the fourth trial's decision at 61.5 us, and rises at 65.2 us. The transient runs to 163.5 us, and the release is read at the second rising edge of rst_n.

.. list-table::
   :header-rows: 1

   * - Run
     - Code
     - Offset before
     - Offset after
     - done
   * - without the pulse
     - 120
     - 1304.75 uV
     - 18.1528 uV
     - 101.5 us, 91 cycles
   * - with the pulse
     - 120
     - 1304.75 uV
     - 18.1527 uV
     - 155.5 us, 91 cycles after the second release

At the pulse the search held 120 as its trial code, with the upper four bits at 0111. The code was 128 through the pulse, and the search ran all eight trials again from the second release to the same final code.

CPU time of the sign-off
------------------------

The first clean-clone CI run of the chopped mode (commit a2651b4) took 271 CPU-minutes, against 150 in the budget. Each bench was then run once at typ without mismatch (``signoff sim signoff/pontrim.toml BENCH --corner typ --samples 0``, five at a time, on commit 3021469), which gave 415 s for cal, 379 s for idle, 123 s for startup, 112 s for dac, 75 s for flow, 46 s for ripple, 37 s for loop, 33 s for step, 30 s for chop, 26 s for model, 19 s for drift and 14 s or less for each of the others. The cal bench runs 18 times in the sign-off (four corners, eight samples at typ and two at each other corner), startup and dac 12 times each, and the fault that swaps bit 5 runs the dac bench again. The same runs repeated on this machine spread by about 15 % (eight copies of the chop bench at once took 31.8 to 42.5 s each, and 37.2 s alone).

The transients of the whole IP spend their time at the clock edges. ngspice's own statistics (``rusage all``) on the first 25 us of the cal bench at typ counted 11218 accepted and 4442 rejected time points and 49920 Newton iterations, 90 % of the time in loading the devices. About 200 of the 450 points of each microsecond lie in the 10 ns after the rising clock edge and 190 after the falling edge, where the clock buffers, the common-mode feedback's phases and the search logic's outputs switch; between the edges the maximum step of 20 ns sets about one point each 25 ns. Raising trtol to 20 or 40, itl4 to 30 or maxord to 3 or 4 left every count unchanged; abstol of 1e-10 or 1e-11 changed them by under 1 %; the maximum step raised to 50 ns saved 4 % of the iterations; chgtol of 1e-13 saved 37 % but moved outp during a trial by 0.5 mV, and trap integration 22 %, which the project does not use since gear is what keeps SG13G2 from stopping with a too small time step. reltol of 1e-3, ngspice's default, in place of the project's 1e-4 halved the points and iterations (5904 accepted, 28141 iterations) and moved the offset read before calibration by 0.5 nV.

The cal, idle and startup benches therefore set reltol=1e-3 in their own .option line, which ngspice applies after the sign-off's options; every other bench keeps 1e-4. On the whole runs at typ (same commit with these changes, one to three at a time):

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - reltol 1e-4
     - reltol 1e-3
   * - cal, offset_after_uv
     - 76.242 uV
     - 76.243 uV
   * - cal, cmrr_db
     - 106.14 dB
     - 106.14 dB
   * - cal, chop_offset_after_uv
     - 0.098 uV
     - 0.122 uV
   * - cal, cm_after_mv
     - 5.225 mV
     - 5.280 mV
   * - cal, code and cycles
     - 128, 91
     - 128, 91
   * - idle, idd_ua and idd_chop_ua
     - 204.40, 204.64 uA
     - 204.40, 204.64 uA
   * - idle, chop_cal_offset_uv and chop_offset_idle_uv
     - 76.242, 0.086 uV
     - 76.243, 0.095 uV
   * - startup, cm_error_mv (maximum step 5 ns against 20 ns)
     - 1.663 mV
     - 1.608 mV
   * - CPU time, cal, idle and startup
     - 415, 379 and 123 s
     - 260 to 309, 242 and 64 s

The startup bench's maximum step went from 5 ns to 20 ns with it: at reltol 1e-4 the 20 ns step alone read 1.658 mV in 109 s. Its figure is a peak of the common-mode ripple at the clock edges, which the coarser tolerance reads 3 % lower, against a limit of 10 mV.

The dac bench swept the codes in blocks of 16, each from a fresh operating point, and every fresh operating point and every step where three or more bits turn over needed dynamic gmin stepping, which took 60791 Newton iterations in all at typ. The fixture's trim bits now move in straight lines between two codes, equal to the code's bits at each whole code, and the bench sweeps once from 0 to 255 in eighths of a code and reads the whole codes. At typ it took 18867 iterations and 42 s in place of 86 to 112 s, and printed lsb_uv, min_step_uv, max_step_uv, span_mv and round_step_lsb to the same digits (166.26, 153.54, 170.18, 21.121 and -0.49675). Steps of a quarter, a sixteenth and a thirty-second of a code needed more gmin steps (29, 16 and 21, against 9), and itl2 of 100 changed nothing: the steps that fail are those where a driver inverter of the core turns over, which no finer step of its input makes smooth. The solver KLU in place of Sparse gave the startup bench no gain (123 s) and failed the dac bench's first operating point on a singular matrix.

On the clean-clone CI run of commit 018e309, with these changes, the sign-off step took 7439 s of user CPU and the whole run 126.3 CPU-minutes. Against the run of commit a2651b4, the dac bench printed the same figures at every corner and on every sample (for example min_step_uv 110.434 uV on sample 1 and lsb_uv 162.118 to 169.857 uV over the samples), and the worst values that moved were cm_startup (1.913 to 1.846 mV, fast_cold), cm_startup_mismatch (2.915 to 2.805 mV), cm_after_calibration (5.259 mV at fast_cold to 5.280 mV at typ), chop_offset_after_cal (0.098 to 0.122 uV, typ) and chop_offset_after_cal_mismatch (19.005 to 19.015 uV, sample 7); the codes, trim_corners, trim_mismatch (worst 77.49 uV), trim_mismatch_corners (worst 58.03 uV) and cmrr (worst 81.89 dB) kept their figures to the digits printed in the datasheet's table.

The single sweep was run again on the 32 dies of seed 11 above, on which the block sweep with the ideal reference had failed twice: ``signoff sim signoff/pontrim.toml dac --corner typ --samples 32 --seed 11 -j 8`` on commit a02268f (OTA and CMFB extracted, outside CI) ran every sample to the end, with lsb_uv 159.86 to 173.28 uV, span_mv 20.311 to 22.045 mV, round_step_lsb -0.572 to -0.464 and min_step_uv 54.777 uV at its smallest (sample 2), the ranges that the block sweep had printed. It took 2288 s of user CPU for the 33 runs, eight at a time.

Trim weight that moved with the input common mode
-------------------------------------------------

The trim is a fixed current at the folding nodes, so its input-referred weight is that current over the transconductance from the pins to the folding nodes. With the mirrors at 3 um and 9 um by 2 um and the tail at 45 um by 1 um, that transconductance rose 1.05 % from 0.30 to 0.40 V of input common mode at typ (codes 118 and 138 held, OTA and CMFB extracted), while the pair's threshold offset that the trim cancels does not move. A die trimmed by ten codes therefore moved by about 5 uV over the 50 mV step of the CMRR, and the cmrr bench read 79.67 dB at typ and 76.74 dB at fast_cold. The cal bench's eight dies needed at most five codes, so its row cmrr read 81.9 dB and passed.

The cause lay in the b halves of the pair. Each drains into its mirror diode, which sat at 0.48 V, so it had only 0.21 to 0.31 V of VSD over that range. Its output conductance (3.9 falling to 2.4 uS) took a share of its signal current from the diode (124 uS) that fell as the common mode rose, and its gm rose with its VSD, taking current from the a half. With an ideal tail the transconductance rose 1.7 %. The real tail's current falls as its own VSD shrinks, which cancelled part of it at typ and nearly all of it at slow_cold, where the tail has the least headroom.

The mirrors are now 5 um by 1.8 um (diode) and 15 um by 1.8 um (sink) at gm/ID 9.6, which puts the diode at 0.40 V and gives each b half 0.33 V of VSD at typ, and the tail is 90 um by 2 um with its bias copies, which halves its output conductance so that the corners stay balanced. The weight now moves 0.53 % at typ, 0.11 % at slow_cold, 0.26 % at slow_hot and 0.71 % at fast_cold from 0.30 to 0.40 V. Wider mirrors at L of 2 um balanced typ as well but cost 3.4 degrees of margin at fast_cold, shorter mirrors (L of 1 to 1.4 um) raised the chopped offset under mismatch by 13 % or more, a longer tail alone made typ worse (76.8 dB), and raising the folding nodes cost the swing at slow_hot. The shorter sinks have more output conductance (18.4 against 16.4 uS), which raised the chopped offset of each schematic sample by 5 to 8 %. ``signoff run signoff/pontrim.toml`` on commit 90c1259 read cmrr_large_trim at 84.75 dB at typ, cmrr at 91.9 to 120.1 dB over the eight samples, and chop_offset_after_cal_mismatch at 16.2 uV worst on that draw.
