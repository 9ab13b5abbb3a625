Kilquad kq_cml2cmos block bench

.param vcc=2.5 vdd=1.2
.param fghz=1.0
.param fin='fghz*1e9'
.param edge='min(40p, 0.15/fin)'
.param half='0.5/fin-edge'
.options method=trap rshunt=1e9

* supplies, the bias, the load and the driver on their own
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vccd vccd 0 {vcc}
Vccb vccb 0 {vcc}

* bias from kq_bias, enable through a kit buffer; Vib senses the converter's bias pin
Ven en_in 0 {vdd}
Xen en en_in vddl 0 sg13g2_buf_1
Xbias en ib_ring ib_qdiv ib_div2 ib_load ib_outi ib_outq ib_src iref_cp iref_pre vddl vccb 0 kq_bias
Vib ib_src ib 0
Cb7 ib 0 12f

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
Xpin5 ib_outi 0 bias_pin
Xpin6 ib_outq 0 bias_pin

* driver, a stand-in for a kq_div2 latch output: 1.5 mA through a resistor tail
Vdp dp 0 pulse({vcc-1.0} {vcc-0.6} 0 {edge} {edge} {half} {1/fin})
Vdn dn 0 pulse({vcc-0.6} {vcc-1.0} 0 {edge} {edge} {half} {1/fin})
XQD1 inn dp dt 0 npn13G2 Nx=1
XQD2 inp dn dt 0 npn13G2 Nx=1
XRDT dt 0 0 rppd w=2e-6 l=5.1e-6 b=0
XRD1 vccd inn 0 rppd w=1e-6 l=0.63e-6 b=0
XRD2 vccd inp 0 rppd w=1e-6 l=0.63e-6 b=0
Cdp inp 0 20f
Cdn inn 0 20f

* device under test, loaded by kq_tspc_div at divide by 8 on its own supply
Xconv inp inn ib out vdd vcc 0 kq_cml2cmos
Cwire out 0 4f
Xsel sel_hi vddl vddl 0 sg13g2_buf_1
Xtspc out 0 sel_hi fb vddl 0 kq_tspc_div
Cfb fb 0 6f

.control
set num_threads=1
set failed = 0

* waveforms at 1.0 GHz
tran 1p 30n 0 2p
let supply = v(vcc)[0]
let low_supply = v(vdd)[0]
let mid = low_supply/2
let vi = v(inp)-v(inn)
let tstart = 20n

* duty and delay over four cycles
let dutysum = 0
let delaysum = 0
let cycle = 0
while cycle lt 4
  let tin = -1e30
  let tr = -1e30
  let tf = -1e30
  let tr2 = -1e30
  let tinf = -1e30
  meas tran tin when vi=0 rise=1 td=$&tstart
  meas tran tr when v(out)=$&mid rise=1 td=$&tin
  meas tran tf when v(out)=$&mid fall=1 td=$&tr
  meas tran tr2 when v(out)=$&mid rise=1 td=$&tf
  meas tran tinf when vi=0 fall=1 td=$&tin
  let total = $failed + (tin lt -1e29) + (tr lt -1e29) + (tf lt -1e29) + (tr2 lt -1e29) + (tinf lt -1e29)
  set failed = $&total
  let dutysum = dutysum + (tf-tr)/(tr2-tr)
  if cycle eq 0
    let delay_rise_ps = (tr-tin)*1e12
    let fall_in = tinf
  end
  let tstart = tin + 0.5n
  let cycle = cycle + 1
end
let duty_pct = 100*dutysum/4

* output delay and edges
let toutf = -1e30
let t20 = -1e30
let t80 = -1e30
let t80f = -1e30
let t20f = -1e30
let lo20 = 0.2*low_supply
let hi80 = 0.8*low_supply
meas tran toutf when v(out)=$&mid fall=1 td=$&fall_in
meas tran t20 when v(out)=$&lo20 rise=1 td=20n
meas tran t80 when v(out)=$&hi80 rise=1 td=$&t20
meas tran t80f when v(out)=$&hi80 fall=1 td=$&t80
meas tran t20f when v(out)=$&lo20 fall=1 td=$&t80f
let total = $failed + (toutf lt -1e29) + (t20 lt -1e29) + (t80 lt -1e29) + (t80f lt -1e29) + (t20f lt -1e29)
set failed = $&total
let delay_fall_ps = (toutf-fall_in)*1e12
let delay_ps = (delay_rise_ps+delay_fall_ps)/2
let rise_ps = (t80-t20)*1e12
let fall_ps = (t20f-t80f)*1e12

* levels and power over whole cycles
let outmax = -1e30
let outmin = -1e30
let icc = -1e30
let idd = -1e30
meas tran outmax max v(out) from=22n to=30n
meas tran outmin min v(out) from=22n to=30n
meas tran icc avg i(vcc) from=22n to=30n
meas tran idd avg i(vdd) from=22n to=30n
let total = $failed + (outmax lt -1e29) + (outmin lt -1e29) + (icc lt -1e29) + (idd lt -1e29)
set failed = $&total
let power_vcc_mw = -icc*supply*1e3
let power_vdd_mw = -idd*low_supply*1e3
let power_mw = power_vcc_mw + power_vdd_mw
let high_mv = (low_supply-outmax)*1e3
let gatemax = -1e30
let gatemin = -1e30
meas tran gatemax max v(xconv.gn) from=22n to=30n
meas tran gatemin min v(xconv.gn) from=22n to=30n
let total = $failed + (gatemax lt -1e29) + (gatemin lt -1e29)
set failed = $&total
let low_mv = outmin*1e3

echo "duty_pct = $&duty_pct"
echo "delay_ps = $&delay_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "high_drop_mv = $&high_mv"
echo "low_mv = $&low_mv"
echo "lv_gate_max_v = $&gatemax"
echo "lv_gate_min_v = $&gatemin"
echo "power_vcc_mw = $&power_vcc_mw"
echo "power_vdd_mw = $&power_vdd_mw"
echo "power_mw = $&power_mw"

* highest input frequency with a full-swing output and every edge, in bounded steps
* Each of eight input cycles must hold one output rise through vdd/2 and reach 10 % and 90 %.
set fmax_ghz = 0
set misses = 0
foreach fghz 1.0 2.0 3.0 4.0 5.0 6.0 8.0
  if $misses eq 0
    alterparam fghz = $fghz
    reset
    let tend = 15n + 11/($fghz*1e9)
    let tmax = 1/(80*$fghz*1e9)
    if tmax > 5p
      let tmax = 5p
    end
    tran 1p $&tend 0 $&tmax
    let fnow = $fghz*1e9
    let low_supply = v(vdd)[0]
    let mid = low_supply/2
    let lo10 = 0.1*low_supply
    let hi90 = 0.9*low_supply
    let vi = v(inp)-v(inn)
    let tfirst = -1e30
    meas tran tfirst when vi=0 rise=1 td=15n
    let total = $failed + (tfirst lt -1e29)
    set failed = $&total
    let good = 0
    let cycle = 0
    while cycle lt 8
      let ta = tfirst + cycle/fnow
      let tb = ta + 1/fnow
      let hi = -1e30
      let lo = -1e30
      let edge_at = -1e30
      meas tran hi max v(out) from=$&ta to=$&tb
      meas tran lo min v(out) from=$&ta to=$&tb
      let total = $failed + (hi lt -1e29) + (lo lt -1e29)
      set failed = $&total
      meas tran edge_at when v(out)=$&mid rise=1 td=$&ta
      let next_at = -1e30
      meas tran next_at when v(out)=$&mid rise=2 td=$&ta
      let one_edge = (edge_at ge ta) & (edge_at lt tb) & ((next_at ge tb) | (next_at lt -1e29))
      let good = good + ((hi ge hi90) & (lo le lo10) & one_edge)
      let cycle = cycle + 1
    end
    if good eq 8
      set fmax_ghz = $fghz
    else
      set misses = 1
    end
  end
end
if $fmax_ghz eq 8.0
  echo "note: every step passed, so fmax_ghz is a lower bound"
end
echo "fmax_ghz = $fmax_ghz"
echo "failed_measures = $failed"
if $failed > 0
  echo "cml2cmos_block: $failed measures failed"
  quit 1
end
.endc

.end
