v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -90 60 -90 60 90 -60 90 -60 -90 {}
L 4 -80 -70 -60 -70 {}
T {pd} -55 -76 0 0 0.15 0.15 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=pd dir=in}
L 4 -80 -50 -60 -50 {}
T {slow} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=slow dir=in}
L 4 -80 -30 -60 -30 {}
T {force_slow} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=force_slow dir=in}
L 4 -80 -10 -60 -10 {}
T {c3} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=c3 dir=in}
L 4 -80 10 -60 10 {}
T {c2} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=c2 dir=in}
L 4 -80 30 -60 30 {}
T {c1} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=c1 dir=in}
L 4 -80 50 -60 50 {}
T {c0} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=c0 dir=in}
L 4 60 -50 80 -50 {}
T {vctrl} 55 -56 0 1 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=vctrl dir=inout}
L 4 0 -110 0 -90 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
L 4 0 110 0 90 {}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {@name} -55 -115 0 0 0.2 0.2 {}
T {@symname} -55 95 0 0 0.2 0.2 {}
