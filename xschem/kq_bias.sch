v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 100 -300 0 0 {name=p1 lab=en}
C {devices/opin.sym} 220 -300 0 0 {name=p2 lab=ib_ring}
C {devices/opin.sym} 340 -300 0 0 {name=p3 lab=ib_qdiv}
C {devices/opin.sym} 460 -300 0 0 {name=p4 lab=ib_div2}
C {devices/opin.sym} 580 -300 0 0 {name=p5 lab=ib_load}
C {devices/opin.sym} 700 -300 0 0 {name=p6 lab=ib_outi}
C {devices/opin.sym} 820 -300 0 0 {name=p7 lab=ib_outq}
C {devices/opin.sym} 940 -300 0 0 {name=p8 lab=ib_c2c}
C {devices/opin.sym} 1060 -300 0 0 {name=p9 lab=iref_cp}
C {devices/opin.sym} 1180 -300 0 0 {name=p10 lab=iref_pre}
C {devices/iopin.sym} 1300 -300 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} 1420 -300 0 0 {name=p12 lab=vcc}
C {devices/iopin.sym} 1540 -300 0 0 {name=p13 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {M1-M2: en inverter} 140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=M2 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 480 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=M3 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=enhb}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 740 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {M3-M6: en shifted to vcc, nMOS 4x the pMOS at 1.14 V drive} 660 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 0 0 0 {name=M4 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l13 sig_type=std_logic lab=enh}
C {devices/lab_pin.sym} 960 0 0 0 {name=l14 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 0 0 0 {name=M5 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l17 sig_type=std_logic lab=enhb}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 sig_type=std_logic lab=enh}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l19 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l20 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M6 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l21 sig_type=std_logic lab=enh}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=enhb}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l23 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 0 0 0 {name=M7 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 30 0 0 {name=l25 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l26 sig_type=std_logic lab=enh}
C {devices/lab_pin.sym} 1780 -30 0 0 {name=l27 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l28 sig_type=std_logic lab=vcc}
T {M7-M8: off pulls gp, gc to vcc} 1700 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 0 0 0 {name=M8 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 30 0 0 {name=l29 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l30 sig_type=std_logic lab=enh}
C {devices/lab_pin.sym} 2040 -30 0 0 {name=l31 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l32 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=M60 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l33 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 180 200 0 0 {name=l34 sig_type=std_logic lab=enh}
C {devices/lab_pin.sym} 220 170 0 0 {name=l35 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 220 200 0 0 {name=l36 sig_type=std_logic lab=vcc}
T {M60: off shorts the cascode diode M19} 140 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 200 0 0 {name=M9 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 0 {name=l37 sig_type=std_logic lab=nsu}
C {devices/lab_pin.sym} 440 200 0 0 {name=l38 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 480 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {M9-M11: off holds start-up, ny, nb low} 400 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=M10 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 0 {name=l41 sig_type=std_logic lab=ny}
C {devices/lab_pin.sym} 700 200 0 0 {name=l42 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 740 230 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 200 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 200 0 0 {name=M11 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l45 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 960 200 0 0 {name=l46 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 200 0 0 {name=M12 l=10e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l49 sig_type=std_logic lab=nsu}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l50 sig_type=std_logic lab=enhb}
C {devices/lab_pin.sym} 1260 170 0 0 {name=l51 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l52 sig_type=std_logic lab=vcc}
T {M12: weak pull-up, about 2 uA, Q5 wins once the core runs} 1180 250 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1500 200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l53 sig_type=std_logic lab=nsu}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l54 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l56 sig_type=std_logic lab=vss}
T {Q5: senses core current} 1440 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1760 200 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 170 0 0 {name=l57 sig_type=std_logic lab=nsu}
C {devices/lab_pin.sym} 1760 230 0 0 {name=l58 sig_type=std_logic lab=vss}
T {C2: 0.1 pF, slows nsu so the kick ends cleanly} 1700 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 200 0 0 {name=M13 l=1e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 170 0 0 {name=l59 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l60 sig_type=std_logic lab=nsu}
C {devices/lab_pin.sym} 2040 230 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 200 0 0 {name=l62 sig_type=std_logic lab=vss}
T {M13: kick, pulls gp down while nsu is high} 1960 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=M14 l=2e-6 w=40e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 0 {name=l63 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 180 400 0 0 {name=l64 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 220 370 0 0 {name=l65 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 220 400 0 0 {name=l66 sig_type=std_logic lab=vcc}
T {M14-M15: 40u/2u, 22 uA at 0.25 V overdrive} 140 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 400 0 0 {name=M15 l=2e-6 w=40e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 430 0 0 {name=l67 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 440 400 0 0 {name=l68 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 480 370 0 0 {name=l69 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 480 400 0 0 {name=l70 sig_type=std_logic lab=vcc}
C {sg13g2_pr/npn13G2.sym} 720 400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 740 370 0 0 {name=l71 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 700 400 0 0 {name=l72 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 740 430 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 400 0 0 {name=l74 sig_type=std_logic lab=vss}
T {Q1: Nx=1} 660 450 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 980 400 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l75 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 960 400 0 0 {name=l76 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l77 sig_type=std_logic lab=ne2}
C {devices/lab_pin.sym} 1000 400 0 0 {name=l78 sig_type=std_logic lab=vss}
T {Q2: Nx=8, dVbe = Vt ln 8 across RP} 920 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1240 400 0 0 {name=RP1 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1240 370 0 0 {name=l79 sig_type=std_logic lab=ne2}
C {devices/lab_pin.sym} 1240 430 0 0 {name=l80 sig_type=std_logic lab=rp1}
T {RP: 2 units, 2.4 kohm} 1180 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=RP2 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l81 sig_type=std_logic lab=rp1}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 400 0 0 {name=M16 l=2e-6 w=40e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 430 0 0 {name=l83 sig_type=std_logic lab=ny}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l84 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1780 370 0 0 {name=l85 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l86 sig_type=std_logic lab=vcc}
T {M16: PTAT load of Q4} 1700 450 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2020 400 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2040 370 0 0 {name=l87 sig_type=std_logic lab=ny}
C {devices/lab_pin.sym} 2000 400 0 0 {name=l88 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 2040 430 0 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 400 0 0 {name=l90 sig_type=std_logic lab=vss}
T {Q4: Nx=1, same density as Q1} 1960 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=M17 l=1e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l91 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 180 600 0 0 {name=l92 sig_type=std_logic lab=ny}
C {devices/lab_pin.sym} 220 630 0 0 {name=l93 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 220 600 0 0 {name=l94 sig_type=std_logic lab=vss}
T {M17: follower, drives Vbe/RC} 140 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 460 600 0 0 {name=C1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 570 0 0 {name=l95 sig_type=std_logic lab=ny}
C {devices/lab_pin.sym} 460 630 0 0 {name=l96 sig_type=std_logic lab=vss}
T {C1: 1 pF, sets the Vbe/R loop's dominant pole} 400 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 600 0 0 {name=M18 l=2e-6 w=40e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 630 0 0 {name=l97 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 700 600 0 0 {name=l98 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 740 570 0 0 {name=l99 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 740 600 0 0 {name=l100 sig_type=std_logic lab=vcc}
T {M18: gc diode, 28 uA} 660 650 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 980 600 0 0 {name=RC1 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 980 570 0 0 {name=l101 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 980 630 0 0 {name=l102 sig_type=std_logic lab=rc1}
T {RC: 22 units, 26.4 kohm} 920 650 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1240 600 0 0 {name=RC2 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1240 570 0 0 {name=l103 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 1240 630 0 0 {name=l104 sig_type=std_logic lab=rc2}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=RC3 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l105 sig_type=std_logic lab=rc2}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l106 sig_type=std_logic lab=rc3}
C {sg13g2_pr/rppd.sym} 1760 600 0 0 {name=RC4 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1760 570 0 0 {name=l107 sig_type=std_logic lab=rc3}
C {devices/lab_pin.sym} 1760 630 0 0 {name=l108 sig_type=std_logic lab=rc4}
C {sg13g2_pr/rppd.sym} 2020 600 0 0 {name=RC5 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l109 sig_type=std_logic lab=rc4}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l110 sig_type=std_logic lab=rc5}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=RC6 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 770 0 0 {name=l111 sig_type=std_logic lab=rc5}
C {devices/lab_pin.sym} 200 830 0 0 {name=l112 sig_type=std_logic lab=rc6}
C {sg13g2_pr/rppd.sym} 460 800 0 0 {name=RC7 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 460 770 0 0 {name=l113 sig_type=std_logic lab=rc6}
C {devices/lab_pin.sym} 460 830 0 0 {name=l114 sig_type=std_logic lab=rc7}
C {sg13g2_pr/rppd.sym} 720 800 0 0 {name=RC8 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 770 0 0 {name=l115 sig_type=std_logic lab=rc7}
C {devices/lab_pin.sym} 720 830 0 0 {name=l116 sig_type=std_logic lab=rc8}
C {sg13g2_pr/rppd.sym} 980 800 0 0 {name=RC9 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 980 770 0 0 {name=l117 sig_type=std_logic lab=rc8}
C {devices/lab_pin.sym} 980 830 0 0 {name=l118 sig_type=std_logic lab=rc9}
C {sg13g2_pr/rppd.sym} 1240 800 0 0 {name=RC10 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1240 770 0 0 {name=l119 sig_type=std_logic lab=rc9}
C {devices/lab_pin.sym} 1240 830 0 0 {name=l120 sig_type=std_logic lab=rc10}
C {sg13g2_pr/rppd.sym} 1500 800 0 0 {name=RC11 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 770 0 0 {name=l121 sig_type=std_logic lab=rc10}
C {devices/lab_pin.sym} 1500 830 0 0 {name=l122 sig_type=std_logic lab=rc11}
C {sg13g2_pr/rppd.sym} 1760 800 0 0 {name=RC12 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1760 770 0 0 {name=l123 sig_type=std_logic lab=rc11}
C {devices/lab_pin.sym} 1760 830 0 0 {name=l124 sig_type=std_logic lab=rc12}
C {sg13g2_pr/rppd.sym} 2020 800 0 0 {name=RC13 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l125 sig_type=std_logic lab=rc12}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l126 sig_type=std_logic lab=rc13}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=RC14 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 970 0 0 {name=l127 sig_type=std_logic lab=rc13}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l128 sig_type=std_logic lab=rc14}
C {sg13g2_pr/rppd.sym} 460 1000 0 0 {name=RC15 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 460 970 0 0 {name=l129 sig_type=std_logic lab=rc14}
C {devices/lab_pin.sym} 460 1030 0 0 {name=l130 sig_type=std_logic lab=rc15}
C {sg13g2_pr/rppd.sym} 720 1000 0 0 {name=RC16 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 970 0 0 {name=l131 sig_type=std_logic lab=rc15}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l132 sig_type=std_logic lab=rc16}
C {sg13g2_pr/rppd.sym} 980 1000 0 0 {name=RC17 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 980 970 0 0 {name=l133 sig_type=std_logic lab=rc16}
C {devices/lab_pin.sym} 980 1030 0 0 {name=l134 sig_type=std_logic lab=rc17}
C {sg13g2_pr/rppd.sym} 1240 1000 0 0 {name=RC18 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1240 970 0 0 {name=l135 sig_type=std_logic lab=rc17}
C {devices/lab_pin.sym} 1240 1030 0 0 {name=l136 sig_type=std_logic lab=rc18}
C {sg13g2_pr/rppd.sym} 1500 1000 0 0 {name=RC19 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 970 0 0 {name=l137 sig_type=std_logic lab=rc18}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=l138 sig_type=std_logic lab=rc19}
C {sg13g2_pr/rppd.sym} 1760 1000 0 0 {name=RC20 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1760 970 0 0 {name=l139 sig_type=std_logic lab=rc19}
C {devices/lab_pin.sym} 1760 1030 0 0 {name=l140 sig_type=std_logic lab=rc20}
C {sg13g2_pr/rppd.sym} 2020 1000 0 0 {name=RC21 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l141 sig_type=std_logic lab=rc20}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l142 sig_type=std_logic lab=rc21}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=RC22 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l143 sig_type=std_logic lab=rc21}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1200 0 0 {name=M19 l=2e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1230 0 0 {name=l145 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 440 1200 0 0 {name=l146 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 480 1170 0 0 {name=l147 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l148 sig_type=std_logic lab=vcc}
T {M19: weak diode, cascode gate} 400 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 720 1200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 740 1170 0 0 {name=l149 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l150 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 740 1230 0 0 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l152 sig_type=std_logic lab=vss}
T {Q3: 22 uA into M19} 660 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1200 0 0 {name=M20 l=2e-6 w=0.00011 ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l153 sig_type=std_logic lab=sib_ring}
C {devices/lab_pin.sym} 960 1200 0 0 {name=l154 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l155 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1000 1200 0 0 {name=l156 sig_type=std_logic lab=vcc}
T {M20-M22: ib_ring, PTAT 2.7505x, flat 1.2945x unit, cascoded} 920 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1200 0 0 {name=M21 l=2e-6 w=5.178e-05 ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 1230 0 0 {name=l157 sig_type=std_logic lab=sib_ring}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l158 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 1260 1170 0 0 {name=l159 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1260 1200 0 0 {name=l160 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1200 0 0 {name=M22 l=1e-6 w=0.00016 ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l161 sig_type=std_logic lab=ib_ring}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l162 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l163 sig_type=std_logic lab=sib_ring}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l164 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 1200 0 0 {name=M23 l=2e-6 w=0.00011 ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 1230 0 0 {name=l165 sig_type=std_logic lab=sib_qdiv}
C {devices/lab_pin.sym} 1740 1200 0 0 {name=l166 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1780 1170 0 0 {name=l167 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l168 sig_type=std_logic lab=vcc}
T {M23-M25: ib_qdiv, PTAT 2.7505x, flat 1.2945x unit, cascoded} 1700 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 1200 0 0 {name=M24 l=2e-6 w=5.178e-05 ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 1230 0 0 {name=l169 sig_type=std_logic lab=sib_qdiv}
C {devices/lab_pin.sym} 2000 1200 0 0 {name=l170 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 2040 1170 0 0 {name=l171 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2040 1200 0 0 {name=l172 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1400 0 0 {name=M25 l=1e-6 w=0.00016 ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l173 sig_type=std_logic lab=ib_qdiv}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l174 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l175 sig_type=std_logic lab=sib_qdiv}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l176 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1400 0 0 {name=M26 l=2e-6 w=0.00011 ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1430 0 0 {name=l177 sig_type=std_logic lab=sib_div2}
C {devices/lab_pin.sym} 440 1400 0 0 {name=l178 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 480 1370 0 0 {name=l179 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l180 sig_type=std_logic lab=vcc}
T {M26-M28: ib_div2, PTAT 2.7505x, flat 1.2945x unit, cascoded} 400 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1400 0 0 {name=M27 l=2e-6 w=5.178e-05 ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1430 0 0 {name=l181 sig_type=std_logic lab=sib_div2}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l182 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 740 1370 0 0 {name=l183 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 740 1400 0 0 {name=l184 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1400 0 0 {name=M28 l=1e-6 w=0.00016 ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 1430 0 0 {name=l185 sig_type=std_logic lab=ib_div2}
C {devices/lab_pin.sym} 960 1400 0 0 {name=l186 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1000 1370 0 0 {name=l187 sig_type=std_logic lab=sib_div2}
C {devices/lab_pin.sym} 1000 1400 0 0 {name=l188 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1400 0 0 {name=M29 l=2e-6 w=0.00011 ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 1430 0 0 {name=l189 sig_type=std_logic lab=sib_load}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l190 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1260 1370 0 0 {name=l191 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1260 1400 0 0 {name=l192 sig_type=std_logic lab=vcc}
T {M29-M31: ib_load, PTAT 2.7505x, flat 1.2945x unit, cascoded} 1180 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1400 0 0 {name=M30 l=2e-6 w=5.178e-05 ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1430 0 0 {name=l193 sig_type=std_logic lab=sib_load}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l194 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 1520 1370 0 0 {name=l195 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1520 1400 0 0 {name=l196 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 1400 0 0 {name=M31 l=1e-6 w=0.00016 ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 1430 0 0 {name=l197 sig_type=std_logic lab=ib_load}
C {devices/lab_pin.sym} 1740 1400 0 0 {name=l198 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1780 1370 0 0 {name=l199 sig_type=std_logic lab=sib_load}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l200 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 1400 0 0 {name=M32 l=2e-6 w=0.00011 ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 1430 0 0 {name=l201 sig_type=std_logic lab=sib_outi}
C {devices/lab_pin.sym} 2000 1400 0 0 {name=l202 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2040 1370 0 0 {name=l203 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2040 1400 0 0 {name=l204 sig_type=std_logic lab=vcc}
T {M32-M34: ib_outi, PTAT 2.7505x, flat 1.2945x unit, cascoded} 1960 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1600 0 0 {name=M33 l=2e-6 w=5.178e-05 ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l205 sig_type=std_logic lab=sib_outi}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l206 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l207 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l208 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1600 0 0 {name=M34 l=1e-6 w=0.00016 ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1630 0 0 {name=l209 sig_type=std_logic lab=ib_outi}
C {devices/lab_pin.sym} 440 1600 0 0 {name=l210 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 480 1570 0 0 {name=l211 sig_type=std_logic lab=sib_outi}
C {devices/lab_pin.sym} 480 1600 0 0 {name=l212 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1600 0 0 {name=M35 l=2e-6 w=0.00011 ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1630 0 0 {name=l213 sig_type=std_logic lab=sib_outq}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l214 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 740 1570 0 0 {name=l215 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 740 1600 0 0 {name=l216 sig_type=std_logic lab=vcc}
T {M35-M37: ib_outq, PTAT 2.7505x, flat 1.2945x unit, cascoded} 660 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1600 0 0 {name=M36 l=2e-6 w=5.178e-05 ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 1630 0 0 {name=l217 sig_type=std_logic lab=sib_outq}
C {devices/lab_pin.sym} 960 1600 0 0 {name=l218 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 1000 1570 0 0 {name=l219 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1000 1600 0 0 {name=l220 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1600 0 0 {name=M37 l=1e-6 w=0.00016 ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 1630 0 0 {name=l221 sig_type=std_logic lab=ib_outq}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l222 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1260 1570 0 0 {name=l223 sig_type=std_logic lab=sib_outq}
C {devices/lab_pin.sym} 1260 1600 0 0 {name=l224 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1600 0 0 {name=M38 l=2e-6 w=0.00011 ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1630 0 0 {name=l225 sig_type=std_logic lab=sib_c2c}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l226 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1520 1570 0 0 {name=l227 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1520 1600 0 0 {name=l228 sig_type=std_logic lab=vcc}
T {M38-M40: ib_c2c, PTAT 2.7505x, flat 1.2945x unit, cascoded} 1440 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 1600 0 0 {name=M39 l=2e-6 w=5.178e-05 ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 1630 0 0 {name=l229 sig_type=std_logic lab=sib_c2c}
C {devices/lab_pin.sym} 1740 1600 0 0 {name=l230 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 1780 1570 0 0 {name=l231 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l232 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 1600 0 0 {name=M40 l=1e-6 w=0.00016 ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 1630 0 0 {name=l233 sig_type=std_logic lab=ib_c2c}
C {devices/lab_pin.sym} 2000 1600 0 0 {name=l234 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 2040 1570 0 0 {name=l235 sig_type=std_logic lab=sib_c2c}
C {devices/lab_pin.sym} 2040 1600 0 0 {name=l236 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1800 0 0 {name=M41 l=2e-6 w=1.155e-05 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l237 sig_type=std_logic lab=siref_cp}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l238 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l239 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l240 sig_type=std_logic lab=vcc}
T {M41-M43: iref_cp, PTAT 0.2888x, flat 0.6473x unit, cascoded} 140 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1800 0 0 {name=M42 l=2e-6 w=2.589e-05 ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1830 0 0 {name=l241 sig_type=std_logic lab=siref_cp}
C {devices/lab_pin.sym} 440 1800 0 0 {name=l242 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 480 1770 0 0 {name=l243 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 480 1800 0 0 {name=l244 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1800 0 0 {name=M43 l=1e-6 w=4e-05 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1830 0 0 {name=l245 sig_type=std_logic lab=iref_cp}
C {devices/lab_pin.sym} 700 1800 0 0 {name=l246 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 740 1770 0 0 {name=l247 sig_type=std_logic lab=siref_cp}
C {devices/lab_pin.sym} 740 1800 0 0 {name=l248 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1800 0 0 {name=M44 l=2e-6 w=4.62e-05 ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 1830 0 0 {name=l249 sig_type=std_logic lab=siref_pre}
C {devices/lab_pin.sym} 960 1800 0 0 {name=l250 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1000 1770 0 0 {name=l251 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1000 1800 0 0 {name=l252 sig_type=std_logic lab=vcc}
T {M44-M46: iref_pre, PTAT 1.155x, flat 2.589x unit, cascoded} 920 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1800 0 0 {name=M45 l=2e-6 w=0.0001036 ng=11 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 1830 0 0 {name=l253 sig_type=std_logic lab=siref_pre}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l254 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 1260 1770 0 0 {name=l255 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1260 1800 0 0 {name=l256 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1800 0 0 {name=M46 l=1e-6 w=0.00016 ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1830 0 0 {name=l257 sig_type=std_logic lab=iref_pre}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l258 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1520 1770 0 0 {name=l259 sig_type=std_logic lab=siref_pre}
C {devices/lab_pin.sym} 1520 1800 0 0 {name=l260 sig_type=std_logic lab=vcc}
C {devices/capa.sym} 1760 1800 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 1770 0 0 {name=l261 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1760 1830 0 0 {name=l262 sig_type=std_logic lab=vss}
T {Cw1-Cw42: wire estimate, 2 fF on each inner net} 1700 1850 0 0 0.15 0.15 {}
C {devices/capa.sym} 2020 1800 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l263 sig_type=std_logic lab=enhb}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l264 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 2000 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1970 0 0 {name=l265 sig_type=std_logic lab=enh}
C {devices/lab_pin.sym} 200 2030 0 0 {name=l266 sig_type=std_logic lab=vss}
C {devices/capa.sym} 460 2000 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 460 1970 0 0 {name=l267 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 460 2030 0 0 {name=l268 sig_type=std_logic lab=vss}
C {devices/capa.sym} 720 2000 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 1970 0 0 {name=l269 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 720 2030 0 0 {name=l270 sig_type=std_logic lab=vss}
C {devices/capa.sym} 980 2000 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 1970 0 0 {name=l271 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 980 2030 0 0 {name=l272 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1240 2000 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1240 1970 0 0 {name=l273 sig_type=std_logic lab=nsu}
C {devices/lab_pin.sym} 1240 2030 0 0 {name=l274 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 2000 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 1970 0 0 {name=l275 sig_type=std_logic lab=ny}
C {devices/lab_pin.sym} 1500 2030 0 0 {name=l276 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1760 2000 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 1970 0 0 {name=l277 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1760 2030 0 0 {name=l278 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2020 2000 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2020 1970 0 0 {name=l279 sig_type=std_logic lab=ne2}
C {devices/lab_pin.sym} 2020 2030 0 0 {name=l280 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 2200 0 0 {name=Cw11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 2170 0 0 {name=l281 sig_type=std_logic lab=rp1}
C {devices/lab_pin.sym} 200 2230 0 0 {name=l282 sig_type=std_logic lab=vss}
C {devices/capa.sym} 460 2200 0 0 {name=Cw12 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 460 2170 0 0 {name=l283 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 460 2230 0 0 {name=l284 sig_type=std_logic lab=vss}
C {devices/capa.sym} 720 2200 0 0 {name=Cw13 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 2170 0 0 {name=l285 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 720 2230 0 0 {name=l286 sig_type=std_logic lab=vss}
C {devices/capa.sym} 980 2200 0 0 {name=Cw14 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 2170 0 0 {name=l287 sig_type=std_logic lab=rc2}
C {devices/lab_pin.sym} 980 2230 0 0 {name=l288 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1240 2200 0 0 {name=Cw15 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1240 2170 0 0 {name=l289 sig_type=std_logic lab=rc3}
C {devices/lab_pin.sym} 1240 2230 0 0 {name=l290 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 2200 0 0 {name=Cw16 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 2170 0 0 {name=l291 sig_type=std_logic lab=rc4}
C {devices/lab_pin.sym} 1500 2230 0 0 {name=l292 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1760 2200 0 0 {name=Cw17 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 2170 0 0 {name=l293 sig_type=std_logic lab=rc5}
C {devices/lab_pin.sym} 1760 2230 0 0 {name=l294 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2020 2200 0 0 {name=Cw18 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2020 2170 0 0 {name=l295 sig_type=std_logic lab=rc6}
C {devices/lab_pin.sym} 2020 2230 0 0 {name=l296 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 2400 0 0 {name=Cw19 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 2370 0 0 {name=l297 sig_type=std_logic lab=rc7}
C {devices/lab_pin.sym} 200 2430 0 0 {name=l298 sig_type=std_logic lab=vss}
C {devices/capa.sym} 460 2400 0 0 {name=Cw20 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 460 2370 0 0 {name=l299 sig_type=std_logic lab=rc8}
C {devices/lab_pin.sym} 460 2430 0 0 {name=l300 sig_type=std_logic lab=vss}
C {devices/capa.sym} 720 2400 0 0 {name=Cw21 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 2370 0 0 {name=l301 sig_type=std_logic lab=rc9}
C {devices/lab_pin.sym} 720 2430 0 0 {name=l302 sig_type=std_logic lab=vss}
C {devices/capa.sym} 980 2400 0 0 {name=Cw22 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 2370 0 0 {name=l303 sig_type=std_logic lab=rc10}
C {devices/lab_pin.sym} 980 2430 0 0 {name=l304 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1240 2400 0 0 {name=Cw23 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1240 2370 0 0 {name=l305 sig_type=std_logic lab=rc11}
C {devices/lab_pin.sym} 1240 2430 0 0 {name=l306 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 2400 0 0 {name=Cw24 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 2370 0 0 {name=l307 sig_type=std_logic lab=rc12}
C {devices/lab_pin.sym} 1500 2430 0 0 {name=l308 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1760 2400 0 0 {name=Cw25 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 2370 0 0 {name=l309 sig_type=std_logic lab=rc13}
C {devices/lab_pin.sym} 1760 2430 0 0 {name=l310 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2020 2400 0 0 {name=Cw26 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2020 2370 0 0 {name=l311 sig_type=std_logic lab=rc14}
C {devices/lab_pin.sym} 2020 2430 0 0 {name=l312 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 2600 0 0 {name=Cw27 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 2570 0 0 {name=l313 sig_type=std_logic lab=rc15}
C {devices/lab_pin.sym} 200 2630 0 0 {name=l314 sig_type=std_logic lab=vss}
C {devices/capa.sym} 460 2600 0 0 {name=Cw28 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 460 2570 0 0 {name=l315 sig_type=std_logic lab=rc16}
C {devices/lab_pin.sym} 460 2630 0 0 {name=l316 sig_type=std_logic lab=vss}
C {devices/capa.sym} 720 2600 0 0 {name=Cw29 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 2570 0 0 {name=l317 sig_type=std_logic lab=rc17}
C {devices/lab_pin.sym} 720 2630 0 0 {name=l318 sig_type=std_logic lab=vss}
C {devices/capa.sym} 980 2600 0 0 {name=Cw30 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 2570 0 0 {name=l319 sig_type=std_logic lab=rc18}
C {devices/lab_pin.sym} 980 2630 0 0 {name=l320 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1240 2600 0 0 {name=Cw31 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1240 2570 0 0 {name=l321 sig_type=std_logic lab=rc19}
C {devices/lab_pin.sym} 1240 2630 0 0 {name=l322 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 2600 0 0 {name=Cw32 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 2570 0 0 {name=l323 sig_type=std_logic lab=rc20}
C {devices/lab_pin.sym} 1500 2630 0 0 {name=l324 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1760 2600 0 0 {name=Cw33 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 2570 0 0 {name=l325 sig_type=std_logic lab=rc21}
C {devices/lab_pin.sym} 1760 2630 0 0 {name=l326 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2020 2600 0 0 {name=Cw34 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2020 2570 0 0 {name=l327 sig_type=std_logic lab=sib_ring}
C {devices/lab_pin.sym} 2020 2630 0 0 {name=l328 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 2800 0 0 {name=Cw35 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 2770 0 0 {name=l329 sig_type=std_logic lab=sib_qdiv}
C {devices/lab_pin.sym} 200 2830 0 0 {name=l330 sig_type=std_logic lab=vss}
C {devices/capa.sym} 460 2800 0 0 {name=Cw36 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 460 2770 0 0 {name=l331 sig_type=std_logic lab=sib_div2}
C {devices/lab_pin.sym} 460 2830 0 0 {name=l332 sig_type=std_logic lab=vss}
C {devices/capa.sym} 720 2800 0 0 {name=Cw37 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 2770 0 0 {name=l333 sig_type=std_logic lab=sib_load}
C {devices/lab_pin.sym} 720 2830 0 0 {name=l334 sig_type=std_logic lab=vss}
C {devices/capa.sym} 980 2800 0 0 {name=Cw38 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 2770 0 0 {name=l335 sig_type=std_logic lab=sib_outi}
C {devices/lab_pin.sym} 980 2830 0 0 {name=l336 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1240 2800 0 0 {name=Cw39 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1240 2770 0 0 {name=l337 sig_type=std_logic lab=sib_outq}
C {devices/lab_pin.sym} 1240 2830 0 0 {name=l338 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 2800 0 0 {name=Cw40 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 2770 0 0 {name=l339 sig_type=std_logic lab=sib_c2c}
C {devices/lab_pin.sym} 1500 2830 0 0 {name=l340 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1760 2800 0 0 {name=Cw41 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 2770 0 0 {name=l341 sig_type=std_logic lab=siref_cp}
C {devices/lab_pin.sym} 1760 2830 0 0 {name=l342 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2020 2800 0 0 {name=Cw42 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2020 2770 0 0 {name=l343 sig_type=std_logic lab=siref_pre}
C {devices/lab_pin.sym} 2020 2830 0 0 {name=l344 sig_type=std_logic lab=vss}
T {kq_bias: dVbe PTAT core (Q1, Q2, RP), Vbe/R cell (Q4, M17, RC), outputs as PTAT plus flat sums} -100 3100 0 0 0.25 0.25 {}
