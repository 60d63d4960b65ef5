pontrim datasheet
=================

pontrim is a fully differential operational transconductance amplifier on IHP SG13G2 that trims its own input offset at start-up. It is the core amplifier of a switched-capacitor ECG and bioimpedance front end, clocked at 1 MHz from a 1.2 V supply. The amplifier is a recycling folded cascode with a PMOS input pair, held at a 0.55 V output common mode by switched-capacitor common-mode feedback. An 8-bit current DAC injects a correction at the folding nodes, and a successive-approximation search in synthesisable SystemVerilog sets its code from the decisions of a StrongARM comparator. The search takes 91 clock cycles after reset and leaves a residual offset below 250 uV at every corner and over mismatch. For the ECG band a static input, chop, chops the amplifier after calibration, which lowers the input noise over 0.5 to 150 Hz from about 10 uVrms to about 0.2 uVrms (estimates).

Block diagram
-------------

::

   inp ──[modulator]────┐                         ┌── outp ──┬── pontrim_comp ── comp ──┐
   inn ──[modulator]────┤  pontrim_ota (RFC,      │          │                         │
   vcmi ──[short gate]──┘  demodulators)          └── outn ──┴── pontrim_cmfb (SC)     │
                             foldp foldn   vcmfb ────────────────┘  clk, vcmref, vb    │
                       pontrim_dac (trim, round)                                       │
   vcmfb ── pontrim_cmref (follower) ── vb                                             │
   iref, vcmref ── pontrim_bias ── vtail vbpc vbnc vtailref vcmi ibias_dac             │
   chop_phase, cal ── pontrim_chop ── ms mx ds dx ts_b tx_b (switch drives)            │
   clk, rst_n, chop ── pontrim_sar ── trim[7:0] round cal short strobe ◄───────────────┘
                                      done chop_phase

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Function
   * - pontrim_ota
     - recycling folded-cascode OTA with the input modulator (which is also the input disconnect), shunt gates to vcmi, demodulators at the folding and top nodes, and an output reset gate
   * - pontrim_cmfb
     - switched-capacitor common-mode feedback with its own non-overlapping clock phases
   * - pontrim_cmref
     - follower that holds the CMFB's reference vb at the vcmfb that balances the branches
   * - pontrim_bias
     - cascode bias from iref, and the DAC's reference current
   * - pontrim_dac
     - 8-bit binary current DAC at the folding nodes, with the half-step cell
   * - pontrim_comp
     - StrongARM comparator on the outputs, strobed by the search logic
   * - pontrim_chop
     - non-overlapping chopper phases and the modulator's gating by cal
   * - pontrim_sar
     - successive-approximation search with a two-flop reset synchroniser, and the chop phase

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - vdd, vss
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V
     - supply, 0 to 85 C
   * - inp, inn
     - input
     - common mode 0.35 V
     - differential input, disconnected from the pair while cal is high
   * - outp, outn
     - output
     - common mode 0.55 V
     - differential output
   * - iref
     - input
     - 10 uA into the pin
     - reference current
   * - vcmref
     - input
     - 0.55 V, source impedance up to 1 kohm
     - output common-mode reference
   * - clk
     - input
     - 0 to vdd, 1 MHz, edges of about 2 ns
     - clock of the CMFB and the search logic
   * - rst_n
     - input
     - 0 to vdd, active low, asynchronous
     - reset from the chip's power-on reset; calibration starts when it rises
   * - chop
     - input
     - 0 to vdd, static, asynchronous
     - high selects the chopped mode, which runs once done has risen
   * - done
     - output
     - 0 to vdd
     - high from the end of calibration until the next reset
   * - trim[7:0]
     - output
     - 0 to vdd
     - trim code, for test

Application
-----------

The figures below size a switched-capacitor stage around pontrim. They are from ``signoff run signoff/pontrim.toml`` on commit 90c1259, with the OTA and CMFB extracted and ``chop`` low.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Input capacitance, each side
     - 1.40 pF at typ, 1.31 to 1.49 pF over the corners
     - ac bench, ``cin_pf``, at 100 kHz
   * - Differential output swing, incremental gain 1 dB below its value at null
     - ±226 mV at typ, ±90 mV at slow_hot, ±247 mV at slow_cold, ±288 mV at fast_cold
     - swing bench, ``swing_1db_mv``
   * - Differential output swing, incremental gain 6 dB below its value at null
     - ±309 mV at typ, ±182 mV at slow_hot, ±343 mV at slow_cold, ±364 mV at fast_cold
     - swing bench, ``swing_6db_mv`` (row output_swing, at least 150 mV)
   * - Output range, each output, every device saturated
     - 0.55 V -122 mV to +213 mV at typ, -53 mV to +51 mV at slow_hot
     - op bench, VDS minus VDSsat of the cascodes XM5P (down) and XM6P (up)
   * - Open-loop differential gain
     - 63.8 dB at typ, 61.8 dB at slow_hot
     - ac bench
   * - Unity-gain frequency, 1 pF on each output
     - 51.1 MHz at typ, 39.4 MHz at slow_hot
     - ac bench
   * - Phase margin in unity feedback, 1 pF on each output
     - 67.0 degrees at typ, 64.0 degrees at fast_cold; 61.3 degrees at ff, 1.08 V, 85 C, the smallest over the crossings (``make crossings`` on commit 90c1259)
     - loop bench (row phase_margin, at least 60 degrees)
   * - Gain error of a gain-10 stage (Cs 4 pF, Cf 0.4 pF each side)
     - 0.93 % at typ, 1.14 % at slow_hot
     - 1/(1 + A beta), beta = Cf/(Cf + Cs + CIN)

A lighter load lowers the phase margin, and with no external load it falls below 60 degrees at ss, 1.32 V, 0 C and at ff, 1.08 V, 85 C. With the loop bench's two 1 pF loads removed, ``signoff sim`` with the OTA and CMFB extracted read 57.2 and 58.9 degrees there, and 59.6 and 59.7 degrees in the crossed chop state (design files of commit 90c1259, crossings of ``sweeps/crossings.toml``). A stage that loads each output with less than 1 pF, such as the gain-10 example above, whose feedback network alone loads each output with about 0.37 pF (Cf in series with Cs and the input capacitance), adds load or checks its margin at these two crossings.

The input capacitance raises the noise gain of a gain-10 stage from 11 to 14.5 at typ, so the offset after calibration and the input noise reach the stage's output multiplied by that factor. The swing is given as the differential output (outp minus outn) at which the open-loop incremental gain has fallen 1 dB and 6 dB below its value at null, the smaller of the two polarities, with the output common mode held at 0.55 V. It is small, since each output sits at 0.55 V between two cascodes, and it is smallest at slow_hot. There the gain is 1 dB down at ±90 mV, which puts each output 45 mV from 0.55 V, close to the saturation margins of XM5P and XM6P. At typ the 1 dB point (±226 mV, 113 mV on each output) likewise lies just inside the 122 mV margin of XM5P. A stage whose output must move further accepts the lower loop gain beyond these points.

Calibration
-----------

Calibration starts on the rising edge of rst_n and runs without the host. While rst_n is low the amplifier runs untrimmed at code 128 with its inputs connected, so the untrimmed offset can be measured.

.. list-table::
   :header-rows: 1

   * - Clock edges after rst_n rises
     - Action
   * - 1 to 2
     - the reset synchroniser releases the logic
   * - 3
     - cal, short and round are set and the code is 128. The inputs are disconnected from the pins and shorted to vcmi, and the outputs are reset together.
   * - 4 to 11
     - the operating point settles for eight periods
   * - 12 to 91, 8 trials of 10 periods
     - edge 0 releases the outputs with the trial bit set, the open-loop amplifier integrates its residual for exactly eight periods, edge 8 raises strobe, and edge 9 reads the comparator, clears the trial bit if outp was above outn, sets the next bit and shorts the outputs again
   * - 91
     - done rises, cal and round fall, and the inputs are connected again with the final code held

The half-step cell lowers outp by half a step during the trials and is off at done, so the search ends on the code nearest to null rather than the one below it. The host keeps its feedback loop closed across calibration. The output common mode stays within 10 mV of 0.55 V from done on (row cm_after_calibration).

Under mismatch the single code-to-code steps spread much further than the mean step. Over the eight mismatch samples of the sign-off at typ, the mean step (``lsb_uv``, the trim from code 0 to 255 over 255) lies between 158.0 and 166.2 uV, 162.0 uV on average. The smallest single step (``min_step_uv``) is 107.3 uV, on sample 1, whose mean step is 158.4 uV, and the largest is 210.1 uV (sample 2). The smallest single step of each of the other dies lies between 113.6 and 157.9 uV. The row trim_step limits the mean step to 120 uV or more, and only trim_monotonic judges single steps, which must be positive. These figures are from ``signoff run signoff/pontrim.toml`` on commit 90c1259, with the OTA and CMFB extracted. The draw of each device follows its place in the netlist, so these dies are not those of earlier runs.

The trim's input-referred weight holds over the input common mode, so the DC CMRR after calibration stays above 80 dB on dies that need a large trim. Over the eight mismatch samples it lies between 91.9 and 120.1 dB (row cmrr), on dies trimmed by up to 10 codes. A die whose input pair is 1.6 mV apart, trimmed about ten codes either way, reads 84.8 dB at typ (row cmrr_large_trim, cmrr bench), and the same bench reads 84.2, 110.5 and 80.8 dB at slow_cold, slow_hot and fast_cold (``signoff sim signoff/pontrim.toml cmrr --corner slow_cold,slow_hot,fast_cold --samples 0`` on commit 90c1259).

Chopped mode
------------

With ``chop`` high the amplifier is chopped once calibration has ended. Calibration itself always runs unchopped, whatever ``chop`` is, so a chip may tie ``chop`` high from power-up. A modulator at the pair's gates (the input series gates, crossed or straight) and demodulators at the folding nodes and at the top nodes move the offset and flicker noise of the pair, the recycling mirrors and sinks, the trim DAC and the top sources to the chop frequency. The chopped mode is described in the chopped-mode document.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - chop phase
     - toggles on every rising edge of clk from the edge after the one that raises done, while ``chop`` (through a two-flop synchroniser) is high, and is cleared on every other edge
   * - chop frequency
     - half the clock, 500 kHz at 1 MHz
   * - state of calibration
     - straight, also during reset, with ``chop`` low and after ``chop`` falls (within three edges)

A switched-capacitor stage around pontrim should amplify while clk is high and take its sample at the falling edge of clk. Each sample then sees one chop state, settled for the 500 ns since the rising edge, and successive samples alternate, so the residual inside the choppers appears as a component at half the sample rate, which the stage's averaging or the decimation filter removes.

The figures below are from ``signoff run signoff/pontrim.toml`` on commit 90c1259, with the OTA and CMFB extracted. The noise figures are estimates: .noise runs in both static chop states, with each device's contribution, fold what lies inside the choppers from the odd harmonics of the chop frequency and pass what lies outside unmodulated, because ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unchopped
     - Chopped
   * - Input noise density at 1 Hz, estimate
     - 4.29 uV/rtHz at typ, 4.88 uV/rtHz at slow_hot
     - 49.9 nV/rtHz at typ, 61.0 nV/rtHz at slow_hot
   * - Input noise over 0.5 to 150 Hz, estimate
     - 10.24 uVrms at typ, 11.65 uVrms at slow_hot
     - 0.191 uVrms at typ, 0.172 to 0.232 uVrms over the corners (row chop_noise, at most 1.0)
   * - Offset with 5 mV inside the choppers, closed loop
     - 5.19 mV at typ
     - 0.031 to 0.086 uV over the corners (row chop_offset, at most 10)
   * - Offset after calibration
     - 74.5 uV at typ (half a step)
     - 0.05 to 0.11 uV over the corners; 0.32 to 16.2 uV over the 8 mismatch samples at typ
   * - Ripple at 500 kHz after calibration, unity feedback, typ
     - none
     - 148 uV square wave peak to peak, 185 uV with the transition spikes
   * - Ripple at 500 kHz after calibration, gain-10 stage (10 pF in, 1 pF back), typ
     - none
     - 1.39 mV square wave peak to peak, 1.59 mV with the spikes
   * - Supply current after calibration, typ
     - 206.6 uA
     - 206.9 uA
   * - Gain, and unity-gain frequency and phase margin with 1 pF on each output, worst corner
     - 61.8 dB, 39.4 MHz, 64.0 degrees
     - crossed state: 61.8 dB, 39.4 MHz, 64.7 degrees

The ripple is the residual inside the choppers, up to half a trim step, as a square wave at the chop frequency, times the stage's noise gain. The ripple figures are at code 128, where a typical die without mismatch ends its calibration with 74 uV inside the choppers. Under mismatch the chopped offset after calibration is the offset of the devices outside the demodulators, above all the NMOS cascodes, which calibration cannot cancel because the trim DAC sits inside the choppers. Over the 8 samples it lies between 0.32 and 16.2 uV, and 2 of them lie above the project's 10 uV (16.2 and 12.4 uV). That row is listed as unmet with its three attempts.

.. image:: datasheet_chop_noise.png

Specification
-------------

Every row of the specification and of the project is listed below, with its limit, its value at typ without mismatch, its worst value over the corners and samples, where that occurred, and what was simulated. "transistors, OTA and CMFB extracted" means that pontrim_ota and pontrim_cmfb run from their extracted layouts (capacitance only, with each transistor's fingers merged) and the other leaf cells from their schematics, with estimated wire loads on the routes between the blocks. signoff reads its status "on the schematic" for these rows because five leaf cells are schematic. The loop bench, which gives the unity-gain frequencies and phase margins, has 1 pF on each output; the Application section gives the margin with less. The corners are typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C), slow_hot (ss, 1.08 V, 85 C) and fast_cold (ff, 1.32 V, 0 C), and mismatch samples are drawn with fixed seeds. The noise figures are estimates from .noise with the switches held, because ngspice devices are silent in transient.

.. include:: datasheet_table.rst

Curves
------

The curves are drawn by ``tools/datasheet_plots.py`` (``make datasheet-plots``) from the runs named on each plot.

.. image:: datasheet_loop.png

.. image:: datasheet_noise.png

.. image:: datasheet_calibration.png

.. image:: datasheet_offsets.png

.. image:: datasheet_trim.png

Model
-----

``model/pontrim.va`` is a linear Verilog-A model of the amplifier and its trim (transconductance, output resistance and capacitance, a second pole, offset, trim step and bit weights, round and output short), compiled by OpenVAF. The model bench takes its parameters from the transistors at each corner and compares the two unity-gain frequencies with 1 pF on each output. The model reads 2.72 % (typ) to 6.76 % (slow_hot) away from the transistors, against 15 % (``signoff run signoff/pontrim.toml`` on commit 90c1259). It leaves out output swing, slew, noise and input capacitance. The model document gives its equations, parameters and bench.

``make yield`` calibrates 1000 model dies with the search logic, drawn from the spread of 16 transistor mismatch samples at typ. Its last run, on the spread of the design of commit 90c1259, put 1000 of 1000 dies within 250 uV, with a worst residual of 110.5 uV. That sweep has no comparator offset or noise.

.. image:: yield_histogram.png

Search logic
------------

pontrim_sar holds 32 flip-flops. Its self-checking testbench in Icarus ran 1446 searches over offsets across and beyond the trim span, on and beside every rounding threshold, with 1643 reset pulses at random phases and 857 changes of ``chop`` (137 of them during calibration), and found no failure. Its comparator model takes the chopper's sign, and the bench checks that the chop phase stays in the calibration state until the edge after done and toggles on every edge after it. No output is unknown after reset. Through the stock OpenROAD flow on sg13g2_stdcell, at the slow and fast corners with a 5 % derate and a 1 MHz clock, it routes with no violation, a worst setup slack of 49.3 ns and a worst hold slack of 0.124 ns. The logic and flow documents give the testbench, the port budgets and the flow's settings.

Layout
------

.. image:: pontrim_ota_layout.png

.. image:: pontrim_cmfb_layout.png

pontrim_ota is 99.5 um by 135.3 um with its choppers, and pontrim_cmfb 47.2 um by 33.3 um. Both pass the kit's DRC deck and LVS in ``signoff run signoff/pontrim_core.toml``, and their placement and checks are described in the layout document.
