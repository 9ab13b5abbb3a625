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
The loop counts as locked (loop.locked = 1) when these offsets have stayed within 10 ps of the mean of
the final 32 reference cycles (256 ns) for at least those 32 cycles, their fitted drift over the 32
cycles is under 10 ps, and no cycle slipped. The static phase error is the size of that mean. The
settling time is counted from the first reference edge to the first cycle of the stretch that held.

The whole transistor loop takes about 4 s of CPU time for every nanosecond of simulated time at tt, so a
run long enough to show lock from a 0.3 ns step takes well over 30 minutes. The loop bench therefore
runs the two-run form at every corner:

1. The ring, the quadrature divider and its loads, with kq_bias, are simulated at five control voltages
   in the band that a binary search over the 16 bands at 1.2 V finds nearest 4.0 GHz. The band, the
   vtune for 4.0 GHz, the local Kvco and the pump code of the trim rule (Icp x Kvco / N = 1.25 kA/(V s))
   come from these runs.
2. The settling run keeps kq_pfd, both kq_lshift, kq_cp, kq_filter, kq_vpreset and kq_bias as
   transistors, with the ring and the dividers as one phase integrator whose frequency follows the
   measured tuning curve. It starts at the preset vtune with the feedback 0.3 ns behind the reference and
   gives loop.locked, the static phase error and the settling time.
3. The transistor run holds every block as transistors, starts at the settled vtune and runs 17
   reference cycles. It gives the ring cycles in each reference cycle (exactly 32), the sign of the
   correction (vc1 must move the way that reduces the mean offset), the power and the reference spur.

The whole transistor loop is kept as ``make loop-whole``.

Block figures
-------------

Each block was designed on its own bench at tt with a real source impedance, real edges and its next
stage as load, then run once at ss_hot and ff_cold. These benches sit in benches/ and run under
``make blocks`` at tt. The table gives the figures of those runs (schematic).

.. list-table::
   :header-rows: 1

   * - block
     - figure
     - tt
     - ss_hot
     - ff_cold
   * - kq_ring
     - power at the 4.0 GHz band (mW)
     - 8.23
     - 8.88
     - 8.33
   * - kq_ring
     - swing (mV) and start-up from en (ns)
     - 392, 0.61
     - 403, 0.64
     - 414, 0.58
   * - kq_qdiv
     - I/Q error without mismatch (degree), power (mW)
     - 0.030, 10.8
     - 0.058, 10.7
     - 0.023, 10.5
   * - kq_outbuf
     - swing (mV), delay (ps), power (mW)
     - 353, 14.5, 8.7
     - 391, 17.9, 8.2
     - 311, 12.1, 9.3
   * - kq_cml2cmos
     - highest full-swing input (GHz), power (mW)
     - 6.0, 2.9
     - 5.0, 3.1
     - 7.0, 2.7
   * - kq_tspc_div
     - highest correct input at /8 (GHz)
     - 3.2
     - 2.4
     - 4.5
   * - kq_pfd and kq_lshift
     - reset pulse (ps), UP minus DN width at zero offset (ps)
     - 343, 2.5
     - 483, 3.4
     - 250, 2.1
   * - kq_cp
     - UP/DN mismatch over 0.6 to 1.8 V (%), Icp at code 32 (uA)
     - 0.027, 103.2
     - 0.042, 102.0
     - 0.028, 104.5
   * - kq_bias
     - ib outputs at -40, 25 and 125 C (uA)
     - 89.6, 100.2, 116.0
     - 81.7, 91.3, 105.3
     - 99.2, 111.1, 129.2
   * - kq_vpreset
     - step error after 0.3 us (%), settling to 0.5 % (ns)
     - 0.24, 277
     - 1.19, 337
     - 0.27, 225

Note that the reset pulse of the kit flip-flops is 343 ps at tt, longer than the 250 ps of the plan,
because their own reset-to-output delay is about 300 ps. The ring's fine gain is higher than planned
(460 to 688 MHz/V locally at tt) and falls about 30 % from band 0 to band 15 and from -40 to 125 C.
The dividers bench measures the ring's top as 4.95 GHz at tt against 5.49 GHz in the ring bench, and
its margins are lower bounds because every divider passed the highest step (twice the target).

Loop results
------------

From the loop bench at each corner (schematic). The settling-run figures at tt and ss_hot come from a
clean-clone CI run, those at ff_cold from ``signoff sim signoff/kilquad.toml loop --corner ff_cold``, and
the power and spur from the first transistor run at tt.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - band, vtune for 4.0 GHz (V)
     - 8, 1.16
     - 14, 1.26
     - 5, 1.09
   * - local Kvco (MHz/V), trimmed pump code
     - 579, 22
     - 337, 38
     - 836, 15 (run at 16)
   * - locked, settling time (ns)
     - 1, 672
     - 1, 648
     - 1, 568
   * - static phase error (ps), limit 40
     - 65.7
     - 93.9
     - 31.7
   * - ring cycles in each reference cycle, correction sign
     - 32, right
     -
     -
   * - power (mW), limit 75
     - 48.8
     -
     -
   * - reference spur on I (dBc), stretch limit -35
     - -23.1
     -
     -

The transistor run at ff_cold stops at its operating point and gives no figures. The spur comes from 17
reference cycles that start 15 ps from the settled offset with a ring 0.25 % off the target, so it holds
the start of the correction as well as the spur.
