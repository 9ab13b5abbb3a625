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
