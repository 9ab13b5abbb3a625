v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p0 lab=ref}
C {devices/ipin.sym} -300 40 0 0 {name=p1 lab=fb}
C {devices/opin.sym} -300 80 0 0 {name=p2 lab=up}
C {devices/opin.sym} -300 120 0 0 {name=p3 lab=dn}
C {devices/iopin.sym} -300 160 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p5 lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
N -90 -20 -110 -20 {lab=ref}
C {devices/lab_pin.sym} -110 -20 0 0 {name=l0 sig_type=std_logic lab=ref}
N -90 0 -110 0 {lab=vdd}
C {devices/lab_pin.sym} -110 0 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -90 20 -110 20 {lab=rstb}
C {devices/lab_pin.sym} -110 20 0 0 {name=l2 sig_type=std_logic lab=rstb}
N 90 -20 110 -20 {lab=qu}
C {devices/lab_pin.sym} 110 -20 0 1 {name=l3 sig_type=std_logic lab=qu}
N 90 0 110 0 {lab=qub}
C {devices/lab_pin.sym} 110 0 0 1 {name=l4 sig_type=std_logic lab=qub}
T {x1-x2: UP and DN flip-flops, D tied high} -60 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
N 210 -20 190 -20 {lab=fb}
C {devices/lab_pin.sym} 190 -20 0 0 {name=l5 sig_type=std_logic lab=fb}
N 210 0 190 0 {lab=vdd}
C {devices/lab_pin.sym} 190 0 0 0 {name=l6 sig_type=std_logic lab=vdd}
N 210 20 190 20 {lab=rstb}
C {devices/lab_pin.sym} 190 20 0 0 {name=l7 sig_type=std_logic lab=rstb}
N 390 -20 410 -20 {lab=qd}
C {devices/lab_pin.sym} 410 -20 0 1 {name=l8 sig_type=std_logic lab=qd}
N 390 0 410 0 {lab=qdb}
C {devices/lab_pin.sym} 410 0 0 1 {name=l9 sig_type=std_logic lab=qdb}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 600 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
N 560 0 540 0 {lab=qu}
C {devices/lab_pin.sym} 540 0 0 0 {name=l10 sig_type=std_logic lab=qu}
N 640 0 660 0 {lab=up}
C {devices/lab_pin.sym} 660 0 0 1 {name=l11 sig_type=std_logic lab=up}
T {x3-x4: output buffers, equal loads on qu and qd} 540 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 900 0 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
N 860 0 840 0 {lab=qd}
C {devices/lab_pin.sym} 840 0 0 0 {name=l12 sig_type=std_logic lab=qd}
N 940 0 960 0 {lab=dn}
C {devices/lab_pin.sym} 960 0 0 1 {name=l13 sig_type=std_logic lab=dn}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 0 200 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
N -60 180 -80 180 {lab=qu}
C {devices/lab_pin.sym} -80 180 0 0 {name=l14 sig_type=std_logic lab=qu}
N -60 220 -40 220 {lab=qd}
C {devices/lab_pin.sym} -40 220 0 1 {name=l15 sig_type=std_logic lab=qd}
N 60 200 80 200 {lab=rstb}
C {devices/lab_pin.sym} 80 200 0 1 {name=l16 sig_type=std_logic lab=rstb}
T {x5: both high starts the reset. The flip-flops take about 300 ps from RESET_B to Q at tt, which already gives the UP and DN overlap, so no delay cell follows} -60 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 400 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire estimate"}
N 0 370 0 350 {lab=qu}
C {devices/lab_pin.sym} 0 350 3 0 {name=l17 sig_type=std_logic lab=qu}
N 0 430 0 450 {lab=vss}
C {devices/lab_pin.sym} 0 450 1 0 {name=l18 sig_type=std_logic lab=vss}
T {Cw: wire estimates} -60 450 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 400 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire estimate"}
N 260 370 260 350 {lab=qd}
C {devices/lab_pin.sym} 260 350 3 0 {name=l19 sig_type=std_logic lab=qd}
N 260 430 260 450 {lab=vss}
C {devices/lab_pin.sym} 260 450 1 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/capa.sym} 520 400 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire estimate"}
N 520 370 520 350 {lab=rstb}
C {devices/lab_pin.sym} 520 350 3 0 {name=l21 sig_type=std_logic lab=rstb}
N 520 430 520 450 {lab=vss}
C {devices/lab_pin.sym} 520 450 1 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/capa.sym} 780 400 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire estimate"}
N 780 370 780 350 {lab=qub}
C {devices/lab_pin.sym} 780 350 3 0 {name=l23 sig_type=std_logic lab=qub}
N 780 430 780 450 {lab=vss}
C {devices/lab_pin.sym} 780 450 1 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1040 400 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire estimate"}
N 1040 370 1040 350 {lab=qdb}
C {devices/lab_pin.sym} 1040 350 3 0 {name=l25 sig_type=std_logic lab=qdb}
N 1040 430 1040 450 {lab=vss}
C {devices/lab_pin.sym} 1040 450 1 0 {name=l26 sig_type=std_logic lab=vss}
