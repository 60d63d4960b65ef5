Chopped offset under mismatch, attempt 2: more headroom for the recycling sinks
==============================================================================

Row chop_offset_after_cal_mismatch, at most 10 uV over the 8 mismatch samples at typ.

The recycling sinks keep about 52 mV of VDS above VDSsat, so their output conductance is high. On a copy of the OTA schematic of commit 03418d1 the NMOS cascodes' gate was raised by 20 and 40 mV, which raises the folding nodes by about as much, and 1 mV was put in series with one cascode's gate. The mean of the two static offsets moved by 13.7 and 13.1 uV per mV at typ and by 13.1 and 12.3 uV per mV at slow_hot, against 14.6 uV per mV as built. That is 10 % less, too little for the worst samples (18.9 uV), and each millivolt comes out of the output swing at slow_hot.
