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
L 4 -60 280 60 280 {}
L 4 -60 -20 -60 280 {}
L 4 60 -20 60 280 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
B 5 -62.5 17.5 -57.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
B 5 -62.5 37.5 -57.5 42.5 {name=phase dir=inout}
L 4 -80 40 -60 40 {}
T {phase} -55 34 0 0 0.2 0.2 {}
B 5 -62.5 57.5 -57.5 62.5 {name=phase_b dir=inout}
L 4 -80 60 -60 60 {}
T {phase_b} -55 54 0 0 0.2 0.2 {}
B 5 -62.5 77.5 -57.5 82.5 {name=cal dir=inout}
L 4 -80 80 -60 80 {}
T {cal} -55 74 0 0 0.2 0.2 {}
B 5 -62.5 97.5 -57.5 102.5 {name=ms dir=inout}
L 4 -80 100 -60 100 {}
T {ms} -55 94 0 0 0.2 0.2 {}
B 5 -62.5 117.5 -57.5 122.5 {name=ms_b dir=inout}
L 4 -80 120 -60 120 {}
T {ms_b} -55 114 0 0 0.2 0.2 {}
B 5 -62.5 137.5 -57.5 142.5 {name=mx dir=inout}
L 4 -80 140 -60 140 {}
T {mx} -55 134 0 0 0.2 0.2 {}
B 5 -62.5 157.5 -57.5 162.5 {name=mx_b dir=inout}
L 4 -80 160 -60 160 {}
T {mx_b} -55 154 0 0 0.2 0.2 {}
B 5 -62.5 177.5 -57.5 182.5 {name=ds dir=inout}
L 4 -80 180 -60 180 {}
T {ds} -55 174 0 0 0.2 0.2 {}
B 5 -62.5 197.5 -57.5 202.5 {name=dx dir=inout}
L 4 -80 200 -60 200 {}
T {dx} -55 194 0 0 0.2 0.2 {}
B 5 -62.5 217.5 -57.5 222.5 {name=ts_b dir=inout}
L 4 -80 220 -60 220 {}
T {ts_b} -55 214 0 0 0.2 0.2 {}
B 5 -62.5 237.5 -57.5 242.5 {name=tx_b dir=inout}
L 4 -80 240 -60 240 {}
T {tx_b} -55 234 0 0 0.2 0.2 {}
T {@symname} -50 285 0 0 0.25 0.25 {}
T {@name} -50 -40 0 0 0.25 0.25 {}
