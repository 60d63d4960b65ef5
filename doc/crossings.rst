Crossings
=========

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges that the sign-off corners leave out. The crossings are defined in ``sweeps/crossings.toml``, which includes ``signoff/pontrim.toml`` and adds these corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - ff_low_hot
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_high_cold
     - ss
     - 1.32 V
     - 0 C
     - wcs
   * - ss_hot_fast_passives
     - ss
     - 1.08 V
     - 85 C
     - bcs
   * - ff_cold_slow_passives
     - ff
     - 1.32 V
     - 0 C
     - wcs
   * - sf_cold, sf_hot
     - sf
     - 1.08 V
     - 0 C, 85 C
     - typical
   * - fs_cold, fs_hot
     - fs
     - 1.08 V
     - 0 C, 85 C
     - typical

ss at 1.08 V and 0 C is the sign-off corner slow_cold. The benches are op (every analog block's saturation margin), ac, loop and noise (OTA, CMFB and follower), dac, startup (CMFB and follower from power-up) and cal (comparator and search logic, whole circuit). The cal runs have no mismatch, so the search ends at code 128 there, and they show that the comparator and logic work rather than that the search moves.

Run ``make crossings`` on commit 04a5304, which took 52 CPU-minutes (10.6 minutes on 6 cores). Every row was met at every crossing except dac_saturation, whose device list then still held the DAC divider's switches and whose top steering switch was 27 mV into triode at ff, 1.08 V, 85 C and 16 mV at sf, 85 C. The divider's switches were then taken off the list, since they set ratios by width alone, and the steering switches were made narrower so they run in strong inversion (design notes). The op, dac and ac benches were run again at the three hot crossings on commit 7b9327b (``signoff sim sweeps/crossings.toml op dac ac --corner ff_low_hot,sf_hot,fs_hot --samples 0``), where dac_sat_mv read 23.7, 40.9 and 85.6 mV and gain, step, span and half step stayed within 0.03 dB and 0.7 % of the figures below.

Figures of the first run (schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff 1.08 V 85 C
     - ss 1.32 V 0 C
     - ss 85 C, bcs passives
     - ff 0 C, wcs passives
     - sf 0 C
     - sf 85 C
     - fs 0 C
     - fs 85 C
   * - gain_db (dB)
     - at least 60
     - 61.68
     - 65.36
     - 62.13
     - 65.16
     - 64.72
     - 61.77
     - 64.74
     - 62.03
   * - ugf_mhz (MHz)
     - at least 25
     - 39.03
     - 65.21
     - 36.55
     - 69.56
     - 53.77
     - 38.01
     - 54.71
     - 38.96
   * - pm_deg (deg)
     - at least 60
     - 62.95
     - 66.76
     - 63.06
     - 64.72
     - 67.09
     - 67.73
     - 67.69
     - 67.67
   * - cm_pm_deg (deg)
     - at least 60
     - 90.72
     - 93.12
     - 89.16
     - 93.4
     - 90.85
     - 93.5
     - 89.13
     - 89.66
   * - ref_pm_deg (deg)
     - at least 60
     - 84.4
     - 85.44
     - 84.83
     - 85.01
     - 85.11
     - 85.28
     - 84.97
     - 85.1
   * - vn_100k_nv (nV/rtHz)
     - at most 25
     - 19.17
     - 16.43
     - 20.29
     - 15.61
     - 16.4
     - 19.73
     - 16.41
     - 19.74
   * - cm_error_mv (mV)
     - at most 10
     - 3.751
     - 2.007
     - 1.372
     - 1.943
     - 1.796
     - 2.421
     - 0.3718
     - 0.3274
   * - cm_settle_cycles (cycles)
     - at most 20
     - 12
     - 9
     - 12
     - 11
     - 10
     - 11
     - 11
     - 11
   * - lsb_uv (uV)
     - 120 to 250
     - 190.1
     - 156.8
     - 191
     - 156.5
     - 155.3
     - 194.1
     - 154.6
     - 189.6
   * - span_mv (mV)
     - at least 15
     - 24.15
     - 19.92
     - 24.26
     - 19.87
     - 19.72
     - 24.65
     - 19.64
     - 24.08
   * - round_step_lsb (LSB)
     - -0.6 to -0.4
     - -0.4947
     - -0.4954
     - -0.4948
     - -0.4956
     - -0.4953
     - -0.4931
     - -0.4953
     - -0.4951
   * - offset_after_uv (uV)
     - at most 250
     - 92.13
     - 76.69
     - 92.73
     - 76.32
     - 75.42
     - 93.78
     - 75.22
     - 92.03
   * - cycles (cycles)
     - at most 100
     - 91
     - 91
     - 91
     - 91
     - 91
     - 91
     - 91
     - 91
   * - cm_after_mv (mV)
     - at most 10
     - 3.714
     - 5.361
     - 3.01
     - 5.736
     - 2.636
     - 2.421
     - 4.844
     - 5.302
   * - ota_sat_mv (mV)
     - at least 0
     - 45.67
     - 64.02
     - 50.25
     - 49.64
     - 59.36
     - 32.15
     - 52.35
     - 46.62
   * - bias_sat_mv (mV)
     - at least 0
     - 86.87
     - 239.5
     - 61.14
     - 160.1
     - 188.1
     - 130.6
     - 139.5
     - 79.08
   * - cmref_sat_mv (mV)
     - at least 0
     - 93.69
     - 128.7
     - 145
     - 132.1
     - 120.5
     - 118.4
     - 122.5
     - 109.1

cm_settle_cycles and cm_after_mv are held by the rows cm_startup and cm_after_calibration, whose windows start at cycle 20 and at done. The smallest phase margin is 62.95 degrees at ff, 1.08 V, 85 C, and the smallest gain 61.68 dB at the same crossing. No block stopped working at any crossing, so no row of the project's own was added for one.

After the recycling mirrors were widened and the tail lengthened, ``make crossings JOBS=6`` ran again on commit 90c1259, with the OTA and CMFB extracted, and took 77.7 CPU-minutes (15.7 minutes on 6 cores). Every row was met at every crossing. The worst figure of each row over the eight crossings:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Crossing
   * - dc_gain (dB)
     - at least 60
     - 61.59
     - ff_low_hot
   * - unity_gain_frequency (MHz)
     - at least 25
     - 36.67
     - ss_hot_fast_passives
   * - phase_margin (deg)
     - at least 60
     - 61.28
     - ff_low_hot
   * - chop_phase_margin (deg)
     - at least 60
     - 61.92
     - ff_low_hot
   * - cm_phase_margin (deg)
     - at least 60
     - 88.24
     - ss_hot_fast_passives
   * - ref_phase_margin (deg)
     - at least 60
     - 84.41
     - ff_low_hot
   * - input_noise (nV/rtHz)
     - at most 25
     - 20.58
     - ss_hot_fast_passives
   * - chop_noise (uVrms)
     - at most 1
     - 0.232
     - ss_hot_fast_passives
   * - cm_startup (mV)
     - at most 10
     - 3.33
     - ff_low_hot
   * - trim_step (uV)
     - 120 to 250
     - 150.2 to 183.9
     - fs_cold, sf_hot
   * - trim_span (mV)
     - at least 15
     - 19.09
     - fs_cold
   * - round_step (LSB)
     - -0.6 to -0.4
     - -0.497
     - ss_high_cold
   * - trim_corners (uV)
     - at most 250
     - 80.98
     - sf_hot
   * - trim_cycles (cycles)
     - at most 100
     - 91
     - every crossing
   * - cm_after_calibration (mV)
     - at most 10
     - 6.17
     - ff_cold_slow_passives
   * - ota_saturation (mV)
     - at least 0
     - 46.99
     - ff_low_hot
   * - bias_saturation (mV)
     - at least 0
     - 61.14
     - ss_hot_fast_passives
   * - dac_saturation (mV)
     - at least 0
     - 33.49
     - ff_low_hot
   * - cmref_saturation (mV)
     - at least 0
     - 93.73
     - ff_low_hot

The smallest differential margin, 61.28 degrees at ff, 1.08 V, 85 C, is about 1 degree below the 62.34 degrees that the extracted core read there before the resize (layout document).
