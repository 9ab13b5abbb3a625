v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -720 -180 -620 -180 {}
N -620 -180 -400 -180 {}
N -400 -180 20 -180 {}
N 20 -180 460 -180 {}
N 460 -180 720 -180 {}
N 720 -180 1020 -180 {}
N 1020 -180 1220 -180 {}
N 1220 -180 1480 -180 {}
N 1480 -180 1740 -180 {}
N 1740 -180 1960 -180 {}
N -720 360 -620 360 {}
N -620 360 -400 360 {}
N -400 360 20 360 {}
N 20 360 140 360 {}
N 140 360 460 360 {}
N 460 360 720 360 {}
N 720 360 1020 360 {}
N 1020 360 1220 360 {}
N 1220 360 1480 360 {}
N 1480 360 1740 360 {}
N 1740 360 1960 360 {}
N -620 90 -600 90 {}
N -620 210 -600 210 {}
N -620 60 -620 -180 {}
N -620 240 -620 360 {}
N -660 90 -660 150 {}
N -660 150 -660 210 {}
N -700 150 -660 150 {}
N -620 120 -620 150 {}
N -620 150 -620 180 {}
N -760 150 -700 150 {}
N -400 90 -380 90 {}
N -400 210 -380 210 {}
N -400 60 -400 -180 {}
N -400 240 -400 360 {}
N -440 90 -440 150 {}
N -440 150 -440 210 {}
N -480 150 -440 150 {}
N -400 120 -400 150 {}
N -400 150 -400 180 {}
N -620 150 -540 150 {}
N -540 150 -480 150 {}
N -540 150 -540 170 {}
N -540 230 -540 250 {}
N -400 150 -320 150 {}
N -320 150 -280 150 {}
N -320 150 -320 170 {}
N -320 230 -320 250 {}
N 20 -100 40 -100 {}
N 20 0 40 0 {}
N 140 0 120 0 {}
N 20 100 0 100 {}
N 20 200 40 200 {}
N 140 200 120 200 {}
N 140 300 120 300 {}
N -20 -100 -40 -100 {}
N -20 0 -40 0 {}
N 180 0 200 0 {}
N 60 100 80 100 {}
N -20 200 -40 200 {}
N 180 200 200 200 {}
N 180 300 200 300 {}
N 20 -130 20 -180 {}
N 20 230 20 360 {}
N 140 330 140 360 {}
N 20 -70 20 -50 {}
N 20 -50 20 -30 {}
N 20 -50 100 -50 {}
N 100 -50 140 -50 {}
N 140 -50 140 -30 {}
N 20 30 20 50 {}
N 20 50 20 70 {}
N 20 50 140 50 {}
N 140 50 140 30 {}
N 20 130 20 150 {}
N 20 150 20 170 {}
N 20 150 140 150 {}
N 140 150 140 170 {}
N 140 230 140 250 {}
N 140 250 140 270 {}
N 100 -50 100 -70 {}
N 100 -130 100 -150 {}
N 140 50 160 50 {}
N 220 50 240 50 {}
N 140 250 160 250 {}
N 220 250 240 250 {}
N 460 100 440 100 {}
N 460 200 480 200 {}
N 460 300 440 300 {}
N 500 100 520 100 {}
N 500 300 520 300 {}
N 460 70 460 -180 {}
N 460 330 460 360 {}
N 460 130 460 150 {}
N 460 150 460 170 {}
N 460 230 460 250 {}
N 460 250 460 270 {}
N 460 150 600 150 {}
N 600 150 680 150 {}
N 600 150 600 130 {}
N 600 70 600 50 {}
N 460 250 480 250 {}
N 540 250 560 250 {}
N 720 100 740 100 {}
N 720 200 740 200 {}
N 720 300 700 300 {}
N 760 300 780 300 {}
N 680 100 680 150 {}
N 680 150 680 200 {}
N 720 70 720 -180 {}
N 720 330 720 360 {}
N 720 130 720 150 {}
N 720 150 720 170 {}
N 720 230 720 250 {}
N 720 250 720 270 {}
N 720 250 740 250 {}
N 800 250 820 250 {}
N 140 150 310 150 {}
N 310 150 380 150 {}
N 380 150 380 200 {}
N 380 200 420 200 {}
N 310 150 310 170 {}
N 310 230 310 250 {}
N 1020 90 1040 90 {}
N 1020 210 1040 210 {}
N 1020 60 1020 -180 {}
N 1020 240 1020 360 {}
N 980 90 980 150 {}
N 980 150 980 210 {}
N 940 150 980 150 {}
N 1020 120 1020 150 {}
N 1020 150 1020 180 {}
N 720 150 880 150 {}
N 880 150 920 150 {}
N 920 150 940 150 {}
N 880 150 880 100 {}
N 920 150 920 170 {}
N 920 230 920 250 {}
N 1220 0 1240 0 {}
N 1220 100 1200 100 {}
N 1220 200 1240 200 {}
N 1260 100 1280 100 {}
N 1220 -30 1220 -180 {}
N 1220 230 1220 360 {}
N 1180 0 1140 0 {}
N 1140 0 1140 150 {}
N 1140 150 1140 200 {}
N 1140 200 1180 200 {}
N 1220 30 1220 50 {}
N 1220 50 1220 70 {}
N 1220 130 1220 150 {}
N 1220 150 1220 170 {}
N 1220 50 1240 50 {}
N 1300 50 1320 50 {}
N 1480 100 1460 100 {}
N 1480 200 1500 200 {}
N 1480 300 1460 300 {}
N 1520 100 1540 100 {}
N 1520 300 1540 300 {}
N 1480 70 1480 -180 {}
N 1480 330 1480 360 {}
N 1480 130 1480 150 {}
N 1480 150 1480 170 {}
N 1480 230 1480 250 {}
N 1480 250 1480 270 {}
N 1480 150 1620 150 {}
N 1620 150 1700 150 {}
N 1620 150 1620 130 {}
N 1620 70 1620 50 {}
N 1480 250 1500 250 {}
N 1560 250 1580 250 {}
N 1740 100 1760 100 {}
N 1740 200 1760 200 {}
N 1740 300 1720 300 {}
N 1780 300 1800 300 {}
N 1700 100 1700 150 {}
N 1700 150 1700 200 {}
N 1740 70 1740 -180 {}
N 1740 330 1740 360 {}
N 1740 130 1740 150 {}
N 1740 150 1740 170 {}
N 1740 230 1740 250 {}
N 1740 250 1740 270 {}
N 1740 250 1760 250 {}
N 1820 250 1840 250 {}
N 1220 150 1340 150 {}
N 1340 150 1400 150 {}
N 1400 150 1400 200 {}
N 1400 200 1440 200 {}
N 1340 150 1340 170 {}
N 1340 230 1340 250 {}
N 1020 150 1080 150 {}
N 1080 150 1140 150 {}
N 1080 150 1080 170 {}
N 1080 230 1080 250 {}
N 1740 150 1860 150 {}
N 1860 150 1920 150 {}
N 1860 150 1860 130 {}
N 1860 70 1860 50 {}
N -720 720 -620 720 {}
N -620 720 -400 720 {}
N -400 720 20 720 {}
N 20 720 460 720 {}
N 460 720 720 720 {}
N 720 720 1020 720 {}
N 1020 720 1220 720 {}
N 1220 720 1480 720 {}
N 1480 720 1740 720 {}
N 1740 720 1960 720 {}
N -720 1260 -620 1260 {}
N -620 1260 -400 1260 {}
N -400 1260 20 1260 {}
N 20 1260 140 1260 {}
N 140 1260 460 1260 {}
N 460 1260 720 1260 {}
N 720 1260 1020 1260 {}
N 1020 1260 1220 1260 {}
N 1220 1260 1480 1260 {}
N 1480 1260 1740 1260 {}
N 1740 1260 1960 1260 {}
N -740 1050 -700 1050 {}
N -620 990 -600 990 {}
N -620 1110 -600 1110 {}
N -620 960 -620 720 {}
N -620 1140 -620 1260 {}
N -660 990 -660 1050 {}
N -660 1050 -660 1110 {}
N -700 1050 -660 1050 {}
N -620 1020 -620 1050 {}
N -620 1050 -620 1080 {}
N -400 990 -380 990 {}
N -400 1110 -380 1110 {}
N -400 960 -400 720 {}
N -400 1140 -400 1260 {}
N -440 990 -440 1050 {}
N -440 1050 -440 1110 {}
N -480 1050 -440 1050 {}
N -400 1020 -400 1050 {}
N -400 1050 -400 1080 {}
N -620 1050 -540 1050 {}
N -540 1050 -480 1050 {}
N -540 1050 -540 1070 {}
N -540 1130 -540 1150 {}
N -400 1050 -320 1050 {}
N -320 1050 -280 1050 {}
N -320 1050 -320 1070 {}
N -320 1130 -320 1150 {}
N 20 800 40 800 {}
N 20 900 40 900 {}
N 140 900 120 900 {}
N 20 1000 0 1000 {}
N 20 1100 40 1100 {}
N 140 1100 120 1100 {}
N 140 1200 120 1200 {}
N -20 800 -40 800 {}
N -20 900 -40 900 {}
N 180 900 200 900 {}
N 60 1000 80 1000 {}
N -20 1100 -40 1100 {}
N 180 1100 200 1100 {}
N 180 1200 200 1200 {}
N 20 770 20 720 {}
N 20 1130 20 1260 {}
N 140 1230 140 1260 {}
N 20 830 20 850 {}
N 20 850 20 870 {}
N 20 850 100 850 {}
N 100 850 140 850 {}
N 140 850 140 870 {}
N 20 930 20 950 {}
N 20 950 20 970 {}
N 20 950 140 950 {}
N 140 950 140 930 {}
N 20 1030 20 1050 {}
N 20 1050 20 1070 {}
N 20 1050 140 1050 {}
N 140 1050 140 1070 {}
N 140 1130 140 1150 {}
N 140 1150 140 1170 {}
N 100 850 100 830 {}
N 100 770 100 750 {}
N 140 950 160 950 {}
N 220 950 240 950 {}
N 140 1150 160 1150 {}
N 220 1150 240 1150 {}
N 460 1000 440 1000 {}
N 460 1100 480 1100 {}
N 460 1200 440 1200 {}
N 500 1000 520 1000 {}
N 500 1200 520 1200 {}
N 460 970 460 720 {}
N 460 1230 460 1260 {}
N 460 1030 460 1050 {}
N 460 1050 460 1070 {}
N 460 1130 460 1150 {}
N 460 1150 460 1170 {}
N 460 1050 600 1050 {}
N 600 1050 680 1050 {}
N 600 1050 600 1030 {}
N 600 970 600 950 {}
N 460 1150 480 1150 {}
N 540 1150 560 1150 {}
N 720 1000 740 1000 {}
N 720 1100 740 1100 {}
N 720 1200 700 1200 {}
N 760 1200 780 1200 {}
N 680 1000 680 1050 {}
N 680 1050 680 1100 {}
N 720 970 720 720 {}
N 720 1230 720 1260 {}
N 720 1030 720 1050 {}
N 720 1050 720 1070 {}
N 720 1130 720 1150 {}
N 720 1150 720 1170 {}
N 720 1150 740 1150 {}
N 800 1150 820 1150 {}
N 140 1050 310 1050 {}
N 310 1050 380 1050 {}
N 380 1050 380 1100 {}
N 380 1100 420 1100 {}
N 310 1050 310 1070 {}
N 310 1130 310 1150 {}
N 1020 990 1040 990 {}
N 1020 1110 1040 1110 {}
N 1020 960 1020 720 {}
N 1020 1140 1020 1260 {}
N 980 990 980 1050 {}
N 980 1050 980 1110 {}
N 940 1050 980 1050 {}
N 1020 1020 1020 1050 {}
N 1020 1050 1020 1080 {}
N 720 1050 880 1050 {}
N 880 1050 920 1050 {}
N 920 1050 940 1050 {}
N 880 1050 880 1000 {}
N 920 1050 920 1070 {}
N 920 1130 920 1150 {}
N 1220 900 1240 900 {}
N 1220 1000 1200 1000 {}
N 1220 1100 1240 1100 {}
N 1260 1000 1280 1000 {}
N 1220 870 1220 720 {}
N 1220 1130 1220 1260 {}
N 1180 900 1140 900 {}
N 1140 900 1140 1050 {}
N 1140 1050 1140 1100 {}
N 1140 1100 1180 1100 {}
N 1220 930 1220 950 {}
N 1220 950 1220 970 {}
N 1220 1030 1220 1050 {}
N 1220 1050 1220 1070 {}
N 1220 950 1240 950 {}
N 1300 950 1320 950 {}
N 1480 1000 1460 1000 {}
N 1480 1100 1500 1100 {}
N 1480 1200 1460 1200 {}
N 1520 1000 1540 1000 {}
N 1520 1200 1540 1200 {}
N 1480 970 1480 720 {}
N 1480 1230 1480 1260 {}
N 1480 1030 1480 1050 {}
N 1480 1050 1480 1070 {}
N 1480 1130 1480 1150 {}
N 1480 1150 1480 1170 {}
N 1480 1050 1620 1050 {}
N 1620 1050 1700 1050 {}
N 1620 1050 1620 1030 {}
N 1620 970 1620 950 {}
N 1480 1150 1500 1150 {}
N 1560 1150 1580 1150 {}
N 1740 1000 1760 1000 {}
N 1740 1100 1760 1100 {}
N 1740 1200 1720 1200 {}
N 1780 1200 1800 1200 {}
N 1700 1000 1700 1050 {}
N 1700 1050 1700 1100 {}
N 1740 970 1740 720 {}
N 1740 1230 1740 1260 {}
N 1740 1030 1740 1050 {}
N 1740 1050 1740 1070 {}
N 1740 1130 1740 1150 {}
N 1740 1150 1740 1170 {}
N 1740 1150 1760 1150 {}
N 1820 1150 1840 1150 {}
N 1220 1050 1340 1050 {}
N 1340 1050 1400 1050 {}
N 1400 1050 1400 1100 {}
N 1400 1100 1440 1100 {}
N 1340 1050 1340 1070 {}
N 1340 1130 1340 1150 {}
N 1020 1050 1080 1050 {}
N 1080 1050 1140 1050 {}
N 1080 1050 1080 1070 {}
N 1080 1130 1080 1150 {}
N 1740 1050 1860 1050 {}
N 1860 1050 1920 1050 {}
N 1860 1050 1860 1030 {}
N 1860 970 1860 950 {}
N -40 1620 120 1620 {}
N 120 1620 380 1620 {}
N 380 1620 640 1620 {}
N 640 1620 880 1620 {}
N 880 1620 1700 1620 {}
N -40 2160 120 2160 {}
N 120 2160 380 2160 {}
N 380 2160 640 2160 {}
N 640 2160 880 2160 {}
N 880 2160 1700 2160 {}
N -1000 2030 -880 2030 {}
N -1000 2070 -880 2070 {}
N -880 1870 -900 1870 {}
N -880 1910 -900 1910 {}
N -760 1890 -700 1890 {}
N -700 1890 -580 1890 {}
N -760 2050 -720 2050 {}
N -720 2050 -660 2050 {}
N -660 2050 -660 1930 {}
N -660 1930 -580 1930 {}
N -580 1970 -600 1970 {}
N -580 2010 -600 2010 {}
N -700 1890 -700 1870 {}
N -700 1810 -700 1790 {}
N -720 2050 -720 2070 {}
N -720 2130 -720 2150 {}
N -420 1950 -380 1950 {}
N -380 1950 -320 1950 {}
N -380 1950 -380 1970 {}
N -380 2030 -380 2050 {}
N 120 1800 140 1800 {}
N 120 1900 100 1900 {}
N 120 2000 140 2000 {}
N 160 1900 180 1900 {}
N 120 1770 120 1620 {}
N 120 2030 120 2160 {}
N 80 1800 40 1800 {}
N 40 1800 40 1950 {}
N 40 1950 40 2000 {}
N 40 2000 80 2000 {}
N 120 1830 120 1850 {}
N 120 1850 120 1870 {}
N 120 1930 120 1950 {}
N 120 1950 120 1970 {}
N 120 1850 140 1850 {}
N 200 1850 220 1850 {}
N 380 1900 360 1900 {}
N 380 2000 400 2000 {}
N 380 2100 360 2100 {}
N 420 1900 440 1900 {}
N 420 2100 440 2100 {}
N 380 1870 380 1620 {}
N 380 2130 380 2160 {}
N 380 1930 380 1950 {}
N 380 1950 380 1970 {}
N 380 2030 380 2050 {}
N 380 2050 380 2070 {}
N 380 1950 520 1950 {}
N 520 1950 600 1950 {}
N 520 1950 520 1930 {}
N 520 1870 520 1850 {}
N 380 2050 400 2050 {}
N 460 2050 480 2050 {}
N 640 1900 660 1900 {}
N 640 2000 660 2000 {}
N 640 2100 620 2100 {}
N 680 2100 700 2100 {}
N 600 1900 600 1950 {}
N 600 1950 600 2000 {}
N 640 1870 640 1620 {}
N 640 2130 640 2160 {}
N 640 1930 640 1950 {}
N 640 1950 640 1970 {}
N 640 2030 640 2050 {}
N 640 2050 640 2070 {}
N 640 2050 660 2050 {}
N 720 2050 740 2050 {}
N 120 1950 240 1950 {}
N 240 1950 300 1950 {}
N 300 1950 300 2000 {}
N 300 2000 340 2000 {}
N 240 1950 240 1970 {}
N 240 2030 240 2050 {}
N -240 1950 -160 1950 {}
N -160 1950 40 1950 {}
N -160 1950 -160 1970 {}
N -160 2030 -160 2050 {}
N 880 1890 900 1890 {}
N 880 2010 900 2010 {}
N 880 1860 880 1620 {}
N 880 2040 880 2160 {}
N 840 1890 840 1950 {}
N 840 1950 840 2010 {}
N 800 1950 840 1950 {}
N 880 1920 880 1950 {}
N 880 1950 880 1980 {}
N 640 1950 740 1950 {}
N 740 1950 800 1950 {}
N 740 1950 740 1930 {}
N 740 1870 740 1850 {}
N 880 1950 960 1950 {}
N 960 1950 1060 1950 {}
N 960 1950 960 1970 {}
N 960 2030 960 2050 {}
N 1340 1950 1300 1950 {}
N 1420 1950 1500 1950 {}
N -1000 1620 -960 1620 {}
N -1000 2160 -960 2160 {}
C {devices/lab_pin.sym} -720 -180 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -720 360 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/ipin.sym} -760 150 0 0 {name=p0 lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 90 0 0 {name=M1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -600 90 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 210 0 0 {name=M1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -600 210 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 90 0 0 {name=M2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 90 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 210 0 0 {name=M2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 210 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/capa.sym} -540 200 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} -540 250 3 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 150 0 1 {name=l8 sig_type=std_logic lab=ck}
C {devices/capa.sym} -320 200 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} -320 250 3 0 {name=l9 sig_type=std_logic lab=vss}
T {M1, M2: clock buffer, keeps the input} -700 430 0 0 0.16 0.16 {}
T {load to one small inverter} -700 450 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MF12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 40 -100 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MF19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 40 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 1 {name=MF110 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 100 0 1 {name=MF11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 0 100 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MF10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 40 200 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 200 0 1 {name=MF111 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 200 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 300 0 1 {name=MF112 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 300 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l17 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} -40 0 0 0 {name=l18 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 200 0 0 1 {name=l19 sig_type=std_logic lab=mc}
C {devices/lab_pin.sym} 80 100 0 1 {name=l20 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} -40 200 0 0 {name=l21 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 200 200 0 1 {name=l22 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 200 300 0 1 {name=l23 sig_type=std_logic lab=mc}
C {devices/capa.sym} 100 -100 2 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 100 -150 1 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/capa.sym} 190 50 3 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 240 50 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/capa.sym} 190 250 3 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 240 250 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 100 0 1 {name=MF13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 100 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 200 0 0 {name=MF14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 300 0 1 {name=MF15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 300 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 100 0 1 {name=l30 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 520 300 0 1 {name=l31 sig_type=std_logic lab=ck}
C {devices/capa.sym} 600 100 2 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 600 50 1 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/capa.sym} 510 250 3 0 {name=Cw8 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 560 250 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=MF16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 100 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MF17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 200 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 300 0 1 {name=MF18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 300 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 300 0 1 {name=l37 sig_type=std_logic lab=ck}
C {devices/capa.sym} 770 250 3 0 {name=Cw9 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 820 250 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/capa.sym} 310 200 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 310 250 3 0 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 90 0 0 {name=M3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 90 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 210 0 0 {name=M3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 210 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 100 1 0 {name=l42 sig_type=std_logic lab=q1}
C {devices/capa.sym} 920 200 0 0 {name=Cw42 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 920 250 3 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MF21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 100 0 1 {name=MF22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 100 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MF20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 200 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 100 0 1 {name=l47 sig_type=std_logic lab=ck}
C {devices/capa.sym} 1270 50 3 0 {name=Cw12 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1320 50 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 1 {name=MF23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 100 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 200 0 0 {name=MF24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 200 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 1 {name=MF25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 100 0 1 {name=l52 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1540 300 0 1 {name=l53 sig_type=std_logic lab=ck}
C {devices/capa.sym} 1620 100 2 0 {name=Cw13 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1620 50 1 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1530 250 3 0 {name=Cw14 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1580 250 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 100 0 0 {name=MF26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1760 100 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 200 0 0 {name=MF27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1760 200 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 300 0 1 {name=MF28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 300 0 1 {name=l59 sig_type=std_logic lab=ck}
C {devices/capa.sym} 1790 250 3 0 {name=Cw15 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1840 250 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1340 200 0 0 {name=Cw11 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1340 250 3 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1080 200 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1080 250 3 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 150 0 1 {name=l63 sig_type=std_logic lab=q2}
C {devices/capa.sym} 1860 100 2 0 {name=Cw43 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1860 50 1 0 {name=l64 sig_type=std_logic lab=vss}
T {F1: q1 = NOR(q1, q2 and mc). Stage one carries the gate, with the clock pMOS next to the a node against charge sharing.} -40 -300 0 0 0.2 0.2 {}
T {MF19: 1u. q2 floats while ck is low, and a wider gate} -40 -260 0 0 0.16 0.16 {}
T {couples it 0.3 V below vss as F1_q falls} -40 -240 0 0 0.16 0.16 {}
T {M3: q1 inverted for F2,} 940 430 0 0 0.16 0.16 {}
T {so that q2 = q1 and never glitches} 940 450 0 0 0.16 0.16 {}
T {F2: q2 = q1 delayed one clock. Every flip-flop has minimum length, 0.5u nMOS alone and 1u in a stack} 1140 -260 0 0 0.16 0.16 {}
T {of two, 1u pMOS alone and 2u or 3u in series stacks, sized for 3.6 GHz at tt} 1140 -240 0 0 0.16 0.16 {}
C {devices/lab_pin.sym} -720 720 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -720 1260 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -740 1050 0 0 {name=l67 sig_type=std_logic lab=q1}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 990 0 0 {name=M4p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -600 990 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 1110 0 0 {name=M4n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -600 1110 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 990 0 0 {name=M5p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 990 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 1110 0 0 {name=M5n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 1110 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/capa.sym} -540 1100 0 0 {name=Cw16 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} -540 1150 3 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 1050 0 1 {name=l73 sig_type=std_logic lab=cc}
C {devices/capa.sym} -320 1100 0 0 {name=Cw17 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} -320 1150 3 0 {name=l74 sig_type=std_logic lab=vss}
T {M4, M5: counter clock from q1,} -700 1330 0 0 0.16 0.16 {}
T {one rise per prescaler cycle} -700 1350 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MF32 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 40 800 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MF39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 40 900 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 900 0 1 {name=MF310 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 900 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1000 0 1 {name=MF31 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 0 1000 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MF30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 40 1100 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1100 0 1 {name=MF311 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1100 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1200 0 1 {name=MF312 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1200 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 800 0 0 {name=l82 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} -40 900 0 0 {name=l83 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 200 900 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1000 0 1 {name=l85 sig_type=std_logic lab=cc}
C {devices/lab_pin.sym} -40 1100 0 0 {name=l86 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 200 1100 0 1 {name=l87 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 200 1200 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 100 800 2 0 {name=Cw20 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 100 750 1 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/capa.sym} 190 950 3 0 {name=Cw19 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 240 950 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/capa.sym} 190 1150 3 0 {name=Cw21 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 240 1150 0 1 {name=l91 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1000 0 1 {name=MF33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1000 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1100 0 0 {name=MF34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1100 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1200 0 1 {name=MF35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1200 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l95 sig_type=std_logic lab=cc}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l96 sig_type=std_logic lab=cc}
C {devices/capa.sym} 600 1000 2 0 {name=Cw22 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 600 950 1 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/capa.sym} 510 1150 3 0 {name=Cw23 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 560 1150 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1000 0 0 {name=MF36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1100 0 0 {name=MF37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1100 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1200 0 1 {name=MF38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1200 0 1 {name=l102 sig_type=std_logic lab=cc}
C {devices/capa.sym} 770 1150 3 0 {name=Cw24 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 820 1150 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/capa.sym} 310 1100 0 0 {name=Cw18 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 310 1150 3 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 990 0 0 {name=M6p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 990 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1110 0 0 {name=M6n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 1110 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 1000 1 0 {name=l107 sig_type=std_logic lab=c1}
C {devices/capa.sym} 920 1100 0 0 {name=Cw44 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 920 1150 3 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MF41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 900 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1000 0 1 {name=MF42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 1000 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MF40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 1100 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1000 0 1 {name=l112 sig_type=std_logic lab=cc}
C {devices/capa.sym} 1270 950 3 0 {name=Cw27 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1320 950 0 1 {name=l113 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 1 {name=MF43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1000 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1100 0 0 {name=MF44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 1100 0 1 {name=l115 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 1 {name=MF45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 1000 0 1 {name=l117 sig_type=std_logic lab=cc}
C {devices/lab_pin.sym} 1540 1200 0 1 {name=l118 sig_type=std_logic lab=cc}
C {devices/capa.sym} 1620 1000 2 0 {name=Cw28 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1620 950 1 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1530 1150 3 0 {name=Cw29 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1580 1150 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 1000 0 0 {name=MF46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1760 1000 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 1100 0 0 {name=MF47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1760 1100 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1200 0 1 {name=MF48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1200 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 1200 0 1 {name=l124 sig_type=std_logic lab=cc}
C {devices/capa.sym} 1790 1150 3 0 {name=Cw30 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1840 1150 0 1 {name=l125 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1340 1100 0 0 {name=Cw26 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1340 1150 3 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1080 1100 0 0 {name=Cw25 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1080 1150 3 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 1050 0 1 {name=l128 sig_type=std_logic lab=c2}
C {devices/capa.sym} 1860 1000 2 0 {name=Cw45 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1860 950 1 0 {name=l129 sig_type=std_logic lab=vss}
T {F3, F4: divide by 3, c1 = NOR(c1, c2) and c2 = c1 delayed} -40 600 0 0 0.2 0.2 {}
T {MF39: 1u, as MF19,} -40 640 0 0 0.16 0.16 {}
T {since c2 floats while cc is low} -40 660 0 0 0.16 0.16 {}
C {devices/lab_pin.sym} -40 1620 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 2160 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/ipin.sym} -1000 2030 0 0 {name=p1 lab=s0}
C {devices/ipin.sym} -1000 2070 0 0 {name=p2 lab=s1}
C {sg13g2_stdcells/sg13g2_or2_1.sym} -820 2050 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -820 1890 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -900 1870 0 0 {name=l132 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} -900 1910 0 0 {name=l133 sig_type=std_logic lab=c2}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} -500 1950 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -600 1970 0 0 {name=l134 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} -600 2010 0 0 {name=l135 sig_type=std_logic lab=s1}
C {devices/capa.sym} -700 1840 2 0 {name=Cw37 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} -700 1790 1 0 {name=l136 sig_type=std_logic lab=vss}
C {devices/capa.sym} -720 2100 0 0 {name=Cw36 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} -720 2150 3 0 {name=l137 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -280 1950 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/capa.sym} -380 2000 0 0 {name=Cw38 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} -380 2050 3 0 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1800 0 0 {name=MF51 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 1800 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 1900 0 1 {name=MF52 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1900 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2000 0 0 {name=MF50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 2000 0 1 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 1900 0 1 {name=l142 sig_type=std_logic lab=cc}
C {devices/capa.sym} 170 1850 3 0 {name=Cw32 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 220 1850 0 1 {name=l143 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1900 0 1 {name=MF53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 1900 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2000 0 0 {name=MF54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 2000 0 1 {name=l145 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 1 {name=MF55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 2100 0 0 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1900 0 1 {name=l147 sig_type=std_logic lab=cc}
C {devices/lab_pin.sym} 440 2100 0 1 {name=l148 sig_type=std_logic lab=cc}
C {devices/capa.sym} 520 1900 2 0 {name=Cw33 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 520 1850 1 0 {name=l149 sig_type=std_logic lab=vss}
C {devices/capa.sym} 430 2050 3 0 {name=Cw34 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 480 2050 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1900 0 0 {name=MF56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1900 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2000 0 0 {name=MF57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 2000 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2100 0 1 {name=MF58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2100 0 0 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 2100 0 1 {name=l154 sig_type=std_logic lab=cc}
C {devices/capa.sym} 690 2050 3 0 {name=Cw35 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 740 2050 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/capa.sym} 240 2000 0 0 {name=Cw31 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 240 2050 3 0 {name=l156 sig_type=std_logic lab=vss}
C {devices/capa.sym} -160 2000 0 0 {name=Cw39 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} -160 2050 3 0 {name=l157 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1890 0 0 {name=M7p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 1890 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 2010 0 0 {name=M7n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 2010 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/capa.sym} 740 1900 2 0 {name=Cw40 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 740 1850 1 0 {name=l160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 1950 0 1 {name=l161 sig_type=std_logic lab=mc}
C {devices/capa.sym} 960 2000 0 0 {name=Cw41 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 960 2050 3 0 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1380 1950 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1300 1950 0 0 {name=l163 sig_type=std_logic lab=c1}
C {devices/opin.sym} 1500 1950 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -1000 1620 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -1000 2160 0 1 {name=p5 lab=vss}
C {devices/lab_pin.sym} -960 1620 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -960 2160 0 1 {name=l165 sig_type=std_logic lab=vss}
T {x1, x5, x2, x3: next mc = NOR(c1, c2) (s0 or s1) + c1 s1,} -1000 2200 0 0 0.16 0.16 {}
T {one or two of three prescaler cycles at 3} -1000 2220 0 0 0.16 0.16 {}
T {F5: mc registered on the counter clock, which takes} 40 1540 0 0 0.16 0.16 {}
T {the kit gates out of the 2 Tin path from q1 to F1} 40 1560 0 0 0.16 0.16 {}
T {M7: static mc, so that F1} 800 2230 0 0 0.16 0.16 {}
T {never reads a floating TSPC output} 800 2250 0 0 0.16 0.16 {}
T {x4: output cell for} 1300 2010 0 0 0.16 0.16 {}
T {the route to kq_pfd} 1300 2030 0 0 0.16 0.16 {}
T {Cw: wire estimates} 1300 2230 0 0 0.16 0.16 {}
