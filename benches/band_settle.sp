Kilquad band settling bench, the tail current after each band move of the search with the bypass closed

* kq_clock holds the ring with kq_qdiv, both kq_outbuf, kq_div2, kq_div2_load,
* kq_cml2cmos and kq_tspc_div and their route loads, exactly as in the loop
.include $ROOT/spice/kq_pll.sp

* rshunt as in the ring bench, which needs it for the clock chain's operating point. Gear, since
* trap stopped with a time step too small in kq_bias's XQ1 and XQ2 after a band edge at tt.
.options method=gear rshunt=1e8
.csparam vlogic={vdd}

* supplies, the samplers on their own
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vdrive vdd_drive 0 {vdd}
vsampler vcc_sampler 0 {vcc}

* kq_bias runs while the ring's en is held low. The stages stop, so the run can take long steps,
* and the band DAC, the tail filter and the tail line vd into QBD move as in the search.
xbuf_en en vdd_drive vdd_drive 0 sg13g2_buf_1
xbuf_ring_en en_ring 0 vdd_drive 0 sg13g2_buf_1
vbyp byp_in 0 {vdd}
xbuf_byp byp byp_in vdd_drive 0 sg13g2_buf_1
xbuf_s0 s0 0 vdd_drive 0 sg13g2_buf_1
xbuf_s1 s1 vdd_drive vdd_drive 0 sg13g2_buf_1

* band bits through kit buffers, as kq_ctrl's flops drive them. The moves follow the search's
* timing, 1.35 us apart (0.32 us of settling and a 128-cycle count): from band 0 at reset to the
* first probe, up to the top band, then from band 15 back to the first probe as a restart after
* a loss of lock would, and down to band 0.
* move at     0.2   1.55  2.9   4.25  5.6   6.95  8.3   9.65  11.0 us
* band    0 -> 8  -> 12 -> 14 -> 15 -> 8  -> 4  -> 2  -> 1  -> 0
.param tedge=50p
.param m1=0.2u m2=1.55u m3=2.9u m4=4.25u m5=5.6u m6=6.95u m7=8.3u m8=9.65u m9=11u
vb0 a0 0 pwl(0 0 {m4} 0 {m4+tedge} {vdd} {m5} {vdd} {m5+tedge} 0 {m8} 0 {m8+tedge} {vdd}
+ {m9} {vdd} {m9+tedge} 0)
vb1 a1 0 pwl(0 0 {m3} 0 {m3+tedge} {vdd} {m5} {vdd} {m5+tedge} 0 {m7} 0 {m7+tedge} {vdd}
+ {m8} {vdd} {m8+tedge} 0)
vb2 a2 0 pwl(0 0 {m2} 0 {m2+tedge} {vdd} {m5} {vdd} {m5+tedge} 0 {m6} 0 {m6+tedge} {vdd}
+ {m7} {vdd} {m7+tedge} 0)
vb3 a3 0 pwl(0 0 {m1} 0 {m1+tedge} {vdd} {m6} {vdd} {m6+tedge} 0)
xbuf_b0 b0 a0 vdd_drive 0 sg13g2_buf_1
xbuf_b1 b1 a1 vdd_drive 0 sg13g2_buf_1
xbuf_b2 b2 a2 vdd_drive 0 sg13g2_buf_1
xbuf_b3 b3 a3 vdd_drive 0 sg13g2_buf_1

* vtune at mid through the preset's tap, with its route load
vforce force 0 1.2
rforce force vtune 1k
cr_vtune vtune 0 25f

* kq_bias feeds every block; the pump and the preset are not in this bench, so
* resistors stand in on their two outputs
xbias en ib_ring ib_qdiv ib_div2 ib_load ib_outi ib_outq ib_c2c iref_cp iref_pre vdd vcc 0 kq_bias
cr_bias1 ib_ring 0 15f
cr_bias2 ib_qdiv 0 12f
cr_bias3 ib_div2 0 12f
cr_bias4 ib_load 0 12f
cr_bias5 ib_outi 0 15f
cr_bias6 ib_outq 0 15f
cr_bias7 ib_c2c 0 12f
rcp_standin iref_cp 0 20k
rpre_standin iref_pre 0 10k

xclock vtune b0 b1 b2 b3 en_ring byp s0 s1 ib_ring ib_qdiv ib_div2 ib_load ib_outi ib_outq ib_c2c fb
+ outip outin outqp outqn vdd vcc 0 kq_clock
cr_fb fb 0 6f

* a small-signal current into the DAC's collector line, as a band move makes it
iinj 0 xclock.xring.bs dc 0 ac 1

* buffer outputs: 100 fF of wire and a sampler input each
cwire_ip outip 0 100f
cwire_in outin 0 100f
cwire_qp outqp 0 100f
cwire_qn outqn 0 100f
isampler_i vcc_sampler ib_sampler_i 100u
rsampler_i vcc_sampler ib_sampler_i 1meg
isampler_q vcc_sampler ib_sampler_q 100u
rsampler_q vcc_sampler ib_sampler_q 1meg
xsampler_i outip outin ib_sampler_i vcc_sampler 0 kq_sampler_in
xsampler_q outqp outqn ib_sampler_q vcc_sampler 0 kq_sampler_in

.control
set num_threads=1
save all @q.xclock.xring.xqbd.qnpn13g2[ic]

* Each band's time constant from the DAC's current to the filter node vbf with the bypass closed,
* from the -3 dB point of an AC run, and the settled tail current of each band that a move ends on
let settled = vector(16)
let corner = 0
let tau = vector(16)
let done = vector(16) * 0
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c = $band
  let bit3v = floor(c/8)
  let bit2v = floor((c - 8*bit3v)/4)
  let bit1v = floor((c - 8*bit3v - 4*bit2v)/2)
  let bit0v = c - 8*bit3v - 4*bit2v - 2*bit1v
  let lv0 = bit0v * vlogic
  let lv1 = bit1v * vlogic
  let lv2 = bit2v * vlogic
  let lv3 = bit3v * vlogic
  alter vb0 dc = $&lv0
  alter vb1 dc = $&lv1
  alter vb2 dc = $&lv2
  alter vb3 dc = $&lv3
  if (c = 0) | (c = 1) | (c = 2) | (c = 4) | (c = 8) | (c = 12) | (c = 14) | (c = 15)
    op
    let const.settled[c] = @q.xclock.xring.xqbd.qnpn13g2[ic]
  end
  ac dec 20 1k 1g
  let h = vm(xclock.xring.vbf)
  let h3 = h[0] / sqrt(2)
  meas ac f3 when h=$&h3 fall=1
  let const.tau[c] = 1 / (2 * pi * f3)
  let const.done[c] = 1
  setplot const
  destroy all
end
if mean(done) < 1
  echo band_settle: a band has no operating point
  quit 1
end

* The open filter's corner, at band 15 where the closed runs ended. At band 0 the operating
* point with the bypass open failed at ss with -40 C.
alter vbyp dc = 0
ac dec 20 100 10meg
let h = vm(xclock.xring.vbf)
let h3 = h[0] / sqrt(2)
meas ac f3 when h=$&h3 fall=1
let const.corner = f3
setplot const
destroy all
alter vbyp dc = vlogic

* the run starts from band 0, as the sources' waveforms do
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
tran 2n 12.5u 0 10n
let itail = @q.xclock.xring.xqbd.qnpn13g2[ic]

* remaining error 0.3 us after each move, against the destination's settled current
let dest = vector(9)
let dest[0] = 8
let dest[1] = 12
let dest[2] = 14
let dest[3] = 15
let dest[4] = 8
let dest[5] = 4
let dest[6] = 2
let dest[7] = 1
let dest[8] = 0
let worst = 0
let k = 0
while k < 9
  let tm = 0.5u + k * 1.35u
  meas tran iat find itail at=$&tm
  let b = dest[k]
  let want = settled[b]
  let err = 100 * (iat - want) / want
  let size = abs(err)
  echo move_remaining_pct_to_b$&b = $&err
  if size > worst
    let worst = size
  end
  let k = k + 1
end

let k = 0
while k < 16
  let ns = tau[k] * 1e9
  echo bypass_tau_ns_b$&k = $&ns
  let k = k + 1
end
let khz = corner / 1e3
echo open_corner_khz = $&khz
echo remaining_pct = $&worst
rusage totalcputime
.endc
.end
