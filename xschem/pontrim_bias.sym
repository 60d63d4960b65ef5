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
L 4 -60 220 60 220 {}
L 4 -60 -20 -60 220 {}
L 4 60 -20 60 220 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
B 5 -62.5 17.5 -57.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
B 5 -62.5 37.5 -57.5 42.5 {name=iref dir=inout}
L 4 -80 40 -60 40 {}
T {iref} -55 34 0 0 0.2 0.2 {}
B 5 -62.5 57.5 -57.5 62.5 {name=vcmref dir=inout}
L 4 -80 60 -60 60 {}
T {vcmref} -55 54 0 0 0.2 0.2 {}
B 5 -62.5 77.5 -57.5 82.5 {name=vtail dir=inout}
L 4 -80 80 -60 80 {}
T {vtail} -55 74 0 0 0.2 0.2 {}
B 5 -62.5 97.5 -57.5 102.5 {name=vbpc dir=inout}
L 4 -80 100 -60 100 {}
T {vbpc} -55 94 0 0 0.2 0.2 {}
B 5 -62.5 117.5 -57.5 122.5 {name=vbnc dir=inout}
L 4 -80 120 -60 120 {}
T {vbnc} -55 114 0 0 0.2 0.2 {}
B 5 -62.5 137.5 -57.5 142.5 {name=vtailref dir=inout}
L 4 -80 140 -60 140 {}
T {vtailref} -55 134 0 0 0.2 0.2 {}
B 5 -62.5 157.5 -57.5 162.5 {name=vcmi dir=inout}
L 4 -80 160 -60 160 {}
T {vcmi} -55 154 0 0 0.2 0.2 {}
B 5 -62.5 177.5 -57.5 182.5 {name=ibias_dac dir=inout}
L 4 -80 180 -60 180 {}
T {ibias_dac} -55 174 0 0 0.2 0.2 {}
T {@symname} -50 225 0 0 0.25 0.25 {}
T {@name} -50 -40 0 0 0.25 0.25 {}
