v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
T {minimum logic} 60 -426 0 0 0.13 0.13 {}
T {clock input} -40 -490 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
T {minimum logic} 60 374 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M3 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
T {minimum logic} 460 -426 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
T {minimum logic} 460 374 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=M5 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
T {minimum logic} 860 -526 0 0 0.13 0.13 {}
T {phase 1 nor, high while clk is low} 760 -590 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M6 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
T {minimum logic} 860 -326 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M7 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
T {minimum logic} 860 374 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M8 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
T {minimum logic} 1260 374 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -500 0 0 {name=M9 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
T {minimum logic} 1660 -526 0 0 0.13 0.13 {}
T {phase 2 nor, high while clk is high} 1560 -590 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M10 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
T {minimum logic} 1660 -326 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M11 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
T {minimum logic} 1660 374 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=M12 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
T {minimum logic} 2060 374 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=M13 model=sg13_lv_pmos spiceprefix=X w=0.3u l=2u ng=1 m=1}
T {long L sets the non-overlap, 1.8 ns at ff to} 2460 -426 0 0 0.13 0.13 {}
T {3.5 ns at ss 85 C} 2460 -417 0 0 0.13 0.13 {}
T {non-overlap delay, phase 1} 2360 -490 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=M14 model=sg13_lv_nmos spiceprefix=X w=0.3u l=2u ng=1 m=1}
T {delay} 2460 374 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -400 0 0 {name=M15 model=sg13_lv_pmos spiceprefix=X w=0.3u l=2u ng=1 m=1}
T {delay} 2860 -426 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=M16 model=sg13_lv_nmos spiceprefix=X w=0.3u l=2u ng=1 m=1}
T {delay} 2860 374 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -400 0 0 {name=M17 model=sg13_lv_pmos spiceprefix=X w=0.3u l=2u ng=1 m=1}
T {delay, matched to XM13} 3260 -426 0 0 0.13 0.13 {}
T {non-overlap delay, phase 2} 3160 -490 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 400 0 0 {name=M18 model=sg13_lv_nmos spiceprefix=X w=0.3u l=2u ng=1 m=1}
T {delay} 3260 374 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -400 0 0 {name=M19 model=sg13_lv_pmos spiceprefix=X w=0.3u l=2u ng=1 m=1}
T {delay} 3660 -426 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 400 0 0 {name=M20 model=sg13_lv_nmos spiceprefix=X w=0.3u l=2u ng=1 m=1}
T {delay} 3660 374 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -400 0 0 {name=M21 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
T {driver, ph1b leads ph1 by 50 to 130 ps} 4060 -426 0 0 0.13 0.13 {}
T {phase drivers} 3960 -490 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 400 0 0 {name=M22 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
T {driver} 4060 374 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -400 0 0 {name=M23 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
T {driver} 4460 -426 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 400 0 0 {name=M24 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
T {driver} 4460 374 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -400 0 0 {name=M25 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
T {driver} 4860 -426 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 400 0 0 {name=M26 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
T {driver} 4860 374 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -400 0 0 {name=M27 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
T {driver} 5260 -426 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 400 0 0 {name=M28 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
T {driver} 5260 374 0 0 0.13 0.13 {}
C {sg13g2_pr/cap_cmim.sym} 7800 -300 0 0 {name=C1 model=cap_cmim spiceprefix=X w=11.55u l=11.55u m=1}
T {cc 200 fF, vcmfb follows the output common} 7860 -326 0 0 0.13 0.13 {}
T {mode by 2cc over 2cc plus the 1.5 pF gate} 7860 -317 0 0 0.13 0.13 {}
T {load, about 0.2, for a 2 to 3 MHz continuous} 7860 -308 0 0 0.13 0.13 {}
T {loop} 7860 -299 0 0 0.13 0.13 {}
T {sense capacitors} 7760 -390 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 8600 -300 0 1 {name=C2 model=cap_cmim spiceprefix=X w=11.55u l=11.55u m=1}
T {matched to XC1} 8540 -326 0 1 0.13 0.13 {}
C {sg13g2_pr/cap_cmim.sym} 7000 0 0 0 {name=C3 model=cap_cmim spiceprefix=X w=8.15u l=8.15u m=1}
T {cs 100 fF, half of cc so the error falls to} 7060 -26 0 0 0.13 0.13 {}
T {2/3 each period} 7060 -17 0 0 0.13 0.13 {}
T {sampling capacitors} 6960 -90 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 9400 0 0 1 {name=C4 model=cap_cmim spiceprefix=X w=8.15u l=8.15u m=1}
T {matched to XC3} 9340 -26 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -300 0 0 {name=M29 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.3u ng=1 m=1}
T {tg, L 0.3 um lowers VT so the tg stays under} 6060 -326 0 0 0.13 0.13 {}
T {46 kohm mid-rail at ss 1.08 V, equal halves} 6060 -317 0 0 0.13 0.13 {}
T {for symmetric charge injection} 6060 -308 0 0 0.13 0.13 {}
T {phase 1 switches, cs between vcmref and vb} 5960 -390 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 -300 0 0 {name=M30 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.3u ng=1 m=1}
T {tg} 6460 -326 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 300 0 0 {name=M31 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.3u ng=1 m=1}
T {tg} 6060 274 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 300 0 0 {name=M32 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.3u ng=1 m=1}
T {tg} 6460 274 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10400 -300 0 1 {name=M33 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.3u ng=1 m=1}
T {tg} 10340 -326 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10000 -300 0 1 {name=M34 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.3u ng=1 m=1}
T {tg} 9940 -326 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10400 300 0 1 {name=M35 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.3u ng=1 m=1}
T {tg} 10340 274 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10000 300 0 1 {name=M36 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.3u ng=1 m=1}
T {tg} 9940 274 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7400 -300 0 0 {name=M37 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.3u ng=1 m=1}
T {tg} 7460 -326 0 0 0.13 0.13 {}
T {phase 2 switches, cs across cc} 7360 -390 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 7400 -500 0 0 {name=M38 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.3u ng=1 m=1}
T {tg} 7460 -526 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7400 300 0 0 {name=M39 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.3u ng=1 m=1}
T {tg} 7460 274 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7400 500 0 0 {name=M40 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.3u ng=1 m=1}
T {tg} 7460 474 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9000 -300 0 1 {name=M41 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.3u ng=1 m=1}
T {tg} 8940 -326 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 -500 0 1 {name=M42 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.3u ng=1 m=1}
T {tg} 8940 -526 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9000 300 0 1 {name=M43 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.3u ng=1 m=1}
T {tg} 8940 274 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 500 0 1 {name=M44 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.3u ng=1 m=1}
T {tg} 8940 474 0 1 0.13 0.13 {}
C {lab_pin.sym} -100 -700 0 0 {name=l_rail_vdd lab=vdd}
C {lab_pin.sym} -100 700 0 0 {name=l_rail_vss lab=vss}
C {lab_pin.sym} 60 0 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} 460 0 0 1 {name=l2 lab=clkd}
C {lab_wire.sym} 820 -400 3 0 {name=l3 lab=nor1s}
C {lab_pin.sym} 860 50 0 1 {name=l4 lab=nor1}
C {lab_wire.sym} 1620 -400 3 0 {name=l5 lab=nor2s}
C {lab_pin.sym} 1660 50 0 1 {name=l6 lab=nor2}
C {lab_pin.sym} 2460 0 0 1 {name=l7 lab=slow1}
C {lab_pin.sym} 2860 0 0 1 {name=l8 lab=del1}
C {lab_pin.sym} 3260 0 0 1 {name=l9 lab=slow2}
C {lab_pin.sym} 3660 0 0 1 {name=l10 lab=del2}
C {lab_pin.sym} 4060 0 0 1 {name=l11 lab=ph1b}
C {lab_pin.sym} 4460 0 0 1 {name=l12 lab=ph1}
C {lab_pin.sym} 4860 0 0 1 {name=l13 lab=ph2b}
C {lab_pin.sym} 5260 0 0 1 {name=l14 lab=ph2}
C {lab_pin.sym} 7460 -400 0 1 {name=l15 lab=topp}
C {lab_pin.sym} 7460 400 0 1 {name=l16 lab=vcmfb}
C {lab_pin.sym} 8940 -400 0 0 {name=l17 lab=topn}
C {lab_pin.sym} 8940 400 0 0 {name=l18 lab=vcmfb}
C {lab_pin.sym} -60 -400 0 0 {name=l19 lab=clk}
C {lab_pin.sym} 60 -400 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} -60 400 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 60 400 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 340 -400 0 0 {name=l23 lab=clkb}
C {lab_pin.sym} 460 -400 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 340 400 0 0 {name=l25 lab=clkb}
C {lab_pin.sym} 460 400 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 740 -500 0 0 {name=l27 lab=clkd}
C {lab_pin.sym} 860 -500 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 740 -300 0 0 {name=l29 lab=del2}
C {lab_pin.sym} 860 -300 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 740 400 0 0 {name=l31 lab=clkd}
C {lab_pin.sym} 860 400 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1260 370 0 1 {name=l33 lab=nor1}
C {lab_pin.sym} 1140 400 0 0 {name=l34 lab=del2}
C {lab_pin.sym} 1260 400 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1540 -500 0 0 {name=l36 lab=clkb}
C {lab_pin.sym} 1660 -500 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1540 -300 0 0 {name=l38 lab=del1}
C {lab_pin.sym} 1660 -300 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1540 400 0 0 {name=l40 lab=clkb}
C {lab_pin.sym} 1660 400 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 2060 370 0 1 {name=l42 lab=nor2}
C {lab_pin.sym} 1940 400 0 0 {name=l43 lab=del1}
C {lab_pin.sym} 2060 400 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 2340 -400 0 0 {name=l45 lab=nor1}
C {lab_pin.sym} 2460 -400 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 2340 400 0 0 {name=l47 lab=nor1}
C {lab_pin.sym} 2460 400 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 2740 -400 0 0 {name=l49 lab=slow1}
C {lab_pin.sym} 2860 -400 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 2740 400 0 0 {name=l51 lab=slow1}
C {lab_pin.sym} 2860 400 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 3140 -400 0 0 {name=l53 lab=nor2}
C {lab_pin.sym} 3260 -400 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 3140 400 0 0 {name=l55 lab=nor2}
C {lab_pin.sym} 3260 400 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 3540 -400 0 0 {name=l57 lab=slow2}
C {lab_pin.sym} 3660 -400 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 3540 400 0 0 {name=l59 lab=slow2}
C {lab_pin.sym} 3660 400 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 3940 -400 0 0 {name=l61 lab=del1}
C {lab_pin.sym} 4060 -400 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 3940 400 0 0 {name=l63 lab=del1}
C {lab_pin.sym} 4060 400 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 4340 -400 0 0 {name=l65 lab=ph1b}
C {lab_pin.sym} 4460 -400 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 4340 400 0 0 {name=l67 lab=ph1b}
C {lab_pin.sym} 4460 400 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 4740 -400 0 0 {name=l69 lab=del2}
C {lab_pin.sym} 4860 -400 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 4740 400 0 0 {name=l71 lab=del2}
C {lab_pin.sym} 4860 400 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 5140 -400 0 0 {name=l73 lab=ph2b}
C {lab_pin.sym} 5260 -400 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 5140 400 0 0 {name=l75 lab=ph2b}
C {lab_pin.sym} 5260 400 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 7840 -330 0 1 {name=l77 lab=outp}
C {lab_pin.sym} 7840 -270 0 1 {name=l78 lab=vcmfb}
C {lab_pin.sym} 8560 -330 0 0 {name=l79 lab=outn}
C {lab_pin.sym} 8560 -270 0 0 {name=l80 lab=vcmfb}
C {lab_pin.sym} 7040 -30 0 1 {name=l81 lab=topp}
C {lab_pin.sym} 7040 30 0 1 {name=l82 lab=botp}
C {lab_pin.sym} 9360 -30 0 0 {name=l83 lab=topn}
C {lab_pin.sym} 9360 30 0 0 {name=l84 lab=botn}
C {lab_pin.sym} 6060 -330 0 1 {name=l85 lab=topp}
C {lab_pin.sym} 5940 -300 0 0 {name=l86 lab=ph1}
C {lab_pin.sym} 6060 -270 0 1 {name=l87 lab=vcmref}
C {lab_pin.sym} 6060 -300 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 6460 -270 0 1 {name=l89 lab=topp}
C {lab_pin.sym} 6340 -300 0 0 {name=l90 lab=ph1b}
C {lab_pin.sym} 6460 -330 0 1 {name=l91 lab=vcmref}
C {lab_pin.sym} 6460 -300 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 6060 270 0 1 {name=l93 lab=botp}
C {lab_pin.sym} 5940 300 0 0 {name=l94 lab=ph1}
C {lab_pin.sym} 6060 330 0 1 {name=l95 lab=vb}
C {lab_pin.sym} 6060 300 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 6460 330 0 1 {name=l97 lab=botp}
C {lab_pin.sym} 6340 300 0 0 {name=l98 lab=ph1b}
C {lab_pin.sym} 6460 270 0 1 {name=l99 lab=vb}
C {lab_pin.sym} 6460 300 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 10340 -330 0 0 {name=l101 lab=topn}
C {lab_pin.sym} 10460 -300 0 1 {name=l102 lab=ph1}
C {lab_pin.sym} 10340 -270 0 0 {name=l103 lab=vcmref}
C {lab_pin.sym} 10340 -300 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 9940 -270 0 0 {name=l105 lab=topn}
C {lab_pin.sym} 10060 -300 0 1 {name=l106 lab=ph1b}
C {lab_pin.sym} 9940 -330 0 0 {name=l107 lab=vcmref}
C {lab_pin.sym} 9940 -300 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 10340 270 0 0 {name=l109 lab=botn}
C {lab_pin.sym} 10460 300 0 1 {name=l110 lab=ph1}
C {lab_pin.sym} 10340 330 0 0 {name=l111 lab=vb}
C {lab_pin.sym} 10340 300 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 9940 330 0 0 {name=l113 lab=botn}
C {lab_pin.sym} 10060 300 0 1 {name=l114 lab=ph1b}
C {lab_pin.sym} 9940 270 0 0 {name=l115 lab=vb}
C {lab_pin.sym} 9940 300 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 7340 -300 0 0 {name=l117 lab=ph2}
C {lab_pin.sym} 7460 -270 0 1 {name=l118 lab=outp}
C {lab_pin.sym} 7460 -300 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 7340 -500 0 0 {name=l120 lab=ph2b}
C {lab_pin.sym} 7460 -530 0 1 {name=l121 lab=outp}
C {lab_pin.sym} 7460 -500 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 7460 270 0 1 {name=l123 lab=botp}
C {lab_pin.sym} 7340 300 0 0 {name=l124 lab=ph2}
C {lab_pin.sym} 7460 300 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 7460 530 0 1 {name=l126 lab=botp}
C {lab_pin.sym} 7340 500 0 0 {name=l127 lab=ph2b}
C {lab_pin.sym} 7460 500 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 9060 -300 0 1 {name=l129 lab=ph2}
C {lab_pin.sym} 8940 -270 0 0 {name=l130 lab=outn}
C {lab_pin.sym} 8940 -300 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 9060 -500 0 1 {name=l132 lab=ph2b}
C {lab_pin.sym} 8940 -530 0 0 {name=l133 lab=outn}
C {lab_pin.sym} 8940 -500 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 8940 270 0 0 {name=l135 lab=botn}
C {lab_pin.sym} 9060 300 0 1 {name=l136 lab=ph2}
C {lab_pin.sym} 8940 300 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 8940 530 0 0 {name=l138 lab=botn}
C {lab_pin.sym} 9060 500 0 1 {name=l139 lab=ph2b}
C {lab_pin.sym} 8940 500 0 0 {name=l140 lab=vdd}
N 20 -700 20 -430 {}
N 20 700 20 430 {}
N 420 -700 420 -430 {}
N 420 700 420 430 {}
N 820 -700 820 -530 {}
N 820 700 820 430 {}
N 1220 700 1220 430 {}
N 1620 -700 1620 -530 {}
N 1620 700 1620 430 {}
N 2020 700 2020 430 {}
N 2420 -700 2420 -430 {}
N 2420 700 2420 430 {}
N 2820 -700 2820 -430 {}
N 2820 700 2820 430 {}
N 3220 -700 3220 -430 {}
N 3220 700 3220 430 {}
N 3620 -700 3620 -430 {}
N 3620 700 3620 430 {}
N 4020 -700 4020 -430 {}
N 4020 700 4020 430 {}
N 4420 -700 4420 -430 {}
N 4420 700 4420 430 {}
N 4820 -700 4820 -430 {}
N 4820 700 4820 430 {}
N 5220 -700 5220 -430 {}
N 5220 700 5220 430 {}
N -100 -700 20 -700 {}
N 20 -700 420 -700 {}
N 420 -700 820 -700 {}
N 820 -700 1620 -700 {}
N 1620 -700 2420 -700 {}
N 2420 -700 2820 -700 {}
N 2820 -700 3220 -700 {}
N 3220 -700 3620 -700 {}
N 3620 -700 4020 -700 {}
N 4020 -700 4420 -700 {}
N 4420 -700 4820 -700 {}
N 4820 -700 5220 -700 {}
N 5220 -700 10500 -700 {}
N -100 700 20 700 {}
N 20 700 420 700 {}
N 420 700 820 700 {}
N 820 700 1220 700 {}
N 1220 700 1620 700 {}
N 1620 700 2020 700 {}
N 2020 700 2420 700 {}
N 2420 700 2820 700 {}
N 2820 700 3220 700 {}
N 3220 700 3620 700 {}
N 3620 700 4020 700 {}
N 4020 700 4420 700 {}
N 4420 700 4820 700 {}
N 4820 700 5220 700 {}
N 5220 700 10500 700 {}
N 20 -370 20 0 {}
N 20 0 20 370 {}
N 20 0 60 0 {}
N 420 -370 420 0 {}
N 420 0 420 370 {}
N 420 0 460 0 {}
N 820 -470 820 -400 {}
N 820 -400 820 -330 {}
N 820 -270 820 50 {}
N 820 50 820 370 {}
N 820 50 860 50 {}
N 1620 -470 1620 -400 {}
N 1620 -400 1620 -330 {}
N 1620 -270 1620 50 {}
N 1620 50 1620 370 {}
N 1620 50 1660 50 {}
N 2420 -370 2420 0 {}
N 2420 0 2420 370 {}
N 2420 0 2460 0 {}
N 2820 -370 2820 0 {}
N 2820 0 2820 370 {}
N 2820 0 2860 0 {}
N 3220 -370 3220 0 {}
N 3220 0 3220 370 {}
N 3220 0 3260 0 {}
N 3620 -370 3620 0 {}
N 3620 0 3620 370 {}
N 3620 0 3660 0 {}
N 4020 -370 4020 0 {}
N 4020 0 4020 370 {}
N 4020 0 4060 0 {}
N 4420 -370 4420 0 {}
N 4420 0 4420 370 {}
N 4420 0 4460 0 {}
N 4820 -370 4820 0 {}
N 4820 0 4820 370 {}
N 4820 0 4860 0 {}
N 5220 -370 5220 0 {}
N 5220 0 5220 370 {}
N 5220 0 5260 0 {}
N 7420 -470 7420 -400 {}
N 7420 -400 7420 -330 {}
N 7420 -400 7460 -400 {}
N 7420 330 7420 400 {}
N 7420 400 7420 470 {}
N 7420 400 7460 400 {}
N 8980 -470 8980 -400 {}
N 8980 -400 8980 -330 {}
N 8980 -400 8940 -400 {}
N 8980 330 8980 400 {}
N 8980 400 8980 470 {}
N 8980 400 8940 400 {}
N -20 -400 -60 -400 {}
N 20 -400 60 -400 {}
N -20 400 -60 400 {}
N 20 400 60 400 {}
N 380 -400 340 -400 {}
N 420 -400 460 -400 {}
N 380 400 340 400 {}
N 420 400 460 400 {}
N 780 -500 740 -500 {}
N 820 -500 860 -500 {}
N 780 -300 740 -300 {}
N 820 -300 860 -300 {}
N 780 400 740 400 {}
N 820 400 860 400 {}
N 1220 370 1260 370 {}
N 1180 400 1140 400 {}
N 1220 400 1260 400 {}
N 1580 -500 1540 -500 {}
N 1620 -500 1660 -500 {}
N 1580 -300 1540 -300 {}
N 1620 -300 1660 -300 {}
N 1580 400 1540 400 {}
N 1620 400 1660 400 {}
N 2020 370 2060 370 {}
N 1980 400 1940 400 {}
N 2020 400 2060 400 {}
N 2380 -400 2340 -400 {}
N 2420 -400 2460 -400 {}
N 2380 400 2340 400 {}
N 2420 400 2460 400 {}
N 2780 -400 2740 -400 {}
N 2820 -400 2860 -400 {}
N 2780 400 2740 400 {}
N 2820 400 2860 400 {}
N 3180 -400 3140 -400 {}
N 3220 -400 3260 -400 {}
N 3180 400 3140 400 {}
N 3220 400 3260 400 {}
N 3580 -400 3540 -400 {}
N 3620 -400 3660 -400 {}
N 3580 400 3540 400 {}
N 3620 400 3660 400 {}
N 3980 -400 3940 -400 {}
N 4020 -400 4060 -400 {}
N 3980 400 3940 400 {}
N 4020 400 4060 400 {}
N 4380 -400 4340 -400 {}
N 4420 -400 4460 -400 {}
N 4380 400 4340 400 {}
N 4420 400 4460 400 {}
N 4780 -400 4740 -400 {}
N 4820 -400 4860 -400 {}
N 4780 400 4740 400 {}
N 4820 400 4860 400 {}
N 5180 -400 5140 -400 {}
N 5220 -400 5260 -400 {}
N 5180 400 5140 400 {}
N 5220 400 5260 400 {}
N 7800 -330 7840 -330 {}
N 7800 -270 7840 -270 {}
N 8600 -330 8560 -330 {}
N 8600 -270 8560 -270 {}
N 7000 -30 7040 -30 {}
N 7000 30 7040 30 {}
N 9400 -30 9360 -30 {}
N 9400 30 9360 30 {}
N 6020 -330 6060 -330 {}
N 5980 -300 5940 -300 {}
N 6020 -270 6060 -270 {}
N 6020 -300 6060 -300 {}
N 6420 -270 6460 -270 {}
N 6380 -300 6340 -300 {}
N 6420 -330 6460 -330 {}
N 6420 -300 6460 -300 {}
N 6020 270 6060 270 {}
N 5980 300 5940 300 {}
N 6020 330 6060 330 {}
N 6020 300 6060 300 {}
N 6420 330 6460 330 {}
N 6380 300 6340 300 {}
N 6420 270 6460 270 {}
N 6420 300 6460 300 {}
N 10380 -330 10340 -330 {}
N 10420 -300 10460 -300 {}
N 10380 -270 10340 -270 {}
N 10380 -300 10340 -300 {}
N 9980 -270 9940 -270 {}
N 10020 -300 10060 -300 {}
N 9980 -330 9940 -330 {}
N 9980 -300 9940 -300 {}
N 10380 270 10340 270 {}
N 10420 300 10460 300 {}
N 10380 330 10340 330 {}
N 10380 300 10340 300 {}
N 9980 330 9940 330 {}
N 10020 300 10060 300 {}
N 9980 270 9940 270 {}
N 9980 300 9940 300 {}
N 7380 -300 7340 -300 {}
N 7420 -270 7460 -270 {}
N 7420 -300 7460 -300 {}
N 7380 -500 7340 -500 {}
N 7420 -530 7460 -530 {}
N 7420 -500 7460 -500 {}
N 7420 270 7460 270 {}
N 7380 300 7340 300 {}
N 7420 300 7460 300 {}
N 7420 530 7460 530 {}
N 7380 500 7340 500 {}
N 7420 500 7460 500 {}
N 9020 -300 9060 -300 {}
N 8980 -270 8940 -270 {}
N 8980 -300 8940 -300 {}
N 9020 -500 9060 -500 {}
N 8980 -530 8940 -530 {}
N 8980 -500 8940 -500 {}
N 8980 270 8940 270 {}
N 9020 300 9060 300 {}
N 8980 300 8940 300 {}
N 8980 530 8940 530 {}
N 9020 500 9060 500 {}
N 8980 500 8940 500 {}
C {iopin.sym} -360 -640 0 1 {name=p1 lab=vdd}
C {iopin.sym} -360 -600 0 1 {name=p2 lab=vss}
C {iopin.sym} -360 -560 0 1 {name=p3 lab=clk}
C {iopin.sym} -360 -520 0 1 {name=p4 lab=outp}
C {iopin.sym} -360 -480 0 1 {name=p5 lab=outn}
C {iopin.sym} -360 -440 0 1 {name=p6 lab=vcmref}
C {iopin.sym} -360 -400 0 1 {name=p7 lab=vb}
C {iopin.sym} -360 -360 0 1 {name=p8 lab=vcmfb}
T {generated by tools/schematic.py from cells/pontrim_cmfb.spice} -360 -820 0 0 0.3 0.3 {}
