Kilquad model bench: net pump charge a cycle and detector reset pulse on the charge chain

* model_charge_params.sp holds the corner and the cells, and these parameters: vset (vtune
* and vc1 at the start), b0 to b5 (the pump code) and skew (the feedback source's lead).
.include model_charge_params.sp
.param tper=8n tref=1n
.options method=trap

* supplies
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vvdd_drive vdd_drive 0 {vdd}

* bias, enabled, feeding the pump and the preset
ven en_source 0 {vdd}
xbuf_en en en_source vdd_drive 0 sg13g2_buf_1
xbias en ib_ring ib_qdiv ib_div2 ib_load ib_outi ib_outq ib_c2c iref_cp iref_pre vdd vcc 0 kq_bias
cr_bias8 iref_cp 0 10f
cr_bias9 iref_pre 0 10f

* The ring, dividers, buffers and converter are not in this bench. Each of their bias
* pins ends in a diode-connected npn13G2 with rppd degeneration, a stand-in for its input mirror.
xl1 ib_ring 0 tail_load
xl2 ib_qdiv 0 tail_load
xl3 ib_div2 0 tail_load
xl4 ib_load 0 tail_load
xl5 ib_outi 0 tail_load
xl6 ib_outq 0 tail_load
xl7 ib_c2c 0 tail_load
.subckt tail_load p vss
xq p p e vss npn13G2 Nx=1
xr e vss vss rppd w=1e-6 l=8e-6 b=0
.ends

* reference through 50 ohm and a kit buffer, as in the loop bench
vref_source ref_source 0 pulse(0 {vdd} {tref-25p} 50p 50p {tper/2-50p} {tper})
rref_source ref_source ref_in 50
xbuf_ref ref ref_in vdd_drive 0 sg13g2_buf_2
cref_wire ref 0 10f

* Feedback through the divider's output stage, a gate into sg13g2_buf_2. Its source leads
* by skew, about the extra gate's delay, and its three edges step by 20 ps, so that the
* detector sees offsets around zero that bracket the aligned point.
vfb_source fb_source 0 pwl(0 {vdd}
+ {tref+skew-5p} {vdd} {tref+skew+45p} 0 {tref+skew+tper/2-25p} 0 {tref+skew+tper/2+25p} {vdd}
+ {tref+skew+tper-25p} {vdd} {tref+skew+tper+25p} 0 {tref+skew+1.5*tper-25p} 0 {tref+skew+1.5*tper+25p} {vdd}
+ {tref+skew+2*tper-45p} {vdd} {tref+skew+2*tper+5p} 0 {tref+skew+2.5*tper-25p} 0 {tref+skew+2.5*tper+25p} {vdd})
rfb_source fb_source fb_in 50
xfb_gate fb_stage fb_in vdd_drive 0 sg13g2_inv_1
cfb_stage fb_stage 0 2f
xbuf_fb fb fb_stage vdd_drive 0 sg13g2_buf_2
cr_fb fb 0 6f

* pump code and preset bits through kit buffers, preset off as in lock
vcode0 code0_source 0 {vdd*b0}
vcode1 code1_source 0 {vdd*b1}
vcode2 code2_source 0 {vdd*b2}
vcode3 code3_source 0 {vdd*b3}
vcode4 code4_source 0 {vdd*b4}
vcode5 code5_source 0 {vdd*b5}
xbuf_code0 code0 code0_source vdd_drive 0 sg13g2_buf_1
xbuf_code1 code1 code1_source vdd_drive 0 sg13g2_buf_1
xbuf_code2 code2 code2_source vdd_drive 0 sg13g2_buf_1
xbuf_code3 code3 code3_source vdd_drive 0 sg13g2_buf_1
xbuf_code4 code4 code4_source vdd_drive 0 sg13g2_buf_1
xbuf_code5 code5 code5_source vdd_drive 0 sg13g2_buf_1
xbuf_lo lo 0 vdd_drive 0 sg13g2_buf_1
xbuf_mid mid 0 vdd_drive 0 sg13g2_buf_1
xbuf_hi hi 0 vdd_drive 0 sg13g2_buf_1

* the chain of kq_charge, with a zero-volt source between the pump output and the filter
xpfd ref fb up dn vdd 0 kq_pfd
xshift_up up upl upbl vdd vcc 0 kq_lshift
xshift_dn dn dnl dnbl vdd vcc 0 kq_lshift
cr_up up 0 3f
cr_dn dn 0 3f
cr_upl upl 0 3f
cr_upbl upbl 0 3f
cr_dnl dnl 0 3f
cr_dnbl dnbl 0 3f
xcp upl upbl dnl dnbl code0 code1 code2 code3 code4 code5 iref_cp out vdd vcc 0 kq_cp
vsense out vtune 0
xfilter vtune vc1 0 kq_filter
xpreset vtune vc1 lo mid hi iref_pre vdd vcc 0 kq_vpreset
cr_vc1 vc1 0 10f
cr_vtune vtune 0 25f

* Time grid with no load: 15 ps steps over the 1.2 ns after each reference edge, where
* the pump switches, and 40 ps elsewhere, as in the charge bench
vgrid grid 0 pwl(0p 0 15p 0 30p 0 45p 0 60p 0 75p 0 90p 0 105p 0 120p 0 135p 0 150p 0 165p 0
+ 180p 0 195p 0 210p 0 225p 0 240p 0 255p 0 270p 0 285p 0 300p 0 315p 0 330p 0 345p 0 360p 0
+ 375p 0 390p 0 405p 0 420p 0 435p 0 450p 0 465p 0 480p 0 495p 0 510p 0 525p 0 540p 0 555p 0
+ 570p 0 585p 0 600p 0 615p 0 630p 0 645p 0 660p 0 675p 0 690p 0 705p 0 720p 0 735p 0 750p 0
+ 765p 0 780p 0 795p 0 810p 0 825p 0 840p 0 855p 0 870p 0 885p 0 900p 0 915p 0 930p 0 945p 0
+ 960p 0 975p 0 990p 0 1005p 0 1020p 0 1035p 0 1050p 0 1065p 0 1080p 0 1095p 0 1110p 0 1125p
+ 0 1140p 0 1155p 0 1170p 0 1185p 0 1200p 0 8n 0) r=0 td=0.98n
rgrid grid 0 1meg

* Filter held at the set point, detector and shifters cleared, through the operating point
* only. A flip-flop left set there would pump for a whole nanosecond before the first edge.
.ic v(vtune)={vset} v(vc1)={vset} v(xpfd.qu)=0 v(xpfd.qd)=0
.ic v(upl)=0 v(upbl)={vcc} v(dnl)=0 v(dnbl)={vcc}

.control
set num_threads=1
save i(vsense) v(ref) v(fb) v(up) v(dn)
tran 2p 22n 0 40p
wrdata charge.txt i(vsense) v(ref) v(fb) v(up) v(dn)
.endc
.end
