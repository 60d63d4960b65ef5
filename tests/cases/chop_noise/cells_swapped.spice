* the same devices with their sides swapped
.subckt pontrim_ota vdd vss inp inn outp outn foldp foldn
XM1 outn gp csn tail sg13_lv_pmos w=90u l=1u ng=10
XM5 foldp vbnc tail vss sg13_lv_nmos w=48u l=2u ng=6
.ends
