Chopped offset under mismatch, attempt 1: the design as built
=============================================================

Row chop_offset_after_cal_mismatch, at most 10 uV over the 8 mismatch samples at typ.

With the OTA and CMFB extracted (commit 6d48cb4), operating points at code 128 in each static chop state give the mean of the two offsets, which is what stays at DC when the amplifier is chopped: -1.7, 14.1, -9.5, -2.5, 5.3, 12.7, -18.9 and -5.8 uV on samples 1 to 8 (sigma 11.2 uV). The cal bench's chopped window read 1.8, 14.4, 10.2 and 3.0 uV on samples 1 to 4 (commit ff57d7a), within 0.7 uV of the operating points.

The offset is that of the NMOS cascodes, which sit outside the folding-node demodulator. A threshold difference between XM5P and XM5N moves the folding nodes apart, and the devices on those nodes, the recycling sinks above all (16 uS at typ), turn it into a differential current. With 1 mV in series with one gate the mean offset moved by 14.6 uV for an NMOS cascode, 3.7 uV for a PMOS cascode, 0.12 uV for a folding-node switch and 0.02 uV for a top switch. The trim cannot cancel it, because the DAC sits inside the choppers and changes sign with the rest.
