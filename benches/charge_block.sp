Kilquad detector, shifters and pump: net charge against phase offset

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/xschem/kq_pfd.spice
.include ../build/xschem/kq_lshift.spice
.include ../build/xschem/kq_cp.spice
.include ../build/xschem/kq_vpreset.spice
.include ../build/xschem/kq_bias.spice
.param vdd=1.2 vcc=2.5
.param tper=8n tref=2n offset=0 vtune=1.25
.options method=trap
.csparam vlogic={vdd}

* supplies
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vdrive vdrive 0 {vdd}

* ref and fb as in the loop bench, fb later for a positive offset
vref_source ref_source 0 pulse(0 {vdd} {tref} 50p 50p {tper/2-50p} {tper})
rref_source ref_source ref_in 50
xbuf_ref ref ref_in vdrive 0 sg13g2_buf_2
cref_wire ref 0 10f
vfb_source fb_source 0 pulse(0 {vdd} {tref+offset} 50p 50p {tper/2-50p} {tper})
rfb_source fb_source fb_in 50
xbuf_fb fb fb_in vdrive 0 sg13g2_buf_2
cfb_wire fb 0 6f

* pump code 24
xbuf_code0 code0 0 vdrive 0 sg13g2_buf_1
xbuf_code1 code1 0 vdrive 0 sg13g2_buf_1
xbuf_code2 code2 0 vdrive 0 sg13g2_buf_1
xbuf_code3 code3 vdrive vdrive 0 sg13g2_buf_1
xbuf_code4 code4 vdrive vdrive 0 sg13g2_buf_1
xbuf_code5 code5 0 vdrive 0 sg13g2_buf_1

* bias, enabled
ven en_source 0 {vdd}
xbuf_en en en_source vdrive 0 sg13g2_buf_1
xbias en ib_ring ib_qdiv ib_div2 ib_load ib_outi ib_outq ib_c2c iref iref_pre vdd vcc 0 kq_bias
cr_iref iref 0 10f
cr_pre iref_pre 0 10f

* Stand-ins: the ring, dividers, buffers and converter are not in this bench, so each of their
* bias pins ends in a diode-connected npn13G2 with rppd degeneration in place of its input mirror.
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

* preset off as in lock, on iref_pre and on the held vtune
xbuf_lo lo 0 vdrive 0 sg13g2_buf_1
xbuf_mid mid 0 vdrive 0 sg13g2_buf_1
xbuf_hi hi 0 vdrive 0 sg13g2_buf_1
xpreset out out lo mid hi iref_pre vdd vcc 0 kq_vpreset

* detector, shifters and pump wired as in kq_charge
xpfd ref fb up dn vdd 0 kq_pfd
xshift_up up upl upbl vdd vcc 0 kq_lshift
xshift_dn dn dnl dnbl vdd vcc 0 kq_lshift
cr_up up 0 3f
cr_dn dn 0 3f
cr_upl upl 0 3f
cr_upbl upbl 0 3f
cr_dnl dnl 0 3f
cr_dnbl dnbl 0 3f
xcp upl upbl dnl dnbl code0 code1 code2 code3 code4 code5 iref out vdd vcc 0 kq_cp

* Stand-in: vtune is held by a source in place of kq_filter, its current positive for UP
* charge. The preset's vc1 pin shares the node, as vc1 follows vtune in lock. The 10 ohm stops
* trapezoidal ringing on the source branch.
rhold out hold 10
vhold hold 0 {vtune}

* Detector and shifters start cleared, through the operating point only. Without this the
* operating point fails at ff_cold in gmin and source stepping, bias or no bias.
.ic v(xpfd.qu)=0 v(xpfd.qd)=0 v(upl)=0 v(upbl)={vcc} v(dnl)=0 v(dnbl)={vcc}

.control
set num_threads=1
save i(vhold) v(ref) v(fb)
let half = vlogic/2
let period = 8n
let cycles = 4
let t0 = 2n + 12*period - period/2
let t1 = t0 + cycles*period
let tmid = t0 + cycles*period/2
let tstop = t1 + 1n
compose offsets values (-80p) (-40p) 0 40p
let count = length(offsets)
let charge = vector(count)
let drift = vector(count)
let skew = vector(count)
let k = 0
let bad = 0

* net charge per cycle at each offset, drift from the first to the last two cycles
while k < count
  let off = offsets[k]
  alterparam offset = $&off
  reset
  tran 5p $&tstop 0 5p
  let qa = 1
  let qb = 1
  let tr = -1
  let tf = -1
  meas tran qa integ i(vhold) from=$&t0 to=$&tmid
  meas tran qb integ i(vhold) from=$&tmid to=$&t1
  meas tran tr when v(ref)=$&half rise=1 td=$&t0
  meas tran tf when v(fb)=$&half rise=1 td=$&t0
  if qa = 1 or qb = 1 or tr < 0 or tf < 0
    let bad = bad + 1
  end
  let q = (qa + qb)/cycles
  let change = (qb - qa)/2
  let lag = tf - tr
  let charge[k] = q
  let drift[k] = change
  let skew[k] = lag
  echo offset $&off s at the sources, $&lag s at the detector: $&q C per cycle, drift $&change C
  let k = k + 1
end

if bad > 0
  echo "charge_block: $&bad charge measures failed"
  quit 1
end

* zero crossing between the two offsets that bracket it, offsets taken at the detector inputs
let zero = 1
let j = 0
while j < count - 1
  if charge[j] <= 0 and charge[j + 1] > 0
    let zero = skew[j] - charge[j]*(skew[j + 1] - skew[j])/(charge[j + 1] - charge[j])
  end
  let j = j + 1
end
if zero = 1
  echo "charge_block: the net charge does not change sign over the sweep"
  quit 1
end
let slope = (charge[count - 1] - charge[0])/(skew[count - 1] - skew[0])
let zero_offset_ps = zero*1e12
let icp_ua = slope*1e6
let charge0_fc = charge[2]*1e15
let drift_fc = vecmax(abs(drift))*1e15
echo "zero_offset_ps = $&zero_offset_ps"
echo "icp_ua = $&icp_ua"
echo "charge0_fc = $&charge0_fc"
echo "drift_fc = $&drift_fc"
.endc
.end
