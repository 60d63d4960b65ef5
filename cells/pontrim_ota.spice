.subckt pontrim_ota vdd vss inp inn outp outn foldp foldn vcmfb vtail vbpc vbnc vcmi cal cal_b short short_b ms ms_b mx mx_b ds dx ts_b tx_b

* input modulator, whose four series gates are all open while cal
XMSP1 inp ms gp vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1 ; straight series gate, three times its first width, which had cost 6 degrees of phase margin through its pole with the pair
XMSP2 inp ms_b gp vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; pmos half, weak at 0.35 V but keeps the gate symmetric
XMSN1 inn ms gn vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1 ; straight series gate, matches XMSP1
XMSN2 inn ms_b gn vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; pmos half, matches XMSP2
XMXP1 inp mx gn vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1 ; crossed series gate, equal to the straight one so both states inject the same charge
XMXP2 inp mx_b gn vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; pmos half
XMXN1 inn mx gp vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1 ; crossed series gate
XMXN2 inn mx_b gp vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; pmos half

* input short to vcmi, closed while cal
XMCP1 gp cal vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; shunt gate, carries no dc current
XMCP2 gp cal_b vcmi vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; pmos half
XMCN1 gn cal vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; shunt gate, matches XMCP1
XMCN2 gn cal_b vcmi vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; pmos half

* tail
XM0 tail vtail vdd vdd sg13_lv_pmos w=90u l=2u ng=6 m=1 ; tail, gm/ID 9.5, 68 uA, six fingers of the bias diode, L 2 um so its current moves little with input common mode

* split input pair, n-well on the common source
XM1A foldn gp tail tail sg13_lv_pmos w=90u l=1u ng=10 m=1 ; inp half a, gm/ID 20, 15.7 uA, 90 um2 for flicker, offset, gain and ugf at slow_hot, ten fingers so it splits into two units of the common centroid
XM1B mirp gp tail tail sg13_lv_pmos w=90u l=1u ng=10 m=1 ; inp half b, drives the foldp mirror, its noise is multiplied by the 3:1 ratio
XM2A foldp gn tail tail sg13_lv_pmos w=90u l=1u ng=10 m=1 ; inn half a, matches XM1A
XM2B mirn gn tail tail sg13_lv_pmos w=90u l=1u ng=10 m=1 ; inn half b, drives the foldn mirror

* cross-coupled 3:1 recycling mirrors
XM3B mirp mirp vss vss sg13_lv_nmos w=5u l=1.8u ng=1 m=1 ; mirror diode, gm/ID 9.6, 16.8 uA, 0.40 V so XM1B keeps 0.33 V of vsd and the trim weight holds over input common mode, L 1.8 um for flicker
XM3A foldp mirp vss vss sg13_lv_nmos w=15u l=1.8u ng=3 m=1 ; recycling sink, 48 uA, three fingers of the diode, 0.29 V of vds against 0.19 V of vdsat at typical
XM4B mirn mirn vss vss sg13_lv_nmos w=5u l=1.8u ng=1 m=1 ; mirror diode, matches XM3B
XM4A foldn mirn vss vss sg13_lv_nmos w=15u l=1.8u ng=3 m=1 ; recycling sink, matches XM3A

* folding-node demodulator, between the folding nodes and the cascodes' sources
XMDP csp ds foldp vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; straight, about 250 ohm at ss 1.08 V, its 8 mV raises the folding node, 10 fF on a node of 300 fF
XMDN csn ds foldn vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; straight, matches XMDP
XMDXP csn dx foldp vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; crossed, equal to the straight switches for matched injection
XMDXN csp dx foldn vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; crossed

* nmos cascodes
XM5P outp vbnc csp vss sg13_lv_nmos w=48u l=2u ng=6 m=1 ; cascode, gm/ID 17, 29.5 uA, L 2 um for gain at slow_hot, its gate on the folding node costs about 7 degrees of margin
XM5N outn vbnc csn vss sg13_lv_nmos w=48u l=2u ng=6 m=1 ; cascode, matches XM5P

* pmos cascodes and cmfb-controlled sources
XM6P outp vbpc tsp vdd sg13_lv_pmos w=32u l=0.5u ng=8 m=1 ; cascode, gm/ID 14, 29.5 uA, wide for a low vdsat so it and XM7P each keep 45 mV at 1.08 V 85 C
XM6N outn vbpc tsn vdd sg13_lv_pmos w=32u l=0.5u ng=8 m=1 ; cascode, matches XM6P
XM7P topp vcmfb vdd vdd sg13_lv_pmos w=30u l=2u ng=6 m=1 ; source, gm/ID 8.3, 29.5 uA, about 245 uS under cmfb control, L 2 um for flicker
XM7N topn vcmfb vdd vdd sg13_lv_pmos w=30u l=2u ng=6 m=1 ; source, matches XM7P

* top-node chopper, between the sources and the pmos cascodes
XMTP tsp ts_b topp vdd sg13_lv_pmos w=24u l=0.13u ng=6 m=1 ; straight, about 220 ohm at ss 1.08 V, so 30 uA takes 7 mV of the source's 45 mV
XMTN tsn ts_b topn vdd sg13_lv_pmos w=24u l=0.13u ng=6 m=1 ; straight, matches XMTP
XMTXP tsn tx_b topp vdd sg13_lv_pmos w=24u l=0.13u ng=6 m=1 ; crossed, equal to the straight switches
XMTXN tsp tx_b topn vdd sg13_lv_pmos w=24u l=0.13u ng=6 m=1 ; crossed

* output short, closed while short
XMO1 outp short outn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; output reset gate
XMO2 outp short_b outn vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 ; pmos half, both weak at 0.55 V so they are used together

* output capacitors with lead resistors
XCOP outpc vss cap_cmim w=44u l=44u m=1 ; 2.9 pF, sets the ugf and the mirrors' share of flicker
XCON outnc vss cap_cmim w=44u l=44u m=1 ; matches XCOP
XRLP outp outpc vss rhigh w=4u l=3.6u m=1 b=0 ; about 1.2 kohm, zero near 45 MHz adds 10 to 13 degrees against the mirror and folding poles
XRLN outn outnc vss rhigh w=4u l=3.6u m=1 b=0 ; matches XRLP
.ends
