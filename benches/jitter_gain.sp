Kilquad ring frequency against its bias nodes: small current steps in one transient
* model/jitter.py writes jitter_gain.inc into the run folder: corner, cells, supplies, band,
* vtune, one current step into each bias node (ig1 to ig4), the vtune steps and the probes
* g1 to g4 that copy those nodes' voltages.
.include jitter_gain.inc
.include ../spice/kq_pll.sp

* enable, ratio and band bits through kit buffers
xbuf_en en vdd_drive vdd_drive 0 sg13g2_buf_1
* The tail filter's bypass is held closed: rshunt's 14 nA at the filter node would drop
* 15 mV on RF with it open. Opening it moves the ring by the bypass_step figure.
xbuf_byp byp vdd_drive vdd_drive 0 sg13g2_buf_1
xbuf_s0 s0 0 vdd_drive 0 sg13g2_buf_1
xbuf_s1 s1 vdd_drive vdd_drive 0 sg13g2_buf_1
vb0 a0 0 {vdd*bit0}
vb1 a1 0 {vdd*bit1}
vb2 a2 0 {vdd*bit2}
vb3 a3 0 {vdd*bit3}
xbuf_b0 b0 a0 vdd_drive 0 sg13g2_buf_1
xbuf_b1 b1 a1 vdd_drive 0 sg13g2_buf_1
xbuf_b2 b2 a2 vdd_drive 0 sg13g2_buf_1
xbuf_b3 b3 a3 vdd_drive 0 sg13g2_buf_1

* vtune held through 1 kohm, with its route load, stepped up and back first
vforce force 0 pwl(0 {vt} {tvt} {vt} {tvt+trise} {vt+dvt} {tvtoff} {vt+dvt} {tvtoff+trise} {vt})
rforce force vtune 1k
cr_vtune vtune 0 25f

* bias, clock chain and loads as in the ring bench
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

* start-up kick, since a noiseless ring stays at its balanced point
istart 0 xclock.ckp pulse(0 100u 20p 10p 10p 10p 1)

.csparam tstop={tstop}
.csparam tmax={tmax}

* as in the kick run
.options method=trap rshunt={rshunt} reltol={reltol} trtol={trtol} klu

.control
set num_threads=1
save v(xclock.ckp) v(xclock.ckn) v(g1) v(g2) v(g3) v(g4)
set tstopv = "$&tstop"
set tmaxv = "$&tmax"
tran 1p $tstopv 0 $tmaxv
wrdata jitter_gain.txt v(xclock.ckp) v(xclock.ckn) v(g1) v(g2) v(g3) v(g4)
rusage totaltime
.endc
.end
