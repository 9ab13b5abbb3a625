v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p0 lab=in}
C {devices/opin.sym} -300 40 0 0 {name=p1 lab=out}
C {devices/opin.sym} -300 80 0 0 {name=p2 lab=outb}
C {devices/iopin.sym} -300 120 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 160 0 0 {name=p4 lab=vcc}
C {devices/iopin.sym} -300 200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 30 40 30 {lab=c1}
C {devices/lab_pin.sym} 40 30 0 1 {name=l0 sig_type=std_logic lab=c1}
N -20 0 -40 0 {lab=in}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=in}
N 20 -30 40 -30 {lab=vdd}
C {devices/lab_pin.sym} 40 -30 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 20 0 40 0 {lab=vdd}
C {devices/lab_pin.sym} 40 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {M1-M6b: delay chain, c1 to c7 are in delayed by one to seven gates. M3 to M6a drive stacks and restore gates, so they are 4u/2u to pass a 150 ps pulse} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 -30 300 -30 {lab=c1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l4 sig_type=std_logic lab=c1}
N 240 0 220 0 {lab=in}
C {devices/lab_pin.sym} 220 0 0 0 {name=l5 sig_type=std_logic lab=in}
N 280 30 300 30 {lab=vss}
C {devices/lab_pin.sym} 300 30 0 1 {name=l6 sig_type=std_logic lab=vss}
N 280 0 300 0 {lab=vss}
C {devices/lab_pin.sym} 300 0 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 30 560 30 {lab=c2}
C {devices/lab_pin.sym} 560 30 0 1 {name=l8 sig_type=std_logic lab=c2}
N 500 0 480 0 {lab=c1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l9 sig_type=std_logic lab=c1}
N 540 -30 560 -30 {lab=vdd}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 540 0 560 0 {lab=vdd}
C {devices/lab_pin.sym} 560 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 800 -30 820 -30 {lab=c2}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l12 sig_type=std_logic lab=c2}
N 760 0 740 0 {lab=c1}
C {devices/lab_pin.sym} 740 0 0 0 {name=l13 sig_type=std_logic lab=c1}
N 800 30 820 30 {lab=vss}
C {devices/lab_pin.sym} 820 30 0 1 {name=l14 sig_type=std_logic lab=vss}
N 800 0 820 0 {lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M3p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1060 30 1080 30 {lab=c3}
C {devices/lab_pin.sym} 1080 30 0 1 {name=l16 sig_type=std_logic lab=c3}
N 1020 0 1000 0 {lab=c2}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l17 sig_type=std_logic lab=c2}
N 1060 -30 1080 -30 {lab=vdd}
C {devices/lab_pin.sym} 1080 -30 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 1060 0 1080 0 {lab=vdd}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M3n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 -30 1340 -30 {lab=c3}
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l20 sig_type=std_logic lab=c3}
N 1280 0 1260 0 {lab=c2}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l21 sig_type=std_logic lab=c2}
N 1320 30 1340 30 {lab=vss}
C {devices/lab_pin.sym} 1340 30 0 1 {name=l22 sig_type=std_logic lab=vss}
N 1320 0 1340 0 {lab=vss}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M4p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 230 40 230 {lab=c4}
C {devices/lab_pin.sym} 40 230 0 1 {name=l24 sig_type=std_logic lab=c4}
N -20 200 -40 200 {lab=c3}
C {devices/lab_pin.sym} -40 200 0 0 {name=l25 sig_type=std_logic lab=c3}
N 20 170 40 170 {lab=vdd}
C {devices/lab_pin.sym} 40 170 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 20 200 40 200 {lab=vdd}
C {devices/lab_pin.sym} 40 200 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=M4n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 170 300 170 {lab=c4}
C {devices/lab_pin.sym} 300 170 0 1 {name=l28 sig_type=std_logic lab=c4}
N 240 200 220 200 {lab=c3}
C {devices/lab_pin.sym} 220 200 0 0 {name=l29 sig_type=std_logic lab=c3}
N 280 230 300 230 {lab=vss}
C {devices/lab_pin.sym} 300 230 0 1 {name=l30 sig_type=std_logic lab=vss}
N 280 200 300 200 {lab=vss}
C {devices/lab_pin.sym} 300 200 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=M5p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 230 560 230 {lab=c5}
C {devices/lab_pin.sym} 560 230 0 1 {name=l32 sig_type=std_logic lab=c5}
N 500 200 480 200 {lab=c4}
C {devices/lab_pin.sym} 480 200 0 0 {name=l33 sig_type=std_logic lab=c4}
N 540 170 560 170 {lab=vdd}
C {devices/lab_pin.sym} 560 170 0 1 {name=l34 sig_type=std_logic lab=vdd}
N 540 200 560 200 {lab=vdd}
C {devices/lab_pin.sym} 560 200 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=M5n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 800 170 820 170 {lab=c5}
C {devices/lab_pin.sym} 820 170 0 1 {name=l36 sig_type=std_logic lab=c5}
N 760 200 740 200 {lab=c4}
C {devices/lab_pin.sym} 740 200 0 0 {name=l37 sig_type=std_logic lab=c4}
N 800 230 820 230 {lab=vss}
C {devices/lab_pin.sym} 820 230 0 1 {name=l38 sig_type=std_logic lab=vss}
N 800 200 820 200 {lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M6ap l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 430 40 430 {lab=c6}
C {devices/lab_pin.sym} 40 430 0 1 {name=l40 sig_type=std_logic lab=c6}
N -20 400 -40 400 {lab=c5}
C {devices/lab_pin.sym} -40 400 0 0 {name=l41 sig_type=std_logic lab=c5}
N 20 370 40 370 {lab=vdd}
C {devices/lab_pin.sym} 40 370 0 1 {name=l42 sig_type=std_logic lab=vdd}
N 20 400 40 400 {lab=vdd}
C {devices/lab_pin.sym} 40 400 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=M6an l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 370 300 370 {lab=c6}
C {devices/lab_pin.sym} 300 370 0 1 {name=l44 sig_type=std_logic lab=c6}
N 240 400 220 400 {lab=c5}
C {devices/lab_pin.sym} 220 400 0 0 {name=l45 sig_type=std_logic lab=c5}
N 280 430 300 430 {lab=vss}
C {devices/lab_pin.sym} 300 430 0 1 {name=l46 sig_type=std_logic lab=vss}
N 280 400 300 400 {lab=vss}
C {devices/lab_pin.sym} 300 400 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=M6bp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 430 560 430 {lab=c7}
C {devices/lab_pin.sym} 560 430 0 1 {name=l48 sig_type=std_logic lab=c7}
N 500 400 480 400 {lab=c6}
C {devices/lab_pin.sym} 480 400 0 0 {name=l49 sig_type=std_logic lab=c6}
N 540 370 560 370 {lab=vdd}
C {devices/lab_pin.sym} 560 370 0 1 {name=l50 sig_type=std_logic lab=vdd}
N 540 400 560 400 {lab=vdd}
C {devices/lab_pin.sym} 560 400 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=M6bn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 800 370 820 370 {lab=c7}
C {devices/lab_pin.sym} 820 370 0 1 {name=l52 sig_type=std_logic lab=c7}
N 760 400 740 400 {lab=c6}
C {devices/lab_pin.sym} 740 400 0 0 {name=l53 sig_type=std_logic lab=c6}
N 800 430 820 430 {lab=vss}
C {devices/lab_pin.sym} 820 430 0 1 {name=l54 sig_type=std_logic lab=vss}
N 800 400 820 400 {lab=vss}
C {devices/lab_pin.sym} 820 400 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M7a l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 570 40 570 {lab=x}
C {devices/lab_pin.sym} 40 570 0 1 {name=l56 sig_type=std_logic lab=x}
N -20 600 -40 600 {lab=vb}
C {devices/lab_pin.sym} -40 600 0 0 {name=l57 sig_type=std_logic lab=vb}
N 20 630 40 630 {lab=x_c}
C {devices/lab_pin.sym} 40 630 0 1 {name=l58 sig_type=std_logic lab=x_c}
N 20 600 40 600 {lab=vss}
C {devices/lab_pin.sym} 40 600 0 1 {name=l59 sig_type=std_logic lab=vss}
T {M7: set dip, in and not c5, 3u lv pair under a 4u cascode} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=M7b l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 570 300 570 {lab=x_c}
C {devices/lab_pin.sym} 300 570 0 1 {name=l60 sig_type=std_logic lab=x_c}
N 240 600 220 600 {lab=in}
C {devices/lab_pin.sym} 220 600 0 0 {name=l61 sig_type=std_logic lab=in}
N 280 630 300 630 {lab=x_e}
C {devices/lab_pin.sym} 300 630 0 1 {name=l62 sig_type=std_logic lab=x_e}
N 280 600 300 600 {lab=vss}
C {devices/lab_pin.sym} 300 600 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=M7c l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 570 560 570 {lab=x_e}
C {devices/lab_pin.sym} 560 570 0 1 {name=l64 sig_type=std_logic lab=x_e}
N 500 600 480 600 {lab=c5}
C {devices/lab_pin.sym} 480 600 0 0 {name=l65 sig_type=std_logic lab=c5}
N 540 630 560 630 {lab=vss}
C {devices/lab_pin.sym} 560 630 0 1 {name=l66 sig_type=std_logic lab=vss}
N 540 600 560 600 {lab=vss}
C {devices/lab_pin.sym} 560 600 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M8a l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 770 40 770 {lab=outb}
C {devices/lab_pin.sym} 40 770 0 1 {name=l68 sig_type=std_logic lab=outb}
N -20 800 -40 800 {lab=vb}
C {devices/lab_pin.sym} -40 800 0 0 {name=l69 sig_type=std_logic lab=vb}
N 20 830 40 830 {lab=outb_c}
C {devices/lab_pin.sym} 40 830 0 1 {name=l70 sig_type=std_logic lab=outb_c}
N 20 800 40 800 {lab=vss}
C {devices/lab_pin.sym} 40 800 0 1 {name=l71 sig_type=std_logic lab=vss}
T {M8: outb fall, c2 and not c7, kept weaker (2.25u, 3u) so that it lands with the dip path} -60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=M8b l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 770 300 770 {lab=outb_c}
C {devices/lab_pin.sym} 300 770 0 1 {name=l72 sig_type=std_logic lab=outb_c}
N 240 800 220 800 {lab=c2}
C {devices/lab_pin.sym} 220 800 0 0 {name=l73 sig_type=std_logic lab=c2}
N 280 830 300 830 {lab=outb_e}
C {devices/lab_pin.sym} 300 830 0 1 {name=l74 sig_type=std_logic lab=outb_e}
N 280 800 300 800 {lab=vss}
C {devices/lab_pin.sym} 300 800 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=M8c l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 770 560 770 {lab=outb_e}
C {devices/lab_pin.sym} 560 770 0 1 {name=l76 sig_type=std_logic lab=outb_e}
N 500 800 480 800 {lab=c7}
C {devices/lab_pin.sym} 480 800 0 0 {name=l77 sig_type=std_logic lab=c7}
N 540 830 560 830 {lab=vss}
C {devices/lab_pin.sym} 560 830 0 1 {name=l78 sig_type=std_logic lab=vss}
N 540 800 560 800 {lab=vss}
C {devices/lab_pin.sym} 560 800 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=M9a l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 970 40 970 {lab=y}
C {devices/lab_pin.sym} 40 970 0 1 {name=l80 sig_type=std_logic lab=y}
N -20 1000 -40 1000 {lab=vb}
C {devices/lab_pin.sym} -40 1000 0 0 {name=l81 sig_type=std_logic lab=vb}
N 20 1030 40 1030 {lab=y_c}
C {devices/lab_pin.sym} 40 1030 0 1 {name=l82 sig_type=std_logic lab=y_c}
N 20 1000 40 1000 {lab=vss}
C {devices/lab_pin.sym} 40 1000 0 1 {name=l83 sig_type=std_logic lab=vss}
T {M9: reset dip, not in and c6, sized as M7} -60 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1000 0 0 {name=M9b l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 970 300 970 {lab=y_c}
C {devices/lab_pin.sym} 300 970 0 1 {name=l84 sig_type=std_logic lab=y_c}
N 240 1000 220 1000 {lab=c1}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l85 sig_type=std_logic lab=c1}
N 280 1030 300 1030 {lab=y_e}
C {devices/lab_pin.sym} 300 1030 0 1 {name=l86 sig_type=std_logic lab=y_e}
N 280 1000 300 1000 {lab=vss}
C {devices/lab_pin.sym} 300 1000 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=M9c l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 970 560 970 {lab=y_e}
C {devices/lab_pin.sym} 560 970 0 1 {name=l88 sig_type=std_logic lab=y_e}
N 500 1000 480 1000 {lab=c6}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l89 sig_type=std_logic lab=c6}
N 540 1030 560 1030 {lab=vss}
C {devices/lab_pin.sym} 560 1030 0 1 {name=l90 sig_type=std_logic lab=vss}
N 540 1000 560 1000 {lab=vss}
C {devices/lab_pin.sym} 560 1000 0 1 {name=l91 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=M10a l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 1170 40 1170 {lab=out}
C {devices/lab_pin.sym} 40 1170 0 1 {name=l92 sig_type=std_logic lab=out}
N -20 1200 -40 1200 {lab=vb}
C {devices/lab_pin.sym} -40 1200 0 0 {name=l93 sig_type=std_logic lab=vb}
N 20 1230 40 1230 {lab=out_c}
C {devices/lab_pin.sym} 40 1230 0 1 {name=l94 sig_type=std_logic lab=out_c}
N 20 1200 40 1200 {lab=vss}
C {devices/lab_pin.sym} 40 1200 0 1 {name=l95 sig_type=std_logic lab=vss}
T {M10: out fall, same pulse as the reset dip, sized as M8} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1200 0 0 {name=M10b l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 1170 300 1170 {lab=out_c}
C {devices/lab_pin.sym} 300 1170 0 1 {name=l96 sig_type=std_logic lab=out_c}
N 240 1200 220 1200 {lab=c1}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l97 sig_type=std_logic lab=c1}
N 280 1230 300 1230 {lab=out_e}
C {devices/lab_pin.sym} 300 1230 0 1 {name=l98 sig_type=std_logic lab=out_e}
N 280 1200 300 1200 {lab=vss}
C {devices/lab_pin.sym} 300 1200 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=M10c l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 1170 560 1170 {lab=out_e}
C {devices/lab_pin.sym} 560 1170 0 1 {name=l100 sig_type=std_logic lab=out_e}
N 500 1200 480 1200 {lab=c6}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l101 sig_type=std_logic lab=c6}
N 540 1230 560 1230 {lab=vss}
C {devices/lab_pin.sym} 560 1230 0 1 {name=l102 sig_type=std_logic lab=vss}
N 540 1200 560 1200 {lab=vss}
C {devices/lab_pin.sym} 560 1200 0 1 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=M11 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 1430 40 1430 {lab=x}
C {devices/lab_pin.sym} 40 1430 0 1 {name=l104 sig_type=std_logic lab=x}
N -20 1400 -40 1400 {lab=c5}
C {devices/lab_pin.sym} -40 1400 0 0 {name=l105 sig_type=std_logic lab=c5}
N 20 1370 40 1370 {lab=vcc}
C {devices/lab_pin.sym} 40 1370 0 1 {name=l106 sig_type=std_logic lab=vcc}
N 20 1400 40 1400 {lab=vcc}
C {devices/lab_pin.sym} 40 1400 0 1 {name=l107 sig_type=std_logic lab=vcc}
T {M11-M12: restore x and y as their pulses end. With 1.2 V on the gate they still pass about 20 uA/um, which holds the node against leakage and loses to the pull-down} -60 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1400 0 0 {name=M12 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 1430 300 1430 {lab=y}
C {devices/lab_pin.sym} 300 1430 0 1 {name=l108 sig_type=std_logic lab=y}
N 240 1400 220 1400 {lab=c6}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l109 sig_type=std_logic lab=c6}
N 280 1370 300 1370 {lab=vcc}
C {devices/lab_pin.sym} 300 1370 0 1 {name=l110 sig_type=std_logic lab=vcc}
N 280 1400 300 1400 {lab=vcc}
C {devices/lab_pin.sym} 300 1400 0 1 {name=l111 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=M15 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 1630 40 1630 {lab=out}
C {devices/lab_pin.sym} 40 1630 0 1 {name=l112 sig_type=std_logic lab=out}
N -20 1600 -40 1600 {lab=x}
C {devices/lab_pin.sym} -40 1600 0 0 {name=l113 sig_type=std_logic lab=x}
N 20 1570 40 1570 {lab=vcc}
C {devices/lab_pin.sym} 40 1570 0 1 {name=l114 sig_type=std_logic lab=vcc}
N 20 1600 40 1600 {lab=vcc}
C {devices/lab_pin.sym} 40 1600 0 1 {name=l115 sig_type=std_logic lab=vcc}
T {M15-M16: output pull-ups, 8u to drive two pump switch gates and 100 um of route} -60 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1600 0 0 {name=M16 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 1630 300 1630 {lab=outb}
C {devices/lab_pin.sym} 300 1630 0 1 {name=l116 sig_type=std_logic lab=outb}
N 240 1600 220 1600 {lab=y}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l117 sig_type=std_logic lab=y}
N 280 1570 300 1570 {lab=vcc}
C {devices/lab_pin.sym} 300 1570 0 1 {name=l118 sig_type=std_logic lab=vcc}
N 280 1600 300 1600 {lab=vcc}
C {devices/lab_pin.sym} 300 1600 0 1 {name=l119 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1600 0 0 {name=M17 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 540 1630 560 1630 {lab=out}
C {devices/lab_pin.sym} 560 1630 0 1 {name=l120 sig_type=std_logic lab=out}
N 500 1600 480 1600 {lab=outb}
C {devices/lab_pin.sym} 480 1600 0 0 {name=l121 sig_type=std_logic lab=outb}
N 540 1570 560 1570 {lab=vcc}
C {devices/lab_pin.sym} 560 1570 0 1 {name=l122 sig_type=std_logic lab=vcc}
N 540 1600 560 1600 {lab=vcc}
C {devices/lab_pin.sym} 560 1600 0 1 {name=l123 sig_type=std_logic lab=vcc}
T {M17-M20: weak keeper pair holds out and outb between edges} 460 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1600 0 0 {name=M18 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 800 1570 820 1570 {lab=out}
C {devices/lab_pin.sym} 820 1570 0 1 {name=l124 sig_type=std_logic lab=out}
N 760 1600 740 1600 {lab=outb}
C {devices/lab_pin.sym} 740 1600 0 0 {name=l125 sig_type=std_logic lab=outb}
N 800 1630 820 1630 {lab=vss}
C {devices/lab_pin.sym} 820 1630 0 1 {name=l126 sig_type=std_logic lab=vss}
N 800 1600 820 1600 {lab=vss}
C {devices/lab_pin.sym} 820 1600 0 1 {name=l127 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1600 0 0 {name=M19 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1060 1630 1080 1630 {lab=outb}
C {devices/lab_pin.sym} 1080 1630 0 1 {name=l128 sig_type=std_logic lab=outb}
N 1020 1600 1000 1600 {lab=out}
C {devices/lab_pin.sym} 1000 1600 0 0 {name=l129 sig_type=std_logic lab=out}
N 1060 1570 1080 1570 {lab=vcc}
C {devices/lab_pin.sym} 1080 1570 0 1 {name=l130 sig_type=std_logic lab=vcc}
N 1060 1600 1080 1600 {lab=vcc}
C {devices/lab_pin.sym} 1080 1600 0 1 {name=l131 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1600 0 0 {name=M20 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 1570 1340 1570 {lab=outb}
C {devices/lab_pin.sym} 1340 1570 0 1 {name=l132 sig_type=std_logic lab=outb}
N 1280 1600 1260 1600 {lab=out}
C {devices/lab_pin.sym} 1260 1600 0 0 {name=l133 sig_type=std_logic lab=out}
N 1320 1630 1340 1630 {lab=vss}
C {devices/lab_pin.sym} 1340 1630 0 1 {name=l134 sig_type=std_logic lab=vss}
N 1320 1600 1340 1600 {lab=vss}
C {devices/lab_pin.sym} 1340 1600 0 1 {name=l135 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=M21 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 1830 40 1830 {lab=vb}
C {devices/lab_pin.sym} 40 1830 0 1 {name=l136 sig_type=std_logic lab=vb}
N -20 1800 -40 1800 {lab=vb}
C {devices/lab_pin.sym} -40 1800 0 0 {name=l137 sig_type=std_logic lab=vb}
N 20 1770 40 1770 {lab=vcc}
C {devices/lab_pin.sym} 40 1770 0 1 {name=l138 sig_type=std_logic lab=vcc}
N 20 1800 40 1800 {lab=vcc}
C {devices/lab_pin.sym} 40 1800 0 1 {name=l139 sig_type=std_logic lab=vcc}
T {M21-M23: vb about 0.7 vcc, keeps the lv drains near 1.1 V} -60 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1800 0 0 {name=M22 l=8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 280 1770 300 1770 {lab=vb}
C {devices/lab_pin.sym} 300 1770 0 1 {name=l140 sig_type=std_logic lab=vb}
N 240 1800 220 1800 {lab=vb}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l141 sig_type=std_logic lab=vb}
N 280 1830 300 1830 {lab=vbn}
C {devices/lab_pin.sym} 300 1830 0 1 {name=l142 sig_type=std_logic lab=vbn}
N 280 1800 300 1800 {lab=vss}
C {devices/lab_pin.sym} 300 1800 0 1 {name=l143 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1800 0 0 {name=M23 l=8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 1770 560 1770 {lab=vbn}
C {devices/lab_pin.sym} 560 1770 0 1 {name=l144 sig_type=std_logic lab=vbn}
N 500 1800 480 1800 {lab=vbn}
C {devices/lab_pin.sym} 480 1800 0 0 {name=l145 sig_type=std_logic lab=vbn}
N 540 1830 560 1830 {lab=vss}
C {devices/lab_pin.sym} 560 1830 0 1 {name=l146 sig_type=std_logic lab=vss}
N 540 1800 560 1800 {lab=vss}
C {devices/lab_pin.sym} 560 1800 0 1 {name=l147 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1800 0 0 {name=M24 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 800 1770 820 1770 {lab=vss}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l148 sig_type=std_logic lab=vss}
N 760 1800 740 1800 {lab=vb}
C {devices/lab_pin.sym} 740 1800 0 0 {name=l149 sig_type=std_logic lab=vb}
N 800 1830 820 1830 {lab=vss}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l150 sig_type=std_logic lab=vss}
N 800 1800 820 1800 {lab=vss}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l151 sig_type=std_logic lab=vss}
T {M24: vb decoupling} 720 1850 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2000 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire estimate"}
N 0 1970 0 1950 {lab=c1}
C {devices/lab_pin.sym} 0 1950 3 0 {name=l152 sig_type=std_logic lab=c1}
N 0 2030 0 2050 {lab=vss}
C {devices/lab_pin.sym} 0 2050 1 0 {name=l153 sig_type=std_logic lab=vss}
T {Cw: wire estimates} -60 2050 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 2000 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire estimate"}
N 260 1970 260 1950 {lab=c2}
C {devices/lab_pin.sym} 260 1950 3 0 {name=l154 sig_type=std_logic lab=c2}
N 260 2030 260 2050 {lab=vss}
C {devices/lab_pin.sym} 260 2050 1 0 {name=l155 sig_type=std_logic lab=vss}
C {devices/capa.sym} 520 2000 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire estimate"}
N 520 1970 520 1950 {lab=c3}
C {devices/lab_pin.sym} 520 1950 3 0 {name=l156 sig_type=std_logic lab=c3}
N 520 2030 520 2050 {lab=vss}
C {devices/lab_pin.sym} 520 2050 1 0 {name=l157 sig_type=std_logic lab=vss}
C {devices/capa.sym} 780 2000 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire estimate"}
N 780 1970 780 1950 {lab=c4}
C {devices/lab_pin.sym} 780 1950 3 0 {name=l158 sig_type=std_logic lab=c4}
N 780 2030 780 2050 {lab=vss}
C {devices/lab_pin.sym} 780 2050 1 0 {name=l159 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1040 2000 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire estimate"}
N 1040 1970 1040 1950 {lab=c5}
C {devices/lab_pin.sym} 1040 1950 3 0 {name=l160 sig_type=std_logic lab=c5}
N 1040 2030 1040 2050 {lab=vss}
C {devices/lab_pin.sym} 1040 2050 1 0 {name=l161 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1300 2000 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire estimate"}
N 1300 1970 1300 1950 {lab=c6}
C {devices/lab_pin.sym} 1300 1950 3 0 {name=l162 sig_type=std_logic lab=c6}
N 1300 2030 1300 2050 {lab=vss}
C {devices/lab_pin.sym} 1300 2050 1 0 {name=l163 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 2200 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire estimate"}
N 0 2170 0 2150 {lab=c7}
C {devices/lab_pin.sym} 0 2150 3 0 {name=l164 sig_type=std_logic lab=c7}
N 0 2230 0 2250 {lab=vss}
C {devices/lab_pin.sym} 0 2250 1 0 {name=l165 sig_type=std_logic lab=vss}
C {devices/capa.sym} 260 2200 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="wire estimate"}
N 260 2170 260 2150 {lab=x}
C {devices/lab_pin.sym} 260 2150 3 0 {name=l166 sig_type=std_logic lab=x}
N 260 2230 260 2250 {lab=vss}
C {devices/lab_pin.sym} 260 2250 1 0 {name=l167 sig_type=std_logic lab=vss}
C {devices/capa.sym} 520 2200 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="wire estimate"}
N 520 2170 520 2150 {lab=y}
C {devices/lab_pin.sym} 520 2150 3 0 {name=l168 sig_type=std_logic lab=y}
N 520 2230 520 2250 {lab=vss}
C {devices/lab_pin.sym} 520 2250 1 0 {name=l169 sig_type=std_logic lab=vss}
C {devices/capa.sym} 780 2200 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="wire estimate"}
N 780 2170 780 2150 {lab=vb}
C {devices/lab_pin.sym} 780 2150 3 0 {name=l170 sig_type=std_logic lab=vb}
N 780 2230 780 2250 {lab=vss}
C {devices/lab_pin.sym} 780 2250 1 0 {name=l171 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1040 2200 0 0 {name=Cw11 m=1 value=2f footprint=1206 device="wire estimate"}
N 1040 2170 1040 2150 {lab=vbn}
C {devices/lab_pin.sym} 1040 2150 3 0 {name=l172 sig_type=std_logic lab=vbn}
N 1040 2230 1040 2250 {lab=vss}
C {devices/lab_pin.sym} 1040 2250 1 0 {name=l173 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1300 2200 0 0 {name=Cw12 m=1 value=2f footprint=1206 device="wire estimate"}
N 1300 2170 1300 2150 {lab=x_c}
C {devices/lab_pin.sym} 1300 2150 3 0 {name=l174 sig_type=std_logic lab=x_c}
N 1300 2230 1300 2250 {lab=vss}
C {devices/lab_pin.sym} 1300 2250 1 0 {name=l175 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 2400 0 0 {name=Cw13 m=1 value=2f footprint=1206 device="wire estimate"}
N 0 2370 0 2350 {lab=x_e}
C {devices/lab_pin.sym} 0 2350 3 0 {name=l176 sig_type=std_logic lab=x_e}
N 0 2430 0 2450 {lab=vss}
C {devices/lab_pin.sym} 0 2450 1 0 {name=l177 sig_type=std_logic lab=vss}
C {devices/capa.sym} 260 2400 0 0 {name=Cw14 m=1 value=2f footprint=1206 device="wire estimate"}
N 260 2370 260 2350 {lab=outb_c}
C {devices/lab_pin.sym} 260 2350 3 0 {name=l178 sig_type=std_logic lab=outb_c}
N 260 2430 260 2450 {lab=vss}
C {devices/lab_pin.sym} 260 2450 1 0 {name=l179 sig_type=std_logic lab=vss}
C {devices/capa.sym} 520 2400 0 0 {name=Cw15 m=1 value=2f footprint=1206 device="wire estimate"}
N 520 2370 520 2350 {lab=outb_e}
C {devices/lab_pin.sym} 520 2350 3 0 {name=l180 sig_type=std_logic lab=outb_e}
N 520 2430 520 2450 {lab=vss}
C {devices/lab_pin.sym} 520 2450 1 0 {name=l181 sig_type=std_logic lab=vss}
C {devices/capa.sym} 780 2400 0 0 {name=Cw16 m=1 value=2f footprint=1206 device="wire estimate"}
N 780 2370 780 2350 {lab=y_c}
C {devices/lab_pin.sym} 780 2350 3 0 {name=l182 sig_type=std_logic lab=y_c}
N 780 2430 780 2450 {lab=vss}
C {devices/lab_pin.sym} 780 2450 1 0 {name=l183 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1040 2400 0 0 {name=Cw17 m=1 value=2f footprint=1206 device="wire estimate"}
N 1040 2370 1040 2350 {lab=y_e}
C {devices/lab_pin.sym} 1040 2350 3 0 {name=l184 sig_type=std_logic lab=y_e}
N 1040 2430 1040 2450 {lab=vss}
C {devices/lab_pin.sym} 1040 2450 1 0 {name=l185 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1300 2400 0 0 {name=Cw18 m=1 value=2f footprint=1206 device="wire estimate"}
N 1300 2370 1300 2350 {lab=out_c}
C {devices/lab_pin.sym} 1300 2350 3 0 {name=l186 sig_type=std_logic lab=out_c}
N 1300 2430 1300 2450 {lab=vss}
C {devices/lab_pin.sym} 1300 2450 1 0 {name=l187 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 2600 0 0 {name=Cw19 m=1 value=2f footprint=1206 device="wire estimate"}
N 0 2570 0 2550 {lab=out_e}
C {devices/lab_pin.sym} 0 2550 3 0 {name=l188 sig_type=std_logic lab=out_e}
N 0 2630 0 2650 {lab=vss}
C {devices/lab_pin.sym} 0 2650 1 0 {name=l189 sig_type=std_logic lab=vss}
