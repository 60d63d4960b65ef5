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
L 4 -60 140 60 140 {}
L 4 -60 -20 -60 140 {}
L 4 60 -20 60 140 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
B 5 -62.5 17.5 -57.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
B 5 -62.5 37.5 -57.5 42.5 {name=vcmfb dir=inout}
L 4 -80 40 -60 40 {}
T {vcmfb} -55 34 0 0 0.2 0.2 {}
B 5 -62.5 57.5 -57.5 62.5 {name=fb dir=inout}
L 4 -80 60 -60 60 {}
T {fb} -55 54 0 0 0.2 0.2 {}
B 5 -62.5 77.5 -57.5 82.5 {name=vb dir=inout}
L 4 -80 80 -60 80 {}
T {vb} -55 74 0 0 0.2 0.2 {}
B 5 -62.5 97.5 -57.5 102.5 {name=vtail dir=inout}
L 4 -80 100 -60 100 {}
T {vtail} -55 94 0 0 0.2 0.2 {}
T {@symname} -50 145 0 0 0.25 0.25 {}
T {@name} -50 -40 0 0 0.25 0.25 {}
