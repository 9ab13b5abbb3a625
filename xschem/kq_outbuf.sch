v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kq_outbuf: emitter followers into a resistor-loaded differential pair} -1120 -700 0 0 0.4 0.4 {}
C {devices/ipin.sym} -1080 -420 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -1080 -380 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -1080 -340 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -1080 -300 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -1080 -260 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} -1080 -220 0 0 {name=p6 lab=vcc}
C {devices/iopin.sym} -1080 -180 0 0 {name=p7 lab=vss}
N -760 -500 1580 -500 {}
C {devices/lab_pin.sym} -760 -500 0 0 {name=l1 sig_type=std_logic lab=vcc}
N -760 500 1220 500 {}
C {devices/lab_pin.sym} -760 500 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -600 -300 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
N -580 -330 -580 -500 {}
C {devices/lab_pin.sym} -580 -300 0 1 {name=l3 sig_type=std_logic lab=vss}
N -620 -300 -640 -300 {}
N -640 -300 -640 -250 {}
N -580 -270 -580 -220 {}
C {sg13g2_pr/npn13G2.sym} -500 -300 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
N -480 -330 -480 -500 {}
C {devices/lab_pin.sym} -480 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
N -520 -300 -540 -300 {}
N -540 -300 -540 -250 {}
N -480 -270 -480 -220 {}
C {sg13g2_pr/npn13G2.sym} -400 -300 0 0 {name=QF3 model=npn13G2 spiceprefix=X Nx=1}
N -380 -330 -380 -500 {}
C {devices/lab_pin.sym} -380 -300 0 1 {name=l5 sig_type=std_logic lab=vss}
N -420 -300 -440 -300 {}
N -440 -300 -440 -250 {}
N -380 -270 -380 -220 {}
C {sg13g2_pr/npn13G2.sym} -300 -300 0 0 {name=QF4 model=npn13G2 spiceprefix=X Nx=1}
N -280 -330 -280 -500 {}
C {devices/lab_pin.sym} -280 -300 0 1 {name=l6 sig_type=std_logic lab=vss}
N -320 -300 -340 -300 {}
N -340 -300 -340 -250 {}
N -280 -270 -280 -220 {}
N -680 -250 -640 -250 {}
N -640 -250 -540 -250 {}
N -540 -250 -440 -250 {}
N -440 -250 -340 -250 {}
C {devices/lab_pin.sym} -680 -250 0 0 {name=l7 sig_type=std_logic lab=inp}
C {sg13g2_pr/npn13G2.sym} 1600 -300 0 1 {name=QF5 model=npn13G2 spiceprefix=X Nx=1}
N 1580 -330 1580 -500 {}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l8 sig_type=std_logic lab=vss}
N 1620 -300 1640 -300 {}
N 1640 -300 1640 -250 {}
N 1580 -270 1580 -220 {}
C {sg13g2_pr/npn13G2.sym} 1500 -300 0 1 {name=QF6 model=npn13G2 spiceprefix=X Nx=1}
N 1480 -330 1480 -500 {}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l9 sig_type=std_logic lab=vss}
N 1520 -300 1540 -300 {}
N 1540 -300 1540 -250 {}
N 1480 -270 1480 -220 {}
C {sg13g2_pr/npn13G2.sym} 1400 -300 0 1 {name=QF7 model=npn13G2 spiceprefix=X Nx=1}
N 1380 -330 1380 -500 {}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l10 sig_type=std_logic lab=vss}
N 1420 -300 1440 -300 {}
N 1440 -300 1440 -250 {}
N 1380 -270 1380 -220 {}
C {sg13g2_pr/npn13G2.sym} 1300 -300 0 1 {name=QF8 model=npn13G2 spiceprefix=X Nx=1}
N 1280 -330 1280 -500 {}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l11 sig_type=std_logic lab=vss}
N 1320 -300 1340 -300 {}
N 1340 -300 1340 -250 {}
N 1280 -270 1280 -220 {}
N 1340 -250 1440 -250 {}
N 1440 -250 1540 -250 {}
N 1540 -250 1640 -250 {}
N 1640 -250 1680 -250 {}
C {devices/lab_pin.sym} 1680 -250 0 1 {name=l12 sig_type=std_logic lab=inn}
T {QF1-QF8: four single emitters a side} -640 -200 0 0 0.2 0.2 {}
T {so mismatch averages over four devices} -640 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -220 300 0 0 {name=RE1 w=2.0e-6 l=27.51e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -220 -220 -220 270 {}
N -220 330 -220 500 {}
C {devices/capa.sym} -120 -150 0 0 {name=Cw2 m=1 value=2f}
N -120 -220 -120 -180 {}
C {devices/lab_pin.sym} -120 -120 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1220 300 0 0 {name=RE2 w=2.0e-6 l=27.51e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1220 -220 1220 270 {}
N 1220 330 1220 500 {}
C {devices/capa.sym} 1120 -150 0 0 {name=Cw3 m=1 value=2f}
N 1120 -220 1120 -180 {}
C {devices/lab_pin.sym} 1120 -120 0 0 {name=l14 sig_type=std_logic lab=vss}
T {RE1-RE2: 0.4 mA pull-down,} -200 240 0 0 0.2 0.2 {}
T {a resistor matches better than an HBT sink} -200 260 0 0 0.2 0.2 {}
N -580 -220 -480 -220 {}
N -480 -220 -380 -220 {}
N -380 -220 -280 -220 {}
N -280 -220 -220 -220 {}
N -220 -220 -120 -220 {}
N -120 -220 -40 -220 {}
N -40 -220 -40 -50 {}
N 1040 -220 1120 -220 {}
N 1120 -220 1220 -220 {}
N 1220 -220 1280 -220 {}
N 1280 -220 1380 -220 {}
N 1380 -220 1480 -220 {}
N 1480 -220 1580 -220 {}
N 1040 -220 1040 -50 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l15 sig_type=std_logic lab=vss}
N -20 0 -40 0 {}
N -40 0 -40 -50 {}
N 20 -30 20 -100 {}
N 20 30 20 60 {}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 0 0 1 {name=l16 sig_type=std_logic lab=vss}
N 80 0 60 0 {}
N 60 0 60 -50 {}
N 120 -30 120 -100 {}
N 120 30 120 60 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l17 sig_type=std_logic lab=vss}
N 180 0 160 0 {}
N 160 0 160 -50 {}
N 220 -30 220 -100 {}
N 220 30 220 60 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QA4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 0 0 1 {name=l18 sig_type=std_logic lab=vss}
N 280 0 260 0 {}
N 260 0 260 -50 {}
N 320 -30 320 -100 {}
N 320 30 320 60 {}
N -40 -50 60 -50 {}
N 60 -50 160 -50 {}
N 160 -50 260 -50 {}
C {sg13g2_pr/rppd.sym} 170 -250 0 0 {name=RL1 w=6.0e-6 l=2.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 170 -280 170 -500 {}
N 170 -220 170 -100 {}
N 20 -100 120 -100 {}
N 120 -100 170 -100 {}
N 170 -100 220 -100 {}
N 220 -100 320 -100 {}
N 320 -100 400 -100 {}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l19 sig_type=std_logic lab=outn}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 1 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=vss}
N 1020 0 1040 0 {}
N 1040 0 1040 -50 {}
N 980 -30 980 -100 {}
N 980 30 980 60 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 1 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l21 sig_type=std_logic lab=vss}
N 920 0 940 0 {}
N 940 0 940 -50 {}
N 880 -30 880 -100 {}
N 880 30 880 60 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 1 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=vss}
N 820 0 840 0 {}
N 840 0 840 -50 {}
N 780 -30 780 -100 {}
N 780 30 780 60 {}
C {sg13g2_pr/npn13G2.sym} 700 0 0 1 {name=QB4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l23 sig_type=std_logic lab=vss}
N 720 0 740 0 {}
N 740 0 740 -50 {}
N 680 -30 680 -100 {}
N 680 30 680 60 {}
N 740 -50 840 -50 {}
N 840 -50 940 -50 {}
N 940 -50 1040 -50 {}
C {sg13g2_pr/rppd.sym} 830 -250 0 0 {name=RL2 w=6.0e-6 l=2.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 830 -280 830 -500 {}
N 830 -220 830 -100 {}
N 600 -100 680 -100 {}
N 680 -100 780 -100 {}
N 780 -100 830 -100 {}
N 830 -100 880 -100 {}
N 880 -100 980 -100 {}
C {devices/lab_pin.sym} 600 -100 0 0 {name=l24 sig_type=std_logic lab=outp}
T {RL1-RL2: 350 mV swing,} -10 -290 0 0 0.2 0.2 {}
T {6 um wide for 2.6 mA} -10 -270 0 0 0.2 0.2 {}
T {QA1-QB4: four single emitters a side} -20 90 0 0 0.2 0.2 {}
T {for matching, 0.65 mA each when on} -20 110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 250 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 250 0 1 {name=l25 sig_type=std_logic lab=vss}
N 420 220 420 60 {}
N 380 250 360 250 {}
N 360 250 360 290 {}
N 420 280 420 320 {}
C {sg13g2_pr/npn13G2.sym} 500 250 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 520 250 0 1 {name=l26 sig_type=std_logic lab=vss}
N 520 220 520 60 {}
N 480 250 460 250 {}
N 460 250 460 290 {}
N 520 280 520 320 {}
C {sg13g2_pr/npn13G2.sym} 600 250 0 0 {name=QT3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 250 0 1 {name=l27 sig_type=std_logic lab=vss}
N 620 220 620 60 {}
N 580 250 560 250 {}
N 560 250 560 290 {}
N 620 280 620 320 {}
N 360 290 460 290 {}
N 460 290 560 290 {}
C {devices/capa.sym} 1060 90 0 0 {name=Cw4 m=1 value=2f}
C {devices/lab_pin.sym} 1060 120 0 0 {name=l28 sig_type=std_logic lab=vss}
N 20 60 120 60 {}
N 120 60 220 60 {}
N 220 60 320 60 {}
N 320 60 420 60 {}
N 420 60 520 60 {}
N 520 60 620 60 {}
N 620 60 680 60 {}
N 680 60 780 60 {}
N 780 60 880 60 {}
N 880 60 980 60 {}
N 980 60 1060 60 {}
C {sg13g2_pr/rppd.sym} 520 400 0 0 {name=RT w=10.0e-6 l=0.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 520 320 520 370 {}
N 520 430 520 500 {}
C {devices/capa.sym} 700 350 0 0 {name=Cw5 m=1 value=2f}
C {devices/lab_pin.sym} 700 380 0 0 {name=l29 sig_type=std_logic lab=vss}
N 420 320 520 320 {}
N 520 320 620 320 {}
N 620 320 700 320 {}
T {QT1-QT3: single emitters near nine times the bias} 700 240 0 0 0.2 0.2 {}
T {density, so their PTAT drop offsets that of ibias} 700 260 0 0 0.2 0.2 {}
T {RT: 2.6 mA tail at tt, 10 um wide} 560 390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 150 250 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 170 250 0 1 {name=l30 sig_type=std_logic lab=vss}
N 170 220 170 200 {}
N 130 250 110 250 {}
N 110 250 110 200 {}
N 60 200 110 200 {}
N 110 200 170 200 {}
N 170 200 360 200 {}
N 360 200 360 250 {}
C {devices/lab_pin.sym} 60 200 0 0 {name=l31 sig_type=std_logic lab=ibias}
C {sg13g2_pr/rppd.sym} 170 350 0 0 {name=RR w=0.5e-6 l=2.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 170 280 170 320 {}
N 170 380 170 500 {}
C {devices/capa.sym} 250 350 0 0 {name=Cw1 m=1 value=2f}
N 170 320 250 320 {}
C {devices/lab_pin.sym} 250 380 0 0 {name=l32 sig_type=std_logic lab=vss}
T {QR, RR: ibias diode, 0.15 V on RR} -60 400 0 0 0.2 0.2 {}
T {keeps the tails out of saturation} -60 420 0 0 0.2 0.2 {}
T {Cw1-Cw5: 2 fF wire estimate on each inner net} -60 560 0 0 0.2 0.2 {}
