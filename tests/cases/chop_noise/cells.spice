* a split cell with one device on each side of the choppers
.subckt pontrim_ota vdd vss inp inn outp outn foldp foldn
XM1 foldn gp tail tail sg13_lv_pmos w=90u l=1u ng=10
XM5 outp vbnc csp vss sg13_lv_nmos w=48u l=2u ng=6
XMX net_float vss net_other vss sg13_lv_nmos w=1u l=1u ng=1
XR1 outp outpc vss rhigh w=4u l=3.6u
.ends
