v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -120 80 -120 80 120 -80 120 -80 -120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=up dir=in}
L 4 -80 -100 -100 -100 {}
T {up} -75 -106 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=upb dir=in}
L 4 -80 -80 -100 -80 {}
T {upb} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=dn dir=in}
L 4 -80 -60 -100 -60 {}
T {dn} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=dnb dir=in}
L 4 -80 -40 -100 -40 {}
T {dnb} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=code0 dir=in}
L 4 -80 -20 -100 -20 {}
T {code0} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=code1 dir=in}
L 4 -80 0 -100 0 {}
T {code1} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=code2 dir=in}
L 4 -80 20 -100 20 {}
T {code2} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=code3 dir=in}
L 4 -80 40 -100 40 {}
T {code3} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=code4 dir=in}
L 4 -80 60 -100 60 {}
T {code4} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=code5 dir=in}
L 4 -80 80 -100 80 {}
T {code5} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=iref dir=inout}
L 4 -80 100 -100 100 {}
T {iref} -75 94 0 0 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=out dir=inout}
L 4 80 -100 100 -100 {}
T {out} 75 -106 0 1 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=vdd dir=inout}
L 4 80 -80 100 -80 {}
T {vdd} 75 -86 0 1 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vcc dir=inout}
L 4 80 -60 100 -60 {}
T {vcc} 75 -66 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vss dir=inout}
L 4 80 -40 100 -40 {}
T {vss} 75 -46 0 1 0.15 0.15 {}
T {@symname} -75 -140 0 0 0.2 0.2 {}
T {@name} -75 125 0 0 0.2 0.2 {}
