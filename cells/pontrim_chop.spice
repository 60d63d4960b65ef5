.subckt pontrim_chop vdd vss phase phase_b cal ms ms_b mx mx_b ds dx ts_b tx_b
* straight nor, high while phase is low
XM1 nors_s phase vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; the nors drive the top switches, so they are wider than minimum
XM2 tx_b ts_b nors_s vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; the nor outputs drive the top switches directly, and their 120 fF widens the gap
XM3 tx_b phase vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic
XM4 tx_b ts_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic

* crossed nor, high while phase is high
XM5 norx_s phase_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; matched to XM1
XM6 ts_b tx_b norx_s vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; matched to XM2
XM7 ts_b phase_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic
XM8 ts_b tx_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic

* overlapping complements, which drive the folding-node demodulator
XM9 ds ts_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; drives the straight folding switches, about 40 fF
XM10 ds ts_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; driver
XM11 dx tx_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; drives the crossed folding switches
XM12 dx tx_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; driver

* straight modulator gate, open while cal
XM13 ms_s cal vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; nor of cal and the complement, wide as it drives the nmos halves of two series gates
XM14 ms dx ms_s vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; nor pull-up
XM15 ms dx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; nor pull-down
XM16 ms cal vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; nor pull-down
XM17 ms_b ms vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; drives the pmos halves of two series gates
XM18 ms_b ms vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; driver

* crossed modulator gate, open while cal
XM19 mx_s cal vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; matched to XM13
XM20 mx ds mx_s vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; nor pull-up
XM21 mx ds vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; nor pull-down
XM22 mx cal vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; nor pull-down
XM23 mx_b mx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; driver
XM24 mx_b mx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; driver
.ends
