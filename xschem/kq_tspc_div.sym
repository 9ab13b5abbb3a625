v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 30 60 30 {}
L 4 -60 -70 -60 30 {}
L 4 60 -70 60 30 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=in dir=in}
L 4 -80 -60 -60 -60 {}
T {in} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=s0 dir=in}
L 4 -80 -40 -60 -40 {}
T {s0} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=s1 dir=in}
L 4 -80 -20 -60 -20 {}
T {s1} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=out dir=out}
L 4 60 -60 80 -60 {}
T {out} 55 -66 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vdd dir=inout}
L 4 60 -40 80 -40 {}
T {vdd} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vss dir=inout}
L 4 60 -20 80 -20 {}
T {vss} 55 -26 0 1 0.2 0.2 {}
T {@symname} -55 -95 0 0 0.25 0.25 {}
T {@name} 20 -95 0 0 0.2 0.2 {}
