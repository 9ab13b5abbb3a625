Corner crossings
================

CI judges Kilquad at three corners, and each of them moves process, supplies and temperature
together: tt, ss_hot (slow devices, low supplies, 125 C) and ff_cold (fast devices, high supplies,
-40 C). The specification's ranges allow other pairings, and some circuits fail only there. A slow
HBT at -40 C has the least headroom, a fast MOS at low supply and 125 C leaks most, and a kit rppd
at one end of its spread with the transistors at the other moves every current and swing that a
resistor sets. We therefore run the shortest bench of every block once at four crossings, outside
CI, with ``make crossings``.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS
     - HBT
     - rppd and cap_cmim
     - vdd
     - vcc
     - temperature
     - run as
   * - slow_cold
     - ss
     - wcs
     - wcs
     - 1.14 V
     - 2.375 V
     - -40 C
     - ss_hot with ``--at temp=-40``
   * - fast_hot_low
     - ff
     - bcs
     - bcs
     - 1.14 V
     - 2.375 V
     - 125 C
     - ff_cold with ``--at temp=125 --at vdd=1.14 --at vcc=2.375``
   * - fast_passives
     - ss
     - wcs
     - bcs
     - 1.14 V
     - 2.375 V
     - 125 C
     - corner of crossings/kilquad_crossings.toml
   * - slow_passives
     - ff
     - bcs
     - wcs
     - 1.26 V
     - 2.625 V
     - -40 C
     - corner of crossings/kilquad_crossings.toml

The first two only change the temperature and supplies of a CI corner, so they run on
signoff/kilquad.toml. Passives against transistors need corners that the locked configuration
does not have, so crossings/kilquad_crossings.toml includes signoff/kilquad.toml and adds them.
CI never reads that folder.

Benches
-------

Each block is covered by the shortest bench that runs it on its real neighbours. A row printed by
a bench is judged against its limit, and every bench is also held to the block's own expectations
below.

.. list-table::
   :header-rows: 1

   * - bench
     - blocks
     - held to
   * - charge
     - kq_pfd, kq_lshift, kq_cp, kq_filter, kq_vpreset, kq_bias
     - charge_zero_offset (at most 22.5 ps)
   * - vpreset
     - kq_vpreset, kq_filter, kq_cp held off, kq_ring held off, kq_bias
     - preset_step (at most 2 %)
   * - bias_block
     - kq_bias
     - starts from zero supplies and restarts after en, outputs near 100 uA
   * - band_dac
     - kq_ring (band DAC)
     - band_step_uniformity (at most 10 %)
   * - band_settle
     - kq_ring (band DAC, tail filter and bypass) in kq_clock with its loads, kq_bias
     - band_settle (at most 0.1 %)
   * - dividers
     - kq_ring at band 15 and 1.8 V, kq_qdiv, kq_div2, kq_div2_load, kq_cml2cmos, kq_tspc_div,
       kq_outbuf, kq_bias
     - div2_speed, cml2cmos_speed and tspc_speed (at least 1), ring top at least 4.0 GHz
   * - qdiv_block
     - kq_qdiv with both kq_outbuf, kq_div2 and kq_div2_load, kq_bias
     - I/Q error under 3 degrees, duty 48.5 to 51.5 %, divides by 2 at 4.0 and 2.4 GHz
   * - outbuf_block
     - kq_outbuf on its sampler load, kq_bias
     - swing 300 to 400 mV a side, duty 48.5 to 51.5 %

The ring's band sweep (the ring bench, 5 to 19 CPU minutes a corner) is not part of this run.
The dividers bench runs the ring at its top, and band_dac checks the band current steps.

Running
-------

``make -j2 crossings`` starts all 28 runs, each in its own folder
(build/crossings/BENCH/CROSSING), with the signoff output beside it as CROSSING.log. A run that
fails or misses a row leaves CROSSING.failed and fails the target, and the others still run.
Note that the make target judges only the rows. The block expectations in the table above are not
judged by it, and the figures for them are read from the run logs. One run can be repeated on its own, for example::

   make crossings/dividers/fast_hot_low

which runs::

   signoff sim -j 1 signoff/kilquad.toml dividers --corner ff_cold --at temp=125 --at vdd=1.14 \
       --at vcc=2.375 --out build/crossings/dividers/fast_hot_low

Results
-------

The table below is one whole run of the 28 crossing runs, three at a time, on commit 6717912 (kq_bias
with its faster vcasp diode, and the bias .nodeset taken out of cml2cmos_block, outbuf_block and
qdiv_block). It took 14 minutes of wall time. The figures are the ones each bench prints, and a run
that stopped early shows only what it printed. The dividers margins are the highest passing step over
1.1 times the ring's top at the same crossing, and a value of 2.80 means that the divider passed the
highest step, so it is a lower bound. Every figure is from the schematic.

.. list-table::
   :header-rows: 1

   * - bench
     - crossing
     - figures
     - result
   * - charge
     - slow_cold
     - charge_zero_offset 8.08 ps
     - pass
   * - charge
     - fast_hot_low
     - charge_zero_offset 10.31 ps
     - pass
   * - charge
     - fast_passives
     - charge_zero_offset 25.05 ps (at code 23 and vtune 0.77 V, 13.0 ps at 0 ps offset)
     - fail: misses 22.5 ps
   * - charge
     - slow_passives
     - charge_zero_offset 8.99 ps
     - pass
   * - vpreset
     - slow_cold
     - preset_step 0.56 %
     - pass
   * - vpreset
     - fast_hot_low
     - preset_step 0.64 %
     - pass
   * - vpreset
     - fast_passives
     - preset_step 0.76 %, settles in 232 ns
     - pass
   * - vpreset
     - slow_passives
     - preset_step 0.95 %, settles in 327 ns
     - pass
   * - bias_block
     - slow_cold
     - ib_ring 81.6 uA, start-up 964 ns, restart 133 ns
     - pass
   * - bias_block
     - fast_hot_low
     - ib_ring 127.6 uA, start-up 918 ns, restart 244 ns
     - pass
   * - bias_block
     - fast_passives
     - ib_ring 127.8 uA, start-up 988 ns, restart 279 ns
     - pass
   * - bias_block
     - slow_passives
     - ib_ring 81.2 uA, start-up 832 ns, restart 89 ns
     - pass
   * - band_dac
     - slow_cold
     - step error 1.17 %
     - pass
   * - band_dac
     - fast_hot_low
     - step error 0.79 %
     - pass
   * - band_dac
     - fast_passives
     - none
     - fail: one code's operating point (timestep too small), so band_step_uniformity not measured
   * - band_dac
     - slow_passives
     - step error 0.86 %, step 11.32 uA
     - pass
   * - dividers
     - slow_cold
     - ring top 5.05 GHz, kq_div2 2.80, kq_cml2cmos 2.00, kq_tspc_div 1.70
     - pass
   * - dividers
     - fast_hot_low
     - none
     - fail: no operating point for the divider steps, so div2_speed, cml2cmos_speed and tspc_speed not measured
   * - dividers
     - fast_passives
     - ring top 5.85 GHz, kq_div2 2.80, kq_cml2cmos 2.80, kq_tspc_div 1.40
     - pass
   * - dividers
     - slow_passives
     - ring top 5.54 GHz, kq_div2 2.80, kq_cml2cmos 2.80, kq_tspc_div 2.80
     - pass
   * - qdiv_block
     - slow_cold
     - I/Q 0.025 deg, duty I 50.00 %, duty Q 50.00 %, ratio at 2.4 GHz 0.500
     - pass
   * - qdiv_block
     - fast_hot_low
     - none
     - fail: no operating point
   * - qdiv_block
     - fast_passives
     - I/Q 0.039 deg, duty I 50.00 %, duty Q 50.00 %, ratio at 2.4 GHz 0.500
     - pass
   * - qdiv_block
     - slow_passives
     - I/Q 0.022 deg, duty I 50.00 %, duty Q 50.00 %, ratio at 2.4 GHz 0.500
     - pass
   * - outbuf_block
     - slow_cold
     - swing 306 mV, duty 49.82 %
     - pass
   * - outbuf_block
     - fast_hot_low
     - none
     - fail: no operating point at the 4 GHz step
   * - outbuf_block
     - fast_passives
     - swing 314 mV, duty 49.80 %
     - pass
   * - outbuf_block
     - slow_passives
     - swing 356 mV, duty 49.82 %
     - pass

band_settle joined the run later and was run on its own at the four crossings on the ring with
MFS in its own well (by hand, schematic). It read 0.0060 % at slow_cold, 0.0000 % at fast_hot_low,
0.0051 % at fast_passives and 0.0041 % at slow_passives, with bypass time constants of at most 37 ns
and open corners of 10.4 to 29.6 kHz, so it passes at every crossing.

Cases left open
---------------

Five of the 28 runs fail. The earlier suspect, kq_bias's start-up device, is cleared: kq_bias alone
with its bias_block loads finds its operating point at the three corners and the four crossings,
with and without a .nodeset, and the cold-corner .nodeset that three block benches carried was what
stopped cml2cmos_block at ss_hot. The failures left are the decks' own.

.. list-table::
   :header-rows: 1

   * - case
     - what was found
   * - outbuf_block at fast_hot_low
     - The operating point at the 4 GHz step fails with or without the .nodeset, and even with kq_bias
       cut down to its enable shifter. It converges with an ideal 100 uA source in place of kq_bias,
       and also without rshunt = 1e9, so the deck's driver and rshunt are where to look next.
   * - qdiv_block and dividers at fast_hot_low
     - No operating point, and the same with ideal current sources in place of kq_bias, with the
       trouble reported in the ring and in kq_qdiv's first stage.
   * - charge at fast_passives
     - charge_zero_offset is 25.05 ps against our 22.5 ps budget at code 23 and vtune 0.77 V (fast
       resistors against slow MOS at 1.14 V and 125 C). The operating point converges, so the cause
       is in the detector and pump windows. The row of the specification, 40 ps, is not in question
       here.
   * - band_dac at fast_passives
     - One code's operating point fails (timestep too small), so the row is not measured there.

Every case stands in signoff/pending until it is mended. The divider, converter and TSPC rows held
at every crossing where they ran, and the smallest margin was kq_tspc_div at fast_passives (1.40),
where fast resistors speed the ring up and slow MOS at 1.14 V and 125 C slow the TSPC divider down.
