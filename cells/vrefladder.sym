v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -30 60 -30 60 30 -60 30 -60 -30 {}
L 4 60 -10 80 -10 {}
T {k[63:0]} 55 -16 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=k[63:0] dir=inout}
L 4 0 -50 0 -30 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
L 4 0 50 0 30 {}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {@name} -55 -48 0 0 0.2 0.2 {}
T {@symname} -55 34 0 0 0.2 0.2 {}
