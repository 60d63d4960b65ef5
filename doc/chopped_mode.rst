Chopped mode
============

In the 0.5 to 150 Hz band of an ECG the unchopped amplifier is limited by flicker noise. A .noise estimate at typical with the OTA and CMFB extracted gives 4.3 uV/rtHz at 1 Hz and 10.2 uVrms over 0.5 to 150 Hz (``signoff run signoff/pontrim.toml`` on commit 90c1259), of which 94 % comes from the input pair, the recycling mirrors and their sinks upstream of the folding nodes and 6 % from the CMFB-controlled top sources. The chopped mode modulates the input signal at the pair's gates and demodulates it at the two sets of low-impedance nodes, so that the offset and flicker of everything between the modulator and the demodulators move to the chop frequency and its odd harmonics.

A static input, ``chop``, selects the mode. With ``chop`` low the choppers stay in the straight state and pontrim is the amplifier of the specification. With ``chop`` high the chopper runs once ``done`` has risen. Calibration always runs in the straight state, so the trim cancels the offset that chopping would otherwise turn into output ripple, and the chopper then moves only the trimmed residual to the chop frequency.

This document was written before the mode was built and reviewed from it with the specification alone. The review's cases and their fixes are in ``doc/design_review.rst``, and the text below is the design as built.

Signal path
-----------

::

   inp ──┐ modulator   ┌─ gp ─┐                      ┌─ topp ─┐ top chopper   ┌─ tsp ── XM6P ── outp
         ├─ (4 TGs) ───┤      ├─ pair, mirrors ─ foldp/foldn   XM7P/XM7N ──┤               ├─ tsn ── XM6N ── outn
   inn ──┘  with cal   └─ gn ─┘   DAC, CM sinks      │         └─ topn ─┘ (4 PMOS)
                                                     └── fold demodulator (4 NMOS) ── csp/csn ── XM5P/XM5N ── outp/outn

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Chopper
     - Between
     - Construction
   * - modulator
     - inp, inn and the gates gp, gn
     - The series gates are four transmission gates, inp to gp and inn to gn (straight) and inp to gn and inn to gp (crossed). Each is the former series gate (NMOS 12/0.13 um in six fingers, PMOS 4/0.13 um in two). The shunt gates to vcmi are unchanged. During ``cal`` all four are open, so the chopper and the input disconnect are one set of switches and the signal path keeps one gate in series, as before.
   * - folding-node demodulator
     - foldp, foldn and the NMOS cascodes' sources csp, csn
     - Four NMOS switches, 8/0.13 um in four fingers, about 250 ohm at ss and 1.08 V. The cascode current flows from csp through the switch into foldp, so the folding node sits 5 mV (typical) to 8 mV below the cascode's source, and the recycling sinks keep 52.9 mV of VDS above VDSsat at slow_hot. The pair's drains, the recycling sinks, the DAC and the common-mode sinks remain on foldp and foldn, upstream of the switches.
   * - top-node chopper
     - topp, topn (drains of the CMFB-controlled sources XM7P, XM7N) and the PMOS cascodes' sources tsp, tsn
     - Four PMOS switches, 24/0.13 um in six fingers, about 220 ohm at ss and 1.08 V. The drop comes out of the top source's VDS, which keeps 68 mV above VDSsat at slow_hot. The top sources carry no differential signal, so the chopper only moves their mismatch and flicker to the chop frequency.

Every switch of one chopper has the same size, and the straight and crossed switches of each node are equal halves, so their charge injection is the same in both states and both states see the same parasitics. In the drawn OTA the couplings of the straight and crossed pairs agree within 6 % (``doc/layout.rst``). The DAC injects upstream of the folding-node demodulator, so in the straight state the trim acts as before, and in the crossed state it acts with the opposite sign together with the offset that it cancels.

Chop phase
----------

The search logic makes the chop phase, ``chop_phase``, from ``clk``. It is low in the straight state, which is the state in which calibration runs. ``chop`` passes a two-flop synchroniser. On every rising edge of ``clk`` at which the synchronised ``chop`` and ``done`` are both high, ``chop_phase`` toggles, and on every other rising edge it is cleared. The synchronised reset clears it at once. It is therefore low during reset, during calibration and with ``chop`` low, and never frozen in the crossed state, where the trim acts with the opposite sign and a search would walk away from null. The chop frequency is half the clock, 500 kHz with the 1 MHz clock, and the first toggle comes on the rising edge after the one that raises ``done``.

A switched-capacitor stage around pontrim should amplify while ``clk`` is high and take its sample at the falling edge. Each sample then sees one chop state, which has settled for the 500 ns since the rising edge, and successive samples alternate, so the stage or the decimation filter after it removes the residual at half the sample rate.

The leaf ``pontrim_chop`` turns ``chop_phase`` (in both polarities, from two kit inverters) and ``cal`` into the switch drives with 24 transistors. A cross-coupled pair of NOR gates makes the non-overlapping phases, straight and crossed, and their outputs drive the top switches directly, so the 120 fF of those gates sets the gap between the states. The leaf was first drawn with delay chains and buffers, 42 transistors, which made every transient of the core 25 % slower than before the chopped mode (a 40 us calibration at typ took 251 s against 200 s), since every device costs each timestep the same. With 24 transistors, and with the kit drivers that need both polarities of a control built from two inverters in place of a buffer and an inverter, the same run took 154 s against 148 s.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Drive
     - Logic
     - Use
   * - ms, ms_b
     - straight and not cal
     - straight modulator gates, non-overlapping with mx, so the high-impedance gates are never joined
   * - mx, mx_b
     - crossed and not cal
     - crossed modulator gates
   * - ds, dx
     - not crossed, not straight
     - NMOS demodulator gates, overlapping, so the folding nodes never float and their 30 uA never charges a node during the gap
   * - ts_b, tx_b
     - crossed, straight
     - PMOS top-chopper gates, overlapping for the same reason

The gap between the modulator phases is 718 ps at typical, 462 ps at fast_cold and 1174 ps at slow_hot, and the demodulator phases overlap by 744, 486 and 1213 ps (the leaf alone with its loads, schematic). With ``chop`` low the demodulators sit in the straight state and the modulator follows ``cal`` as the series gates did, three gates later. The shunt gates stay on ``cal`` from the kit drivers, so at the rise of ``cal`` the inputs are briefly joined to vcmi before the series gates open, and at its fall the shunts open first.

Noise estimate
--------------

ngspice has no periodic noise analysis, so the chopped noise is an estimate (``tools/chop_noise.py``, run after the noise bench). .noise runs in each static chop state from 0.1 Hz to 100 MHz with each device's output contribution. Each contribution is referred to the input by the signal gain at the same frequency. Devices upstream of the demodulators (the modulator and shunt gates, the pair, the tail, the recycling mirrors and sinks, the top sources, and every device of the DAC) are folded to baseband from the odd harmonics of the chop frequency up to the 199th, with power weights 8/(pi^2 n^2), which add up to one, so a white upstream density passes unchanged. Devices downstream (the demodulator switches, the cascodes, the output short, the output capacitors and their lead resistors, the CMFB, the follower, the bias generator, the comparator, the kit drivers and the bench's source resistors) pass unmodulated. The two states are averaged in power. A device of the OTA is placed by the nets on its drain and source in the run's own netlist, so the extracted OTA's renumbered devices are placed as the schematic's are, and a transistor on no known net stops the script.

At 1 Hz the unchopped density is 4.3 uV/rtHz at typical, and the downstream devices contribute 48.3 nV/rtHz of it, almost all from the NMOS and PMOS cascodes, which is 0.013 % of the power. Chopped, the upstream devices leave a floor of about 12 nV/rtHz, so the estimate is dominated by that floor over most of the band.

Offset outside the choppers
---------------------------

In chop mode the offset inside the choppers becomes a square wave at 500 kHz at the input, whose mean over whole chop periods is zero. What stays at DC is the offset of the devices downstream of the demodulators, and calibration cannot cancel it, because the trim DAC is upstream and changes sign with the rest. The largest part comes from the NMOS cascodes: a threshold difference between XM5P and XM5N moves the folding nodes apart, and the devices on those nodes (the recycling sinks above all, 18 uS at typical) turn that into a differential current. Measured by operating points at code 128 in each static state on the schematic of commit 90c1259, with 1 mV in series with one device's gate, the mean offset moves by 15.7 uV for an NMOS cascode, 3.9 uV for a PMOS cascode, 0.13 uV for a folding-node switch, 0.02 uV for a top switch and nothing for a top source.

Over the 8 mismatch samples that signoff draws at typical, the mean of the two static offsets is 16.9, 0.4, -6.6, -7.4, -1.2, -11.9, 5.0 and 7.7 uV (sigma 9.3 uV, schematic of commit 90c1259). On the design before the recycling mirrors were widened, the chop bench read the same 16.6 uV on sample 1 at codes 96, 128 and 160, so the figure does not depend on the residual inside the choppers. Twice the cascode width brings the sigma to 5.9 uV and sample 1 to 11.4 uV, but costs 3 degrees of phase margin at fast_cold (62.4 degrees on the schematic), and raising the cascodes' gate by 40 mV gains only 10 %. The row chop_offset_after_cal_mismatch therefore stays unmet with these attempts recorded in ``signoff/pontrim.toml``.

A die whose top chopper did not run would keep the top sources' mismatch at DC, about 90 uV sigma input-referred, ten times the cascodes' share, so the mismatch samples of the cal bench still show the top-node chopper working.

Rows
----

Every row of the specification is measured with ``chop`` low and holds as before. The rows of the chopped mode are the project's own:

.. list-table::
   :header-rows: 1
   :widths: 26 10 16 48

   * - Row
     - Bench
     - Limit
     - Condition
   * - chop_noise
     - noise
     - at most 1.0 uVrms
     - estimate, input-referred over 0.5 to 150 Hz, every corner. The density at 1 Hz and the unchopped rms are printed beside it.
   * - chop_offset
     - chop
     - at most 10 uV
     - core transient in closed loop through 1 kohm source resistors, the code at 160 (32 steps, about 5 mV inside), mean over two whole chop periods, every corner. The unchopped figure is printed.
   * - chop_offset_after_cal, chop_offset_after_cal_mismatch
     - cal
     - at most 10 uV
     - the cal bench asserts ``chop`` 7 us after ``done``, after its other windows, and reads the input-referred mean over two whole chop periods from 10 us after ``done``, every corner and 8 samples at typical
   * - chop_gain, chop_unity_gain_frequency, chop_phase_margin, chop_cm_phase_margin
     - ac, loop
     - the specification's limits
     - crossed state, every corner. The straight state is the default, held by the specification's rows.
   * - chop_ota_saturation
     - op
     - at least 0 mV
     - smallest VDS minus VDSsat of the OTA in the crossed state, every corner
   * - chop_supply_current
     - idle
     - at most 300 uA
     - with the chop clock running after ``done``, typ
   * - chop_calibration
     - idle
     - at most 250 uV
     - the idle bench asserts ``chop`` from power-up, so calibration runs with it high, and the offset is read after ``chop`` falls, typ
   * - chop_ripple_unity, chop_ripple_stage
     - ripple
     - none, printed
     - square-wave ripple at 500 kHz at code 128, where a typical die without mismatch ends its calibration, in unity feedback and in a stage of 10 pF in and 1 pF back, typ

The planted slip ``tests/faults/chop_modulator_open.patch`` ties the gating input of the crossed modulator gate in the phase leaf to vdd in place of cal, so the crossed series gates never close. The straight state and calibration are untouched, and every unchopped row holds, but in the crossed state the inputs float while the offset inside the choppers changes sign, so the chop bench reads 2.2 to 4.3 mV and chop_offset fails at every corner. A first choice, the folding-node demodulator wired to the other phase, crossed the signal in the unchopped state as well, and the chop bench's operating point at slow_cold then failed outright, which signoff rightly does not count as a catch.

CI time
-------

The chopped mode was given about 15 CPU-minutes of the 150. The chop bench is a short transient of the core alone (no logic), the ripple bench a shorter one at typical, the noise bench adds two .noise runs, the ac, loop and op benches one crossed-state analysis each, and the cal and idle benches a few chop periods at their end. The switches and the phase leaf, with the slimmer drivers, make a transient of the core about 4 % slower per simulated microsecond.
