.subckt other_name a b
XW1 a b cparasitic C=1f
.ends
