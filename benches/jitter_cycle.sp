Kilquad ring noise at one point of its cycle, for the jitter estimate
* model/jitter.py writes jitter_cycle.inc into the run folder: corner, cells, supplies, band,
* vtune, the six stage output voltages at the point (s1 to s6: n1p n1n n2p n2n outp outn) and
* the ring's impulse sensitivity of each of these nodes there (w1 to w6, in s/C).
.include jitter_cycle.inc

vb0 b0 0 {vdd*bit0}
vb1 b1 0 {vdd*bit1}
vb2 b2 0 {vdd*bit2}
vb3 b3 0 {vdd*bit3}
vtune vtune 0 {vt} ac 1

* kq_bias with stand-in loads on the outputs that feed the dividers and buffers
xbias vdd ib_ring ib_qdiv ib_div2 ib_load ib_outi ib_outq ib_c2c iref_cp iref_pre vdd vcc 0 kq_bias
rqdiv ib_qdiv 0 10k
rdiv2 ib_div2 0 10k
rload ib_load 0 10k
routi ib_outi 0 10k
routq ib_outq 0 10k
rc2c ib_c2c 0 10k
rcp iref_cp 0 20k
rpre iref_pre 0 10k
cr_ring ib_ring 0 15f

* The stage outputs are held at the point, and each hold passes its current, weighted by the
* impulse sensitivity of its node, into sum. The noise on sum is then that of the rate of the
* ring's excess delay at this point of the cycle. The holds go through 10 ohm, because with
* ideal holds the operating point fails on a singular internal base node of a switched pair.
xring vtune b0 b1 b2 b3 vdd vdd ib_ring outp outn vdd vcc 0 kq_ring
vhold1 h1 0 {s1}
rhold1 xring.n1p h1 10 noisy=0
vhold2 h2 0 {s2}
rhold2 xring.n1n h2 10 noisy=0
vhold3 h3 0 {s3}
rhold3 xring.n2p h3 10 noisy=0
vhold4 h4 0 {s4}
rhold4 xring.n2n h4 10 noisy=0
vhold5 h5 0 {s5}
rhold5 outp h5 10 noisy=0
vhold6 h6 0 {s6}
rhold6 outn h6 10 noisy=0
fsum1 0 sum vhold1 {w1}
fsum2 0 sum vhold2 {w2}
fsum3 0 sum vhold3 {w3}
fsum4 0 sum vhold4 {w4}
fsum5 0 sum vhold5 {w5}
fsum6 0 sum vhold6 {w6}
rsum sum 0 1 noisy=0

* rshunt as in the ring bench, or 1e7 where the operating point of kq_bias's start-up device
* fails at 1e8; the default sparse solver, since KLU breaks .noise
.options rshunt={rshunt}

.control
set num_threads=1
noise v(sum) vtune dec 4 1e4 1e9 1
setplot noise1
write jitter_cycle.raw
.endc
.end
