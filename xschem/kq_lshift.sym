v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 -60 70 60 70 {}
L 4 -60 -110 -60 70 {}
L 4 60 -110 60 70 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=in dir=in}
L 4 -80 -100 -60 -100 {}
T {in} -55 -106 0 0 0.2 0.2 {}
B 5 77.5 -102.5 82.5 -97.5 {name=out dir=out}
L 4 60 -100 80 -100 {}
T {out} 55 -106 0 1 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=outb dir=out}
L 4 60 -80 80 -80 {}
T {outb} 55 -86 0 1 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=vdd dir=inout}
L 4 60 -60 80 -60 {}
T {vdd} 55 -66 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vcc dir=inout}
L 4 60 -40 80 -40 {}
T {vcc} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vss dir=inout}
L 4 60 -20 80 -20 {}
T {vss} 55 -26 0 1 0.2 0.2 {}
T {@symname} -55 -135 0 0 0.25 0.25 {}
T {@name} 20 -135 0 0 0.2 0.2 {}
