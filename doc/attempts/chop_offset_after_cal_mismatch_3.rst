Chopped offset under mismatch, attempt 3: wider NMOS cascodes
=============================================================

Row chop_offset_after_cal_mismatch, at most 10 uV over the 8 mismatch samples at typ.

On a copy of the OTA schematic of commit 03418d1 the NMOS cascodes XM5P and XM5N were made twice as wide (96/2 um in 12 fingers), which lowers their threshold mismatch by the square root of two. Over the same 8 samples on the schematic the mean of the two static offsets fell from 8.8 to 5.9 uV sigma, with sample 1 at 11.4 uV, still above 10 uV. The cascodes' gate capacitance sits on the folding nodes, and the differential phase margin at fast_cold fell from 65.5 to 62.4 degrees on the schematic (about 61.6 extracted, against the specification's 60). Four times the area, which the worst sample would need, leaves the margin below 60 degrees.
