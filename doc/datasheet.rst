Kilquad datasheet
=================

Kilquad multiplies a 125 MHz reference by 24, 28 or 32 in a charge-pump PLL with a three-stage
npn13G2 ring, and divides the ring by two in a CML master-slave divider to give I and Q at 1.5, 1.75 or
2.0 GHz. Every figure below is from a schematic simulation (no layout is drawn yet) and names its run.
Runs marked CI come from the configuration signoff/kilquad.toml at the corner given.

Pins
----

The hand-written level spice/kq_pll.sp holds the loop without its logic.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - ref
     - in
     - 1.2 V CMOS
     - 125 MHz reference
   * - en
     - in
     - 1.2 V CMOS
     - bias and ring enable, high runs
   * - b0 to b3
     - in
     - 1.2 V CMOS
     - ring band (b0 is the LSB)
   * - code0 to code5
     - in
     - 1.2 V CMOS
     - pump current, code x 3.125 uA (code0 is the LSB)
   * - lo, mid, hi
     - in
     - 1.2 V CMOS
     - preset of vtune and vc1 to 0.6, 1.2 or 1.8 V, at most one high, all low in lock
   * - s0, s1
     - in
     - 1.2 V CMOS
     - feedback ratio, s1 s0 = 00 for 24, 01 for 28, 1x for 32
   * - outip, outin, outqp, outqn
     - out
     - CML at vcc
     - I and Q, each from kq_outbuf into 100 fF of wire and a sampler input
   * - vtune
     - inout
     - analog
     - loop voltage, for observation
   * - vdd, vcc, vss
     - supply
     -
     - 1.2 V, 2.5 V and ground

Lock
----

The loop bench reads lock from the waveforms at the detector inputs. For every reference rising edge it
takes the offset of the nearest feedback rising edge (fb minus ref, positive when the feedback lags).
The whole transistor loop runs at about 4 s of CPU time a simulated nanosecond at tt, so a run from a
phase step to lock would take hours a corner. The loop bench therefore makes two runs at every corner,
and the loop counts as locked on transistors (loop.locked = 1) only when both show it and kq_ctrl
claims lock in the settling run.

1. Block runs and the model. The loop bench first does the model bench's work (see Model below): it
   measures the blocks at the corner and lets kq_ctrl calibrate the model at N = 24, 28 and 32. The
   loop runs at N = 32 from the band and pump code that kq_ctrl chose there, with that band's measured
   tuning curve (seven control voltages, 0.2 V apart). kq_ctrl's codes at N = 24 and 32 are the
   trim_code_range row.
2. Settling run. Before it, the clock chain and kq_bias run at the preset vtune, and the fitted tuning
   curve is scaled to the period of that transistor ring once kq_bias has settled, since the short ring
   runs read the ring about 1 % fast. kq_pfd, both kq_lshift, kq_cp, kq_filter, kq_vpreset and kq_bias are transistors. The
   ring and the dividers are one phase integrator whose frequency follows the measured tuning curve, and
   the feedback reaches the detector through the output stage of kq_tspc_div and a kit buffer. The run
   starts from a 0.3 ns phase step with vtune and vc1 held through the operating point and released at
   the start. kq_ctrl (rtl/) runs beside it in ngspice's d_cosim under Icarus, fed from the detector's
   inputs through bridges, in manual mode at the run's band and code with 32-cycle lock windows. Its
   register writes take the first eight reference cycles, so the pump's code bits are driven at the
   same levels through kit buffers from the first instant, and its lock flag must be high at the end
   of the run with the band and code it was given. It is locked when the offsets stay within 10 ps of the mean of the final 32 reference
   cycles (256 ns) for at least those 32 cycles and the drift of a line fitted over them is under
   2 ps. The static phase error is the size of that mean, and the settling time runs from the first
   reference edge to the first cycle of the stretch that held.
3. Run on transistors alone. Every block is transistors. The clock chain and kq_bias first warm up at
   the settled vtune for 65 ns from their operating point. kq_bias then still settles to the running ring
   (its cascode gate vcasp, with a time constant near 33 ns at ss_hot), so its nodes are moved on by
   the geometric rest of their trend over three windows, and a second warm-up of 49 ns runs from there.
   vtune is then corrected from the measured pump-off period of the ring, so that with the pump off the
   phase walks by under 2 ps a reference cycle (walk_ps). The correction is stepped in a third warm-up
   of 24 ns, because the ring follows a vtune step through the V-to-I loop's dominant pole, and the run
   goes on from its last state. The first
   reference edge comes 20 ps behind the settled offset, and the run holds 14 reference cycles. It must show exactly 32 ring cycles in every reference period and between every
   two paired feedback edges, and a correction of the right sign: vc1 moves the way that pulls the
   offset back, no cycle strays more than 2 ps beyond the start error, and the mean offset of the last
   three cycles ends nearer the settled offset than the first. Power, the reference spur on I and the vtune ripple at 125 MHz are measured over the cycles
   after the last one outside 10 ps of the settled offset.

The whole transistor loop is kept as ``make loop-whole``.

.. figure:: plots/loop_lock.png

   Settling run at tt from a 0.3 ns phase step, from the clean-clone CI run of commit 677a9db
   (schematic transistors, fitted oscillator and dividers). ``make plots`` draws it again from the
   last whole sign-off run.

.. figure:: plots/ring_tuning.png

   kq_ring tuning curves at tt from the ring bench of the same run (schematic, 25 C). The grey band is
   the 3.0 to 4.0 GHz range that the loop must reach.

Logic
-----

kq_ctrl (rtl/kq_ctrl.sv) runs from the reference clock and sets the band, the pump code, the preset and
the feedback ratio. After a write of CTRL.start it turns the bias and ring on with the pump off (code 0)
and the preset at mid, waits 1 us, then searches the band. The search is binary over the 16 bands, with
0.3 us of settling and a 128-cycle count at each probe. A window of W reference cycles reads W in
lock, so a probe reads high when its count exceeds W. Every count is kept, and the search ends on
whichever of the two bands around the target reads nearer. When every probe reads high, band 0 is
counted too.

The gain trim counts 512 cycles with the preset at lo (0.6 V) and again at hi (1.8 V). Since Kvco/N
is the count difference times fref/(W dV), the ratio cancels and the pump code is 1966 divided by the
difference, rounded. A code outside 16 to 63 sets trim_err. The reach test then asks that the target
lie at least 2 counts inside the lo and hi counts. Otherwise the band moves by one toward the target
and the trim repeats, and a move past band 0 or 15, or back the way it came, sets band_err. The
preset then returns to mid for 0.3 us, opens, and the pump starts with the trimmed code.

Lock is three successive 64-cycle windows within one count of W whose running sum of count errors
also stays within one. Loss of lock is one window off by 4 or more, or a running sum off by 4. A loss
sets the sticky loss bit, counts a restart and runs the sequence again from its start. After band_err
or trim_err the sequence stops with the pump off and the preset at mid, and lock is never asserted
while either is set. In manual mode the band and code come from BAND and PUMP, the preset stays off
and only the lock detector runs.

Every line to the analog leaves a flop (en, band, code, the three preset lines, byp and sel),
so no state change of the sequencer can glitch one. The preset taps break before they make: a tap
turns on only after a full cycle with no tap on and the pump off, and the pump starts only after a
cycle with no tap on. The settling count of 40 cycles covers the output flop and that break cycle,
so a new tap still gets 0.3 us before a window opens.

The byp line closes the switch across the tail filter's resistor in kq_ring (about
1.08 Mohm and 8.5 pF after the band DAC, a 17 kHz corner). It is closed at reset, while en is low, for
64 cycles (0.5 us) after en rises or a start is written, and in every state but tracking, so the band
search, the gain trim, the reach test and every restart move the band with the filter shorted. It
opens together with the preset, and the pump starts one cycle after it opens and stops on the edge
that closes it. In manual mode the pump therefore waits 64 cycles after the start, and a write to
BAND closes byp on the same edge as the band moves and stops the pump until byp opens again, so lock
can drop and be claimed again (it does in the Icarus line test). The ring model carries the filter
node. Its open corner and each band's time constant with byp closed come from the band_settle deck,
which the model bench runs at its own corner. The model counts a failure when a search or trim count
starts with the band current more than 0.1 % off its band.

The logic bench fails a case whose band moves with byp open or whose pump starts with it closed. On
a copy of the working tree with byp closed only at power-up (tests/faults/ctrl_bypass_powerup_only.patch),
21 of its 22 cases failed at their first search, with 170 failed checks (logic bench run by hand).
The unit tests run the jump case on such a copy and require it to fail.

The feedback count is a 12-bit Gray counter clocked by fb, sampled into the reference domain through
a two-flop synchroniser and differenced at window edges.

.. list-table::
   :header-rows: 1

   * - kq_ctrl port
     - direction
     - function
   * - clk
     - in
     - 125 MHz reference
   * - rst_n
     - in
     - reset, asserted low, released through a synchroniser
   * - fb
     - in
     - feedback from kq_tspc_div
   * - addr[2:0], write, wdata[15:0], rdata[15:0]
     - in, in, in, out
     - register port, written on clk, read combinationally
   * - en, band[3:0], code[5:0]
     - out
     - to en, b0 to b3 and code0 to code5 of kq_pll (code 0 is the pump off)
   * - preset_lo, preset_mid, preset_hi
     - out
     - to lo, mid and hi of kq_pll
   * - byp
     - out
     - to byp of kq_ring, 1 closes the switch across the tail filter's resistor (kq_pll has no byp
       pin until kq_ring carries the switch)
   * - sel[1:0]
     - out
     - to s1 and s0 of kq_pll
   * - lock, band_err, trim_err, busy
     - out
     - copies of STATUS bits

.. list-table::
   :header-rows: 1

   * - address
     - register
     - bits
   * - 0
     - CTRL
     - start (0, reads 0), ratio (2:1, 24, 28 or 32), manual (3), standby (4, stored, no function yet)
   * - 1
     - STATUS
     - lock (0), band_err (1), trim_err (2), ring_err, iq_err, duty_err (3 to 5, read 0 until the
       self-test exists), busy (6), loss (7, sticky), restart count (15:8); read only
   * - 2
     - BAND
     - band (3:0), the search result or the manual value
   * - 3
     - PUMP
     - code (5:0), the trim result or the manual value
   * - 4
     - COUNT
     - count (11:0) of the last window; read only
   * - 5
     - WINDOW
     - search (1:0) and trim (3:2) at 64 << value cycles, lock (5:4) at 32 << value cycles; after reset
       128, 512 and 64

The logic bench (benches/logic.py) closes the loop around the real-number models in Verilator and in
Icarus Verilog, on parameter sets of our own in tests/cases (typical, and the Kvco, band step and pump
extremes that the corners showed). It runs every ratio on each set, targets at 0.1, 0.5 and 0.9 of a
band step above a band's mid on a set at the 260 MHz/V Kvco floor, references 1 % beyond band 15's and
band 0's reach and one inside band 15's, a frequency jump after lock with loss and relock, a phase
jump that must not lose lock, and manual mode. Both simulators must print the same band, code and
lock cycle for every case. The Icarus reset test checks that every output and every register reads
0 or 1 after reset, with fb running and with fb stopped.

Model
-----

The real-number models in model/ close the loop around kq_ctrl in Verilator and in Icarus Verilog. The
ring model follows each band's measured curve through a monotone cubic (Fritsch-Carlson) and gives
the ring divided by four. The divider model divides that by 6, 7 or 8 with the measured delay, the
detector is tri-state with the measured reset pulse, and the pump takes its UP and DN currents from
the measured table over code and vtune and adds the measured offset charge each cycle. The filter is
solved exactly between events (R1 from vtune to vc1, C1 on vc1, C2 on vtune), and the preset drives
both nodes through its tap resistance. Assertions count an illegal band or code, vtune outside
0.6 to 1.8 V in lock, and lock under an error flag, and the bench stops on any of them.

The model bench (benches/model.py) first measures the blocks at the corner with plain decks
(benches/model_ring.sp, model_pump.sp, model_charge.sp, model_filter.sp, model_preset.sp), each of
which includes a small parameter file that the script writes, and the band_settle bench's own deck,
to which it adds the corner's models and cells. The ring is every band at seven control
voltages, 0.2 V apart, with kq_bias and the ring's real loads, each point from its own operating point.
The script writes the parameter set as model_params.json in the run folder. kq_ctrl then calibrates
the model from cold start at N = 24, 28 and 32. Once locked, the loop gets a 100 ps reference phase
step, and the bandwidth is the -3 dB frequency of the reference-to-output phase transfer taken from
that step response, and the peaking its maximum. Each ratio runs at the lowest and at the highest
local gain of the chosen band over 0.77 to 1.63 V: once the pump starts, the band's curve is replaced
by a straight line of that slope through the operating point. Lock time runs from the write of
CTRL.start to the lock flag.

The loop bench runs the same model part and starts its transistor runs from the band and code that
kq_ctrl chose at N = 32 on that corner's curves. model_error_pct is the worse of two comparisons. For
each transistor run, the model is run in manual mode at the run's band and code, allowed to settle,
and then given the run's starting error against its settled offset as a reference phase step. For the
settling run, vtune and vc1 are moved by the run's preset offset at the same instant. The largest
difference between the model's error track and the run's, cycle by cycle, over the run (112
reference cycles for the settling run, 14 for the run on transistors alone), is taken as a
percentage of the starting error. The model replays around its own settled operating point, so this
compares the response, and the ring model's absolute frequency shows instead in the band and code
it picks.

Random jitter
-------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter
of I is an estimate (model/jitter.py), made by the model bench at every corner for each ratio at the
band, vtune and code that kq_ctrl chose. The reference is taken as noiseless, and the dividers,
buffers, detector and level shifters are left out.

The ring's impulse sensitivity comes from 21 charge kicks of 1 fC in one transient of the ring in
kq_clock, fed by kq_bias, with vtune held at the locked value (benches/jitter_isf.sp). Each kick's
delay step is fitted from the edges before and after it. A second transient repeats the first nine
kicks at 2 fC, each moved by the delay that the earlier, larger steps add, so that it lands at its
twin's phase, and the ratio of the steps checks that the kicks are small. The twins are needed
because the sensitivity changes within a few picoseconds at each node's crossing, so kicks of two
sizes at different phases would compare the fitted shape rather than the kicks.

The ring's device noise comes from .noise at six points of the cycle, with the stage outputs held
there through 10 ohm (benches/jitter_cycle.sp), weighted by the sensitivity. The bias noise is read
at the tail line vd and the load gate line vg, each weighted by its own Hz/V. These gains come from
one transient at the locked band and vtune (benches/jitter_gain.sp): vtune is stepped by 50 mV and
back, and then a current step into vd and one into the swing reference vref are each held to the
end, with every window 11 ns after its step. The two vtune steps cancel a steady drift of the ring,
and the gains' static sum over the vtune step is held against the ring's own shift
(estimate_gain_check). The pump (UP and DN on for the reset pulse's share of the cycle) and the
filter resistors come from .noise (benches/jitter_noise.sp). Each source is shaped by the continuous-time charge-pump loop built from
the parameter set, the ring's sources high-passed and the pump and filter sources through their own
transfers, and the phase noise at I is integrated from 10 kHz to 62.5 MHz.

The estimate misses the specification's 8 ps at every corner, because the tail bias is noisy (see Design
failures, "jitter estimate: random jitter of I misses the 8 ps row"). The figure below shows
where it comes from. Three attempts with a filtered input mirror in kq_ring reached 8.2 to 12.1 ps in
the same estimate but moved the ring's drift rows at ss_hot, so they are not in the design, and the
devices after the band DAC alone give up to 9.15 ps.

.. figure:: plots/phase_noise.png

   Phase noise of I by source at tt for N = 24, 28 and 32, an estimate from the model bench of the
   run named under Results (schematic .noise and impulse sensitivity, noiseless reference).

Results
-------

The tables between the markers below are written by ``make results`` (doc/results.py) from the values
and logs of one whole sign-off run, and name it. Each figure is from a schematic simulation.

.. results:begin
Written by doc/results.py (make results) from the CI run of commit c519d60: each configuration's spec/values.csv, the worst value of each row at each corner. A bold value misses its limit.

Configuration kilquad:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_hot
     - ff_cold
     - run
     - status
   * - ring_bottom
     - at most 3.0 GHz
     - 2.344
     - 2.052
     - 2.772
     - ring bench, schematic
     - met
   * - ring_top
     - at least 4.0 GHz
     - 5.787
     - 4.655
     - 7.078
     - ring bench, schematic
     - met
   * - band_overlap
     - at least 0.3333
     - 1.884
     - 1.843
     - 1.926
     - ring bench, schematic
     - met
   * - lock_typical
     - at least 1
     - 1
     -
     -
     - loop bench, settling run and transistor run, schematic
     - met
   * - lock_every_corner
     - at least 1
     - 1
     - 1
     - 1
     - loop bench, settling run and transistor run, schematic
     - met
   * - static_phase_error
     - at most 40 ps
     - 11.73
     - 0.722
     - 18.65
     - loop bench, settling run, schematic
     - met
   * - power
     - at most 75 mW
     - 51.12
     -
     -
     - loop bench, transistor run, schematic
     - met
   * - model_agreement
     - at most 20 %
     - 15.8
     - 17.99
     - **20.5**
     - loop bench, model against both runs, schematic
     - missed, listed open
   * - reference_spur
     - at most -35 dBc
     - not measured
     - not measured
     - not measured
     - loop bench, transistor run
     - stretch, missed
   * - bandwidth
     - 3.0 to 5.0 MHz
     - 4.401
     - 4.358
     - **2.461**
     - model bench, model fitted to block runs, schematic
     - missed, listed open
   * - jitter_peaking
     - at most 1.5 dB
     - 0.982
     - 0.874
     - **1.516**
     - model bench, model fitted to block runs, schematic
     - missed, listed open
   * - random_jitter
     - at most 8.0 ps
     - **8.203**
     - **8.69**
     - 7.705
     - model bench, estimate from .noise and impulse sensitivity, schematic
     - missed, listed open
   * - lock_time
     - at most 20 us
     - 17.24
     - 17.24
     - 18.59
     - model bench, model fitted to block runs, schematic
     - met
   * - iq_phase_error
     - at most 3.0 deg
     - not measured
     - not measured
     - not measured
     - qdiv bench
     - missed, listed open
   * - duty_i
     - 48.5 to 51.5 %
     - not measured
     - not measured
     - not measured
     - qdiv bench
     - missed, listed open
   * - duty_q
     - 48.5 to 51.5 %
     - not measured
     - not measured
     - not measured
     - qdiv bench
     - missed, listed open
   * - selftest_quiet
     - at most 0
     - not measured
     - not measured
     - not measured
     - bist bench
     - missed, listed open
   * - selftest_quiet_mismatch
     - at most 0
     - not measured
     - not measured
     - not measured
     - bist bench
     - missed, listed open
   * - selftest_catches
     - at most 0
     - not measured
     - not measured
     - not measured
     - bist bench
     - missed, listed open
   * - logic_bench
     - at most 0
     - 0
     -
     -
     - logic bench, configured
     - met
   * - logic_unreachable_flag
     - at least 1
     - 8
     -
     -
     - logic bench, configured
     - met
   * - logic_unreachable_lock
     - at most 0
     - 0
     -
     -
     - logic bench, configured
     - met
   * - logic_reset
     - at most 0
     - 0
     -
     -
     - logic bench, configured
     - met
   * - flow_routing
     - at most 0
     - not measured
     -
     -
     - flow bench
     - missed, listed open
   * - setup_slow
     - at least 0 ns
     - not measured
     -
     -
     - flow bench
     - missed, listed open
   * - hold_slow
     - at least 0 ns
     - not measured
     -
     -
     - flow bench
     - missed, listed open
   * - setup_fast
     - at least 0 ns
     - not measured
     -
     -
     - flow bench
     - missed, listed open
   * - hold_fast
     - at least 0 ns
     - not measured
     -
     -
     - flow bench
     - missed, listed open
   * - kvco_floor
     - at least 260 MHz/V
     - 418.2
     - 371.7
     - 383.1
     - ring bench, schematic
     - met
   * - retemp_reach
     - at least 0 V
     - 0.3677
     - 0.0998
     - 0.1031
     - ring bench, schematic
     - met
   * - drift_allowance
     - at least 0 V
     - 0.2549
     - 0.0998
     - 6.700e-03
     - ring bench, schematic
     - met
   * - kvco_slope_min
     - at least 0.8
     - 0.8107
     - 0.9177
     - **0.6114**
     - ring bench, schematic
     - missed, listed open
   * - kvco_slope_max
     - at most 1.25
     - 1.16
     - 1.11
     - **1.304**
     - ring bench, schematic
     - missed, listed open
   * - band_step_uniformity
     - at most 10 %
     - 0.9208
     - 2.24
     - 1.421
     - band_dac bench, schematic
     - met
   * - bypass_step
     - at most 0.1 %
     - 5.182e-03
     - 0.0173
     - 0.02579
     - bypass_step bench, schematic
     - met
   * - band_settle
     - at most 0.1 %
     - 5.234e-03
     - 8.606e-03
     - 3.330e-03
     - band_settle bench, schematic
     - met
   * - preset_step
     - at most 2 %
     - 0.02881
     - 0.8962
     - 0.4114
     - vpreset bench, schematic
     - met
   * - div2_speed
     - at least 1
     - 2.8
     - 2.8
     - 2.8
     - dividers bench, schematic
     - met
   * - cml2cmos_speed
     - at least 1
     - 2.8
     - 2.8
     - 2.8
     - dividers bench, schematic
     - met
   * - tspc_speed
     - at least 1
     - 2
     - 1.7
     - 2.4
     - dividers bench, schematic
     - met
   * - charge_zero_offset
     - at most 22.5 ps
     - 3.915
     - 14.84
     - 4.546
     - charge bench, schematic
     - met
   * - estimate_gain_check
     - at most 5 %
     - 2.98
     - 3.11
     - 3.6
     - model bench, schematic
     - met
   * - bias_startup
     - at most 1 %
     - 0
     - 1.115e-05
     - 0
     - bias_startup bench, schematic
     - met
   * - device_stress
     - at most 1
     - **1.717**
     - **1.631**
     - **1.793**
     - stress bench, schematic
     - missed, listed open
   * - trim_code_range
     - 16 to 63
     - 18
     - 23
     - 17
     - loop bench, kq_ctrl in the model on its block runs, schematic
     - met
   * - loop_count
     - at least 1
     - 1
     - 1
     - 1
     - loop bench, transistor run, schematic
     - met
   * - loop_correction
     - at least 1
     - 1
     - 1
     - 1
     - loop bench, transistor run, schematic
     - met

Configuration kilquad_outbuf:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_hot
     - ff_cold
     - run
     - status
   * - outbuf_cell_duty
     - 48.5 to 51.5 %
     - not measured
     - not measured
     - not measured
     - outbuf_cell bench
     - missed, listed open

Configuration kilquad_qdiv:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_hot
     - ff_cold
     - run
     - status
   * - qdiv_cell_iq_error
     - at most 3.0 deg
     - not measured
     - not measured
     - not measured
     - qdiv_cell bench
     - missed, listed open

Figures printed by the benches of the CI run of commit c519d60 (schematic), rows or not:

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - tt
     - ss_hot
     - ff_cold
   * - loop
     - curve_band
     - 7
     - 11
     - 4
   * - loop
     - vtune_preset_v
     - 1.091
     - 1.307
     - 1.298
   * - loop
     - code_n24
     - 18
     - 23
     - 23
   * - loop
     - code_n32
     - 22
     - 33
     - 17
   * - loop
     - pump_code
     - 22
     - 33
     - 17
   * - loop
     - settling_locked
     - 1
     - 1
     - 1
   * - loop
     - logic_locked
     - 1
     - 1
     - 1
   * - loop
     - logic_lock_ns
     - 834
     - 834
     - 834
   * - loop
     - settle_ns
     - 176
     - 152
     - 192
   * - loop
     - signed_phase_error_ps
     - 11.73
     - 0.722
     - 18.65
   * - loop
     - drift_ps
     - 0.148
     - 0.044
     - -0.427
   * - loop
     - walk_ps
     - 0.057
     - -0.085
     - 0.143
   * - loop
     - ring_cycles_min
     - 32
     - 32
     - 32
   * - loop
     - ring_cycles_max
     - 32
     - 32
     - 32
   * - loop
     - ref_rise_ps
     - 54
     - 74.4
     - 39.1
   * - loop
     - fb_rise_ps
     - 47.9
     - 65.5
     - 35.1
   * - loop
     - power_mw
     - 51.12
     - 46.19
     - 57.05
   * - loop
     - spur_dbc
     - -76.33
     - not printed
     - -70.86
   * - loop
     - model_error_settling_pct
     - 3.19
     - 4.48
     - 3.53
   * - loop
     - model_error_transistors_pct
     - 15.8
     - 17.99
     - 20.5
   * - loop
     - run_minutes
     - 32.4
     - 34.5
     - 36.7
   * - loop
     - cpu_min
     - 32.52
     - 34.58
     - 36.75
   * - model
     - r1_kohm
     - 13.99
     - 15.66
     - 12.52
   * - model
     - c1_pf
     - 28.07
     - 30.88
     - 25.27
   * - model
     - c2_pf
     - 0.9466
     - 1.04
     - 0.8535
   * - model
     - pfd_reset_ps
     - 375.9
     - 531.1
     - 272.6
   * - model
     - divider_delay_ps
     - 795.1
     - 1095
     - 577.8
   * - model
     - pump_offset_fc
     - 0.013
     - 0.202
     - -0.702
   * - model
     - preset_tap_ohm
     - 1803
     - 1988
     - 1619
   * - model
     - band_n24
     - 2
     - 4
     - 0
   * - model
     - code_n24
     - 18
     - 23
     - 23
   * - model
     - vtune_n24_v
     - 1.222
     - 1.277
     - 1.28
   * - model
     - kvco_n24_low_mhz_v
     - 513.4
     - 410.5
     - 252.7
   * - model
     - bandwidth_n24_low_mhz
     - 3.884
     - 4.006
     - 2.461
   * - model
     - peaking_n24_low_db
     - 0.982
     - 0.831
     - 1.516
   * - model
     - kvco_n24_high_mhz_v
     - 575.2
     - 442.9
     - 552.6
   * - model
     - bandwidth_n24_high_mhz
     - 4.401
     - 4.358
     - 5.436
   * - model
     - peaking_n24_high_db
     - 0.907
     - 0.791
     - 0.825
   * - model
     - lock_time_n24_low_us
     - 17.24
     - 17.24
     - 18.59
   * - model
     - band_n28
     - 4
     - 7
     - 2
   * - model
     - code_n28
     - 19
     - 27
     - 18
   * - model
     - vtune_n28_v
     - 1.32
     - 1.385
     - 1.351
   * - model
     - kvco_n28_low_mhz_v
     - 581.6
     - 392.3
     - 550.4
   * - model
     - bandwidth_n28_low_mhz
     - 4.002
     - 3.811
     - 3.637
   * - model
     - peaking_n28_low_db
     - 0.961
     - 0.874
     - 1.137
   * - model
     - kvco_n28_high_mhz_v
     - 588.6
     - 422.4
     - 695.1
   * - model
     - bandwidth_n28_high_mhz
     - 4.053
     - 4.131
     - 4.634
   * - model
     - peaking_n28_high_db
     - 0.953
     - 0.829
     - 0.945
   * - model
     - lock_time_n28_low_us
     - 17.24
     - 17.24
     - 17.24
   * - model
     - band_n32
     - 7
     - 11
     - 4
   * - model
     - code_n32
     - 22
     - 33
     - 17
   * - model
     - vtune_n32_v
     - 1.091
     - 1.307
     - 1.298
   * - model
     - kvco_n32_low_mhz_v
     - 571.8
     - 372.4
     - 706.2
   * - model
     - bandwidth_n32_low_mhz
     - 3.938
     - 3.845
     - 3.827
   * - model
     - peaking_n32_low_db
     - 0.973
     - 0.865
     - 1.084
   * - model
     - kvco_n32_high_mhz_v
     - 604.5
     - 402.6
     - 756.5
   * - model
     - bandwidth_n32_high_mhz
     - 4.186
     - 4.191
     - 4.081
   * - model
     - peaking_n32_high_db
     - 0.936
     - 0.821
     - 1.048
   * - model
     - lock_time_n32_low_us
     - 17.24
     - 17.24
     - 17.24
   * - model
     - rj_ps_n24
     - 8.203
     - 8.69
     - 6.206
   * - model
     - rj_ps_n28
     - 7.827
     - 7.533
     - 7.53
   * - model
     - rj_ps_n32
     - 6.865
     - 6.493
     - 7.705
   * - model
     - jitter_cpu_min
     - 9.44
     - 10.17
     - 12.71
   * - model
     - run_minutes
     - 19.6
     - 22.8
     - 20.7
   * - model
     - cpu_min
     - 20.35
     - 23.59
     - 21.54
   * - ring
     - run_minutes
     - 13.84
     - 9.71
     - 14.35
   * - ring
     - cpu_min
     - 13.86
     - 9.72
     - 14.37
   * - ring
     - curve_band
     - 7
     - 11
     - 4
   * - ring
     - step_mhz
     - 192.9
     - 143.1
     - 245.2
   * - ring
     - fine_range_steps
     - 2.721
     - 3.201
     - 2.044
   * - ring
     - kvco_max_mhz_v
     - 595.3
     - 432.4
     - 799.5
   * - ring
     - kvco_slope_ratio_min
     - 0.8107
     - 0.9177
     - 0.6114
   * - ring
     - kvco_slope_ratio_max
     - 1.16
     - 1.11
     - 1.304
   * - ring
     - kvco_n24_mhz_v
     - 546.1
     - 429.3
     - 417.6
   * - ring
     - trim_code_n24
     - 18
     - 22
     - 23
   * - ring
     - kvco_n32_mhz_v
     - 588
     - 392.1
     - 737.2
   * - ring
     - trim_code_n32
     - 22
     - 33
     - 17
   * - ring
     - swing_mv
     - 422.7
     - 402.5
     - 474
   * - ring
     - duty_error_pct
     - 0.049
     - 0.036
     - 0.064
   * - charge
     - zero_offset_worst_ps
     - 3.915
     - 14.84
     - 4.546
   * - band_dac
     - step_ua
     - 11.38
     - 10.45
     - 12.47
   * - band_dac
     - step_error_pct
     - 0.9208
     - 2.24
     - 1.421
   * - band_settle
     - bypass_tau_ns_b0
     - 23.22
     - 35.1
     - 15.88
   * - band_settle
     - bypass_tau_ns_b15
     - 22.88
     - 39.19
     - 14.27
   * - band_settle
     - open_corner_khz
     - 16.16
     - 14.9
     - 20.48
   * - band_settle
     - remaining_pct
     - 5.234e-03
     - 8.606e-03
     - 3.330e-03
   * - vpreset
     - dv_error_pct
     - 0.02881
     - 0.8962
     - 0.4114
   * - vpreset
     - settle_ns
     - 277
     - 337.2
     - 225
   * - dividers
     - f_top_ghz
     - 5.777
     - 4.657
     - 7.05
   * - dividers
     - fmax_div2_ghz
     - 8.899
     - 7.173
     - 10.86
   * - dividers
     - fmax_cml2cmos_ghz
     - 4.449
     - 3.586
     - 5.429
   * - dividers
     - fmax_tspc_ghz
     - 3.178
     - 2.177
     - 4.653
   * - stress
     - worst_ratio
     - 1.717
     - 1.631
     - 1.793
   * - stress
     - devices_over
     - 17
     - 16
     - 18
   * - stress
     - cpu_min
     - 3.81
     - 3.24
     - 4.03

.. results:end

Block figures
-------------

Each block has its own bench in benches/, with a real source impedance, real edges, kq_bias and its next
stage as load, where a stand-in remains the deck says so. ``make blocks`` runs every block bench at tt,
ss_hot and ff_cold, and ``make results RESULTS_BLOCKS=build/blocks`` writes the table below from those
runs.

.. blocks:begin
Written by doc/results.py from the block benches of make blocks on the circuits of commit 69628ef (runs made from commit 6717912 on, whose circuits are the same and whose netlists differ only in internal net names and device order) (schematic).

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - tt
     - ss_hot
     - ff_cold
   * - qdiv_block
     - iq_error_deg
     - 0.02365
     - 0.04282
     - 0.02081
   * - qdiv_block
     - power_mw
     - 11.19
     - 9.658
     - 12.38
   * - outbuf_block
     - swing_mv
     - 338.7
     - 323.1
     - 345.5
   * - outbuf_block
     - duty_pct
     - 49.81
     - 49.82
     - 49.8
   * - outbuf_block
     - delay_ps
     - 14.34
     - 17.97
     - 11.8
   * - outbuf_block
     - power_mw
     - 8.411
     - 7.01
     - 9.957
   * - cml2cmos_block
     - fmax_ghz
     - 6
     - 5
     - 8
   * - cml2cmos_block
     - power_mw
     - 2.962
     - 2.826
     - 3.172
   * - tspc_block
     - fmax_div8_ghz
     - 3.2
     - 2.4
     - 4.5
   * - tspc_block
     - fmax_ghz
     - 3.2
     - 2.4
     - 4.5
   * - pfd_block
     - reset_pulse_ps
     - 342.6
     - 482.7
     - 249.3
   * - pfd_block
     - static_offset_ps
     - -2.08
     - -3.63
     - -2.37
   * - charge_block
     - zero_offset_ps
     - 2.016
     - -4.507
     - 6.783
   * - charge_block
     - icp_ua
     - 88.82
     - 80.05
     - 98.24
   * - cp_block
     - mismatch_pct
     - 1.057
     - 0.05794
     - 0.03276
   * - cp_block
     - icp32_ua
     - 102.4
     - 90.54
     - 115.3
   * - bias_block
     - ib_ua
     - 89.42, 99.87, 115.1
     - 81.63, 91.05, 104.6
     - 98.9, 110.6, 127.6
.. blocks:end
