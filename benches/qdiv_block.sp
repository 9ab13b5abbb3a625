Kilquad kq_qdiv block bench, 4.0 GHz clock

.param vcc=2.5 vdd=1.2

.param fck=4e9
.param amp=0.12
.param tstop=9n
.param tstart=3n

* Supplies, the sampler loads on their own
Vcc vcc 0 {vcc}
Vdut vcc_dut 0 {vcc}
Vdd vdd 0 {vdd}
Vbuf vddb 0 {vdd}
Vsampler vcc_sampler 0 {vcc}
Vss vss 0 0

* Bias, enable through a kit buffer. Vib_q senses the kq_qdiv bias pin for its power.
Ven en_in 0 {vdd}
Xen en en_in vddb vss sg13g2_buf_1
Xbias en ib_ring ib_q_src ib_d ib_l ib_oi ib_oq ib_c2c iref_cp iref_pre vdd vcc vss kq_bias
Vib_q ib_q_src ib_q 0
Cb2 ib_q vss 12f
Cb3 ib_d vss 12f
Cb4 ib_l vss 12f
Cb5 ib_oi vss 15f
Cb6 ib_oq vss 15f
Cb7 ib_c2c vss 12f
Cb8 iref_cp vss 10f
Cb9 iref_pre vss 10f

* The ring is not in this bench, so a diode-connected npn with rppd degeneration stands in
* for its bias pin.
XQring ib_ring ib_ring ring_degen vss npn13G2 Nx=1
XRring ring_degen vss vss rppd w=1e-6 l=8e-6 b=0

* Clock driver, a stand-in for the ring's output: a CML stage with 220 ohm loads and a 1.6 mA
* resistor tail, which give the ring's swing
Vdp drv_p 0 dc {vcc-0.3} sin({vcc-0.3} {amp} {fck} 0 0 0)
Vdn drv_n 0 dc {vcc-0.3} sin({vcc-0.3} {amp} {fck} 0 0 180)
XQd1 ckn drv_p drv_tail vss npn13G2 Nx=2
XQd2 ckp drv_n drv_tail vss npn13G2 Nx=2
XRd1 vcc ckp vss rppd w=2e-6 l=1.427e-6 b=0
XRd2 vcc ckn vss rppd w=2e-6 l=1.427e-6 b=0
XRdt drv_tail vss vss rppd w=2e-6 l=6.3e-6 b=0
Cckp ckp vss 4f
Cckn ckn vss 4f

* Device under test. An .ic on the latches stops the operating point, so a 2 fC kick into ip
* picks their state instead.
Xdut ckp ckn ip in qp qn ib_q vcc_dut vss kq_qdiv
Ikick vss ip pulse(0 50u 20p 20p 20p 20p 1)
Cip ip vss 8f
Cin in vss 8f
Cqp qp vss 8f
Cqn qn vss 8f

* I and Q buffers, each on 100 fF of wire and a sampler input
Xbuf_i ip in oip oin ib_oi vcc vss kq_outbuf
Xbuf_q qp qn oqp oqn ib_oq vcc vss kq_outbuf
Cwip oip vss 100f
Cwin oin vss 100f
Cwqp oqp vss 100f
Cwqn oqn vss 100f
Isampler_i vcc_sampler ib_si 100u
Rsampler_i vcc_sampler ib_si 1meg
Xsampler_i oip oin ib_si vcc_sampler vss kq_sampler_in
Isampler_q vcc_sampler ib_sq 100u
Rsampler_q vcc_sampler ib_sq 1meg
Xsampler_q oqp oqn ib_sq vcc_sampler vss kq_sampler_in

* feedback divider on I, into the converter, the TSPC divider at divide by 8 and 6 fF of route
Xdiv2 ip in d2p d2n ib_d vcc vss kq_div2
Cd2p d2p vss 5f
Cd2n d2n vss 5f
Xc2c d2p d2n ib_c2c fbclk vdd vcc vss kq_cml2cmos
Cfbclk fbclk vss 4f
Xsel sel_hi vddb vddb vss sg13g2_buf_1
Xtspc fbclk vss sel_hi fb vdd vss kq_tspc_div
Cfb fb vss 6f

* replica load on Q
Xload qp qn ib_l vcc vss kq_div2_load

.options method=trap reltol=1e-4 rshunt=1e9
.tran 0.5p {tstop} 0 1p
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam fck={fck}
.csparam vsupply={vcc}

.control
set num_threads=1
run
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let vc = v(ckp) - v(ckn)

* cycles after the first rise of I, paired by count
let ncyc = 8
let ti_first = -1
meas tran ti_first when vi=0 rise=1 td=$&tstart
if ti_first < 0
  echo "qdiv_block: I never rises"
  quit 1
end
let k = 1
let bad = 0
let sum_phase = 0
let sum_duty_i = 0
let sum_duty_q = 0
while k <= ncyc
  let kn = k + 1
  let ti_r = -1
  let ti_n = -1
  let ti_f = -1
  let tq_r = -1
  let tq_n = -1
  let tq_f = -1
  meas tran ti_r when vi=0 rise=$&k td=$&tstart
  meas tran ti_n when vi=0 rise=$&kn td=$&tstart
  meas tran ti_f when vi=0 fall=$&k td=$&ti_first
  meas tran tq_r when vq=0 rise=$&k td=$&ti_first
  meas tran tq_n when vq=0 rise=$&kn td=$&ti_first
  meas tran tq_f when vq=0 fall=$&k td=$&ti_first
  if (ti_r < 0) | (ti_n < 0) | (ti_f < 0) | (tq_r < 0) | (tq_n < 0) | (tq_f < 0)
    let bad = bad + 1
  else
    let period = ti_n - ti_r
    let sum_phase = sum_phase + 180*((tq_r - ti_r) + (tq_f - ti_f))/period - 90
    let sum_duty_i = sum_duty_i + 100*(ti_f - ti_r)/period
    let sum_duty_q = sum_duty_q + 100*(tq_f - tq_r)/(tq_n - tq_r)
  end
  let k = k + 1
end

if bad > 0
  echo "qdiv_block: $&bad cycles without crossings"
  quit 1
end

let iq_error_deg = sum_phase/ncyc
let duty_i_pct = sum_duty_i/ncyc
let duty_q_pct = sum_duty_q/ncyc

* output frequency must be half the clock
let fi_t1 = -1
let fi_t2 = -1
meas tran fi_t1 when vi=0 rise=1 td=$&tstart
meas tran fi_t2 when vi=0 rise=5 td=$&tstart
if (fi_t1 < 0) | (fi_t2 < 0)
  echo "qdiv_block: too few edges of I"
  quit 1
end
let f_out_ratio = 4/(fi_t2 - fi_t1)/fck

* Settled levels late in the last high and low phases, clear of the kick that the
* clock edge in mid-phase gives the outputs
let t_high = ti_r + 0.8*(ti_f - ti_r)
let t_low = ti_f + 0.8*(ti_n - ti_f)
meas tran ip_high find v(ip) at=$&t_high
meas tran ip_low find v(ip) at=$&t_low
let t_high = tq_r + 0.8*(tq_f - tq_r)
let t_low = tq_f + 0.8*(tq_n - tq_f)
meas tran qp_high find v(qp) at=$&t_high
meas tran qp_low find v(qp) at=$&t_low
let swing_i_mv = 1000*(ip_high - ip_low)
let swing_q_mv = 1000*(qp_high - qp_low)
let top_drop_mv = 1000*(vsupply - ip_high)

* clock at the input pins
meas tran ck_max max v(ckp) from=$&tstart to=$&tstop
meas tran ck_min min v(ckp) from=$&tstart to=$&tstop
let swing_ck_mv = 1000*(ck_max - ck_min)

* power of kq_qdiv alone, its bias pin included
meas tran i_dut avg i(vdut) from=$&tstart to=$&tstop
let pin_power = v(ib_q)*i(vib_q)
meas tran p_ib avg pin_power from=$&tstart to=$&tstop
meas tran v_ib avg v(ib_q) from=$&tstart to=$&tstop
let power_mw = 1000*(-i_dut*vsupply + p_ib)

echo "iq_error_deg = $&iq_error_deg"
echo "duty_i_pct = $&duty_i_pct"
echo "duty_q_pct = $&duty_q_pct"
echo "f_out_ratio = $&f_out_ratio"
echo "swing_i_mv = $&swing_i_mv"
echo "swing_q_mv = $&swing_q_mv"
echo "top_drop_mv = $&top_drop_mv"
echo "swing_ck_mv = $&swing_ck_mv"
echo "ibias_pin_v = $&v_ib"
echo "power_mw = $&power_mw"
wrdata qdiv_block.dat vi vq vc

* Divide check at the bottom of the ring's range with softer clock edges: a divider that
* oscillates on its own while the clock is slow adds edges to I or to kq_div2's output.
alterparam fck = 2.4e9
alterparam amp = 0.06
alterparam tstop = 11n
reset
run
let vi = v(ip) - v(in)
let vd = v(d2p) - v(d2n)
let low_i1 = -1
let low_i2 = -1
let low_d1 = -1
let low_d2 = -1
meas tran low_i1 when vi=0 rise=1 td=$&tstart
meas tran low_i2 when vi=0 rise=7 td=$&tstart
meas tran low_d1 when vd=0 rise=1 td=$&tstart
meas tran low_d2 when vd=0 rise=4 td=$&tstart
if (low_i1 < 0) | (low_i2 < 0) | (low_d1 < 0) | (low_d2 < 0)
  echo "qdiv_block: too few edges at 2.4 GHz"
  quit 1
end
let low_qdiv_ratio = 6/(low_i2 - low_i1)/2.4e9
let low_div2_ratio = 3/(low_d2 - low_d1)/2.4e9
echo "low_qdiv_ratio = $&low_qdiv_ratio"
echo "low_div2_ratio = $&low_div2_ratio"
.endc
.end
