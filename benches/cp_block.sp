Kilquad charge pump and loop filter block bench

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/xschem/kq_cp.spice
.include ../build/xschem/kq_filter.spice
.include ../build/xschem/kq_bias.spice
.param vdd=1.2 vcc=2.5
.options method=trap

* supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vbuf vddb 0 {vdd}

* Reference current from kq_bias, one for each pump, on their own supply and enable
vccb vccb 0 {vcc}
ven en_source 0 {vdd}
xbuf_en en en_source vddb 0 sg13g2_buf_1
xbias en ib1 ib2 ib3 ib4 ib5 ib6 ib7 iref iref_pre vdd vccb 0 kq_bias
xbias2 en ib21 ib22 ib23 ib24 ib25 ib26 ib27 iref2 iref_pre2 vdd vccb 0 kq_bias
cr_iref iref 0 10f
cr_iref2 iref2 0 10f

* Stand-ins: the ring, dividers, buffers, converter and preset are not in this bench, so each
* of their bias pins ends in a diode-connected npn13G2 with rppd degeneration in place of its
* input mirror.
.subckt tail_load p vss
xq p p e vss npn13G2 Nx=1
xr e vss vss rppd w=1e-6 l=8e-6 b=0
.ends
xl1 ib1 0 tail_load
xl2 ib2 0 tail_load
xl3 ib3 0 tail_load
xl4 ib4 0 tail_load
xl5 ib5 0 tail_load
xl6 ib6 0 tail_load
xl7 ib7 0 tail_load
xl8 iref_pre 0 tail_load
xl21 ib21 0 tail_load
xl22 ib22 0 tail_load
xl23 ib23 0 tail_load
xl24 ib24 0 tail_load
xl25 ib25 0 tail_load
xl26 ib26 0 tail_load
xl27 ib27 0 tail_load
xl28 iref_pre2 0 tail_load

* code bits through kit buffers, each a DC level plus the 200 ns code steps from 1 us of the current-against-code run
vb0 c0i c0s dc 0
vs0 c0s 0 pwl(
+ 0 0 999n 0 1200n 0 1201n {vdd} 1400n {vdd} 1401n 0
+ 1600n 0 1601n {vdd} 1800n {vdd} 1801n 0 2000n 0 2001n {vdd}
+ 2200n {vdd} 2201n 0 2400n 0 2401n {vdd} 2600n {vdd} 2601n 0
+ 2800n 0 2801n {vdd} 3000n {vdd} 3001n 0 3200n 0 3201n {vdd}
+ 3400n {vdd} 3401n 0 3600n 0 3601n {vdd} 3800n {vdd} 3801n 0
+ 4000n 0 4001n {vdd} 4200n {vdd} 4201n 0 4400n 0 4401n {vdd}
+ 4600n {vdd} 4601n 0 4800n 0 4801n {vdd} 5000n {vdd} 5001n 0
+ 5200n 0 5201n {vdd} 5400n {vdd} 5401n 0 5600n 0 5601n {vdd}
+ 5800n {vdd} 5801n 0 6000n 0 6001n {vdd} 6200n {vdd} 6201n 0
+ 6400n 0 6401n {vdd} 6600n {vdd} 6601n 0 6800n 0 6801n {vdd}
+ 7000n {vdd} 7001n 0 7200n 0 7201n {vdd} 7400n {vdd} 7401n 0
+ 7600n 0 7601n {vdd} 7800n {vdd} 7801n 0 8000n 0 8001n {vdd}
+ 8200n {vdd} 8201n 0 8400n 0 8401n {vdd} 8600n {vdd} 8601n 0
+ 8800n 0 8801n {vdd} 9000n {vdd} 9001n 0 9200n 0 9201n {vdd}
+ 9400n {vdd} 9401n 0 9600n 0 9601n {vdd} 9800n {vdd} 9801n 0
+ 10000n 0 10001n {vdd} 10200n {vdd} 10201n 0 10400n 0 10401n {vdd}
+ )
vb1 c1i c1s dc 0
vs1 c1s 0 pwl(
+ 0 0 999n 0 1400n 0 1401n {vdd} 1800n {vdd} 1801n 0
+ 2200n 0 2201n {vdd} 2600n {vdd} 2601n 0 3000n 0 3001n {vdd}
+ 3400n {vdd} 3401n 0 3800n 0 3801n {vdd} 4200n {vdd} 4201n 0
+ 4600n 0 4601n {vdd} 5000n {vdd} 5001n 0 5400n 0 5401n {vdd}
+ 5800n {vdd} 5801n 0 6200n 0 6201n {vdd} 6600n {vdd} 6601n 0
+ 7000n 0 7001n {vdd} 7400n {vdd} 7401n 0 7800n 0 7801n {vdd}
+ 8200n {vdd} 8201n 0 8600n 0 8601n {vdd} 9000n {vdd} 9001n 0
+ 9400n 0 9401n {vdd} 9800n {vdd} 9801n 0 10200n 0 10201n {vdd}
+ )
vb2 c2i c2s dc 0
vs2 c2s 0 pwl(
+ 0 0 999n 0 1800n 0 1801n {vdd} 2600n {vdd} 2601n 0
+ 3400n 0 3401n {vdd} 4200n {vdd} 4201n 0 5000n 0 5001n {vdd}
+ 5800n {vdd} 5801n 0 6600n 0 6601n {vdd} 7400n {vdd} 7401n 0
+ 8200n 0 8201n {vdd} 9000n {vdd} 9001n 0 9800n 0 9801n {vdd}
+ )
vb3 c3i c3s dc 0
vs3 c3s 0 pwl(
+ 0 0 999n 0 2600n 0 2601n {vdd} 4200n {vdd} 4201n 0
+ 5800n 0 5801n {vdd} 7400n {vdd} 7401n 0 9000n 0 9001n {vdd}
+ )
vb4 c4i c4s dc 0
vs4 c4s 0 pwl(
+ 0 0 999n 0 1000n 0 1001n {vdd} 4200n {vdd} 4201n 0
+ 7400n 0 7401n {vdd}
+ )
vb5 c5i c5s dc 0
vs5 c5s 0 pwl(
+ 0 0 999n 0 4200n 0 4201n {vdd}
+ )
xb0 code0 c0i vddb 0 sg13g2_buf_1
xb1 code1 c1i vddb 0 sg13g2_buf_1
xb2 code2 c2i vddb 0 sg13g2_buf_1
xb3 code3 c3i vddb 0 sg13g2_buf_1
xb4 code4 c4i vddb 0 sg13g2_buf_1
xb5 code5 c5i vddb 0 sg13g2_buf_1

* Stand-ins: the switches are driven by 2.5 V sources through 200 ohm in place of kq_pfd and
* both kq_lshift, because the DC sweeps fail through the shifters, whose operating point is
* marginal. They give 50 ps edges and a 250 ps overlap every 8 ns.
vup upd 0 pulse(0 {vcc} 2n 50p 50p 200p 8n)
vupb upbd 0 pulse({vcc} 0 2n 50p 50p 200p 8n)
vdn dnd 0 pulse(0 {vcc} 2n 50p 50p 200p 8n)
vdnb dnbd 0 pulse({vcc} 0 2n 50p 50p 200p 8n)
rup upd up 200
rupb upbd upb 200
rdn dnd dn 200
rdnb dnbd dnb 200

* pump into the filter, its level set by vhold through 10 Mohm
xcp up upb dn dnb code0 code1 code2 code3 code4 code5 iref out vdd vcc 0 kq_cp
vsense out tune 0
xfilt tune vc1 0 kq_filter
cport out 0 50f
rhold tune hold 10meg
vhold hold 0 1.2

* second pump, its output forced by a source for the DC sweeps and the current against code
vup2 upd2 0 0
vupb2 upbd2 0 {vcc}
vdn2 dnd2 0 0
vdnb2 dnbd2 0 {vcc}
rup2 upd2 up2 200
rupb2 upbd2 upb2 200
rdn2 dnd2 dn2 200
rdnb2 dnbd2 dnb2 200
vvcc2 vcc2 0 {vcc}
vvdd2 vdd2 0 {vdd}
xdc up2 upb2 dn2 dnb2 code0 code1 code2 code3 code4 code5 iref2 fout vdd2 vcc2 0 kq_cp
rforce fout force 10
vforce force 0 1.2

.control
set num_threads=1
op
let tmp = v(vcc)
set vccv = $&tmp
let tmp = v(vdd)
set vddv = $&tmp
setplot new
set rp = $curplot
let worst = 0
let spread = 0
let leakmax = 0
let codes = vector(48) + 16
let power = vector(3)
let k = 0

* the high-impedance out node needs a tight tolerance at DC
option reltol=1e-5

* UP and DN against out at the three trim codes, then leakage and power
foreach code 23 32 49
  setplot $rp
  let bv = $vddv*(floor($code/1) - 2*floor($code/2))
  alter vb0 dc = $&bv
  let bv = $vddv*(floor($code/2) - 2*floor($code/4))
  alter vb1 dc = $&bv
  let bv = $vddv*(floor($code/4) - 2*floor($code/8))
  alter vb2 dc = $&bv
  let bv = $vddv*(floor($code/8) - 2*floor($code/16))
  alter vb3 dc = $&bv
  let bv = $vddv*(floor($code/16) - 2*floor($code/32))
  alter vb4 dc = $&bv
  let bv = $vddv*(floor($code/32) - 2*floor($code/64))
  alter vb5 dc = $&bv
  alter vup2 dc = $vccv
  alter vupb2 dc = 0
  alter vdn2 dc = 0
  alter vdnb2 dc = $vccv
  dc vforce 0.6 1.8 0.05
  set upplot = $curplot
  alter vup2 dc = 0
  alter vupb2 dc = $vccv
  alter vdn2 dc = $vccv
  alter vdnb2 dc = 0
  dc vforce 0.6 1.8 0.05
  let iout = {$upplot}.vforce#branch
  let iin = -vforce#branch
  let mismatch = 200*(iout - iin)/(iout + iin)
  let mm = vecmax(abs(mismatch))
  let low = min(vecmin(iout), vecmin(iin))
  let high = max(vecmax(iout), vecmax(iin))
  echo code $code: UP and DN within $&low to $&high A, mismatch up to $&mm %
  let {$rp}.worst = max({$rp}.worst, mm)
  let {$rp}.spread = max({$rp}.spread, 200*(high - low)/(high + low))
  alter vup2 dc = 0
  alter vupb2 dc = $vccv
  alter vdn2 dc = 0
  alter vdnb2 dc = $vccv
  dc vforce 0.6 1.8 0.05
  let leak = vecmax(abs(vforce#branch))
  let {$rp}.leakmax = max({$rp}.leakmax, leak)
  alter vforce dc = 1.2
  op
  let {$rp}.power[{$rp}.k] = -(vvcc2#branch*$vccv + vvdd2#branch*$vddv)
  let {$rp}.k = {$rp}.k + 1
end

* current against code at 1.2 V, stepped in time since a DC step must flip every level shifter
alter vforce dc = 1.2
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
alter vb5 dc = 0
alter @vup[pulse] = [ 0 0 0 50p 50p 200p 8n ]
alter @vupb[pulse] = [ $vccv $vccv 0 50p 50p 200p 8n ]
alter @vdn[pulse] = [ 0 0 0 50p 50p 200p 8n ]
alter @vdnb[pulse] = [ $vccv $vccv 0 50p 50p 200p 8n ]
alter vup2 dc = $vccv
alter vupb2 dc = 0
alter vdn2 dc = 0
alter vdnb2 dc = $vccv
tran 1n 10.6u 0 5n
linearize vforce#branch
set upplot = $curplot
alter vup2 dc = 0
alter vupb2 dc = $vccv
alter vdn2 dc = $vccv
alter vdnb2 dc = 0
tran 1n 10.6u 0 5n
linearize vforce#branch
set dnplot = $curplot
setplot $rp
let iup = vector(48)
let idn = vector(48)
let k = 0
while k < 48
  let index = 1000 + 200*(k + 1) - 5
  let iup[k] = {$upplot}.vforce#branch[index]
  let idn[k] = -{$dnplot}.vforce#branch[index]
  let k = k + 1
end
setplot $rp
let icp = (iup + idn)/2
let mx = mean(codes)
let my = mean(icp)
let slope = (mean(codes*icp) - mx*my)/(mean(codes*codes) - mx*mx)
let offset = my - slope*mx
let inl = vecmax(abs(icp - slope*codes - offset))/slope
let steps = icp[1,47] - icp[0,46]
let dnl = vecmax(abs(steps/slope - 1))

* net charge per reference cycle with a 250 ps overlap, filter as the load
alter @vup[pulse] = [ 0 $vccv 2n 50p 50p 200p 8n ]
alter @vupb[pulse] = [ $vccv 0 2n 50p 50p 200p 8n ]
alter @vdn[pulse] = [ 0 $vccv 2n 50p 50p 200p 8n ]
alter @vdnb[pulse] = [ $vccv 0 2n 50p 50p 200p 8n ]
alter vup2 dc = 0
alter vupb2 dc = $vccv
alter vdn2 dc = 0
alter vdnb2 dc = $vccv
let qworst = 0
let spe = 0
let glitch = 0
foreach code 23 32 49
  let bv = $vddv*(floor($code/1) - 2*floor($code/2))
  alter vb0 dc = $&bv
  let bv = $vddv*(floor($code/2) - 2*floor($code/4))
  alter vb1 dc = $&bv
  let bv = $vddv*(floor($code/4) - 2*floor($code/8))
  alter vb2 dc = $&bv
  let bv = $vddv*(floor($code/8) - 2*floor($code/16))
  alter vb3 dc = $&bv
  let bv = $vddv*(floor($code/16) - 2*floor($code/32))
  alter vb4 dc = $&bv
  let bv = $vddv*(floor($code/32) - 2*floor($code/64))
  alter vb5 dc = $&bv
  foreach level 0.6 1.2 1.8
    alter vhold dc = $level
    tran 2p 26n 0 20p
    meas tran qnet integ vsense#branch from=17.5n to=25.5n
    meas tran vbase find v(tune) at=17.5n
    meas tran vhigh max v(tune) from=17.5n to=20n
    meas tran vlow min v(tune) from=17.5n to=20n
    let step = max(vhigh - vbase, vbase - vlow)
    let ps = qnet/{$rp}.icp[$code - 16]*1e12
    echo code $code at $level V: net charge $&qnet C, $&ps ps, glitch $&step V
    let {$rp}.qworst = max({$rp}.qworst, abs(qnet))
    let {$rp}.spe = max({$rp}.spe, abs(ps))
    let {$rp}.glitch = max({$rp}.glitch, step)
  end
end
setplot $rp
let qnet_fc = qworst*1e15
let phase_error_ps = spe
let glitch_mv = glitch*1e3
let mismatch_pct = worst
let icp_spread_pct = spread
let unit_ua = slope*1e6
let offset_ua = offset*1e6
let inl_lsb = inl
let dnl_lsb = dnl
let leak_na = leakmax*1e9
let power23_mw = power[0]*1e3
let power32_mw = power[1]*1e3
let power49_mw = power[2]*1e3
let icp32_ua = icp[16]*1e6
print qnet_fc phase_error_ps glitch_mv
print mismatch_pct icp_spread_pct unit_ua offset_ua inl_lsb dnl_lsb icp32_ua leak_na power23_mw power32_mw power49_mw
.endc
.end
