Kilquad kq_ring band DAC bench, band current of every code at the operating point

.options method=trap

* supplies
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vdrive vdd_drive 0 {vdd}

* bias from kq_bias, its other outputs into their own blocks or stand-ins
xen en vdd_drive vdd_drive 0 sg13g2_buf_1
xbias en ib_ring ib_qdiv ib_div2 ib_load ib_outi ib_outq ib_c2c iref_cp iref_pre vdd vcc 0 kq_bias
xl_div2 ib_div2 0 tail_load
xl_load ib_load 0 tail_load
xl_outi ib_outi 0 tail_load
xl_outq ib_outq 0 tail_load
xl_c2c ib_c2c 0 tail_load
rcp_standin iref_cp 0 20k
rpre_standin iref_pre 0 10k
.subckt tail_load p vss
xq p p e vss npn13G2 Nx=1
xr e vss vss rppd w=1e-6 l=8e-6 b=0
.ends

* band bits through kit buffers, from the code source's voltage: each bit at its code's level at
* a whole code and linear between codes, so that a DC sweep of vcode moves the bits smoothly
vcode code 0 0
bb0 a0 0 v={vdd}*pwl(v(code), 0,0, 1,1, 2,0, 3,1, 4,0, 5,1, 6,0, 7,1, 8,0, 9,1, 10,0, 11,1, 12,0, 13,1, 14,0, 15,1)
bb1 a1 0 v={vdd}*pwl(v(code), 0,0, 1,0, 2,1, 3,1, 4,0, 5,0, 6,1, 7,1, 8,0, 9,0, 10,1, 11,1, 12,0, 13,0, 14,1, 15,1)
bb2 a2 0 v={vdd}*pwl(v(code), 0,0, 1,0, 2,0, 3,0, 4,1, 5,1, 6,1, 7,1, 8,0, 9,0, 10,0, 11,0, 12,1, 13,1, 14,1, 15,1)
bb3 a3 0 v={vdd}*pwl(v(code), 0,0, 1,0, 2,0, 3,0, 4,0, 5,0, 6,0, 7,0, 8,1, 9,1, 10,1, 11,1, 12,1, 13,1, 14,1, 15,1)
xbuf0 b0 a0 vdd_drive 0 sg13g2_buf_1
xbuf1 b1 a1 vdd_drive 0 sg13g2_buf_1
xbuf2 b2 a2 vdd_drive 0 sg13g2_buf_1
xbuf3 b3 a3 vdd_drive 0 sg13g2_buf_1

* vtune at mid through the filter's resistance
vtune vt0 0 1.2
rtune vt0 vtune 14k

* ring and its next stage, the clock pins as in kq_pll
xring vtune b0 b1 b2 b3 en en ib_ring ckp ckn vdd vcc 0 kq_ring
cr_ckp ckp 0 4f
cr_ckn ckn 0 4f
xqdiv ckp ckn ip in qp qn ib_qdiv vcc 0 kq_qdiv

.control
set num_threads=1

* The band current is the sum of the DAC's collector currents into bs, at each whole code of a
* DC sweep of the code from 0 to 15 in steps of 0.1, each point starting from the one before.
* From scratch, code 1 at ff_cold lost kq_bias's operating point with every solver setting.
* The step is a trial's choice: steps of 0.02 and 0.05 each lost a point in kq_bias's XQ2 at one
* corner (the bench at ff_cold, the planted band-bit fault at tt), and 0.04 and 0.1 ran all six.
* A sweep that stops short leaves fewer points, and the check below stops the run.
let npoints = 0
save @q.xring.xqr0.qnpn13g2[ic] @q.xring.xqr1.qnpn13g2[ic] @q.xring.xqr2.qnpn13g2[ic]
save @q.xring.xqr3.qnpn13g2[ic] @q.xring.xqr4.qnpn13g2[ic] @q.xring.xqr4b.qnpn13g2[ic]
save code a0 a1 a2 a3 vdd
dc vcode 0 15 0.1
let const.npoints = length(v(code))
if const.npoints < 151
  echo band_dac: the code sweep stopped after $&const.npoints of 151 points
  quit 1
end
let total = @q.xring.xqr0.qnpn13g2[ic] + @q.xring.xqr1.qnpn13g2[ic] + @q.xring.xqr2.qnpn13g2[ic]
let total = total + @q.xring.xqr3.qnpn13g2[ic] + @q.xring.xqr4.qnpn13g2[ic]
let total = total + @q.xring.xqr4b.qnpn13g2[ic]
* each whole code's bits as driven, checked against the code
let band = vector(16)
let k = 0
while k < 16
  let n = 10*k
  let bits = (a0[n] + 2*a1[n] + 4*a2[n] + 8*a3[n]) / vdd[n]
  if abs(bits - k) > 0.01
    echo band_dac: code $&k drove bits worth $&bits
    quit 1
  end
  let band[k] = total[n]
  let k = k + 1
end

* steps from code to code and their spread about the mean step
let steps = vector(15)
let k = 0
while k < 15
  let steps[k] = band[k+1] - band[k]
  let k = k + 1
end
let stepmean = (band[15] - band[0]) / 15
if stepmean <= 0
  echo band_dac: band 15 is not above band 0
  quit 1
end
let worst = 0
let k = 0
while k < 15
  let dev = abs(steps[k] - stepmean) / stepmean
  if dev > worst
    let worst = dev
  end
  let k = k + 1
end

let k = 0
while k < 16
  let ua = band[k] * 1e6
  echo band_ua_b$&k = $&ua
  let k = k + 1
end
let stepua = stepmean * 1e6
let worstpct = worst * 100
echo step_ua = $&stepua
echo step_error_pct = $&worstpct
.endc
.end
