PSP flicker noise in ngspice
============================

PSP 103 adds two flicker sources to the drain branch, the bulk one and the edge one, and both are named ``flicker``. ngspice releases before 48 are reported to mis-sum same-named OSDI noise contributions, and the kit is simulated with ngspice 45, so the drain noise of one device was checked before the noise row is trusted. ``benches/psp_noise.sp`` biases an sg13_lv_nmos and an sg13_lv_pmos (w=10u l=1u, 10 uA, VDS 0.6 V, mos_tt, 27 C) and runs ``.noise`` on each drain current through a 1 ohm CCVS. It is run with ``ngspice -b`` in a folder whose ``.spiceinit`` loads the kit's OSDI models. The kit sets swedge=0, so the edge source carries no noise in the kit devices. A third sg13_lv_nmos has swedge=1 and nfaedgelw=8e30 set with ``altermod``, which makes its edge flicker (sfledge 8.09e-19 A²/Hz at 1 Hz) comparable with its bulk flicker (sfl 6.28e-19 A²/Hz), so a lost or doubled source would show.

Three figures are compared at each frequency. The total is ``onoise_spectrum`` squared. The listed sum is the sum of the squares of the sixteen per-source spectra that ``print all`` shows for the device, both ``flicker`` columns included. The expectation is built from the device's own operating-point outputs as sid + (sfl + sfledge)/f, since ef is 1 in the kit. The NMOS is biased at VGS 0.2640 V with gm 182.6 uS, sid 2.253e-24 A²/Hz (gamma 0.74 against 4kT·gm) and sfl 6.282e-19 A²/Hz. The PMOS is biased at VSG 0.4972 V with gm 112.5 uS, sid 2.647e-24 A²/Hz (gamma 1.42) and sfl 8.124e-19 A²/Hz. Note that only the first ``flicker`` vector can be read by name in the control language, so the deck also prints the difference between the per-device total and the named sources. For the third device that difference equals sfledge/f to ten digits.

.. list-table:: Drain current noise in 1e-24 A²/Hz
   :header-rows: 1
   :widths: 30 12 14 14 14 16

   * - Device
     - Frequency
     - Total
     - Listed sum
     - Expected
     - Expected / total
   * - sg13_lv_nmos
     - 1 kHz
     - 630.43
     - 630.43
     - 630.43
     - 1.0000
   * - sg13_lv_nmos
     - 100 kHz
     - 8.5354
     - 8.5354
     - 8.5347
     - 0.9999
   * - sg13_lv_pmos
     - 1 kHz
     - 815.00
     - 815.00
     - 815.00
     - 1.0000
   * - sg13_lv_pmos
     - 100 kHz
     - 10.771
     - 10.771
     - 10.771
     - 1.0000
   * - sg13_lv_nmos, edge on
     - 1 kHz
     - 1439.81
     - 1439.81
     - 1439.80
     - 1.0000
   * - sg13_lv_nmos, edge on
     - 100 kHz
     - 16.629
     - 16.629
     - 16.628
     - 0.9999

The total equals the listed sum and the expectation to better than 0.01 % at both frequencies for both devices, and also with both flicker sources active. The remaining 1e-4 at 100 kHz is almost all the thermal noise of the 1.3 ohm gate resistance (rgate), which the expectation leaves out. ngspice 45 therefore sums the two ``flicker`` contributions correctly for this kit, and the noise row needs no tool reason.
