v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2000 -300 0 0 {name=MSP1 model=sg13_lv_nmos spiceprefix=X w=12u l=0.13u ng=6 m=1}
T {straight series gate, three times its first} -1940 -326 0 0 0.13 0.13 {}
T {width, which had cost 6 degrees of phase} -1940 -317 0 0 0.13 0.13 {}
T {margin through its pole with the pair} -1940 -308 0 0 0.13 0.13 {}
T {input modulator, whose four series gates are all open while cal} -2040 -390 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} -2000 -100 0 0 {name=MSP2 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1}
T {pmos half, weak at 0.35 V but keeps the gate} -1940 -126 0 0 0.13 0.13 {}
T {symmetric} -1940 -117 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 1 {name=MSN1 model=sg13_lv_nmos spiceprefix=X w=12u l=0.13u ng=6 m=1}
T {straight series gate, matches XMSP1} 1940 -326 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 1 {name=MSN2 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1}
T {pmos half, matches XMSP2} 1940 -126 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2400 -300 0 0 {name=MXP1 model=sg13_lv_nmos spiceprefix=X w=12u l=0.13u ng=6 m=1}
T {crossed series gate, equal to the straight} -2340 -326 0 0 0.13 0.13 {}
T {one so both states inject the same charge} -2340 -317 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2400 -100 0 0 {name=MXP2 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1}
T {pmos half} -2340 -126 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -300 0 1 {name=MXN1 model=sg13_lv_nmos spiceprefix=X w=12u l=0.13u ng=6 m=1}
T {crossed series gate} 2340 -326 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 1 {name=MXN2 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1}
T {pmos half} 2340 -126 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2000 200 0 0 {name=MCP1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
T {shunt gate, carries no dc current} -1940 174 0 0 0.13 0.13 {}
T {input short to vcmi, closed while cal} -2040 110 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} -2000 400 0 0 {name=MCP2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
T {pmos half} -1940 374 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 1 {name=MCN1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
T {shunt gate, matches XMCP1} 1940 174 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 1 {name=MCN2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
T {pmos half} 1940 374 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -400 0 0 {name=M0 model=sg13_lv_pmos spiceprefix=X w=90u l=2u ng=6 m=1}
T {tail, gm/ID 9.5, 68 uA, six fingers of the} 40 -426 0 0 0.13 0.13 {}
T {bias diode, L 2 um so its current moves} 40 -417 0 0 0.13 0.13 {}
T {little with input common mode} 40 -408 0 0 0.13 0.13 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} -800 560 0 0 {name=M3B model=sg13_lv_nmos spiceprefix=X w=5u l=1.8u ng=1 m=1}
T {mirror diode, gm/ID 9.6, 16.8 uA, 0.40 V so} -740 534 0 0 0.13 0.13 {}
T {XM1B keeps 0.33 V of vsd and the trim weight} -740 543 0 0 0.13 0.13 {}
T {holds over input common mode, L 1.8 um for} -740 552 0 0 0.13 0.13 {}
T {flicker} -740 561 0 0 0.13 0.13 {}
T {cross-coupled 3:1 recycling mirrors} -840 470 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 560 0 0 {name=M3A model=sg13_lv_nmos spiceprefix=X w=15u l=1.8u ng=3 m=1}
T {recycling sink, 48 uA, three fingers of the} -1140 534 0 0 0.13 0.13 {}
T {diode, 0.29 V of vds against 0.19 V of vdsat} -1140 543 0 0 0.13 0.13 {}
T {at typical} -1140 552 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 560 0 1 {name=M4B model=sg13_lv_nmos spiceprefix=X w=5u l=1.8u ng=1 m=1}
T {mirror diode, matches XM3B} 740 534 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 560 0 1 {name=M4A model=sg13_lv_nmos spiceprefix=X w=15u l=1.8u ng=3 m=1}
T {recycling sink, matches XM3A} 1140 534 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -60 0 0 {name=MDP model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=4 m=1}
T {straight, about 250 ohm at ss 1.08 V, its 8} -1140 -86 0 0 0.13 0.13 {}
T {mV raises the folding node, 10 fF on a node} -1140 -77 0 0 0.13 0.13 {}
T {of 300 fF} -1140 -68 0 0 0.13 0.13 {}
T {folding-node demodulator, between the folding nodes and the cascodes' sources} -1240 -150 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -60 0 1 {name=MDN model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=4 m=1}
T {straight, matches XMDP} 1140 -86 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -60 0 0 {name=MDXP model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=4 m=1}
T {crossed, equal to the straight switches for} -940 -86 0 0 0.13 0.13 {}
T {matched injection} -940 -77 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -60 0 1 {name=MDXN model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=4 m=1}
T {crossed} 940 -86 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -160 0 0 {name=M5P model=sg13_lv_nmos spiceprefix=X w=48u l=2u ng=6 m=1}
T {cascode, gm/ID 17, 29.5 uA, L 2 um for gain} -1140 -186 0 0 0.13 0.13 {}
T {at slow_hot, its gate on the folding node} -1140 -177 0 0 0.13 0.13 {}
T {costs about 7 degrees of margin} -1140 -168 0 0 0.13 0.13 {}
T {nmos cascodes} -1240 -250 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -160 0 1 {name=M5N model=sg13_lv_nmos spiceprefix=X w=48u l=2u ng=6 m=1}
T {cascode, matches XM5P} 1140 -186 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -500 0 0 {name=M6P model=sg13_lv_pmos spiceprefix=X w=32u l=0.5u ng=8 m=1}
T {cascode, gm/ID 14, 29.5 uA, wide for a low} -1140 -526 0 0 0.13 0.13 {}
T {vdsat so it and XM7P each keep 45 mV at 1.08} -1140 -517 0 0 0.13 0.13 {}
T {V 85 C} -1140 -508 0 0 0.13 0.13 {}
T {pmos cascodes and cmfb-controlled sources} -1240 -590 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 1 {name=M6N model=sg13_lv_pmos spiceprefix=X w=32u l=0.5u ng=8 m=1}
T {cascode, matches XM6P} 1140 -526 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -700 0 0 {name=M7P model=sg13_lv_pmos spiceprefix=X w=30u l=2u ng=6 m=1}
T {source, gm/ID 8.3, 29.5 uA, about 245 uS} -1140 -726 0 0 0.13 0.13 {}
T {under cmfb control, L 2 um for flicker} -1140 -717 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -700 0 1 {name=M7N model=sg13_lv_pmos spiceprefix=X w=30u l=2u ng=6 m=1}
T {source, matches XM7P} 1140 -726 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -600 0 0 {name=MTP model=sg13_lv_pmos spiceprefix=X w=24u l=0.13u ng=6 m=1}
T {straight, about 220 ohm at ss 1.08 V, so 30} -1140 -626 0 0 0.13 0.13 {}
T {uA takes 7 mV of the source's 45 mV} -1140 -617 0 0 0.13 0.13 {}
T {top-node chopper, between the sources and the pmos cascodes} -1240 -690 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 1 {name=MTN model=sg13_lv_pmos spiceprefix=X w=24u l=0.13u ng=6 m=1}
T {straight, matches XMTP} 1140 -626 0 1 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -600 0 0 {name=MTXP model=sg13_lv_pmos spiceprefix=X w=24u l=0.13u ng=6 m=1}
T {crossed, equal to the straight switches} -940 -626 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 1 {name=MTXN model=sg13_lv_pmos spiceprefix=X w=24u l=0.13u ng=6 m=1}
T {crossed} 940 -626 0 1 0.13 0.13 {}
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
C {lab_pin.sym} -2500 -800 0 0 {name=l_rail_vdd lab=vdd}
C {lab_pin.sym} -2500 800 0 0 {name=l_rail_vss lab=vss}
C {lab_pin.sym} -1940 -200 0 1 {name=l1 lab=gp}
C {lab_pin.sym} -1940 300 0 1 {name=l2 lab=vcmi}
C {lab_pin.sym} 1940 -200 0 0 {name=l3 lab=gn}
C {lab_pin.sym} 1940 300 0 0 {name=l4 lab=vcmi}
C {lab_pin.sym} -2340 -200 0 1 {name=l5 lab=gn}
C {lab_pin.sym} 2340 -200 0 0 {name=l6 lab=gp}
C {lab_pin.sym} 40 400 0 1 {name=l7 lab=outn}
C {lab_pin.sym} -740 280 0 1 {name=l8 lab=mirp}
C {lab_pin.sym} 740 280 0 0 {name=l9 lab=mirn}
C {lab_pin.sym} -1140 -650 0 1 {name=l10 lab=topp}
C {lab_pin.sym} -1140 -550 0 1 {name=l11 lab=tsp}
C {lab_pin.sym} -1140 -330 0 1 {name=l12 lab=outp}
C {lab_pin.sym} -1140 -110 0 1 {name=l13 lab=csp}
C {lab_pin.sym} -1140 250 0 1 {name=l14 lab=foldp}
C {lab_pin.sym} 1140 -650 0 0 {name=l15 lab=topn}
C {lab_pin.sym} 1140 -550 0 0 {name=l16 lab=tsn}
C {lab_pin.sym} 1140 -330 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 1140 -110 0 0 {name=l18 lab=csn}
C {lab_pin.sym} 1140 250 0 0 {name=l19 lab=foldn}
C {lab_wire.sym} -1600 370 3 0 {name=l20 lab=outpc}
C {lab_wire.sym} 1600 370 3 0 {name=l21 lab=outnc}
C {lab_pin.sym} -1940 -330 0 1 {name=l22 lab=inp}
C {lab_pin.sym} -2060 -300 0 0 {name=l23 lab=ms}
C {lab_pin.sym} -1940 -300 0 1 {name=l24 lab=vss}
C {lab_pin.sym} -1940 -70 0 1 {name=l25 lab=inp}
C {lab_pin.sym} -2060 -100 0 0 {name=l26 lab=ms_b}
C {lab_pin.sym} -1940 -100 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1940 -330 0 0 {name=l28 lab=inn}
C {lab_pin.sym} 2060 -300 0 1 {name=l29 lab=ms}
C {lab_pin.sym} 1940 -300 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1940 -70 0 0 {name=l31 lab=inn}
C {lab_pin.sym} 2060 -100 0 1 {name=l32 lab=ms_b}
C {lab_pin.sym} 1940 -100 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -2340 -330 0 1 {name=l34 lab=inp}
C {lab_pin.sym} -2460 -300 0 0 {name=l35 lab=mx}
C {lab_pin.sym} -2340 -300 0 1 {name=l36 lab=vss}
C {lab_pin.sym} -2340 -70 0 1 {name=l37 lab=inp}
C {lab_pin.sym} -2460 -100 0 0 {name=l38 lab=mx_b}
C {lab_pin.sym} -2340 -100 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 2340 -330 0 0 {name=l40 lab=inn}
C {lab_pin.sym} 2460 -300 0 1 {name=l41 lab=mx}
C {lab_pin.sym} 2340 -300 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 2340 -70 0 0 {name=l43 lab=inn}
C {lab_pin.sym} 2460 -100 0 1 {name=l44 lab=mx_b}
C {lab_pin.sym} 2340 -100 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -1940 170 0 1 {name=l46 lab=gp}
C {lab_pin.sym} -2060 200 0 0 {name=l47 lab=cal}
C {lab_pin.sym} -1940 200 0 1 {name=l48 lab=vss}
C {lab_pin.sym} -1940 430 0 1 {name=l49 lab=gp}
C {lab_pin.sym} -2060 400 0 0 {name=l50 lab=cal_b}
C {lab_pin.sym} -1940 400 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1940 170 0 0 {name=l52 lab=gn}
C {lab_pin.sym} 2060 200 0 1 {name=l53 lab=cal}
C {lab_pin.sym} 1940 200 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1940 430 0 0 {name=l55 lab=gn}
C {lab_pin.sym} 2060 400 0 1 {name=l56 lab=cal_b}
C {lab_pin.sym} 1940 400 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 40 -370 0 1 {name=l58 lab=tail}
C {lab_pin.sym} -80 -400 0 0 {name=l59 lab=vtail}
C {lab_pin.sym} 40 -400 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} -340 30 0 1 {name=l61 lab=foldn}
C {lab_pin.sym} -460 0 0 0 {name=l62 lab=gp}
C {lab_pin.sym} -340 -30 0 1 {name=l63 lab=tail}
C {lab_pin.sym} -340 0 0 1 {name=l64 lab=tail}
C {lab_pin.sym} -860 0 0 0 {name=l65 lab=gp}
C {lab_pin.sym} -740 -30 0 1 {name=l66 lab=tail}
C {lab_pin.sym} -740 0 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 340 30 0 0 {name=l68 lab=foldp}
C {lab_pin.sym} 460 0 0 1 {name=l69 lab=gn}
C {lab_pin.sym} 340 -30 0 0 {name=l70 lab=tail}
C {lab_pin.sym} 340 0 0 0 {name=l71 lab=tail}
C {lab_pin.sym} 860 0 0 1 {name=l72 lab=gn}
C {lab_pin.sym} 740 -30 0 0 {name=l73 lab=tail}
C {lab_pin.sym} 740 0 0 0 {name=l74 lab=tail}
C {lab_pin.sym} -860 560 0 0 {name=l75 lab=mirp}
C {lab_pin.sym} -740 560 0 1 {name=l76 lab=vss}
C {lab_pin.sym} -1260 560 0 0 {name=l77 lab=mirp}
C {lab_pin.sym} -1140 560 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 860 560 0 1 {name=l79 lab=mirn}
C {lab_pin.sym} 740 560 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1260 560 0 1 {name=l81 lab=mirn}
C {lab_pin.sym} 1140 560 0 0 {name=l82 lab=vss}
C {lab_pin.sym} -1260 -60 0 0 {name=l83 lab=ds}
C {lab_pin.sym} -1140 -60 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1260 -60 0 1 {name=l85 lab=ds}
C {lab_pin.sym} 1140 -60 0 0 {name=l86 lab=vss}
C {lab_pin.sym} -940 -90 0 1 {name=l87 lab=csn}
C {lab_pin.sym} -1060 -60 0 0 {name=l88 lab=dx}
C {lab_pin.sym} -940 -30 0 1 {name=l89 lab=foldp}
C {lab_pin.sym} -940 -60 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 940 -90 0 0 {name=l91 lab=csp}
C {lab_pin.sym} 1060 -60 0 1 {name=l92 lab=dx}
C {lab_pin.sym} 940 -30 0 0 {name=l93 lab=foldn}
C {lab_pin.sym} 940 -60 0 0 {name=l94 lab=vss}
C {lab_pin.sym} -1260 -160 0 0 {name=l95 lab=vbnc}
C {lab_pin.sym} -1140 -160 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1260 -160 0 1 {name=l97 lab=vbnc}
C {lab_pin.sym} 1140 -160 0 0 {name=l98 lab=vss}
C {lab_pin.sym} -1260 -500 0 0 {name=l99 lab=vbpc}
C {lab_pin.sym} -1140 -500 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 1260 -500 0 1 {name=l101 lab=vbpc}
C {lab_pin.sym} 1140 -500 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} -1260 -700 0 0 {name=l103 lab=vcmfb}
C {lab_pin.sym} -1140 -700 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 1260 -700 0 1 {name=l105 lab=vcmfb}
C {lab_pin.sym} 1140 -700 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} -1260 -600 0 0 {name=l107 lab=ts_b}
C {lab_pin.sym} -1140 -600 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 1260 -600 0 1 {name=l109 lab=ts_b}
C {lab_pin.sym} 1140 -600 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} -940 -570 0 1 {name=l111 lab=tsn}
C {lab_pin.sym} -1060 -600 0 0 {name=l112 lab=tx_b}
C {lab_pin.sym} -940 -630 0 1 {name=l113 lab=topp}
C {lab_pin.sym} -940 -600 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 940 -570 0 0 {name=l115 lab=tsp}
C {lab_pin.sym} 1060 -600 0 1 {name=l116 lab=tx_b}
C {lab_pin.sym} 940 -630 0 0 {name=l117 lab=topn}
C {lab_pin.sym} 940 -600 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 40 270 0 1 {name=l119 lab=outp}
C {lab_pin.sym} -80 300 0 0 {name=l120 lab=short}
C {lab_pin.sym} 40 300 0 1 {name=l121 lab=vss}
C {lab_pin.sym} -40 530 0 0 {name=l122 lab=outp}
C {lab_pin.sym} 80 500 0 1 {name=l123 lab=short_b}
C {lab_pin.sym} -40 500 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} -1560 270 0 1 {name=l125 lab=outp}
C {lab_pin.sym} 1560 270 0 0 {name=l126 lab=outn}
N 0 -800 0 -430 {}
N -780 800 -780 590 {}
N 780 800 780 590 {}
N -1180 -800 -1180 -730 {}
N -1180 800 -1180 590 {}
N 1180 -800 1180 -730 {}
N 1180 800 1180 590 {}
N -1600 800 -1600 470 {}
N 1600 800 1600 470 {}
N -2500 -800 -1180 -800 {}
N -1180 -800 0 -800 {}
N 0 -800 1180 -800 {}
N 1180 -800 2500 -800 {}
N -2500 800 -1600 800 {}
N -1600 800 -1180 800 {}
N -1180 800 -780 800 {}
N -780 800 780 800 {}
N 780 800 1180 800 {}
N 1180 800 1600 800 {}
N 1600 800 2500 800 {}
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
N -2380 -270 -2380 -200 {}
N -2380 -200 -2380 -130 {}
N -2380 -200 -2340 -200 {}
N 2380 -270 2380 -200 {}
N 2380 -200 2380 -130 {}
N 2380 -200 2340 -200 {}
N 0 330 0 400 {}
N 0 400 0 470 {}
N 0 400 40 400 {}
N -780 30 -780 280 {}
N -780 280 -780 530 {}
N -780 280 -740 280 {}
N 780 30 780 280 {}
N 780 280 780 530 {}
N 780 280 740 280 {}
N -1180 -670 -1180 -650 {}
N -1180 -650 -1180 -630 {}
N -1180 -650 -1140 -650 {}
N -1180 -570 -1180 -550 {}
N -1180 -550 -1180 -530 {}
N -1180 -550 -1140 -550 {}
N -1180 -470 -1180 -330 {}
N -1180 -330 -1180 -190 {}
N -1180 -330 -1140 -330 {}
N -1180 -130 -1180 -110 {}
N -1180 -110 -1180 -90 {}
N -1180 -110 -1140 -110 {}
N -1180 -30 -1180 250 {}
N -1180 250 -1180 530 {}
N -1180 250 -1140 250 {}
N 1180 -670 1180 -650 {}
N 1180 -650 1180 -630 {}
N 1180 -650 1140 -650 {}
N 1180 -570 1180 -550 {}
N 1180 -550 1180 -530 {}
N 1180 -550 1140 -550 {}
N 1180 -470 1180 -330 {}
N 1180 -330 1180 -190 {}
N 1180 -330 1140 -330 {}
N 1180 -130 1180 -110 {}
N 1180 -110 1180 -90 {}
N 1180 -110 1140 -110 {}
N 1180 -30 1180 250 {}
N 1180 250 1180 530 {}
N 1180 250 1140 250 {}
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
N -2380 -330 -2340 -330 {}
N -2420 -300 -2460 -300 {}
N -2380 -300 -2340 -300 {}
N -2380 -70 -2340 -70 {}
N -2420 -100 -2460 -100 {}
N -2380 -100 -2340 -100 {}
N 2380 -330 2340 -330 {}
N 2420 -300 2460 -300 {}
N 2380 -300 2340 -300 {}
N 2380 -70 2340 -70 {}
N 2420 -100 2460 -100 {}
N 2380 -100 2340 -100 {}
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
N -1220 -60 -1260 -60 {}
N -1180 -60 -1140 -60 {}
N 1220 -60 1260 -60 {}
N 1180 -60 1140 -60 {}
N -980 -90 -940 -90 {}
N -1020 -60 -1060 -60 {}
N -980 -30 -940 -30 {}
N -980 -60 -940 -60 {}
N 980 -90 940 -90 {}
N 1020 -60 1060 -60 {}
N 980 -30 940 -30 {}
N 980 -60 940 -60 {}
N -1220 -160 -1260 -160 {}
N -1180 -160 -1140 -160 {}
N 1220 -160 1260 -160 {}
N 1180 -160 1140 -160 {}
N -1220 -500 -1260 -500 {}
N -1180 -500 -1140 -500 {}
N 1220 -500 1260 -500 {}
N 1180 -500 1140 -500 {}
N -1220 -700 -1260 -700 {}
N -1180 -700 -1140 -700 {}
N 1220 -700 1260 -700 {}
N 1180 -700 1140 -700 {}
N -1220 -600 -1260 -600 {}
N -1180 -600 -1140 -600 {}
N 1220 -600 1260 -600 {}
N 1180 -600 1140 -600 {}
N -980 -570 -940 -570 {}
N -1020 -600 -1060 -600 {}
N -980 -630 -940 -630 {}
N -980 -600 -940 -600 {}
N 980 -570 940 -570 {}
N 1020 -600 1060 -600 {}
N 980 -630 940 -630 {}
N 980 -600 940 -600 {}
N 0 270 40 270 {}
N -40 300 -80 300 {}
N 0 300 40 300 {}
N 0 530 -40 530 {}
N 40 500 80 500 {}
N 0 500 -40 500 {}
N -1600 270 -1560 270 {}
N 1600 270 1560 270 {}
C {iopin.sym} -2760 -740 0 1 {name=p1 lab=vdd}
C {iopin.sym} -2760 -700 0 1 {name=p2 lab=vss}
C {iopin.sym} -2760 -660 0 1 {name=p3 lab=inp}
C {iopin.sym} -2760 -620 0 1 {name=p4 lab=inn}
C {iopin.sym} -2760 -580 0 1 {name=p5 lab=outp}
C {iopin.sym} -2760 -540 0 1 {name=p6 lab=outn}
C {iopin.sym} -2760 -500 0 1 {name=p7 lab=foldp}
C {iopin.sym} -2760 -460 0 1 {name=p8 lab=foldn}
C {iopin.sym} -2760 -420 0 1 {name=p9 lab=vcmfb}
C {iopin.sym} -2760 -380 0 1 {name=p10 lab=vtail}
C {iopin.sym} -2760 -340 0 1 {name=p11 lab=vbpc}
C {iopin.sym} -2760 -300 0 1 {name=p12 lab=vbnc}
C {iopin.sym} -2760 -260 0 1 {name=p13 lab=vcmi}
C {iopin.sym} -2760 -220 0 1 {name=p14 lab=cal}
C {iopin.sym} -2760 -180 0 1 {name=p15 lab=cal_b}
C {iopin.sym} -2760 -140 0 1 {name=p16 lab=short}
C {iopin.sym} -2760 -100 0 1 {name=p17 lab=short_b}
C {iopin.sym} -2760 -60 0 1 {name=p18 lab=ms}
C {iopin.sym} -2760 -20 0 1 {name=p19 lab=ms_b}
C {iopin.sym} -2760 20 0 1 {name=p20 lab=mx}
C {iopin.sym} -2760 60 0 1 {name=p21 lab=mx_b}
C {iopin.sym} -2760 100 0 1 {name=p22 lab=ds}
C {iopin.sym} -2760 140 0 1 {name=p23 lab=dx}
C {iopin.sym} -2760 180 0 1 {name=p24 lab=ts_b}
C {iopin.sym} -2760 220 0 1 {name=p25 lab=tx_b}
T {generated by tools/schematic.py from cells/pontrim_ota.spice} -2760 -920 0 0 0.3 0.3 {}
