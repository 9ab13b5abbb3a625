v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 280 {}
T {@symname} -50 285 0 0 0.2 0.2 {}
T {@name} -50 -35 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
L 4 -80 0 -60 0 {}
T {en} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ib_ring dir=out}
L 4 -80 20 -60 20 {}
T {ib_ring} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ib_qdiv dir=out}
L 4 -80 40 -60 40 {}
T {ib_qdiv} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=ib_div2 dir=out}
L 4 -80 60 -60 60 {}
T {ib_div2} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=ib_load dir=out}
L 4 -80 80 -60 80 {}
T {ib_load} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=ib_outi dir=out}
L 4 -80 100 -60 100 {}
T {ib_outi} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=ib_outq dir=out}
L 4 -80 120 -60 120 {}
T {ib_outq} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=ib_c2c dir=out}
L 4 -80 140 -60 140 {}
T {ib_c2c} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=iref_cp dir=out}
L 4 -80 160 -60 160 {}
T {iref_cp} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=iref_pre dir=out}
L 4 -80 180 -60 180 {}
T {iref_pre} -55 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=vdd dir=inout}
L 4 -80 200 -60 200 {}
T {vdd} -55 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=vcc dir=inout}
L 4 -80 220 -60 220 {}
T {vcc} -55 214 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=vss dir=inout}
L 4 -80 240 -60 240 {}
T {vss} -55 234 0 0 0.15 0.15 {}
