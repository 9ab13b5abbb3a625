Kilquad control-voltage preset bench: lo to hi step on the loop filter

.options method=trap rshunt=1e9

* supplies, the preset on its own vcc source for the ladder current
vvdd vdd 0 {vdd}
vbuf vddb 0 {vdd}
vvcc vcc 0 {vcc}
vvccp vccp 0 {vcc}

* bias; the ring, pump and preset take their own outputs
ven eni 0 {vdd}
xen en eni vddb 0 sg13g2_buf_1
xbias en ib_ring ib2 ib3 ib4 ib5 ib6 ib7 icp ipre vdd vcc 0 kq_bias
vref ipre iref 0

* kq_qdiv, kq_div2, kq_div2_load, both kq_outbuf and kq_cml2cmos are not in this bench, so
* a diode-connected npn with rppd degeneration stands in for each of their bias pins
xl2 ib2 0 tail_load
xl3 ib3 0 tail_load
xl4 ib4 0 tail_load
xl5 ib5 0 tail_load
xl6 ib6 0 tail_load
xl7 ib7 0 tail_load
.subckt tail_load p vss
xq p p e vss npn13G2 Nx=1
xr e vss vss rppd w=1e-6 l=8e-6 b=0
.ends

* select bits through kit buffers: lo, then hi, then mid, then all off
vlo loi 0 pwl(0 0 0.1u 0 0.1001u {vdd} 2u {vdd} 2.0001u 0)
vhi hii 0 pwl(0 0 2u 0 2.0001u {vdd} 4u {vdd} 4.0001u 0)
vmid midi 0 pwl(0 0 4u 0 4.0001u {vdd} 5u {vdd} 5.0001u 0)
xlo lo loi vddb 0 sg13g2_buf_1
xhi hi hii vddb 0 sg13g2_buf_1
xmid mid midi vddb 0 sg13g2_buf_1
xpre vtune vc1 lo mid hi iref vdd vccp 0 kq_vpreset

* loop filter, route loads as in kq_pll
xfilt vtune vc1 0 kq_filter
cr_vtune vtune 0 25f
cr_vc1 vc1 0 10f

* pump output on vtune, code 32, its switch inputs held off by sources in place of the shifters
vup up 0 0
vdn dn 0 0
vupb upb 0 {vcc}
vdnb dnb 0 {vcc}
vc0 c0 0 0
vc5 c5 0 {vdd}
xcp up upb dn dnb c0 c0 c0 c0 c0 c5 icp out vdd vcc 0 kq_cp
vout out vtune 0

* The ring is held off, band 0, so that the 6 us run stays short. Its fine V-to-I input
* still loads vtune as in the loop.
voff offi 0 0
xoff off offi vddb 0 sg13g2_buf_1
xring vtune off off off off off off ib_ring ringp ringn vdd vcc 0 kq_ring

.control
set num_threads=1
tran 0.5n 6u 0 1n

* switch instant and levels
meas tran tsw when v(hii)=0.6 rise=1
meas tran lo_v find v(vtune) at=1.99u
meas tran hi_v find v(vtune) at=3.99u
meas tran mid_v find v(vtune) at=4.99u
let t03 = tsw + 0.3u
meas tran v03 find v(vtune) at=$&t03
let target = hi_v * 0.995
meas tran tset when v(vtune)=$&target rise=last from=2u to=3.99u
meas tran vmax max v(vtune) from=2u to=3.99u
meas tran icc_on find i(vvccp) at=3.99u
meas tran iref_on find i(vref) at=3.99u
meas tran vtap_off find v(xpre.nh) at=5.99u

* every measure must have run
let ok = 1
if (tsw < 1.99u) | (tsw > 2.01u)
  let ok = 0
end
if (lo_v < 0.3) | (hi_v < 1.5) | (mid_v < 0.9)
  let ok = 0
end
if (tset < 2u) | (vmax > hi_v * 1.005)
  let ok = 0
end
if ok = 0
  echo vpreset: a measure failed or a level is out of range
  quit 1
end

let dv_error_pct = abs(v03 - lo_v - 1.2) / 1.2 * 100
let settle_ns = (tset - tsw) * 1e9
let ladder_ma = (abs(icc_on) - abs(iref_on)) * 1e3
let tap_off_mv = vtap_off * 1e3
echo "dv_error_pct = $&dv_error_pct"
echo "lo_v = $&lo_v"
echo "mid_v = $&mid_v"
echo "hi_v = $&hi_v"
echo "settle_ns = $&settle_ns"
echo "ladder_ma = $&ladder_ma"
echo "tap_off_mv = $&tap_off_mv"
.endc

.end
