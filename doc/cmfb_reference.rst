Common-mode reference follower
==============================

The switched-capacitor CMFB of pontrim refreshes the charge on its sense capacitors Cc (200 fF from each output to vcmfb) with Cs (100 fF a side), which is charged to vcmref minus vb in phase 1 and placed across Cc in phase 2. In steady state the voltage across Cc is vcmref minus vb, so the output common mode settles at

    vout_cm = vcmref + (vcmfb - vb)

where vcmfb is the gate voltage of the top sources that balances the branch currents. The loop has no gain on vcmfb minus vb. Until now vb came from a two-thirds replica half circuit in pontrim_bias, so the output common mode carried the replica's mismatch one to one. At typical the startup bench measured a systematic part of -4.3 mV and a sigma of about 4.3 mV over samples, and two of 32 samples read 14.6 and 18.3 mV against the specification's 10 mV.

Change
------

vb is no longer a replica. It is the output of a slow unity-gain follower of vcmfb, in the leaf cell pontrim_cmref:

    vb = vcmfb + Vos, low-pass filtered with a time constant of 0.30 to 0.50 us

Substituting into the steady state above gives vout_cm = vcmref - Vos. The follower integrates vcmfb minus vb, which the SC network makes equal to vout_cm minus vcmref, so the static error is the follower's own offset and no longer depends on any replica. The replica half circuit is removed from pontrim_bias, and a small branch there biases the follower's tail.

.. list-table::
   :header-rows: 1

   * - Item
     - Choice
     - Reason
   * - Follower
     - five-transistor amplifier in unity feedback, PMOS pair (16 um by 2 um) with its n-well on the common source, NMOS mirror load (1 um by 14 um), output on a 2.9 pF cap_cmim
     - vcmfb spans 0.47 V (ss, 1.08 V, 0 C) to 0.80 V (ff, 1.32 V, 0 C). A PMOS pair without body effect keeps its tail in saturation over that range, and the NMOS mirror keeps vb above 0.4 V.
   * - Tail
     - 0.62 uA in weak inversion (gm/ID 22), a quarter of a PMOS diode that takes 2.5 uA from a quarter copy of the reference diode (port vtailref of pontrim_bias)
     - The tail's VSD is VSG of the top sources less VSG of the pair. A weak-inversion tail and a pair at gm/ID 28 leave it 0.23 to 0.24 V against 0.11 V of VDSsat at both cold corners, and the current stays at 0.60 to 0.63 uA.
   * - Offset
     - pair of 32 um2, mirror at gm/ID 11 (2.5 times below the pair's) and 1 um wide, sigma(Vos) 0.88 mV over 200 mismatch samples of the cell alone
     - Vos lands on the output common mode one to one. The kit's width mismatch (4 nm a device) sets the mirror's lower width.
   * - Systematic part
     - mirror of L 14 um, whose diode VGS (0.32 to 0.39 V) sits below vb
     - The mirror's Early voltage is about 5 V, so the follower reads -0.6 mV (ss, 0 C) to -3.2 mV (ff, 0 C). A mirror of 0.5 um by 20 um puts its VGS nearer vb and reads -1.63 to +0.12 mV, but its non-quasi-static phase costs 4.0 to 4.8 degrees at the crossing, against 1.8 to 2.3 degrees at L 14 um.
   * - Bandwidth
     - gm of 7 to 9 uS into 2.9 pF, crossing 0.32 MHz (ss, 85 C) to 0.53 MHz (ff, 0 C)
     - slow against the continuous part of the CM loop (crossing 2.0 to 3.2 MHz), fast against the 20 cycles of start-up
   * - Ports
     - pontrim_cmref (vdd vss vcmfb fb vb vtail), with fb tied to vb and vtail on vtailref in pontrim_core
     - the loop bench breaks the follower's feedback at fb

The settled output common mode, measured against 0.55 V in the startup bench, carries a further -1.1 to -2.5 mV that is not the follower's, of which 0.85 mV is the vcmi divider's current through the bench's 1 kohm vcmref source. Its sign is opposite to that of the follower's systematic offset, so the settled output common mode lies within 0.7 mV of 0.55 V at the four corners.

Loops and their stability
-------------------------

Three loops act on the output common mode:

1. The continuous loop through Cc: the outputs couple to vcmfb by about 0.2 and the top sources integrate on the outputs. Its margin is cm_phase_margin, measured in each clock phase with the clock held. The follower's pair adds about 110 fF to vcmfb, which lowers the crossing by about 5%.
2. The follower's own unity-gain loop, single pole at its output capacitor with the mirror's pole at about 2.7 MHz. The loop bench breaks it at fb by double injection and prints its margin as ref_pm_deg, held by the row ref_phase_margin at 60 degrees. The bench uses quasi-static models. With the kit's non-quasi-static PSP (rfmode=1) on the follower's devices, a deck of the cell alone reads 1.8 to 2.3 degrees less.
3. The slow sampled loop from vb through Cs and Cc to vcmfb and back through the follower. With the continuous loop settled within each period, vcmfb sits at the value that balances the branches whatever vb is, so vb reaches it as a first-order low-pass and the charge on Cc follows with a factor of 2/3 a period. The two modes are in cascade and both decay. A change of vb disturbs vcmfb only during the continuous loop's recovery after each phase-2 refresh (under 100 ns in a 1 us period), so the positive coupling from vb back into the follower's input is small. This loop has no small-signal form with the clock held, so the startup bench shows it at every corner and over mismatch samples, with cm_startup, cm_startup_mismatch and cm_settle_cycles.

Start-up
--------

At power-up vb starts near 0 V and slews at its tail current over its capacitor (0.21 V/us), so at ff, 1.32 V, 0 C it is within 7 mV of vcmfb (0.80 V) after 4 us. During that time vout_cm is off by vcmfb minus vb and the outputs may clip, which the 20-cycle window of the specification allows. From then on the error falls with the Cc refresh, and the output common mode stays within 10 mV of 0.55 V from cycle 8 to 11 depending on the corner.

Results
-------

Schematic figures from ``signoff sim signoff/pontrim.toml loop ac noise dac step startup --samples 0`` on the design as committed, except the tail current, which is read from the loop bench's operating point, and the mismatch line, which is from a run of the startup bench with 8 samples before the folding-node bias was changed.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
   * - Follower offset, minus servo_cm_mv (mV)
     - -2.07
     - -0.70
     - -1.00
     - -3.07
   * - Follower tail current (uA)
     - 0.62
     - 0.60
     - 0.62
     - 0.63
   * - ref_pm_deg (deg)
     - 84.9
     - 85.7
     - 85.8
     - 83.9
   * - ref_ugf_mhz (MHz)
     - 0.44
     - 0.39
     - 0.32
     - 0.57
   * - cm_pm_deg (deg)
     - 91.4
     - 90.3
     - 90.8
     - 91.3
   * - cm_error_mv (mV)
     - 1.00
     - 0.89
     - 0.66
     - 1.49
   * - cm_error_mv over 8 mismatch samples, earlier bias (mV)
     - 0.72 to 2.42
     - not run
     - not run
     - 1.58 to 2.67
   * - cm_settle_cycles
     - 8
     - 11
     - 11
     - 7

The follower and its bias branch draw 3.1 uA, and the idle supply current at typical fell from 225 uA to 188 uA with the replica removed.

Costs and risks
---------------

- Clock ripple on vcmfb (switch charge injection at each phase) reaches vb through the follower, filtered by its time constant. Its average enters Cs at each phase-1 refresh and shifts the common mode by at most the ripple's mean.
- The small-signal benches (ac, loop, noise, dac) hold vcmfb with a bench servo referenced to vb. With vb following vcmfb the servo settles the output common mode within Vos/100 of vcmref, and servo_cm_mv then reads minus the follower's offset.
- The follower's systematic offset depends on the NMOS mirror's Early voltage, and the cancellation against the SC network's own error is measured at the four sign-off corners only.
