Kilquad model bench: ring frequency of every band against vtune, and the feedback divider delay

* model_ring_params.sp holds the corner, the cells, the operating point guess and these
* control parameters: mode (0 guess, 1 sweep, 2 delay), vlogic, first_band, last_band,
* first_point, last_point, vtune_first, vtune_step, first_frequency, steps (time steps a ring
* cycle), step_cap, delay_band, delay_vtune, delay_frequency and delay_stop, and the kick.
.include model_ring_params.sp

* kq_clock holds the ring with kq_qdiv, both kq_outbuf, kq_div2, kq_div2_load,
* kq_cml2cmos and kq_tspc_div and their route loads, as in the loop
.include ../spice/kq_pll.sp

* supplies, the samplers on their own
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vdrive vdd_drive 0 {vdd}
vsampler vcc_sampler 0 {vcc}

* enable, divide by 8 and band bits through kit buffers; the runs alter vb0 to vb3
xbuf_en en vdd_drive vdd_drive 0 sg13g2_buf_1
* The tail filter's bypass is held closed: rshunt's 14 nA at the filter node would drop
* 15 mV on RF with it open. Opening it moves the ring by the bypass_step figure.
xbuf_byp byp vdd_drive vdd_drive 0 sg13g2_buf_1
xbuf_s0 s0 0 vdd_drive 0 sg13g2_buf_1
xbuf_s1 s1 vdd_drive vdd_drive 0 sg13g2_buf_1
vb0 a0 0 0
vb1 a1 0 0
vb2 a2 0 0
vb3 a3 0 0
xbuf_b0 b0 a0 vdd_drive 0 sg13g2_buf_1
xbuf_b1 b1 a1 vdd_drive 0 sg13g2_buf_1
xbuf_b2 b2 a2 vdd_drive 0 sg13g2_buf_1
xbuf_b3 b3 a3 vdd_drive 0 sg13g2_buf_1

* vtune held through 1 kohm, with its route load
vforce force 0 1.2
rforce force vtune 1k
cr_vtune vtune 0 25f

* kq_bias feeds the clock chain. The pump and the preset are not in this bench, so
* resistors stand in on their two outputs.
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

xclock vtune b0 b1 b2 b3 en byp s0 s1 ib_ring ib_qdiv ib_div2 ib_load ib_outi ib_outq ib_c2c fb
+ outip outin outqp outqn vdd vcc 0 kq_clock
cr_fb fb 0 6f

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

* A noiseless run stays at the balanced point of the symmetric ring, so 2 fC
* into one output starts it as noise would.
ikick 0 xclock.ckp pulse(0 {kick} 2p 10p 10p 10p 1)

* rshunt puts 100 Mohm from every node to ground, as in the ring bench, where the operating
* point of the clock chain fails without it. Runs with steps over 5 ps stopped on a time step
* too small in an npn13G2's self-heating node, so the step is capped there.
.options method=trap rshunt=1e8 noinit

.control
set num_threads=1
let level = vlogic

* operating point of one band, every node printed for the nodeset of the other runs
if mode = 0
  let band = first_band
  let bit0 = level*(band - 2*floor(band/2))
  let bit1 = level*(floor(band/2) - 2*floor(band/4))
  let bit2 = level*(floor(band/4) - 2*floor(band/8))
  let bit3 = level*(floor(band/8) - 2*floor(band/16))
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  alter vforce dc = $&vtune_first
  op
  print all > ring_guess.txt
end

* Every point runs from its own operating point. The kick's own crossings end by 25 ps, and the
* first two rising crossings after that belong to the start-up, so the run stops just after the
* fifth: the third to the fifth are one cycle of I, in which kq_qdiv's two states weigh equally.
* The step and the stop follow the first crossing and the frequency of the point before, which
* runs slower, and the first point's frequency is first_frequency, which must lie below it.
* The echo marks each point in the log, so that a point that fails can be run again on its own.
if mode = 1
  save v(xclock.ckp) v(xclock.ckn)
  let flast = first_frequency
  let fband = flast
  let te1 = 0.15e-9
  let band = first_band
  while band <= last_band
    let bit0 = level*(band - 2*floor(band/2))
    let bit1 = level*(floor(band/2) - 2*floor(band/4))
    let bit2 = level*(floor(band/4) - 2*floor(band/8))
    let bit3 = level*(floor(band/8) - 2*floor(band/16))
    alter vb0 dc = $&bit0
    alter vb1 dc = $&bit1
    alter vb2 dc = $&bit2
    alter vb3 dc = $&bit3
    let flast = fband
    let point = first_point
    while point <= last_point
      echo "point $&band $&point"
      let vt = vtune_first + point*vtune_step
      alter vforce dc = $&vt
      let tstop = te1 + 3.72/flast + 0.03e-9
      let tmax = 1/(1.1*steps*flast)
      if tmax > step_cap
        let tmax = step_cap
      end
      tran 1p $&tstop 0 $&tmax
      set file = "ring_b{$&band}_p{$&point}.txt"
      wrdata $file v(xclock.ckp) v(xclock.ckn)
      let vd = v(xclock.ckp) - v(xclock.ckn)
      meas tran te1 when vd=0 rise=1 td=25p
      meas tran tfirst when vd=0 rise=3 td=25p
      meas tran tlast when vd=0 rise=5 td=25p
      let flast = 2/(tlast - tfirst)
      if point = first_point
        let fband = flast
      end
      destroy all
      let point = point + 1
    end
    let band = band + 1
  end
end

* One band long enough for feedback edges, every stage of the divider chain saved, so that
* each feedback edge can be traced back to the ring edge that made it. The first flip-flop stage
* of kq_tspc_div (q1) is saved too: at ss_hot the divider takes most of a converter period, and
* q1 splits it into two parts that are each well under their input's period.
if mode = 2
  let band = delay_band
  let bit0 = level*(band - 2*floor(band/2))
  let bit1 = level*(floor(band/2) - 2*floor(band/4))
  let bit2 = level*(floor(band/4) - 2*floor(band/8))
  let bit3 = level*(floor(band/8) - 2*floor(band/16))
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  alter vforce dc = $&delay_vtune
  save v(xclock.ckp) v(xclock.ckn) v(xclock.ip) v(xclock.in) v(xclock.d2p) v(xclock.d2n) v(xclock.fbclk)
+ v(xclock.xtspc.q1) v(fb)
  let tmax = 1/(steps*delay_frequency)
  if tmax > step_cap
    let tmax = step_cap
  end
  tran 1p $&delay_stop 0 $&tmax
  wrdata ring_delay.txt v(xclock.ckp) v(xclock.ckn) v(xclock.ip) v(xclock.in) v(xclock.d2p) v(xclock.d2n)
+ v(xclock.fbclk) v(xclock.xtspc.q1) v(fb)
end
.endc
.end
