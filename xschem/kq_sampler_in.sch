v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kq_sampler_in: sampler input stage} -220 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} 80 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 480 0 0 1 {name=p2 lab=inn}
C {devices/ipin.sym} -140 110 0 0 {name=p3 lab=ibias}
C {devices/iopin.sym} -140 -210 0 1 {name=p4 lab=vcc}
C {devices/iopin.sym} -140 330 0 1 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -150 0 0 {name=RL1 w=3.0e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 360 -150 0 0 {name=RL2 w=3.0e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 180 0 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 380 0 0 1 {name=QB model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 0 170 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 20 260 0 0 {name=RR w=0.5e-6 l=8.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 200 170 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/npn13G2.sym} 360 170 0 1 {name=QT2 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/rppd.sym} 280 270 0 0 {name=RT w=2.0e-6 l=1.91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/capa.sym} 80 245 0 0 {name=Cw1 m=1 value=2f}
C {devices/capa.sym} 440 90 0 0 {name=Cw2 m=1 value=2f}
C {devices/capa.sym} 160 260 0 0 {name=Cw3 m=1 value=2f}
C {devices/capa.sym} 120 -70 0 0 {name=Cw4 m=1 value=2f}
C {devices/capa.sym} 440 -70 0 0 {name=Cw5 m=1 value=2f}
N 200 -180 200 -210 {}
N 360 -180 360 -210 {}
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
N 140 170 180 170 {}
N 220 140 220 100 {}
N 220 100 280 100 {}
N 280 100 340 100 {}
N 340 100 340 140 {}
N 280 60 280 100 {}
N 220 200 220 230 {}
N 220 230 280 230 {}
N 280 230 340 230 {}
N 340 230 340 200 {}
N 220 230 160 230 {}
N 280 230 280 240 {}
N 380 170 400 170 {}
C {devices/lab_pin.sym} 400 170 0 1 {name=l1 sig_type=std_logic lab=ibias}
N 200 0 220 0 {}
C {devices/lab_pin.sym} 220 0 0 1 {name=l2 sig_type=std_logic lab=vss}
N 20 170 40 170 {}
C {devices/lab_pin.sym} 40 170 0 1 {name=l3 sig_type=std_logic lab=vss}
N 220 170 240 170 {}
C {devices/lab_pin.sym} 240 170 0 1 {name=l4 sig_type=std_logic lab=vss}
N 360 0 340 0 {}
C {devices/lab_pin.sym} 340 0 0 0 {name=l5 sig_type=std_logic lab=vss}
N 340 170 320 170 {}
C {devices/lab_pin.sym} 320 170 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 120 3 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -40 3 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 -40 3 0 {name=l9 sig_type=std_logic lab=vss}
N 20 290 20 330 {}
N 80 275 80 330 {}
N 160 290 160 330 {}
N 280 300 280 330 {}
N -140 330 20 330 {}
N 20 330 80 330 {}
N 80 330 160 330 {}
N 160 330 280 330 {}
T {RL1-RL2: 300 mV swing} 400 -145 0 0 0.16 0.16 {}
T {QA-QB: Nx=2 a side,
as the receiver's sampler input} 500 -60 0 0 0.16 0.16 {}
T {QR, RR: ibias diode
with 0.45 V degeneration} -230 225 0 0 0.16 0.16 {}
T {QT1-QT2: 16 emitters, 1.5 mA tail} 420 200 0 0 0.16 0.16 {}
T {RT: 0.45 V at 1.5 mA, which keeps QT1-QT2
under 1.4 V while the buffer ahead is off} 310 255 0 0 0.16 0.16 {}
T {Cw1-Cw5: 2 fF wire estimate on each inner net} -140 350 0 0 0.16 0.16 {}
