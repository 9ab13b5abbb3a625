Kilquad kq_ring bypass step bench, the ring's frequency before and after the tail filter's bypass opens

* The ring runs at band 0 and 0.6 V, where the tail current is least and a given charge on
* the filter moves it most. The bypass is closed at the operating point and opens at 30 ns.
.options method=trap

* supplies
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vdrive vdd_drive 0 {vdd}

* bias from kq_bias, its other outputs into their own blocks or stand-ins
xen en vdd_drive vdd_drive 0 sg13g2_buf_1
xbias en ib_ring ib_qdiv ib_div2 ib_load ib_outi ib_outq ib_c2c iref_cp iref_pre vdd vcc 0 kq_bias
xl_div2 ib_div2 0 tail_load
xl_load ib_load 0 tail_load
xl_outi ib_outi 0 tail_load
xl_outq ib_outq 0 tail_load
xl_c2c ib_c2c 0 tail_load
rcp_standin iref_cp 0 20k
rpre_standin iref_pre 0 10k
.subckt tail_load p vss
xq p p e vss npn13G2 Nx=1
xr e vss vss rppd w=1e-6 l=8e-6 b=0
.ends

* band 0 and the bypass line through kit buffers, as kq_ctrl drives them
xbuf0 b0 0 vdd_drive 0 sg13g2_buf_1
xbuf1 b1 0 vdd_drive 0 sg13g2_buf_1
xbuf2 b2 0 vdd_drive 0 sg13g2_buf_1
xbuf3 b3 0 vdd_drive 0 sg13g2_buf_1
vbyp byp_source 0 pwl(0 {vdd} 30n {vdd} 30.05n 0)
xbuf_byp byp byp_source vdd_drive 0 sg13g2_buf_1

* vtune through the filter's resistance
vtune vt0 0 0.6
rtune vt0 vtune 14k

* ring and its next stage, the clock pins as in kq_pll
xring vtune b0 b1 b2 b3 en byp ib_ring ckp ckn vdd vcc 0 kq_ring
cr_ckp ckp 0 4f
cr_ckn ckn 0 4f
xqdiv ckp ckn ip in qp qn ib_qdiv vcc 0 kq_qdiv

* 2 fC into one output starts the balanced ring
ikick 0 ckp pulse(0 100u 20p 10p 10p 10p 1)

.control
set num_threads=1
tran 5p 66n 0 5p
let ring = v(ckp) - v(ckn)

* 40 cycles from 8 ns, and 40 more from 42 ns, after the V-to-I and the mirrors have
* settled from the switch's edge
meas tran before_start when ring=0 rise=1 td=8n
meas tran before_end when ring=0 rise=41 td=8n
meas tran after_start when ring=0 rise=1 td=42n
meas tran after_end when ring=0 rise=41 td=42n
if after_end > 66n
  echo bypass_step: the ring ran slower than 40 cycles in 24 ns
  quit 1
end
if before_end > 30n
  echo bypass_step: the first window ran into the switch's edge
  quit 1
end
let f_before = 40 / (before_end - before_start)
let f_after = 40 / (after_end - after_start)
let step = 100 * (f_after - f_before) / f_before
let size = abs(step)
let ghz = f_before / 1e9
echo ring_ghz = $&ghz
echo signed_step_pct = $&step
echo step_pct = $&size
rusage totalcputime
.endc
.end
