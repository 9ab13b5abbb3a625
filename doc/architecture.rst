Kilquad architecture
====================

Kilquad is a type-II charge-pump PLL that multiplies a 125 MHz reference to a 3.0, 3.5 or 4.0 GHz ring
oscillator and divides the ring by two in a CML master-slave divider. The master and slave outputs are the
I and Q clocks at 1.5, 1.75 or 2.0 GHz for the half-rate samplers of a 3.0 to 4.0 Gb/s receiver. HBT and
CML blocks and the pump run from vcc (2.5 V), CMOS blocks and logic from vdd (1.2 V).

.. code-block:: text

   ref 125 MHz -> kq_pfd -> kq_lshift x2 -> kq_cp -> kq_filter --+-- vtune -> kq_ring (band DAC, en)
                   ^                          ^ code[5:0]        +-- kq_vpreset     | 3.0 to 4.0 GHz
                   |                                                                v
                   |                                    kq_qdiv -> I -> kq_outbuf -> sampler input
                   |                                       |    -> Q -> kq_outbuf -> sampler input
                   |                                       |          +-> kq_div2_load
   fb 125 MHz <- kq_tspc_div /6/7/8 <- kq_cml2cmos <- kq_div2 <- I
   kq_bias (PTAT plus constant) feeds every tail and the pump reference
   kq_ctrl (SystemVerilog, 125 MHz): sequencer, band search, gain trim, counter, lock detector, registers

The total ratio N is 2 x 2 x {6, 7, 8} = 24, 28 or 32. The ring cell carries the dual control of the
tail-current differential ring oscillator (Raman and Sarin, *Design and Investigative Aspects of RF-Low
Power 0.18-um based CMOS Differential Ring Oscillator*, sections 2 and 4): each of the three
emitter-coupled npn13G2 stages has a 4-bit band DAC and a fine source driven by vtune in parallel in its
tail, and its load holds the swing near 350 mV, so the frequency follows the total tail current. A linear
DAC then gives nearly equal band steps and a fine gain that hardly changes from band to band.

At fixed codes the swing reference falls by about a tenth from -40 to 125 C, which speeds every band up,
while the stages' own delay grows, which weighs most at the high bands. The DAC's fixed 14 units therefore
run on 10 emitters and each switched unit on two emitters a unit, so the fixed part runs at 2.8 times the
units' density and its emitter resistor gets VT ln 2.8 less of the mirror's drop. The fixed part then stays
within about 1 % from -40 to 125 C while the switched units rise by 14 % (.op runs of kq_bias with kq_ring
at tt, by hand). On the ring bench at ff_cold (schematic, clean-clone CI run of commit e05494c) band 0
at 0.6 V reads 2.80 GHz at -40 C and 2.90 and 2.94 GHz at 125 C with the supplies low and high, so at the
lo preset its count stays 10 under the 512 of 3.0 GHz at N = 24, where the search needs two.

The band current reaches the tails through a low-pass between the DAC's pMOS mirror and its output
device (1.08 Mohm of rhigh and 8.5 pF to vcc, 17 kHz), so the noise of kq_bias and the DAC is filtered
far below the loop bandwidth. kq_ctrl's bypass line closes a switch across the resistor during power-up
and band changes. The switch sits in a well of its own on the mirror's gate line, so it has no body
effect and stays well on at ss_hot's high bands, and with the small capacitor a band move settles with a
time constant of 14 to 39 ns (band_settle bench by hand, schematic), far inside the 0.3 us that kq_ctrl
waits before it counts. The fine current skips the filter: it feeds a copy of the band DAC with the same
switches, whose output joins the tails' base line, so the fine gain still scales with the band and the
tuning path gains no slow pole. The swing reference has its own 34 pF to vcc.

Loop
----

The loop is designed from the measured ring gain. The pump's unit current is a temperature-flat voltage
across a kit rppd, so Icp scales as 1/R and cancels most of the filter resistor's spread in the bandwidth.
The gain trim holds Icp x Kvco / N at 1.25 kA/(V s).

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - ring fine gain Kvco
     - 368 to 798 MHz/V over every band's local gains and secant at tt, ss_hot and ff_cold, never under
       260 MHz/V in any band at any corner
   * - usable control range
     - 0.6 to 1.8 V at every corner
   * - band step
     - 151 MHz at ss_hot, 193 MHz at tt and 238 MHz at ff_cold, fine range of every band at least 1.5 steps
   * - pump current
     - code x 3.125 uA, 6-bit code, codes 17 to 33 in use (gain trim at N = 24 and 32)
   * - filter
     - R1 = 14 kohm rppd, C1 = 28 pF cap_cmim, C2 = C1/30
   * - settling range
     - 0.77 to 1.63 V after the band search

The fine gain, band step and trim codes are those of the ring bench in the clean-clone CI run of commit
e05494c (schematic).

Static phase error comes from pump mismatch during the reset pulse and from unequal UP and DN shifter
edges. A 250 ps reset pulse with 5 % mismatch gives 13 ps, and 10 ps of edge difference leaves 17 ps of the
40 ps limit.

Blocks
------

Every control bit from kq_ctrl arrives at 1.2 V CMOS levels through a kit buffer, and a 2.5 V block shifts
its own bits. Each leaf is one xschem schematic, and spice/kq_pll.sp joins them.

.. list-table::
   :header-rows: 1

   * - block
     - supply
     - ports (in order)
     - function
   * - kq_pfd
     - vdd
     - ref fb up dn vdd vss
     - tri-state detector of kit flip-flops, reset through a delay
   * - kq_lshift
     - vdd, vcc
     - in out outb vdd vcc vss
     - 1.2 V to 2.5 V, equal rise and fall delay
   * - kq_cp
     - vcc
     - up upb dn dnb code0 ... code5 iref out vdd vcc vss
     - replica-biased hv mirrors, dummy branch held at out
   * - kq_filter
     - vcc
     - vtune vc1 vss
     - R1 from vtune to vc1, C1 on vc1, C2 on vtune
   * - kq_vpreset
     - vcc
     - vtune vc1 lo mid hi iref vdd vcc vss
     - switches vtune and vc1 to a rppd ladder at 0.6, 1.2 and 1.8 V
   * - kq_ring
     - vcc
     - vtune b0 b1 b2 b3 en byp ibias outp outn vdd vcc vss
     - three stages, band DAC and its tail filter, fine V-to-I with a copy DAC, enable, filter bypass
   * - kq_qdiv
     - vcc
     - ckp ckn ip in qp qn ibias vcc vss
     - master gives I, slave gives Q
   * - kq_div2
     - vcc
     - inp inn outp outn ibias vcc vss
     - second CML divider, fed by I
   * - kq_div2_load
     - vcc
     - inp inn ibias vcc vss
     - replica of kq_div2's input stage on Q
   * - kq_outbuf
     - vcc
     - inp inn outp outn ibias vcc vss
     - one for I, one for Q, each driving 100 fF of wire and a sampler input
   * - kq_sampler_in
     - vcc
     - inp inn ibias vcc vss
     - input stage of the receiver's CML sampler, a bench load on its own supply
   * - kq_cml2cmos
     - vcc, vdd
     - inp inn ibias out vdd vcc vss
     - 2.5 V CML to 1.2 V CMOS
   * - kq_tspc_div
     - vdd
     - in s0 s1 out vdd vss
     - divide by 6, 7 or 8 (s1 s0 = 00, 01, 1x)
   * - kq_bias
     - vcc (the vdd pin has nothing on it inside)
     - en ib_ring ib_qdiv ib_div2 ib_load ib_outi ib_outq ib_c2c iref_cp iref_pre vdd vcc vss
     - PTAT plus constant, with start-up. Its power-down is made from en on vcc, so it holds
       with vdd absent

CML signals between blocks are differential at collector level, with loads to vcc, 300 to 400 mV
single-ended swing and the top level within 0.1 V of vcc. A block that needs lower levels shifts them with
its own emitter followers. Every ib_* output is a current that kq_bias sources into the consumer, which
sinks it in its own diode-connected device. The ib_* currents are PTAT plus constant (100 uA at 25 C),
while iref_cp (25 uA) and iref_pre (100 uA) are temperature-flat.

Q drives kq_div2_load so that I and Q see the same load, since 1 ps of difference is already 0.7 degree at
2.0 GHz. Schematics carry the kit's junction areas, 2 fF of wire on every inner net and 0.1 fF/um on the
routes between blocks.

Changes after the second review
-------------------------------

A second reading of the plan found four cases, and the plan changes as follows.

Ring drift at a fixed band. A band chosen at a corner should still reach the target after the chip has
warmed or cooled in lock. The ring's share of PTAT and constant current, and the band DAC's fixed part at
a higher density than its units, keep the frequency at fixed codes and vtune close over temperature. The
ring bench takes every band the search can pick for 3.0, 3.5 or 4.0 GHz at each CI corner and runs it at
the same process at the other temperature end, with the supplies at their other end (tt and ff_cold at
125 C with both supplies 5 % low, ss_hot at -40 C with both 5 % high). The required vtune must stay
inside 0.6 to 1.8 V (rows retemp_reach for 4.0 GHz and drift_allowance for all three targets). The rows
do not cover a die that crosses the whole range in lock, from -40 to 125 C or back. At tt with the
supplies high, band 0 at 0.6 V moves from 2.36 to 2.43 GHz and band 15 at 1.8 V from 5.90 to 5.65 GHz
over that range (ring bench range ends, clean-clone CI run of commit e05494c). Where such a move leaves
the band out of reach, the loop loses lock and the logic searches again.

Ring duty into I/Q. The master and slave switch on opposite ring edges, so the ring's duty error goes
straight into I/Q phase. The I/Q mismatch bench is driven by kq_ring itself with its own mismatch, and the
ring bench prints its duty error. Of the 3 degree row the ring's share is part of the 0.5 degree
systematic and 0.7 degree (1 sigma) mismatch budgets, so the divider's own share is smaller.

Ring gain over the control range. The ring bench measures every band at five control voltages from 0.6 to
1.8 V in 0.3 V steps, and the smallest and largest local slopes within the settling range are printed. The model and the
behavioural ring take the whole curve, and the model reports bandwidth and peaking at both slopes.

Self-test taps. kq_phase_mon and kq_duty_sense tap I and Q at the inputs of the output buffers through a
symmetric XOR, with a dummy input stage on the opposite signal, so that I and Q see equal loads. The I/Q
bench includes these input stages, and the layout of kq_qdiv and kq_outbuf reserves their connections.
