Kilquad kq_outbuf block bench

.param vcc=2.5 vdd=1.2
.param fghz=2.0
.param fin='fghz*1e9'
.param edge='min(40p, 0.15/fin)'
.param half='0.5/fin-edge'
.options method=trap rshunt=1e9

* supplies, the bias, the sampler and the driver on their own
Vcc vcc 0 {vcc}
Vccb vccb 0 {vcc}
Vccs vccs 0 {vcc}
Vccd vccd 0 {vcc}
Vdd vdd 0 {vdd}

* bias from kq_bias, enable through a kit buffer; Vib senses the buffer's bias pin for its power
Ven en_in 0 {vdd}
Xen en en_in vdd 0 sg13g2_buf_1
Xbias en ib_ring ib_qdiv ib_div2 ib_load ib_src ib_outq ib_c2c iref_cp iref_pre vdd vccb 0 kq_bias
Vib ib_src ib 0
Cb5 ib 0 15f

* The other blocks are not in this bench, so a diode-connected npn with rppd degeneration
* stands in for each of their bias pins.
.subckt bias_pin p vss
XQ p p e vss npn13G2 Nx=1
XR e vss vss rppd w=1e-6 l=8e-6 b=0
.ends
Xpin1 ib_ring 0 bias_pin
Xpin2 ib_qdiv 0 bias_pin
Xpin3 ib_div2 0 bias_pin
Xpin4 ib_load 0 bias_pin
Xpin6 ib_outq 0 bias_pin
Xpin7 ib_c2c 0 bias_pin

* The sampler belongs to the receiver and takes 100 uA from its own supply, as in the loop bench.
Ibs vccs ibs 100u
Rbs vccs ibs 1meg

* driver, a stand-in for a kq_qdiv latch output: 2 mA through a resistor tail and 175 ohm loads
* Its 30 fF a side stands for the latch's own pair and the next latch's input.
Vdp dp 0 dc {vcc-0.8} ac 0.5 pulse({vcc-1.0} {vcc-0.6} 0 {edge} {edge} {half} {1/fin})
Vdn dn 0 dc {vcc-0.8} ac 0.5 180 pulse({vcc-0.6} {vcc-1.0} 0 {edge} {edge} {half} {1/fin})
XQD1 ind dp dt 0 npn13G2 Nx=2
XQD2 ipd dn dt 0 npn13G2 Nx=2
XRDT dt 0 0 rppd w=2e-6 l=3.8e-6 b=0
XRD1 vccd ipd 0 rppd w=2e-6 l=1.08e-6 b=0
XRD2 vccd ind 0 rppd w=2e-6 l=1.08e-6 b=0
Cdp ipd 0 30f
Cdn ind 0 30f

* input current sense
Vsp ipd inp 0
Vsn ind inn 0

* device under test and its load
Xbuf inp inn outp outn ib vcc 0 kq_outbuf
Cwp outp 0 100f
Cwn outn 0 100f
Xsampler outp outn ibs vccs 0 kq_sampler_in

.control
set num_threads=1
set failed = 0

* input capacitance at the balanced point
op
ac lin 1 2e9 2e9
let cin_ff = imag(i(vsp)/v(inp))/(2*pi*2e9)*1e15
set cin_ff = $&cin_ff

* waveforms at 2.0 GHz
tran 0.5p 6n 0 1p
let supply = v(vcc)[0]
let vd = v(outp)-v(outn)
let vi = v(inp)-v(inn)
let tstart = 4n
let tstop = 6n

let outmax = -1e30
let outmin = -1e30
let vdmax = -1e30
let vdmin = -1e30
let inmax = -1e30
meas tran outmax max v(outp) from=$&tstart to=$&tstop
meas tran outmin min v(outp) from=$&tstart to=$&tstop
meas tran vdmax max vd from=$&tstart to=$&tstop
meas tran vdmin min vd from=$&tstart to=$&tstop
meas tran inmax max v(inp) from=$&tstart to=$&tstop
let missing = (outmax lt -1e29) + (outmin lt -1e29) + (vdmax lt -1e29) + (vdmin lt -1e29) + (inmax lt -1e29)
let total = $failed + missing
set failed = $&total
let swing_mv = (outmax-outmin)*1e3
let top_mv = (supply-outmax)*1e3
let cm_drop_mv = (supply-(outmax+outmin)/2)*1e3
let input_top_mv = (supply-inmax)*1e3
let amp = (vdmax-vdmin)/2
let low = -0.6*amp
let high = 0.6*amp

* edges, delay and duty over one cycle
let tin = -1e30
let tout = -1e30
let tinf = -1e30
let toutf = -1e30
let toutr2 = -1e30
let t20 = -1e30
let t80 = -1e30
let t80f = -1e30
let t20f = -1e30
meas tran tin when vi=0 rise=1 td=$&tstart
meas tran tout when vd=0 rise=1 td=$&tin
meas tran tinf when vi=0 fall=1 td=$&tin
meas tran toutf when vd=0 fall=1 td=$&tout
meas tran toutr2 when vd=0 rise=1 td=$&toutf
meas tran t20 when vd=$&low rise=1 td=$&tin
meas tran t80 when vd=$&high rise=1 td=$&t20
meas tran t80f when vd=$&high fall=1 td=$&t80
meas tran t20f when vd=$&low fall=1 td=$&t80f
let missing = (tin lt -1e29) + (tout lt -1e29) + (tinf lt -1e29) + (toutf lt -1e29) + (toutr2 lt -1e29)
let missing = missing + (t20 lt -1e29) + (t80 lt -1e29) + (t80f lt -1e29) + (t20f lt -1e29)
let total = $failed + missing
set failed = $&total
let delay_rise_ps = (tout-tin)*1e12
let delay_fall_ps = (toutf-tinf)*1e12
let delay_ps = (delay_rise_ps+delay_fall_ps)/2
let rise_ps = (t80-t20)*1e12
let fall_ps = (t20f-t80f)*1e12
let duty_pct = 100*(toutf-tout)/(toutr2-tout)

* power over whole cycles
let icc = -1e30
let iccs = -1e30
let pin = -1e30
let pin_power = v(ib)*i(vib)
meas tran icc avg i(vcc) from=$&tstart to=$&tstop
meas tran iccs avg i(vccs) from=$&tstart to=$&tstop
meas tran pin avg pin_power from=$&tstart to=$&tstop
let total = $failed + (icc lt -1e29) + (iccs lt -1e29) + (pin lt -1e29)
set failed = $&total
let power_mw = (-icc*supply + pin)*1e3
let sampler_ma = -iccs*1e3

echo "swing_mv = $&swing_mv"
echo "top_mv = $&top_mv"
echo "cm_drop_mv = $&cm_drop_mv"
echo "input_top_mv = $&input_top_mv"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_ps = $&delay_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "duty_pct = $&duty_pct"
echo "cin_ff = $cin_ff"
echo "power_mw = $&power_mw"
echo "sampler_ma = $&sampler_ma"

* highest input frequency with 200 mV or more a side, in bounded steps
set fmax_ghz = 0
set misses = 0
foreach fghz 2 4 6 8 10 12 14 16 20
  if $misses eq 0
    alterparam fghz = $fghz
    reset
    let tend = 2n + 6/($fghz*1e9)
    set tend_s = "$&tend"
    tran 0.1p $tend_s 0 1p
    let fnow = $fghz*1e9
    let tend = $tend_s
    let worst = 1e30
    let cycle = 0
    while cycle lt 4
      let ta = tend - (cycle+1)/fnow
      let tb = ta + 1/fnow
      let hi = -1e30
      let lo = -1e30
      meas tran hi max v(outp) from=$&ta to=$&tb
      meas tran lo min v(outp) from=$&ta to=$&tb
      let total = $failed + (hi lt -1e29) + (lo lt -1e29)
      set failed = $&total
      if hi - lo lt worst
        let worst = hi - lo
      end
      let cycle = cycle + 1
    end
    if worst ge 0.2
      set fmax_ghz = $fghz
    else
      set misses = 1
    end
  end
end
if $fmax_ghz eq 20
  echo "note: every step passed, so fmax_ghz is a lower bound"
end
echo "fmax_ghz = $fmax_ghz"
echo "failed_measures = $failed"
if $failed > 0
  echo "outbuf_block: $failed measures failed"
  quit 1
end
.endc

.end
