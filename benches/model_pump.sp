Kilquad model bench: pump UP and DN current against code and vtune at the operating point

* model_pump_params.sp holds the corner and the cells, and vlogic and vpump for the control section
.include model_pump_params.sp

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

* pump code through kit buffers; the runs alter vcode0 to vcode5
vcode0 code0_source 0 0
vcode1 code1_source 0 0
vcode2 code2_source 0 0
vcode3 code3_source 0 0
vcode4 code4_source 0 0
vcode5 code5_source 0 0
xbuf_code0 code0 code0_source vdd_drive 0 sg13g2_buf_1
xbuf_code1 code1 code1_source vdd_drive 0 sg13g2_buf_1
xbuf_code2 code2 code2_source vdd_drive 0 sg13g2_buf_1
xbuf_code3 code3 code3_source vdd_drive 0 sg13g2_buf_1
xbuf_code4 code4 code4_source vdd_drive 0 sg13g2_buf_1
xbuf_code5 code5 code5_source vdd_drive 0 sg13g2_buf_1

* Switch inputs held at the shifter output levels by sources in place of both kq_lshift,
* since only static levels are wanted here. Both off to start; the runs alter them.
vup up 0 0
vupb upb 0 {vcc}
vdn dn 0 0
vdnb dnb 0 {vcc}
cr_up up 0 3f
cr_upb upb 0 3f
cr_dn dn 0 3f
cr_dnb dnb 0 3f

* Pump into the filter and the preset, preset off, vtune held by a source. The current is
* read in a zero-volt source between the pump output and vtune.
xcp up upb dn dnb code0 code1 code2 code3 code4 code5 iref_cp out vdd vcc 0 kq_cp
vsense out vtune 0
vtune_hold vtune 0 1.2
xfilter vtune vc1 0 kq_filter
xbuf_lo lo 0 vdd_drive 0 sg13g2_buf_1
xbuf_mid mid 0 vdd_drive 0 sg13g2_buf_1
xbuf_hi hi 0 vdd_drive 0 sg13g2_buf_1
xpreset vtune vc1 lo mid hi iref_pre vdd vcc 0 kq_vpreset
cr_vc1 vc1 0 10f
cr_vtune vtune 0 25f

.control
set num_threads=1
compose codes values 16 23 32 40 49 56 63
let nc = 0
while nc < length(codes)
  let code = codes[nc]
  let bit0 = vlogic*(code - 2*floor(code/2))
  let bit1 = vlogic*(floor(code/2) - 2*floor(code/4))
  let bit2 = vlogic*(floor(code/4) - 2*floor(code/8))
  let bit3 = vlogic*(floor(code/8) - 2*floor(code/16))
  let bit4 = vlogic*(floor(code/16) - 2*floor(code/32))
  let bit5 = vlogic*(floor(code/32) - 2*floor(code/64))
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  alter vcode3 dc = $&bit3
  alter vcode4 dc = $&bit4
  alter vcode5 dc = $&bit5

  * UP alone
  alter vup dc = $&vpump
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $&vpump
  dc vtune_hold 0.6 1.8 0.2
  set file = "pump_c{$&code}_up.txt"
  wrdata $file i(vsense)
  destroy all

  * DN alone
  alter vup dc = 0
  alter vupb dc = $&vpump
  alter vdn dc = $&vpump
  alter vdnb dc = 0
  dc vtune_hold 0.6 1.8 0.2
  set file = "pump_c{$&code}_dn.txt"
  wrdata $file i(vsense)
  destroy all
  let nc = nc + 1
end
.endc
.end
