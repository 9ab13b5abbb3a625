v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kq_bias: dVbe PTAT core and Vbe over R cell, summed into nine cascoded outputs} -200 -820 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -700 0 0 {name=p11 lab=vcc}
C {devices/iopin.sym} -200 800 0 0 {name=p12 lab=vss}
C {devices/iopin.sym} -200 -420 0 0 {name=p13 lab=vdd}
C {devices/ipin.sym} -200 -20 0 0 {name=p1 lab=en}
N -200 -700 5300 -700 {lab=vcc}
N -200 800 5300 800 {lab=vss}
N -200 -420 -140 -420 {lab=vdd}
C {devices/lab_pin.sym} -140 -420 0 1 {name=l1 sig_type=std_logic lab=vdd}
T {vdd: unused inside, so the power-down never waits for it} -200 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 440 -450 0 0 {name=RPD w=1e-6 l=336e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 440 -480 440 -700 {lab=vcc}
N 440 -420 440 -300 {lab=pd}
N 440 -300 440 -180 {lab=pd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -150 0 0 {name=MPD l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -150 0 1 {name=l2 sig_type=std_logic lab=vss}
N 440 -120 440 800 {lab=vss}
N -200 -20 360 -20 {lab=en}
N 360 -20 360 -150 {lab=en}
N 360 -150 400 -150 {lab=en}
N 440 -300 480 -300 {lab=pd}
N 480 -300 540 -300 {lab=pd}
N 540 -400 540 -300 {lab=pd}
N 540 -300 540 -200 {lab=pd}
N 540 -400 580 -400 {lab=pd}
N 540 -200 580 -200 {lab=pd}
C {devices/lab_pin.sym} 440 -300 0 0 {name=l3 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MPI l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=MNI l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 -430 620 -700 {lab=vcc}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l4 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l5 sig_type=std_logic lab=vss}
N 620 -170 620 800 {lab=vss}
N 620 -370 620 -300 {lab=pdb}
N 620 -300 620 -230 {lab=pdb}
N 620 -300 700 -300 {lab=pdb}
C {devices/lab_pin.sym} 700 -300 0 1 {name=l6 sig_type=std_logic lab=pdb}
C {devices/capa.sym} 480 -250 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 480 -300 480 -280 {lab=pd}
C {devices/lab_pin.sym} 480 -220 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/capa.sym} 700 -250 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 700 -300 700 -280 {lab=pdb}
C {devices/lab_pin.sym} 700 -220 0 0 {name=l8 sig_type=std_logic lab=vss}
T {RPD: 500 kohm rhigh, 5 uA while en is high} 470 -500 0 0 0.2 0.2 {}
T {MPD: pulls pd low only while en is high. With en low or vdd absent,} 120 60 0 0 0.2 0.2 {}
T {pd sits at vcc and every clamp below is on. Standby joins here, in series with MPD.} 120 85 0 0 0.2 0.2 {}
T {MPI, MNI: pdb for the pMOS clamps to vcc} 640 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -450 0 0 {name=M12 l=10e-6 w=0.5e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -150 0 0 {name=M67 l=2e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1020 -250 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -150 0 1 {name=M9 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -250 0 0 {name=M13 l=3e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l15 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -250 0 1 {name=l18 sig_type=std_logic lab=vss}
N 920 -480 920 -700 {lab=vcc}
C {devices/lab_pin.sym} 880 -450 0 0 {name=l20 sig_type=std_logic lab=pd}
N 920 -420 920 -320 {lab=nsu}
N 920 -320 920 -180 {lab=nsu}
N 920 -320 1020 -320 {lab=nsu}
N 1020 -320 1020 -280 {lab=nsu}
N 1020 -320 1080 -320 {lab=nsu}
N 1080 -320 1080 -250 {lab=nsu}
N 1080 -250 1120 -250 {lab=nsu}
N 920 -320 780 -320 {lab=nsu}
N 780 -320 780 -180 {lab=nsu}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l21 sig_type=std_logic lab=pd}
N 780 -120 780 800 {lab=vss}
N 1020 -220 1020 800 {lab=vss}
N 920 -120 920 800 {lab=vss}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l22 sig_type=std_logic lab=ns}
N 1160 -220 1160 800 {lab=vss}
N 1160 -280 1160 -330 {lab=gp}
C {devices/lab_pin.sym} 1160 -330 0 1 {name=l24 sig_type=std_logic lab=gp}
T {M12: 0.5u/10u, about 2 uA, so M67 wins once the core runs} 940 -520 0 0 0.2 0.2 {}
T {M67: 4u/2u, sinks 4x the copy, beats M12} 940 -160 0 0 0.2 0.2 {}
T {C2: 0.1 pF, ends the kick cleanly} 1040 -200 0 0 0.2 0.2 {}
T {M13: 1u/3u kick, weak so the outputs barely overshoot at start-up} 1180 -220 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 -270 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 1000 -320 1000 -300 {lab=nsu}
C {devices/lab_pin.sym} 1000 -240 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -500 0 1 {name=M14 l=2e-6 w=40e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -500 0 0 {name=M15 l=2e-6 w=40e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -500 0 0 {name=M7 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1480 -530 1480 -700 {lab=vcc}
N 1720 -530 1720 -700 {lab=vcc}
N 1380 -530 1380 -700 {lab=vcc}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l27 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1720 -500 0 1 {name=l28 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1380 -500 0 1 {name=l29 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1340 -500 0 0 {name=l30 sig_type=std_logic lab=pdb}
N 1520 -500 1600 -500 {lab=gp}
N 1600 -500 1680 -500 {lab=gp}
N 1480 -470 1480 -420 {lab=gp}
N 1480 -420 1600 -420 {lab=gp}
N 1600 -420 1600 -500 {lab=gp}
N 1380 -470 1380 -420 {lab=gp}
N 1380 -420 1480 -420 {lab=gp}
C {devices/lab_pin.sym} 1600 -500 0 1 {name=l31 sig_type=std_logic lab=gp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 -300 0 0 {name=M64 l=1e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1460 -100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/rppd.sym} 1480 60 0 0 {name=RP1 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1480 160 0 0 {name=RP2 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1480 -300 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -100 0 1 {name=l33 sig_type=std_logic lab=vss}
N 1480 -420 1480 -330 {lab=gp}
C {devices/lab_pin.sym} 1440 -300 0 0 {name=l34 sig_type=std_logic lab=vcn}
N 1480 -270 1480 -130 {lab=nc2}
N 1480 -70 1480 30 {lab=ne2}
N 1480 90 1480 130 {lab=rp1}
N 1480 190 1480 800 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 1740 -100 0 1 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1720 -100 0 0 {name=l35 sig_type=std_logic lab=vss}
N 1720 -470 1720 -130 {lab=nb}
N 1720 -70 1720 800 {lab=vss}
N 1760 -100 1800 -100 {lab=nb}
N 1800 -100 1800 -180 {lab=nb}
N 1800 -180 1720 -180 {lab=nb}
N 1440 -100 1400 -100 {lab=nb}
N 1400 -100 1400 -20 {lab=nb}
N 1400 -20 1820 -20 {lab=nb}
N 1800 -100 1820 -100 {lab=nb}
N 1820 -100 1820 -20 {lab=nb}
C {devices/lab_pin.sym} 1820 -20 0 1 {name=l36 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 100 0 0 {name=M11 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 100 0 1 {name=l37 sig_type=std_logic lab=vss}
N 1820 -20 1900 -20 {lab=nb}
N 1900 -20 1900 70 {lab=nb}
C {devices/lab_pin.sym} 1860 100 0 0 {name=l38 sig_type=std_logic lab=pd}
N 1900 130 1900 800 {lab=vss}
T {M14, M15: 40u/2u, 22 uA at 0.25 V overdrive} 1260 -640 0 0 0.2 0.2 {}
T {M64: cascode, Q2 sits at one Vbe of Vce} 1520 -300 0 0 0.2 0.2 {}
T {Q2: Nx=8, Vt ln 8 across RP} 1520 -70 0 0 0.2 0.2 {}
T {RP: two 1.2 kohm units} 1520 100 0 0 0.2 0.2 {}
T {Q1: Nx=1} 1780 -150 0 0 0.2 0.2 {}
T {M7, M11: off state} 1920 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1660 -370 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 1660 -420 1660 -400 {lab=gp}
C {devices/lab_pin.sym} 1660 -340 0 0 {name=l39 sig_type=std_logic lab=vss}
N 1600 -420 1660 -420 {lab=gp}
C {devices/capa.sym} 1420 -150 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 1420 -200 1420 -180 {lab=nc2}
C {devices/lab_pin.sym} 1420 -120 0 0 {name=l40 sig_type=std_logic lab=vss}
N 1480 -200 1420 -200 {lab=nc2}
C {devices/capa.sym} 1540 50 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 1540 0 1540 20 {lab=ne2}
C {devices/lab_pin.sym} 1540 80 0 0 {name=l41 sig_type=std_logic lab=vss}
N 1480 0 1540 0 {lab=ne2}
C {devices/capa.sym} 1540 160 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 1540 110 1540 130 {lab=rp1}
C {devices/lab_pin.sym} 1540 190 0 0 {name=l42 sig_type=std_logic lab=vss}
N 1480 110 1540 110 {lab=rp1}
C {devices/capa.sym} 1960 30 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 1960 -20 1960 0 {lab=nb}
C {devices/lab_pin.sym} 1960 60 0 0 {name=l43 sig_type=std_logic lab=vss}
N 1900 -20 1960 -20 {lab=nb}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -450 0 0 {name=M61 l=2e-6 w=10e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 -250 0 1 {name=M62 l=2e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2240 -30 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 -250 0 0 {name=M63 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -450 0 1 {name=l44 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2220 -250 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2360 -250 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l47 sig_type=std_logic lab=vss}
N 2220 -480 2220 -700 {lab=vcc}
C {devices/lab_pin.sym} 2180 -450 0 0 {name=l48 sig_type=std_logic lab=gp}
N 2220 -420 2220 -340 {lab=vcn}
N 2220 -340 2220 -280 {lab=vcn}
N 2260 -250 2280 -250 {lab=vcn}
N 2280 -250 2280 -340 {lab=vcn}
N 2280 -340 2220 -340 {lab=vcn}
N 2280 -340 2360 -340 {lab=vcn}
N 2360 -340 2360 -280 {lab=vcn}
C {devices/lab_pin.sym} 2360 -340 0 1 {name=l49 sig_type=std_logic lab=vcn}
N 2220 -220 2220 -130 {lab=ncd}
N 2220 -130 2220 -60 {lab=ncd}
N 2260 -30 2280 -30 {lab=ncd}
N 2280 -30 2280 -130 {lab=ncd}
N 2280 -130 2220 -130 {lab=ncd}
N 2220 0 2220 800 {lab=vss}
C {devices/lab_pin.sym} 2320 -250 0 0 {name=l50 sig_type=std_logic lab=pd}
N 2360 -220 2360 800 {lab=vss}
T {M61: 10u/2u, a quarter of M14, so vcn has no current until the core or the kick pulls gp} 2240 -520 0 0 0.2 0.2 {}
T {M62: 1u/2u, sets vcn a Vgs above} 2040 -180 0 0 0.2 0.2 {}
T {Q6. Fed from gp, its Vgs grows hot, which keeps} 2040 -155 0 0 0.2 0.2 {}
T {Q2 and Q4 near 0.7 V of Vce at ss_hot and under 0.9 V cold} 2040 -130 0 0 0.2 0.2 {}
T {Q6: one Vbe under M62} 2300 0 0 0 0.2 0.2 {}
T {M63: off state} 2380 -220 0 0 0.2 0.2 {}
C {devices/capa.sym} 2420 -290 0 0 {name=Cw11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 2420 -340 2420 -320 {lab=vcn}
C {devices/lab_pin.sym} 2420 -260 0 0 {name=l51 sig_type=std_logic lab=vss}
N 2360 -340 2420 -340 {lab=vcn}
C {devices/capa.sym} 2160 -40 0 0 {name=Cw12 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 2160 -90 2160 -70 {lab=ncd}
C {devices/lab_pin.sym} 2160 -10 0 0 {name=l52 sig_type=std_logic lab=vss}
N 2220 -90 2160 -90 {lab=ncd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -500 0 0 {name=M16 l=2e-6 w=40e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -500 0 1 {name=M18 l=2e-6 w=40e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 -500 0 0 {name=M8 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2720 -530 2720 -700 {lab=vcc}
N 2980 -530 2980 -700 {lab=vcc}
N 3160 -530 3160 -700 {lab=vcc}
C {devices/lab_pin.sym} 2720 -500 0 1 {name=l53 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2980 -500 0 0 {name=l54 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3160 -500 0 1 {name=l55 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2680 -500 0 0 {name=l56 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 3120 -500 0 0 {name=l57 sig_type=std_logic lab=pdb}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -250 0 0 {name=M66 l=1e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2700 -50 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/cap_cmim.sym} 2580 -300 0 0 {name=C1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -200 0 1 {name=M10 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -250 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 -50 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 -200 0 0 {name=l60 sig_type=std_logic lab=vss}
N 2720 -470 2720 -380 {lab=ny}
N 2720 -380 2720 -280 {lab=ny}
N 2720 -380 2580 -380 {lab=ny}
N 2580 -380 2580 -330 {lab=ny}
N 2580 -380 2480 -380 {lab=ny}
N 2480 -380 2480 -230 {lab=ny}
C {devices/lab_pin.sym} 2520 -200 0 1 {name=l61 sig_type=std_logic lab=pd}
N 2480 -170 2480 800 {lab=vss}
N 2580 -270 2580 800 {lab=vss}
C {devices/lab_pin.sym} 2680 -250 0 0 {name=l62 sig_type=std_logic lab=vcn}
N 2720 -220 2720 -80 {lab=nc4}
N 2720 -20 2720 800 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -250 0 0 {name=M17 l=1e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -250 0 1 {name=l63 sig_type=std_logic lab=vss}
N 2720 -380 2840 -380 {lab=ny}
N 2840 -380 2840 -250 {lab=ny}
N 2840 -250 2880 -250 {lab=ny}
N 2980 -470 2980 -400 {lab=gc}
N 2980 -400 2920 -400 {lab=gc}
N 2920 -400 2920 -280 {lab=gc}
N 3020 -500 3060 -500 {lab=gc}
N 3060 -500 3060 -400 {lab=gc}
N 3060 -400 2980 -400 {lab=gc}
N 3160 -470 3160 -400 {lab=gc}
N 3160 -400 3060 -400 {lab=gc}
C {devices/lab_pin.sym} 3060 -500 0 1 {name=l64 sig_type=std_logic lab=gc}
N 2920 -220 2920 -120 {lab=nx}
N 2920 -120 2640 -120 {lab=nx}
N 2640 -120 2640 -50 {lab=nx}
N 2640 -50 2680 -50 {lab=nx}
N 2920 -120 3000 -120 {lab=nx}
N 3000 -120 3000 -90 {lab=nx}
C {sg13g2_pr/rppd.sym} 3000 -60 0 0 {name=RC1 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3000 10 0 0 {name=RC2 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3000 80 0 0 {name=RC3 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3000 150 0 0 {name=RC4 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3000 220 0 0 {name=RC5 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3000 290 0 0 {name=RC6 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3000 360 0 0 {name=RC7 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3000 430 0 0 {name=RC8 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3000 500 0 0 {name=RC9 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3000 570 0 0 {name=RC10 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3000 640 0 0 {name=RC11 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3100 640 2 0 {name=RC12 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3100 570 2 0 {name=RC13 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3100 500 2 0 {name=RC14 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3100 430 2 0 {name=RC15 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3100 360 2 0 {name=RC16 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3100 290 2 0 {name=RC17 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3100 220 2 0 {name=RC18 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3100 150 2 0 {name=RC19 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3100 80 2 0 {name=RC20 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3100 10 2 0 {name=RC21 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3100 -60 2 0 {name=RC22 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 3000 -90 3000 -90 {lab=nx}
N 3000 -30 3000 -20 {lab=rc1}
N 3000 -25 2950 -25 {lab=rc1}
C {devices/capa.sym} 2950 5 0 0 {name=Cw13 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2950 35 0 0 {name=l65 sig_type=std_logic lab=vss}
N 3000 40 3000 50 {lab=rc2}
N 3000 45 2950 45 {lab=rc2}
C {devices/capa.sym} 2950 75 0 0 {name=Cw14 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2950 105 0 0 {name=l66 sig_type=std_logic lab=vss}
N 3000 110 3000 120 {lab=rc3}
N 3000 115 2950 115 {lab=rc3}
C {devices/capa.sym} 2950 145 0 0 {name=Cw15 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2950 175 0 0 {name=l67 sig_type=std_logic lab=vss}
N 3000 180 3000 190 {lab=rc4}
N 3000 185 2950 185 {lab=rc4}
C {devices/capa.sym} 2950 215 0 0 {name=Cw16 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2950 245 0 0 {name=l68 sig_type=std_logic lab=vss}
N 3000 250 3000 260 {lab=rc5}
N 3000 255 2950 255 {lab=rc5}
C {devices/capa.sym} 2950 285 0 0 {name=Cw17 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2950 315 0 0 {name=l69 sig_type=std_logic lab=vss}
N 3000 320 3000 330 {lab=rc6}
N 3000 325 2950 325 {lab=rc6}
C {devices/capa.sym} 2950 355 0 0 {name=Cw18 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2950 385 0 0 {name=l70 sig_type=std_logic lab=vss}
N 3000 390 3000 400 {lab=rc7}
N 3000 395 2950 395 {lab=rc7}
C {devices/capa.sym} 2950 425 0 0 {name=Cw19 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2950 455 0 0 {name=l71 sig_type=std_logic lab=vss}
N 3000 460 3000 470 {lab=rc8}
N 3000 465 2950 465 {lab=rc8}
C {devices/capa.sym} 2950 495 0 0 {name=Cw20 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2950 525 0 0 {name=l72 sig_type=std_logic lab=vss}
N 3000 530 3000 540 {lab=rc9}
N 3000 535 2950 535 {lab=rc9}
C {devices/capa.sym} 2950 565 0 0 {name=Cw21 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2950 595 0 0 {name=l73 sig_type=std_logic lab=vss}
N 3000 600 3000 610 {lab=rc10}
N 3000 605 2950 605 {lab=rc10}
C {devices/capa.sym} 2950 635 0 0 {name=Cw22 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2950 665 0 0 {name=l74 sig_type=std_logic lab=vss}
N 3000 670 3000 720 {lab=rc11}
N 3000 720 3100 720 {lab=rc11}
N 3100 720 3100 670 {lab=rc11}
C {devices/capa.sym} 3050 770 0 0 {name=Cw23 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 3050 720 3050 740 {lab=rc11}
C {devices/lab_pin.sym} 3050 800 0 0 {name=l75 sig_type=std_logic lab=vss}
N 3100 610 3100 600 {lab=rc12}
N 3100 605 3150 605 {lab=rc12}
C {devices/capa.sym} 3150 635 0 0 {name=Cw24 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3150 665 0 1 {name=l76 sig_type=std_logic lab=vss}
N 3100 540 3100 530 {lab=rc13}
N 3100 535 3150 535 {lab=rc13}
C {devices/capa.sym} 3150 565 0 0 {name=Cw25 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3150 595 0 1 {name=l77 sig_type=std_logic lab=vss}
N 3100 470 3100 460 {lab=rc14}
N 3100 465 3150 465 {lab=rc14}
C {devices/capa.sym} 3150 495 0 0 {name=Cw26 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3150 525 0 1 {name=l78 sig_type=std_logic lab=vss}
N 3100 400 3100 390 {lab=rc15}
N 3100 395 3150 395 {lab=rc15}
C {devices/capa.sym} 3150 425 0 0 {name=Cw27 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3150 455 0 1 {name=l79 sig_type=std_logic lab=vss}
N 3100 330 3100 320 {lab=rc16}
N 3100 325 3150 325 {lab=rc16}
C {devices/capa.sym} 3150 355 0 0 {name=Cw28 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3150 385 0 1 {name=l80 sig_type=std_logic lab=vss}
N 3100 260 3100 250 {lab=rc17}
N 3100 255 3150 255 {lab=rc17}
C {devices/capa.sym} 3150 285 0 0 {name=Cw29 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3150 315 0 1 {name=l81 sig_type=std_logic lab=vss}
N 3100 190 3100 180 {lab=rc18}
N 3100 185 3150 185 {lab=rc18}
C {devices/capa.sym} 3150 215 0 0 {name=Cw30 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3150 245 0 1 {name=l82 sig_type=std_logic lab=vss}
N 3100 120 3100 110 {lab=rc19}
N 3100 115 3150 115 {lab=rc19}
C {devices/capa.sym} 3150 145 0 0 {name=Cw31 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3150 175 0 1 {name=l83 sig_type=std_logic lab=vss}
N 3100 50 3100 40 {lab=rc20}
N 3100 45 3150 45 {lab=rc20}
C {devices/capa.sym} 3150 75 0 0 {name=Cw32 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3150 105 0 1 {name=l84 sig_type=std_logic lab=vss}
N 3100 -20 3100 -30 {lab=rc21}
N 3100 -25 3150 -25 {lab=rc21}
C {devices/capa.sym} 3150 5 0 0 {name=Cw33 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3150 35 0 1 {name=l85 sig_type=std_logic lab=vss}
N 3100 -90 3100 -130 {lab=vss}
N 3100 -130 3200 -130 {lab=vss}
N 3200 -130 3200 800 {lab=vss}
T {M16: PTAT copy into Q4} 2740 -640 0 0 0.2 0.2 {}
T {M18: gc diode, about 28 uA} 3040 -640 0 0 0.2 0.2 {}
T {M66: cascode, Q4 at one Vbe} 2740 -270 0 0 0.2 0.2 {}
T {Q4: Nx=1, same density as Q1} 2690 0 0 0 0.2 0.2 {}
T {C1: 1 pF, dominant pole} 2410 -260 0 0 0.2 0.2 {}
T {M17: follower, Vbe across RC} 2940 -260 0 0 0.2 0.2 {}
T {RC: 22 units of 1.2 kohm} 3140 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 2640 -330 0 0 {name=Cw34 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 2640 -380 2640 -360 {lab=ny}
C {devices/lab_pin.sym} 2640 -300 0 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2600 -110 0 0 {name=Cw35 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 2600 -160 2600 -140 {lab=nc4}
C {devices/lab_pin.sym} 2600 -80 0 0 {name=l87 sig_type=std_logic lab=vss}
N 2720 -160 2600 -160 {lab=nc4}
C {devices/capa.sym} 2800 -70 0 0 {name=Cw36 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 2800 -120 2800 -100 {lab=nx}
C {devices/lab_pin.sym} 2800 -40 0 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3120 -350 0 0 {name=Cw37 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 3120 -400 3120 -380 {lab=gc}
C {devices/lab_pin.sym} 3120 -320 0 0 {name=l89 sig_type=std_logic lab=vss}
N 3060 -400 3120 -400 {lab=gc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -500 0 1 {name=M19 l=2e-6 w=16e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3520 -500 0 0 {name=M60 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 -250 0 0 {name=M65 l=1e-6 w=32e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 3360 -50 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
N 3380 -530 3380 -700 {lab=vcc}
N 3540 -530 3540 -700 {lab=vcc}
C {devices/lab_pin.sym} 3380 -500 0 0 {name=l90 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3540 -500 0 1 {name=l91 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3380 -250 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3380 -50 0 1 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3500 -500 0 0 {name=l94 sig_type=std_logic lab=pdb}
N 3380 -470 3380 -380 {lab=vcasp}
N 3380 -380 3380 -280 {lab=vcasp}
N 3420 -500 3460 -500 {lab=vcasp}
N 3460 -500 3460 -380 {lab=vcasp}
N 3460 -380 3380 -380 {lab=vcasp}
N 3540 -470 3540 -380 {lab=vcasp}
N 3540 -380 3460 -380 {lab=vcasp}
C {devices/lab_pin.sym} 3540 -380 0 1 {name=l95 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 3340 -250 0 0 {name=l96 sig_type=std_logic lab=vcn}
N 3380 -220 3380 -80 {lab=nc3}
C {devices/lab_pin.sym} 3340 -50 0 0 {name=l97 sig_type=std_logic lab=nb}
N 3380 -20 3380 800 {lab=vss}
T {M19: 16u/2u at 4x Q1's current, so vcasp settles faster under the cascode gates} 3150 -640 0 0 0.2 0.2 {}
T {M65: 32u, keeps Q3 out of saturation hot} 3420 -240 0 0 0.2 0.2 {}
T {Q3: Nx=4, four copies of Q1} 3420 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 -330 0 0 {name=Cw38 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 3600 -380 3600 -360 {lab=vcasp}
C {devices/lab_pin.sym} 3600 -300 0 0 {name=l98 sig_type=std_logic lab=vss}
N 3540 -380 3600 -380 {lab=vcasp}
C {devices/capa.sym} 3440 -100 0 0 {name=Cw39 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 3440 -150 3440 -130 {lab=nc3}
C {devices/lab_pin.sym} 3440 -70 0 0 {name=l99 sig_type=std_logic lab=vss}
N 3380 -150 3440 -150 {lab=nc3}
C {devices/lab_pin.sym} 3720 -620 0 0 {name=l100 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 3720 -600 0 0 {name=l101 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 3720 -450 0 0 {name=l102 sig_type=std_logic lab=vcasp}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -540 0 0 {name=M20 l=2e-6 w=0.00011 ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3880 -540 0 0 {name=M21 l=2e-6 w=5.178e-05 ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -400 0 0 {name=M22 l=1e-6 w=0.00016 ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3820 -570 3820 -700 {lab=vcc}
C {devices/lab_pin.sym} 3820 -540 0 1 {name=l103 sig_type=std_logic lab=vcc}
N 3900 -570 3900 -700 {lab=vcc}
C {devices/lab_pin.sym} 3900 -540 0 1 {name=l104 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3820 -400 0 1 {name=l105 sig_type=std_logic lab=vcc}
N 3720 -620 3780 -620 {lab=gp}
N 3780 -620 3780 -540 {lab=gp}
N 3720 -600 3860 -600 {lab=gc}
N 3860 -600 3860 -540 {lab=gc}
N 3720 -450 3780 -450 {lab=vcasp}
N 3780 -450 3780 -400 {lab=vcasp}
N 3820 -510 3820 -480 {lab=sib_ring}
N 3820 -480 3900 -480 {lab=sib_ring}
N 3900 -480 3900 -510 {lab=sib_ring}
N 3820 -480 3820 -460 {lab=sib_ring}
N 3820 -460 3820 -430 {lab=sib_ring}
N 3820 -460 3860 -460 {lab=sib_ring}
C {devices/capa.sym} 3860 -430 0 0 {name=Cw40 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3860 -400 0 1 {name=l106 sig_type=std_logic lab=vss}
N 3820 -370 3820 -200 {lab=ib_ring}
C {devices/opin.sym} 3820 -200 0 0 {name=p2 lab=ib_ring}
C {sg13g2_pr/sg13_hv_pmos.sym} 3960 -540 0 0 {name=M23 l=2e-6 w=0.00011 ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4040 -540 0 0 {name=M24 l=2e-6 w=5.178e-05 ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3960 -400 0 0 {name=M25 l=1e-6 w=0.00016 ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3980 -570 3980 -700 {lab=vcc}
C {devices/lab_pin.sym} 3980 -540 0 1 {name=l107 sig_type=std_logic lab=vcc}
N 4060 -570 4060 -700 {lab=vcc}
C {devices/lab_pin.sym} 4060 -540 0 1 {name=l108 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3980 -400 0 1 {name=l109 sig_type=std_logic lab=vcc}
N 3780 -620 3940 -620 {lab=gp}
N 3940 -620 3940 -540 {lab=gp}
N 3860 -600 4020 -600 {lab=gc}
N 4020 -600 4020 -540 {lab=gc}
N 3780 -450 3940 -450 {lab=vcasp}
N 3940 -450 3940 -400 {lab=vcasp}
N 3980 -510 3980 -480 {lab=sib_qdiv}
N 3980 -480 4060 -480 {lab=sib_qdiv}
N 4060 -480 4060 -510 {lab=sib_qdiv}
N 3980 -480 3980 -460 {lab=sib_qdiv}
N 3980 -460 3980 -430 {lab=sib_qdiv}
N 3980 -460 4020 -460 {lab=sib_qdiv}
C {devices/capa.sym} 4020 -430 0 0 {name=Cw41 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4020 -400 0 1 {name=l110 sig_type=std_logic lab=vss}
N 3980 -370 3980 -160 {lab=ib_qdiv}
C {devices/opin.sym} 3980 -160 0 0 {name=p3 lab=ib_qdiv}
C {sg13g2_pr/sg13_hv_pmos.sym} 4120 -540 0 0 {name=M26 l=2e-6 w=0.00011 ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -540 0 0 {name=M27 l=2e-6 w=5.178e-05 ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4120 -400 0 0 {name=M28 l=1e-6 w=0.00016 ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4140 -570 4140 -700 {lab=vcc}
C {devices/lab_pin.sym} 4140 -540 0 1 {name=l111 sig_type=std_logic lab=vcc}
N 4220 -570 4220 -700 {lab=vcc}
C {devices/lab_pin.sym} 4220 -540 0 1 {name=l112 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 4140 -400 0 1 {name=l113 sig_type=std_logic lab=vcc}
N 3940 -620 4100 -620 {lab=gp}
N 4100 -620 4100 -540 {lab=gp}
N 4020 -600 4180 -600 {lab=gc}
N 4180 -600 4180 -540 {lab=gc}
N 3940 -450 4100 -450 {lab=vcasp}
N 4100 -450 4100 -400 {lab=vcasp}
N 4140 -510 4140 -480 {lab=sib_div2}
N 4140 -480 4220 -480 {lab=sib_div2}
N 4220 -480 4220 -510 {lab=sib_div2}
N 4140 -480 4140 -460 {lab=sib_div2}
N 4140 -460 4140 -430 {lab=sib_div2}
N 4140 -460 4180 -460 {lab=sib_div2}
C {devices/capa.sym} 4180 -430 0 0 {name=Cw42 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4180 -400 0 1 {name=l114 sig_type=std_logic lab=vss}
N 4140 -370 4140 -200 {lab=ib_div2}
C {devices/opin.sym} 4140 -200 0 0 {name=p4 lab=ib_div2}
C {sg13g2_pr/sg13_hv_pmos.sym} 4280 -540 0 0 {name=M29 l=2e-6 w=0.00011 ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4360 -540 0 0 {name=M30 l=2e-6 w=5.178e-05 ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4280 -400 0 0 {name=M31 l=1e-6 w=0.00016 ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4300 -570 4300 -700 {lab=vcc}
C {devices/lab_pin.sym} 4300 -540 0 1 {name=l115 sig_type=std_logic lab=vcc}
N 4380 -570 4380 -700 {lab=vcc}
C {devices/lab_pin.sym} 4380 -540 0 1 {name=l116 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 4300 -400 0 1 {name=l117 sig_type=std_logic lab=vcc}
N 4100 -620 4260 -620 {lab=gp}
N 4260 -620 4260 -540 {lab=gp}
N 4180 -600 4340 -600 {lab=gc}
N 4340 -600 4340 -540 {lab=gc}
N 4100 -450 4260 -450 {lab=vcasp}
N 4260 -450 4260 -400 {lab=vcasp}
N 4300 -510 4300 -480 {lab=sib_load}
N 4300 -480 4380 -480 {lab=sib_load}
N 4380 -480 4380 -510 {lab=sib_load}
N 4300 -480 4300 -460 {lab=sib_load}
N 4300 -460 4300 -430 {lab=sib_load}
N 4300 -460 4340 -460 {lab=sib_load}
C {devices/capa.sym} 4340 -430 0 0 {name=Cw43 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4340 -400 0 1 {name=l118 sig_type=std_logic lab=vss}
N 4300 -370 4300 -160 {lab=ib_load}
C {devices/opin.sym} 4300 -160 0 0 {name=p5 lab=ib_load}
C {sg13g2_pr/sg13_hv_pmos.sym} 4440 -540 0 0 {name=M32 l=2e-6 w=0.00011 ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4520 -540 0 0 {name=M33 l=2e-6 w=5.178e-05 ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4440 -400 0 0 {name=M34 l=1e-6 w=0.00016 ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4460 -570 4460 -700 {lab=vcc}
C {devices/lab_pin.sym} 4460 -540 0 1 {name=l119 sig_type=std_logic lab=vcc}
N 4540 -570 4540 -700 {lab=vcc}
C {devices/lab_pin.sym} 4540 -540 0 1 {name=l120 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 4460 -400 0 1 {name=l121 sig_type=std_logic lab=vcc}
N 4260 -620 4420 -620 {lab=gp}
N 4420 -620 4420 -540 {lab=gp}
N 4340 -600 4500 -600 {lab=gc}
N 4500 -600 4500 -540 {lab=gc}
N 4260 -450 4420 -450 {lab=vcasp}
N 4420 -450 4420 -400 {lab=vcasp}
N 4460 -510 4460 -480 {lab=sib_outi}
N 4460 -480 4540 -480 {lab=sib_outi}
N 4540 -480 4540 -510 {lab=sib_outi}
N 4460 -480 4460 -460 {lab=sib_outi}
N 4460 -460 4460 -430 {lab=sib_outi}
N 4460 -460 4500 -460 {lab=sib_outi}
C {devices/capa.sym} 4500 -430 0 0 {name=Cw44 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4500 -400 0 1 {name=l122 sig_type=std_logic lab=vss}
N 4460 -370 4460 -200 {lab=ib_outi}
C {devices/opin.sym} 4460 -200 0 0 {name=p6 lab=ib_outi}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 -540 0 0 {name=M35 l=2e-6 w=0.00011 ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4680 -540 0 0 {name=M36 l=2e-6 w=5.178e-05 ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 -400 0 0 {name=M37 l=1e-6 w=0.00016 ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4620 -570 4620 -700 {lab=vcc}
C {devices/lab_pin.sym} 4620 -540 0 1 {name=l123 sig_type=std_logic lab=vcc}
N 4700 -570 4700 -700 {lab=vcc}
C {devices/lab_pin.sym} 4700 -540 0 1 {name=l124 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 4620 -400 0 1 {name=l125 sig_type=std_logic lab=vcc}
N 4420 -620 4580 -620 {lab=gp}
N 4580 -620 4580 -540 {lab=gp}
N 4500 -600 4660 -600 {lab=gc}
N 4660 -600 4660 -540 {lab=gc}
N 4420 -450 4580 -450 {lab=vcasp}
N 4580 -450 4580 -400 {lab=vcasp}
N 4620 -510 4620 -480 {lab=sib_outq}
N 4620 -480 4700 -480 {lab=sib_outq}
N 4700 -480 4700 -510 {lab=sib_outq}
N 4620 -480 4620 -460 {lab=sib_outq}
N 4620 -460 4620 -430 {lab=sib_outq}
N 4620 -460 4660 -460 {lab=sib_outq}
C {devices/capa.sym} 4660 -430 0 0 {name=Cw45 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4660 -400 0 1 {name=l126 sig_type=std_logic lab=vss}
N 4620 -370 4620 -160 {lab=ib_outq}
C {devices/opin.sym} 4620 -160 0 0 {name=p7 lab=ib_outq}
C {sg13g2_pr/sg13_hv_pmos.sym} 4760 -540 0 0 {name=M38 l=2e-6 w=0.00011 ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4840 -540 0 0 {name=M39 l=2e-6 w=5.178e-05 ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4760 -400 0 0 {name=M40 l=1e-6 w=0.00016 ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4780 -570 4780 -700 {lab=vcc}
C {devices/lab_pin.sym} 4780 -540 0 1 {name=l127 sig_type=std_logic lab=vcc}
N 4860 -570 4860 -700 {lab=vcc}
C {devices/lab_pin.sym} 4860 -540 0 1 {name=l128 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 4780 -400 0 1 {name=l129 sig_type=std_logic lab=vcc}
N 4580 -620 4740 -620 {lab=gp}
N 4740 -620 4740 -540 {lab=gp}
N 4660 -600 4820 -600 {lab=gc}
N 4820 -600 4820 -540 {lab=gc}
N 4580 -450 4740 -450 {lab=vcasp}
N 4740 -450 4740 -400 {lab=vcasp}
N 4780 -510 4780 -480 {lab=sib_c2c}
N 4780 -480 4860 -480 {lab=sib_c2c}
N 4860 -480 4860 -510 {lab=sib_c2c}
N 4780 -480 4780 -460 {lab=sib_c2c}
N 4780 -460 4780 -430 {lab=sib_c2c}
N 4780 -460 4820 -460 {lab=sib_c2c}
C {devices/capa.sym} 4820 -430 0 0 {name=Cw46 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4820 -400 0 1 {name=l130 sig_type=std_logic lab=vss}
N 4780 -370 4780 -200 {lab=ib_c2c}
C {devices/opin.sym} 4780 -200 0 0 {name=p8 lab=ib_c2c}
C {sg13g2_pr/sg13_hv_pmos.sym} 4920 -540 0 0 {name=M41 l=2e-6 w=1.155e-05 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -540 0 0 {name=M42 l=2e-6 w=2.589e-05 ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4920 -400 0 0 {name=M43 l=1e-6 w=4e-05 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4940 -570 4940 -700 {lab=vcc}
C {devices/lab_pin.sym} 4940 -540 0 1 {name=l131 sig_type=std_logic lab=vcc}
N 5020 -570 5020 -700 {lab=vcc}
C {devices/lab_pin.sym} 5020 -540 0 1 {name=l132 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 4940 -400 0 1 {name=l133 sig_type=std_logic lab=vcc}
N 4740 -620 4900 -620 {lab=gp}
N 4900 -620 4900 -540 {lab=gp}
N 4820 -600 4980 -600 {lab=gc}
N 4980 -600 4980 -540 {lab=gc}
N 4740 -450 4900 -450 {lab=vcasp}
N 4900 -450 4900 -400 {lab=vcasp}
N 4940 -510 4940 -480 {lab=siref_cp}
N 4940 -480 5020 -480 {lab=siref_cp}
N 5020 -480 5020 -510 {lab=siref_cp}
N 4940 -480 4940 -460 {lab=siref_cp}
N 4940 -460 4940 -430 {lab=siref_cp}
N 4940 -460 4980 -460 {lab=siref_cp}
C {devices/capa.sym} 4980 -430 0 0 {name=Cw47 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4980 -400 0 1 {name=l134 sig_type=std_logic lab=vss}
N 4940 -370 4940 -160 {lab=iref_cp}
C {devices/opin.sym} 4940 -160 0 0 {name=p9 lab=iref_cp}
C {sg13g2_pr/sg13_hv_pmos.sym} 5080 -540 0 0 {name=M44 l=2e-6 w=4.62e-05 ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5160 -540 0 0 {name=M45 l=2e-6 w=0.0001036 ng=11 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5080 -400 0 0 {name=M46 l=1e-6 w=0.00016 ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5100 -570 5100 -700 {lab=vcc}
C {devices/lab_pin.sym} 5100 -540 0 1 {name=l135 sig_type=std_logic lab=vcc}
N 5180 -570 5180 -700 {lab=vcc}
C {devices/lab_pin.sym} 5180 -540 0 1 {name=l136 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 5100 -400 0 1 {name=l137 sig_type=std_logic lab=vcc}
N 4900 -620 5060 -620 {lab=gp}
N 5060 -620 5060 -540 {lab=gp}
N 4980 -600 5140 -600 {lab=gc}
N 5140 -600 5140 -540 {lab=gc}
N 4900 -450 5060 -450 {lab=vcasp}
N 5060 -450 5060 -400 {lab=vcasp}
N 5100 -510 5100 -480 {lab=siref_pre}
N 5100 -480 5180 -480 {lab=siref_pre}
N 5180 -480 5180 -510 {lab=siref_pre}
N 5100 -480 5100 -460 {lab=siref_pre}
N 5100 -460 5100 -430 {lab=siref_pre}
N 5100 -460 5140 -460 {lab=siref_pre}
C {devices/capa.sym} 5140 -430 0 0 {name=Cw48 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 5140 -400 0 1 {name=l138 sig_type=std_logic lab=vss}
N 5100 -370 5100 -200 {lab=iref_pre}
C {devices/opin.sym} 5100 -200 0 0 {name=p10 lab=iref_pre}
T {Each output sums a PTAT pMOS on gp and a flat pMOS on gc, then a cascode on vcasp.} 3720 -130 0 0 0.2 0.2 {}
T {ib outputs: 12 PTAT and 6 flat units, 100 uA at 25 C. iref_cp: 2 and 3 units, 25 uA.} 3720 -100 0 0 0.2 0.2 {}
T {iref_pre: 5 and 11 units, 100 uA. L=2u sources for matching, L=1u cascodes for headroom.} 3720 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 300 0 0 {name=M68 l=2e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 300 0 1 {name=l170 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1230 300 0 0 {name=l171 sig_type=std_logic lab=gp}
N 1270 270 1270 230 {lab=vcc}
C {devices/lab_pin.sym} 1270 230 0 1 {name=l172 sig_type=std_logic lab=vcc}
N 1270 330 1270 420 {lab=ns}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 450 0 0 {name=M69 l=2e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 450 0 1 {name=l173 sig_type=std_logic lab=vss}
N 1230 450 1190 450 {lab=ns}
N 1190 450 1190 380 {lab=ns}
N 1190 380 1270 380 {lab=ns}
C {devices/lab_pin.sym} 1190 380 0 0 {name=l174 sig_type=std_logic lab=ns}
N 1270 480 1270 800 {lab=vss}
C {devices/capa.sym} 1330 430 0 0 {name=Cw49 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 1270 380 1330 380 {lab=ns}
N 1330 380 1330 400 {lab=ns}
C {devices/lab_pin.sym} 1330 460 0 0 {name=l175 sig_type=std_logic lab=vss}
T {M68: 4u/2u copy of M14, 2 uA in the running core. It senses gp, not vcasp, so the kick ends as soon as the core draws a quarter of its current} 1290 280 0 0 0.2 0.2 {}
T {M69: 1u/2u diode, M67 mirrors it; no device of} 1350 480 0 0 0.2 0.2 {}
T {the start-up sense can saturate} 1350 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 50 0 1 {name=M70 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2640 -50 2640 20 {lab=nx}
N 2640 80 2640 800 {lab=vss}
C {devices/lab_pin.sym} 2640 50 0 0 {name=l176 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 50 0 1 {name=l177 sig_type=std_logic lab=pd}
T {M70: off state, holds Q4's base} 2560 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 -60 0 0 {name=M71 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2100 -90 2160 -90 {lab=ncd}
N 2100 -30 2100 800 {lab=vss}
C {devices/lab_pin.sym} 2100 -60 0 1 {name=l178 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 -60 0 0 {name=l179 sig_type=std_logic lab=pd}
T {M71: off state, holds Q6} 1960 20 0 0 0.2 0.2 {}
