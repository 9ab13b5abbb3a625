v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kq_filter: passive loop filter} -160 -230 0 0 0.4 0.4 {}
C {iopin.sym} -120 0 0 1 {name=p_vtune lab=vtune}
C {iopin.sym} 1740 0 0 0 {name=p_vc1 lab=vc1}
C {iopin.sym} -120 110 0 1 {name=p_vss lab=vss}
C {sg13g2_pr/rppd.sym} 100 0 3 0 {name=R1 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 220 0 3 0 {name=R2 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 340 0 3 0 {name=R3 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 460 0 3 0 {name=R4 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 580 0 3 0 {name=R5 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 0 3 0 {name=R6 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 0 3 0 {name=R7 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 920 30 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 980 30 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1040 30 0 0 {name=C3 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 30 0 0 {name=C4 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1160 30 0 0 {name=C5 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1220 30 0 0 {name=C6 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1280 30 0 0 {name=C7 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1340 30 0 0 {name=C8 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1400 30 0 0 {name=C9 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1460 30 0 0 {name=C10 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1520 30 0 0 {name=C11 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1580 30 0 0 {name=C12 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1640 30 0 0 {name=C13 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1700 30 0 0 {name=C14 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 30 0 0 {name=C15 model=cap_cmim w=24.9e-6 l=24.9e-6 m=1 spiceprefix=X}
C {capa.sym} 160 30 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 280 30 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 400 30 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 520 30 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 640 30 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 760 30 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N -120 0 0 0 {}
N 0 0 70 0 {}
N 130 0 160 0 {}
N 160 0 190 0 {}
N 250 0 280 0 {}
N 280 0 310 0 {}
N 370 0 400 0 {}
N 400 0 430 0 {}
N 490 0 520 0 {}
N 520 0 550 0 {}
N 610 0 640 0 {}
N 640 0 670 0 {}
N 730 0 760 0 {}
N 760 0 790 0 {}
N 850 0 920 0 {}
N 920 0 980 0 {}
N 980 0 1040 0 {}
N 1040 0 1100 0 {}
N 1100 0 1160 0 {}
N 1160 0 1220 0 {}
N 1220 0 1280 0 {}
N 1280 0 1340 0 {}
N 1340 0 1400 0 {}
N 1400 0 1460 0 {}
N 1460 0 1520 0 {}
N 1520 0 1580 0 {}
N 1580 0 1640 0 {}
N 1640 0 1700 0 {}
N 1700 0 1740 0 {}
N 0 60 0 110 {}
N 160 60 160 110 {}
N 280 60 280 110 {}
N 400 60 400 110 {}
N 520 60 520 110 {}
N 640 60 640 110 {}
N 760 60 760 110 {}
N 920 60 920 110 {}
N 980 60 980 110 {}
N 1040 60 1040 110 {}
N 1100 60 1100 110 {}
N 1160 60 1160 110 {}
N 1220 60 1220 110 {}
N 1280 60 1280 110 {}
N 1340 60 1340 110 {}
N 1400 60 1400 110 {}
N 1460 60 1460 110 {}
N 1520 60 1520 110 {}
N 1580 60 1580 110 {}
N 1640 60 1640 110 {}
N 1700 60 1700 110 {}
N -120 110 0 110 {}
N 0 110 160 110 {}
N 160 110 280 110 {}
N 280 110 400 110 {}
N 400 110 520 110 {}
N 520 110 640 110 {}
N 640 110 760 110 {}
N 760 110 920 110 {}
N 920 110 980 110 {}
N 980 110 1040 110 {}
N 1040 110 1100 110 {}
N 1100 110 1160 110 {}
N 1160 110 1220 110 {}
N 1220 110 1280 110 {}
N 1280 110 1340 110 {}
N 1340 110 1400 110 {}
N 1400 110 1460 110 {}
N 1460 110 1520 110 {}
N 1520 110 1580 110 {}
N 1580 110 1640 110 {}
N 1640 110 1700 110 {}
T {R1-R7: loop R1 = 7 x 2.0 kohm = 14 kohm (w=2u l=15.2u each),
w=2u for spread. Resize by the segment count.} 60 -120 0 0 0.2 0.2 {}
T {C1-C14: loop C1 = 14 x 2.0 pF = 28 pF (w=l=36.5u each)} 900 -120 0 0 0.2 0.2 {}
T {C15: loop C2 = C1/30 = 0.93 pF (w=l=24.9u)} -140 140 0 0 0.2 0.2 {}
T {Cw1-Cw6: wire estimates between segments} 160 140 0 0 0.2 0.2 {}
