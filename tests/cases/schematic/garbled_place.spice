.subckt garbled_place in out vdd vss

* output stage
XMN out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; pull-down, gm/ID 12
XMP out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1 ; pull-up, twice the nmos width for equal edges
.ends
