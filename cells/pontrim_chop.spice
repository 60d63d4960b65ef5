.subckt pontrim_chop vdd vss phase cal ms ms_b mx mx_b ds dx ts_b tx_b
* phase input
XM1 phase_b phase vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; minimum logic
XM2 phase_b phase vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic

* straight nor, high while phase is low
XM3 nora_s phase vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; minimum logic
XM4 straight delay_b nora_s vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; minimum logic
XM5 straight phase vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic
XM6 straight delay_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic

* crossed nor, high while phase is high
XM7 norb_s phase_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; minimum logic
XM8 crossed delay_a norb_s vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; minimum logic
XM9 crossed phase_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic
XM10 crossed delay_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic

* non-overlap delay, straight
XM11 slow_a straight vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 ; L 0.5 um sets the gap between the states, about 0.5 ns
XM12 slow_a straight vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 ; delay
XM13 delay_a slow_a vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 ; delay
XM14 delay_a slow_a vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 ; delay

* non-overlap delay, crossed
XM15 slow_b crossed vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 ; delay, matched to XM11
XM16 slow_b crossed vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 ; delay
XM17 delay_b slow_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 ; delay
XM18 delay_b slow_b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 ; delay

* overlapping complements, which drive the demodulators
XM19 dx straight vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; drives the crossed folding switches, about 40 fF
XM20 dx straight vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; driver
XM21 ds crossed vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; drives the straight folding switches
XM22 ds crossed vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; driver
XM23 tx_b dx vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; drives the crossed top switches, about 120 fF
XM24 tx_b dx vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; driver
XM25 ts_b ds vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; drives the straight top switches
XM26 ts_b ds vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; driver

* straight modulator gate, open while cal
XM27 msn_s cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; nor of cal and the complement, so the modulator keeps the gap
XM28 msn dx msn_s vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; minimum logic
XM29 msn dx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic
XM30 msn cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic
XM31 ms_b msn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; drives the pmos halves of two series gates, about 30 fF
XM32 ms_b msn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; driver
XM33 ms ms_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; drives the nmos halves of two series gates, about 60 fF
XM34 ms ms_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; driver

* crossed modulator gate, open while cal
XM35 mxn_s cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; matched to XM27
XM36 mxn ds mxn_s vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; minimum logic
XM37 mxn ds vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic
XM38 mxn cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic
XM39 mx_b mxn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; driver
XM40 mx_b mxn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; driver
XM41 mx mx_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; driver
XM42 mx mx_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; driver
.ends
