v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -70 60 -70 60 70 -60 70 -60 -70 {}
L 4 -80 -40 -60 -40 {}
T {d} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=d dir=in}
L 4 -80 0 -60 0 {}
T {clk} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
L 4 60 -40 80 -40 {}
T {q} 55 -46 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=q dir=out}
L 4 0 -90 0 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
L 4 0 90 0 70 {}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {@name} -55 -95 0 0 0.2 0.2 {}
T {@symname} -55 75 0 0 0.2 0.2 {}
