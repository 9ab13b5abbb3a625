Kilquad bias start-up bench: kq_bias from a vcc ramp out of an all-zero state

* No .nodeset and no .ic: the transient starts with uic from every node at 0 V, so a core that
* can rest at zero current or in a false state shows it here.
.options method=trap reltol=1e-4

* vdd first, then vcc ramped from 0 V over 5 us
vvdd vdd 0 dc 0 pwl(0 0 0.2u {vdd})
vbuf vddb 0 dc 0 pwl(0 0 0.2u {vdd})
vvcc vcc 0 dc 0 pwl(0 0 0.5u 0 5.5u {vcc})

* enable through a kit buffer
ven eni 0 dc 0 pwl(0 0 0.2u {vdd})
xen en eni vddb 0 sg13g2_buf_1

xbias en ib1 ib2 ib3 ib4 ib5 ib6 ib7 icp ipre vdd vcc 0 kq_bias

* consumers' input devices, copied from their leaves (diode, its degeneration and 2 fF of wire)
.subckt ring_in p vss
xq0 p p e vss npn13G2 Nx=8
xq1 p p e vss npn13G2 Nx=8
xq2 p p e vss npn13G2 Nx=8
xq3 p p e vss npn13G2 Nx=8
xq4 p p e vss npn13G2 Nx=8
xq5 p p e vss npn13G2 Nx=8
xq6 p p e vss npn13G2 Nx=8
xq7 p p e vss npn13G2 Nx=8
xr e vss vss rppd w=4.0e-6 l=15.115e-6 b=0
cw e vss 2f
.ends
.subckt cml_in p vss
xq p p e vss npn13G2 Nx=1
xr e vss vss rppd w=1e-6 l=7.468e-6 b=0
cw e vss 2f
.ends
.subckt buf_in p vss
xq p p e vss npn13G2 Nx=1
xr e vss vss rppd w=0.5e-6 l=2.65e-6 b=0
cw e vss 2f
.ends
.subckt cp_in p vss
xm1 p p vss vss sg13_hv_nmos w=4e-6 l=4e-6 ng=1
xm2 p p vss vss sg13_hv_nmos w=4e-6 l=4e-6 ng=1
xm3 p p vss vss sg13_hv_nmos w=4e-6 l=4e-6 ng=1
xm4 p p vss vss sg13_hv_nmos w=4e-6 l=4e-6 ng=1
xm5 p p vss vss sg13_hv_nmos w=4e-6 l=4e-6 ng=1
xm6 p p vss vss sg13_hv_nmos w=4e-6 l=4e-6 ng=1
xm7 p p vss vss sg13_hv_nmos w=4e-6 l=4e-6 ng=1
xm8 p p vss vss sg13_hv_nmos w=4e-6 l=4e-6 ng=1
.ends
.subckt pre_in p vdd vss
xm1 p vdd n vss sg13_hv_nmos w=40e-6 l=0.5e-6 ng=4
xm2 n p vss vss sg13_hv_nmos w=80e-6 l=2e-6 ng=8
cw n vss 2f
.ends

* Stand-ins: each consumer is its input device alone. The pair and follower bases that share
* the line in kq_qdiv, kq_div2 and kq_outbuf add only their base currents, and kq_vpreset's
* second mirror device is left off.
v1 ib1 p1 0
v2 ib2 p2 0
v3 ib3 p3 0
v4 ib4 p4 0
v5 ib5 p5 0
v6 ib6 p6 0
v7 ib7 p7 0
vcp icp pcp 0
vpre ipre ppre 0
xl1 p1 0 ring_in
xl2 p2 0 cml_in
xl3 p3 0 cml_in
xl4 p4 0 cml_in
xl5 p5 0 buf_in
xl6 p6 0 buf_in
xl7 p7 0 buf_in
xlcp pcp 0 cp_in
xlpre ppre vdd 0 pre_in

.control
set num_threads=1
tran 2n 12u 0 5n uic

* The settled value is the mean over the last microsecond, and the error is read 2 us after
* the ramp ends, at 7.5 us.
let worst = 0
let ok = 1
foreach source v1 v2 v3 v4 v5 v6 v7 vcp vpre
  meas tran settled avg i($source) from=11u to=12u
  meas tran early find i($source) at=7.5u
  if settled < 1e-6
    let ok = 0
  end
  let error = abs(early - settled) / settled * 100
  if error > worst
    let worst = error
  end
  let settled_ua = settled * 1e6
  echo "$source settled_ua $&settled_ua"
end

* A core resting in a false state settles too, so the ring line is also held to its window.
meas tran ring_ua avg i(v1) from=11u to=12u
let ring_ua = ring_ua * 1e6
if (ring_ua < 60) | (ring_ua > 160)
  let ok = 0
end
if ok = 0
  echo bias_startup: an output is off or outside its window
  quit 1
end
echo "ring_settled_ua = $&ring_ua"
echo "startup_error_pct = $&worst"
.endc

.end
