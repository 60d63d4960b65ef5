v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2000 -300 0 0 {name=MSP1 model=sg13_lv_nmos spiceprefix=X w=12u l=0.13u ng=6 m=1}
T {series gate, three times its first width,} -1940 -326 0 0 0.13 0.13 {}
T {which had cost 6 degrees of phase margin} -1940 -317 0 0 0.13 0.13 {}
T {through its pole with the pair} -1940 -308 0 0 0.13 0.13 {}
T {input series gates, open while cal} -2040 -390 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} -2000 -100 0 0 {name=MSP2 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1}
T {pmos half, weak at 0.35 V but keeps the gate} -1940 -126 0 0 0.13 0.13 {}
T {symmetric} -1940 -117 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 1 {name=MSN1 model=sg13_lv_nmos spiceprefix=X w=12u l=0.13u ng=6 m=1}
T {series gate, matches XMSP1} 1940 -326 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 1 {name=MSN2 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1}
T {pmos half, matches XMSP2} 1940 -126 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2000 200 0 0 {name=MCP1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
T {shunt gate, carries no dc current} -1940 174 0 0 0.13 0.13 {}
T {input short to vcmi, closed while cal} -2040 110 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} -2000 400 0 0 {name=MCP2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
T {pmos half} -1940 374 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 1 {name=MCN1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
T {shunt gate, matches XMCP1} 1940 174 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 1 {name=MCN2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
T {pmos half} 1940 374 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -400 0 0 {name=M0 model=sg13_lv_pmos spiceprefix=X w=45u l=1u ng=6 m=1}
T {tail, gm/ID 10, 62 uA, six fingers of the} 40 -426 0 0 0.13 0.13 {}
T {bias diode} 40 -417 0 0 0.13 0.13 {}
T {tail} -60 -490 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=M1A model=sg13_lv_pmos spiceprefix=X w=90u l=1u ng=10 m=1}
T {inp half a, gm/ID 20, 15.7 uA, 90 um2 for} -340 -26 0 0 0.13 0.13 {}
T {flicker, offset, gain and ugf at slow_hot,} -340 -17 0 0 0.13 0.13 {}
T {ten fingers so it splits into two units of} -340 -8 0 0 0.13 0.13 {}
T {the common centroid} -340 1 0 0 0.13 0.13 {}
T {split input pair, n-well on the common source} -440 -90 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 0 0 0 {name=M1B model=sg13_lv_pmos spiceprefix=X w=90u l=1u ng=10 m=1}
T {inp half b, drives the foldp mirror, its} -740 -26 0 0 0.13 0.13 {}
T {noise is multiplied by the 3:1 ratio} -740 -17 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 1 {name=M2A model=sg13_lv_pmos spiceprefix=X w=90u l=1u ng=10 m=1}
T {inn half a, matches XM1A} 340 -26 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 1 {name=M2B model=sg13_lv_pmos spiceprefix=X w=90u l=1u ng=10 m=1}
T {inn half b, drives the foldn mirror} 740 -26 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 560 0 0 {name=M3B model=sg13_lv_nmos spiceprefix=X w=3u l=2u ng=1 m=1}
T {mirror diode, gm/ID 7.7, 15.4 uA, L 2 um for} -740 534 0 0 0.13 0.13 {}
T {flicker, pole estimated near 2.4 x ugf} -740 543 0 0 0.13 0.13 {}
T {cross-coupled 3:1 recycling mirrors} -840 470 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 560 0 0 {name=M3A model=sg13_lv_nmos spiceprefix=X w=9u l=2u ng=3 m=1}
T {recycling sink, 45 uA, three fingers of the} -1140 534 0 0 0.13 0.13 {}
T {diode, 0.29 V of vds against 0.24 V of vdsat} -1140 543 0 0 0.13 0.13 {}
T {at typical} -1140 552 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 560 0 1 {name=M4B model=sg13_lv_nmos spiceprefix=X w=3u l=2u ng=1 m=1}
T {mirror diode, matches XM3B} 740 534 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 560 0 1 {name=M4A model=sg13_lv_nmos spiceprefix=X w=9u l=2u ng=3 m=1}
T {recycling sink, matches XM3A} 1140 534 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -160 0 0 {name=M5P model=sg13_lv_nmos spiceprefix=X w=48u l=2u ng=6 m=1}
T {cascode, gm/ID 17, 29.5 uA, L 2 um for gain} -1140 -186 0 0 0.13 0.13 {}
T {at slow_hot, its gate on the folding node} -1140 -177 0 0 0.13 0.13 {}
T {costs about 7 degrees of margin} -1140 -168 0 0 0.13 0.13 {}
T {nmos cascodes} -1240 -250 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -160 0 1 {name=M5N model=sg13_lv_nmos spiceprefix=X w=48u l=2u ng=6 m=1}
T {cascode, matches XM5P} 1140 -186 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -480 0 0 {name=M6P model=sg13_lv_pmos spiceprefix=X w=32u l=0.5u ng=8 m=1}
T {cascode, gm/ID 14, 29.5 uA, wide for a low} -1140 -506 0 0 0.13 0.13 {}
T {vdsat so it and XM7P each keep 45 mV at 1.08} -1140 -497 0 0 0.13 0.13 {}
T {V 85 C} -1140 -488 0 0 0.13 0.13 {}
T {pmos cascodes and cmfb-controlled sources} -1240 -570 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -480 0 1 {name=M6N model=sg13_lv_pmos spiceprefix=X w=32u l=0.5u ng=8 m=1}
T {cascode, matches XM6P} 1140 -506 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -620 0 0 {name=M7P model=sg13_lv_pmos spiceprefix=X w=30u l=2u ng=6 m=1}
T {source, gm/ID 8.3, 29.5 uA, about 245 uS} -1140 -646 0 0 0.13 0.13 {}
T {under cmfb control, L 2 um for flicker} -1140 -637 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -620 0 1 {name=M7N model=sg13_lv_pmos spiceprefix=X w=30u l=2u ng=6 m=1}
T {source, matches XM7P} 1140 -646 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 300 0 0 {name=MO1 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
T {output reset gate} 40 274 0 0 0.13 0.13 {}
T {output short, closed while short} -60 210 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 500 0 1 {name=MO2 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
T {pmos half, both weak at 0.55 V so they are} -40 474 0 1 0.13 0.13 {}
T {used together} -40 483 0 1 0.13 0.13 {}
C {sg13g2_pr/cap_cmim.sym} -1600 440 0 0 {name=COP model=cap_cmim spiceprefix=X w=44u l=44u m=1}
T {2.9 pF, sets the ugf and the mirrors' share} -1540 414 0 0 0.13 0.13 {}
T {of flicker} -1540 423 0 0 0.13 0.13 {}
T {output capacitors with lead resistors} -1640 350 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1600 440 0 1 {name=CON model=cap_cmim spiceprefix=X w=44u l=44u m=1}
T {matches XCOP} 1540 414 0 1 0.13 0.13 {}
C {sg13g2_pr/rhigh.sym} -1600 300 0 0 {name=RLP model=rhigh spiceprefix=X body=vss w=4u l=3.6u m=1 b=0}
T {about 1.2 kohm, zero near 45 MHz adds 10 to} -1540 274 0 0 0.13 0.13 {}
T {13 degrees against the mirror and folding} -1540 283 0 0 0.13 0.13 {}
T {poles} -1540 292 0 0 0.13 0.13 {}
C {sg13g2_pr/rhigh.sym} 1600 300 0 1 {name=RLN model=rhigh spiceprefix=X body=vss w=4u l=3.6u m=1 b=0}
T {matches XRLP} 1540 274 0 1 0.13 0.13 {}
C {lab_pin.sym} -2100 -800 0 0 {name=l_rail_vdd lab=vdd}
C {lab_pin.sym} -2100 800 0 0 {name=l_rail_vss lab=vss}
C {lab_pin.sym} -1940 -200 0 1 {name=l1 lab=gp}
C {lab_pin.sym} -1940 300 0 1 {name=l2 lab=vcmi}
C {lab_pin.sym} 1940 -200 0 0 {name=l3 lab=gn}
C {lab_pin.sym} 1940 300 0 0 {name=l4 lab=vcmi}
C {lab_pin.sym} 40 400 0 1 {name=l5 lab=outn}
C {lab_pin.sym} -740 280 0 1 {name=l6 lab=mirp}
C {lab_pin.sym} 740 280 0 0 {name=l7 lab=mirn}
C {lab_wire.sym} -1180 -550 3 0 {name=l8 lab=topp}
C {lab_pin.sym} -1140 -320 0 1 {name=l9 lab=outp}
C {lab_pin.sym} -1140 200 0 1 {name=l10 lab=foldp}
C {lab_wire.sym} 1180 -550 3 0 {name=l11 lab=topn}
C {lab_pin.sym} 1140 -320 0 0 {name=l12 lab=outn}
C {lab_pin.sym} 1140 200 0 0 {name=l13 lab=foldn}
C {lab_wire.sym} -1600 370 3 0 {name=l14 lab=outpc}
C {lab_wire.sym} 1600 370 3 0 {name=l15 lab=outnc}
C {lab_pin.sym} -1940 -330 0 1 {name=l16 lab=inp}
C {lab_pin.sym} -2060 -300 0 0 {name=l17 lab=cal_b}
C {lab_pin.sym} -1940 -300 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -1940 -70 0 1 {name=l19 lab=inp}
C {lab_pin.sym} -2060 -100 0 0 {name=l20 lab=cal}
C {lab_pin.sym} -1940 -100 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1940 -330 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 2060 -300 0 1 {name=l23 lab=cal_b}
C {lab_pin.sym} 1940 -300 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 1940 -70 0 0 {name=l25 lab=inn}
C {lab_pin.sym} 2060 -100 0 1 {name=l26 lab=cal}
C {lab_pin.sym} 1940 -100 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} -1940 170 0 1 {name=l28 lab=gp}
C {lab_pin.sym} -2060 200 0 0 {name=l29 lab=cal}
C {lab_pin.sym} -1940 200 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -1940 430 0 1 {name=l31 lab=gp}
C {lab_pin.sym} -2060 400 0 0 {name=l32 lab=cal_b}
C {lab_pin.sym} -1940 400 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1940 170 0 0 {name=l34 lab=gn}
C {lab_pin.sym} 2060 200 0 1 {name=l35 lab=cal}
C {lab_pin.sym} 1940 200 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1940 430 0 0 {name=l37 lab=gn}
C {lab_pin.sym} 2060 400 0 1 {name=l38 lab=cal_b}
C {lab_pin.sym} 1940 400 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 40 -370 0 1 {name=l40 lab=tail}
C {lab_pin.sym} -80 -400 0 0 {name=l41 lab=vtail}
C {lab_pin.sym} 40 -400 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} -340 30 0 1 {name=l43 lab=foldn}
C {lab_pin.sym} -460 0 0 0 {name=l44 lab=gp}
C {lab_pin.sym} -340 -30 0 1 {name=l45 lab=tail}
C {lab_pin.sym} -340 0 0 1 {name=l46 lab=tail}
C {lab_pin.sym} -860 0 0 0 {name=l47 lab=gp}
C {lab_pin.sym} -740 -30 0 1 {name=l48 lab=tail}
C {lab_pin.sym} -740 0 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 340 30 0 0 {name=l50 lab=foldp}
C {lab_pin.sym} 460 0 0 1 {name=l51 lab=gn}
C {lab_pin.sym} 340 -30 0 0 {name=l52 lab=tail}
C {lab_pin.sym} 340 0 0 0 {name=l53 lab=tail}
C {lab_pin.sym} 860 0 0 1 {name=l54 lab=gn}
C {lab_pin.sym} 740 -30 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 740 0 0 0 {name=l56 lab=tail}
C {lab_pin.sym} -860 560 0 0 {name=l57 lab=mirp}
C {lab_pin.sym} -740 560 0 1 {name=l58 lab=vss}
C {lab_pin.sym} -1260 560 0 0 {name=l59 lab=mirp}
C {lab_pin.sym} -1140 560 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 860 560 0 1 {name=l61 lab=mirn}
C {lab_pin.sym} 740 560 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1260 560 0 1 {name=l63 lab=mirn}
C {lab_pin.sym} 1140 560 0 0 {name=l64 lab=vss}
C {lab_pin.sym} -1260 -160 0 0 {name=l65 lab=vbnc}
C {lab_pin.sym} -1140 -160 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1260 -160 0 1 {name=l67 lab=vbnc}
C {lab_pin.sym} 1140 -160 0 0 {name=l68 lab=vss}
C {lab_pin.sym} -1260 -480 0 0 {name=l69 lab=vbpc}
C {lab_pin.sym} -1140 -480 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1260 -480 0 1 {name=l71 lab=vbpc}
C {lab_pin.sym} 1140 -480 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} -1260 -620 0 0 {name=l73 lab=vcmfb}
C {lab_pin.sym} -1140 -620 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1260 -620 0 1 {name=l75 lab=vcmfb}
C {lab_pin.sym} 1140 -620 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 40 270 0 1 {name=l77 lab=outp}
C {lab_pin.sym} -80 300 0 0 {name=l78 lab=short}
C {lab_pin.sym} 40 300 0 1 {name=l79 lab=vss}
C {lab_pin.sym} -40 530 0 0 {name=l80 lab=outp}
C {lab_pin.sym} 80 500 0 1 {name=l81 lab=short_b}
C {lab_pin.sym} -40 500 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} -1560 270 0 1 {name=l83 lab=outp}
C {lab_pin.sym} 1560 270 0 0 {name=l84 lab=outn}
N 0 -800 0 -430 {}
N -780 800 -780 590 {}
N 780 800 780 590 {}
N -1180 -800 -1180 -650 {}
N -1180 800 -1180 590 {}
N 1180 -800 1180 -650 {}
N 1180 800 1180 590 {}
N -1600 800 -1600 470 {}
N 1600 800 1600 470 {}
N -2100 -800 -1180 -800 {}
N -1180 -800 0 -800 {}
N 0 -800 1180 -800 {}
N 1180 -800 2100 -800 {}
N -2100 800 -1600 800 {}
N -1600 800 -1180 800 {}
N -1180 800 -780 800 {}
N -780 800 780 800 {}
N 780 800 1180 800 {}
N 1180 800 1600 800 {}
N 1600 800 2100 800 {}
N -1980 -270 -1980 -200 {}
N -1980 -200 -1980 -130 {}
N -1980 -200 -1940 -200 {}
N -1980 230 -1980 300 {}
N -1980 300 -1980 370 {}
N -1980 300 -1940 300 {}
N 1980 -270 1980 -200 {}
N 1980 -200 1980 -130 {}
N 1980 -200 1940 -200 {}
N 1980 230 1980 300 {}
N 1980 300 1980 370 {}
N 1980 300 1940 300 {}
N 0 330 0 400 {}
N 0 400 0 470 {}
N 0 400 40 400 {}
N -780 30 -780 280 {}
N -780 280 -780 530 {}
N -780 280 -740 280 {}
N 780 30 780 280 {}
N 780 280 780 530 {}
N 780 280 740 280 {}
N -1180 -590 -1180 -550 {}
N -1180 -550 -1180 -510 {}
N -1180 -450 -1180 -320 {}
N -1180 -320 -1180 -190 {}
N -1180 -320 -1140 -320 {}
N -1180 -130 -1180 200 {}
N -1180 200 -1180 530 {}
N -1180 200 -1140 200 {}
N 1180 -590 1180 -550 {}
N 1180 -550 1180 -510 {}
N 1180 -450 1180 -320 {}
N 1180 -320 1180 -190 {}
N 1180 -320 1140 -320 {}
N 1180 -130 1180 200 {}
N 1180 200 1180 530 {}
N 1180 200 1140 200 {}
N -1600 330 -1600 370 {}
N -1600 370 -1600 410 {}
N 1600 330 1600 370 {}
N 1600 370 1600 410 {}
N -1980 -330 -1940 -330 {}
N -2020 -300 -2060 -300 {}
N -1980 -300 -1940 -300 {}
N -1980 -70 -1940 -70 {}
N -2020 -100 -2060 -100 {}
N -1980 -100 -1940 -100 {}
N 1980 -330 1940 -330 {}
N 2020 -300 2060 -300 {}
N 1980 -300 1940 -300 {}
N 1980 -70 1940 -70 {}
N 2020 -100 2060 -100 {}
N 1980 -100 1940 -100 {}
N -1980 170 -1940 170 {}
N -2020 200 -2060 200 {}
N -1980 200 -1940 200 {}
N -1980 430 -1940 430 {}
N -2020 400 -2060 400 {}
N -1980 400 -1940 400 {}
N 1980 170 1940 170 {}
N 2020 200 2060 200 {}
N 1980 200 1940 200 {}
N 1980 430 1940 430 {}
N 2020 400 2060 400 {}
N 1980 400 1940 400 {}
N 0 -370 40 -370 {}
N -40 -400 -80 -400 {}
N 0 -400 40 -400 {}
N -380 30 -340 30 {}
N -420 0 -460 0 {}
N -380 -30 -340 -30 {}
N -380 0 -340 0 {}
N -820 0 -860 0 {}
N -780 -30 -740 -30 {}
N -780 0 -740 0 {}
N 380 30 340 30 {}
N 420 0 460 0 {}
N 380 -30 340 -30 {}
N 380 0 340 0 {}
N 820 0 860 0 {}
N 780 -30 740 -30 {}
N 780 0 740 0 {}
N -820 560 -860 560 {}
N -780 560 -740 560 {}
N -1220 560 -1260 560 {}
N -1180 560 -1140 560 {}
N 820 560 860 560 {}
N 780 560 740 560 {}
N 1220 560 1260 560 {}
N 1180 560 1140 560 {}
N -1220 -160 -1260 -160 {}
N -1180 -160 -1140 -160 {}
N 1220 -160 1260 -160 {}
N 1180 -160 1140 -160 {}
N -1220 -480 -1260 -480 {}
N -1180 -480 -1140 -480 {}
N 1220 -480 1260 -480 {}
N 1180 -480 1140 -480 {}
N -1220 -620 -1260 -620 {}
N -1180 -620 -1140 -620 {}
N 1220 -620 1260 -620 {}
N 1180 -620 1140 -620 {}
N 0 270 40 270 {}
N -40 300 -80 300 {}
N 0 300 40 300 {}
N 0 530 -40 530 {}
N 40 500 80 500 {}
N 0 500 -40 500 {}
N -1600 270 -1560 270 {}
N 1600 270 1560 270 {}
C {iopin.sym} -2360 -740 0 1 {name=p1 lab=vdd}
C {iopin.sym} -2360 -700 0 1 {name=p2 lab=vss}
C {iopin.sym} -2360 -660 0 1 {name=p3 lab=inp}
C {iopin.sym} -2360 -620 0 1 {name=p4 lab=inn}
C {iopin.sym} -2360 -580 0 1 {name=p5 lab=outp}
C {iopin.sym} -2360 -540 0 1 {name=p6 lab=outn}
C {iopin.sym} -2360 -500 0 1 {name=p7 lab=foldp}
C {iopin.sym} -2360 -460 0 1 {name=p8 lab=foldn}
C {iopin.sym} -2360 -420 0 1 {name=p9 lab=vcmfb}
C {iopin.sym} -2360 -380 0 1 {name=p10 lab=vtail}
C {iopin.sym} -2360 -340 0 1 {name=p11 lab=vbpc}
C {iopin.sym} -2360 -300 0 1 {name=p12 lab=vbnc}
C {iopin.sym} -2360 -260 0 1 {name=p13 lab=vcmi}
C {iopin.sym} -2360 -220 0 1 {name=p14 lab=cal}
C {iopin.sym} -2360 -180 0 1 {name=p15 lab=cal_b}
C {iopin.sym} -2360 -140 0 1 {name=p16 lab=short}
C {iopin.sym} -2360 -100 0 1 {name=p17 lab=short_b}
T {generated by tools/schematic.py from cells/pontrim_ota.spice} -2360 -920 0 0 0.3 0.3 {}
