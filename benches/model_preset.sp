Kilquad model bench: preset tap levels and their source resistance at the operating point

* model_preset_params.sp holds the corner and the cells, and vlogic for the control section
.include model_preset_params.sp

* supplies, the preset on its own vcc source as in the preset bench
vvdd vdd 0 {vdd}
vvdd_drive vdd_drive 0 {vdd}
vvcc vcc 0 {vcc}
vvccp vccp 0 {vcc}

* bias, enabled, feeding the pump and the preset
ven en_source 0 {vdd}
xbuf_en en en_source vdd_drive 0 sg13g2_buf_1
xbias en ib_ring ib_qdiv ib_div2 ib_load ib_outi ib_outq ib_c2c iref_cp iref_pre vdd vcc 0 kq_bias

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

* tap selects through kit buffers; the runs alter vlo, vmid and vhi
vlo lo_source 0 0
vmid mid_source 0 0
vhi hi_source 0 0
xbuf_lo lo lo_source vdd_drive 0 sg13g2_buf_1
xbuf_mid mid mid_source vdd_drive 0 sg13g2_buf_1
xbuf_hi hi hi_source vdd_drive 0 sg13g2_buf_1
xpreset vtune vc1 lo mid hi iref_pre vdd vccp 0 kq_vpreset

* The pump stays on vtune with both switches off, code 32, as it leaks in the loop.
* kq_filter is left out: it carries no current at the operating point, and its R1 would
* join vtune to vc1 in the resistance read below.
vcode0 code_low 0 0
vcode5 code_high 0 {vdd}
xbuf_code0 c0 code_low vdd_drive 0 sg13g2_buf_1
xbuf_code5 c5 code_high vdd_drive 0 sg13g2_buf_1
vup up 0 0
vupb upb 0 {vcc}
vdn dn 0 0
vdnb dnb 0 {vcc}
xcp up upb dn dnb c0 c0 c0 c0 c0 c5 iref_cp vtune vdd vcc 0 kq_cp
cr_vtune vtune 0 25f
cr_vc1 vc1 0 10f

* test currents into vtune and vc1, swept one at a time
itest_vtune 0 vtune 0
itest_vc1 0 vc1 0

.control
set num_threads=1
foreach tap lo mid hi
  alter vlo dc = 0
  alter vmid dc = 0
  alter vhi dc = 0
  alter v$tap dc = $&vlogic
  dc itest_vtune -10u 10u 10u
  wrdata preset_{$tap}_vtune.txt v(vtune) v(vc1)
  destroy all
  dc itest_vc1 -10u 10u 10u
  wrdata preset_{$tap}_vc1.txt v(vtune) v(vc1)
  destroy all
end
.endc
.end
