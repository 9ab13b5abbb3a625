v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -30 80 -30 80 30 -80 30 -80 -30 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vtune dir=inout}
L 4 -80 -10 -100 -10 {}
T {vtune} -75 -16 0 0 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vc1 dir=inout}
L 4 80 -10 100 -10 {}
T {vc1} 75 -16 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=vss dir=inout}
L 4 80 10 100 10 {}
T {vss} 75 4 0 1 0.15 0.15 {}
T {@symname} -75 -50 0 0 0.2 0.2 {}
T {@name} -75 35 0 0 0.2 0.2 {}
