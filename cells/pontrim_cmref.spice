.subckt pontrim_cmref vdd vss vcmfb fb vb vtail

* tail
XM0 tail vtail vdd vdd sg13_lv_pmos w=10u l=2u ng=2 m=1 ; a quarter of the bias diode, 0.62 uA, gm/ID 22, vsg 0.42 V at slow_cold, 0.23 V of vsd against 0.11 V of vdsat at both cold corners

* input pair, n-well on the common source
XM1 mir vcmfb tail tail sg13_lv_pmos w=16u l=2u ng=2 m=1 ; weak inversion, gm/ID 28, its low vsg keeps the tail saturated, 32 um2 for about 0.5 mV of pair offset sigma
XM2 vb fb tail tail sg13_lv_pmos w=16u l=2u ng=2 m=1 ; feedback half, matches XM1

* mirror load
XM3 mir mir vss vss sg13_lv_nmos w=1u l=14u ng=1 m=1 ; diode, gm/ID 11 so its offset is divided by 2.5, 1 um wide against the kit's width mismatch, L 14 um trades systematic offset against a non-quasi-static phase of 2 degrees (fT 5.4 MHz)
XM4 vb mir vss vss sg13_lv_nmos w=1u l=14u ng=1 m=1 ; matches XM3

* output capacitor
XC1 vb vss cap_cmim w=44u l=44u m=1 ; 2.9 pF, crossing 0.32 to 0.53 MHz, a fourth of the common-mode loop's or less, slew 0.21 V/us

* wire loads
XW1 vb vss cparasitic C=10f ; vb runs to the cmfb
XW2 vcmfb vss cparasitic C=5f
.ends
