Kilquad divider speed bench: ring top, then kq_div2, kq_cml2cmos and kq_tspc_div stepped in frequency

* The ring runs first at band 15 and 1.8 V to give this corner's f_top. kq_qdiv halves the ring,
* so in the loop kq_div2 sees at most f_top/2, and kq_cml2cmos and kq_tspc_div at most f_top/4.
* Each step k then runs kq_div2 at scale[k] x 1.1 x f_top/2 and kq_tspc_div at half that.
* dividers_post.py judges every step from the files written here.
*
* part selects the circuit (0 ring, 1 kq_div2 and kq_cml2cmos, 2 kq_tspc_div), so that no run
* carries the devices of another. alterparam and reset rebuild the netlist with the new part.

.param part=0
.param fdiv=1e9
.param ftspc=1e9
.param tedge=25p

* Loose time steps lose the npn13G2 solution at a switching edge, so the bipolar parts run
* with tight reltol and trtol and at most 4 ps a step. The TSPC dynamic nodes float at the
* operating point, and rshunt on the divider runs lets it converge.
.options method=trap reltol=1e-4 trtol=1

* supplies
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vbuf vddb 0 {vdd}

* Stand-in for the kq_outbuf input: Nx=2 pair, 3 mA resistor tail, 120 ohm loads on the output route
.subckt outbuf_input inp inn vcc vss
XQ1 outn inp tail vss npn13G2 Nx=2
XQ2 outp inn tail vss npn13G2 Nx=2
XR1 vcc outp vss rppd w=4e-6 l=1.3e-6 b=0
XR2 vcc outn vss rppd w=4e-6 l=1.3e-6 b=0
C1 outp vss 100f
C2 outn vss 100f
XRt tail vss vss rppd w=4e-6 l=6.4e-6 b=0
.ends

.if (part == 0)

* PTAT plus constant bias into each consumer pin, 1 Mohm output resistance
Bib_ring 0 ib_ring I=100u*(0.5*(temper+273.15)/298.15+0.5)
Rib_ring ib_ring 0 1meg
Bib_qdiv 0 ib_qdiv I=100u*(0.5*(temper+273.15)/298.15+0.5)
Rib_qdiv ib_qdiv 0 1meg
Bib_idiv 0 ib_idiv I=100u*(0.5*(temper+273.15)/298.15+0.5)
Rib_idiv ib_idiv 0 1meg
Bib_qload 0 ib_qload I=100u*(0.5*(temper+273.15)/298.15+0.5)
Rib_qload ib_qload 0 1meg

* ring at band 15 and vtune 1.8 V, control bits through kit buffers
Vbits bits_in 0 {vdd}
Xb0 b0 bits_in vddb 0 sg13g2_buf_1
Xb1 b1 bits_in vddb 0 sg13g2_buf_1
Xb2 b2 bits_in vddb 0 sg13g2_buf_1
Xb3 b3 bits_in vddb 0 sg13g2_buf_1
Xen en bits_in vddb 0 sg13g2_buf_1
Vtune vtune_src 0 1.8
Rtune vtune_src vtune 1k
Xring vtune b0 b1 b2 b3 en ib_ring ring_p ring_n vdd vcc 0 kq_ring
Cring_p ring_p 0 20f
Cring_n ring_n 0 20f

* A 5 fC kick into one ring output starts it from the balanced point, as noise would.
Ikick 0 ring_p pulse(0 50u 50p 20p 20p 80p 1)

* kq_qdiv on the ring, with its loads from the loop
Xqdiv ring_p ring_n ip in qp qn ib_qdiv vcc 0 kq_qdiv
Xbuf_i ip in vcc 0 outbuf_input
Xdiv2_i ip in idp idn ib_idiv vcc 0 kq_div2
Cidp idp 0 10f
Cidn idn 0 10f
Cip ip 0 20f
Cin in 0 20f
Xbuf_q qp qn vcc 0 outbuf_input
Xload_q qp qn ib_qload vcc 0 kq_div2_load
Cqp qp 0 20f
Cqn qn 0 20f

.elseif (part == 1)

Bib_div2 0 ib_div2 I=100u*(0.5*(temper+273.15)/298.15+0.5)
Rib_div2 ib_div2 0 1meg
Bib_c2c 0 ib_c2c I=100u*(0.5*(temper+273.15)/298.15+0.5)
Rib_c2c ib_c2c 0 1meg

* kq_div2 driver: a CML stage with kq_qdiv's 220 ohm loads and 1.6 mA (resistor tail), plus the
* other I loads. The sine starts at its peak to give the operating point a defined state.
Vdp drv_p 0 dc {vcc-0.3} sin({vcc-0.3} 0.12 {fdiv} 0 0 90)
Vdn drv_n 0 dc {vcc-0.3} sin({vcc-0.3} 0.12 {fdiv} 0 0 270)
XQd1 dvn drv_p drv_tail 0 npn13G2 Nx=2
XQd2 dvp drv_n drv_tail 0 npn13G2 Nx=2
XRd1 vcc dvp 0 rppd w=2e-6 l=1.427e-6 b=0
XRd2 vcc dvn 0 rppd w=2e-6 l=1.427e-6 b=0
XRdt drv_tail 0 0 rppd w=2e-6 l=6.3e-6 b=0
Xbuf_d dvp dvn vcc 0 outbuf_input
Cdvp dvp 0 20f
Cdvn dvn 0 20f

* kq_div2 into kq_cml2cmos, loaded by kq_tspc_div at divide by 8 through 50 um of route
Xdiv2 dvp dvn d2p d2n ib_div2 vcc 0 kq_div2
Cd2p d2p 0 20f
Cd2n d2n 0 20f
Xc2c d2p d2n ib_c2c c2c_out vdd vcc 0 kq_cml2cmos
Cc2c_out c2c_out 0 5f
Vsel sel_in 0 {vdd}
Xsel sel_hi sel_in vddb 0 sg13g2_buf_1
Xtspc_c2c c2c_out 0 sel_hi c2c_fb vdd 0 kq_tspc_div
Cc2c_fb c2c_fb 0 10f

.else

* kq_tspc_div from kit buffers: s1 s0 = 10 divides by 8, 00 by 6
Vsel sel_in 0 {vdd}
Xsel sel_hi sel_in vddb 0 sg13g2_buf_1
Vtspc tspc_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/ftspc-tedge} {1/ftspc})
Xtin8 tin8 tspc_src vddb 0 sg13g2_buf_2
Xtin6 tin6 tspc_src vddb 0 sg13g2_buf_2
Ctin8 tin8 0 5f
Ctin6 tin6 0 5f
Xtspc8 tin8 0 sel_hi t8_out vdd 0 kq_tspc_div
Xtspc6 tin6 0 0 t6_out vdd 0 kq_tspc_div

* kq_tspc_div loads: 100 um of route and a kit inverter standing in for the kq_pfd flip-flop
* clock pin, because kq_pfd with its reference held low stops the operating point
Ct8_out t8_out 0 10f
Ct6_out t6_out 0 10f
Xfb8 fb8 t8_out vddb 0 sg13g2_inv_1
Xfb6 fb6 t6_out vddb 0 sg13g2_inv_1

.endif

.control
set num_threads=1

compose scale values 0.7 1.0 1.2 1.4 1.7 2.0
let nsteps = length(scale)
let k = 0

* ring top frequency
tran 0.5p 5n 0 2p
wrdata ring.dat v(ring_p)-v(ring_n) v(ip)-v(in)
let t_ring1 = -1
let t_ring2 = -1
meas tran t_ring1 when v(ring_p)=v(ring_n) rise=1 td=2.5n
meas tran t_ring2 when v(ring_p)=v(ring_n) rise=11 td=2.5n
if (t_ring1 < 0) | (t_ring2 < 0)
  echo "dividers: the ring does not oscillate"
  quit 1
end
let f_top = 10/(t_ring2 - t_ring1)
set ftop = "$&f_top"
destroy all

* kq_div2 and kq_cml2cmos, 16 input cycles a step
alterparam part = 1
while k < nsteps
  let f_step = scale[k]*1.1*$ftop/2
  let t_max = 1/(40*f_step)
  if t_max > 4e-12
    let t_max = 4e-12
  end
  let t_stop = 16/f_step
  alterparam fdiv = $&f_step
  reset
  option rshunt=1e9
  tran 0.5p $&t_stop 0 $&t_max
  set data = "div2_step{$&k}.dat"
  wrdata $data v(dvp)-v(dvn) v(d2p)-v(d2n) v(c2c_out)
  destroy all
  let k = k + 1
end

* kq_tspc_div, 36 input cycles a step, at the default tolerances, which halve its run time
alterparam part = 2
let k = 0
while k < nsteps
  let f_step = scale[k]*1.1*$ftop/4
  let t_max = 1/(20*f_step)
  let t_stop = 36/f_step
  alterparam ftspc = $&f_step
  reset
  option reltol=1e-3 trtol=7 rshunt=1e9
  tran 0.5p $&t_stop 0 $&t_max
  set data = "tspc_step{$&k}.dat"
  wrdata $data v(tin8) v(tin6) v(t8_out) v(t6_out)
  destroy all
  let k = k + 1
end
.endc
.end
