.subckt pontrim_cmfb vdd vss clk outp outn vcmref vb vcmfb
* clock input
XM1 clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; minimum logic
XM2 clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic
XM3 clkd clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; minimum logic
XM4 clkd clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic

* phase 1 nor, high while clk is low
XM5 nor1s clkd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; minimum logic
XM6 nor1 del2 nor1s vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; minimum logic
XM7 nor1 clkd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic
XM8 nor1 del2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic

* phase 2 nor, high while clk is high
XM9 nor2s clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; minimum logic
XM10 nor2 del1 nor2s vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; minimum logic
XM11 nor2 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic
XM12 nor2 del1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic

* non-overlap delay, phase 1
XM13 slow1 nor1 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 m=1 ; long L sets the non-overlap, 1.8 ns at ff to 3.5 ns at ss 85 C
XM14 slow1 nor1 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=1 ; delay
XM15 del1 slow1 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 m=1 ; delay
XM16 del1 slow1 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=1 ; delay

* non-overlap delay, phase 2
XM17 slow2 nor2 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 m=1 ; delay, matched to XM13
XM18 slow2 nor2 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=1 ; delay
XM19 del2 slow2 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 m=1 ; delay
XM20 del2 slow2 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=1 ; delay

* phase drivers
XM21 ph1b del1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; driver, ph1b leads ph1 by 50 to 130 ps
XM22 ph1b del1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; driver
XM23 ph1 ph1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; driver
XM24 ph1 ph1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; driver
XM25 ph2b del2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; driver
XM26 ph2b del2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; driver
XM27 ph2 ph2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; driver
XM28 ph2 ph2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; driver

* sense capacitors
XC1 outp vcmfb cap_cmim w=11.55u l=11.55u m=1 ; cc 200 fF, vcmfb follows the output common mode by 2cc over 2cc plus the 1.5 pF gate load, about 0.2, for a 2 to 3 MHz continuous loop
XC2 outn vcmfb cap_cmim w=11.55u l=11.55u m=1 ; matched to XC1

* sampling capacitors
XC3 topp botp cap_cmim w=8.15u l=8.15u m=1 ; cs 100 fF, half of cc so the error falls to 2/3 each period
XC4 topn botn cap_cmim w=8.15u l=8.15u m=1 ; matched to XC3

* phase 1 switches, cs between vcmref and vb
XM29 topp ph1 vcmref vss sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1 ; tg, L 0.3 um lowers VT so the tg stays under 46 kohm mid-rail at ss 1.08 V, equal halves for symmetric charge injection
XM30 topp ph1b vcmref vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 m=1 ; tg
XM31 botp ph1 vb vss sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1 ; tg
XM32 botp ph1b vb vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 m=1 ; tg
XM33 topn ph1 vcmref vss sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1 ; tg
XM34 topn ph1b vcmref vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 m=1 ; tg
XM35 botn ph1 vb vss sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1 ; tg
XM36 botn ph1b vb vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 m=1 ; tg

* phase 2 switches, cs across cc
XM37 topp ph2 outp vss sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1 ; tg
XM38 topp ph2b outp vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 m=1 ; tg
XM39 botp ph2 vcmfb vss sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1 ; tg
XM40 botp ph2b vcmfb vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 m=1 ; tg
XM41 topn ph2 outn vss sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1 ; tg
XM42 topn ph2b outn vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 m=1 ; tg
XM43 botn ph2 vcmfb vss sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1 ; tg
XM44 botn ph2b vcmfb vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 m=1 ; tg
.ends
