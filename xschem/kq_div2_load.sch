v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 80 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 480 0 0 1 {name=p2 lab=inn}
C {devices/ipin.sym} -140 110 0 0 {name=p3 lab=ibias}
C {devices/iopin.sym} -140 -210 0 1 {name=p4 lab=vcc}
C {devices/iopin.sym} -140 330 0 1 {name=p5 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 170 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 20 260 0 0 {name=RB1 w=1e-6 l=7.468e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/capa.sym} 80 245 0 0 {name=CwB1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {sg13g2_pr/rppd.sym} 360 -150 0 0 {name=RA1 w=1e-6 l=2.631e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -150 0 0 {name=RA2 w=1e-6 l=2.631e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 180 0 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 380 0 0 1 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2v.sym} 260 170 0 0 {name=QA3 model=npn13G2v spiceprefix=X Nx=2 El=1.0}
C {sg13g2_pr/rppd.sym} 280 260 0 0 {name=RA3 w=1e-6 l=1.451e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/capa.sym} 440 -70 0 0 {name=CwA1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 120 -70 0 0 {name=CwA2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 440 90 0 0 {name=CwA3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 220 245 0 0 {name=CwA4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 360 -180 360 -210 {}
N 200 -180 200 -210 {}
N -140 -210 200 -210 {}
N 200 -210 360 -210 {}
N 200 -120 200 -100 {}
N 200 -100 200 -30 {}
N 360 -120 360 -100 {}
N 360 -100 360 -30 {}
N 200 -100 120 -100 {}
N 360 -100 440 -100 {}
N 80 0 160 0 {}
N 480 0 400 0 {}
N 200 30 200 60 {}
N 200 60 280 60 {}
N 280 60 360 60 {}
N 360 60 360 30 {}
N 360 60 440 60 {}
N 280 60 280 140 {}
N -140 110 -60 110 {}
N -60 110 20 110 {}
N 20 110 20 140 {}
N -60 110 -60 170 {}
N -60 170 -20 170 {}
N 20 200 20 215 {}
N 20 215 20 230 {}
N 20 215 80 215 {}
N 20 110 140 110 {}
N 140 110 140 170 {}
N 140 170 240 170 {}
N 280 200 280 215 {}
N 280 215 280 230 {}
N 280 215 220 215 {}
N 200 0 220 0 {}
C {devices/lab_pin.sym} 220 0 0 1 {name=l1 sig_type=std_logic lab=vss}
N 20 170 40 170 {}
C {devices/lab_pin.sym} 40 170 0 1 {name=l2 sig_type=std_logic lab=vss}
N 280 170 300 170 {}
C {devices/lab_pin.sym} 300 170 0 1 {name=l3 sig_type=std_logic lab=vss}
N 360 0 340 0 {}
C {devices/lab_pin.sym} 340 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 -40 3 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -40 3 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 120 3 0 {name=l7 sig_type=std_logic lab=vss}
N 20 290 20 330 {}
N 80 275 80 330 {}
N 220 275 220 330 {}
N 280 290 280 330 {}
N -140 330 20 330 {}
N 20 330 80 330 {}
N 80 330 220 330 {}
N 220 330 280 330 {}
T {Outputs end on their loads, so Q sees the same input stage as kq_div2 puts on I} -140 -300 0 0 0.25 0.25 {}
T {RA1-RA2: 750 ohm at 0.4 mA} 400 -145 0 0 0.2 0.2 {}
T {QA1-QA2: Nx=1, input pair,
a light and fixed load on I} 500 -60 0 0 0.2 0.2 {}
T {QB1, RB1: reference diode,
100 uA with 2000 ohm
so the pin sits near 1 V} -290 225 0 0 0.2 0.2 {}
T {QA3, RA3: Nx=2, 445 ohm, 0.4 mA tail.
QA3 is an npn13G2v as in kq_div2, since its
collector floats near 2 V while ibias is off} 470 130 0 0 0.2 0.2 {}
T {RA3 is 445 ohm against 432 ohm in kq_div2,
whose bias line also carries its latch tails'
base current, so that both input tails run 0.4 mA} 330 240 0 0 0.2 0.2 {}
T {Cw: 2 fF wire estimates on every inner net} -140 350 0 0 0.2 0.2 {}
