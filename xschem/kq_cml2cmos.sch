v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -560 -500 20 -500 {}
N 20 -500 320 -500 {}
N 320 -500 780 -500 {}
N 780 -500 1080 -500 {}
N -560 320 -380 320 {}
N -380 320 -300 320 {}
N -300 320 20 320 {}
N 20 320 80 320 {}
N 80 320 120 320 {}
N 120 320 200 320 {}
N 200 320 550 320 {}
N 550 320 610 320 {}
N 610 320 670 320 {}
N 670 320 740 320 {}
N 740 320 900 320 {}
N 900 320 980 320 {}
N 980 320 1020 320 {}
N 1020 320 1080 320 {}
N -380 100 -360 100 {}
N -500 40 -440 40 {}
N -440 40 -380 40 {}
N -380 40 -380 70 {}
N -440 40 -440 100 {}
N -440 100 -420 100 {}
N -380 130 -380 165 {}
N -380 165 -380 200 {}
N -380 260 -380 320 {}
N -380 165 -300 165 {}
N -300 165 -300 200 {}
N -300 260 -300 320 {}
N 20 -300 40 -300 {}
N 20 100 40 100 {}
N 20 -330 20 -500 {}
N -120 -300 -20 -300 {}
N 20 -270 20 -100 {}
N 20 -100 20 70 {}
N -20 100 -60 100 {}
N 20 130 20 165 {}
N 20 165 20 200 {}
N 20 260 20 320 {}
N 20 165 80 165 {}
N 80 165 80 200 {}
N 80 260 80 320 {}
N 120 -100 120 -30 {}
N 120 30 120 320 {}
N 200 -100 200 -30 {}
N 200 30 200 320 {}
N 20 -100 120 -100 {}
N 120 -100 200 -100 {}
N 200 -100 280 -100 {}
N 1080 -300 1060 -300 {}
N 1080 100 1060 100 {}
N 1080 -330 1080 -500 {}
N 1220 -300 1120 -300 {}
N 1080 -270 1080 -100 {}
N 1080 -100 1080 70 {}
N 1120 100 1160 100 {}
N 1080 130 1080 165 {}
N 1080 165 1080 200 {}
N 1080 260 1080 320 {}
N 1080 165 1020 165 {}
N 1020 165 1020 200 {}
N 1020 260 1020 320 {}
N 980 -100 980 -30 {}
N 980 30 980 320 {}
N 900 -100 900 -30 {}
N 900 30 900 320 {}
N 1080 -100 980 -100 {}
N 980 -100 900 -100 {}
N 900 -100 820 -100 {}
N 320 -100 340 -100 {}
N 320 -330 320 -500 {}
N 320 -270 320 -220 {}
N 320 -220 320 -130 {}
N 320 -220 400 -220 {}
N 260 -160 260 -140 {}
N 320 -220 260 -220 {}
N 260 -220 260 -220 {}
N 320 -70 320 0 {}
N 780 -100 760 -100 {}
N 780 -330 780 -500 {}
N 780 -270 780 -220 {}
N 780 -220 780 -130 {}
N 780 -220 700 -220 {}
N 840 -160 840 -140 {}
N 780 -220 840 -220 {}
N 840 -220 840 -220 {}
N 780 -70 780 0 {}
N 320 0 550 0 {}
N 550 0 670 0 {}
N 670 0 740 0 {}
N 740 0 780 0 {}
N 550 100 570 100 {}
N 510 100 470 100 {}
N 550 70 550 0 {}
N 550 130 550 165 {}
N 550 165 550 200 {}
N 550 260 550 320 {}
N 550 165 610 165 {}
N 610 165 610 200 {}
N 610 260 610 320 {}
N 670 0 670 30 {}
N 670 90 670 320 {}
N 740 0 740 30 {}
N 740 90 740 320 {}
N 1460 -300 1510 -300 {}
N 1720 -390 1720 -410 {}
N 1720 -210 1720 -190 {}
N 1720 -360 1740 -360 {}
N 1720 -240 1740 -240 {}
N 1680 -360 1680 -300 {}
N 1680 -300 1680 -240 {}
N 1640 -300 1680 -300 {}
N 1720 -330 1720 -300 {}
N 1720 -300 1720 -270 {}
N 1720 -300 1760 -300 {}
N 1570 -300 1610 -300 {}
N 1610 -300 1640 -300 {}
N 1610 -210 1610 -190 {}
N 1610 -300 1610 -270 {}
N 1670 -500 1640 -500 {}
N 1640 -500 1640 -300 {}
N 1730 -500 1760 -500 {}
N 1760 -500 1760 -300 {}
N 1760 -300 1800 -300 {}
N 1800 -300 1840 -300 {}
N 1800 -210 1800 -190 {}
N 1800 -300 1800 -270 {}
N 1920 -390 1920 -410 {}
N 1920 -210 1920 -190 {}
N 1920 -360 1940 -360 {}
N 1920 -240 1940 -240 {}
N 1880 -360 1880 -300 {}
N 1880 -300 1880 -240 {}
N 1840 -300 1880 -300 {}
N 1920 -330 1920 -300 {}
N 1920 -300 1920 -270 {}
N 1920 -300 1960 -300 {}
N 2000 -210 2000 -190 {}
N 1960 -300 2000 -300 {}
N 2000 -300 2040 -300 {}
N 2000 -300 2000 -270 {}
N 2120 -390 2120 -410 {}
N 2120 -210 2120 -190 {}
N 2120 -360 2140 -360 {}
N 2120 -240 2140 -240 {}
N 2080 -360 2080 -300 {}
N 2080 -300 2080 -240 {}
N 2040 -300 2080 -300 {}
N 2120 -330 2120 -300 {}
N 2120 -300 2120 -270 {}
N 2120 -300 2160 -300 {}
N 2160 -300 2240 -300 {}
N 1460 200 1510 200 {}
N 1720 110 1720 90 {}
N 1720 290 1720 310 {}
N 1720 140 1740 140 {}
N 1720 260 1740 260 {}
N 1680 140 1680 200 {}
N 1680 200 1680 260 {}
N 1640 200 1680 200 {}
N 1720 170 1720 200 {}
N 1720 200 1720 230 {}
N 1720 200 1760 200 {}
N 1570 200 1610 200 {}
N 1610 200 1640 200 {}
N 1610 290 1610 310 {}
N 1610 200 1610 230 {}
N 1670 0 1640 0 {}
N 1640 0 1640 200 {}
N 1730 0 1760 0 {}
N 1760 0 1760 200 {}
N 1760 200 1800 200 {}
N 1800 200 1840 200 {}
N 1800 290 1800 310 {}
N 1800 200 1800 230 {}
N 1920 110 1920 90 {}
N 1920 290 1920 310 {}
N 1920 140 1940 140 {}
N 1920 260 1940 260 {}
N 1880 140 1880 200 {}
N 1880 200 1880 260 {}
N 1840 200 1880 200 {}
N 1920 170 1920 200 {}
N 1920 200 1920 230 {}
N 1920 200 1960 200 {}
N 2000 290 2000 310 {}
N 1960 200 2000 200 {}
N 2000 200 2000 230 {}
N 1460 -620 1500 -620 {}
C {devices/iopin.sym} -560 -500 0 1 {name=p6 lab=vcc}
C {devices/iopin.sym} -560 320 0 1 {name=p7 lab=vss}
C {sg13g2_pr/npn13G2.sym} -400 100 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -360 100 0 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/ipin.sym} -500 40 0 0 {name=p3 lab=ibias}
C {sg13g2_pr/rppd.sym} -380 230 0 0 {name=RR w=0.5e-6 l=2.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/capa.sym} -300 230 0 0 {name=Cw1 m=1 value=2f}
T {QR, RR: ibias diode, 0.15 V on RR} -560 380 0 0 0.16 0.16 {}
T {keeps the tail out of saturation} -560 400 0 0 0.16 0.16 {}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 40 -300 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2v.sym} 0 100 0 0 {name=QS1 model=npn13G2v spiceprefix=X Nx=1 El=1.0}
C {devices/lab_pin.sym} 40 100 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 20 230 0 0 {name=RS1 w=0.5e-6 l=2.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/ipin.sym} -120 -300 0 0 {name=p1 lab=inp}
C {devices/lab_pin.sym} -60 100 0 0 {name=l4 sig_type=std_logic lab=ibias}
C {devices/capa.sym} 80 230 0 0 {name=Cw4 m=1 value=2f}
C {sg13g2_pr/rppd.sym} 120 0 0 0 {name=RK1 w=0.5e-6 l=46.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/capa.sym} 200 0 0 0 {name=Cw2 m=1 value=2f}
C {sg13g2_pr/npn13G2.sym} 1100 -300 0 1 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1060 -300 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1100 100 0 1 {name=QS2 model=npn13G2v spiceprefix=X Nx=1 El=1.0}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1080 230 0 0 {name=RS2 w=0.5e-6 l=2.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/ipin.sym} 1220 -300 0 1 {name=p2 lab=inn}
C {devices/lab_pin.sym} 1160 100 0 1 {name=l7 sig_type=std_logic lab=ibias}
C {devices/capa.sym} 1020 230 0 0 {name=Cw5 m=1 value=2f}
C {sg13g2_pr/rppd.sym} 980 0 0 0 {name=RK2 w=0.5e-6 l=46.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/capa.sym} 900 0 0 0 {name=Cw3 m=1 value=2f}
C {sg13g2_pr/npn13G2.sym} 300 -100 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 340 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 320 -300 0 0 {name=RL1 w=1.0e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -220 0 1 {name=l9 sig_type=std_logic lab=pn}
C {devices/capa.sym} 260 -190 0 0 {name=Cw8 m=1 value=2f}
C {devices/lab_pin.sym} 260 -140 3 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 -100 0 1 {name=QB model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 760 -100 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 780 -300 0 0 {name=RL2 w=1.0e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -220 0 0 {name=l12 sig_type=std_logic lab=pp}
C {devices/capa.sym} 840 -190 0 0 {name=Cw9 m=1 value=2f}
C {devices/lab_pin.sym} 840 -140 3 0 {name=l13 sig_type=std_logic lab=vss}
T {QF1, QF2: followers, room for a 0.8 V swing on pn and pp} -100 -610 0 0 0.16 0.16 {}
T {QS1, QS2: 0.1 mA follower current, a copy of the bias. npn13G2v,} -100 480 0 0 0.16 0.16 {}
T {since fp and fn float near 2 V while ibias is off} -100 500 0 0 0.16 0.16 {}
T {RL1, RL2: 0.8 V swing} 350 -330 0 0 0.16 0.16 {}
T {into CA and CB} 350 -310 0 0 0.16 0.16 {}
T {QA, QB: Nx=2 a side, 0.8 mA tail} 400 -160 0 0 0.16 0.16 {}
C {sg13g2_pr/npn13G2.sym} 530 100 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 570 100 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 100 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {sg13g2_pr/rppd.sym} 550 230 0 0 {name=RT w=2.0e-6 l=1.17e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/capa.sym} 610 230 0 0 {name=Cw7 m=1 value=2f}
C {sg13g2_pr/rppd.sym} 670 60 0 0 {name=RK3 w=0.5e-6 l=93e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/capa.sym} 740 60 0 0 {name=Cw6 m=1 value=2f}
T {QT: Nx=8 at the bias density} 430 380 0 0 0.16 0.16 {}
T {RT: 0.15 V at 0.8 mA} 430 400 0 0 0.16 0.16 {}
T {RK1, RK2 (25k) and RK3 (50k) keep-alive. They hold QT under 1.4 V while ibias is off,} -100 540 0 0 0.16 0.16 {}
T {and keep QF1, QF2 under 1 kohm of 1/gm from the middle of the vcc ramp on} -100 560 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1540 -300 3 0 {name=CA model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -300 0 0 {name=l16 sig_type=std_logic lab=pn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -360 0 0 {name=MP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -240 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -410 1 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -190 3 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1740 -360 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 -240 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1610 -240 0 0 {name=Cw10 m=1 value=2f}
C {devices/lab_pin.sym} 1610 -190 3 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1610 -300 0 0 {name=lCw10 sig_type=std_logic lab=gn}
C {sg13g2_pr/rppd.sym} 1700 -500 1 0 {name=RF1 w=0.5e-6 l=58.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/capa.sym} 1800 -240 0 0 {name=Cw12 m=1 value=2f}
C {devices/lab_pin.sym} 1800 -190 3 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -360 0 0 {name=MP3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -240 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -410 1 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 -190 3 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 -360 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 -240 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 -240 0 0 {name=Cw14 m=1 value=2f}
C {devices/lab_pin.sym} 2000 -190 3 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -360 0 0 {name=MP5 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -240 0 0 {name=MN5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -410 1 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 -190 3 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 -360 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2140 -240 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/opin.sym} 2240 -300 0 0 {name=p4 lab=out}
C {sg13g2_pr/cap_cmim.sym} 1540 200 3 0 {name=CB model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l32 sig_type=std_logic lab=pp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 140 0 0 {name=MP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 260 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 90 1 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 310 3 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1740 140 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 260 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1610 260 0 0 {name=Cw11 m=1 value=2f}
C {devices/lab_pin.sym} 1610 310 3 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1610 200 0 0 {name=lCw11 sig_type=std_logic lab=gp}
C {sg13g2_pr/rppd.sym} 1700 0 1 0 {name=RF2 w=0.5e-6 l=58.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/capa.sym} 1800 260 0 0 {name=Cw13 m=1 value=2f}
C {devices/lab_pin.sym} 1800 310 3 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 140 0 0 {name=MP4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 260 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 90 1 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 310 3 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 140 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 260 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 260 0 0 {name=Cw15 m=1 value=2f}
C {devices/lab_pin.sym} 2000 310 3 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 1460 -620 0 1 {name=p5 lab=vdd}
C {devices/lab_pin.sym} 1500 -620 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {CA, CB: 100 fF,} 1480 -360 0 0 0.16 0.16 {}
T {RF times CA near 3 ns} 1480 -340 0 0 0.16 0.16 {}
T {RF1, RF2: self bias, about 30 kohm} 1640 -540 0 0 0.16 0.16 {}
T {MP1, MN1: first stage, twice a kit inv_1} 1640 -140 0 0 0.16 0.16 {}
T {MP3, MN3: second stage,} 1860 -180 0 0 0.16 0.16 {}
T {the trip point of the first} 1860 -160 0 0 0.16 0.16 {}
T {MP5, MN5: inv_2 strength} 2060 -500 0 0 0.16 0.16 {}
T {for the TSPC clock} 2060 -480 0 0 0.16 0.16 {}
T {MP2, MN2, MP4, MN4: dummy half, equal load on pp} 1640 360 0 0 0.16 0.16 {}
T {Cw1 to Cw15: 2 fF wire estimate on each inner net} 1460 420 0 0 0.16 0.16 {}
T {The lv gates sit behind CA and CB. A vcc ramp slower than about 100 ns} 1460 460 0 0 0.16 0.16 {}
T {keeps gn and gp near vdd, since RF discharges them in 3 ns.} 1460 480 0 0 0.16 0.16 {}
