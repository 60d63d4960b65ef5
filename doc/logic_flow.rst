Search logic through OpenROAD
=============================

The successive-approximation search (``logic/pontrim_sar.sv``) is taken from SystemVerilog to GDS by the stock OpenROAD-flow-scripts on the ihp-sg13g2 platform, with sg13g2_stdcell. ``flow/run.sh`` runs the flow in ``build/flow``, which it empties first, and never writes under ``$FLOW_HOME``. The flow bench of ``signoff/pontrim.toml`` calls the same script, and its three rows (flow_setup_slack, flow_hold_slack and flow_violations) sit at the typical corner, because the flow times its own Liberty corners and routes once.

Running the flow
----------------

.. code-block:: sh

   flow/run.sh
   signoff sim signoff/pontrim.toml flow --samples 0 -j 1 --out build/signoff/flow

The script needs yosys, openroad and klayout on the path and ``FLOW_HOME`` set to the flow folder of OpenROAD-flow-scripts. It sets ``TMPDIR=/tmp`` and a terminal type, because Yosys's abc hangs under a long ``TMPDIR`` or a dumb terminal. The flow's log is ``build/flow/flow.log``. Any failed step, a missing report or an unreadable figure makes the script exit with status 1.

Yosys reads the SystemVerilog source directly through its built-in slang front end (``SYNTH_HDL_FRONTEND = slang``), so no plain Verilog copy is made.

Timing constraints
------------------

``flow/pontrim_sar.sdc`` sets a 1 MHz clock (period 1000 ns) on ``clk`` and a derate of 5 % early and late on cells and nets. Port budgets count from the mean clock arrival at the registers, through ``at_mean_arrival`` of ``/opt/signoff/sdc.tcl``. Before the clock tree is built this is the ideal clock. After it is built, ``flow/post_cts.tcl`` sets ``::clock_tree_built``, reads the SDC again, and repairs setup and hold, so the budgets refer to a register near the mean latency at each corner.

.. list-table:: Port budgets
   :header-rows: 1
   :widths: 18 14 14 54

   * - Port
     - Max (ns)
     - Min (ns)
     - Reason
   * - ``comp``
     - 900
     - 0
     - The comparator output changes only after ``strobe`` rises (trial edge 8) and is read one period later (edge 9). The 900 ns input budget leaves the comparator 850 ns after ``strobe`` settles. It changes again only after ``strobe`` falls on the reading edge, so the minimum is 0.
   * - ``trim[7:0]``, ``round``, ``cal``, ``short``, ``strobe``, ``done``, ``chop_phase``
     - 950 (output)
     - 0 (output)
     - They drive the DAC switch gates, the transmission gates of the input short and the chopper's phase generator, which must be settled within 50 ns of the edge so that the DAC and the OTA have the rest of the period.
   * - ``rst_n``
     - 100 (max delay)
     - none
     - Asynchronous and synchronised inside by two flops. It keeps a bound of a tenth of the period to both synchroniser stages (``set_max_delay -ignore_clock_latency``) and has no hold check (``set_false_path -hold``), so the release reaches both stages within the same cycle.
   * - ``chop``
     - 100 (max delay)
     - none
     - Static, asynchronous and synchronised inside by two flops, so it is bounded as ``rst_n`` is. It reaches only the first synchroniser flop.

``comp`` is driven by an sg13g2_buf_1, as in the analog top level, and ``clk``, ``rst_n`` and ``chop`` by an sg13g2_buf_4. Every output carries 50 fF, which covers a switch gate, its inverter and the wire. The maximum fanout is 8, as in the Liberty files.

Flow settings
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Variable
     - Value
     - Reason
   * - ``CORNERS``
     - slow fast
     - Timing repair sees both Liberty corners (1.08 V 125 C and 1.32 V -40 C) in one session.
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - Hold is repaired with a margin, since the flow's last estimate can differ from the routed timing.
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - Port budgets follow the built tree before repair.
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - The fanout limit of 8 binds the clock tree too.
   * - ``MAKE_TRACKS``
     - ``flow/make_tracks.tcl``
     - Pitches of 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells' grid.
   * - ``FASTROUTE_TCL``
     - ``flow/fastroute.tcl``
     - Layer adjustment of 0.3 on Metal2 to Metal5.
   * - ``FILL_CELLS``
     - sg13g2_fill_1 sg13g2_fill_2
     - No decap cells.
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 50 %, 0.70
     - Small die. The core margin stays at the platform's 17.5 um for the power rings.
   * - ``NUM_CORES``
     - 2
     - CI may have two cores.

The platform's own ``make lvs`` fails as installed and is not run.

Reports and figures
-------------------

``flow/corner_slack.tcl`` runs after the final report (``POST_FINAL_REPORT_TCL``), with the routed parasitics read, and writes the worst setup and hold slack of each corner to ``6_corner_slack.rpt``. ``tools/flow_report.py`` reads it and prints the worst of the two corners. It fails unless both corners give both slacks, unless that worst agrees within 1 ps with the flow's own ``finish__timing__setup__ws`` and ``finish__timing__hold__ws`` in ``6_report.json``, and unless the violations listed in the detailed router's ``5_route_drc.rpt`` match the count ``detailedroute__route__drc_errors`` in ``5_2_route.json``. ``tests/test_flow_report.py`` checks the parser on inputs in ``tests/cases/flow``.

.. list-table:: Printed figures
   :header-rows: 1
   :widths: 30 70

   * - Output
     - Meaning
   * - ``setup_slack_ns``
     - worst slack of the late checks (setup, recovery and the bound on ``rst_n``) over the slow and fast corners, in ns
   * - ``hold_slack_ns``
     - worst slack of the early checks (hold and removal) over the slow and fast corners, in ns
   * - ``route_violations``
     - violations left by the detailed router
   * - ``corner NAME: ...``
     - each corner's slacks, for reading only

Results
~~~~~~~

Commit d441fce, ``signoff sim signoff/pontrim.toml flow --samples 0 -j 1 --out build/signoff_flow``, which took 109 s of wall time and 106 s of CPU time (97 s user, 9 s system) while the project's tests ran beside it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Path
   * - ``setup_slack_ns``
     - 49.290
     - slow corner, register ``short`` to output ``short``
   * - ``hold_slack_ns``
     - 0.1241
     - fast corner, ``sync_first`` to ``sync_reset_n``
   * - ``route_violations``
     - 0
     -

The slow corner's worst hold slack is 0.2950 ns and the fast corner's worst setup slack is 49.713 ns. The bound on ``rst_n`` keeps 99.64 ns of slack at the slow corner. The routed block has 169 instances (32 flip-flops, 9 clock buffers and 26 buffers added by the resizer) and 2767 um2 of cells, in a die of 106.2 um by 106.2 um. Synthesis merges the ``round`` and ``cal`` registers, which always hold the same value, so one flip-flop drives both outputs.
