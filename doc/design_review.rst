Design review
=============

The plan was broken against the specification before design work. Each finding below holds a concrete
failing case, the fix now in the design, and the test or run that covers it. A second reading of the plan
added cases R2-1 to R2-4, each tried with the shortest simulation that shows it where the part exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-1
     - At ss_hot, N = 32 and 210 MHz/V a search keeping the highest band at or below the target left 4.0 GHz
       at 1.91 V, outside 0.6 to 1.8 V.
     - high
     - Every probe's count is kept and the search ends on the nearer of the two bands around the target. The
       Kvco floor rises to 260 MHz/V, so vtune stays within 0.77 to 1.63 V.
     - Logic bench cases floor_step1, floor_step5 and floor_step9: targets at 0.1, 0.5 and 0.9 of a step
       above band 9's mid on a parameter set at the 260 MHz/V floor, in Verilator and Icarus. The search
       ended on band 9, 10 and 10, and vtune settled at 1.265, 0.906 and 1.145 V.
   * - DR-2
     - A 5.35 GHz reference above band 15 at tt raised no flag, the pump railed vtune and the ±1 rule
       accepted a ring within 1/64 of the target as locked.
     - high
     - Band 0 is counted when every probe reads high, a reach test after the trim moves the band or sets
       band_err, lock also needs the running sum within ±1, and lock is never claimed under an error flag.
     - Logic bench cases tt_above15, tt_below0, tt_inside15 and the same three on the Kvco-floor set, in
       Verilator and Icarus, judged by the rows logic_unreachable_flag and logic_unreachable_lock. The
       planted fault ctrl_band_wrap (the band move wraps past band 15 or 0) must fail the first row.
   * - DR-3
     - A 1.5 µs transistor loop run ended before three 64-cycle lock windows could pass.
     - high
     - The loop run is sized from the measured settling and holds lock for 32 reference cycles at its end.
       Its time at tt is recorded, and the two-run form takes over past 30 minutes a corner.
     - The loop bench's recorded time and the lock_typical row.
   * - DR-4
     - A 0.3 mW ladder put 15 kΩ behind the hi tap, so C1 charged with τ = 0.81 µs against 0.3 µs of
       settling and ΔV acted as 1.08 V, pushing the trimmed code to 65 to 68.
     - high
     - kq_vpreset drives vtune and vc1 together from a 1 mA temperature-flat ladder with taps under 2 kΩ,
       on only during calibration.
     - The vpreset bench row preset_step (ΔV within 2 % of 1.2 V after 0.3 µs) at every corner, and later
       the model's bandwidth row.
   * - DR-5
     - At 210 MHz/V the fine range of 252 MHz over a 190 MHz step gave an overlap of 0.326, under 0.3333.
     - medium
     - A 160 MHz step and a fine range of at least 1.5 steps in every band at every corner.
     - The ring bench's band_overlap row, and the kvco_floor row (at least 260 MHz/V).
   * - DR-6
     - With 1.0° (1 σ) of mismatch a sample passes 3° at 2.5 σ, 32 % over 60 samples.
     - medium
     - 0.7° (1 σ) for mismatch and 0.5° systematic. Duty gets 0.3 % systematic and 0.3 % (1 σ).
     - The qdiv rows with their 20 samples, which come with the drawn divider. Not built yet, listed.
   * - DR-7
     - A converter rated at 1.3 GHz drops edges at 1.43 GHz (1.1 times a quarter of a 5.2 GHz top) and
       the band search reads low.
     - medium
     - Each corner's highest ring frequency is printed, and kq_div2, kq_cml2cmos and kq_tspc_div are held
       to 1.1 times it (divided by 2 and 4).
     - The dividers bench rows div2_speed, cml2cmos_speed and tspc_speed.
   * - DR-8
     - A fault aimed at a loop row reran the longest bench at three corners, 44 to 90 minutes of CI.
     - medium
     - No fault aims at the loop bench.
     - The recorded time of a whole CI run in the README.

Second review
-------------

A second reading of the plan, by hand arithmetic and with nothing simulated, gave four cases. Each was then
tried with the shortest simulation that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R2-1
     - A band chosen at -40 C with Kvco at its floor leaves 45 MHz (1.1 %) of reach. A ring that drifts more
       than 68 ppm/K at fixed codes loses lock when the chip warms to 125 C, and every row passes because
       each corner finds its codes at its own temperature.
     - high
     - The ring's split of PTAT and constant current is chosen for the least drift at fixed codes, and the
       ring bench swaps the temperature of a chosen band.
     - Ring bench row retemp_reach at every corner (see R3-1 for its remaining gap).
   * - R2-2
     - The latches switch on opposite ring edges, so a 52 % ring duty moves Q by 5 ps (3.6 degrees at
       2.0 GHz), and a divider bench fed by a balanced source can't see it.
     - high
     - The I/Q mismatch bench is driven by kq_ring with its own mismatch, and the ring bench prints its duty
       error.
     - Ring bench figure ring.duty_error_pct. The qdiv rows and their bench come with the drawn divider and
       are listed as not built.
   * - R2-3
     - Two control voltages make the fitted ring a straight line, so a tuning curve that flattens at its
       ends gives 467 MHz/V locally and a 5.1 MHz bandwidth while the model reports 3.8 MHz.
     - high
     - The ring bench measures every band at five control voltages (0.3 V apart) and prints the smallest
       and largest local slope. The model takes the whole curve.
     - Ring bench figures kvco_min_mhz_v (row kvco_floor) and kvco_max_mhz_v. The model bench measures
       every band at seven control voltages (0.2 V apart), fits a monotone cubic through them, and runs
       the loop at the lowest and highest local gain of the chosen band over 0.77 to 1.63 V, both judged
       by the bandwidth and jitter_peaking rows.
   * - R2-4
     - The self-test's XOR and duty inputs load I and Q unequally. 10 fF on a 200 ohm output adds 1.4 ps,
       or 1 degree, and the qdiv rows pass without the monitors.
     - medium
     - The tap points and a symmetric input stage are fixed in the plan now, and the qdiv bench and layout
       include them.
     - Not built yet (self-test and drawn divider), listed in signoff/pending.

The shortest runs that bear on these cases gave the following, all from the ring bench on the schematic
(``signoff sim signoff/kilquad.toml ring`` at each corner).

.. list-table::
   :header-rows: 1

   * - case
     - tt
     - ss_hot
     - ff_cold
     - status
   * - R2-1, retemp_margin_v (V)
     - 0.47
     - 0.25
     - 0.10
     - fixed for the 4.0 GHz band, the stricter form of R3-1 is open
   * - R2-2, ring duty error without mismatch (%)
     - 0.05
     - 0.05
     - 0.06
     - ring share measured, the mismatch run comes with the qdiv bench
   * - R2-3, smallest and largest local Kvco in 0.77 to 1.63 V (MHz/V)
     - 460, 688
     - 274, 492
     - 383, 893
     - measured, and the spread is as large as the case feared, so the model must carry it
   * - R2-4
     - 
     - 
     - 
     - not built yet

Review of the changes
---------------------

The changed plan was read again by a reviewer given only the specification and the plan with its changes.
The findings come from reading and hand calculation. Nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R3-1
     - The search can leave lock at 1.63 V in the far neighbour band. A 60 MHz drift when hot then needs
       1.86 V, while retemp_reach, which starts from the 4.0 GHz band near 1.51 V, passes. The row also holds
       the supply fixed.
     - high
     - The drift at fixed codes must stay under Kvco_min x 0.6 V minus half a step minus one search count
       (45 MHz at N = 32), in every band, with the supplies moved to their ends together with temperature.
       The logic reads vtune against 0.65 and 1.75 V and reports it.
     - Ring bench figure drift_mhz against 45 MHz. The vtune monitor comes with the logic and self-test,
       listed as not built.
   * - R3-2
     - The trim measures the secant from 0.6 to 1.8 V. A local slope of 0.79 of it at 0.6 V, or a cold
       trim with 5 % less Kvco when hot, gives 2.8 to 2.9 MHz against the 3.0 MHz limit.
     - high
     - The local slope stays within 0.87 to 1.18 of the secant over 0.6 to 1.8 V in every band, and the
       model holds bandwidth and peaking at those slopes, trimmed cold and run hot and the reverse.
     - Ring bench figures kvco_min_mhz_v and kvco_max_mhz_v. The model rows are not built yet.
   * - R3-3
     - A divider kept at 0.7 degree (1 sigma) plus a ring at 0.3 % duty (1 sigma) gives 0.88 degree and a
       13 % chance of a miss over 60 samples.
     - medium
     - The ring gets 0.1 % systematic and 0.2 % (1 sigma) of duty, the divider, buffers and taps 0.32 degree
       and 0.6 degree.
     - Ring duty rows with a mismatch run, with the qdiv bench. Not built yet, listed.
   * - R3-4
     - The XOR reads duty as phase. A part at -3.5 degrees with Q at 51.4 % reads -1.0 degree and passes,
       and a good part can read 6.5 degrees.
     - medium
     - A duty sensor on both I and Q, the XOR reading corrected with both, and comparisons made twice with
       swapped inputs.
     - Self-test bench. Not built yet, listed.
   * - R3-5
     - The restart after loss of lock has no entry point, and a 19 to 28 us outage leaves no trace in
       STATUS.
     - medium
     - Restart from step 1 through step 5, with a sticky loss-of-lock bit and a restart counter.
     - Logic bench case with a ring that drifts out of reach in lock. Not built yet, listed.
   * - R3-6
     - Tap routes outside the extracted cells: 36 um of route imbalance on a 290 ohm latch output uses the
       whole 0.5 degree systematic budget.
     - medium
     - The tap input stages sit inside the drawn kq_outbuf, and only averaged outputs are routed out.
     - Extracted divider bench. Not built yet, listed.
   * - R3-7
     - The tap stages must run at CML levels from vcc with their own bias, about 7.5 mW, while the plan
       books 1 mW on vdd.
     - low
     - Tap stages on vcc with ib outputs and a level shift; the power sum rises to about 67.5 mW.
     - Loop power row once the self-test exists. Not built yet, listed.
   * - R3-8
     - Seven points a band and the temperature swap grow the ring bench from 2 to about 9 minutes, and the
       loop bench repeats the ring's work.
     - low
     - The loop bench characterises only the band it needs. The ring bench time is recorded in the README.
     - The recorded CI time.

Review of the first loop on transistors
---------------------------------------

The first loop on transistors was read again as it landed: the leaf netlists as circuits, the benches and
measurement code against the specification, and the static phase error and ff_cold failures traced by
short runs. Its findings LR-1 to LR-10 and the review of the plan's new rules (PR-1 to PR-5) are below,
each with the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - LR-1
     - Lock came from the settling run alone, whose oscillator is behavioural. The transistor run's count
       and correction sign were printouts, so a reversed pump or a divide-by-31 left every row met.
     - high
     - loop.locked needs the settling run's lock and the transistor run's count and sign. Count and sign
       are rows of our own at every corner.
     - Loop bench rows lock_typical, lock_every_corner, loop_count and loop_correction at tt, ss_hot and
       ff_cold, and tests/test_loop.py.
   * - LR-2
     - The transistor run was not started in lock. Its codes switched on 4 ns before the first edge, the
       offset swung from -19 to +130 ps at tt, the sign was tested against zero instead of the settled
       offset, and ring edges were counted per feedback period.
     - high
     - Codes on from the first instant, vtune corrected from the pump-off feedback period, the run
       started at a set offset from the settled offset, the sign tested against that offset, and ring
       edges counted per reference period.
     - Loop bench transistor run at every corner. tests/test_loop.py holds a right loop (1), a reversed
       pump (0), a divider slipping to 31 or 33 and a walking phase (both fail).
   * - LR-3
     - The ring and divider rows were judged on B-source bias currents and a 20 fF load. The loop's own
       ring runs differed by +12.5 % at ss_hot and picked another band.
     - high
     - The ring bench runs kq_bias with the loop's own clock chain (kq_clock of the top level), and the
       dividers bench feeds every block from kq_bias with its real next stage.
     - Ring bench rows ring_bottom, ring_top, band_overlap and kvco_floor, and the dividers rows, at every
       corner. Both benches print the band frequencies that the loop bench's ring runs print.
   * - LR-4
     - With aligned inputs at tt UP gave 25.1 fC and DN 21.2 fC a cycle. The DN switch conducted 45 ps
       less than its gate pulse and the shifters added about 20 ps, which block benches on equal stand-in
       loads could not see.
     - high
     - The DN steering pair is driven by its own hv inverters, so both pairs see their edges in the same
       order, and it is narrower, to cut its channel charge. The shifter's cascode reference comes from
       vss.
     - Charge bench row charge_zero_offset (at most 22.5 ps, codes 23 and 49, vtune 0.77 and 1.63 V) on
       kq_pfd, both kq_lshift, kq_cp, kq_filter, kq_vpreset and kq_bias, and the loop bench row
       static_phase_error, at every corner.
   * - LR-5
     - The ff_cold transistor run failed its operating point because vtune floated under .ic behind a
       tri-stated pump.
     - high
     - vtune and vc1 are held by a bench source through the operating point and released at the start.
     - Loop bench transistor run at ff_cold (row lock_every_corner).
   * - LR-6
     - The ring's fine gain was 1.6 times the plan and its spread over corners 2.5 times, so the trimmed
       code fell to 15 at ff_cold.
     - high
     - Part of the fine current enters the band DAC's reference, so it scales with the band current.
     - Loop bench row trim_code_range, judged at N = 24 and N = 32, and the ring bench's trim_code_n24 and
       trim_code_n32 figures.
   * - LR-7
     - The shifter's sg13_lv drains reached 1.49 V under a cascode hung from vcc, and kq_bias's reference
       transistors ran at Vce 1.6 to 1.95 V. No bench looked at device voltages.
     - high
     - The shifter's cascode reference comes from vss, kq_bias's core transistors sit under hv cascodes,
       and the ring's follower QSF has a diode in its collector.
     - Stress bench row device_stress at every corner. Missed (1.56 to 1.75, set by kq_ring's QTR with
       ibias off) and listed open after eight attempts.
   * - LR-8
     - The README and datasheet quoted figures from runs that no target repeats, and some that disagreed
       with CI.
     - medium
     - doc/results.py (make results) writes the results tables from the values of CI's own run, and every
       figure names its run.
     - tests/test_results.py, and .ci/run, which runs the generator after sign-off.
   * - LR-9
     - The settling run ended while its offset still crept by 2 to 3 ps, and its feedback came through the
       reference's kit buffer.
     - medium
     - The settling run holds until its drift is under 2 ps, and its feedback comes through a driver
       that matches kq_tspc_div's output stage.
     - Loop bench settling run (loop.locked), which prints both inputs' edge rates.
   * - LR-10
     - The leaf schematics were labelled grids of devices, and the size comments stayed out of the
       netlist.
     - medium
     - kq_lshift, kq_cp, kq_ring and kq_bias are drawn as circuits with the reason for each size beside
       the device.
     - Netlisting with the port check under make. The other leaves stay listed as schematic_drawing.
   * - PR-1
     - The stress rule took typical breakdown voltages.
     - high
     - The process specification's minimums (BVCEO 1.4 V, BVEBO 1.0 V) where a base sees a high
       impedance, 2.0 V only for listed devices driven from a low impedance.
     - tests/test_stress.py and the stress bench.
   * - PR-2
     - No single V-to-I resistor meets the gain target at every corner, and the code row judged N = 32
       alone.
     - high
     - The spread is the target, and the code is judged at N = 24 and N = 32.
     - Loop bench row trim_code_range at both ratios.
   * - PR-3
     - The flow would time only the reference clock, while the Gray counter runs at fb.
     - medium
     - fb is its own clock in the SDC, asynchronous, with a max delay on the Gray bus.
     - Not built yet (the logic and its flow come later), listed in signoff/pending.
   * - PR-4
     - The model would be compared with a run whose ring and dividers are its own fit.
     - medium
     - The ten-cycle transistor run is also replayed in the model, and the worse error is printed.
     - Loop bench figures model_error_settling_pct and model_error_transistors_pct, and the row
       model_agreement on the worse of them.
   * - PR-5
     - A ring bench carrying kq_bias and the real loads takes over 10 minutes a corner, and a fault aimed
       at it reruns it three times.
     - medium
     - The band-bit fault aims at the short band DAC bench (row band_step_uniformity), the loop bench
       fits only its own band, and CI prints its time.
     - The fault ring_band_bits_swapped, and the CI time in the README.

The minor findings are covered as follows. The shifters hold their outputs low from the input level
(pfd_block prints powerup_pulse_on from two supply ramps). The ring bench's window opens only after
start-up (ring_post refuses an earlier window). The Makefile defines each target once, and the
behavioural loop deck is a make target of its own. The current that en leaves on in the ring belongs to
standby, which comes later and is listed.

Review of the logic and model on the loop
-----------------------------------------

The landed logic, models, jitter estimate and circuits were read again with short runs of their own
(.noise, .ac and .op runs of kq_bias with kq_ring, injection transients of the ring, the logic bench and its
planted fault). Its findings MR-1 to MR-10, and PR-6 to PR-10 from the reading of the rules that followed,
are below with the test or run that covers each in this design. Where the fix has only been tried on a
trial ring that is not part of this design, the row says so and gives the trial's figures, all from the
schematic and run by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - MR-1
     - The tail bias reaches the tails unfiltered, and kq_bias's and the band DAC's noise set the random
       jitter (16.8 to 25.5 ps against 8 ps).
     - high
     - A low-pass on the mirror gate line after the band DAC with a bypass switch, the fine current
       joined after it through a copy of the DAC's switches.
     - kq_ring's RF (1.08 Mohm rhigh) and CF (8.5 pF to vcc) after the band DAC, the bypass MFS on byp,
       and the fine current through a copy DAC into vd. In the clean-clone CI run of commit
       c519d60 the group ahead of the filter reads 0.57 to 1.23 ps, and the estimate 6.87 to 8.20 ps
       at tt, 6.49 to 8.69 ps at ss_hot and 6.21 to 7.71 ps at ff_cold (model bench, schematic). Every ring row met before stays met at the
       three corners (ring bench by hand). Row random_jitter stays open, led by the devices after the
       filter.
   * - MR-2
     - The estimate referred bias noise through vd alone, while the swing reference also sets the
       frequency.
     - high
     - Each bias node is referred through its own injected gain (vd and the load gate line), and the
       static sum is checked against the ring's own shift.
     - Model bench row estimate_gain_check, with vtune stepped first and held current steps into vd
       and vref (0.15 to 3.58 % at the three corners, by hand), and the groups printed against their
       shares. The noisy-ring check (make target outside CI) is not in this design yet. The swing
       reference is filtered by CVF (34 pF on vref), a 94 kHz pole, not yet two decades under the
       loop bandwidth.
   * - MR-3
     - HBTs and lv switches pass their ratings in idle and power-up states (QTR at Vce 2.19 to 2.45 V,
       MEN1 to MEN3, MENR and MBD at 1.8 to 2.0 V with vcc before vdd, kq_qdiv QF1 to QF8 at 1.52 V,
       kq_pfd's reset NAND at 1.552 V).
     - high
     - One power-down in the vcc domain, clamps on every bias and tail line, hv cascodes over the lv
       switches, npn13G2V for DC-only devices.
     - Stress bench row device_stress, open. kq_bias now has its own power-down from en in the vcc
       domain, kq_qdiv's QF1 to QF8 have bypassed collector resistors and kq_pfd's NAND a delayed upper
       input, and at ff_cold (1.746, by hand) every device over is in kq_ring, with kq_tspc_div's XMF26
       at exactly its 1.5 V. A trial vcc-domain
       power-down in kq_ring, not in this design, brought tt and ss_hot to 1.077 and 1.023.
   * - MR-4
     - kq_bias's start-up sense sits in saturation, its core has little headroom, and a bench needed a
       .nodeset to start it.
     - high
     - A start-up sense copied from gp into an hv nMOS that never saturates, vcn fed from gp, and no
       .nodeset on kq_bias in any bench.
     - Row bias_startup (vcc ramped from 0 V with no .nodeset and no .ic) at every corner, run by hand at
       the crossings. vcn is now fed from gp, which put Q2 and Q4 at 0.67 and 0.75 V of Vce at ss_hot on
       kq_bias alone (a deck of our own, by hand), and the sense copies gp, which cleared the operating
       points lost in the clean-clone CI run of commit 55afd7f (bias_operating_points).
   * - MR-5
     - model_agreement judges the transistor run against the settling run's zero.
     - high
     - Each track against its own zero through per-cycle corrections.
     - Not built yet.
   * - MR-6
     - The ring model maps vtune to frequency statically while the V-to-I lags 2 to 7 degrees at 4 MHz.
     - high
     - A pole and a delay fitted at each corner.
     - Not built yet.
   * - MR-7
     - Static phase error is printed whether the settling run locked or not.
     - medium
     - The figure only when locked.
     - Not built yet.
   * - MR-8
     - The settling run ends 66 ns after kq_ctrl's claim, so it cannot show lock held.
     - medium
     - One lock window past the claim, failing on any loss.
     - Not built yet.
   * - MR-9
     - The settling run's preset uses the nominal filter and pump.
     - medium
     - The corner's measured values.
     - Loop bench: the settling run presets vtune and vc1 from the pump current and filter that the
       model's block runs measure at its corner, and measures fb_driver's delay into kq_pfd at the
       corner so that the detector sees the 0.3 ns step at every corner. Before, the step was 168 ps
       at ff_cold and 447 ps at ss_hot, and the tail it excited drifted 2.13 ps over the hold at
       ss_hot.
   * - MR-10
     - kq_ctrl decodes its lines to the analog from a binary state, so a state change can glitch en or
       overlap two preset lines.
     - high
     - Every line to the analog comes from a flop, with break-before-make taps.
     - tests/test_flop_outputs.py (Yosys, each line driven by a flop), tests/test_kq_ctrl_lines.py
       (Icarus, transitions counted over a calibration and restarts, with two planted patches), and the
       logic bench's bypass check.
   * - PR-6
     - The bias share of the budget fails even with the planned filter, since devices after it add
       their own noise.
     - high
     - Shares by group (ahead 0.7 ps, after 1.5 ps, swing reference 1.5 ps, stages 4 ps, pump and
       filter 1 ps), printed from .noise.
     - Model bench, estimate groups printed against the shares. With the filter the group after it
       reads 4.09 to 6.64 ps and the swing reference and replica loop 2.09 to 4.48 ps at tt and ss_hot
       (by hand). The degeneration of the tails and the mirror's output device is not raised yet.
   * - PR-7
     - The filter's memory breaks standby exit and the bypass opening.
     - high
     - The bypass closed at power-up, with en low and for 64 cycles after, and at every band change,
       opened before the pump starts.
     - kq_ctrl's byp line, with the pump held off while it is closed, the logic bench's
       bypass_misses check with the planted ctrl_bypass_powerup_only in its unit tests, and the
       Icarus line test. Row bypass_step, a kq_ring bench that opens the switch at band 0
       (0.0053, 0.017 and 0.026 % at tt, ss_hot and ff_cold, by hand).
   * - BS-1
     - A closed bypass left counts 7 to 25 % off the band, 0.3 us after a move.
     - high
     - MFS 12u in a well on bs, CF 8.5 pF, RF 1.08 Mohm.
     - Row band_settle, and the model's count-start assertion.
   * - FH-1
     - Fast devices at 125 C ran band 0 at 3.04 GHz, so N = 24 never locked.
     - high
     - Band DAC's fixed part at 2.8 times the switched units' density.
     - ring_bottom and ring_top at every temperature and supply end, and the logic bench's ff_hot cases.
   * - PR-8
     - An hv cascode gated at vcc leaves the lv switch under it over 1.5 V.
     - high
     - A cascode gate of at most 1.4 V derived from vcc.
     - Not in this design yet. On the trial ring a divider gate at 0.52 of vcc (1.366 V at ff_cold) held
       every lv switch at 1.27 V or less in an unpowered case (vcc up, vdd at 0).
   * - PR-9
     - Clamped bases with the npn13G2V rule break the range and the drift margin.
     - high
     - Collector nodes held as well, held-off HBTs allowed vcc and listed by name, npn13G2V only for
       conducting high-impedance-base devices.
     - Not in this design yet. On the trial ring the stress bench listed the held-off devices by case.
       The replica's pair half could not be built there, since its base-collector junction is forward
       biased by the replica's 1 V drop.
   * - PR-10
     - CI could not close its 110 CPU-minute budget as first drafted.
     - medium
     - Budgets a bench and corner, each bench printing its CPU minutes, and CI printing the table.
     - doc/cpu_table.py in CI with its tests. The budgets are missed and listed open (ring_cpu, loop_cpu,
       jitter_cpu, ci_time). A swept ring curve was tried and costs more than the points.

One further case came up while the filter was tried. ngspice's rshunt of 100 Mohm in the ring bench
pulled about 60 nA out of the filter node through its 1 Mohm resistor, 51 mV at ff_cold, so the ring and
loop benches (1 Gohm) saw band currents some 16 % apart. The ring and model benches now hold the bypass
closed, the jitter estimate's .noise deck uses 10 Gohm with the filter open, and the loop bench keeps
1 Gohm with it open (about 1.3 mV on RF) and measures its own ring in that state.
