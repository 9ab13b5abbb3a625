v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kq_pfd: phase-frequency detector} -240 -320 0 0 0.4 0.4 {}
C {devices/ipin.sym} -220 -120 0 0 {name=p0 lab=ref}
C {devices/ipin.sym} -220 140 0 0 {name=p1 lab=fb}
C {devices/opin.sym} 640 -120 0 0 {name=p2 lab=up}
C {devices/opin.sym} 640 140 0 0 {name=p3 lab=dn}
C {devices/iopin.sym} -220 -250 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -220 -220 0 1 {name=p5 lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -100 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 160 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 540 -120 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 540 140 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 280 30 0 1 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/capa.sym} 300 -90 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/capa.sym} 300 170 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/capa.sym} 40 60 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/capa.sym} 140 -70 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/capa.sym} 140 190 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire estimate"}
N -220 -120 -90 -120 {}
N -220 140 -90 140 {}
N -90 -100 -120 -100 {}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -90 160 -120 160 {}
C {devices/lab_pin.sym} -120 160 0 0 {name=l2 sig_type=std_logic lab=vdd}
N 90 -120 200 -120 {}
N 200 -120 300 -120 {}
N 300 -120 400 -120 {}
N 400 -120 500 -120 {}
N 400 -120 400 -40 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 440 -40 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
N 480 -40 480 10 {}
N 480 10 420 10 {}
N 420 10 340 10 {}
N 480 10 520 10 {}
C {devices/lab_wire.sym} 420 10 0 0 {name=l11 sig_type=std_logic lab=qud}
C {devices/capa.sym} 520 40 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 520 70 3 0 {name=l12 sig_type=std_logic lab=vss}
T {x6: delays the NAND's upper input, so its lower device turns off first
when the reset ends. With both inputs falling together the stack node
went to -0.29 V and the upper device saw 1.55 V at ff_cold} 560 -10 0 0 0.2 0.2 {}
N 90 140 200 140 {}
N 200 140 300 140 {}
N 300 140 400 140 {}
N 400 140 500 140 {}
N 400 140 400 100 {}
N 400 100 400 50 {}
N 400 100 440 100 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 480 100 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
N 520 100 560 100 {}
C {devices/lab_wire.sym} 560 100 0 0 {name=l13 sig_type=std_logic lab=qdd}
C {devices/capa.sym} 560 130 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 560 160 3 0 {name=l14 sig_type=std_logic lab=vss}
T {x7: dummy, keeps the loads on qu and qd equal} 600 90 0 0 0.2 0.2 {}
N 400 50 340 50 {}
C {devices/lab_wire.sym} 200 -120 0 0 {name=l3 sig_type=std_logic lab=qu}
C {devices/lab_wire.sym} 200 140 0 0 {name=l4 sig_type=std_logic lab=qd}
N 580 -120 640 -120 {}
N 580 140 640 140 {}
N 220 30 120 30 {}
N 120 30 40 30 {}
N 40 30 -130 30 {}
C {devices/lab_wire.sym} 120 30 0 0 {name=l5 sig_type=std_logic lab=rstb}
N -130 30 -130 -80 {}
N -130 -80 -90 -80 {}
N -130 30 -130 180 {}
N -130 180 -90 180 {}
N 90 -100 140 -100 {}
N 90 160 140 160 {}
C {devices/lab_pin.sym} 300 -60 3 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 200 3 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 90 3 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 -40 3 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 220 3 0 {name=l10 sig_type=std_logic lab=vss}
T {x1-x2: UP and DN flip-flops, D tied high} -80 -200 0 0 0.2 0.2 {}
T {x3-x4: output buffers,
equal loads on qu and qd} 470 -190 0 0 0.2 0.2 {}
T {x5: both high starts the reset.
The flip-flops take about 300 ps from
RESET_B to Q at tt, which already gives
the UP and DN overlap, so no delay cell follows} 425 -60 0 0 0.2 0.2 {}
T {Cw: wire estimates} 170 240 0 0 0.2 0.2 {}
