v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
T {c5} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=c5 dir=in}
L 4 -80 -40 -60 -40 {}
T {c4} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=c4 dir=in}
L 4 -80 -20 -60 -20 {}
T {c3} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=c3 dir=in}
L 4 -80 0 -60 0 {}
T {c2} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=c2 dir=in}
L 4 -80 20 -60 20 {}
T {c1} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=c1 dir=in}
L 4 -80 40 -60 40 {}
T {c0} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=c0 dir=in}
L 4 -80 60 -60 60 {}
T {k[63:0]} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=k[63:0] dir=in}
L 4 60 -60 80 -60 {}
T {vref} 55 -66 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=vref dir=out}
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 100 0 80 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@name} -55 -98 0 0 0.2 0.2 {}
T {@symname} -55 84 0 0 0.2 0.2 {}
