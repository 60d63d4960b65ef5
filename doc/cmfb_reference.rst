Common-mode reference follower
==============================

The switched-capacitor CMFB of pontrim refreshes the charge on its sense capacitors Cc (200 fF from each output to vcmfb) with Cs (100 fF a side), which is charged to vcmref minus vb in phase 1 and placed across Cc in phase 2. In steady state the voltage across Cc is vcmref minus vb, so the output common mode settles at

    vout_cm = vcmref + (vcmfb - vb)

where vcmfb is the gate voltage of the top sources that balances the branch currents. The loop has no gain on vcmfb minus vb. Until now vb came from a two-thirds replica half circuit in pontrim_bias, so the output common mode carried the replica's mismatch one to one. At typical the startup bench measured a systematic part of -4.3 mV and a sigma of about 4.3 mV over samples, and two of 32 samples read 14.6 and 18.3 mV against the specification's 10 mV.

Change
------

vb is no longer a replica. It is the output of a slow unity-gain follower of vcmfb, in a new leaf cell pontrim_cmref:

    vb = vcmfb + Vos, low-pass filtered with a time constant of about 0.5 to 1 us

Substituting into the steady state above gives vout_cm = vcmref - Vos. The follower integrates vcmfb minus vb, which the SC network makes equal to vout_cm minus vcmref, so the static error is the follower's own offset and no longer depends on any replica. The replica half circuit (about 30 uA) is removed from pontrim_bias.

.. list-table::
   :header-rows: 1

   * - Item
     - Choice
     - Reason
   * - Follower
     - five-transistor amplifier in unity feedback, PMOS pair with its n-well on the common source, NMOS mirror load, output on a cap_cmim of about 2 pF
     - vcmfb spans 0.47 V (ss, 1.08 V, 0 C) to 0.80 V (ff, 1.32 V, 0 C). A PMOS pair without body effect keeps its tail in saturation over that range, and the NMOS mirror keeps vb above 0.4 V.
   * - Offset
     - pair and mirror of large area (tens of um2 each), so sigma(Vos) is about 1 mV
     - Vos lands on the output common mode one to one. At 4 sigma it stays near 4 mV against 10 mV.
   * - Systematic part
     - mirror sized so that its diode's VGS is close to vb
     - equal drain voltages in the mirror null the systematic offset
   * - Bandwidth
     - gm of a few uS into about 2 pF, time constant 0.5 to 1 us, tail current below 1 uA from vtail
     - slow against the continuous part of the CM loop (crossing at 2 to 3.3 MHz, time constant under 80 ns), fast against the 20 cycles of start-up
   * - Ports
     - pontrim_cmref (vdd vss vcmfb fb vb vtail), with fb tied to vb in pontrim_core
     - the loop bench breaks the follower's feedback at fb

Loops and their stability
-------------------------

Three loops act on the output common mode after the change:

1. The continuous loop through Cc, unchanged: the outputs couple to vcmfb by about 0.2 and the top sources integrate on the outputs. Its margin is cm_phase_margin, measured in each clock phase with the clock held.
2. The follower's own unity-gain loop, single pole at its output capacitor. The loop bench breaks it at fb by double injection and prints its margin, held by a row of the project's own at 60 degrees.
3. The slow sampled loop from vb through Cs and Cc to vcmfb and back through the follower. With the continuous loop settled within each period, vcmfb sits at the value that balances the branches whatever vb is, so vb reaches it as a first-order low-pass and the charge on Cc follows with a factor of 2/3 a period. The two modes are in cascade and both decay. A change of vb disturbs vcmfb only during the continuous loop's recovery after each phase-2 refresh (under 100 ns in a 1 us period), so the positive coupling from vb back into the follower's input is small. This loop has no small-signal form with the clock held, so the startup bench shows it at every corner and over mismatch samples, with cm_startup and cm_startup_mismatch.

Start-up
--------

At power-up vb starts near 0 V and slews at its tail current over its capacitor (about 0.25 V/us for 0.5 uA into 2 pF), so it reaches vcmfb within 2 to 4 us. During that time vout_cm is off by vcmfb minus vb and the outputs may clip, which the 20-cycle window of the specification allows. From then on the error falls with the follower's time constant and the Cc refresh, both well inside 20 cycles.

Costs and risks
---------------

- Clock ripple on vcmfb (switch charge injection at each phase) reaches vb through the follower, filtered by its time constant. Its average enters Cs at each phase-1 refresh and shifts the common mode by at most the ripple's mean, well under a millivolt.
- The small-signal benches (ac, loop, noise, dac) hold vcmfb with a bench servo referenced to vb. With vb following vcmfb the servo settles the output common mode within Vos/100 of vcmref, and servo_cm_mv then reads minus the follower's offset.
- The follower adds a few microamperes, against about 30 uA that the replica drew.
