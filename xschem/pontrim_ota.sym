v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 520 60 520 {}
L 4 -60 -20 -60 520 {}
L 4 60 -20 60 520 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
B 5 -62.5 17.5 -57.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
B 5 -62.5 37.5 -57.5 42.5 {name=inp dir=inout}
L 4 -80 40 -60 40 {}
T {inp} -55 34 0 0 0.2 0.2 {}
B 5 -62.5 57.5 -57.5 62.5 {name=inn dir=inout}
L 4 -80 60 -60 60 {}
T {inn} -55 54 0 0 0.2 0.2 {}
B 5 -62.5 77.5 -57.5 82.5 {name=outp dir=inout}
L 4 -80 80 -60 80 {}
T {outp} -55 74 0 0 0.2 0.2 {}
B 5 -62.5 97.5 -57.5 102.5 {name=outn dir=inout}
L 4 -80 100 -60 100 {}
T {outn} -55 94 0 0 0.2 0.2 {}
B 5 -62.5 117.5 -57.5 122.5 {name=foldp dir=inout}
L 4 -80 120 -60 120 {}
T {foldp} -55 114 0 0 0.2 0.2 {}
B 5 -62.5 137.5 -57.5 142.5 {name=foldn dir=inout}
L 4 -80 140 -60 140 {}
T {foldn} -55 134 0 0 0.2 0.2 {}
B 5 -62.5 157.5 -57.5 162.5 {name=vcmfb dir=inout}
L 4 -80 160 -60 160 {}
T {vcmfb} -55 154 0 0 0.2 0.2 {}
B 5 -62.5 177.5 -57.5 182.5 {name=vtail dir=inout}
L 4 -80 180 -60 180 {}
T {vtail} -55 174 0 0 0.2 0.2 {}
B 5 -62.5 197.5 -57.5 202.5 {name=vbpc dir=inout}
L 4 -80 200 -60 200 {}
T {vbpc} -55 194 0 0 0.2 0.2 {}
B 5 -62.5 217.5 -57.5 222.5 {name=vbnc dir=inout}
L 4 -80 220 -60 220 {}
T {vbnc} -55 214 0 0 0.2 0.2 {}
B 5 -62.5 237.5 -57.5 242.5 {name=vcmi dir=inout}
L 4 -80 240 -60 240 {}
T {vcmi} -55 234 0 0 0.2 0.2 {}
B 5 -62.5 257.5 -57.5 262.5 {name=cal dir=inout}
L 4 -80 260 -60 260 {}
T {cal} -55 254 0 0 0.2 0.2 {}
B 5 -62.5 277.5 -57.5 282.5 {name=cal_b dir=inout}
L 4 -80 280 -60 280 {}
T {cal_b} -55 274 0 0 0.2 0.2 {}
B 5 -62.5 297.5 -57.5 302.5 {name=short dir=inout}
L 4 -80 300 -60 300 {}
T {short} -55 294 0 0 0.2 0.2 {}
B 5 -62.5 317.5 -57.5 322.5 {name=short_b dir=inout}
L 4 -80 320 -60 320 {}
T {short_b} -55 314 0 0 0.2 0.2 {}
B 5 -62.5 337.5 -57.5 342.5 {name=ms dir=inout}
L 4 -80 340 -60 340 {}
T {ms} -55 334 0 0 0.2 0.2 {}
B 5 -62.5 357.5 -57.5 362.5 {name=ms_b dir=inout}
L 4 -80 360 -60 360 {}
T {ms_b} -55 354 0 0 0.2 0.2 {}
B 5 -62.5 377.5 -57.5 382.5 {name=mx dir=inout}
L 4 -80 380 -60 380 {}
T {mx} -55 374 0 0 0.2 0.2 {}
B 5 -62.5 397.5 -57.5 402.5 {name=mx_b dir=inout}
L 4 -80 400 -60 400 {}
T {mx_b} -55 394 0 0 0.2 0.2 {}
B 5 -62.5 417.5 -57.5 422.5 {name=ds dir=inout}
L 4 -80 420 -60 420 {}
T {ds} -55 414 0 0 0.2 0.2 {}
B 5 -62.5 437.5 -57.5 442.5 {name=dx dir=inout}
L 4 -80 440 -60 440 {}
T {dx} -55 434 0 0 0.2 0.2 {}
B 5 -62.5 457.5 -57.5 462.5 {name=ts_b dir=inout}
L 4 -80 460 -60 460 {}
T {ts_b} -55 454 0 0 0.2 0.2 {}
B 5 -62.5 477.5 -57.5 482.5 {name=tx_b dir=inout}
L 4 -80 480 -60 480 {}
T {tx_b} -55 474 0 0 0.2 0.2 {}
T {@symname} -50 525 0 0 0.25 0.25 {}
T {@name} -50 -40 0 0 0.25 0.25 {}
