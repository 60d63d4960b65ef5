Chopped mode
============

In the 0.5 to 150 Hz band of an ECG the unchopped amplifier is limited by flicker noise. A .noise estimate at typical with the OTA and CMFB extracted gives 4.2 uV/rtHz at 1 Hz and 9.97 uVrms over 0.5 to 150 Hz, of which 94 % comes from the input pair, the recycling mirrors and their sinks upstream of the folding nodes and 6 % from the CMFB-controlled top sources. The chopped mode modulates the input signal at the pair's gates and demodulates it at the two sets of low-impedance nodes, so that the offset and flicker of everything between the modulator and the demodulators move to the chop frequency and its odd harmonics.

A static input, ``chop``, selects the mode. With ``chop`` low the choppers stay in the straight state and pontrim is the amplifier of the specification. With ``chop`` high the chopper runs once ``done`` has risen. Calibration always runs in the straight state, so the trim cancels the offset that chopping would otherwise turn into output ripple, and the chopper then moves only the trimmed residual to the chop frequency.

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
     - The series gates become four transmission gates, inp to gp and inn to gn (straight) and inp to gn and inn to gp (crossed). Each is the present series gate (NMOS 12/0.13 um in six fingers, PMOS 4/0.13 um in two). The shunt gates to vcmi are unchanged. During ``cal`` all four are open, so the chopper and the input disconnect are one set of switches and the signal path keeps one gate in series, as today.
   * - folding-node demodulator
     - foldp, foldn and the NMOS cascodes' sources csp, csn
     - Four NMOS switches, 8/0.13 um in four fingers. About 250 ohm at 0.3 V on the node at ss and 1.08 V, so 30 uA drops 8 mV, which raises the folding node and gives the sinks more headroom rather than less. Each adds about 10 fF to a node of about 300 fF, so the folding pole stays where it is. The pair's drains, the recycling sinks, the DAC and the common-mode sinks remain on foldp and foldn, upstream of the switches.
   * - top-node chopper
     - topp, topn (drains of the CMFB-controlled sources XM7P, XM7N) and the PMOS cascodes' sources tsp, tsn
     - Four PMOS switches, 24/0.13 um in six fingers. About 220 ohm at ss and 1.08 V, so 30 uA drops 7 mV from the 45 mV that the top source keeps at slow_hot. The top sources carry no differential signal, so the chopper only moves their mismatch and flicker to the chop frequency.

Every switch of one chopper has the same size, and the straight and crossed switches of each node are equal halves, so their charge injection is the same in both states and both states see the same parasitics. The DAC injects upstream of the folding-node demodulator, so in the straight state the trim acts as it does today, and in the crossed state it acts with the opposite sign together with the offset that it cancels.

Chop phase
----------

The search logic makes the chop phase, ``chop_phase``, from ``clk``. It is low in the straight state, which is the state in which calibration runs. On every rising edge of ``clk`` at which ``chop`` (after a two-flop synchroniser) and ``done`` are both high it toggles; on every other rising edge it is cleared. It is therefore forced low during reset, during calibration and with ``chop`` low, and never frozen in the crossed state, where the trim acts with the opposite sign and a search would walk away from null. The chop frequency is half the clock, 500 kHz with the 1 MHz clock, and the first toggle comes on the rising edge after the one that raises ``done``.

A switched-capacitor stage around pontrim should amplify while ``clk`` is high and take its sample at the falling edge. Each sample then sees one chop state, which has settled for the 500 ns since the rising edge, and successive samples alternate, so the stage or the decimation filter after it removes the residual at half the sample rate.

The leaf ``pontrim_chop`` turns ``chop_phase`` and ``cal`` into the switch drives. It is built from transistors in the style of the CMFB's phase generator: a cross-coupled pair of NOR gates with two-inverter delays in the feedback makes non-overlapping phases a (straight) and b (crossed) with a gap of about 0.5 ns.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Drive
     - Logic
     - Use
   * - ms, ms_b
     - a and not cal
     - straight modulator gates, non-overlapping with mx (break before make at the high-impedance gates)
   * - mx, mx_b
     - b and not cal
     - crossed modulator gates
   * - ds, dx
     - not b, not a
     - NMOS demodulator gates, overlapping (make before break), so the folding nodes never float and their 30 uA never charges a node during the gap
   * - ts_b, tx_b
     - b, a
     - PMOS top-chopper gates, overlapping for the same reason

With ``chop`` low, a is high and b low, so the demodulators sit in the straight state and the modulator follows ``cal`` exactly as the series gates do today, delayed by two gates. The shunt gates stay on ``cal`` from the kit drivers, so at the rise of ``cal`` the inputs are briefly shorted to vcmi through both before the series gates open, and at its fall the shunts open first.

Noise estimate
--------------

ngspice has no periodic noise analysis, so the chopped noise is an estimate. .noise runs in each static chop state with each device's output contribution. Each contribution is referred to the input by the signal gain at the same frequency. Devices upstream of the demodulators (the input switches, the pair, the tail, the recycling mirrors and sinks, the DAC with its common-mode sinks, and the top sources) are folded to baseband from the odd harmonics of the chop frequency with power weights 8/(pi^2 n^2), which add up to one, so a white upstream density passes unchanged. Devices downstream (the demodulator switches, the cascodes, the output short, the output capacitors and their lead resistors, the CMFB, its follower, the bias generator and the comparator) pass unmodulated. The two states are averaged. Devices are classified by the nets on their terminals in the run's own netlist, so the extracted OTA's renumbered devices are classified as the schematic's are.

The upstream density at 500 kHz and above is thermal, about 16 nV/rtHz input-referred at typical, which gives about 0.2 uVrms over 0.5 to 150 Hz. The downstream flicker enters at the cascodes' sources and is divided by the ratio of the folding and top nodes' impedance to the cascodes' 1/gm, so it is expected to add well under that.

Offset, ripple and what is not removed
--------------------------------------

In chop mode the residual after calibration (up to half a step, about 90 uV) becomes a square wave at 500 kHz at the input, with a mean near zero. What remains at DC comes from the choppers themselves: the mismatch of the modulator's charge injection into the source impedance, and the folding and top nodes' charge exchanged at each transition of the demodulators. Both are expected in the low microvolts. A die whose top chopper does not run keeps the top sources' mismatch at DC, because calibration nulls it only together with the pair's.

Rows
----

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 40

   * - Row
     - Bench
     - Limit
     - Condition
   * - chop_noise
     - noise
     - at most 1.0 uVrms
     - estimate, input-referred over 0.5 to 150 Hz, every corner; the density at 1 Hz and the unchopped rms are printed beside it
   * - chop_offset
     - chop
     - at most 10 uV
     - core transient in closed loop with the code 32 steps from null (about 5 mV inside), mean over whole chop periods, every corner; the unchopped figure is printed
   * - chop_offset_after_cal
     - cal
     - at most 10 uV
     - the cal bench raises ``chop`` after its existing windows and reads the input-referred mean over whole chop periods, typ and 8 mismatch samples
   * - chop_gain, chop_ugf, chop_phase_margin, chop_cm_phase_margin
     - ac, loop
     - the specification's limits
     - crossed state, every corner; the straight state is the default, held by the specification's rows
   * - chop_supply_current
     - idle
     - at most 300 uA
     - with the chop clock running after ``done``, typ
   * - ripple
     - ripple
     - none, printed
     - output ripple at 500 kHz after calibration, in unity feedback and in a gain-10 capacitive stage

Every row of the specification is measured with ``chop`` low and holds as before. The planted slip drives the folding-node demodulator from the inverted phase, so the signal's sign flips in the crossed state and the closed loop of the chop bench runs away, which chop_offset catches at every corner.

CI time
-------

The chopped mode has about 15 CPU-minutes of the 150. The chop bench is a short transient of the core alone (no logic), the noise bench adds two .noise runs, the ac and loop benches one crossed-state analysis each, and the cal and idle benches a few chop periods at their end.
