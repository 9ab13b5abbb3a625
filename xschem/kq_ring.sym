v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -160 120 -160 {}
L 4 120 -160 120 160 {}
L 4 120 160 -120 160 {}
L 4 -120 160 -120 -160 {}
L 4 -140 -140 -120 -140 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 120 -140 140 -140 {}
L 4 120 -100 140 -100 {}
L 4 120 60 140 60 {}
L 4 120 100 140 100 {}
L 4 120 140 140 140 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=vtune dir=in}
B 5 -142.5 -102.5 -137.5 -97.5 {name=b0 dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=b1 dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=b2 dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=b3 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=en dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=byp dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=ibias dir=inout}
B 5 137.5 -142.5 142.5 -137.5 {name=outp dir=out}
B 5 137.5 -102.5 142.5 -97.5 {name=outn dir=out}
B 5 137.5 57.5 142.5 62.5 {name=vdd dir=inout}
B 5 137.5 97.5 142.5 102.5 {name=vcc dir=inout}
B 5 137.5 137.5 142.5 142.5 {name=vss dir=inout}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} -60 170 0 0 0.2 0.2 {}
T {vtune} -115 -148 0 0 0.15 0.15 {}
T {b0} -115 -108 0 0 0.15 0.15 {}
T {b1} -115 -88 0 0 0.15 0.15 {}
T {b2} -115 -68 0 0 0.15 0.15 {}
T {b3} -115 -48 0 0 0.15 0.15 {}
T {en} -115 -8 0 0 0.15 0.15 {}
T {byp} -115 12 0 0 0.15 0.15 {}
T {ibias} -115 32 0 0 0.15 0.15 {}
T {outp} 80 -148 0 0 0.15 0.15 {}
T {outn} 80 -108 0 0 0.15 0.15 {}
T {vdd} 85 52 0 0 0.15 0.15 {}
T {vcc} 85 92 0 0 0.15 0.15 {}
T {vss} 85 132 0 0 0.15 0.15 {}
