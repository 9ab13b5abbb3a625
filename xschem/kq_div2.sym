v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=inn dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=outp dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=outn dir=out}
B 5 -82.5 7.5 -77.5 12.5 {name=ibias dir=in}
B 5 77.5 7.5 82.5 12.5 {name=vcc dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=vss dir=inout}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
T {@symname} -40 -70 0 0 0.3 0.3 {}
T {@name} -40 55 0 0 0.2 0.2 {}
L 4 -80 -30 -60 -30 {}
T {inp} -55 -36 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
T {inn} -55 -16 0 0 0.2 0.2 {}
L 4 60 -30 80 -30 {}
T {outp} 55 -36 0 1 0.2 0.2 {}
L 4 60 -10 80 -10 {}
T {outn} 55 -16 0 1 0.2 0.2 {}
L 4 -80 10 -60 10 {}
T {ibias} -55 4 0 0 0.2 0.2 {}
L 4 60 10 80 10 {}
T {vcc} 55 4 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
T {vss} 55 24 0 1 0.2 0.2 {}
