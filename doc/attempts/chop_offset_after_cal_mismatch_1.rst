Chopped offset under mismatch, attempt 1: the design as built
=============================================================

Row chop_offset_after_cal_mismatch, at most 10 uV over the 8 mismatch samples at typ.

With the OTA and CMFB extracted (commit 6d48cb4), operating points at code 128 in each static chop state give the mean of the two offsets, which is what stays at DC when the amplifier is chopped: -1.7, 14.1, -9.5, -2.5, 5.3, 12.7, -18.9 and -5.8 uV on samples 1 to 8 (sigma 11.2 uV). The cal bench's chopped window, in ``.ci/run`` on commit a0e81b0, read 1.7, 14.5, 10.1, 2.8, 5.2, 12.8, 19.0 and 6.5 uV, within 0.6 uV of the operating points, so 4 of the 8 samples lie above 10 uV.

The offset is that of the NMOS cascodes, which sit outside the folding-node demodulator. A threshold difference between XM5P and XM5N moves the folding nodes apart, and the devices on those nodes, the recycling sinks above all (16 uS at typ), turn it into a differential current. With 1 mV in series with one gate the mean offset moved by 14.6 uV for an NMOS cascode, 3.7 uV for a PMOS cascode, 0.12 uV for a folding-node switch and 0.02 uV for a top switch. The trim cannot cancel it, because the DAC sits inside the choppers and changes sign with the rest.
