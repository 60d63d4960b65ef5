Design notes
============

Each note records a failure met while designing, its cause and the fix.

Replica at the wrong current density
------------------------------------

The first replica half circuit had half-width input halves carrying the full 15 uA, so its devices ran at twice the density of the OTA's and vb came out 107 mV below the vcmfb that balances the branches (0.523 V against 0.630 V at typical). The replica is now a two-thirds copy at equal density in every device (tail, halves, 3:1 mirror, both cascodes, top source), and the ac bench reads vcmfb minus vb at about -2 mV.

Recycling sinks in triode
-------------------------

With mirrors at gm/ID 6 the sinks had a VDSsat of 0.29 V while the folding nodes sat at 0.27 V. The 3:1 ratio fell to 2.8, and the replica, whose folding node sat 30 mV higher, no longer matched. The mirrors are now at gm/ID 8 (3 um and 9 um wide at L of 2 um), and the stacked cascode bias puts the folding nodes at 0.33 V.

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
