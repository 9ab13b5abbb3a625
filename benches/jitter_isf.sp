Kilquad ring impulse sensitivity: small charge kicks on the stage outputs in one transient
* model/jitter.py writes jitter_isf.inc into the run folder: corner, cells, supplies, band,
* vtune and the time and charge of every kick.
.include jitter_isf.inc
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

* vtune held through 1 kohm, with its route load
vforce force 0 {vt}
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

* Kicks 1 to 8 go into n1p, 9 to 16 into n2p and 17 to 24 into the ring output (ckp). Each
* carries ak*(kr + kw) of charge, centred at tk + kr + kw/2, and the unused ones carry none.
ik01 0 xclock.xring.n1p pulse(0 {ak01} {tk01} {kr} {kr} {kw} 1)
ik02 0 xclock.xring.n1p pulse(0 {ak02} {tk02} {kr} {kr} {kw} 1)
ik03 0 xclock.xring.n1p pulse(0 {ak03} {tk03} {kr} {kr} {kw} 1)
ik04 0 xclock.xring.n1p pulse(0 {ak04} {tk04} {kr} {kr} {kw} 1)
ik05 0 xclock.xring.n1p pulse(0 {ak05} {tk05} {kr} {kr} {kw} 1)
ik06 0 xclock.xring.n1p pulse(0 {ak06} {tk06} {kr} {kr} {kw} 1)
ik07 0 xclock.xring.n1p pulse(0 {ak07} {tk07} {kr} {kr} {kw} 1)
ik08 0 xclock.xring.n1p pulse(0 {ak08} {tk08} {kr} {kr} {kw} 1)
ik09 0 xclock.xring.n2p pulse(0 {ak09} {tk09} {kr} {kr} {kw} 1)
ik10 0 xclock.xring.n2p pulse(0 {ak10} {tk10} {kr} {kr} {kw} 1)
ik11 0 xclock.xring.n2p pulse(0 {ak11} {tk11} {kr} {kr} {kw} 1)
ik12 0 xclock.xring.n2p pulse(0 {ak12} {tk12} {kr} {kr} {kw} 1)
ik13 0 xclock.xring.n2p pulse(0 {ak13} {tk13} {kr} {kr} {kw} 1)
ik14 0 xclock.xring.n2p pulse(0 {ak14} {tk14} {kr} {kr} {kw} 1)
ik15 0 xclock.xring.n2p pulse(0 {ak15} {tk15} {kr} {kr} {kw} 1)
ik16 0 xclock.xring.n2p pulse(0 {ak16} {tk16} {kr} {kr} {kw} 1)
ik17 0 xclock.ckp pulse(0 {ak17} {tk17} {kr} {kr} {kw} 1)
ik18 0 xclock.ckp pulse(0 {ak18} {tk18} {kr} {kr} {kw} 1)
ik19 0 xclock.ckp pulse(0 {ak19} {tk19} {kr} {kr} {kw} 1)
ik20 0 xclock.ckp pulse(0 {ak20} {tk20} {kr} {kr} {kw} 1)
ik21 0 xclock.ckp pulse(0 {ak21} {tk21} {kr} {kr} {kw} 1)
ik22 0 xclock.ckp pulse(0 {ak22} {tk22} {kr} {kr} {kw} 1)
ik23 0 xclock.ckp pulse(0 {ak23} {tk23} {kr} {kr} {kw} 1)
ik24 0 xclock.ckp pulse(0 {ak24} {tk24} {kr} {kr} {kw} 1)

.csparam tstop={tstop}
.csparam tmax={tmax}

* rshunt as in the ring bench, which needs it for the clock chain's operating point. The script
* sets reltol, trtol and rshunt, tightening them where a run loses kq_bias's start-up device.
.options method=trap rshunt={rshunt} reltol={reltol} trtol={trtol} klu

.control
set num_threads=1
save v(xclock.xring.n1p) v(xclock.xring.n1n) v(xclock.xring.n2p) v(xclock.xring.n2n) v(xclock.ckp) v(xclock.ckn)
set tstopv = "$&tstop"
set tmaxv = "$&tmax"
tran 1p $tstopv 0 $tmaxv
wrdata jitter_isf.txt v(xclock.xring.n1p) v(xclock.xring.n1n) v(xclock.xring.n2p) v(xclock.xring.n2n) v(xclock.ckp) v(xclock.ckn)
rusage totaltime
.endc
.end
