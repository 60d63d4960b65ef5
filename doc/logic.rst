Search logic
============

``logic/pontrim_sar.sv`` runs the start-up offset search. It sets the trim DAC to midscale, shorts the OTA outputs while the amplifier settles, and then makes eight successive-approximation trials, each of which releases the outputs, fires the StrongARM comparator and keeps or clears one bit of the code. In ngspice the module is co-simulated through d_cosim from ``logic/pontrim_sar_cosim.sv``, which is described with the top level.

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

The outputs are released for exactly eight periods before each strobe. The last decision changes the code on the edge where ``done`` rises, with ``short`` left low, and every earlier change of the code happens while the outputs are shorted.

Because the half-step cell is on during the trials and off at ``done``, the search rounds to the nearest code rather than truncating. With an input-referred offset Vos and a step of s, the final code is the one whose residual Vos + s (code - 128) is smallest, which is floor(128.5 - Vos/s) limited to 0 and 255. An offset of exactly (128.5 - code) s lies on the threshold between code - 1 and code.

Logic bench
-----------

``logic/pontrim_sar_tb.sv`` is a self-checking testbench run in Icarus Verilog (``iverilog -g2012``). Icarus was chosen over Verilator because it is four-state. The comparator model drives ``comp`` unknown whenever ``strobe`` is low, so a decision taken at any other time leaves an unknown bit in the code, which a two-state build would turn into a plausible code. The testbench also compiles in a few tens of milliseconds, where a Verilator build takes several seconds of C++ compilation.

The comparator and trim DAC are modelled input-referred, with a step of 170 uV. At the rise of ``strobe`` the model computes Vos + s (code - 128), less s/2 while ``round`` is high, and latches 1 when the result is positive. The decision is unknown if ``short`` is high or ``cal`` is low at the strobe. The expected code is the one with the smallest residual with ``round`` low, found by trying all 256 codes. Codes within 1e-6 of a step of the smallest residual are accepted, so either neighbour passes on a threshold.

.. list-table:: Cases
   :header-rows: 1
   :widths: 25 75

   * - Group
     - Offsets
   * - sweep
     - 201 offsets evenly from -1.15 to +1.15 times the span (128 steps), and the centre of each of the 256 codes
   * - threshold
     - each of the 255 thresholds, and 1 % of a step below and above it
   * - reset
     - 96 cases from a fixed seed (0x5eed2024), each with one to three further ``rst_n`` pulses after the first, at random cycles and phases, half of them shorter than a period. The offset changes at the last pulse, so the final code proves that the search restarted.

Sweep and threshold cases start from a one-period reset. A reset edge is moved by 2 ns when it falls within 1 ns of a rising clock edge, because the order of the two is a race in simulation.

A monitor samples the outputs half a period after every rising edge and counts a failure for each of the following:

- any output unknown while ``rst_n`` is high, or any output away from its reset value at a clock edge in reset, 1 ps after ``rst_n`` falls, or 1 ps before it rises
- fewer than nine shorted periods (idle and settle) before the first release
- a change of the code while ``short`` is low, other than on the edge where ``done`` rises
- a strobe after other than eight released periods, a strobe wider than one period, or a strobe with ``round`` or ``cal`` low, ``short`` high or ``done`` high
- a trial code that does not have its own bit set and every lower bit clear, or more than eight trials
- ``cal`` or ``round`` falling before ``done``, ``done`` after other than eight trials, or later than 100 cycles after the release
- ``done`` falling, or ``round``, ``cal``, ``short`` or ``strobe`` high after ``done``
- a final code outside the accepted set, four periods after ``done``

The testbench prints the counts of cases and pulses, the largest number of cycles from release to ``done`` and ``failures``. The first 30 failures are listed with their time, code and offset.

Reset test
----------

``logic/pontrim_sar_reset_tb.sv`` runs in Icarus with every flop and ``rst_n`` unknown from time zero and the clock running. ``rst_n`` falls after 2.25 periods, when all 13 output bits are still unknown (``unknown_before_reset``, and the testbench stops with an error if none is), and the outputs are read 1 ps later and again after three clock edges in reset. The search is then released, and a quarter-period pulse is applied at the 40th edge, in the third trial. The outputs are read 1 ps into the pulse, at its end and two periods after ``done``. The testbench stops with an error if the pulse does not fall in a calibration. The outputs are connected to wires, so an undriven output reads as z.

``unknown_outputs`` is the number of output bits (of 13) that were X or Z at any of these reads. ``power_up_unknown`` and ``pulse_unknown`` split it between the two resets.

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

The figures below were made at commit e6153db with::

    signoff sim signoff/pontrim.toml logic reset --samples 0 -j 1 --out build/signoff/logic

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
     - 1318
     - 457 sweep, 765 threshold and 96 reset cases
   * - ``logic.reset_pulses``
     - 1494
     - of which 116 shorter than a period and 144 with ``cal`` high
   * - ``logic.done_cycles``
     - 91
     - largest, against a limit of 100
   * - ``reset.unknown_before_reset``
     - 13
     - every output bit unknown before the first reset
   * - ``reset.unknown_outputs``
     - 0
     - row logic_reset, at most 0

The two benches took 3.7 s of CPU time together (user and system, signoff included, measured with ``/usr/bin/time``), of which the logic bench's simulation is about 2 s.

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

A half-step of 0.49 or 0.51 of a step in the comparator model, in place of 0.5, failed the cases 1 % beside the thresholds.
