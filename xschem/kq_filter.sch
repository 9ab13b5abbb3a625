v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 100 100 0 0 {name=p_vtune lab=vtune}
C {iopin.sym} 360 100 0 0 {name=p_vc1 lab=vc1}
C {iopin.sym} 620 100 0 0 {name=p_vss lab=vss}
T {R1 = 7 x 2.0 kohm rppd (w=2u l=15.2u each) = 14 kohm. Resize by the segment count.} 40 300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 500 0 0 {name=R1 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 100 470 100 450 {lab=vtune}
C {lab_pin.sym} 100 450 0 0 {name=l6 sig_type=std_logic lab=vtune}
N 100 530 100 550 {lab=r1}
C {lab_pin.sym} 100 550 0 0 {name=l8 sig_type=std_logic lab=r1}
T {R1-R7: 2.0 kohm each, w=2u for spread} 40 562 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 360 500 0 0 {name=R2 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 360 470 360 450 {lab=r1}
C {lab_pin.sym} 360 450 0 0 {name=l12 sig_type=std_logic lab=r1}
N 360 530 360 550 {lab=r2}
C {lab_pin.sym} 360 550 0 0 {name=l14 sig_type=std_logic lab=r2}
C {sg13g2_pr/rppd.sym} 620 500 0 0 {name=R3 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 620 470 620 450 {lab=r2}
C {lab_pin.sym} 620 450 0 0 {name=l17 sig_type=std_logic lab=r2}
N 620 530 620 550 {lab=r3}
C {lab_pin.sym} 620 550 0 0 {name=l19 sig_type=std_logic lab=r3}
C {sg13g2_pr/rppd.sym} 880 500 0 0 {name=R4 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 880 470 880 450 {lab=r3}
C {lab_pin.sym} 880 450 0 0 {name=l22 sig_type=std_logic lab=r3}
N 880 530 880 550 {lab=r4}
C {lab_pin.sym} 880 550 0 0 {name=l24 sig_type=std_logic lab=r4}
C {sg13g2_pr/rppd.sym} 1140 500 0 0 {name=R5 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1140 470 1140 450 {lab=r4}
C {lab_pin.sym} 1140 450 0 0 {name=l27 sig_type=std_logic lab=r4}
N 1140 530 1140 550 {lab=r5}
C {lab_pin.sym} 1140 550 0 0 {name=l29 sig_type=std_logic lab=r5}
C {sg13g2_pr/rppd.sym} 1400 500 0 0 {name=R6 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1400 470 1400 450 {lab=r5}
C {lab_pin.sym} 1400 450 0 0 {name=l32 sig_type=std_logic lab=r5}
N 1400 530 1400 550 {lab=r6}
C {lab_pin.sym} 1400 550 0 0 {name=l34 sig_type=std_logic lab=r6}
C {sg13g2_pr/rppd.sym} 1660 500 0 0 {name=R7 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1660 470 1660 450 {lab=r6}
C {lab_pin.sym} 1660 450 0 0 {name=l37 sig_type=std_logic lab=r6}
N 1660 530 1660 550 {lab=vc1}
C {lab_pin.sym} 1660 550 0 0 {name=l39 sig_type=std_logic lab=vc1}
T {C1 = 14 x 2.0 pF cap_cmim (w=l=36.5u each) = 28 pF. C2 = C1/30 = 0.93 pF (w=l=24.9u).} 40 700 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 900 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 100 870 100 850 {lab=vc1}
C {lab_pin.sym} 100 850 0 0 {name=l43 sig_type=std_logic lab=vc1}
N 100 930 100 950 {lab=vss}
C {lab_pin.sym} 100 950 0 0 {name=l45 sig_type=std_logic lab=vss}
T {C1-C14: 2.0 pF units of C1} 40 962 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 360 900 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 360 870 360 850 {lab=vc1}
C {lab_pin.sym} 360 850 0 0 {name=l49 sig_type=std_logic lab=vc1}
N 360 930 360 950 {lab=vss}
C {lab_pin.sym} 360 950 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 900 0 0 {name=C3 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 620 870 620 850 {lab=vc1}
C {lab_pin.sym} 620 850 0 0 {name=l54 sig_type=std_logic lab=vc1}
N 620 930 620 950 {lab=vss}
C {lab_pin.sym} 620 950 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 880 900 0 0 {name=C4 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 880 870 880 850 {lab=vc1}
C {lab_pin.sym} 880 850 0 0 {name=l59 sig_type=std_logic lab=vc1}
N 880 930 880 950 {lab=vss}
C {lab_pin.sym} 880 950 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 900 0 0 {name=C5 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 1140 870 1140 850 {lab=vc1}
C {lab_pin.sym} 1140 850 0 0 {name=l64 sig_type=std_logic lab=vc1}
N 1140 930 1140 950 {lab=vss}
C {lab_pin.sym} 1140 950 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 900 0 0 {name=C6 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 1400 870 1400 850 {lab=vc1}
C {lab_pin.sym} 1400 850 0 0 {name=l69 sig_type=std_logic lab=vc1}
N 1400 930 1400 950 {lab=vss}
C {lab_pin.sym} 1400 950 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1660 900 0 0 {name=C7 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 1660 870 1660 850 {lab=vc1}
C {lab_pin.sym} 1660 850 0 0 {name=l74 sig_type=std_logic lab=vc1}
N 1660 930 1660 950 {lab=vss}
C {lab_pin.sym} 1660 950 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1920 900 0 0 {name=C8 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 1920 870 1920 850 {lab=vc1}
C {lab_pin.sym} 1920 850 0 0 {name=l79 sig_type=std_logic lab=vc1}
N 1920 930 1920 950 {lab=vss}
C {lab_pin.sym} 1920 950 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 1100 0 0 {name=C9 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 100 1070 100 1050 {lab=vc1}
C {lab_pin.sym} 100 1050 0 0 {name=l84 sig_type=std_logic lab=vc1}
N 100 1130 100 1150 {lab=vss}
C {lab_pin.sym} 100 1150 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 1100 0 0 {name=C10 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 360 1070 360 1050 {lab=vc1}
C {lab_pin.sym} 360 1050 0 0 {name=l89 sig_type=std_logic lab=vc1}
N 360 1130 360 1150 {lab=vss}
C {lab_pin.sym} 360 1150 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 1100 0 0 {name=C11 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 620 1070 620 1050 {lab=vc1}
C {lab_pin.sym} 620 1050 0 0 {name=l94 sig_type=std_logic lab=vc1}
N 620 1130 620 1150 {lab=vss}
C {lab_pin.sym} 620 1150 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 880 1100 0 0 {name=C12 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 880 1070 880 1050 {lab=vc1}
C {lab_pin.sym} 880 1050 0 0 {name=l99 sig_type=std_logic lab=vc1}
N 880 1130 880 1150 {lab=vss}
C {lab_pin.sym} 880 1150 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 1100 0 0 {name=C13 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 1140 1070 1140 1050 {lab=vc1}
C {lab_pin.sym} 1140 1050 0 0 {name=l104 sig_type=std_logic lab=vc1}
N 1140 1130 1140 1150 {lab=vss}
C {lab_pin.sym} 1140 1150 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 1100 0 0 {name=C14 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 1400 1070 1400 1050 {lab=vc1}
C {lab_pin.sym} 1400 1050 0 0 {name=l109 sig_type=std_logic lab=vc1}
N 1400 1130 1400 1150 {lab=vss}
C {lab_pin.sym} 1400 1150 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 1300 0 0 {name=C15 model=cap_cmim w=24.9e-6 l=24.9e-6 m=1 spiceprefix=X}
N 100 1270 100 1250 {lab=vtune}
C {lab_pin.sym} 100 1250 0 0 {name=l114 sig_type=std_logic lab=vtune}
N 100 1330 100 1350 {lab=vss}
C {lab_pin.sym} 100 1350 0 0 {name=l116 sig_type=std_logic lab=vss}
T {C15: C2, 0.93 pF} 40 1362 0 0 0.16 0.16 {}
C {capa.sym} 100 1500 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 100 1470 100 1450 {lab=r1}
C {lab_pin.sym} 100 1450 0 0 {name=l120 sig_type=std_logic lab=r1}
N 100 1530 100 1550 {lab=vss}
C {lab_pin.sym} 100 1550 0 0 {name=l122 sig_type=std_logic lab=vss}
T {Cw1: wire estimate on r1} 40 1562 0 0 0.16 0.16 {}
C {capa.sym} 360 1500 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 360 1470 360 1450 {lab=r2}
C {lab_pin.sym} 360 1450 0 0 {name=l126 sig_type=std_logic lab=r2}
N 360 1530 360 1550 {lab=vss}
C {lab_pin.sym} 360 1550 0 0 {name=l128 sig_type=std_logic lab=vss}
T {Cw2: wire estimate on r2} 300 1562 0 0 0.16 0.16 {}
C {capa.sym} 620 1500 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 620 1470 620 1450 {lab=r3}
C {lab_pin.sym} 620 1450 0 0 {name=l132 sig_type=std_logic lab=r3}
N 620 1530 620 1550 {lab=vss}
C {lab_pin.sym} 620 1550 0 0 {name=l134 sig_type=std_logic lab=vss}
T {Cw3: wire estimate on r3} 560 1562 0 0 0.16 0.16 {}
C {capa.sym} 880 1500 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 880 1470 880 1450 {lab=r4}
C {lab_pin.sym} 880 1450 0 0 {name=l138 sig_type=std_logic lab=r4}
N 880 1530 880 1550 {lab=vss}
C {lab_pin.sym} 880 1550 0 0 {name=l140 sig_type=std_logic lab=vss}
T {Cw4: wire estimate on r4} 820 1562 0 0 0.16 0.16 {}
C {capa.sym} 1140 1500 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 1140 1470 1140 1450 {lab=r5}
C {lab_pin.sym} 1140 1450 0 0 {name=l144 sig_type=std_logic lab=r5}
N 1140 1530 1140 1550 {lab=vss}
C {lab_pin.sym} 1140 1550 0 0 {name=l146 sig_type=std_logic lab=vss}
T {Cw5: wire estimate on r5} 1080 1562 0 0 0.16 0.16 {}
C {capa.sym} 1400 1500 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 1400 1470 1400 1450 {lab=r6}
C {lab_pin.sym} 1400 1450 0 0 {name=l150 sig_type=std_logic lab=r6}
N 1400 1530 1400 1550 {lab=vss}
C {lab_pin.sym} 1400 1550 0 0 {name=l152 sig_type=std_logic lab=vss}
T {Cw6: wire estimate on r6} 1340 1562 0 0 0.16 0.16 {}
