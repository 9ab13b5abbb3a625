Kilquad bias block bench: output currents, temperature law, output resistance, start-up and power

.options method=trap

* supplies from zero, vcc ramped over 1 us
vvdd vdd 0 dc {vdd} pwl(0 0 0.2u {vdd})
vbuf vddb 0 dc {vdd} pwl(0 0 0.2u {vdd})
vvcc vcc 0 dc {vcc} pwl(0 0 1u {vcc})

* enable through a kit buffer: on from the start, off from 3 to 4 us
ven eni 0 dc {vdd} pwl(0 0 0.2u {vdd} 3u {vdd} 3.0001u 0 4u 0 4.0001u {vdd})
xen en eni vddb 0 sg13g2_buf_1

xbias en ib1 ib2 ib3 ib4 ib5 ib6 ib7 icp ipre vdd vcc 0 kq_bias

* stand-ins for the consumers' input mirrors: diode-connected npn13G2 with rppd degeneration
.subckt tail_load p vss
xq p p e vss npn13G2 Nx=1
xr e vss vss rppd w=1e-6 l=8e-6 b=0
.ends
v1 ib1 p1 0
v2 ib2 p2 0
v3 ib3 p3 0
v4 ib4 p4 0
v5 ib5 p5 0
v6 ib6 p6 0
vcp icp pcp 0
vpre ipre ppre 0
xl1 p1 0 tail_load
xl2 p2 0 tail_load
xl3 p3 0 tail_load
xl4 p4 0 tail_load
xl5 p5 0 tail_load
xl6 p6 0 tail_load
xlcp pcp 0 tail_load
xlpre ppre 0 tail_load

* ib_c2c held by a source for the output resistance sweep
v7 ib7 0 1.0

.control
set num_threads=1
tran 1n 6u 0 2n

* start-up from zero, off state, restart
* The settled current moves from 82 to 128 uA over the corners, so start-up and restart are
* timed to 90 % of the current at 2.9 us, and the restart must come back to that current.
let ion = -1
let tstart = -1
let trestart = -1
let iagain = -1
meas tran ion find i(v1) at=2.9u
let ithr = 0.9 * ion
meas tran tstart when i(v1)=$&ithr rise=1
meas tran ioff find i(v1) at=3.9u
meas tran icc_off find i(vvcc) at=3.9u
meas tran trestart when i(v1)=$&ithr rise=2
meas tran iagain find i(v1) at=5.9u
let ok = 1
if (ion <= 0) | (abs(iagain - ion) > 0.01 * ion)
  let ok = 0
end
if (tstart < 0.1u) | (tstart > 2.5u) | (trestart < 4u) | (trestart > 5u)
  let ok = 0
end
if ok = 0
  echo bias_block: start-up measure failed
  quit 1
end
let startup_ns = tstart * 1e9
let restart_ns = (trestart - 4u) * 1e9
let off_ua = abs(icc_off) * 1e6
let ring_on_ua = ion * 1e6
let ring_again_ua = iagain * 1e6
echo "startup_ns = $&startup_ns"
echo "restart_ns = $&restart_ns"
echo "off_ua = $&off_ua"
echo "ring_on_ua = $&ring_on_ua"
echo "ring_again_ua = $&ring_again_ua"

* values and temperature law, settled supplies
foreach t -40 25 125
  set temp = $t
  op
  let ib_ua = i(v1) * 1e6
  let ib_max_ua = ib_ua
  let ib_min_ua = ib_ua
  foreach source v2 v3 v4 v5 v6 v7
    let other = i($source) * 1e6
    if other > ib_max_ua
      let ib_max_ua = other
    end
    if other < ib_min_ua
      let ib_min_ua = other
    end
  end
  let cp_ua = i(vcp) * 1e6
  let pre_ua = i(vpre) * 1e6
  let law_ua = 100 * (0.5 * ($t + 273.15) / 298.15 + 0.5)
  let power_mw = (abs(i(vvcc)) * v(vcc) + abs(i(vvdd)) * v(vdd)) * 1e3
  let pin_v = v(ib1)
  echo "at $t C:"
  echo "ib_ua = $&ib_ua"
  echo "ib_spread_ua = $&ib_max_ua $&ib_min_ua"
  echo "law_ua = $&law_ua"
  echo "cp_ua = $&cp_ua"
  echo "pre_ua = $&pre_ua"
  echo "pin_v = $&pin_v"
  echo "power_mw = $&power_mw"

  * output resistance over the 0.7 to 1.4 V pin range, from two operating points because a dc sweep
  * started from scratch can land on a false solution of the core
  alter v7 dc = 0.7
  op
  let ilow = i(v7)
  set ilow = "$&ilow"
  alter v7 dc = 1.4
  op
  let ro_mohm = 0.7 / abs($ilow - i(v7)) / 1e6
  echo "ro_mohm = $&ro_mohm"
  alter v7 dc = 1.0
end
.endc

.end
