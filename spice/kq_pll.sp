* kq_pll: the Kilquad loop without its logic
* Route loads are 0.1 fF/um over the floorplan's route lengths.

* detector, pump, filter and preset
.subckt kq_charge ref fb code0 code1 code2 code3 code4 code5 lo mid hi iref_cp iref_pre vtune
+ vdd vcc vss
xpfd ref fb up dn vdd vss kq_pfd
xshift_up up upl upbl vdd vcc vss kq_lshift
xshift_dn dn dnl dnbl vdd vcc vss kq_lshift
cr_up up vss 3f
cr_dn dn vss 3f
cr_upl upl vss 3f
cr_upbl upbl vss 3f
cr_dnl dnl vss 3f
cr_dnbl dnbl vss 3f
xcp upl upbl dnl dnbl code0 code1 code2 code3 code4 code5 iref_cp vtune vdd vcc vss kq_cp
xfilter vtune vc1 vss kq_filter
xpreset vtune vc1 lo mid hi iref_pre vdd vcc vss kq_vpreset
cr_vc1 vc1 vss 10f
.ends kq_charge

* oscillator, dividers and output buffers
.subckt kq_clock vtune b0 b1 b2 b3 en byp s0 s1 ib_ring ib_qdiv ib_div2 ib_load ib_outi ib_outq
+ ib_c2c fb outip outin outqp outqn vdd vcc vss
xring vtune b0 b1 b2 b3 en byp ib_ring ckp ckn vdd vcc vss kq_ring
cr_ckp ckp vss 4f
cr_ckn ckn vss 4f
xqdiv ckp ckn ip in qp qn ib_qdiv vcc vss kq_qdiv
cr_ip ip vss 8f
cr_in in vss 8f
cr_qp qp vss 8f
cr_qn qn vss 8f

* output buffers, I and Q alike
xbuf_i ip in outip outin ib_outi vcc vss kq_outbuf
xbuf_q qp qn outqp outqn ib_outq vcc vss kq_outbuf

* feedback divider on I, its replica load on Q
xdiv2 ip in d2p d2n ib_div2 vcc vss kq_div2
xload qp qn ib_load vcc vss kq_div2_load
cr_d2p d2p vss 5f
cr_d2n d2n vss 5f
xconv d2p d2n ib_c2c fbclk vdd vcc vss kq_cml2cmos
cr_fbclk fbclk vss 4f
xtspc fbclk s0 s1 fb vdd vss kq_tspc_div
.ends kq_clock

.subckt kq_pll ref en byp b0 b1 b2 b3 code0 code1 code2 code3 code4 code5 lo mid hi s0 s1
+ outip outin outqp outqn vtune vdd vcc vss
xbias en ib_ring ib_qdiv ib_div2 ib_load ib_outi ib_outq ib_c2c iref_cp iref_pre vdd vcc vss kq_bias
cr_bias1 ib_ring vss 15f
cr_bias2 ib_qdiv vss 12f
cr_bias3 ib_div2 vss 12f
cr_bias4 ib_load vss 12f
cr_bias5 ib_outi vss 15f
cr_bias6 ib_outq vss 15f
cr_bias7 ib_c2c vss 12f
cr_bias8 iref_cp vss 10f
cr_bias9 iref_pre vss 10f
xcharge ref fb code0 code1 code2 code3 code4 code5 lo mid hi iref_cp iref_pre vtune vdd vcc vss
+ kq_charge
cr_vtune vtune vss 25f
xclock vtune b0 b1 b2 b3 en byp s0 s1 ib_ring ib_qdiv ib_div2 ib_load ib_outi ib_outq ib_c2c fb
+ outip outin outqp outqn vdd vcc vss kq_clock
cr_fb fb vss 6f
.ends kq_pll
