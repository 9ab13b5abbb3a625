v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 100 -300 0 0 {name=p1 lab=vtune}
C {devices/iopin.sym} 220 -300 0 0 {name=p2 lab=vc1}
C {devices/ipin.sym} 340 -300 0 0 {name=p3 lab=lo}
C {devices/ipin.sym} 460 -300 0 0 {name=p4 lab=mid}
C {devices/ipin.sym} 580 -300 0 0 {name=p5 lab=hi}
C {devices/iopin.sym} 700 -300 0 0 {name=p6 lab=iref}
C {devices/iopin.sym} 820 -300 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 940 -300 0 0 {name=p8 lab=vcc}
C {devices/iopin.sym} 1060 -300 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=lob}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {M1-M6: lo: inverter, shifter, vcc buffers} 140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=M2 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l5 sig_type=std_logic lab=lob}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 480 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=M3 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=lohb}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 740 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 0 0 0 {name=M4 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l13 sig_type=std_logic lab=loh}
C {devices/lab_pin.sym} 960 0 0 0 {name=l14 sig_type=std_logic lab=lob}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 0 0 0 {name=M5 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l17 sig_type=std_logic lab=lohb}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 sig_type=std_logic lab=loh}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l19 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l20 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M6 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l21 sig_type=std_logic lab=loh}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=lohb}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l23 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=M7 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 30 0 0 {name=l25 sig_type=std_logic lab=midb}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l26 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1780 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {M7-M12: mid: inverter, shifter, vcc buffers} 1700 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 0 0 0 {name=M8 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 -30 0 0 {name=l29 sig_type=std_logic lab=midb}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l30 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 2040 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M9 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l33 sig_type=std_logic lab=midhb}
C {devices/lab_pin.sym} 180 200 0 0 {name=l34 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 220 230 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 200 0 0 {name=M10 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 0 {name=l37 sig_type=std_logic lab=midh}
C {devices/lab_pin.sym} 440 200 0 0 {name=l38 sig_type=std_logic lab=midb}
C {devices/lab_pin.sym} 480 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=M11 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 0 {name=l41 sig_type=std_logic lab=midhb}
C {devices/lab_pin.sym} 700 200 0 0 {name=l42 sig_type=std_logic lab=midh}
C {devices/lab_pin.sym} 740 170 0 0 {name=l43 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 740 200 0 0 {name=l44 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 200 0 0 {name=M12 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l45 sig_type=std_logic lab=midh}
C {devices/lab_pin.sym} 960 200 0 0 {name=l46 sig_type=std_logic lab=midhb}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l47 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l48 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 200 0 0 {name=M13 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l49 sig_type=std_logic lab=hib}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l50 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 1260 170 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {M13-M18: hi: inverter, shifter, vcc buffers} 1180 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M14 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l53 sig_type=std_logic lab=hib}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l54 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 200 0 0 {name=M15 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 170 0 0 {name=l57 sig_type=std_logic lab=hihb}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l58 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 1780 230 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 200 0 0 {name=M16 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 170 0 0 {name=l61 sig_type=std_logic lab=hih}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l62 sig_type=std_logic lab=hib}
C {devices/lab_pin.sym} 2040 230 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 200 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=M17 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 0 {name=l65 sig_type=std_logic lab=hihb}
C {devices/lab_pin.sym} 180 400 0 0 {name=l66 sig_type=std_logic lab=hih}
C {devices/lab_pin.sym} 220 370 0 0 {name=l67 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 220 400 0 0 {name=l68 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 400 0 0 {name=M18 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 430 0 0 {name=l69 sig_type=std_logic lab=hih}
C {devices/lab_pin.sym} 440 400 0 0 {name=l70 sig_type=std_logic lab=hihb}
C {devices/lab_pin.sym} 480 370 0 0 {name=l71 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 480 400 0 0 {name=l72 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=M19 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 430 0 0 {name=l73 sig_type=std_logic lab=nor1}
C {devices/lab_pin.sym} 700 400 0 0 {name=l74 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 740 370 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 400 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {M19-M26: any: NOR3 and inverter on vdd} 660 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 400 0 0 {name=M20 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l77 sig_type=std_logic lab=nor2}
C {devices/lab_pin.sym} 960 400 0 0 {name=l78 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l79 sig_type=std_logic lab=nor1}
C {devices/lab_pin.sym} 1000 400 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 400 0 0 {name=M21 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 430 0 0 {name=l81 sig_type=std_logic lab=anyb}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l82 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 1260 370 0 0 {name=l83 sig_type=std_logic lab=nor2}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=M22 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l85 sig_type=std_logic lab=anyb}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l86 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 400 0 0 {name=M23 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 370 0 0 {name=l89 sig_type=std_logic lab=anyb}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l90 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1780 430 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 400 0 0 {name=M24 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 370 0 0 {name=l93 sig_type=std_logic lab=anyb}
C {devices/lab_pin.sym} 2000 400 0 0 {name=l94 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 2040 430 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 400 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M25 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 0 {name=l97 sig_type=std_logic lab=any}
C {devices/lab_pin.sym} 180 600 0 0 {name=l98 sig_type=std_logic lab=anyb}
C {devices/lab_pin.sym} 220 570 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 600 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 600 0 0 {name=M26 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 570 0 0 {name=l101 sig_type=std_logic lab=any}
C {devices/lab_pin.sym} 440 600 0 0 {name=l102 sig_type=std_logic lab=anyb}
C {devices/lab_pin.sym} 480 630 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 600 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 600 0 0 {name=M27 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 0 {name=l105 sig_type=std_logic lab=anyhb}
C {devices/lab_pin.sym} 700 600 0 0 {name=l106 sig_type=std_logic lab=any}
C {devices/lab_pin.sym} 740 630 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 600 0 0 {name=l108 sig_type=std_logic lab=vss}
T {M27-M30: any shifted to vcc for the gpr pull-up} 660 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 600 0 0 {name=M28 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l109 sig_type=std_logic lab=anyh}
C {devices/lab_pin.sym} 960 600 0 0 {name=l110 sig_type=std_logic lab=anyb}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 600 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 600 0 0 {name=M29 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 630 0 0 {name=l113 sig_type=std_logic lab=anyhb}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l114 sig_type=std_logic lab=anyh}
C {devices/lab_pin.sym} 1260 570 0 0 {name=l115 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l116 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 600 0 0 {name=M30 l=0.45e-6 w=1e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l117 sig_type=std_logic lab=anyh}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l118 sig_type=std_logic lab=anyhb}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l119 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l120 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 600 0 0 {name=M31 l=0.45e-6 w=8e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 630 0 0 {name=l121 sig_type=std_logic lab=gn_lo}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l122 sig_type=std_logic lab=lohb}
C {devices/lab_pin.sym} 1780 570 0 0 {name=l123 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l124 sig_type=std_logic lab=vcc}
T {M31-M32: gn_lo: hv inverter, drives the switch gates} 1700 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 600 0 0 {name=M32 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 570 0 0 {name=l125 sig_type=std_logic lab=gn_lo}
C {devices/lab_pin.sym} 2000 600 0 0 {name=l126 sig_type=std_logic lab=lohb}
C {devices/lab_pin.sym} 2040 630 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 600 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=M33 l=0.45e-6 w=8e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 830 0 0 {name=l129 sig_type=std_logic lab=gn_mid}
C {devices/lab_pin.sym} 180 800 0 0 {name=l130 sig_type=std_logic lab=midhb}
C {devices/lab_pin.sym} 220 770 0 0 {name=l131 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 220 800 0 0 {name=l132 sig_type=std_logic lab=vcc}
T {M33-M34: gn_mid: hv inverter, drives the switch gates} 140 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 800 0 0 {name=M34 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 770 0 0 {name=l133 sig_type=std_logic lab=gn_mid}
C {devices/lab_pin.sym} 440 800 0 0 {name=l134 sig_type=std_logic lab=midhb}
C {devices/lab_pin.sym} 480 830 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 800 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 800 0 0 {name=M35 l=0.45e-6 w=8e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 830 0 0 {name=l137 sig_type=std_logic lab=gp_mid}
C {devices/lab_pin.sym} 700 800 0 0 {name=l138 sig_type=std_logic lab=midh}
C {devices/lab_pin.sym} 740 770 0 0 {name=l139 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 740 800 0 0 {name=l140 sig_type=std_logic lab=vcc}
T {M35-M36: gp_mid: hv inverter, drives the switch gates} 660 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 800 0 0 {name=M36 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l141 sig_type=std_logic lab=gp_mid}
C {devices/lab_pin.sym} 960 800 0 0 {name=l142 sig_type=std_logic lab=midh}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 800 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 800 0 0 {name=M37 l=0.45e-6 w=8e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 830 0 0 {name=l145 sig_type=std_logic lab=gn_hi}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l146 sig_type=std_logic lab=hihb}
C {devices/lab_pin.sym} 1260 770 0 0 {name=l147 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l148 sig_type=std_logic lab=vcc}
T {M37-M38: gn_hi: hv inverter, drives the switch gates} 1180 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 800 0 0 {name=M38 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l149 sig_type=std_logic lab=gn_hi}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l150 sig_type=std_logic lab=hihb}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 800 0 0 {name=M39 l=0.45e-6 w=8e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 830 0 0 {name=l153 sig_type=std_logic lab=gp_hi}
C {devices/lab_pin.sym} 1740 800 0 0 {name=l154 sig_type=std_logic lab=hih}
C {devices/lab_pin.sym} 1780 770 0 0 {name=l155 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l156 sig_type=std_logic lab=vcc}
T {M39-M40: gp_hi: hv inverter, drives the switch gates} 1700 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 800 0 0 {name=M40 l=0.45e-6 w=4e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 770 0 0 {name=l157 sig_type=std_logic lab=gp_hi}
C {devices/lab_pin.sym} 2000 800 0 0 {name=l158 sig_type=std_logic lab=hih}
C {devices/lab_pin.sym} 2040 830 0 0 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 800 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=M41 l=0.5e-6 w=40e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 0 {name=l161 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l162 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l163 sig_type=std_logic lab=ni}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l164 sig_type=std_logic lab=vss}
T {M41: input cascode at vdd, 100 uA} 140 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1000 0 0 {name=M42 l=2e-6 w=80e-6 ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 970 0 0 {name=l165 sig_type=std_logic lab=ni}
C {devices/lab_pin.sym} 440 1000 0 0 {name=l166 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 480 1030 0 0 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l168 sig_type=std_logic lab=vss}
T {M42-M43: mirror 1:1, 0.2 V overdrive} 400 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1000 0 0 {name=M43 l=2e-6 w=80e-6 ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 970 0 0 {name=l169 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l170 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 740 1030 0 0 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l172 sig_type=std_logic lab=vss}
T {M43: copy of iref} 660 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1000 0 0 {name=M44 l=0.5e-6 w=40e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 970 0 0 {name=l173 sig_type=std_logic lab=gpr}
C {devices/lab_pin.sym} 960 1000 0 0 {name=l174 sig_type=std_logic lab=any}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l175 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} 1000 1000 0 0 {name=l176 sig_type=std_logic lab=vss}
T {M44: cascode, gate at any, cuts the ladder in lock} 920 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1000 0 0 {name=M45 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 1030 0 0 {name=l177 sig_type=std_logic lab=gpr}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l178 sig_type=std_logic lab=anyh}
C {devices/lab_pin.sym} 1260 970 0 0 {name=l179 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1260 1000 0 0 {name=l180 sig_type=std_logic lab=vcc}
T {M45: holds gpr at vcc while off} 1180 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1000 0 0 {name=M46 l=1e-6 w=74e-6 ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l181 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l182 sig_type=std_logic lab=gpr}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l183 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l184 sig_type=std_logic lab=vcc}
T {M46: pMOS diode, 100 uA, drain 0.36 V above its gate like the ladder top} 1440 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1760 1000 0 0 {name=R1 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1760 970 0 0 {name=l185 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1760 1030 0 0 {name=l186 sig_type=std_logic lab=nd1}
T {R1-R3: 3.6 kohm, drops 0.36 V} 1700 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2020 1000 0 0 {name=R2 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l187 sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l188 sig_type=std_logic lab=nd2}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=R3 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l189 sig_type=std_logic lab=nd2}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l190 sig_type=std_logic lab=gpr}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1200 0 0 {name=M47 l=1e-6 w=740e-6 ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1230 0 0 {name=l191 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 440 1200 0 0 {name=l192 sig_type=std_logic lab=gpr}
C {devices/lab_pin.sym} 480 1170 0 0 {name=l193 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l194 sig_type=std_logic lab=vcc}
T {M47: x10, 1 mA into the ladder top (hi tap)} 400 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 1200 0 0 {name=R4 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l195 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l196 sig_type=std_logic lab=nm}
T {R4-R9: nh-nm and down, pairs of 1.2 kohm units, 0.6 V a pair at 1 mA} 660 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 980 1200 0 0 {name=R5 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 980 1170 0 0 {name=l197 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 980 1230 0 0 {name=l198 sig_type=std_logic lab=nm}
C {sg13g2_pr/rppd.sym} 1240 1200 0 0 {name=R6 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1240 1170 0 0 {name=l199 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 1240 1230 0 0 {name=l200 sig_type=std_logic lab=nl}
C {sg13g2_pr/rppd.sym} 1500 1200 0 0 {name=R7 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l201 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l202 sig_type=std_logic lab=nl}
C {sg13g2_pr/rppd.sym} 1760 1200 0 0 {name=R8 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1760 1170 0 0 {name=l203 sig_type=std_logic lab=nl}
C {devices/lab_pin.sym} 1760 1230 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2020 1200 0 0 {name=R9 w=2e-6 l=8.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l205 sig_type=std_logic lab=nl}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l206 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1400 0 0 {name=M48 l=0.45e-6 w=40e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l207 sig_type=std_logic lab=vc1}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l208 sig_type=std_logic lab=gn_hi}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l209 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l210 sig_type=std_logic lab=vss}
T {M48-M51: hi switches, nMOS carries the start of a rise, pMOS the end} 140 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1400 0 0 {name=M49 l=0.45e-6 w=200e-6 ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1430 0 0 {name=l211 sig_type=std_logic lab=vc1}
C {devices/lab_pin.sym} 440 1400 0 0 {name=l212 sig_type=std_logic lab=gp_hi}
C {devices/lab_pin.sym} 480 1370 0 0 {name=l213 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l214 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1400 0 0 {name=M50 l=0.45e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1370 0 0 {name=l215 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l216 sig_type=std_logic lab=gn_hi}
C {devices/lab_pin.sym} 740 1430 0 0 {name=l217 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 740 1400 0 0 {name=l218 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1400 0 0 {name=M51 l=0.45e-6 w=40e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 1430 0 0 {name=l219 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 960 1400 0 0 {name=l220 sig_type=std_logic lab=gp_hi}
C {devices/lab_pin.sym} 1000 1370 0 0 {name=l221 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 1000 1400 0 0 {name=l222 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1400 0 0 {name=M52 l=0.45e-6 w=40e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 1370 0 0 {name=l223 sig_type=std_logic lab=vc1}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l224 sig_type=std_logic lab=gn_mid}
C {devices/lab_pin.sym} 1260 1430 0 0 {name=l225 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 1260 1400 0 0 {name=l226 sig_type=std_logic lab=vss}
T {M52-M55: mid switches, transmission gates} 1180 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1400 0 0 {name=M53 l=0.45e-6 w=100e-6 ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1430 0 0 {name=l227 sig_type=std_logic lab=vc1}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l228 sig_type=std_logic lab=gp_mid}
C {devices/lab_pin.sym} 1520 1370 0 0 {name=l229 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 1520 1400 0 0 {name=l230 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1400 0 0 {name=M54 l=0.45e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 1370 0 0 {name=l231 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1740 1400 0 0 {name=l232 sig_type=std_logic lab=gn_mid}
C {devices/lab_pin.sym} 1780 1430 0 0 {name=l233 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l234 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 1400 0 0 {name=M55 l=0.45e-6 w=20e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 1430 0 0 {name=l235 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2000 1400 0 0 {name=l236 sig_type=std_logic lab=gp_mid}
C {devices/lab_pin.sym} 2040 1370 0 0 {name=l237 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 2040 1400 0 0 {name=l238 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1600 0 0 {name=M56 l=0.45e-6 w=40e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l239 sig_type=std_logic lab=vc1}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l240 sig_type=std_logic lab=gn_lo}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l241 sig_type=std_logic lab=nl}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l242 sig_type=std_logic lab=vss}
T {M56-M57: lo switches, nMOS only, 1.8 V of drive} 140 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1600 0 0 {name=M57 l=0.45e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1570 0 0 {name=l243 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 440 1600 0 0 {name=l244 sig_type=std_logic lab=gn_lo}
C {devices/lab_pin.sym} 480 1630 0 0 {name=l245 sig_type=std_logic lab=nl}
C {devices/lab_pin.sym} 480 1600 0 0 {name=l246 sig_type=std_logic lab=vss}
C {devices/capa.sym} 720 1600 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 1570 0 0 {name=l247 sig_type=std_logic lab=lob}
C {devices/lab_pin.sym} 720 1630 0 0 {name=l248 sig_type=std_logic lab=vss}
T {Cw1-Cw29: wire estimate, 2 fF on each inner net} 660 1650 0 0 0.15 0.15 {}
C {devices/capa.sym} 980 1600 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 1570 0 0 {name=l249 sig_type=std_logic lab=lohb}
C {devices/lab_pin.sym} 980 1630 0 0 {name=l250 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1240 1600 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1240 1570 0 0 {name=l251 sig_type=std_logic lab=loh}
C {devices/lab_pin.sym} 1240 1630 0 0 {name=l252 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 1600 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 1570 0 0 {name=l253 sig_type=std_logic lab=midb}
C {devices/lab_pin.sym} 1500 1630 0 0 {name=l254 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1760 1600 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 1570 0 0 {name=l255 sig_type=std_logic lab=midhb}
C {devices/lab_pin.sym} 1760 1630 0 0 {name=l256 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2020 1600 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l257 sig_type=std_logic lab=midh}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l258 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 1800 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1770 0 0 {name=l259 sig_type=std_logic lab=hib}
C {devices/lab_pin.sym} 200 1830 0 0 {name=l260 sig_type=std_logic lab=vss}
C {devices/capa.sym} 460 1800 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 460 1770 0 0 {name=l261 sig_type=std_logic lab=hihb}
C {devices/lab_pin.sym} 460 1830 0 0 {name=l262 sig_type=std_logic lab=vss}
C {devices/capa.sym} 720 1800 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 1770 0 0 {name=l263 sig_type=std_logic lab=hih}
C {devices/lab_pin.sym} 720 1830 0 0 {name=l264 sig_type=std_logic lab=vss}
C {devices/capa.sym} 980 1800 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 1770 0 0 {name=l265 sig_type=std_logic lab=nor1}
C {devices/lab_pin.sym} 980 1830 0 0 {name=l266 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1240 1800 0 0 {name=Cw11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1240 1770 0 0 {name=l267 sig_type=std_logic lab=nor2}
C {devices/lab_pin.sym} 1240 1830 0 0 {name=l268 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 1800 0 0 {name=Cw12 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 1770 0 0 {name=l269 sig_type=std_logic lab=anyb}
C {devices/lab_pin.sym} 1500 1830 0 0 {name=l270 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1760 1800 0 0 {name=Cw13 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 1770 0 0 {name=l271 sig_type=std_logic lab=any}
C {devices/lab_pin.sym} 1760 1830 0 0 {name=l272 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2020 1800 0 0 {name=Cw14 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l273 sig_type=std_logic lab=anyhb}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l274 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 2000 0 0 {name=Cw15 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1970 0 0 {name=l275 sig_type=std_logic lab=anyh}
C {devices/lab_pin.sym} 200 2030 0 0 {name=l276 sig_type=std_logic lab=vss}
C {devices/capa.sym} 460 2000 0 0 {name=Cw16 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 460 1970 0 0 {name=l277 sig_type=std_logic lab=gn_lo}
C {devices/lab_pin.sym} 460 2030 0 0 {name=l278 sig_type=std_logic lab=vss}
C {devices/capa.sym} 720 2000 0 0 {name=Cw17 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 1970 0 0 {name=l279 sig_type=std_logic lab=gn_mid}
C {devices/lab_pin.sym} 720 2030 0 0 {name=l280 sig_type=std_logic lab=vss}
C {devices/capa.sym} 980 2000 0 0 {name=Cw18 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 1970 0 0 {name=l281 sig_type=std_logic lab=gp_mid}
C {devices/lab_pin.sym} 980 2030 0 0 {name=l282 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1240 2000 0 0 {name=Cw19 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1240 1970 0 0 {name=l283 sig_type=std_logic lab=gn_hi}
C {devices/lab_pin.sym} 1240 2030 0 0 {name=l284 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 2000 0 0 {name=Cw20 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 1970 0 0 {name=l285 sig_type=std_logic lab=gp_hi}
C {devices/lab_pin.sym} 1500 2030 0 0 {name=l286 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1760 2000 0 0 {name=Cw21 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 1970 0 0 {name=l287 sig_type=std_logic lab=ni}
C {devices/lab_pin.sym} 1760 2030 0 0 {name=l288 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2020 2000 0 0 {name=Cw22 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2020 1970 0 0 {name=l289 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} 2020 2030 0 0 {name=l290 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 2200 0 0 {name=Cw23 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 2170 0 0 {name=l291 sig_type=std_logic lab=gpr}
C {devices/lab_pin.sym} 200 2230 0 0 {name=l292 sig_type=std_logic lab=vss}
C {devices/capa.sym} 460 2200 0 0 {name=Cw24 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 460 2170 0 0 {name=l293 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 460 2230 0 0 {name=l294 sig_type=std_logic lab=vss}
C {devices/capa.sym} 720 2200 0 0 {name=Cw25 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 2170 0 0 {name=l295 sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} 720 2230 0 0 {name=l296 sig_type=std_logic lab=vss}
C {devices/capa.sym} 980 2200 0 0 {name=Cw26 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 2170 0 0 {name=l297 sig_type=std_logic lab=nd2}
C {devices/lab_pin.sym} 980 2230 0 0 {name=l298 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1240 2200 0 0 {name=Cw27 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1240 2170 0 0 {name=l299 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 1240 2230 0 0 {name=l300 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 2200 0 0 {name=Cw28 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 2170 0 0 {name=l301 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 1500 2230 0 0 {name=l302 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1760 2200 0 0 {name=Cw29 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 2170 0 0 {name=l303 sig_type=std_logic lab=nl}
C {devices/lab_pin.sym} 1760 2230 0 0 {name=l304 sig_type=std_logic lab=vss}
T {kq_vpreset: 1 mA rppd ladder at 0.6, 1.2, 1.8 V, switched onto vtune and vc1} -100 2500 0 0 0.25 0.25 {}
