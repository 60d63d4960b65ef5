.subckt passives top mid bot sub

* divider
XR1 top mid sub rhigh w=0.5u l=20u m=1 b=0 ; 59 kohm unit
XR2 mid bot sub rhigh w=0.5u l=10u m=2 b=0

* decoupling
XC1 mid bot cap_cmim w=10u l=10u m=1 ; 150 fF
XW1 top sub cparasitic C=5f ; wire to the pad
.ends
