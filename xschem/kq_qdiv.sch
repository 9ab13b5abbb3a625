v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 320 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 290 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 320 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 350 0 1 {name=l3 sig_type=std_logic lab=bias_degen}
C {devices/lab_pin.sym} 20 320 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=RB1 w=1e-6 l=7.468e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 450 0 0 {name=l5 sig_type=std_logic lab=bias_degen}
C {devices/lab_pin.sym} 0 510 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/capa.sym} 100 480 0 0 {name=CwB1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 450 0 0 {name=l7 sig_type=std_logic lab=bias_degen}
C {devices/lab_pin.sym} 100 510 0 0 {name=l8 sig_type=std_logic lab=vss}
T {QB1, RB1: reference diode, 100 uA with 2000 ohm so the pin sits near 1 V} -60 230 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=fcp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QF5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=fcn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l17 sig_type=std_logic lab=fcp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 620 30 0 1 {name=l19 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 620 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QF6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l21 sig_type=std_logic lab=fcn}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l22 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l23 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QF3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l25 sig_type=std_logic lab=fcp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 820 30 0 1 {name=l27 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 820 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=QF7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l29 sig_type=std_logic lab=fcn}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l30 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l31 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QF4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l33 sig_type=std_logic lab=fcp}
C {devices/lab_pin.sym} 980 0 0 0 {name=l34 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l35 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QF8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l37 sig_type=std_logic lab=fcn}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l38 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l39 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2v.sym} 400 320 0 0 {name=QF9 model=npn13G2v spiceprefix=X Nx=4 El=1.0}
C {devices/lab_pin.sym} 420 290 0 1 {name=l41 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 380 320 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 420 350 0 1 {name=l43 sig_type=std_logic lab=sink_p}
C {devices/lab_pin.sym} 420 320 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2v.sym} 600 320 0 0 {name=QF10 model=npn13G2v spiceprefix=X Nx=4 El=1.0}
C {devices/lab_pin.sym} 620 290 0 1 {name=l45 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 580 320 0 0 {name=l46 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 620 350 0 1 {name=l47 sig_type=std_logic lab=sink_n}
C {devices/lab_pin.sym} 620 320 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 400 480 0 0 {name=RF9 w=2e-6 l=2.014e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 450 0 0 {name=l49 sig_type=std_logic lab=sink_p}
C {devices/lab_pin.sym} 400 510 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 480 0 0 {name=RF10 w=2e-6 l=2.014e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 450 0 0 {name=l51 sig_type=std_logic lab=sink_n}
C {devices/lab_pin.sym} 600 510 0 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2100 160 0 0 {name=CwF1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 130 0 0 {name=l53 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 2100 190 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2100 320 0 0 {name=CwF2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 290 0 0 {name=l55 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 2100 350 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2100 480 0 0 {name=CwF3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 450 0 0 {name=l57 sig_type=std_logic lab=sink_p}
C {devices/lab_pin.sym} 2100 510 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2100 640 0 0 {name=CwF4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 610 0 0 {name=l59 sig_type=std_logic lab=sink_n}
C {devices/lab_pin.sym} 2100 670 0 0 {name=l60 sig_type=std_logic lab=vss}
T {QF1-QF8: Nx=1, 4 in parallel a side, one Vbe of clock level shift, averaged because their offset counts twice in the I/Q spacing} 340 -110 0 0 0.2 0.2 {}
T {QF9-QF10, RF9-RF10: Nx=4, 296 ohm, 0.6 mA follower sinks. npn13G2v, since its collector floats near 2 V while ibias is off. It runs about 2 % above an npn13G2 of the same size} 340 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 -320 0 0 {name=RM1 w=2e-6 l=1.497e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 -350 0 0 {name=l61 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2400 -290 0 0 {name=l62 sig_type=std_logic lab=ip}
C {sg13g2_pr/rppd.sym} 2600 -320 0 0 {name=RM2 w=2e-6 l=1.497e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2600 -350 0 0 {name=l63 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2600 -290 0 0 {name=l64 sig_type=std_logic lab=in}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=QM1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l65 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l66 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l67 sig_type=std_logic lab=master_track}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2600 0 0 0 {name=QM2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l69 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l70 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l71 sig_type=std_logic lab=master_track}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 0 0 0 {name=QM3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l73 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l74 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l75 sig_type=std_logic lab=master_hold}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3000 0 0 0 {name=QM4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l77 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l78 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l79 sig_type=std_logic lab=master_hold}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 160 0 0 {name=QM5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l81 sig_type=std_logic lab=master_track}
C {devices/lab_pin.sym} 2380 160 0 0 {name=l82 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 2420 190 0 1 {name=l83 sig_type=std_logic lab=master_tail}
C {devices/lab_pin.sym} 2420 160 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 160 0 0 {name=QM7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2820 130 0 1 {name=l85 sig_type=std_logic lab=master_hold}
C {devices/lab_pin.sym} 2780 160 0 0 {name=l86 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 2820 190 0 1 {name=l87 sig_type=std_logic lab=master_tail}
C {devices/lab_pin.sym} 2820 160 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2600 160 0 0 {name=QM6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2620 130 0 1 {name=l89 sig_type=std_logic lab=master_track}
C {devices/lab_pin.sym} 2580 160 0 0 {name=l90 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 2620 190 0 1 {name=l91 sig_type=std_logic lab=master_tail}
C {devices/lab_pin.sym} 2620 160 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3000 160 0 0 {name=QM8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3020 130 0 1 {name=l93 sig_type=std_logic lab=master_hold}
C {devices/lab_pin.sym} 2980 160 0 0 {name=l94 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 3020 190 0 1 {name=l95 sig_type=std_logic lab=master_tail}
C {devices/lab_pin.sym} 3020 160 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2600 320 0 0 {name=QM9 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 2620 290 0 1 {name=l97 sig_type=std_logic lab=master_tail}
C {devices/lab_pin.sym} 2580 320 0 0 {name=l98 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2620 350 0 1 {name=l99 sig_type=std_logic lab=master_degen}
C {devices/lab_pin.sym} 2620 320 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2600 480 0 0 {name=RM9 w=4e-6 l=1.117e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2600 450 0 0 {name=l101 sig_type=std_logic lab=master_degen}
C {devices/lab_pin.sym} 2600 510 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3500 320 0 0 {name=CwM1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3500 290 0 0 {name=l103 sig_type=std_logic lab=master_track}
C {devices/lab_pin.sym} 3500 350 0 0 {name=l104 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3500 480 0 0 {name=CwM2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3500 450 0 0 {name=l105 sig_type=std_logic lab=master_hold}
C {devices/lab_pin.sym} 3500 510 0 0 {name=l106 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3500 640 0 0 {name=CwM3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3500 610 0 0 {name=l107 sig_type=std_logic lab=master_tail}
C {devices/lab_pin.sym} 3500 670 0 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3500 800 0 0 {name=CwM4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3500 770 0 0 {name=l109 sig_type=std_logic lab=master_degen}
C {devices/lab_pin.sym} 3500 830 0 0 {name=l110 sig_type=std_logic lab=vss}
T {RM1-RM2: 229 ohm, about 350 mV swing at 1.6 mA} 2340 -420 0 0 0.2 0.2 {}
T {QM1-QM4: Nx=2, 1.6 mA switched near peak fT} 2340 -110 0 0 0.2 0.2 {}
T {QM5-QM8: Nx=1, 2 in parallel a side to average their offset, which moves the clock edge} 2340 60 0 0 0.2 0.2 {}
T {QM9, RM9: Nx=4, 90 ohm, 1.6 mA tail at four times the reference's current density, which takes some PTAT out of the swing} 2340 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 -320 0 0 {name=RS1 w=2e-6 l=1.497e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3600 -350 0 0 {name=l111 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3600 -290 0 0 {name=l112 sig_type=std_logic lab=qp}
C {sg13g2_pr/rppd.sym} 3800 -320 0 0 {name=RS2 w=2e-6 l=1.497e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3800 -350 0 0 {name=l113 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3800 -290 0 0 {name=l114 sig_type=std_logic lab=qn}
C {sg13g2_pr/npn13G2.sym} 3600 0 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l115 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l116 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l117 sig_type=std_logic lab=slave_track}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3800 0 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 3820 -30 0 1 {name=l119 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l120 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 3820 30 0 1 {name=l121 sig_type=std_logic lab=slave_track}
C {devices/lab_pin.sym} 3820 0 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4000 0 0 0 {name=QS3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=l123 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l124 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 4020 30 0 1 {name=l125 sig_type=std_logic lab=slave_hold}
C {devices/lab_pin.sym} 4020 0 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4200 0 0 0 {name=QS4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l127 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l128 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l129 sig_type=std_logic lab=slave_hold}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3600 160 0 0 {name=QS5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3620 130 0 1 {name=l131 sig_type=std_logic lab=slave_track}
C {devices/lab_pin.sym} 3580 160 0 0 {name=l132 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 3620 190 0 1 {name=l133 sig_type=std_logic lab=slave_tail}
C {devices/lab_pin.sym} 3620 160 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4000 160 0 0 {name=QS7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 4020 130 0 1 {name=l135 sig_type=std_logic lab=slave_hold}
C {devices/lab_pin.sym} 3980 160 0 0 {name=l136 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 4020 190 0 1 {name=l137 sig_type=std_logic lab=slave_tail}
C {devices/lab_pin.sym} 4020 160 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3800 160 0 0 {name=QS6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3820 130 0 1 {name=l139 sig_type=std_logic lab=slave_track}
C {devices/lab_pin.sym} 3780 160 0 0 {name=l140 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 3820 190 0 1 {name=l141 sig_type=std_logic lab=slave_tail}
C {devices/lab_pin.sym} 3820 160 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4200 160 0 0 {name=QS8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 4220 130 0 1 {name=l143 sig_type=std_logic lab=slave_hold}
C {devices/lab_pin.sym} 4180 160 0 0 {name=l144 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 4220 190 0 1 {name=l145 sig_type=std_logic lab=slave_tail}
C {devices/lab_pin.sym} 4220 160 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3800 320 0 0 {name=QS9 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 3820 290 0 1 {name=l147 sig_type=std_logic lab=slave_tail}
C {devices/lab_pin.sym} 3780 320 0 0 {name=l148 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 3820 350 0 1 {name=l149 sig_type=std_logic lab=slave_degen}
C {devices/lab_pin.sym} 3820 320 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3800 480 0 0 {name=RS9 w=4e-6 l=1.117e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3800 450 0 0 {name=l151 sig_type=std_logic lab=slave_degen}
C {devices/lab_pin.sym} 3800 510 0 0 {name=l152 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4700 320 0 0 {name=CwS1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4700 290 0 0 {name=l153 sig_type=std_logic lab=slave_track}
C {devices/lab_pin.sym} 4700 350 0 0 {name=l154 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4700 480 0 0 {name=CwS2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4700 450 0 0 {name=l155 sig_type=std_logic lab=slave_hold}
C {devices/lab_pin.sym} 4700 510 0 0 {name=l156 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4700 640 0 0 {name=CwS3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4700 610 0 0 {name=l157 sig_type=std_logic lab=slave_tail}
C {devices/lab_pin.sym} 4700 670 0 0 {name=l158 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4700 800 0 0 {name=CwS4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4700 770 0 0 {name=l159 sig_type=std_logic lab=slave_degen}
C {devices/lab_pin.sym} 4700 830 0 0 {name=l160 sig_type=std_logic lab=vss}
T {RS1-RS2: 229 ohm, about 350 mV swing at 1.6 mA} 3540 -420 0 0 0.2 0.2 {}
T {QS1-QS4: Nx=2, 1.6 mA switched near peak fT} 3540 -110 0 0 0.2 0.2 {}
T {QS5-QS8: Nx=1, 2 in parallel a side to average their offset, which moves the clock edge} 3540 60 0 0 0.2 0.2 {}
T {QS9, RS9: Nx=4, 90 ohm, 1.6 mA tail at four times the reference's current density, which takes some PTAT out of the swing} 3540 220 0 0 0.2 0.2 {}
T {Master: I, tracks the inverted Q while ckp is high. Slave: Q, tracks I while ckn is high.} 2340 -560 0 0 0.3 0.3 {}
T {Cw: 2 fF wire estimates on every inner net} -60 640 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=ckp}
C {devices/ipin.sym} -400 -630 0 0 {name=p2 lab=ckn}
C {devices/opin.sym} -400 -660 0 0 {name=p3 lab=ip}
C {devices/opin.sym} -400 -690 0 0 {name=p4 lab=in}
C {devices/opin.sym} -400 -720 0 0 {name=p5 lab=qp}
C {devices/opin.sym} -400 -750 0 0 {name=p6 lab=qn}
C {devices/ipin.sym} -400 -780 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} -400 -810 0 0 {name=p8 lab=vcc}
C {devices/iopin.sym} -400 -840 0 0 {name=p9 lab=vss}
T {RK1-RK4: 50k keep-alive, about 30 uA. With ibias off they hold clkp, clkn and the tails, which would otherwise creep up and leave QM9 and QS9 with 1.6 V} 2300 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2340 1100 0 0 {name=RK1 w=0.5e-6 l=93e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2340 1070 0 0 {name=lk1a sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 2340 1130 0 0 {name=lk1b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2500 1100 0 0 {name=RK2 w=0.5e-6 l=93e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2500 1070 0 0 {name=lk2a sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 2500 1130 0 0 {name=lk2b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2660 1100 0 0 {name=RK3 w=0.5e-6 l=93e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2660 1070 0 0 {name=lk3a sig_type=std_logic lab=master_tail}
C {devices/lab_pin.sym} 2660 1130 0 0 {name=lk3b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2820 1100 0 0 {name=RK4 w=0.5e-6 l=93e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2820 1070 0 0 {name=lk4a sig_type=std_logic lab=slave_tail}
C {devices/lab_pin.sym} 2820 1130 0 0 {name=lk4b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 400 -250 0 0 {name=RFC1 w=2e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -280 0 0 {name=lfc1a sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 400 -220 0 0 {name=lfc1b sig_type=std_logic lab=fcp}
C {devices/capa.sym} 500 -250 0 0 {name=CwFC1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 -280 0 0 {name=lfc1c sig_type=std_logic lab=fcp}
C {devices/lab_pin.sym} 500 -220 0 0 {name=lfc1d sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 -250 0 0 {name=RFC2 w=2e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -280 0 0 {name=lfc2a sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1200 -220 0 0 {name=lfc2b sig_type=std_logic lab=fcn}
C {devices/capa.sym} 1300 -250 0 0 {name=CwFC2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 -280 0 0 {name=lfc2c sig_type=std_logic lab=fcn}
C {devices/lab_pin.sym} 1300 -220 0 0 {name=lfc2d sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 -250 0 0 {name=CFC1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -280 0 0 {name=lfc1e sig_type=std_logic lab=fcp}
C {devices/lab_pin.sym} 600 -220 0 0 {name=lfc1f sig_type=std_logic lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 1400 -250 0 0 {name=CFC2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -280 0 0 {name=lfc2e sig_type=std_logic lab=fcn}
C {devices/lab_pin.sym} 1400 -220 0 0 {name=lfc2f sig_type=std_logic lab=vcc}
T {RFC1-RFC2: 500 ohm, 0.3 V at the 0.6 mA sink, bypassed to vcc by CFC1-CFC2 (0.6 pF) so the ring sees no Miller load. The ring's low level sits near 2 V at band 0 and ff_cold, which put 1.52 V across QF1-QF8 with their collectors on vcc} 340 -360 0 0 0.2 0.2 {}
