Kilquad kq_ring bench, band and vtune sweep loaded by kq_qdiv
* Schematic figures. The band sweep, the start-up runs and the temperature
* runs write their differential outputs to this run folder for ring_post.py.

.param vt=1.2 bit0=0 bit1=0 bit2=0 bit3=0 enlow=0 kick=100u

* supplies, the ring's own pins apart from the bench's
vccr vcc_ring 0 {vcc}
vddr vdd_ring 0 {vdd}
vccb vcc_bench 0 {vcc}
vddb vdd_bench 0 {vdd}

* bits and enable through kit buffers
vb0 a0 0 {vdd*bit0}
vb1 a1 0 {vdd*bit1}
vb2 a2 0 {vdd*bit2}
vb3 a3 0 {vdd*bit3}
ven aen 0 pwl(0 {vdd*(1-enlow)} 200p {vdd*(1-enlow)} 230p {vdd})
xbuf0 b0 a0 vdd_bench 0 sg13g2_buf_1
xbuf1 b1 a1 vdd_bench 0 sg13g2_buf_1
xbuf2 b2 a2 vdd_bench 0 sg13g2_buf_1
xbuf3 b3 a3 vdd_bench 0 sg13g2_buf_1
xbufe en aen vdd_bench 0 sg13g2_buf_1

* control voltage from the loop filter side
vtune vt0 0 {vt}
rtune vt0 vtune 1k

* bias: 100 uA, half PTAT and half constant, until kq_bias replaces it
bbias vcc_bench ibias_src i=100u*(0.5*(temper+273.15)/298.15+0.5)
vsense ibias_src ibias 0
rbias vcc_bench ibias 1meg
bqdiv vcc_bench ibias_q i=100u*(0.5*(temper+273.15)/298.15+0.5)
rqdiv vcc_bench ibias_q 1meg

xring vtune b0 b1 b2 b3 en ibias outp outn vdd_ring vcc_ring 0 kq_ring

* the next stage, its outputs loaded with 20 fF each
xqdiv outp outn ip in qp qn ibias_q vcc_bench 0 kq_qdiv
cip ip 0 20f
cin in 0 20f
cqp qp 0 20f
cqn qn 0 20f

* A noiseless simulation stays at the balanced point of a symmetric ring,
* so a 2 fC pulse into outp starts it as noise would.
ikick 0 outp pulse(0 {kick} 20p 10p 10p 10p 1)

* plain trap broke down after the kick at ff_cold band 0, so it gets a touch of damping
.options method=trap xmu=0.49

.control
set num_threads=1

* band and vtune sweep
* Each window is sized from the last frequency met, which only rises with vtune:
* 0.3 ns of settling after the kick, then at least 9 cycles with steps of a 50th of a cycle.
setplot const
let flast = 2.0e9
let fstart = 2.0e9
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b = $band
  let bit3v = floor(b/8)
  let bit2v = floor((b - 8*bit3v)/4)
  let bit1v = floor((b - 8*bit3v - 4*bit2v)/2)
  let bit0v = b - 8*bit3v - 4*bit2v - 2*bit1v
  let flast = fstart
  foreach vtv 0.6 0.8 1.0 1.2 1.4 1.6 1.8
    alterparam bit0 = $&bit0v
    alterparam bit1 = $&bit1v
    alterparam bit2 = $&bit2v
    alterparam bit3 = $&bit3v
    alterparam vt = $vtv
    reset
    let tstop = 0.3e-9 + 9.6/(0.92*flast)
    let tmax = 1/(50*1.2*flast)
    if tmax > 6e-12
      let tmax = 6e-12
    end
    set tstopv = "$&tstop"
    set tmaxv = "$&tmax"
    tran 1p $tstopv 0.3n $tmaxv
    let vd = v(outp) - v(outn)
    wrdata ring_b{$band}_v{$vtv}.txt vd i(vccr) i(vddr) i(vsense) v(vcc_ring) v(vdd_ring) v(outp)
    unset fnew
    meas tran tfirst when vd=0 rise=1
    meas tran tlast when vd=0 rise=7
    let fmeas = 6/(tlast - tfirst)
    set fnew = "$&fmeas"
    destroy all
    setplot const
    * a failed measure leaves the window as it was
    if $?fnew
      if $fnew > 0.9*flast
        let flast = $fnew
      end
    end
    * a band's first window follows the slowest 0.6 V run so far, so bands out of order still get 9 cycles
    if $vtv = 0.6
      if b = 0
        let fstart = flast
      end
      if flast < fstart
        let fstart = flast
      end
    end
  end
end

* start-up from en rising, no kick
alterparam kick = 0
alterparam enlow = 1
foreach case 0 15
  let b = $case
  let bit3v = floor(b/8)
  let bit2v = floor((b - 8*bit3v)/4)
  let bit1v = floor((b - 8*bit3v - 4*bit2v)/2)
  let bit0v = b - 8*bit3v - 4*bit2v - 2*bit1v
  alterparam bit0 = $&bit0v
  alterparam bit1 = $&bit1v
  alterparam bit2 = $&bit2v
  alterparam bit3 = $&bit3v
  if $case = 0
    alterparam vt = 0.6
  else
    alterparam vt = 1.8
  end
  reset
  tran 1p 5n 0 5p
  let vd = v(outp) - v(outn)
  wrdata startup_b{$case}.txt vd v(en) i(vsense) v(vcc_ring)
  destroy all
end
alterparam kick = 100u
alterparam enlow = 0

* temperature runs: pick the 4.0 GHz band at 1.2 V at one end, then find its
* 4.0 GHz vtune at both ends (ring_post.py interpolates over 0.6, 1.2 and 1.8 V)
foreach pick -40 125
  if $pick = -40
    set other = 125
  else
    set other = -40
  end
  setplot const
  let b = 8
  let lastb = -1
  let tried = 0
  let best = 8
  let bestdiff = 1e12
  while tried < 6
    let bit3v = floor(b/8)
    let bit2v = floor((b - 8*bit3v)/4)
    let bit1v = floor((b - 8*bit3v - 4*bit2v)/2)
    let bit0v = b - 8*bit3v - 4*bit2v - 2*bit1v
    alterparam bit0 = $&bit0v
    alterparam bit1 = $&bit1v
    alterparam bit2 = $&bit2v
    alterparam bit3 = $&bit3v
    alterparam vt = 1.2
    reset
    option temp = $pick
    tran 1p 3.6n 0.3n 5p
    let vd = v(outp) - v(outn)
    set bname = "$&b"
    wrdata temp_pick{$pick}_run{$pick}_b{$bname}_v1.2.txt vd i(vccr) i(vddr) i(vsense) v(vcc_ring) v(vdd_ring) v(outp)
    unset fnew
    meas tran tfirst when vd=0 rise=1
    meas tran tlast when vd=0 rise=7
    let fmeas = 6/(tlast - tfirst)
    set fnew = "$&fmeas"
    destroy all
    setplot const
    let tried = tried + 1
    if $?fnew
    else
      break
    end
    let fnow = $fnew
    let diff = abs(fnow - 4e9)
    if diff < bestdiff
      let bestdiff = diff
      let best = b
    end
    * one band a try toward 4.0 GHz, until the next band was already run
    if fnow < 4e9
      let nextb = b + 1
    else
      let nextb = b - 1
    end
    if nextb > 15
      break
    end
    if nextb < 0
      break
    end
    if nextb = lastb
      break
    end
    let lastb = b
    let b = nextb
  end

  let bit3v = floor(best/8)
  let bit2v = floor((best - 8*bit3v)/4)
  let bit1v = floor((best - 8*bit3v - 4*bit2v)/2)
  let bit0v = best - 8*bit3v - 4*bit2v - 2*bit1v
  set bname = "$&best"
  foreach tc $pick $other
    foreach vtv 0.6 1.2 1.8
      set skip = 0
      if $tc = $pick
        if $vtv = 1.2
          set skip = 1
        end
      end
      if $skip = 0
      alterparam bit0 = $&bit0v
      alterparam bit1 = $&bit1v
      alterparam bit2 = $&bit2v
      alterparam bit3 = $&bit3v
      alterparam vt = $vtv
      reset
      option temp = $tc
      tran 1p 3.6n 0.3n 5p
      let vd = v(outp) - v(outn)
      wrdata temp_pick{$pick}_run{$tc}_b{$bname}_v{$vtv}.txt vd i(vccr) i(vddr) i(vsense) v(vcc_ring) v(vdd_ring) v(outp)
      destroy all
      setplot const
      end
    end
  end
end
.endc
.end
