v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=ckp dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=ckn dir=in}
B 5 77.5 -52.5 82.5 -47.5 {name=ip dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=in dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=qp dir=out}
B 5 77.5 7.5 82.5 12.5 {name=qn dir=out}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ibias dir=in}
B 5 77.5 27.5 82.5 32.5 {name=vcc dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=vss dir=inout}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
T {@symname} -40 -90 0 0 0.3 0.3 {}
T {@name} -40 75 0 0 0.2 0.2 {}
L 4 -80 -50 -60 -50 {}
T {ckp} -55 -56 0 0 0.2 0.2 {}
L 4 -80 -30 -60 -30 {}
T {ckn} -55 -36 0 0 0.2 0.2 {}
L 4 60 -50 80 -50 {}
T {ip} 55 -56 0 1 0.2 0.2 {}
L 4 60 -30 80 -30 {}
T {in} 55 -36 0 1 0.2 0.2 {}
L 4 60 -10 80 -10 {}
T {qp} 55 -16 0 1 0.2 0.2 {}
L 4 60 10 80 10 {}
T {qn} 55 4 0 1 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
T {ibias} -55 -16 0 0 0.2 0.2 {}
L 4 60 30 80 30 {}
T {vcc} 55 24 0 1 0.2 0.2 {}
L 4 60 50 80 50 {}
T {vss} 55 44 0 1 0.2 0.2 {}
