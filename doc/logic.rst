Search logic
============

``logic/pontrim_sar.sv`` runs the start-up offset search. It sets the trim DAC to midscale, shorts the OTA outputs while the amplifier settles, and then makes eight successive-approximation trials, each of which releases the outputs, fires the StrongARM comparator and keeps or clears one bit of the code. After ``done`` it also makes the chop phase of the chopped mode. In ngspice the module is co-simulated through d_cosim from ``logic/pontrim_sar_cosim.sv``, which is described with the top level.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - search clock, 1 MHz in the benches
   * - ``rst_n``
     - input
     - asynchronous reset, active low, released through a two-flop synchroniser
   * - ``comp``
     - input
     - comparator decision, 1 when outp is above outn while ``strobe`` is high
   * - ``chop``
     - input
     - chopped mode, static and asynchronous, taken through a two-flop synchroniser
   * - ``trim[7:0]``
     - output
     - trim DAC code, 128 in reset. A higher code raises outp.
   * - ``round``
     - output
     - half-step cell, which lowers outp by half a step while high
   * - ``cal``
     - output
     - calibration in progress
   * - ``short``
     - output
     - output short of the OTA
   * - ``strobe``
     - output
     - comparator clock
   * - ``done``
     - output
     - search finished, held until the next reset
   * - ``chop_phase``
     - output
     - chopper state, 0 straight and 1 crossed

Every output is low in reset except ``trim``, which holds 128.

Sequence
--------

Edges are counted as rising clock edges after the release of ``rst_n``.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Edge
     - Action
   * - 1 and 2
     - the synchroniser releases the search flops
   * - 3
     - code 128, ``round``, ``cal`` and ``short`` set
   * - 4 to 11
     - settle, outputs shorted
   * - 12 + 10k
     - trial k (0 to 7) releases ``short``
   * - 20 + 10k
     - ``strobe`` rises
   * - 21 + 10k
     - ``comp`` is read. A 1 clears the trial bit. The next bit is set, ``strobe`` falls and ``short`` rises again.
   * - 91
     - the last decision is applied, ``round`` and ``cal`` fall and ``done`` rises
   * - 92 on
     - ``chop_phase`` toggles while the synchronised ``chop`` is high

The outputs are released for exactly eight periods before each strobe. The last decision changes the code on the edge where ``done`` rises, with ``short`` left low, and every earlier change of the code happens while the outputs are shorted.

Because the half-step cell is on during the trials and off at ``done``, the search rounds to the nearest code rather than truncating. With an input-referred offset Vos and a step of s, the final code is the one whose residual Vos + s (code - 128) is smallest, which is floor(128.5 - Vos/s) limited to 0 and 255. An offset of exactly (128.5 - code) s lies on the threshold between code - 1 and code.

Chop phase
----------

``chop`` is sampled by two flops on ``clk``, which the synchronised reset clears. On every rising edge ``chop_phase`` is inverted if the synchronised ``chop`` and ``done`` were both high before the edge, and cleared otherwise. It is therefore low in reset, throughout calibration and with ``chop`` low, and it is never held high, because in the crossed state the trim acts with the opposite sign. The first toggle is on edge 92, the edge after the one that raises ``done``, and the chop frequency is half the clock. A change of ``chop`` reaches ``chop_phase`` on the third rising edge after it, so after a fall of ``chop`` the phase is low from that edge on. The chopper and the sampling of a stage around pontrim are described in Chopped mode.

Co-simulation
-------------

d_cosim maps its pins in the port order of the Verilated header, so ``logic/pontrim_sar_cosim.sv`` packs the ports into one input and one output vector. They are listed most significant bit first, as on the d_cosim instance.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Vector
     - Bits
   * - ``in[3:0]``
     - ``chop``, ``comp``, ``rst_n``, ``clk``
   * - ``out[13:0]``
     - ``chop_phase``, ``done``, ``round``, ``strobe``, ``short``, ``cal``, ``~trim[7]``, ``trim[6:0]``

``trim[7]`` leaves the wrapper inverted and the instance inverts it back, so every bit of ``out`` is 0 in reset. ``tests/cases/sar_cosim/sar_cosim.cir`` instances d_cosim with these vectors and a stand-in comparator and runs eight calibrations in one transient, one per ``rst_n`` window. It does not include the top level, so it follows the library rather than the top level's ports. ``tests/test_sar_cosim.py`` checks the final codes, 91 edges to ``done``, the trial order, and that ``chop_phase`` is low through reset and calibration, rises first one edge after ``done``, is cleared by the reset in the four windows where it is high at the reset, and is cleared on the third edge after ``chop`` falls. It also fails when d_cosim reports a mismatch between the instance's pin counts and the library's.

Logic bench
-----------

``logic/pontrim_sar_tb.sv`` is a self-checking testbench run in Icarus Verilog (``iverilog -g2012``). Icarus was chosen over Verilator because it is four-state. The comparator model drives ``comp`` unknown whenever ``strobe`` is low, so a decision taken at any other time leaves an unknown bit in the code, which a two-state build would turn into a plausible code. The testbench also compiles in a few tens of milliseconds, where a Verilator build takes several seconds of C++ compilation.

The comparator and trim DAC are modelled input-referred, with a step of 170 uV. At the rise of ``strobe`` the model computes Vos + s (code - 128), less s/2 while ``round`` is high, and latches 1 when the result is positive. The decision is unknown if ``short`` is high, ``cal`` is low or ``chop_phase`` is unknown at the strobe. While ``chop_phase`` is high the comparator sees the residual with the opposite sign, because the offset and the trim both act upstream of the folding-node demodulator. The expected code is the one with the smallest residual with ``round`` low, found by trying all 256 codes. Codes within 1e-6 of a step of the smallest residual are accepted, so either neighbour passes on a threshold.

.. list-table:: Cases
   :header-rows: 1
   :widths: 25 75

   * - Group
     - Offsets
   * - sweep
     - 201 offsets evenly from -1.15 to +1.15 times the span (128 steps), with ``chop`` high in every other case (from time zero in the first), and the centre of each of the 256 codes with ``chop`` low
   * - threshold
     - each of the 255 thresholds, and 1 % of a step below and above it, with ``chop`` held high
   * - reset
     - 96 cases from a fixed seed (0x5eed2024), each with one to three further ``rst_n`` pulses after the first, at random cycles and phases, half of them shorter than a period. The offset changes at the last pulse, so the final code proves that the search restarted. ``chop`` is set at random before the first pulse and before half of the others.
   * - chop
     - 64 cases from the same seed. ``chop`` is set at random and the search reset, then ``chop`` is toggled up to three times at random cycles and phases, mostly during calibration. After ``done`` it is toggled six times with zero to five edges between changes, so two changes can fall between the same pair of edges and never reach the synchroniser. ``chop`` is then raised, and after a random delay a reset pulse starts a second search with a new offset, in which the final code is checked again.

Sweep and threshold cases start from a one-period reset. A reset edge or a change of ``chop`` is moved by 2 ns when it falls within 1 ns of a rising clock edge, because the order of the two is a race in simulation. The testbench keeps its own copy of the two synchroniser flops, sampled at each rising edge.

A monitor samples the outputs half a period after every rising edge and counts a failure for each of the following:

- any output unknown while ``rst_n`` is high, or any output away from its reset value at a clock edge in reset, 1 ps after ``rst_n`` falls, or 1 ps before it rises
- fewer than nine shorted periods (idle and settle) before the first release
- a change of the code while ``short`` is low, other than on the edge where ``done`` rises
- a strobe after other than eight released periods, a strobe wider than one period, or a strobe with ``round`` or ``cal`` low, ``short`` high or ``done`` high
- a trial code that does not have its own bit set and every lower bit clear, or more than eight trials
- ``cal`` or ``round`` falling before ``done``, ``done`` after other than eight trials, or later than 100 cycles after the release
- ``done`` falling, or ``round``, ``cal``, ``short`` or ``strobe`` high after ``done``
- ``chop_phase`` high after an edge before which ``done`` or the synchronised ``chop`` was low
- ``chop_phase`` unchanged by an edge before which ``done`` and the synchronised ``chop`` were both high
- a final code outside the accepted set, four periods after ``done``

The testbench prints the counts of cases and pulses, the largest number of cycles from release to ``done``, the counts of ``chop`` changes (``calibrating_chop_changes`` with ``cal`` high), of toggles of ``chop_phase`` checked (``chop_toggles``), of clears from high after a fall of ``chop`` (``chop_clears``) and of reset pulses applied with ``chop_phase`` high (``chop_high_pulses``), and ``failures``. The first 30 failures are listed with their time, code and offset.

Reset test
----------

``logic/pontrim_sar_reset_tb.sv`` runs in Icarus with every flop and ``rst_n`` unknown from time zero and the clock running. ``rst_n`` falls after 2.25 periods, when all 14 output bits are still unknown (``unknown_before_reset``, and the testbench stops with an error if none is), and the outputs are read 1 ps later and again after three clock edges in reset. The search is then released, and a quarter-period pulse is applied at the 40th edge, in the third trial. The outputs are read 1 ps into the pulse, at its end and two periods after ``done``. The testbench stops with an error if the pulse does not fall in a calibration. The outputs are connected to wires, so an undriven output reads as z. ``chop`` is held high, so ``chop_phase`` is toggling at the last read.

``unknown_outputs`` is the number of output bits (of 14) that were X or Z at any of these reads. ``power_up_unknown`` and ``pulse_unknown`` split it between the two resets.

Note that ``$isunknown`` of a concatenation of known values returned 1 in Icarus 13, so it is not used. The logic bench compares the reduction XOR of the bits with ``1'bx``, and the reset test compares each bit with 0 and 1.

Running the benches
-------------------

``tools/icarus_bench.py`` compiles a testbench with ``logic/pontrim_sar.sv`` (or the file given by ``--rtl``) in the run folder, runs ``vvp`` and prints the figure lines and failure messages. It exits non-zero when the source is missing, ``iverilog`` fails, ``vvp`` exits non-zero, the testbench does not reach its ``$finish``, or a figure named by ``--figure`` is missing, printed twice or not an integer. The benches logic and reset of ``signoff/pontrim.toml`` call it with ``no_corners``, and the rows logic_bench and logic_reset judge ``logic.failures`` and ``reset.unknown_outputs`` at typ. ``make logic-benches`` compiles both testbenches into ``build/logic_tb`` as a check made ahead, and ``make all`` includes it.

``tests/test_icarus_bench.py`` checks the figure parser on known, duplicated, garbled and unfinished logs, runs the reset test on the RTL and on a copy patched with the deliberate test bug ``tests/cases/reset/strobe_unreset.patch`` (its reset leaves ``strobe`` unassigned, which must give one unknown output), and expects a failure for a copy of the RTL cut after 60 lines, a missing RTL and a testbench that prints no figure.

Planted fault
-------------

``tests/faults/decision_read_early.patch`` registers ``comp`` once more inside the search, so that the decision applied at edge 21 + 10k is the comparator as it was one edge earlier, before the strobe rose. Its [[fault]] entry rebuilds with ``make logic-benches`` and expects the row logic_bench to fail.

Results
-------

The figures below were made at commit d441fce with::

    signoff sim signoff/pontrim.toml logic reset --samples 0 -j 1 --out build/signoff_logic

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Note
   * - ``logic.failures``
     - 0
     - row logic_bench, at most 0
   * - ``logic.searches``
     - 1446
     - 457 sweep, 765 threshold, 96 reset and 128 in the 64 chop cases
   * - ``logic.reset_pulses``
     - 1643
     - of which 172 shorter than a period, 166 with ``cal`` high and 956 with ``chop_phase`` high
   * - ``logic.done_cycles``
     - 91
     - largest, against a limit of 100
   * - ``logic.chop_changes``
     - 857
     - of which 137 with ``cal`` high
   * - ``logic.chop_toggles``
     - 5658
     -
   * - ``logic.chop_clears``
     - 79
     -
   * - ``reset.unknown_before_reset``
     - 14
     - every output bit unknown before the first reset
   * - ``reset.unknown_outputs``
     - 0
     - row logic_reset, at most 0

The two benches took 6.3 s of CPU time together (user and system, signoff included, measured with ``/usr/bin/time``).

The bench was tried by hand against edited copies of the RTL. Each edit below made ``logic.failures`` non-zero, and the check named is the first that fired.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Edit
     - First failure
   * - comparator registered once more (the planted fault)
     - unknown code bit after the first decision
   * - decision sense inverted
     - final code
   * - ``round`` never raised
     - strobe outside a trial
   * - strobe one edge early, or release one edge late
     - strobe after seven periods of release
   * - settle of seven cycles
     - first release after eight periods of settle
   * - decision and next bit applied one edge late, at the next trial's release
     - code changed while the outputs were released
   * - code never updated after a decision
     - trial code without its own bit
   * - ``strobe`` or the synchroniser left out of reset
     - outputs away from their reset values in reset
   * - ``round`` or ``short`` left high at ``done``
     - round, cal, short or strobe high after done
   * - ``done`` cleared in the finish state
     - done fell
   * - ``chop_phase`` held rather than cleared when it does not toggle
     - chop_phase high with the synchronised chop low
   * - ``chop`` read without the synchroniser
     - chop_phase did not toggle
   * - ``chop`` read after one synchroniser flop
     - chop_phase high with the synchronised chop low
   * - ``chop_phase`` toggled without waiting for ``done``, or following the synchronised ``chop``
     - chop_phase high before done
   * - ``chop_phase`` left out of reset
     - outputs away from their reset values in reset

A half-step of 0.49 or 0.51 of a step in the comparator model, in place of 0.5, failed the cases 1 % beside the thresholds. With the check of ``chop_phase`` before ``done`` taken out of a copy of the testbench, the edit that toggles ``chop_phase`` without waiting for ``done`` still failed 20 chop cases on the final code through the comparator's sign, and with the sign also taken out of the model it passed. The reset test counted one unknown output with ``chop_phase`` left out of reset.
