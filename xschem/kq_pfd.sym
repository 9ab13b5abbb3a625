v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 -60 50 60 50 {}
L 4 -60 -90 -60 50 {}
L 4 60 -90 60 50 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=ref dir=in}
L 4 -80 -80 -60 -80 {}
T {ref} -55 -86 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=fb dir=in}
L 4 -80 -60 -60 -60 {}
T {fb} -55 -66 0 0 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=up dir=out}
L 4 60 -80 80 -80 {}
T {up} 55 -86 0 1 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=dn dir=out}
L 4 60 -60 80 -60 {}
T {dn} 55 -66 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vdd dir=inout}
L 4 60 -40 80 -40 {}
T {vdd} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vss dir=inout}
L 4 60 -20 80 -20 {}
T {vss} 55 -26 0 1 0.2 0.2 {}
T {@symname} -55 -115 0 0 0.25 0.25 {}
T {@name} 20 -115 0 0 0.2 0.2 {}
