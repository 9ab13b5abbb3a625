Kilquad divider speed bench: ring top, then kq_div2, kq_cml2cmos and kq_tspc_div stepped in frequency

* part selects the circuit of a run (0 ring, 1 kq_qdiv to kq_tspc_div, 2 kq_tspc_div alone), and
* alterparam and reset rebuild the netlist for it.
.param part=0
.param fclock=4e9
.param ftspc=1e9
.param tedge=25p
.csparam vlogic={vdd}

* Loose time steps lose the npn13G2 solution at a switching edge, so the bipolar parts run
* with tight reltol and trtol and at most 4 ps a step. The TSPC dynamic nodes and the open
* bias outputs float at the operating point, and rshunt lets it converge.
.options method=trap reltol=1e-4 trtol=1 rshunt=1e9

* supplies
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vbuf vddb 0 {vdd}
Vsampler vcc_sampler 0 {vcc}

* kq_tspc_div output into the fb input of kq_pfd, its reference input held low
.subckt fb_load fb vdd vss
Cfb fb vss 6f
Xpfd vss fb up dn vdd vss kq_pfd
.ends

* bias pin of a block that is not in the run: diode-connected npn with rppd degeneration
.subckt bias_pin p vss
XQ p p e vss npn13G2 Nx=1
XR e vss vss rppd w=1e-6 l=8e-6 b=0
.ends

.if (part < 2)

* bias, enable through a kit buffer; iref_cp and iref_pre feed nothing in this bench
Ven en_in 0 {vdd}
Xen en en_in vddb 0 sg13g2_buf_1
Xbias en ib_ring ib_qdiv ib_div2 ib_load ib_outi ib_outq ib_c2c iref_cp iref_pre vdd vcc 0 kq_bias
Cb1 ib_ring 0 15f
Cb2 ib_qdiv 0 12f
Cb3 ib_div2 0 12f
Cb4 ib_load 0 12f
Cb5 ib_outi 0 15f
Cb6 ib_outq 0 15f
Cb7 ib_c2c 0 12f
Cb8 iref_cp 0 10f
Cb9 iref_pre 0 10f

* kq_qdiv with the loop's loads, route loads as in kq_pll
Cckp ckp 0 4f
Cckn ckn 0 4f
Xqdiv ckp ckn ip in qp qn ib_qdiv vcc 0 kq_qdiv
Cip ip 0 8f
Cin in 0 8f
Cqp qp 0 8f
Cqn qn 0 8f

* output buffers, each on 100 fF of wire and a sampler input. The sampler belongs to the
* receiver, so it takes 100 uA from its own supply, as in the loop bench.
Xbuf_i ip in outip outin ib_outi vcc 0 kq_outbuf
Xbuf_q qp qn outqp outqn ib_outq vcc 0 kq_outbuf
Cwip outip 0 100f
Cwin outin 0 100f
Cwqp outqp 0 100f
Cwqn outqn 0 100f
Isampler_i vcc_sampler ib_sampler_i 100u
Rsampler_i vcc_sampler ib_sampler_i 1meg
Xsampler_i outip outin ib_sampler_i vcc_sampler 0 kq_sampler_in
Isampler_q vcc_sampler ib_sampler_q 100u
Rsampler_q vcc_sampler ib_sampler_q 1meg
Xsampler_q outqp outqn ib_sampler_q vcc_sampler 0 kq_sampler_in

* feedback chain on I at divide by 8, replica load on Q. kq_pfd is left off the divider output
* here to save a fifth of the run time; kq_tspc_div is judged in part 2, where it drives kq_pfd.
Xdiv2 ip in d2p d2n ib_div2 vcc 0 kq_div2
Xload qp qn ib_load vcc 0 kq_div2_load
Cd2p d2p 0 5f
Cd2n d2n 0 5f
Xc2c d2p d2n ib_c2c fbclk vdd vcc 0 kq_cml2cmos
Cfbclk fbclk 0 4f
Vsel sel_in 0 {vdd}
Xsel sel_hi sel_in vddb 0 sg13g2_buf_1
Xtspc fbclk 0 sel_hi fb vdd 0 kq_tspc_div
Cfb fb 0 6f

.endif

.if (part == 0)

* ring at band 15 and vtune 1.8 V, control bits through kit buffers
Vbits bits_in 0 {vdd}
Xb0 b0 bits_in vddb 0 sg13g2_buf_1
Xb1 b1 bits_in vddb 0 sg13g2_buf_1
Xb2 b2 bits_in vddb 0 sg13g2_buf_1
Xb3 b3 bits_in vddb 0 sg13g2_buf_1
Vtune vtune_src 0 1.8
Rtune vtune_src vtune 1k
Xring vtune b0 b1 b2 b3 en en ib_ring ckp ckn vdd vcc 0 kq_ring

* A 5 fC kick into one ring output starts it from the balanced point, as noise would.
Ikick 0 ckp pulse(0 50u 50p 20p 20p 80p 1)

.elseif (part == 1)

* the ring's bias pin
Xring_pin ib_ring 0 bias_pin

* A CML stage stands in for the ring, which cannot run past its own top: 220 ohm loads and a
* 1.6 mA resistor tail give the ring's swing. A clock that starts off balance stops the
* transient operating point in the bias start-up, so the sine starts at its mid point and a
* 2 fC kick into ip picks the latch state.
Vdp drv_p 0 dc {vcc-0.3} sin({vcc-0.3} 0.12 {fclock} 0 0 0)
Vdn drv_n 0 dc {vcc-0.3} sin({vcc-0.3} 0.12 {fclock} 0 0 180)
Ikick_i 0 ip pulse(0 50u 20p 20p 20p 20p 1)
XQd1 ckn drv_p drv_tail 0 npn13G2 Nx=2
XQd2 ckp drv_n drv_tail 0 npn13G2 Nx=2
XRd1 vcc ckp 0 rppd w=2e-6 l=1.427e-6 b=0
XRd2 vcc ckn 0 rppd w=2e-6 l=1.427e-6 b=0
XRdt drv_tail 0 0 rppd w=2e-6 l=6.3e-6 b=0

.else

* kq_tspc_div from kit buffers (sg13g2_buf_2), a stand-in for the kq_cml2cmos output inverter.
* s1 s0 = 10 divides by 8, 00 by 6.
Vsel sel_in 0 {vdd}
Xsel sel_hi sel_in vddb 0 sg13g2_buf_1
Vtspc tspc_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/ftspc-tedge} {1/ftspc})
Xtin8 tin8 tspc_src vddb 0 sg13g2_buf_2
Xtin6 tin6 tspc_src vddb 0 sg13g2_buf_2
Ctin8 tin8 0 4f
Ctin6 tin6 0 4f
Xtspc8 tin8 0 sel_hi t8_out vdd 0 kq_tspc_div
Xtspc6 tin6 0 0 t6_out vdd 0 kq_tspc_div
Xfb8 t8_out vdd 0 fb_load
Xfb6 t6_out vdd 0 fb_load

.endif

.control
set num_threads=1

compose chain values 1.0 1.4 2.0 2.8
compose tspc values 1.0 1.4 1.7 2.0 2.4 2.8
let half = vlogic/2
set vhalf = "$&half"

* ring top frequency
tran 0.5p 4.5n 0 2p
wrdata ring.dat v(ckp)-v(ckn) v(ip)-v(in)
let t_ring1 = -1
let t_ring2 = -1
meas tran t_ring1 when v(ckp)=v(ckn) rise=1 td=2n
meas tran t_ring2 when v(ckp)=v(ckn) rise=9 td=2n
if (t_ring1 < 0) | (t_ring2 < 0)
  echo "dividers: the ring does not oscillate"
  quit 1
end
let f_top = 8/(t_ring2 - t_ring1)
set ftop = "$&f_top"
destroy all

* kq_qdiv, kq_div2 and kq_cml2cmos at chain[k] x 1.1 x f_top into kq_qdiv, 24 clock cycles a
* step. The sweep stops after a step whose I edges are plainly too few or too many, and the number of
* steps run goes to a file, so that dividers_post.py can still fail on a missing step.
alterparam part = 1
let k = 0
let going = 1
while (k < length(chain)) & (going = 1)
  let f_step = chain[k]*1.1*$ftop
  let t_max = 1/(40*f_step)
  if t_max > 4e-12
    let t_max = 4e-12
  end
  let t_stop = 24/f_step
  let t_judge = t_stop/4
  alterparam fclock = $&f_step
  reset
  tran 0.5p $&t_stop 0 $&t_max
  set data = "div2_step{$&k}.dat"
  wrdata $data v(ckp)-v(ckn) v(ip)-v(in) v(d2p)-v(d2n) v(fbclk)
  let i_low = -1
  let i_high = -1
  meas tran i_low when v(ip)=v(in) rise=8 td=$&t_judge
  meas tran i_high when v(ip)=v(in) rise=11 td=$&t_judge
  set stop_here = 0
  if (i_low < 0) | (i_high > 0)
    set stop_here = 1
  end
  destroy all
  if $stop_here = 1
    let going = 0
  end
  let k = k + 1
end
echo "$&k" > div2_steps.txt

* kq_tspc_div at tspc[k] x 1.1 x f_top/4, 36 input cycles a step, at the default tolerances,
* which halve its run time
alterparam part = 2
let k = 0
let going = 1
while (k < length(tspc)) & (going = 1)
  let f_step = tspc[k]*1.1*$ftop/4
  let t_max = 1/(20*f_step)
  let t_stop = 36/f_step
  let t_judge = t_stop/4
  alterparam ftspc = $&f_step
  reset
  option reltol=1e-3 trtol=7
  tran 0.5p $&t_stop 0 $&t_max
  set data = "tspc_step{$&k}.dat"
  wrdata $data v(tin8) v(tin6) v(t8_out) v(t6_out)
  let low8 = -1
  let high8 = -1
  let low6 = -1
  let high6 = -1
  meas tran low8 when v(t8_out)=$vhalf rise=2 td=$&t_judge
  meas tran high8 when v(t8_out)=$vhalf rise=5 td=$&t_judge
  meas tran low6 when v(t6_out)=$vhalf rise=3 td=$&t_judge
  meas tran high6 when v(t6_out)=$vhalf rise=7 td=$&t_judge
  set stop_here = 0
  if (low8 < 0) | (high8 > 0) | (low6 < 0) | (high6 > 0)
    set stop_here = 1
  end
  destroy all
  if $stop_here = 1
    let going = 0
  end
  let k = k + 1
end
echo "$&k" > tspc_steps.txt
.endc
.end
