Kilquad kq_ring bench circuit, with the loop's own bias and clock chain
* benches/ring.py adds the corner, the cells, the operating point guess and the runs.

* kq_clock holds the ring with kq_qdiv, both kq_outbuf, kq_div2, kq_div2_load,
* kq_cml2cmos and kq_tspc_div and their route loads, exactly as in the loop
.include $ROOT/spice/kq_pll.sp

* supplies, the samplers on their own
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vdrive vdd_drive 0 {vdd}
vsampler vcc_sampler 0 {vcc}

* enable, ratio and band bits through kit buffers; the runs alter vb0 to vb3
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
ikick 0 xclock.ckp pulse(0 100u 20p 10p 10p 10p 1)

* probe of the simulator temperature, so that ring_post.py sees each run's
btemp temp_probe 0 v=temper
rtemp temp_probe 0 1meg

* rshunt puts 100 Mohm from every node to ground. Without it the operating point of the
* clock chain fails in gmin stepping, and at 1 Gohm it still fails at ss and -40 C in
* kq_bias's start-up device. 10 nA at 1 V moved three tt points by 0.6 % at most.
.options method=trap rshunt=1e8
.end
