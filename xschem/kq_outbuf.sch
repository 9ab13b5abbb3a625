v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 0 -360 0 {lab=inp}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/lab_pin.sym} -360 0 0 1 {name=l1 lab=inp}
N -400 40 -360 40 {lab=inn}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/lab_pin.sym} -360 40 0 1 {name=l2 lab=inn}
N -400 80 -360 80 {lab=outp}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {devices/lab_pin.sym} -360 80 0 1 {name=l3 lab=outp}
N -400 120 -360 120 {lab=outn}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {devices/lab_pin.sym} -360 120 0 1 {name=l4 lab=outn}
N -400 160 -360 160 {lab=ibias}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=ibias}
C {devices/lab_pin.sym} -360 160 0 1 {name=l5 lab=ibias}
N -400 200 -360 200 {lab=vcc}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vcc}
C {devices/lab_pin.sym} -360 200 0 1 {name=l6 lab=vcc}
N -400 240 -360 240 {lab=vss}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {devices/lab_pin.sym} -360 240 0 1 {name=l7 lab=vss}
C {sg13g2_pr/rppd.sym} 900 -520 0 0 {name=RL1 w=6.0e-6 l=2.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 900 -550 900 -570 {lab=vcc}
C {devices/lab_pin.sym} 900 -570 0 0 {name=n1 sig_type=std_logic lab=vcc}
N 900 -490 900 -470 {lab=outn}
C {devices/lab_pin.sym} 900 -470 0 0 {name=n2 sig_type=std_logic lab=outn}
T {RL1-RL2: 350 mV swing, 6 um wide for 2.6 mA} 840 -450 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1700 -520 0 0 {name=RL2 w=6.0e-6 l=2.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1700 -550 1700 -570 {lab=vcc}
C {devices/lab_pin.sym} 1700 -570 0 0 {name=n3 sig_type=std_logic lab=vcc}
N 1700 -490 1700 -470 {lab=outp}
C {devices/lab_pin.sym} 1700 -470 0 0 {name=n4 sig_type=std_logic lab=outp}
C {sg13g2_pr/npn13G2.sym} -100 -260 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
N -80 -290 -80 -310 {lab=vcc}
C {devices/lab_pin.sym} -80 -310 0 0 {name=n5 sig_type=std_logic lab=vcc}
N -120 -260 -140 -260 {lab=inp}
C {devices/lab_pin.sym} -140 -260 0 1 {name=n6 sig_type=std_logic lab=inp}
N -80 -230 -80 -210 {lab=fp}
C {devices/lab_pin.sym} -80 -210 0 0 {name=n7 sig_type=std_logic lab=fp}
N -80 -260 -60 -260 {lab=vss}
C {devices/lab_pin.sym} -60 -260 0 0 {name=n8 sig_type=std_logic lab=vss}
T {QF1-QF8: four single emitters a side, so mismatch averages over four devices} -160 -190 0 0 0.16 0.16 {}
C {sg13g2_pr/npn13G2.sym} 100 -260 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
N 120 -290 120 -310 {lab=vcc}
C {devices/lab_pin.sym} 120 -310 0 0 {name=n9 sig_type=std_logic lab=vcc}
N 80 -260 60 -260 {lab=inp}
C {devices/lab_pin.sym} 60 -260 0 1 {name=n10 sig_type=std_logic lab=inp}
N 120 -230 120 -210 {lab=fp}
C {devices/lab_pin.sym} 120 -210 0 0 {name=n11 sig_type=std_logic lab=fp}
N 120 -260 140 -260 {lab=vss}
C {devices/lab_pin.sym} 140 -260 0 0 {name=n12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 -260 0 0 {name=QF3 model=npn13G2 spiceprefix=X Nx=1}
N 320 -290 320 -310 {lab=vcc}
C {devices/lab_pin.sym} 320 -310 0 0 {name=n13 sig_type=std_logic lab=vcc}
N 280 -260 260 -260 {lab=inp}
C {devices/lab_pin.sym} 260 -260 0 1 {name=n14 sig_type=std_logic lab=inp}
N 320 -230 320 -210 {lab=fp}
C {devices/lab_pin.sym} 320 -210 0 0 {name=n15 sig_type=std_logic lab=fp}
N 320 -260 340 -260 {lab=vss}
C {devices/lab_pin.sym} 340 -260 0 0 {name=n16 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 -260 0 0 {name=QF4 model=npn13G2 spiceprefix=X Nx=1}
N 520 -290 520 -310 {lab=vcc}
C {devices/lab_pin.sym} 520 -310 0 0 {name=n17 sig_type=std_logic lab=vcc}
N 480 -260 460 -260 {lab=inp}
C {devices/lab_pin.sym} 460 -260 0 1 {name=n18 sig_type=std_logic lab=inp}
N 520 -230 520 -210 {lab=fp}
C {devices/lab_pin.sym} 520 -210 0 0 {name=n19 sig_type=std_logic lab=fp}
N 520 -260 540 -260 {lab=vss}
C {devices/lab_pin.sym} 540 -260 0 0 {name=n20 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 -260 0 0 {name=QF5 model=npn13G2 spiceprefix=X Nx=1}
N 2220 -290 2220 -310 {lab=vcc}
C {devices/lab_pin.sym} 2220 -310 0 0 {name=n21 sig_type=std_logic lab=vcc}
N 2180 -260 2160 -260 {lab=inn}
C {devices/lab_pin.sym} 2160 -260 0 1 {name=n22 sig_type=std_logic lab=inn}
N 2220 -230 2220 -210 {lab=fn}
C {devices/lab_pin.sym} 2220 -210 0 0 {name=n23 sig_type=std_logic lab=fn}
N 2220 -260 2240 -260 {lab=vss}
C {devices/lab_pin.sym} 2240 -260 0 0 {name=n24 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 -260 0 0 {name=QF6 model=npn13G2 spiceprefix=X Nx=1}
N 2420 -290 2420 -310 {lab=vcc}
C {devices/lab_pin.sym} 2420 -310 0 0 {name=n25 sig_type=std_logic lab=vcc}
N 2380 -260 2360 -260 {lab=inn}
C {devices/lab_pin.sym} 2360 -260 0 1 {name=n26 sig_type=std_logic lab=inn}
N 2420 -230 2420 -210 {lab=fn}
C {devices/lab_pin.sym} 2420 -210 0 0 {name=n27 sig_type=std_logic lab=fn}
N 2420 -260 2440 -260 {lab=vss}
C {devices/lab_pin.sym} 2440 -260 0 0 {name=n28 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2600 -260 0 0 {name=QF7 model=npn13G2 spiceprefix=X Nx=1}
N 2620 -290 2620 -310 {lab=vcc}
C {devices/lab_pin.sym} 2620 -310 0 0 {name=n29 sig_type=std_logic lab=vcc}
N 2580 -260 2560 -260 {lab=inn}
C {devices/lab_pin.sym} 2560 -260 0 1 {name=n30 sig_type=std_logic lab=inn}
N 2620 -230 2620 -210 {lab=fn}
C {devices/lab_pin.sym} 2620 -210 0 0 {name=n31 sig_type=std_logic lab=fn}
N 2620 -260 2640 -260 {lab=vss}
C {devices/lab_pin.sym} 2640 -260 0 0 {name=n32 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 -260 0 0 {name=QF8 model=npn13G2 spiceprefix=X Nx=1}
N 2820 -290 2820 -310 {lab=vcc}
C {devices/lab_pin.sym} 2820 -310 0 0 {name=n33 sig_type=std_logic lab=vcc}
N 2780 -260 2760 -260 {lab=inn}
C {devices/lab_pin.sym} 2760 -260 0 1 {name=n34 sig_type=std_logic lab=inn}
N 2820 -230 2820 -210 {lab=fn}
C {devices/lab_pin.sym} 2820 -210 0 0 {name=n35 sig_type=std_logic lab=fn}
N 2820 -260 2840 -260 {lab=vss}
C {devices/lab_pin.sym} 2840 -260 0 0 {name=n36 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -800 260 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
N -780 230 -780 210 {lab=ibias}
C {devices/lab_pin.sym} -780 210 0 0 {name=n37 sig_type=std_logic lab=ibias}
N -820 260 -840 260 {lab=ibias}
C {devices/lab_pin.sym} -840 260 0 1 {name=n38 sig_type=std_logic lab=ibias}
N -780 290 -780 310 {lab=er}
C {devices/lab_pin.sym} -780 310 0 0 {name=n39 sig_type=std_logic lab=er}
N -780 260 -760 260 {lab=vss}
C {devices/lab_pin.sym} -760 260 0 0 {name=n40 sig_type=std_logic lab=vss}
T {QR, RR: ibias diode, 0.15 V on RR keeps the tails out of saturation} -860 330 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} -780 520 0 0 {name=RR w=0.5e-6 l=2.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -780 490 -780 470 {lab=er}
C {devices/lab_pin.sym} -780 470 0 0 {name=n41 sig_type=std_logic lab=er}
N -780 550 -780 570 {lab=vss}
C {devices/lab_pin.sym} -780 570 0 0 {name=n42 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 100 260 0 0 {name=RE1 w=2.0e-6 l=27.51e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 100 230 100 210 {lab=fp}
C {devices/lab_pin.sym} 100 210 0 0 {name=n43 sig_type=std_logic lab=fp}
N 100 290 100 310 {lab=vss}
C {devices/lab_pin.sym} 100 310 0 0 {name=n44 sig_type=std_logic lab=vss}
T {RE1-RE2: 0.4 mA pull-down, a resistor because it matches far better than an HBT sink} 40 330 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 2500 260 0 0 {name=RE2 w=2.0e-6 l=27.51e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2500 230 2500 210 {lab=fn}
C {devices/lab_pin.sym} 2500 210 0 0 {name=n45 sig_type=std_logic lab=fn}
N 2500 290 2500 310 {lab=vss}
C {devices/lab_pin.sym} 2500 310 0 0 {name=n46 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
N 620 -30 620 -50 {lab=outn}
C {devices/lab_pin.sym} 620 -50 0 0 {name=n47 sig_type=std_logic lab=outn}
N 580 0 560 0 {lab=fp}
C {devices/lab_pin.sym} 560 0 0 1 {name=n48 sig_type=std_logic lab=fp}
N 620 30 620 50 {lab=tail}
C {devices/lab_pin.sym} 620 50 0 0 {name=n49 sig_type=std_logic lab=tail}
N 620 0 640 0 {lab=vss}
C {devices/lab_pin.sym} 640 0 0 0 {name=n50 sig_type=std_logic lab=vss}
T {QA1-QB4: four single emitters a side for matching, 0.65 mA each when on} 540 70 0 0 0.16 0.16 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
N 820 -30 820 -50 {lab=outn}
C {devices/lab_pin.sym} 820 -50 0 0 {name=n51 sig_type=std_logic lab=outn}
N 780 0 760 0 {lab=fp}
C {devices/lab_pin.sym} 760 0 0 1 {name=n52 sig_type=std_logic lab=fp}
N 820 30 820 50 {lab=tail}
C {devices/lab_pin.sym} 820 50 0 0 {name=n53 sig_type=std_logic lab=tail}
N 820 0 840 0 {lab=vss}
C {devices/lab_pin.sym} 840 0 0 0 {name=n54 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=1}
N 1020 -30 1020 -50 {lab=outn}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=n55 sig_type=std_logic lab=outn}
N 980 0 960 0 {lab=fp}
C {devices/lab_pin.sym} 960 0 0 1 {name=n56 sig_type=std_logic lab=fp}
N 1020 30 1020 50 {lab=tail}
C {devices/lab_pin.sym} 1020 50 0 0 {name=n57 sig_type=std_logic lab=tail}
N 1020 0 1040 0 {lab=vss}
C {devices/lab_pin.sym} 1040 0 0 0 {name=n58 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QA4 model=npn13G2 spiceprefix=X Nx=1}
N 1220 -30 1220 -50 {lab=outn}
C {devices/lab_pin.sym} 1220 -50 0 0 {name=n59 sig_type=std_logic lab=outn}
N 1180 0 1160 0 {lab=fp}
C {devices/lab_pin.sym} 1160 0 0 1 {name=n60 sig_type=std_logic lab=fp}
N 1220 30 1220 50 {lab=tail}
C {devices/lab_pin.sym} 1220 50 0 0 {name=n61 sig_type=std_logic lab=tail}
N 1220 0 1240 0 {lab=vss}
C {devices/lab_pin.sym} 1240 0 0 0 {name=n62 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
N 1420 -30 1420 -50 {lab=outp}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=n63 sig_type=std_logic lab=outp}
N 1380 0 1360 0 {lab=fn}
C {devices/lab_pin.sym} 1360 0 0 1 {name=n64 sig_type=std_logic lab=fn}
N 1420 30 1420 50 {lab=tail}
C {devices/lab_pin.sym} 1420 50 0 0 {name=n65 sig_type=std_logic lab=tail}
N 1420 0 1440 0 {lab=vss}
C {devices/lab_pin.sym} 1440 0 0 0 {name=n66 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
N 1620 -30 1620 -50 {lab=outp}
C {devices/lab_pin.sym} 1620 -50 0 0 {name=n67 sig_type=std_logic lab=outp}
N 1580 0 1560 0 {lab=fn}
C {devices/lab_pin.sym} 1560 0 0 1 {name=n68 sig_type=std_logic lab=fn}
N 1620 30 1620 50 {lab=tail}
C {devices/lab_pin.sym} 1620 50 0 0 {name=n69 sig_type=std_logic lab=tail}
N 1620 0 1640 0 {lab=vss}
C {devices/lab_pin.sym} 1640 0 0 0 {name=n70 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
N 1820 -30 1820 -50 {lab=outp}
C {devices/lab_pin.sym} 1820 -50 0 0 {name=n71 sig_type=std_logic lab=outp}
N 1780 0 1760 0 {lab=fn}
C {devices/lab_pin.sym} 1760 0 0 1 {name=n72 sig_type=std_logic lab=fn}
N 1820 30 1820 50 {lab=tail}
C {devices/lab_pin.sym} 1820 50 0 0 {name=n73 sig_type=std_logic lab=tail}
N 1820 0 1840 0 {lab=vss}
C {devices/lab_pin.sym} 1840 0 0 0 {name=n74 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=1}
N 2020 -30 2020 -50 {lab=outp}
C {devices/lab_pin.sym} 2020 -50 0 0 {name=n75 sig_type=std_logic lab=outp}
N 1980 0 1960 0 {lab=fn}
C {devices/lab_pin.sym} 1960 0 0 1 {name=n76 sig_type=std_logic lab=fn}
N 2020 30 2020 50 {lab=tail}
C {devices/lab_pin.sym} 2020 50 0 0 {name=n77 sig_type=std_logic lab=tail}
N 2020 0 2040 0 {lab=vss}
C {devices/lab_pin.sym} 2040 0 0 0 {name=n78 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 260 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=1}
N 1020 230 1020 210 {lab=tail}
C {devices/lab_pin.sym} 1020 210 0 0 {name=n79 sig_type=std_logic lab=tail}
N 980 260 960 260 {lab=ibias}
C {devices/lab_pin.sym} 960 260 0 1 {name=n80 sig_type=std_logic lab=ibias}
N 1020 290 1020 310 {lab=et}
C {devices/lab_pin.sym} 1020 310 0 0 {name=n81 sig_type=std_logic lab=et}
N 1020 260 1040 260 {lab=vss}
C {devices/lab_pin.sym} 1040 260 0 0 {name=n82 sig_type=std_logic lab=vss}
T {QT1-QT3: single emitters near nine times the bias density, so their PTAT drop offsets that of ibias} 940 330 0 0 0.16 0.16 {}
C {sg13g2_pr/npn13G2.sym} 1200 260 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=1}
N 1220 230 1220 210 {lab=tail}
C {devices/lab_pin.sym} 1220 210 0 0 {name=n83 sig_type=std_logic lab=tail}
N 1180 260 1160 260 {lab=ibias}
C {devices/lab_pin.sym} 1160 260 0 1 {name=n84 sig_type=std_logic lab=ibias}
N 1220 290 1220 310 {lab=et}
C {devices/lab_pin.sym} 1220 310 0 0 {name=n85 sig_type=std_logic lab=et}
N 1220 260 1240 260 {lab=vss}
C {devices/lab_pin.sym} 1240 260 0 0 {name=n86 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 260 0 0 {name=QT3 model=npn13G2 spiceprefix=X Nx=1}
N 1420 230 1420 210 {lab=tail}
C {devices/lab_pin.sym} 1420 210 0 0 {name=n87 sig_type=std_logic lab=tail}
N 1380 260 1360 260 {lab=ibias}
C {devices/lab_pin.sym} 1360 260 0 1 {name=n88 sig_type=std_logic lab=ibias}
N 1420 290 1420 310 {lab=et}
C {devices/lab_pin.sym} 1420 310 0 0 {name=n89 sig_type=std_logic lab=et}
N 1420 260 1440 260 {lab=vss}
C {devices/lab_pin.sym} 1440 260 0 0 {name=n90 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1220 520 0 0 {name=RT w=10.0e-6 l=0.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1220 490 1220 470 {lab=et}
C {devices/lab_pin.sym} 1220 470 0 0 {name=n91 sig_type=std_logic lab=et}
N 1220 550 1220 570 {lab=vss}
C {devices/lab_pin.sym} 1220 570 0 0 {name=n92 sig_type=std_logic lab=vss}
T {RT: 2.6 mA tail at tt, 10 um wide} 1160 590 0 0 0.16 0.16 {}
C {devices/capa.sym} 0 800 0 0 {name=Cw1 m=1 value=2f}
N 0 770 0 750 {lab=er}
C {devices/lab_pin.sym} 0 750 0 0 {name=n93 sig_type=std_logic lab=er}
N 0 830 0 850 {lab=vss}
C {devices/lab_pin.sym} 0 850 0 0 {name=n94 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 800 0 0 {name=Cw2 m=1 value=2f}
N 200 770 200 750 {lab=fp}
C {devices/lab_pin.sym} 200 750 0 0 {name=n95 sig_type=std_logic lab=fp}
N 200 830 200 850 {lab=vss}
C {devices/lab_pin.sym} 200 850 0 0 {name=n96 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 800 0 0 {name=Cw3 m=1 value=2f}
N 400 770 400 750 {lab=fn}
C {devices/lab_pin.sym} 400 750 0 0 {name=n97 sig_type=std_logic lab=fn}
N 400 830 400 850 {lab=vss}
C {devices/lab_pin.sym} 400 850 0 0 {name=n98 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 800 0 0 {name=Cw4 m=1 value=2f}
N 600 770 600 750 {lab=tail}
C {devices/lab_pin.sym} 600 750 0 0 {name=n99 sig_type=std_logic lab=tail}
N 600 830 600 850 {lab=vss}
C {devices/lab_pin.sym} 600 850 0 0 {name=n100 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 800 0 0 {name=Cw5 m=1 value=2f}
N 800 770 800 750 {lab=et}
C {devices/lab_pin.sym} 800 750 0 0 {name=n101 sig_type=std_logic lab=et}
N 800 830 800 850 {lab=vss}
C {devices/lab_pin.sym} 800 850 0 0 {name=n102 sig_type=std_logic lab=vss}
T {Cw1-Cw5: 2 fF wire estimate on each inner net} -400 -120 0 0 0.25 0.25 {}
