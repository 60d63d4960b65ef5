.subckt pontrim_bias vdd vss iref vcmref vtail vbpc vbnc vtailref vcmi ibias_dac

* reference diode
XB1 iref iref vss vss sg13_lv_nmos w=8u l=2u ng=2 m=1 ; takes the bench's 10 uA, gm/ID 13, low density so every copy saturates near 0.15 V

* tail bias
XB2 vtail iref vss vss sg13_lv_nmos w=8u l=2u ng=2 m=1 ; 10 uA copy
XB3 vtail vtail vdd vdd sg13_lv_pmos w=15u l=2u ng=1 m=1 ; one finger of the tail, gm/ID 9.5, 11.3 uA

* pmos cascode bias
XB4 vbpc iref vss vss sg13_lv_nmos w=8u l=2u ng=2 m=1 ; 10 uA copy, its drain falls to 0.3 V at ss 1.08 V 85 C
XB5 vbpc vbpc vdd vdd sg13_lv_pmos w=5u l=4u ng=1 m=1 ; gm/ID 4.4, vsg 0.79 V leaves the top sources 0.29 V at typical

* nmos cascode bias
XB6 vbnc vtail vdd vdd sg13_lv_pmos w=15u l=2u ng=1 m=1 ; 11.3 uA from the tail bias
XB7 vbnc vbnc vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1 ; strong inversion, gm/ID 5.3, so the folding nodes sit at its overdrive less the cascodes', 0.27 to 0.33 V, and follow the sinks' vdsat with 85 to 100 mV to spare

* dac reference sink
XB9 ibias_dac iref vss vss sg13_lv_nmos w=8u l=2u ng=2 m=1 ; 10 uA copy, no cascode because the dac pin sits at 0.43 V at ss 1.08 V and a cascode from vbnc would leave neither device saturated

* follower tail bias
XF1 vtailref iref vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1 ; quarter copy of the reference diode, 2.5 uA
XF5 vtailref vtailref vdd vdd sg13_lv_pmos w=40u l=2u ng=8 m=1 ; diode, gm/ID 22 so the follower's tail runs in weak inversion, vsg 0.36 V at typical

* vcmi divider, 7/11 of vcmref
XD1 vcmref nd1 vss rhigh w=0.5u l=20u m=1 b=0 ; 59 kohm units, 0.85 uA from vcmref
XD2 nd1 nd2 vss rhigh w=0.5u l=20u m=1 b=0
XD3 nd2 nd3 vss rhigh w=0.5u l=20u m=1 b=0
XD4 nd3 vcmi vss rhigh w=0.5u l=20u m=1 b=0
XD5 vcmi nd5 vss rhigh w=0.5u l=20u m=1 b=0
XD6 nd5 nd6 vss rhigh w=0.5u l=20u m=1 b=0
XD7 nd6 nd7 vss rhigh w=0.5u l=20u m=1 b=0
XD8 nd7 nd8 vss rhigh w=0.5u l=20u m=1 b=0
XD9 nd8 nd9 vss rhigh w=0.5u l=20u m=1 b=0
XD10 nd9 nd10 vss rhigh w=0.5u l=20u m=1 b=0
XD11 nd10 vss vss rhigh w=0.5u l=20u m=1 b=0

* wire loads
XWB2 vcmi vss cparasitic C=10f
.ends
