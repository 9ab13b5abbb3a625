v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kq_vpreset: 1 mA rppd ladder at 0.6, 1.2, 1.8 V, switched onto vtune and vc1} -300 -500 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -380 0 0 {name=p1 lab=vtune}
C {devices/iopin.sym} -180 -380 0 0 {name=p2 lab=vc1}
C {devices/ipin.sym} -60 -380 0 0 {name=p3 lab=lo}
C {devices/ipin.sym} 60 -380 0 0 {name=p4 lab=mid}
C {devices/ipin.sym} 180 -380 0 0 {name=p5 lab=hi}
C {devices/iopin.sym} 300 -380 0 0 {name=p6 lab=iref}
C {devices/iopin.sym} 420 -380 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 540 -380 0 0 {name=p8 lab=vcc}
C {devices/iopin.sym} 660 -380 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=M1 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M2 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 -90 120 -110 {}
C {devices/lab_pin.sym} 120 -110 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 120 90 120 110 {}
C {devices/lab_pin.sym} 120 110 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 60 0 1 {name=l4 sig_type=std_logic lab=vss}
N 120 -30 120 0 {}
N 120 0 120 30 {}
N 60 -60 60 0 {}
N 60 0 60 60 {}
N 80 -60 60 -60 {}
N 80 60 60 60 {}
N 20 0 60 0 {}
C {devices/lab_pin.sym} 20 0 0 0 {name=l5 sig_type=std_logic lab=lo}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -60 0 1 {name=M5 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -60 0 0 {name=M6 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 60 0 0 {name=M3 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 60 0 1 {name=M4 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 260 -90 260 -110 {}
C {devices/lab_pin.sym} 260 -110 0 1 {name=l6 sig_type=std_logic lab=vcc}
N 420 -90 420 -110 {}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l7 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l8 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l9 sig_type=std_logic lab=vcc}
N 260 90 260 110 {}
C {devices/lab_pin.sym} 260 110 0 1 {name=l10 sig_type=std_logic lab=vss}
N 420 90 420 110 {}
C {devices/lab_pin.sym} 420 110 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 60 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 60 0 0 {name=l13 sig_type=std_logic lab=vss}
N 260 -30 260 10 {}
N 260 10 260 30 {}
N 420 -30 420 -10 {}
N 420 -10 420 30 {}
N 300 -60 300 -10 {}
N 300 -10 420 -10 {}
N 380 -60 380 10 {}
N 380 10 260 10 {}
N 60 60 60 120 {}
N 60 120 220 120 {}
N 220 120 220 60 {}
N 120 0 180 0 {}
N 180 0 180 150 {}
N 180 150 300 150 {}
N 300 150 460 150 {}
N 460 150 460 60 {}
C {devices/capa.sym} 300 180 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 210 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/capa.sym} 500 40 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 70 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/capa.sym} 480 -40 2 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 -70 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -60 0 0 {name=M31 l=0.45e-6 w=8e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 60 0 0 {name=M32 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 640 -90 640 -110 {}
C {devices/lab_pin.sym} 640 -110 0 1 {name=l17 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 640 -60 0 1 {name=l18 sig_type=std_logic lab=vcc}
N 640 90 640 110 {}
C {devices/lab_pin.sym} 640 110 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 60 0 1 {name=l20 sig_type=std_logic lab=vss}
N 640 -30 640 0 {}
N 640 0 640 30 {}
N 580 -60 580 10 {}
N 580 10 580 60 {}
N 600 -60 580 -60 {}
N 600 60 580 60 {}
N 640 0 680 0 {}
N 680 0 700 0 {}
C {devices/capa.sym} 680 30 0 0 {name=Cw16 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 680 60 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 0 0 1 {name=l22 sig_type=std_logic lab=gn_lo}
N 380 10 500 10 {}
N 500 10 580 10 {}
N 420 -10 480 -10 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -60 0 0 {name=M7 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=M8 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 -90 1220 -110 {}
C {devices/lab_pin.sym} 1220 -110 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=l24 sig_type=std_logic lab=vdd}
N 1220 90 1220 110 {}
C {devices/lab_pin.sym} 1220 110 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 60 0 1 {name=l26 sig_type=std_logic lab=vss}
N 1220 -30 1220 0 {}
N 1220 0 1220 30 {}
N 1160 -60 1160 0 {}
N 1160 0 1160 60 {}
N 1180 -60 1160 -60 {}
N 1180 60 1160 60 {}
N 1120 0 1160 0 {}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l27 sig_type=std_logic lab=mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -60 0 1 {name=M11 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -60 0 0 {name=M12 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 60 0 0 {name=M9 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 60 0 1 {name=M10 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1360 -90 1360 -110 {}
C {devices/lab_pin.sym} 1360 -110 0 1 {name=l28 sig_type=std_logic lab=vcc}
N 1520 -90 1520 -110 {}
C {devices/lab_pin.sym} 1520 -110 0 1 {name=l29 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1360 -60 0 0 {name=l30 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1520 -60 0 1 {name=l31 sig_type=std_logic lab=vcc}
N 1360 90 1360 110 {}
C {devices/lab_pin.sym} 1360 110 0 1 {name=l32 sig_type=std_logic lab=vss}
N 1520 90 1520 110 {}
C {devices/lab_pin.sym} 1520 110 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 60 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 60 0 0 {name=l35 sig_type=std_logic lab=vss}
N 1360 -30 1360 10 {}
N 1360 10 1360 30 {}
N 1520 -30 1520 -10 {}
N 1520 -10 1520 30 {}
N 1400 -60 1400 -10 {}
N 1400 -10 1520 -10 {}
N 1480 -60 1480 10 {}
N 1480 10 1360 10 {}
N 1160 60 1160 120 {}
N 1160 120 1320 120 {}
N 1320 120 1320 60 {}
N 1220 0 1280 0 {}
N 1280 0 1280 150 {}
N 1280 150 1400 150 {}
N 1400 150 1560 150 {}
N 1560 150 1560 60 {}
C {devices/capa.sym} 1400 180 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 210 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 40 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 70 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1580 -40 2 0 {name=Cw6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1580 -70 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -60 0 0 {name=M33 l=0.45e-6 w=8e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 60 0 0 {name=M34 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1740 -90 1740 -110 {}
C {devices/lab_pin.sym} 1740 -110 0 1 {name=l39 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1740 -60 0 1 {name=l40 sig_type=std_logic lab=vcc}
N 1740 90 1740 110 {}
C {devices/lab_pin.sym} 1740 110 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1740 60 0 1 {name=l42 sig_type=std_logic lab=vss}
N 1740 -30 1740 0 {}
N 1740 0 1740 30 {}
N 1680 -60 1680 10 {}
N 1680 10 1680 60 {}
N 1700 -60 1680 -60 {}
N 1700 60 1680 60 {}
N 1740 0 1780 0 {}
N 1780 0 1800 0 {}
C {devices/capa.sym} 1780 30 0 0 {name=Cw17 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1780 60 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 0 0 1 {name=l44 sig_type=std_logic lab=gn_mid}
N 1480 10 1600 10 {}
N 1600 10 1680 10 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -60 0 0 {name=M35 l=0.45e-6 w=8e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 60 0 0 {name=M36 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1980 -90 1980 -110 {}
C {devices/lab_pin.sym} 1980 -110 0 1 {name=l45 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1980 -60 0 1 {name=l46 sig_type=std_logic lab=vcc}
N 1980 90 1980 110 {}
C {devices/lab_pin.sym} 1980 110 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 60 0 1 {name=l48 sig_type=std_logic lab=vss}
N 1980 -30 1980 0 {}
N 1980 0 1980 30 {}
N 1920 -60 1920 -10 {}
N 1920 -10 1920 60 {}
N 1940 -60 1920 -60 {}
N 1940 60 1920 60 {}
N 1980 0 2020 0 {}
N 2020 0 2040 0 {}
C {devices/capa.sym} 2020 30 0 0 {name=Cw18 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2020 60 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 0 0 1 {name=l50 sig_type=std_logic lab=gp_mid}
N 1520 -10 1580 -10 {}
N 1580 -10 1920 -10 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -60 0 0 {name=M13 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 60 0 0 {name=M14 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2320 -90 2320 -110 {}
C {devices/lab_pin.sym} 2320 -110 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 -60 0 1 {name=l52 sig_type=std_logic lab=vdd}
N 2320 90 2320 110 {}
C {devices/lab_pin.sym} 2320 110 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 60 0 1 {name=l54 sig_type=std_logic lab=vss}
N 2320 -30 2320 0 {}
N 2320 0 2320 30 {}
N 2260 -60 2260 0 {}
N 2260 0 2260 60 {}
N 2280 -60 2260 -60 {}
N 2280 60 2260 60 {}
N 2220 0 2260 0 {}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l55 sig_type=std_logic lab=hi}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -60 0 1 {name=M17 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -60 0 0 {name=M18 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 60 0 0 {name=M15 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 60 0 1 {name=M16 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2460 -90 2460 -110 {}
C {devices/lab_pin.sym} 2460 -110 0 1 {name=l56 sig_type=std_logic lab=vcc}
N 2620 -90 2620 -110 {}
C {devices/lab_pin.sym} 2620 -110 0 1 {name=l57 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2460 -60 0 0 {name=l58 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2620 -60 0 1 {name=l59 sig_type=std_logic lab=vcc}
N 2460 90 2460 110 {}
C {devices/lab_pin.sym} 2460 110 0 1 {name=l60 sig_type=std_logic lab=vss}
N 2620 90 2620 110 {}
C {devices/lab_pin.sym} 2620 110 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 60 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 60 0 0 {name=l63 sig_type=std_logic lab=vss}
N 2460 -30 2460 10 {}
N 2460 10 2460 30 {}
N 2620 -30 2620 -10 {}
N 2620 -10 2620 30 {}
N 2500 -60 2500 -10 {}
N 2500 -10 2620 -10 {}
N 2580 -60 2580 10 {}
N 2580 10 2460 10 {}
N 2260 60 2260 120 {}
N 2260 120 2420 120 {}
N 2420 120 2420 60 {}
N 2320 0 2380 0 {}
N 2380 0 2380 150 {}
N 2380 150 2500 150 {}
N 2500 150 2660 150 {}
N 2660 150 2660 60 {}
C {devices/capa.sym} 2500 180 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 210 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2700 40 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2700 70 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2680 -40 2 0 {name=Cw9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2680 -70 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 -60 0 0 {name=M37 l=0.45e-6 w=8e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2820 60 0 0 {name=M38 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2840 -90 2840 -110 {}
C {devices/lab_pin.sym} 2840 -110 0 1 {name=l67 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2840 -60 0 1 {name=l68 sig_type=std_logic lab=vcc}
N 2840 90 2840 110 {}
C {devices/lab_pin.sym} 2840 110 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2840 60 0 1 {name=l70 sig_type=std_logic lab=vss}
N 2840 -30 2840 0 {}
N 2840 0 2840 30 {}
N 2780 -60 2780 10 {}
N 2780 10 2780 60 {}
N 2800 -60 2780 -60 {}
N 2800 60 2780 60 {}
N 2840 0 2880 0 {}
N 2880 0 2900 0 {}
C {devices/capa.sym} 2880 30 0 0 {name=Cw19 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2880 60 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2900 0 0 1 {name=l72 sig_type=std_logic lab=gn_hi}
N 2580 10 2700 10 {}
N 2700 10 2780 10 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3060 -60 0 0 {name=M39 l=0.45e-6 w=8e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3060 60 0 0 {name=M40 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3080 -90 3080 -110 {}
C {devices/lab_pin.sym} 3080 -110 0 1 {name=l73 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3080 -60 0 1 {name=l74 sig_type=std_logic lab=vcc}
N 3080 90 3080 110 {}
C {devices/lab_pin.sym} 3080 110 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3080 60 0 1 {name=l76 sig_type=std_logic lab=vss}
N 3080 -30 3080 0 {}
N 3080 0 3080 30 {}
N 3020 -60 3020 -10 {}
N 3020 -10 3020 60 {}
N 3040 -60 3020 -60 {}
N 3040 60 3020 60 {}
N 3080 0 3120 0 {}
N 3120 0 3140 0 {}
C {devices/capa.sym} 3120 30 0 0 {name=Cw20 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3120 60 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3140 0 0 1 {name=l78 sig_type=std_logic lab=gp_hi}
N 2620 -10 2680 -10 {}
N 2680 -10 3020 -10 {}
T {M1-M6: lo inverter and shifter to vcc} 60 250 0 0 0.2 0.2 {}
T {M7-M12: mid inverter and shifter to vcc} 1160 250 0 0 0.2 0.2 {}
T {M13-M18: hi inverter and shifter to vcc} 2260 250 0 0 0.2 0.2 {}
T {M31-M32: gn_lo, hv inverter} 580 250 0 0 0.2 0.2 {}
T {that drives the switch gates} 580 270 0 0 0.2 0.2 {}
T {M33-M36: gn_mid, gp_mid, hv} 1680 250 0 0 0.2 0.2 {}
T {inverters for the switch gates} 1680 270 0 0 0.2 0.2 {}
T {M37-M40: gn_hi, gp_hi, hv} 2780 250 0 0 0.2 0.2 {}
T {inverters for the switch gates} 2780 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 0 {name=M19 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 500 0 0 {name=M20 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=M21 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 370 120 350 {}
C {devices/lab_pin.sym} 120 350 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 400 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 400 0 0 {name=l81 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 120 500 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 500 0 0 {name=l83 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 120 600 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 600 0 0 {name=l85 sig_type=std_logic lab=hi}
N 120 430 120 450 {}
N 120 450 120 470 {}
N 120 450 240 450 {}
C {devices/capa.sym} 240 480 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 240 510 0 0 {name=l86 sig_type=std_logic lab=vss}
N 120 530 120 550 {}
N 120 550 120 570 {}
N 120 550 240 550 {}
C {devices/capa.sym} 240 580 0 0 {name=Cw11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 240 610 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 760 0 0 {name=M22 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 760 0 0 {name=M23 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 760 0 0 {name=M24 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 790 120 810 {}
C {devices/lab_pin.sym} 120 810 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 760 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 760 0 0 {name=l90 sig_type=std_logic lab=lo}
N 120 730 120 690 {}
N 260 790 260 810 {}
C {devices/lab_pin.sym} 260 810 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 760 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 760 0 0 {name=l93 sig_type=std_logic lab=mid}
N 260 730 260 690 {}
N 400 790 400 810 {}
C {devices/lab_pin.sym} 400 810 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 760 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 760 0 0 {name=l96 sig_type=std_logic lab=hi}
N 400 730 400 690 {}
N 120 630 120 690 {}
N 120 690 260 690 {}
N 260 690 400 690 {}
N 400 690 480 690 {}
N 480 690 500 690 {}
C {devices/capa.sym} 480 720 0 0 {name=Cw12 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 750 0 0 {name=l97 sig_type=std_logic lab=vss}
N 500 690 500 620 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 560 0 0 {name=M25 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 680 0 0 {name=M26 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 530 600 510 {}
C {devices/lab_pin.sym} 600 510 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 560 0 1 {name=l99 sig_type=std_logic lab=vdd}
N 600 710 600 730 {}
C {devices/lab_pin.sym} 600 730 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 680 0 1 {name=l101 sig_type=std_logic lab=vss}
N 600 590 600 620 {}
N 600 620 600 650 {}
N 540 560 540 620 {}
N 540 620 540 680 {}
N 560 560 540 560 {}
N 560 680 540 680 {}
N 500 620 540 620 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 560 0 1 {name=M30 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 560 0 0 {name=M29 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 680 0 0 {name=M28 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 680 0 1 {name=M27 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 740 530 740 510 {}
C {devices/lab_pin.sym} 740 510 0 1 {name=l102 sig_type=std_logic lab=vcc}
N 900 530 900 510 {}
C {devices/lab_pin.sym} 900 510 0 1 {name=l103 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 740 560 0 0 {name=l104 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 900 560 0 1 {name=l105 sig_type=std_logic lab=vcc}
N 740 710 740 730 {}
C {devices/lab_pin.sym} 740 730 0 1 {name=l106 sig_type=std_logic lab=vss}
N 900 710 900 730 {}
C {devices/lab_pin.sym} 900 730 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 680 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 680 0 0 {name=l109 sig_type=std_logic lab=vss}
N 740 590 740 630 {}
N 740 630 740 650 {}
N 900 590 900 610 {}
N 900 610 900 650 {}
N 780 560 780 610 {}
N 780 610 900 610 {}
N 860 560 860 630 {}
N 860 630 740 630 {}
N 540 680 540 740 {}
N 540 740 700 740 {}
N 700 740 700 680 {}
N 600 620 660 620 {}
N 660 620 660 770 {}
N 660 770 780 770 {}
N 780 770 940 770 {}
N 940 770 1020 770 {}
N 940 770 940 680 {}
C {devices/capa.sym} 780 800 0 0 {name=Cw13 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 780 830 0 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l111 sig_type=std_logic lab=any}
C {devices/capa.sym} 980 660 0 0 {name=Cw15 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 690 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/capa.sym} 960 580 2 0 {name=Cw14 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 960 550 0 0 {name=l113 sig_type=std_logic lab=vss}
N 860 630 980 630 {}
N 980 630 1080 630 {}
C {devices/lab_pin.sym} 1080 630 0 1 {name=l114 sig_type=std_logic lab=anyh}
N 900 610 960 610 {}
T {M19-M26: any, NOR3 and inverter on vdd} 40 860 0 0 0.2 0.2 {}
T {M27-M30: any shifted to vcc for the gpr pull-up} 540 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1520 0 1 {name=M41 l=0.5e-6 w=40e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1640 0 1 {name=M42 l=2e-6 w=80e-6 ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1520 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1520 0 0 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 1640 0 0 {name=l117 sig_type=std_logic lab=vss}
N 180 1670 180 1690 {}
C {devices/lab_pin.sym} 180 1690 0 1 {name=l118 sig_type=std_logic lab=vss}
N 180 1490 180 1440 {}
N 180 1440 300 1440 {}
N 300 1440 300 1640 {}
N 140 1440 180 1440 {}
C {devices/lab_pin.sym} 140 1440 0 0 {name=l119 sig_type=std_logic lab=iref}
N 180 1550 180 1580 {}
N 180 1580 180 1610 {}
N 180 1580 120 1580 {}
C {devices/capa.sym} 120 1610 0 0 {name=Cw21 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 120 1640 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1640 0 0 {name=M43 l=2e-6 w=80e-6 ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1520 0 0 {name=M44 l=0.5e-6 w=40e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 1640 300 1640 {}
N 300 1640 380 1640 {}
C {devices/lab_pin.sym} 420 1640 0 1 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1520 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1520 0 0 {name=l123 sig_type=std_logic lab=any}
N 420 1670 420 1690 {}
C {devices/lab_pin.sym} 420 1690 0 1 {name=l124 sig_type=std_logic lab=vss}
N 420 1550 420 1580 {}
N 420 1580 420 1610 {}
N 420 1580 480 1580 {}
C {devices/capa.sym} 480 1610 0 0 {name=Cw22 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 1640 0 0 {name=l125 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1360 0 0 {name=M45 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 1330 420 1310 {}
C {devices/lab_pin.sym} 420 1310 0 1 {name=l126 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 420 1360 0 1 {name=l127 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 380 1360 0 0 {name=l128 sig_type=std_logic lab=anyh}
N 420 1390 420 1440 {}
N 420 1440 420 1490 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1090 0 1 {name=M46 l=1e-6 w=74e-6 ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 1090 0 0 {name=M47 l=1e-6 w=740e-6 ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
N 580 1060 580 1040 {}
C {devices/lab_pin.sym} 580 1040 0 1 {name=l129 sig_type=std_logic lab=vcc}
N 760 1060 760 1040 {}
C {devices/lab_pin.sym} 760 1040 0 1 {name=l130 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 580 1090 0 0 {name=l131 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 760 1090 0 1 {name=l132 sig_type=std_logic lab=vcc}
N 620 1090 670 1090 {}
N 670 1090 720 1090 {}
N 670 1090 670 1440 {}
C {sg13g2_pr/rppd.sym} 580 1190 0 0 {name=R1 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 580 1120 580 1140 {}
N 580 1140 580 1160 {}
N 580 1140 500 1140 {}
C {devices/capa.sym} 500 1170 0 0 {name=Cw24 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l133 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 580 1290 0 0 {name=R2 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 580 1220 580 1240 {}
N 580 1240 580 1260 {}
N 580 1240 500 1240 {}
C {devices/capa.sym} 500 1270 0 0 {name=Cw25 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 580 1390 0 0 {name=R3 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 580 1320 580 1340 {}
N 580 1340 580 1360 {}
N 580 1340 500 1340 {}
C {devices/capa.sym} 500 1370 0 0 {name=Cw26 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l135 sig_type=std_logic lab=vss}
N 580 1420 580 1440 {}
N 420 1440 500 1440 {}
N 500 1440 580 1440 {}
N 580 1440 670 1440 {}
C {devices/capa.sym} 500 1470 0 0 {name=Cw23 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l136 sig_type=std_logic lab=vss}
T {M41: input cascode at vdd, 100 uA} -20 1720 0 0 0.2 0.2 {}
T {M42-M43: mirror 1:1, 0.2 V overdrive, M43 copies iref} -20 1740 0 0 0.2 0.2 {}
T {M44: cascode, gate at any,} 520 1530 0 0 0.2 0.2 {}
T {cuts the ladder in lock} 520 1550 0 0 0.2 0.2 {}
T {M45: holds gpr at vcc while off} 140 1290 0 0 0.2 0.2 {}
T {M46: pMOS diode, 100 uA, drain 0.36 V} 180 970 0 0 0.2 0.2 {}
T {above its gate like the ladder top} 180 990 0 0 0.2 0.2 {}
T {R1-R3: 3.6 kohm,} 320 1240 0 0 0.2 0.2 {}
T {drops 0.36 V} 320 1260 0 0 0.2 0.2 {}
T {M47: x10, 1 mA into the} 800 970 0 0 0.2 0.2 {}
T {ladder top (hi tap)} 800 990 0 0 0.2 0.2 {}
N 760 1120 760 1180 {}
C {sg13g2_pr/rppd.sym} 760 1220 0 0 {name=R4 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 760 1180 760 1190 {}
N 760 1250 760 1270 {}
C {sg13g2_pr/rppd.sym} 840 1220 0 0 {name=R5 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 840 1180 840 1190 {}
N 840 1250 840 1270 {}
C {sg13g2_pr/rppd.sym} 760 1310 0 0 {name=R6 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 760 1270 760 1280 {}
N 760 1340 760 1360 {}
C {sg13g2_pr/rppd.sym} 840 1310 0 0 {name=R7 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 840 1270 840 1280 {}
N 840 1340 840 1360 {}
C {sg13g2_pr/rppd.sym} 760 1400 0 0 {name=R8 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 760 1360 760 1370 {}
N 760 1430 760 1450 {}
C {sg13g2_pr/rppd.sym} 840 1400 0 0 {name=R9 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 840 1360 840 1370 {}
N 840 1430 840 1450 {}
N 760 1450 840 1450 {}
C {devices/lab_pin.sym} 840 1450 0 1 {name=l137 sig_type=std_logic lab=vss}
T {R4-R9: nh-nm and down, pairs of 1.2 kohm} 870 1470 0 0 0.2 0.2 {}
T {units, 0.6 V a pair at 1 mA} 870 1490 0 0 0.2 0.2 {}
C {devices/capa.sym} 920 1210 0 0 {name=Cw27 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 920 1240 0 0 {name=l138 sig_type=std_logic lab=vss}
C {devices/capa.sym} 960 1300 0 0 {name=Cw28 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 960 1330 0 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 1390 0 0 {name=Cw29 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 1420 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1100 0 0 {name=M48 l=0.45e-6 w=40e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 1100 0 1 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 1100 0 0 {name=l142 sig_type=std_logic lab=gn_hi}
N 1160 1070 1160 990 {}
N 1160 1130 1160 1180 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1100 2 1 {name=M49 l=0.45e-6 w=200e-6 ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1100 0 1 {name=l143 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1260 1100 0 0 {name=l144 sig_type=std_logic lab=gp_hi}
N 1300 1070 1300 990 {}
N 1300 1130 1300 1180 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 1100 0 0 {name=M50 l=0.45e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 1100 0 1 {name=l145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 1100 0 0 {name=l146 sig_type=std_logic lab=gn_hi}
N 1440 1070 1440 1020 {}
N 1440 1130 1440 1180 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1100 2 1 {name=M51 l=0.45e-6 w=40e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1100 0 1 {name=l147 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1540 1100 0 0 {name=l148 sig_type=std_logic lab=gp_hi}
N 1580 1070 1580 1020 {}
N 1580 1130 1580 1180 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1100 0 0 {name=M52 l=0.45e-6 w=40e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1100 0 1 {name=l149 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 1100 0 0 {name=l150 sig_type=std_logic lab=gn_mid}
N 1720 1070 1720 990 {}
N 1720 1130 1720 1270 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 1100 2 1 {name=M53 l=0.45e-6 w=100e-6 ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1860 1100 0 1 {name=l151 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1820 1100 0 0 {name=l152 sig_type=std_logic lab=gp_mid}
N 1860 1070 1860 990 {}
N 1860 1130 1860 1270 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 1100 0 0 {name=M54 l=0.45e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 1100 0 1 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1960 1100 0 0 {name=l154 sig_type=std_logic lab=gn_mid}
N 2000 1070 2000 1020 {}
N 2000 1130 2000 1270 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 1100 2 1 {name=M55 l=0.45e-6 w=20e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 1100 0 1 {name=l155 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2100 1100 0 0 {name=l156 sig_type=std_logic lab=gp_mid}
N 2140 1070 2140 1020 {}
N 2140 1130 2140 1270 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 1100 0 0 {name=M56 l=0.45e-6 w=40e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 1100 0 1 {name=l157 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2240 1100 0 0 {name=l158 sig_type=std_logic lab=gn_lo}
N 2280 1070 2280 990 {}
N 2280 1130 2280 1360 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1100 0 0 {name=M57 l=0.45e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1100 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 1100 0 0 {name=l160 sig_type=std_logic lab=gn_lo}
N 2420 1070 2420 1020 {}
N 2420 1130 2420 1360 {}
N 1160 990 1300 990 {}
N 1300 990 1720 990 {}
N 1720 990 1860 990 {}
N 1860 990 2280 990 {}
N 2280 990 2540 990 {}
C {devices/lab_pin.sym} 2540 990 0 1 {name=l161 sig_type=std_logic lab=vc1}
N 1440 1020 1580 1020 {}
N 1580 1020 2000 1020 {}
N 2000 1020 2140 1020 {}
N 2140 1020 2420 1020 {}
N 2420 1020 2540 1020 {}
C {devices/lab_pin.sym} 2540 1020 0 1 {name=l162 sig_type=std_logic lab=vtune}
N 720 1180 760 1180 {}
N 760 1180 840 1180 {}
N 840 1180 920 1180 {}
N 920 1180 1160 1180 {}
N 1160 1180 1300 1180 {}
N 1300 1180 1440 1180 {}
N 1440 1180 1580 1180 {}
C {devices/lab_pin.sym} 720 1180 0 0 {name=l163 sig_type=std_logic lab=nh}
N 720 1270 760 1270 {}
N 760 1270 840 1270 {}
N 840 1270 960 1270 {}
N 960 1270 1720 1270 {}
N 1720 1270 1860 1270 {}
N 1860 1270 2000 1270 {}
N 2000 1270 2140 1270 {}
C {devices/lab_pin.sym} 720 1270 0 0 {name=l164 sig_type=std_logic lab=nm}
N 720 1360 760 1360 {}
N 760 1360 840 1360 {}
N 840 1360 1000 1360 {}
N 1000 1360 2280 1360 {}
N 2280 1360 2420 1360 {}
C {devices/lab_pin.sym} 720 1360 0 0 {name=l165 sig_type=std_logic lab=nl}
T {M48-M51: hi switches, nMOS carries the start of a rise, pMOS the end} 1100 930 0 0 0.2 0.2 {}
T {M52-M55: mid switches, transmission gates} 1660 950 0 0 0.2 0.2 {}
T {M56-M57: lo switches, nMOS only, 1.8 V of drive} 2220 950 0 0 0.2 0.2 {}
T {Cw1-Cw29: wire estimate, 2 fF on each inner net} -300 1820 0 0 0.2 0.2 {}
