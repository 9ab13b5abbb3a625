v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 40 60 40 {}
L 4 -60 -50 -60 40 {}
L 4 60 -50 60 40 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=inn dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=ibias dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=vcc dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=vss dir=inout}
L 4 -80 -30 -60 -30 {}
T {inp} -55 -36 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
T {inn} -55 -16 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
T {ibias} -55 4 0 0 0.2 0.2 {}
L 4 80 -30 60 -30 {}
T {vcc} 55 -36 0 1 0.2 0.2 {}
L 4 80 -10 60 -10 {}
T {vss} 55 -16 0 1 0.2 0.2 {}
T {@symname} 0 -70 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
