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

* band bits through kit buffers
.param bit0=0 bit1=0 bit2=0 bit3=0
vb0 a0 0 {vdd*bit0}
vb1 a1 0 {vdd*bit1}
vb2 a2 0 {vdd*bit2}
vb3 a3 0 {vdd*bit3}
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

* The band current is the sum of the DAC's collector currents into bs. A code
* that fails its operating point leaves no value, and the check below stops the run.
let band = vector(16)
let done = vector(16) * 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c = $code
  let bit3v = floor(c/8)
  let bit2v = floor((c - 8*bit3v)/4)
  let bit1v = floor((c - 8*bit3v - 4*bit2v)/2)
  let bit0v = c - 8*bit3v - 4*bit2v - 2*bit1v
  alterparam bit0 = $&bit0v
  alterparam bit1 = $&bit1v
  alterparam bit2 = $&bit2v
  alterparam bit3 = $&bit3v
  reset
  op
  let total = @q.xring.xqr0.qnpn13g2[ic] + @q.xring.xqr1.qnpn13g2[ic] + @q.xring.xqr2.qnpn13g2[ic]
  let total = total + @q.xring.xqr3.qnpn13g2[ic] + @q.xring.xqr4.qnpn13g2[ic]
  let total = total + @q.xring.xqr4b.qnpn13g2[ic]
  let const.band[c] = total
  let const.done[c] = 1
  setplot const
  destroy all
end

if mean(done) < 1
  echo band_dac: a code has no operating point
  quit 1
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
