Kilquad noise sources for the jitter estimate: ring bias, pump and filter
* model/jitter.py writes jitter_noise.inc into the run folder: corner, cells, supplies, band,
* vtune, pump code and the weighted sum of the ring's bias nodes.
.include jitter_noise.inc

* band bits
vb0 b0 0 {vdd*bit0}
vb1 b1 0 {vdd*bit1}
vb2 b2 0 {vdd*bit2}
vb3 b3 0 {vdd*bit3}

* Ring bias at its operating point. The output fsum is the ring's frequency, the sum of its
* bias nodes each weighted by its gain from the gain run, which jitter_noise.inc builds from E
* sources in series. The gains come from the running ring and the noise from its balanced
* operating point, since ngspice has no periodic noise analysis.
xbias_b vdd ibr_b ibq_b ibd_b ibl_b ibi_b ibo_b ibc_b icp_b ipre_b vdd vcc 0 kq_bias
rq_b ibq_b 0 10k
rd_b ibd_b 0 10k
rl_b ibl_b 0 10k
ri_b ibi_b 0 10k
ro_b ibo_b 0 10k
rc_b ibc_b 0 10k
rcp_b icp_b 0 20k
rpre_b ipre_b 0 10k
vtune_b vtune_b 0 {vt} ac 1
xring_b vtune_b b0 b1 b2 b3 vdd 0 ibr_b outp_b outn_b vdd vcc 0 kq_ring

* Pump with UP and DN both on, as through the reset pulse, fed by its own kq_bias, its output
* held at vtune; hpump reads the output current
vup upl 0 {vcc}
vdn dnl 0 {vcc}
vcode0 c0 0 {vdd*code0}
vcode1 c1 0 {vdd*code1}
vcode2 c2 0 {vdd*code2}
vcode3 c3 0 {vdd*code3}
vcode4 c4 0 {vdd*code4}
vcode5 c5 0 {vdd*code5}
xbias_p vdd ibr_p ibq_p ibd_p ibl_p ibi_p ibo_p ibc_p icp_p ipre_p vdd vcc 0 kq_bias
rr_p ibr_p 0 10k
rq_p ibq_p 0 10k
rd_p ibd_p 0 10k
rl_p ibl_p 0 10k
ri_p ibi_p 0 10k
ro_p ibo_p 0 10k
rc_p ibc_p 0 10k
rpre_p ipre_p 0 10k
xcp upl 0 dnl 0 c0 c1 c2 c3 c4 c5 icp_p cpout vdd vcc 0 kq_cp
vcpout cpout 0 {vt}
hpump pump 0 vcpout 1
rpump pump 0 1 noisy=0

* Filter with both its nodes held at vtune; hfilter reads R1's noise current
vfilt_t ft 0 {vt}
vfilt_c fc 0 {vt}
xfilter ft fc 0 kq_filter
hfilter filt 0 vfilt_c 1
rfilt filt 0 1 noisy=0

* The default sparse solver, since KLU breaks .noise. rshunt is 10 Gohm because the ring's
* tail filter is open here, and 14 nA through RF at 100 Mohm would move its node by 15 mV.
.options rshunt=1e10

.control
set num_threads=1
noise v(fsum) vtune_b dec 4 1e4 1e9 1
setplot noise1
write jitter_noise_bias.raw
noise v(pump) vtune_b dec 4 1e4 1e9 1
setplot noise3
write jitter_noise_pump.raw
noise v(filt) vtune_b dec 4 1e4 1e9 1
setplot noise5
write jitter_noise_filter.raw
.endc
.end
