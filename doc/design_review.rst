Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, with the requirements and the plan alone. A second review of the plan followed with five more cases, a third reviewed the first circuit, and the common-mode reference follower that the third review led to was reviewed from its written description before it was built. The chopped mode was reviewed the same way before it was built, and the landed tree was reviewed again with runs on new decks and seeds. Each case below gives the failing case found, its severity, the fix taken and the test or run that covers it. Benches are named as in ``signoff/pontrim.toml`` and rows as in the limits file.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A plain successive-approximation search truncates, so the residual can reach a whole step (234 uV at slow_hot for a die 0.95 step above a code, 258 uV at a wide MSB step).
     - serious
     - A half-step cell lowers outp by half a step during the trials and is switched off at done, so the search rounds.
     - dac bench (``round_step_lsb`` near -0.5), cal bench rows trim_typical, trim_corners and trim_mismatch, logic bench cases on and beside each rounding threshold
   * - With 9 cycles a trial the last decision had no clock edge, and each code landed on the release edge, so the DAC settled into the integration.
     - serious
     - 10 cycles a trial. The reading edge applies the decision and the next trial bit and shorts the outputs, edge 9 raises strobe, and the release is exactly eight periods. 89 cycles in all.
     - cal bench row trim_cycles, logic bench row logic_bench (sequence checks), logic smoke deck in ``tests/cases/sar_cosim``
   * - The small-signal benches had no differential DC servo, so the half step left at every code (86 uV) put 0.27 V on the output and an output cascode in triode.
     - serious
     - ac, loop, noise and dac benches null the differential output with a servo into inp and inn through 1 GH and print both servo voltages.
     - ac, loop, noise and dac benches (``servo_dm_uv``, ``servo_cm_mv``)
   * - The switched-capacitor CMFB has no loop gain on its bias error, so a 3% error of the 3:1 mirrors put the common mode 11 to 16 mV off.
     - serious
     - vb comes from a replica half circuit at two thirds scale, so the SC loop only corrects mismatch. Cs is about Cc/2.
     - startup bench row cm_startup, ``servo_cm_mv`` of the ac bench at every corner
   * - Noise at 100 kHz missed by about a factor of two once flicker was counted.
     - serious
     - About 2.9 pF of cap_cmim on each output, the OTA at 60 uA of tail, mirrors at gm/ID 8 with L of 2 um, input halves of 90 um2, top sources with L of 2 um, input series gates wide enough to stay near 2 nV/rtHz.
     - noise bench row input_noise
   * - A folding pole at 3 x UGF and the mirror doublet left 56 to 59 degrees at fast_cold.
     - moderate
     - The output capacitance sets the unity-gain frequency below the folding and mirror poles, the input series gates are wide enough to keep their pole with the pair's gate far out, and the margin is measured in unity feedback with the input capacitance as load.
     - loop bench rows phase_margin and cm_phase_margin
   * - The sign from DAC to logic was not fixed, so a reversed leg would drive every bit to 0.
     - moderate
     - The code-weighted leg feeds the folding node under outp, the comparator reports 1 for outp above outn, and that clears the trial bit.
     - dac bench row trim_monotonic (a reversed leg makes ``min_step_uv`` negative), cal bench, logic bench (its comparator and DAC model take the same sign)
   * - rst_n reached the flip-flops unsynchronised.
     - moderate
     - A two-flop synchroniser, asserted at once and released on the second rising edge.
     - logic bench row logic_bench (rst_n pulses at random phases), reset bench row logic_reset (Icarus)
   * - Calibration overlapped the common-mode start-up window.
     - moderate
     - The startup bench holds rst_n low and closes the differential loop with a bench servo. The cal bench prints the common-mode error after done.
     - startup bench row cm_startup, cal bench ``cm_after_mv``
   * - CI time had no margin once the drift bench was counted.
     - moderate
     - One calibration run is timed before the sample count is relied on, and ``.ci/run`` prints the time of each step. The drift bench finds each code by a DC bisection (about 15 CPU-seconds a sample) in place of a calibration transient.
     - ``.ci/run`` output, drift bench row offset_drift

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Mismatch moves the settled output common mode by vcmfb minus vb, about 24 mV sigma with 100 uS of controlled transconductance, and no row has samples.
     - serious
     - The top sources are wholly under CMFB control (about 245 uS each side at typical) and vb comes from a replica at equal density. The amplifier between the sense node and the top gates is not built.
     - project row cm_startup_mismatch (startup bench over 8 samples)
   * - The half-step cell had no stated polarity, and adding it in the code's direction leaves up to 1.5 steps.
     - serious
     - The cell lowers outp by half a step (its unit goes to the folding node under outn).
     - dac bench ``round_step_lsb``, cal bench
   * - Signed errors were held to a maximum only, so large negative errors passed.
     - serious
     - offset_after_uv, offset_before_uv and cm_error_mv are printed as magnitudes before any worst value is taken.
     - cal and startup benches
   * - Inputs driven during calibration have their signal trimmed in as offset.
     - serious
     - Series gates open inp and inn from the pair while cal is high, and the noise bench includes them.
     - cal bench holds 10 mV between the pins during the search
   * - The replica's continuous loop has no stability check.
     - moderate
     - The replica has no loop. vb is the gate of the replica's top source tied to its cascode's drain, so it settles like a diode.
     - nothing to break; ``servo_cm_mv`` of the ac bench shows the replica's accuracy

Third review
------------

The first circuit's netlists, benches and waveforms were reviewed with measurements of the reviewer's own. Figures under the fix are from ``signoff run signoff/pontrim.toml`` as ``.ci/run`` made it on a clean clone of commit 1ce4567 (schematic), at the four corners unless a sample count is given.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The loop bench broke the differential loop with a lone voltage injection, which leaves the input pair's capacitance off the output and overstated the margin by 8 to 10 degrees. By double injection the margin was 55.7, 55.7, 56.8 and 53.9 degrees at typ, slow_cold, slow_hot and fast_cold, and a 20 mV step in direct unity feedback overshot 8.9 % at typ.
     - serious
     - The loop bench breaks every loop by double injection, with phases unwrapped and margins wrapped into plus or minus 180 degrees. The mirror doublet and the folding-node pole cost about 8 and 7 degrees, so each output cap_cmim has a 1.2 kohm rhigh in series, a lead zero near 45 MHz that costs no gain or noise. The margin is now 65.8 degrees (fast_cold) to 71.1 degrees, and the step does not overshoot.
     - rows phase_margin and cm_phase_margin, stretch row step_overshoot, ``tests/test_loop.py`` (loaded stand-in, negative margin)
   * - The output common mode landed at vcmref plus vcmfb minus vb with no loop gain on the replica's mismatch, and read 14.6 and 18.3 mV on two of 32 samples at typ.
     - serious
     - vb follows vcmfb through a slow unity-gain amplifier (pontrim_cmref), so the static error is the follower's own offset of about 0.9 mV sigma. The change was written down and reviewed first (last section). cm_error_mv is now 0.67 to 1.49 mV at the corners and 0.76 to 2.11 mV over 8 samples, and the common mode stays within 10 mV from cycle 7 to 11.
     - rows cm_startup, cm_startup_mismatch and ref_phase_margin, ``make mismatch`` over 32 samples
   * - A die without mismatch already sits half a step from null, so the offset before calibration equalled the offset after at every corner and trim_corners passed without the search moving.
     - moderate
     - A row of the project's own runs the cal bench on 2 mismatch samples at each of slow_cold, slow_hot and fast_cold. There the search moved offsets of 145 to 671 uV to 0.9 to 25.2 uV, ending at codes 123 to 127.
     - row trim_mismatch_corners
   * - At ff, 1.08 V, 85 C the recycling sinks sat 25 mV above VDSsat, and the DAC's reference sink was in triode at slow_hot and at that crossing.
     - moderate
     - The NMOS cascodes' gate comes from one diode in strong inversion, so the folding nodes follow the sinks' overdrive and leave them 50 to 63 mV at every corner and that crossing. The DAC's steering switches run in strong inversion so the top one stays saturated at the hot crossings, and the op bench reads the smallest margins of the OTA, bias, DAC and follower as 49.6, 61.1, 69.9 and 119 mV. The DAC reference loses its cascode, the reference copies run at a quarter of the density, and the PMOS cascodes are twice as wide.
     - op bench (smallest VDS minus VDSsat of each block), ``make crossings``
   * - The cal bench held 10 mV between the pins until 109 us while done rose near 106.5 us, so cm_after_mv read the outputs' recovery from the rails.
     - moderate
     - The bench's loop follows rst_n and done as the host's would, and every window after done is placed from done's measured time. The output common mode is within 3.3 to 4.7 mV of 0.55 V from done on.
     - row cm_after_calibration
   * - One clean-clone CI took 96 CPU-minutes, most of it in calibration transients, and the new rows add six more.
     - moderate
     - The cal bench releases reset at 11.3 us and ends at 109.5 us, which saves about 8 % a run. ``.ci/run`` prints the CPU time of each step and of the whole run.
     - ``.ci/run`` output

Review of the common-mode reference follower
--------------------------------------------

``doc/cmfb_reference.rst`` was given, with the specification alone, to a reviewer who had no part in it, before the follower was designed. The reviewer found no serious case.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The slew of vb and the Cs/Cc refresh add, so a follower tail of 0.15 uA leaves 5.9 mV at cycle 20 at fast_cold, where offset already takes about 5 mV of the window.
     - moderate
     - The tail takes 0.62 uA from its own bias branch (0.63 uA at fast_cold), and the startup bench prints the cycle from which the output common mode stays within 10 mV.
     - startup bench ``cm_settle_cycles`` (8 to 11 at the four corners), rows cm_startup and cm_startup_mismatch
   * - The tail has only 0.15 V of VSD at both cold corners, so a tail in strong inversion on the OTA's vtail line loses up to half its current.
     - moderate
     - The tail runs in weak inversion from vtailref (VSG 0.42 V at slow_cold), and the pair at gm/ID 28 leaves it 0.23 to 0.24 V against 0.11 V of VDSsat.
     - operating point of the loop bench at slow_cold and fast_cold
   * - The mirror diode's VGS follows the NMOS threshold while vb follows vcmfb, so the systematic offset moves over the corners.
     - minor
     - The follower reads -0.6 to -3.2 mV, opposite in sign to the rest of the common-mode error, and the startup bench runs under mismatch at typ and fast_cold.
     - ``servo_cm_mv`` of the loop bench, startup bench at fast_cold with 8 samples
   * - A long NMOS mirror puts its non-quasi-static phase near the follower's crossing, so the quasi-static loop bench reads the margin about 4 degrees high.
     - minor
     - The mirror is 14 um long (fT 5.4 MHz against a crossing of 0.43 MHz at typical). Run once with the kit's non-quasi-static model, the cell alone reads 1.8 to 2.3 degrees less than with the quasi-static one.
     - row ref_phase_margin (84 to 86 degrees)

Review of the chopped mode
--------------------------

``doc/chopped_mode.rst`` was written before the chopped mode was built and given, with the specification alone, to a reviewer who had no part in it. The reviewer worked by reading and arithmetic. Figures under the fix are from ``signoff sim`` runs named in ``doc/chopped_mode.rst``.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - No bench ran calibration with ``chop`` held high, which is how a chip in chop mode powers up. A logic that toggled the phase during the trials would search half its decisions in the crossed state and walk to a rail, and every listed row would still pass.
     - serious
     - The idle bench asserts ``chop`` from power-up, so its calibration runs with ``chop`` high, and reads the offset after ``chop`` falls: code 128 and 76.2 uV at typ, as the cal bench with ``chop`` low (76.1 uV). The logic bench's comparator takes the chopper's sign, holds ``chop`` high through many searches and changes it during calibration, and checks that the phase stays low until the edge after ``done``. Hand edits of the RTL that toggle without ``done``, hold the phase, or drop the synchroniser each fail the bench.
     - row chop_calibration, row logic_bench, ``tests/test_sar_cosim.py``
   * - The folding-node switch drop was given the wrong sign. The cascode current flows from csp through the switch into foldp, so the folding node sits below the cascode's source and the sinks lose the drop.
     - moderate
     - The text is corrected. The op bench reads every margin in both chop states, and the recycling sinks keep 52.9 mV at slow_hot with the drop. The extracted differential margin is 64.8 degrees at fast_cold, 0.7 degrees below the unchopped OTA's schematic.
     - rows ota_saturation, chop_ota_saturation, phase_margin and chop_phase_margin
   * - The noise budget rested on rounded shares, which allow up to 1 uVrms of downstream flicker, and the estimate classifies devices by net, so it cannot see a chopper that does not run.
     - moderate
     - The downstream share was measured from the per-device contributions: 44.6 nV/rtHz at 1 Hz at typ, 0.011 % of the unchopped power, almost all from the cascodes. That the choppers run is shown on transistors by the chop, cal and ripple benches.
     - row chop_noise (0.17 to 0.22 uVrms), rows chop_offset and chop_offset_after_cal, ``tests/test_chop_noise.py`` (swapped sides miss the known answer)
   * - A top chopper stuck in the straight state passes every row at the corners, since no corner run has a top-source mismatch. The suggested planted slip breaks the unchopped rows too, so it says little of the chopped ones.
     - moderate
     - The top chopper is seen only under mismatch. The cal bench's chopped window runs on the 8 mismatch samples, where a stuck top chopper leaves about 90 uV sigma at DC against the cascodes' 8.8 uV. The suggested slip (the folding-node demodulator on the other phase) also broke the unchopped rows, and its operating point failed at slow_cold. The planted slip is one that only the chopped mode sees: the crossed modulator gate's gating input tied to vdd, so the inputs float in the crossed state, caught by chop_offset at every corner (2.2 to 4.3 mV). The source impedance of the chop and cal benches is 1 kohm a side.
     - row chop_offset_after_cal_mismatch (unmet, see below), row chop_offset, ``tests/faults/chop_modulator_open.patch``
   * - ``chop_phase`` had no reset term, so the reset test would see it unknown.
     - minor
     - ``chop_phase`` and the chop synchroniser are cleared by the synchronised reset, asserted at once.
     - row logic_reset (0 unknown outputs of 14 after reset)
   * - A 10 uV mean is near the solver's tolerance, so the figure could be numerical.
     - minor
     - The benches keep reltol at 1e-4 with gear integration. Without mismatch the chop bench reads 0.11 to 0.20 uV with 5 mV inside, so the solver's share is below that, and the bench's known-answer tests on a stand-in read 3 uV outside the choppers within 0.3 uV.
     - ``tests/test_benches.py`` (chop and cal cases with an offset outside the choppers)
   * - The offset of the devices downstream of the demodulators stays at DC in chop mode, and calibration cannot cancel it. The NMOS cascodes' mismatch turns into 8.8 uV sigma through the folding nodes' conductance, and 2 of the 8 mismatch samples read 16.0 and 11.0 uV against 10 uV. (Found while building.)
     - moderate
     - Three attempts, recorded with the row: the design as built, the cascodes' gate raised by 40 mV (10 % less), and the cascodes twice as wide (5.9 uV sigma, sample 1 at 11.4 uV, 3 degrees less margin at fast_cold). The row stays unmet and listed in ``signoff/pending``.
     - row chop_offset_after_cal_mismatch
   * - The co-simulation deck's d_cosim instance must match the library's vectors, and ngspice only warns on a mismatch and runs with the pins scrambled. (Found while building.)
     - moderate
     - One set of vectors in ``spice/pontrim.spice``, ``tools/yield_sweep.py`` and the smoke deck, and the smoke test fails on the warning.
     - ``tests/test_sar_cosim.py``

Review of the landed tree: the dac bench on new dies
----------------------------------------------------

The landed tree was reviewed with runs on decks and seeds that the project had not used. Each repair below has a section of its own.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - On a draw of 16 new dies at typ the dac bench failed on 2: the first operating point of one die failed outright with iref at nan, and a block of another stopped with "timestep too small, trouble with node iref". The cal bench calibrated both dies. The project's own draws found 1 of 16 (seed 5) and 2 of 32 (seed 11).
     - moderate
     - The cause is convergence at the bench's ideal 10 uA reference, whose node only the diode XB1 sets, so a Newton step that leaves XB1 below threshold is not bounded. The bench's reference has the compliance of a real one (10 uA up to vdd), and the IP is unchanged. The three failing dies then run to the end, and typ figures are unchanged. On 32 samples of seed 11, outside CI, the dac bench then ran every die to the end (0 failed, against 2 with the ideal source), recorded in ``doc/design_notes.rst``.
     - dac bench row trim_monotonic over 8 samples, the seed-11 run in the design notes

Review of the landed tree: figures after a failed analysis
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - After the failed block of one die the dac bench printed round_step_lsb = 91.04, the half step at code 220 rather than 128. signoff failed the run from its log, but a bench must print no figure after a failed analysis.
     - moderate
     - Every analysis of every bench is followed by a check of ngspice's ``sim_status``, with an Error line that names the analysis and an exit status of 1.
     - ``tests/test_benches.py`` (the dac bench on a stand-in with no solution above a given code stops with no figure)

Review of the landed tree: output swing
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The datasheet gave the swing from saturation margins (-53/+50 mV a side at slow_hot). An open-loop sweep found the gain 6 dB down at +-307 mV differential at typ and +-182 mV at slow_hot, and at slow_hot 1.3 dB down at +-100 mV. Single dac steps of 116.7 and 118.0 uV were found on two dies, where no row judges single steps under mismatch.
     - moderate
     - The swing bench sweeps the differential input around the null with the common mode held, and prints the differential output at which the incremental gain has fallen 1 dB and 6 dB. The datasheet quotes both, and the smallest single step over the 8 samples beside the mean step.
     - row output_swing (at least +-150 mV, every corner), datasheet

Review of the landed tree: restart on a mismatch die
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - rst_n pulsed low for 3 us after the fourth trial restarted the search and ended on the same code, but on a die whose code is 128, the reset code.
     - minor
     - The same restart on a die whose code is 120 (sample 3 of seed 5, typ) ended on code 120 with 18.15 uV, as the run without the pulse, 91 cycles after the second release.
     - run outside CI, recorded in ``doc/design_notes.rst``

Review of the landed tree: a silent make cal
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ``make cal`` ran for minutes with no output.
     - minor
     - It prints what runs, about how long it takes and where its log is before it starts, and writes its runs to a folder of its own, so it no longer empties the folder that a whole sign-off leaves for the datasheet.
     - ``make cal``

Review of the landed tree: CMRR of a die with a large trim
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Dies trimmed ten codes read 76 to 80 dB of CMRR, as the trim's weight moved 1 % per 100 mV of input common mode.
     - minor
     - Wider recycling mirrors, longer tail.
     - row cmrr_large_trim (cmrr bench)
