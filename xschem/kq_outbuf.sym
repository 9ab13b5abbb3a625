v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 50 60 50 {}
L 4 -60 -60 -60 50 {}
L 4 60 -60 60 50 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=outp dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=outn dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=ibias dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=vcc dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
L 4 -80 -40 -60 -40 {}
T {inp} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
T {inn} -55 -26 0 0 0.2 0.2 {}
L 4 80 -40 60 -40 {}
T {outp} 55 -46 0 1 0.2 0.2 {}
L 4 80 -20 60 -20 {}
T {outn} 55 -26 0 1 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {ibias} -55 -6 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
T {vcc} 55 -6 0 1 0.2 0.2 {}
L 4 80 20 60 20 {}
T {vss} 55 14 0 1 0.2 0.2 {}
T {@symname} 0 -80 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 55 0 0 0.2 0.2 {hcenter=true}
