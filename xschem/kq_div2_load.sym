v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=inn dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=ibias dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=vcc dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=vss dir=inout}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
T {@symname} -40 -60 0 0 0.3 0.3 {}
T {@name} -40 45 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
T {inp} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {inn} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {ibias} -55 14 0 0 0.2 0.2 {}
L 4 60 -20 80 -20 {}
T {vcc} 55 -26 0 1 0.2 0.2 {}
L 4 60 0 80 0 {}
T {vss} 55 -6 0 1 0.2 0.2 {}
