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
L 4 -80 -50 -60 -50 {}
T {onb5} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=onb5 dir=in}
L 4 -80 -30 -60 -30 {}
T {onb4} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=onb4 dir=in}
L 4 -80 -10 -60 -10 {}
T {onb3} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=onb3 dir=in}
L 4 -80 10 -60 10 {}
T {onb2} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=onb2 dir=in}
L 4 -80 30 -60 30 {}
T {onb1} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=onb1 dir=in}
L 4 -80 50 -60 50 {}
T {onb0} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=onb0 dir=in}
L 4 60 0 80 0 {}
T {pad} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=pad dir=inout}
L 4 0 -90 0 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
L 4 0 90 0 70 {}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {@name} -55 -95 0 0 0.2 0.2 {}
T {@symname} -55 75 0 0 0.2 0.2 {}
