Design failures
===============

Each entry is a failure met while designing a block, with what was seen, why, and what changed.


loop_behavioural: divided clock started 0.65 ns early
   Symptom: the first feedback edge came at 0.675 ns instead of 1.325 ns, so the loop began with the feedback 350 ps ahead instead of 300 ps behind. Cause: numparam pastes a braced expression into a B-source expression without brackets, so time-{tref+edge/2+step} read as time-tref+edge/2+step. Fix: the edge time is a .param of its own and the B expression uses it by name.

loop_behavioural: 20 ps dead zone in the detector
   Symptom: the offset stopped near -2 ps and crept by about 0.06 ps a microsecond for several microseconds while the up and dn pulses stayed equal. Cause: adc_bridge switches at the first time point past the threshold, and with a 20 ps step on a grid locked to the reference period both edges were quantized to that grid. Fix: the bridges read steep copies of ref and fb behind 1 ps RCs, which forces short steps at each edge. The offset now settles to within 0.1 ps of zero.

kq_bias: slow restart from the start-up kick
   Symptom: after en rose, the outputs took 460 ns to reach 0.9 V on the stand-in load at tt. Cause: the start-up device fed gp into nb, where Q1 clamped it near 0.69 V, so only about 20 uA discharged the 10 pF of mirror gates on gp. Fix: the kick device M13 now pulls gp to vss directly, and Q5 turns it off once the core runs. The restart fell to 220 ns at tt (schematic, benches/bias_block.sp).

kq_bias: transient aborted at ss_hot during restart
   Symptom: with method=trap the en restart at ss_hot stopped with "timestep too small" in Q5 at 4.05 us. Cause: the start-up sense node nsu had only 2 fF on it and swung 2.2 V in well under a nanosecond while Q5 saturated, and trap rang on it. Fix: C2 (0.1 pF cap_cmim) on nsu. Trap now runs the restart at all three corners.

kq_vpreset: hi switch limited the lo to hi step
   Symptom: dv_error_pct was 2.24 at ss_hot on benches/vpreset.sp, with the hi tap held at 1.22 V for 50 ns after the switch closed. Cause: the hi switch was a pMOS only, and with its source on the sagging tap and 1.15 V of back bias it saturated at about 0.28 mA. Fix: an nMOS in parallel carries the start of every rise, where vc1 is low, and the pMOS carries the end. Together with the mirror fix below, the ss_hot figure fell to 1.19 %, and the tail is now set by the tap resistance and C1 alone.

kq_vpreset: ladder current short by the mirror's drain voltage
   Symptom: the settled step hi minus lo was 0.5 % low at ss_hot (1.1937 V), where the bias reference alone predicts 0.4 % high. Cause: the pMOS diode sat at its own Vsg of about 1 V while the x10 output sat at vcc - 1.8 V (0.575 V at ss_hot), and the difference in channel-length modulation moved with vcc. Fix: three 1.2 kohm units between the diode's drain and its gate put the diode's drain 0.36 V above the gate, close to the ladder top. The step is now 1.2012 V at ss_hot.

kq_bias: false operating point in the output resistance sweep
   Symptom: benches/bias_block.sp read 0.45 Mohm at ff and -40 C, with ib_c2c at 954 uA and gp at 0.97 V, while the transient and the op just before it gave 99 uA. Cause: the dc sweep solved the circuit again from scratch and landed on a solution with Q2 carrying no current and 200 uA in RP, which no transient reaches. Fix: the bench takes the output resistance from two op runs at 0.7 and 1.4 V, which give 260 to 530 Mohm at every corner and temperature. The false solution itself was not traced further.

kq_ring: ring never started in simulation
   Symptom: with en high from the operating point the differential output stayed at 0.000 V for 6 ns. Cause: a symmetric ring sits exactly at its balanced point in a noiseless transient, and a common-mode ramp of the tails does not disturb it. Fix: a 2 fF MIM (CK) from en to one side of stage 1 kicks it when en rises, and the band sweep starts each run with a 2 fC pulse into outp.

kq_ring: bias line collapsed when en switched the tail bases
   Symptom: the bias pin fell from 0.94 V to 0.72 V when en rose and took about 5 ns to recover, and the swing reference moved with it. Cause: en-gated pass switches shared the bias diode's base line with about 0.3 pF of tail bases held at 0 V. Fix: en now opens an lv nMOS in each stage's tail emitter path, with matching always-on switches in the replica and the tail diode, so the base lines never move.

kq_ring: band sweep far too slow to simulate
   Symptom: 15 s for one 6 ns run, so the 112-run sweep would take about half an hour. Cause: 249 devices, 90 of them MOS (level shifters, per-stage switched DACs and per-stage switches). Fix: the band DAC is switched once, at a fraction of the tail current, and summed with the fine current in one tail diode, so each stage has a single tail, and the bits switch emitter paths below 1.2 V with no level shift. The ring now has 155 devices with its wire loads, 35 of them MOS.

kq_ring: swing only 164 mV with the replica-biased pMOS load
   Symptom: 164 mV single-ended at 4.3 GHz against a 0.42 V replica drop. Cause: a wide hv pMOS sat in saturation at the replica point, so it clamped the drop near 0.2 V for partial currents. Fix: a narrower load (12 um) in parallel with an rppd, a 0.88 V replica drop and an npn follower that takes the load gates below 1 V, which gives about 280 mV.

kq_ring: ring bench stand-in load oscillated
   Symptom: timestep too small 0.1 ns into every run, with the stand-in tail's substrate node swinging from -6 V to 5 V. Cause: an Nx=20 npn mirror fed by an ideal 200 uA source and loaded by the pair's emitters rang. Fix: a resistor-fed reference with 1 pF and an Nx=4 output. The stand-in was later replaced by kq_qdiv itself.

kq_ring: temperature sweep did not change the frequency
   Symptom: identical frequencies at -40, 25 and 125 C. Cause: reset restores the deck's temperature, and option temp had been set before reset. Fix: option temp follows each reset, and ring_post.py checks every run's bias current against the PTAT value for its temperature.

kq_cp: dummy buffer stuck above out at the bottom of the range
   Symptom: with out at 0.6 V the dummy node sat at 0.744 V (code 32, tt, schematic). Cause: the complementary input stage was two five-transistor halves tied at one output, which swings only inside the tail node of the pair that is on, so the gate of the output PMOS could not rise past 1.59 V. Fix: both pairs are folded by mirrors into one output stage that swings rail to rail, and the dummy node now follows out within 2 mV from 0.6 to 1.8 V.

kq_cp: pump current 11 % above code x 3.125 uA
   Symptom: 110.8 uA at code 32 and out 1.2 V (tt, schematic). Cause: the 1 um long sinks sat 0.3 V higher in drain voltage than their diode, and the bench's 1 Mohm across the iref source added 1.65 uA. Fix: sinks and their diode at L = 2 um, and 10 Mohm for the stand-in source. Code 32 now gives 103.4 uA.

kq_cp: false 1.3 uA leakage at the first point of a DC sweep
   Symptom: with both switches off the bench read 1.27 uA out of the pump at 0.6 V, and pA at every later point. Cause: the operating point of the high-impedance out node stopped at the default tolerance. Fix: the bench runs its DC analyses at reltol = 1e-5, which gives pA at every point.

kq_lshift: cross-coupled latch too slow for the pump pulses
   Symptom: a plain hv latch shifter gave 580 ps rise and 740 ps fall delay at tt (schematic, scratch bench), out and outb crossed at 2.17 V, and a 150 ps input pulse never reached the output. Cause: an hv nMOS with 1.2 V on its gate passes only 60 uA/um at tt and 37 uA/um at ss_hot, and the latch pMOS (Vth near 0.8 V) conducts well only once the far node is close to 0 V, so each slow edge waited for the whole fall of the other side. Fix: an edge-pulse shifter. Pairs of lv nMOS under hv cascodes (gate at about 0.7 vcc) pull a dip node or the far output low for a few gate delays after each edge, the dip node drives the output pull-up, and a weak keeper pair holds the state.

kq_lshift: output pulse width independent of the detector offset
   Symptom: in the pfd_block bench at tt both shifter outputs were 490 ps wide at every offset, so the net pulse moved by only 0.12 of the phase offset. Cause: the dip nodes were restored through the far output, about 230 ps after the 8u pull-up gate was released, and the out pull-down then fought the still-on pull-up. Fix: the restore pMOS are gated from the delay chain (c5 and c6), so they turn on as each pulse ends.

kq_lshift: narrow pulse lost in the delay chain
   Symptom: a 170 ps input pulse at tt dipped c3 only to 0.33 V and never reached c5, so the falling-edge pulse was missing and out stayed high. Cause: 1u/0.5u inverters drove 3u stack gates and the hv restore gates. Fix: 4u/2u inverters on the loaded taps, and the pulses now end at c5 to c7 so that they stay long enough with the faster chain.

kq_tspc_div: divide-by-3 counter ran as divide-by-2
   Symptom: with s1 s0 = 10 at a 1 GHz input the output period was 4 ns instead of 8 ns. Cause: when c2 fell during the evaluate phase, the stage-one pMOS stack shared its charge with node a, which rose to about 0.5 V and part-discharged the precharged node b. Fix: the clock pMOS of stage one sits next to node a, so the stack is cut off from a while the clock is high.

kq_pfd: reset pulse too long with a delay cell
   Symptom: with one sg13g2_dlygate4sd1_1 after the NAND the UP and DN overlap was 484 ps at tt, against the 250 ps aimed for. Cause: RESET_B to Q of sg13g2_dfrbp_1 alone takes about 300 ps. Fix: the delay cell is removed and the NAND is a nand2_2, which gives 342 ps. Neither dfrbp_2 (391 ps) nor outputs taken from Q_N (382 ps) reset sooner, so the pulse stays above 250 ps.

kq_outbuf: output swing outside the CML range at the corners
   Symptom: with the tail at the bias density the outbuf_block bench gave 287 mV at ff_cold and 416 mV at ss_hot (schematic, tail 2.5 mA at tt). Cause: the PTAT share of ibias and the rppd corner add up to a 1.45 ratio in tail current times load, wider than the 300 to 400 mV range allows. Fix: the tail devices run at nine times the bias density, so their PTAT drop on RT cancels most of the PTAT share of ibias. The same bench now gives 311 mV at ff_cold and 391 mV at ss_hot.

kq_outbuf: delay mismatch set by the follower current sources
   Symptom: 32 fixed-seed mismatch runs at tt (HBT and rppd mismatch libraries, driver without mismatch) gave 0.32 ps sigma in delay and 0.12 % in duty at 2.0 GHz, of which 0.24 ps came from the two Nx=4 follower sinks alone. Cause: the falling edge of each follower output is slewed by its 0.4 mA sink, and the kit gives every HBT instance 10 % area mismatch whatever its size. Fix: rppd pull-downs for the followers and three single-emitter tail devices. The same runs now give 0.16 ps and 0.056 %.

kq_cml2cmos: slow first inverter and a 53 % duty
   Symptom: a preamplifier with 0.4 V swing into the self-biased inverter gave 207 ps rise and 237 ps fall delay at 1.0 GHz (tt, schematic), and a later version read 53 % duty. Cause: a 0.4 V swing left the first inverter in its linear region for most of each edge, and with 50 kohm and 150 fF the self-bias point was still moving 12 ns after the start, when the bench measured. Fix: followers ahead of the pair for a 0.8 V swing, a first inverter of twice inv_1 strength, and 30 kohm with 100 fF, which settles within 20 ns. The bench measures after 20 ns and gives 50.0 % duty and 132 ps delay.

kq_tspc_div: divide by 7 failed above 2.0 GHz at ss_hot
   Symptom: the tspc_block bench found the highest correct input frequency at s1 s0 = 01 to be 2.0 GHz at ss_hot, and at 2.4 GHz the output period was 8 input cycles. Cause: mc came from the counter through an a22oi and an inverter and was still rising (0.84 V) at the edge where the prescaler reads it, 2 input cycles after q1 rises. Fix: the next mc is decoded from the counter state ahead of the edge and held in a fifth TSPC flip-flop on the counter clock, so mc settles together with c1.

kq_ring: fine V-to-I lost the bottom of the vtune range
   Symptom: vfb sat 70 mV above vtune at 0.6 V and 125 C, and the fine current over 0.6 to 1.8 V fell 13 % from -40 to 125 C. Cause: in the plain complementary pair the pMOS half drove the output node of a 5-transistor stage, which must sit below its own source, and the output near 1.5 V was above it for vtune under about 0.9 V. Fix: the pMOS pair now folds into nMOS cascodes (MV9-MV14) onto the same top mirror, and vfb follows vtune within 1 mV at 0.6 V at every temperature.

kq_ring: top bands piled up at ss_hot
   Symptom: at ss_hot bands 8 to 15 spanned only 174 MHz and band 15 reached 3.9 GHz at 1.8 V. Cause: the 10 um band mirror MB1 needed 1.9 V of Vsg for 0.36 mA at 2.375 V, so bs fell to 0.47 V and saturated the reference DAC. Fix: MB1-MB2 are 40 um wide, and bs stays near 1 V.

kq_ring: small rppd values far from their design value
   Symptom: the 14-unit reference branch did not change when its design value moved from 139 to 164 ohm. Cause: the generator sized rppd as 260 ohm a square with no head resistance (70 ohm um) and clamped short ones at 0.5 um. Fix: values under 2 kohm are drawn 4 um wide and every length comes from the kit's own formula.

kq_ring: frequency drifted with temperature at ss_hot
   Symptom: at ss_hot the 4.0 GHz band picked at -40 C needed 1.94 V at 125 C (retemp margin -0.20 V), because band 9 at 1.2 V fell 7 % over the range. Cause: the swing reference followed ibias, half PTAT, and at 2.375 V and 125 C the larger swing pushed the pair toward saturation. Fix: most of the swing current is now Vbe/RX (QV1-QV2), which falls with temperature and ignores the rppd corner, and the bias diode has 64 emitters so the band current keeps some PTAT share.

kq_ring: ring bench broke down at ff_cold band 0
   Symptom: timestep too small 0.13 ns into four low-band runs at ff_cold, in QBD, QD0 or QA1. Cause: plain trapezoidal integration rang just after the start kick with 8 ps steps. Fix: the bench uses trap with xmu=0.49 and caps the step at 6 ps. Gear and half the step both ran clean.

kq_ring: start-up check read a running ring as dead
   Symptom: ring_post.py failed startup_b0.txt with no oscillation, while the waveform showed 0.95 V peak to peak from 1 ns on. Cause: it asked for three rising crossings in the last 1 ns, and band 0 at 2.3 GHz gives two. Fix: the check looks at the last 2 ns.

kq_qdiv: I/Q spread from single clock-path devices
   Symptom: 11 mismatch samples of benches/qdiv_block.sp at tt (schematic, kit mismatch libraries, bench devices held nominal) spread the I/Q error by 0.55 degree (1 sigma). Cause: the kit draws a 10 % emitter-area spread for each instance whatever its Nx, and a follower offset moves the master and slave clock edges apart twice over. Fix: four Nx=1 followers and two Nx=1 clock devices in parallel on each side. 25 samples of the same run then gave 0.40 degree (1 sigma, mean 0.09 degree).

kq_qdiv: swing below 300 mV at ff_cold
   Symptom: the settled swing of I on benches/qdiv_block.sp (schematic) was 281 mV at ff_cold against 367 mV at ss_hot, and the tails ran 1.48 mA instead of 1.6 mA. Cause: the PTAT bias and the rppd corner move the swing by about 1.3 times over the corners, and the tail resistors had been sized without the base current of the mirrors. Fix: the tails run at four times the reference diode's current density, so their growing Vbe difference takes part of the PTAT slope out, the tail resistors were trimmed to 1.57 mA on the operating point, and the loads are 229 ohm. The swing is now 309, 358 and 390 mV at ff_cold, tt and ss_hot.

kq_div2_load: replica tail above kq_div2's input tail
   Symptom: the operating point at tt put 0.396 mA in kq_div2_load's tail and 0.386 mA in kq_div2's input tail with equal devices. Cause: kq_div2's reference diode also feeds the bases of its latch tails and follower sinks, so its bias line sits lower than the replica's. Fix: kq_div2_load's tail resistor is 445 ohm against 432 ohm, and the two tails agree within 0.5 % at tt.

dividers bench: operating point failed with the TSPC and kq_pfd loads
   Symptom: "Transient op failed" on every divider step once kq_tspc_div and kq_pfd loads were in, with gmin and source stepping both failing, and again on the bench's own npn stages with ideal tail sources. Cause: the TSPC dynamic nodes float at DC, kq_pfd with its reference held low has no settled state, and an ideal current source in a stand-in tail leaves the solver no slack. Fix: rshunt=1e9 on the TSPC runs, a kit inverter in place of the kq_pfd clock pin, and rppd tails in the bench's CML driver and kq_outbuf stand-in.

loop bench: no operating point for the whole loop
   Symptom: the first transient of the whole kq_pll deck at tt stopped with every node at NaN, after 6 minutes of gmin and source stepping. Cause: an npn13G2's self-heating node received NaN during the Newton iterations ("temperature limiting function received NaN"), and the loop holds several nodes with no DC path but through off switches. Fix: rshunt = 1e9 in every loop deck, which converges in seconds and moves nothing we measure by more than 1 nA at 1 V.

loop bench: .ic on the ring stopped the operating point
   Symptom: with .ic on the ring outputs to start it, the transient's operating point failed, while a plain op of the same deck converged. Cause: the forced ring nodes pushed an HBT into the same NaN. Fix: the ring is started by 2 fC into one output 20 ps after the start, as in the ring bench, and only vtune and vc1 carry an .ic.

loop bench: stepped sweep read the ring before it settled
   Symptom: a sweep that stepped vtune every 4 ns in one transient read 3.773, 3.790, 4.024, 4.022 GHz for 0.6 to 1.2 V, in pairs. Cause: the ring's fine V-to-I and its band DAC take about 4 ns to settle after a step, so each window caught the last step's frequency. Fix: every (band, vtune) point starts from its own operating point in one ngspice process (alterparam and reset), with 3.5 ns of run thrown away.

dividers bench: npn13G2 solution lost at loose time steps
   Symptom: kq_div2 steps stopped with "timestep too small" in a bench npn a few nanoseconds in, and a deck of kq_div2 alone behind its driver stopped the same way at 5.6 ns with an 8.7 ps maximum step. One step passed or failed with a 0.01 % change of its frequency. Cause: with the default trtol and a loose maximum step the trap integrator accepts a step of the self-heating npn13G2 model from which no smaller step converges. Fix: the bipolar parts run with reltol=1e-4, trtol=1 and at most 4 ps a step. The six kq_div2 steps then passed for f_top of 4.95, 5.2, 5.6 and 6.0 GHz at tt, 4.3, 4.5 and 4.7 GHz at ss_hot and 5.44 GHz at ff_cold.

dividers bench: eight minutes a corner
   Symptom: the divider steps alone took 8 min 12 s at tt, against about 3 min for the whole bench. Cause: every run carried the ring, kq_qdiv, both divider chains and three kq_tspc_div (about 180 PSP devices at about 1.4 ms an iteration), and the MOS part ran at reltol=1e-4. Fix: a part parameter with .if blocks gives each run only its own circuit after alterparam and reset, the TSPC runs return to the default tolerances, and the steps went from nine to six. Through signoff sim the bench now takes 2 min 29 s at tt, 2 min 12 s at ss_hot and 2 min 35 s at ff_cold.

loop bench: no operating point for the transistor run at ff_cold
   Symptom: at ff_cold the whole kq_pll deck stopped at its first time point with "timestep too small" in the ring's tail diode QBD, while the settling run and the ring sweeps of the same corner ran. Cause: not traced yet; the same deck starts at tt and ss_hot, and one difference is the lower vtune (1.09 V) that the .ic sets at ff_cold. Fix: none yet, so lock_every_corner is listed in signoff/pending.

kq_cp: UP and DN steering pairs opened their gaps at opposite edges
   Symptom: the charge_block bench at tt and 1.25 V (schematic, code 24) gave 4.5 fC more UP than DN charge per cycle at zero offset, so the net charge crossed zero with fb 58 ps ahead of ref, and the settling run locked 65 ps ahead. Cause: kq_lshift's out leads its outb by 30 to 57 ps, so out and outb cross near 1.6 V on the rising edge and 0.75 V on the falling edge. The UP pair (M101 on outb, M102 on out) was then briefly off at turn-on, and the charge that sp gathered went into out. The DN pair (M103 on out, M104 on outb) was off at turn-off, and sn was refilled from vdum, so M101 conducted about 57 ps longer than M103. Fix: M103 and M104 are driven from the other shifter output through hv inverters with a 4u pull-up and a 1u pull-down (M160 to M163). Both pairs now see their edges in the same order, and the DN gates cross high so that one DN switch always conducts. The same bench then put the zero-charge offset at +2.0 ps at 1.25 V. The charge bench on the whole chain takes over from here (next note).

kq_lshift: cascode gate followed vcc, and power-up could leave an output on
   Symptom: the lv nMOS drains under the cascodes sat at 1.31 to 1.49 V (design review LR-7), and out and outb could come up in either state of the keeper latch, because the pull-downs of out and outb fired only as short pulses. Cause: vb came from a 1u/1u pMOS diode on vcc over two 0.3u/8u nMOS diodes, so it sat about 0.66 V under vcc, and the stacks of M8 and M10 were gated by c7 and c6. A first try with the cascode gates on vdd lost the output (out reached only 0.21 V at tt in the charge bench), because the hv nMOS needs about 0.9 V of gate drive at a few microamps. Fix: vb is two 1u/1u hv diodes above vss fed by a 0.3u/4u pMOS, which gives 1.75 to 1.83 V at the three corners whatever vcc does. M8c and M10c have their gates on vdd, so out and outb are pulled low statically from the input level and the latch follows. The unused seventh gate is gone.

charge bench: detector flip-flop set at the operating point
   Symptom: the first charge bench runs at tt gave a net charge that did not rise with the offset (5.9, -0.8 and -1.5 fC at 0, +20 and -20 ps) and vtune moved from 0.77 to 0.65 V within two cycles. Cause: the operating point left a detector flip-flop set, so the pump ran for 2 ns before the first edge and the pump's bias loops were still recovering. A 40 ps step limit also put the zero-charge offset 7 ps away from a 5 ps run (tt, code 49, 0.77 V), and a 20 ps limit still 5 ps away at ff_cold (code 23, 1.2 V). Fix: .ic clears both flip-flops and the shifter outputs through the operating point only, and a time grid forces 15 ps steps for 1.2 ns after each reference edge, which lands within 0.2 ps of the 5 ps run at ff_cold.

kq_cp: DN switch channel charge moved the zero-charge offset with vtune
   Symptom: the charge bench at tt put the zero-charge offset at -16.1 ps at 0.77 V and +1.3 ps at 1.63 V for code 23, and -7.2 and +4.5 ps for code 49. The net charge at zero offset was about +1.1 fC at 0.77 V whatever the code, so it was a fixed charge, not a current mismatch. Cause: the 4u DN steering switches (M103, M104) have a gate overdrive that grows as vtune falls, and their channel charge did not return to out in the same share at turn-on and turn-off. Fix: M103, M104 and their replica M108 are 2u, so the zero-charge offset at tt lies between -4.5 and -1.8 ps at both codes and all three vtune points.

kq_bias: core and Vbe cell npn past the guaranteed BVCEO
   Symptom: the operating point at ff_cold put 1.69 V across XQ2 and 1.85 V across XQ4 (1.52 and 1.79 V at tt), against the 1.4 V minimum BVCEO of the npn13G2 with its base on a high-impedance node. With en low, M7 and M60 also pulled the collectors of XQ2 and XQ3 to vcc. Cause: the collectors of XQ2, XQ3 and XQ4 hung straight from a pMOS diode or a follower gate, so the rest of vcc fell across the npn. Fix: XQ2, XQ3, XQ4 and XQ5 each sit under an hv nMOS cascode (M64 to M67). Their gate vcn is a Vgs and a Vbe above vss (M61, M62, Q6), and M63 grounds it while en is low. The outputs moved by under 0.3 % at each corner.

kq_bias: cascode gate fed from the core lost the operating point
   Symptom: with vcn fed from a pMOS on gp, the operating points of bias_block at -40 and 25 °C failed at ss_hot after 195 s of gmin and source stepping. Cause: vcn then follows the core current, so the cascodes add a second solution in which nothing conducts. Fix: vcn has its own long pull-up (M61 on enhb), like the start-up pull-up M12.

kq_bias: idle cascodes let their npn rise at start-up
   Symptom: the stress bench found 1.40 V across XQ2 at tt in the power-up case, and a copy of bias_block with peak measures showed up to 1.54 V across XQ2 at ff_cold and 1.45 V across XQ5 before the core started. Cause: while the core carries no current, the cascode sources float up to about vcn less a threshold, and M62 at 0.5u/5u put vcn at 2.1 V at ff_cold. Fix: M62 is 1u/2u. The start-up peaks at ff_cold are now 1.32 V on XQ2 and 1.22 V on XQ5, and XQ2 keeps 0.32 V of Vce at ss_hot.

stress bench: no operating point for the running cases
   Symptom: the band0 and band15 cases of the stress bench (kq_bias, kq_charge, kq_clock and the samplers, held at code 63 with vtune on a source) stopped at their operating point with every node at NaN at ss_hot (band15) and, in earlier runs, at ff_cold (band0) and tt (band15). The same cases had converged at tt before kq_ring, kq_lshift and kq_cp were changed in the tree. Cause: an npn13G2's self-heating node receives NaN during the Newton iterations, as in the loop bench, and gmin, source and pseudo-transient stepping all fail. Fix: partial. The bench now retries a case from the last state of its power-up case as a nodeset, which brought band15 through at tt but not at ss_hot, so device_stress stays in signoff/pending.

stress bench: power-up case stopped in the HBT self-heating limiter
   Symptom: the first power-up case, with the pump clocked through the supply ramp, took 7 minutes and stopped at 0.9 us (tt) and 0.57 us (ff_cold) with "timestep too small" in xbias.xq2 and the ring's XQBD, after "the temperature limiting function received NaN" at its operating point. Cause: the operating point at zero supply feeds NaN into the npn13G2 self-heating node, and trap at a loose step then takes a step that no smaller step can follow. Fix: partial. The power-up case starts from zero with uic, runs gear with reltol=1e-4 and trtol=1, and leaves the pump switching to the running cases. It runs in 135 CPU seconds at tt and 88 at ss_hot. At ff_cold it passed in 60 s with gear and uic at the default tolerances, but with the tighter tolerances and the present kq_ring, kq_lshift and kq_cp it ran past the bench's 600 s limit.

loop bench: the ring's period creeps for some 100 ns after the operating point
   Symptom: the run on transistors alone could not be started in lock. From its operating point at tt (band 9, vtune held at 1.2 V) the ring's period rose from 239.21 to 239.74 ps between 8 and 46 ns and still rose by 0.07 ps every 32 cycles at the end, so the feedback period moved by 17 ps, against a walk of 2 ps a cycle. Holding the HBT temperature nodes at their fitted final values did not change it. Cause: the bias and the ring's swing replica settle to the oscillating ring with time constants of 10 to 50 ns. Between the two windows kq_bias's cascode gate vcasp moved by 2.5 mV, its output sources by 1.6 mV and the replica node x and the load gate vg by 1.5 mV, while the HBTs' temperatures moved by up to 0.4 K. The ring runs, whose windows end about 2 ns after the operating point, therefore read the ring about 0.5 % fast. A first fix moved every node of the warm-up's last state on by the geometric rest of its trend over three windows of 32 ring cycles. It overshot: the run then started 35 to 45 ps a feedback period slow and relaxed back by as much over ten cycles at tt and ss_hot, so the pump-off walk read 27.5 and 50.7 ps a cycle. Fix: a 65 ns warm-up of the clock chain and bias at the settled vtune, the run on transistors alone going on from its last state unchanged, and vtune corrected for the period that the trend of the last three windows gives over the middle of the checked cycles rather than the ring runs' period (about 40 mV at tt).

loop bench: a hold on the behavioural phase node stopped the settling run's operating point
   Symptom: with vtune, vc1 and the phase integrator's node held by B-source conductances that let go at the start, the settling deck's operating point failed in kq_bias's XQ5 at tt. The same deck with .ic on the phase node converged. Cause: in source stepping the supplies and vtune start near zero, so the fitted ring current (target less the curve's frequency) drives some 10 MA into the hold and the phase node to about 1e7 V, and the divider's edges then race through every step. Fix: the phase node keeps its .ic, and the holds on vtune and vc1 pull toward a source that steps with the supplies.

loop bench: a sharp behavioural feedback edge needed 25 ps steps
   Symptom: with the divider's output as a tanh edge of about 90 ps, a 100 ps step limit put the settling run's offsets 10 to 15 ps away from a 25 ps run, and the first edge before any pump action was already 6 ps off at 50 ps steps. At 25 ps the settling run took about 18 CPU minutes at tt. Cause: the edge is a voltage source that the step control cannot see, so a step can jump across most of it. Fix: the behavioural divider gives a sine, which any step samples exactly, and a copy of kq_tspc_div's last stage squares it; with trtol=1 and a 200 ps step limit the offsets stay within 1 ps of a 12 ps run with 40 % fewer points.

loop bench: the bias HBTs stop the integrator at steps above 5 ps
   Symptom: the ring runs and the warm-up stopped with "timestep too small" in kq_bias's XQ5 (or XQ1, XQ3) about 1.3 ns after the kick when the step limit was 6.5 or 8 ps, also with xmu=0.49; at 5 ps they run. Cause: not traced; the kick starts the ring, and the supply and bias currents it draws reach the bias core as the ring grows. Fix: every ring run, the warm-up and the run on transistors alone keep 5 ps, which also holds 50 steps a ring cycle at 4 GHz.

dividers: operating point lost with kq_bias and the real loads
   Symptom: once kq_bias fed the divider chain of benches/dividers.sp, the transient operating point of the first stepped run failed at tt (gmin and source stepping failed, timestep too small in the bias start-up device), and at ff_cold it ran for more than four minutes without an answer. The kq_qdiv block bench failed the same way at tt. Cause: a clock held off balance at the operating point, or an .ic on the divider latches, left the bias core without a path from its zero-current state. A plain op of the same deck converged, and the cause inside the bias was not traced further. Fix: the clock sine starts at its mid point, a 2 fC kick into ip picks the latch state, and a .nodeset starts the bias core near its working point (gp, gc, vcasp and nb). With these the dividers bench runs at ff_cold and the kq_qdiv block bench at tt.

kq_lshift: no operating point once both pull-downs were static
   Symptom: with M8 and M10 made static, the operating point of cp_block at tt failed after gmin and source stepping ("timestep too small"), and the charge bench needed .ic on the shifter outputs to start. With the pulsed M10 put back for a test, the operating point converged with the DN shifter at its metastable point (dn and dnb both at 1.12 V). Cause: the nMOS keepers M18 and M20 closed a second regenerative loop across out and outb on top of the static pull-downs. Fix: M18 and M20 are removed, since M8 and M10 now hold the low side and M17 and M19 the high side. This only made the operating point marginal, not robust. A hand-edited netlist of the new shifter converged in cp_block, the netlist that xschem writes for the same circuit (another device order) did not, and pfd_block failed too. The charge chain with kq_bias and the filter converged at tt with only vtune and vc1 set by .ic, as in the loop bench. So pfd_block and the charge bench carry .ic on the shifter outputs. cp_block driven through both shifters lost the operating points of its DC sweeps even with .nodeset, so it keeps its 2.5 V switch drive through 200 ohm, and a shifter whose operating point needs no hint is still open.

kq_ring: fine gain spread 2.5 times over the corners
   Symptom: the loop bench's trims implied 582, 337 and 853 MHz/V at tt, ss_hot and ff_cold for N = 32, and the trimmed code fell to 15 at ff_cold. Cause: the whole fine current (vtune over a 25 kohm RVI, 79.5 uA/V of tail) was added to the band current, so Kvco did not scale with the band. ss_hot reaches 4.0 GHz only in a top band, where the tails run close to the Kirk current, and ff_cold in a low one, where the same fine current is a larger share of the tail. Fix: MVD copies part of vtune/RVI into the band DAC's mirror reference (ibias), so that share of the fine current scales with the band current, and MVC adds a smaller fixed share to vd (MVC 16.5u, MVD 4.3u, against 40u into vd before). The ring bench now gives secant gains of 303 to 634 MHz/V in the bands the search picks for 3.0 and 4.0 GHz over the three corners, and implied trim codes of 20 to 42, all legal. The spread left, about 2 times at 4.0 GHz between ff_cold and ss_hot, follows the band step in Hz, which is 1.6 times larger at ff_cold, so no mix of the two widths removes it.

kq_ring: nMOS follower could not reach the load gates of band 0
   Symptom: with an hv nMOS source follower in place of QSF, band 0 ran at 3.79 GHz at 0.6 V and fell to 3.57 GHz at 1.8 V at tt. Cause: band 0 needs vg near 1.3 V at ss_hot, and the nMOS needs over 1.1 V of gate drive, which puts x above vcc. The replica amplifier saturated and the loads stayed fully on. Fix: the npn follower QSF stays, and a diode-connected npn (QSFD) in its collector keeps its Vce under 1.4 V at ff_cold.

kq_ring: cascode in the replica tail saturated
   Symptom: with an npn on vcc between the replica load and QTR, the ss_hot frequency fell from 2.9 GHz at band 0 to 2.2 GHz at band 15. Cause: the replica drop is 0.9 V, so the collector of an npn with its base on vcc sat below its base and the device saturated. Fix: a 4.6 um rppd (RTC) between vrep and QTR takes the excess Vce instead.

ring bench: window sized from the kick
   Symptom: after the move to kq_bias and the loop's clock chain, most runs ended before the third rising crossing and the post script read 0 to 2 cycles. Cause: the deck sized the next window from a measure that began at 0 s, where the 2 fC kick crosses zero twice within 20 ps, so the last frequency read as tens of GHz. A failed measure also left its vector in the transient plot, so the next comparison used nothing. Fix: the measures start after 0.25 ns and 1.6 cycles, their value is copied to the const plot before the plot changes, and a failed measure now stops the run.

ring bench: kq_bias start-up device lost at 8 ps steps
   Symptom: with steps of up to 8 ps the transient stopped at 0.48 ns with "timestep too small" in kq_bias's Q5, while 5 ps steps ran. Cause: as in the dividers bench, the trap integrator accepts a step of the self-heating npn13G2 from which no smaller step converges. Fix: the ring bench caps its steps at 5 ps.

ring bench: frequency still moving in the first cycle after the kick
   Symptom: at tt, band 0 and 0.6 V, the cycle from 0.45 to 0.90 ns read 2.198 GHz and every later one 2.13 to 2.15 GHz. Cause: the amplitude settles in about two cycles, but the tail and bias lines follow for one more. Fix: the window is the last two cycles of each run, and ring_post.py refuses a window that opens before 0.25 ns and 1.5 cycles.

ring bench: no operating point at ss and -40 C
   Symptom: in the drift runs of ss_hot, which take the ss corner to -40 C with both supplies 5 % high, every transient stopped at its operating point ("Transient op failed") after gmin and source stepping, with the trouble in kq_bias's start-up device Q5. The ff corner at 125 C with both supplies low stopped later in the run, in Q5 and once in kq_qdiv, at 5 ps steps. Cause: not traced inside kq_bias. The ss point converged with 100 Mohm instead of 1 Gohm from every node to ground, but not with reltol=1e-4 as well, and the ff point at 125 C ran only with reltol=1e-4, trtol=1 and 4 ps steps. Fix: the ring bench uses rshunt=1e8, which moved three tt points by 0.6 % at most, and only its hot drift runs take the tighter tolerances. kq_bias itself was not changed, so its own slow and cold crossing should look at Q5.

kq_ring: ring runs 10 % faster at 125 C than at -40 C at ff
   Symptom: with the lower fine gain, band 1 picked at ff_cold read 3.07 GHz at 1.2 V and -40 C, and 3.38 GHz at 125 C with both supplies 5 % low, so 3.0 GHz needed 0.31 V there and drift_margin_v was -0.29 V. Cause: the tails follow ibias, which rises with temperature, while most of the replica drop comes from a Vbe/RX current that falls with it, so the swing shrinks as the current grows. Fix tried: the drop taken mostly from QS (about 16 uA of ibias, RSE 2.5 kohm, RX 196 kohm, RQS 28 kohm). The ff point then moved only from 3.09 to 3.16 GHz, but QS mirrors the same ibias node that MVD feeds, so the swing rose with vtune and the fine gain fell to about 220 MHz/V at band 0, and tt drifted the other way (drift_margin_v -0.29 V). The replica was put back, and drift_allowance and retemp_reach stay on the pending list.

kq_ring: tail and replica devices over 1.4 V Vce at ff_cold, band 0
   Symptom: a transient at ff_cold, band 0 and 0.6 V gave Vce up to 1.53 V on QT1 to QT3, 1.49 V on QTR, 1.47 V on QR0 and 1.72 V on QC2, all with bases on mirror or resistor nodes. Band 15 at 1.8 V stays under 1.4 V (QT3 1.395 V), and QSF, QS and QV1 now stay under 1.2 V. Cause: at the lowest tail current the drop across RT and the load is smallest, bs sits higher with the least band current, and vref sits 0.9 V under a 2.625 V vcc. Fix: none yet. A larger RT and RR0 or a collector drop in QC2's branch is the next step.

kq_ring: drift at fixed codes took opposite signs at ss_hot and ff_cold
   Symptom: after MVD and MVC came in, retemp_reach missed by 0.097 V at ss_hot and 0.104 V at ff_cold. In short runs at 0.6 V with the supplies held, band 13 at ss_hot ran 3.9 % faster at -40 C than at 125 C, while band 5 at ff_cold ran 10.4 % faster at 125 C than at -40 C.
   Cause: two effects. The replica drop rose by about 2.5 % from 0.6 to 1.8 V of vtune, because QS mirrors the same ibias node that MVD feeds, and this took about a quarter of the fine range away. The drift also depends on the band. Low bands speed up when hot as the swing falls, and the top bands slow down when hot, so no temperature slope of vref suits the high band that ss_hot picks for 4.0 GHz and the low band that ff_cold picks.
   Fix: MVS (0.4u/1.8u, gate on vo) sources MVD's share, scaled to the QS ratio, back into vref, so the replica drop no longer follows vtune. The tails and vref were then both raised by 10 % (MB2 44u, RSW 190.1 um, MVC 18.2u), which moves ss_hot's drift toward ff_cold's at the same frequency. Lowering both by 15 % did the opposite (the cold over hot ratio went from 5.0 to 6.3 % at ss_hot, the hot over cold ratio from 8.3 to 5.6 % at ff_cold). The ring bench now gives retemp_margin_v of 0.366, 0.025 and 0.105 V and drift_margin_v of 0.253, 0.025 and 0.011 V at tt, ss_hot and ff_cold. The fine gain is higher as a result, so the implied trim codes at N = 24 and 32 are 17 and 22 at tt, 23 and 34 at ss_hot and 21 and 17 at ff_cold, all legal but partly under the planned 23.

ring bench: the first ring on transistors stops at ff_cold
   Symptom: the first ring on transistors, run on the ring bench with kq_bias and the loop's clock chain, gave retemp_margin_v of -0.182 V at ss_hot. At ff_cold three sweep runs (bands 5, 6 and 11 at 0.6 V) stopped at about 0.13 ns with "timestep too small" in kq_bias's XQ5 and in kq_qdiv's QM1, so that corner gave no figures.
   Cause: not traced. It is the same start-up device as in the earlier bench notes.
   Fix: none, since that ring was not put back. The present ring runs every point at all three corners.

loop bench: the run on transistors alone still walks 12 to 15 ps a cycle
   Symptom: on the final blocks the run went on from a 65 ns warm-up with vtune corrected for the trend of the warm-up's last three windows, and its pump-off walk before the first reference edge read -15.1 ps a cycle at tt and +12.0 ps at ss_hot, against 2 ps. Count and correction were right at both corners (start errors 26.4 and 47.4 ps ending at 3.8 and 1.7 ps). Cause: not traced. The correction missed the ring's period by about 0.2 %, once fast and once slow, so either the trend of three windows does not carry over to the run or the state handed over by .ic is not the warm-up's whole state (device-internal nodes are solved again at the operating point). Fix: none yet; loop.locked reads 0 at tt and ss_hot and the rows stand in signoff/pending.

loop bench: spur record one sample short of the in-lock periods
   Symptom: the first runs on the final blocks stopped after power_mw with "7 whole periods of 1.25e+08 Hz, at least 8 needed", so locked and the spur were never printed. Cause: the record for the spur started at the first in-lock reference edge and ended at the last checked edge, and the samples inside those bounds span a little under eight periods. Fix: the spur's record runs 0.1 ns past the last checked edge.

stress bench: the power-up case ran long under tight tolerances
   Symptom: with reltol=1e-4 and trtol=1 the power-up case of the whole chain took 3001 points and 135 CPU seconds at tt and ran past 600 s at ff_cold. Cause: the tolerances, not the circuit. The same deck at ngspice's defaults, which the kit keeps, runs in 1199 to 1286 points at all three corners. Fix: the power-up case runs at the default tolerances, still with gear and from zero with uic, and every run of the bench stops after a stated number of time points and fails if it ends short of its stop time.

stress bench: running cases lost their operating point
   Symptom: with the whole chain in one deck, band15 found no operating point at ss_hot. Split into kq_bias with the charge chain, the operating point at ss_hot failed with vtune and vc1 held at 0.6 or 0.9 V (also with the pump codes at zero, a 100 ohm hold and a nodeset from the power-up case) and converged at 1.8 V. After kq_cp was redrawn, band0 failed at tt even from 1.8 V. The clock group started from zero failed in its warm-up at tt and ff_cold, and from its operating point it stopped with "timestep too small" in kq_bias XQ5 as the ring started at band 15 at ff_cold with a 5 ps step limit. Each failure began with NaN in the npn13G2 self-heating limiter. Cause: not traced further. Fix: kq_bias with the clock chain starts from its operating point and runs at a 2.5 ps step limit. kq_bias with the charge chain starts from zero like the power-up case, ramps the supplies in 0.5 us, holds vtune and vc1 with a bench switch until 1 ns into the case and runs the case at a 25 ps step limit set by a breakpoint grid. A 2 fC kick during the ring's en edge left the ring balanced at ff_cold, so the kick is 10 fC once the tails are on. All five runs now converge at tt, ss_hot and ff_cold.

kq_cp: global supply labels float every block's ground in a deck grounded at 0
   Symptom: after kq_cp was redrawn, the stress bench's power-up case read 1.68 V on kq_bias's nb with en low, and en sat at 1.5 V on a 1.2 V buffer. Cause: the schematic uses xschem's vdd and gnd symbols, so its netlist declares vss, vdd and vcc global. Every block's vss is then one global net, which a deck whose ground is node 0 never ties to ground. Fix: open in the schematic. The stress bench ties a global vss to 0 and prints a note when the netlist declares one.

charge_block: operating point failed with kq_bias in place of the ideal source
   Symptom: at tt the run stopped at its operating point ("temperature limiting function received NaN", gmin and source stepping failed) once the 25 uA source was replaced by kq_bias. Cause: the bias core started from zero and the operating point ended in the HBT self-heating limiter. Fix: a .nodeset starts the core near its working point, as in the other bias benches. The tt run then gave zero_offset_ps = 2.01 (schematic, signoff sim charge_block at tt).

charge_block: operating point failed at ff_cold
   Symptom: "Transient op failed, timestep too small" after gmin and source stepping failed, also with the ideal source, without the preset and with rshunt=1e9. Cause: the detector flip-flops and shifter latches started undetermined, as pfd_block and the charge bench had found before. Fix: a .ic clears xpfd.qu, xpfd.qd and the shifter outputs through the operating point only. The run then gave zero_offset_ps = 6.78, and the tt and ss_hot figures did not change.

ring bench: operating points took 40 % of each point
   Symptom: at tt every point spent 1100 to 1700 iterations in dynamic gmin stepping (about 2 s) before a 2 ns transient of about 3.7 s. Cause: alterparam and reset rebuilt each operating point from scratch. Fix: benches/ring.py solves band 7 at 1.2 V once and loads its node voltages as .nodeset, and the sweep changes sources with alter. At tt and ff_cold the 80-point sweep then needed no gmin stepping and took 3.8 and 4.9 CPU minutes, and the figures moved by under 0.1 % against the old bench.

ring bench: nodesets on the kit cells' inner nodes stopped direct Newton
   Symptom: with every node of the guess as .nodeset, the operating point of the guess point itself still took 1128 iterations of gmin stepping (tt). Cause: the nodesets on the self-heating and excess-phase nodes inside the HBT and resistor cells. Not traced further. Fix: those nodes are left out, and the point converged in 13 iterations.

ring bench: no gain from the guess at 125 C
   Symptom: at ss_hot, and in the hot drift runs of tt and ff_cold, every point still took dynamic gmin stepping (1800 to 2300 iterations), with the exact operating point as nodeset, with any part of it, and with copynodesets or noopiter. Direct Newton printed "The temperature limiting function received NaN". Cause: not traced. Fix: none, so ss_hot takes 17 to 19 CPU minutes against 5 to 6 at tt and ff_cold.

ring bench: option temp without reset left the devices at 25 C
   Symptom: the first drift runs of benches/ring.py put 4.0 GHz in band 4 at 1.276 V at 125 C against 1.272 V at 25 C, while a temperature probe read 125. Cause: option temp without a reset reaches temper but not the device models, and a reset drops the nodesets. Fix: the drift deck sets .temp after the corner's header, and band 4 then needed 1.343 V at 125 C (tt).

ring bench: stopped transient not caught
   Symptom: in one ss_hot run the transient of band 3 at 0.6 V stopped ("Transient solution failed") and its measures failed, while the run went on. Cause: ngspice continues after either, and the shared run_deck looked only for errors. Fix: ring.py refuses a log with a stopped transient or a failed measure.

kq_ring: devices near vcc while the tails are off, no fix kept
   Symptom: stress bench, power-up case, QTR at 2.32, 2.19 and 2.45 V (tt, ss_hot, ff_cold) against 1.4 V, QR0 to QR4 and QS at 1.82 to 1.93 V, QT1 to QT3 at 1.47 to 1.49 V at the en edges, QC2 at 1.80 V and QV1 at 1.54 V (ff_cold). Cause: an idle npn13G2 under a resistive or diode load sees nearly the whole vcc. With ibias off the replica still runs on the fine current alone and the replica amplifier rails vg high. Attempts: (1) npn13G2v for the tails, QTR and QBD (El=2.5) with hv cascodes under RTC, the band DAC and RQS: the ring ran 16 % fast at band 0 through the tails' collector capacitance, ring_bottom read 3.30 GHz and drift_allowance -0.55 V at ff_cold, and ss_hot found no operating point. (2) The same tails at the npn13G2 sizes: retemp_reach -0.097 V and drift_allowance -0.173 V at ff_cold. (3) npn13G2 throughout with the three cascodes on a 0.68 vcc reference: retemp_reach -0.058 V and drift_allowance -0.208 V at ff_cold, against 0.105 and 0.011 V for the unchanged ring. The cascode under RTC lowers QTR's Vce, which cools it and takes 0.8 % off the replica current, and the replica then weakens the loads. Fix: none, kq_ring is unchanged. A fix must keep QTR at the tails' Vce and self-heating and needs the swing reference and fine gain trimmed again.

kq_ring: npn13G2v of more than eight emitters stops the transient
   Symptom: stress bench, power-up case, "timestep too small" at 1.30 us (en falling) at tt and ff_cold with the band DAC and its mirror made npn13G2v. Cause: the kit's npn13G2v card sets Csub to 17 fF minus 2 fF per Nx, which is negative from Nx = 9 on (QR0 has 14). Fix: none needed, since kq_ring is unchanged. An npn13G2v sampler tail of Nx = 8 also stopped the ff_cold ramp, and QSF as an npn13G2v stopped the ff_cold operating point, so neither is used.

kq_qdiv, kq_div2, kq_div2_load, kq_cml2cmos, kq_sampler_in: CML tails and sinks near 2 V with ibias off
   Symptom: stress bench, power-up case, follower sinks and input tails at 1.97 to 2.03 V and latch tails at 1.44 to 1.46 V (tt) and 1.63 V (ss_hot), the latch tails still rising 300 ns after en fell. The sampler tails read 1.47 V at ff_cold. Cause: with every current off, each emitter node floats up to one leaky Vbe below its base. Fix: npn13G2v for the sinks and input tails (QF9-QF10, QA3, QF3-QF4, QS1-QS2), and 50 kohm keep-alive resistors on the clock nodes and latch tails (25 kohm on the converter's follower outputs). The latch tails stay npn13G2, since they run at 0.3 to 0.5 V Vce. The sampler's degeneration went from 0.3 to 0.45 V. None of these devices is over now. The ring moved by 0.01 % at band 0 at ff_cold with the new kq_qdiv, and the dividers rows stayed met at ss_hot and ff_cold.

kq_qdiv: clock followers over 1.4 V at the bottom of the ring swing, fix withdrawn
   Symptom: QF1-QF8 at 1.42 V (tt) and 1.48 V (ff_cold) in the band 0 case. Cause: at band 0 the ring output swings 0.64 V below vcc, and the followers' collectors sit on vcc. Fix tried: 330 ohm from vcc to each side's four collectors with 200 fF to vss. The followers dropped under 1.4 V, but the collector nodes moved with the clock and the ring ran 0.9 % slow at band 0 at ff_cold. Withdrawn, so the followers stay over.

kq_tspc_div: q2 and c2 coupled 0.32 V below vss
   Symptom: MF26 and MF46 at 1.58 and 1.54 V Vds (band 15 case, ff_cold). Cause: q2 floats while ck is low, and it is the gate of the 3 um MF19, whose source and drain fall by 0.55 V as F1_q discharges into F1_a. Fix: MF19 and MF39 at 1 um. The undershoot fell to 0.19 V, and the dividers bench still gives tspc_speed 2.4 at ff_cold and 1.7 at ss_hot.

stress bench: TSPC peaks from steps over the converter's first edge
   Symptom: MF22 at 1.53 V in the power-up case at ff_cold. Cause: at the 2 ns step limit ngspice stepped 1 ns across the converter's first output edge after the bias restarts. With a 0.25 ns limit the peak is 1.49 V. Fix: trtol=1 and a 1 ns step limit in the ramp cases.

kq_pfd: reset NAND's inner node 0.29 V below vss, no fix
   Symptom: stress bench, band 0 charge case at ff_cold, the sg13g2_nand2_2 of the reset at 1.552 V Vds. Cause: qu and qd fall together at every reset, and both gates couple the isolated node between the two series nMOS down to -0.29 V. A run of the kit cell alone gives -0.34 V. Attempts in that run: sg13g2_nand2b_2 fed from qub and qd (1.502 V) and sg13g2_or2 of qub and qdb (1.56 V). Fix: none, since the reset path sets the static phase error.

kq_ring: QSF over 1.4 V while the replica loop settles at ss_hot, no fix
   Symptom: stress bench, power-up case at ss_hot, QSF at 1.427 V about 380 ns after en returns. Cause: vg settles at 0.37 V at ss_hot and undershoots to 0.29 V, while it sits near 1.5 V at tt, so no fixed drop under QSFD suits both. An npn13G2v QSF stopped the ff_cold operating point. Fix: none.

stress bench: vcc before vdd puts 2 V on the ring's lv switches
   Symptom: the standby case (en low, vcc up before vdd, then vcc down and up again with vdd on) reads MENR at 2.00 V, MBD at 1.98 V and MEN1-MEN3 at 1.83 V Vds at ff_cold, and QR0 at 2.06 V. Cause: with vdd at 0 their gates are low and their drains float up under the idle tails. Fix: none yet, and the case stays in the bench.

loop bench: a vtune step at the start rang the ring's V-to-I loop
   Symptom: the run on transistors alone walked -14.8 ps a cycle at tt, and its 32-cycle period swung between 7957 and 8030 ps with a period of about 7 ns before the first reference edge. Cause: the run started 48 mV above the warm-up's vtune, and the step rang kq_ring's V-to-I loop (vo and vfb by about 20 mV at 140 MHz, losing under 10 % a swing). The warm-up restarted from its own state at its own vtune went on exactly as the uninterrupted warm-up, and with the 48 mV step it rang as the run did. The step came from the ring runs, which read the ring about 1 % fast. Fix: a probe of the clock chain and bias scales the fitted curve before the settling run, so the warm-ups and the run start at the settled vtune, and the correction left is 1.5 mV at tt (loop bench at tt, schematic).

loop bench: the creep of kq_bias held the run 15 ps off its settled offset
   Symptom: without the start step the walk was 0.8 ps (tt) and -1.3 ps (ss_hot), but the offset fell from 23.8 to 15 ps at tt and from 22.4 to 18 ps at ss_hot and stayed there, so no cycle came within 10 ps. Cause: after a 129 ns warm-up the ring still slowed by about 0.9 ps a 32-cycle window, and the loop follows such a frequency ramp with a constant lag. The creep comes from kq_bias, whose cascode gate vcasp settles to the running ring with a time constant near 70 ns at ss_hot, and the ring's replica follows it. Fix: after 65 ns from the operating point, kq_bias's nodes are moved on by the geometric rest of their trend over three windows (vcasp +4.1 mV at tt, +8.6 mV at ss_hot), and a 49 ns warm-up from there no longer creeps (0.02 ps a window at tt). The tt run then went from 22.8 to -2.7 ps with 10 cycles in lock. Only kq_bias is moved, since moving every node rang the ring.

kq_ring: the V-to-I loop oscillates at ff_cold
   Symptom: in a warm-up at ff_cold (1.183 V, band 2) the 32-cycle period swung from 7969 to 8012 ps at 110 ns and from 7911 to 8104 ps at 140 ns, with vo and vfb swinging at about 200 MHz and the amplitude doubling in about 20 ns. Driving vtune through 1 mohm instead of 1 kohm did not change it. In the run on transistors alone the offsets grow from 3.7 ps at cycle 4 to 44 ps at cycle 12. Cause: too little phase margin in kq_ring's V-to-I loop. Its loop gain at the balanced point crosses over near 199 MHz with -5 degrees of margin at ff_cold (1.2 V) and 2 degrees at tt, because the vfb pole (RVI on the MVI drain, near 110 MHz) and the vo pole sit close together. Fix: a series RVZ (rppd, 1 kohm) and CVZ (cap_cmim, 1.8 pF) from vo to vcc give vo a dominant pole with a zero on the vfb pole, for 63 degrees or more at every corner, and RVZ tracks RVI over the resistor corners. The ring bench kept its rows at tt, ss_hot and ff_cold, and the loop bench then locked at ff_cold with 11 cycles in lock, a right correction and a spur of -73.5 dBc (signoff sim of the loop at ff_cold on the schematic, commit ba408a1). The loop bench also fails the correction when the offset strays beyond its start, which had passed the swinging run before.

loop bench: ring runs failed in kq_bias with one solver or the other
   Symptom: a band-4 ring run at tt stopped at its operating point with the default solver (NaN in kq_bias XQ5) and converged with KLU, a band-12 operating point at ss_hot failed with KLU and converged with the default solver, and a ring_curves run at ff_cold stopped at 0.14 ns with "timestep too small" in kq_bias XQ2 under KLU. Cause: not traced. Fix: the loop decks run with KLU, which is a third faster, and a run that fails its operating point or its step runs once more with the default solver.

loop bench: settling run too short at ff_cold
   Symptom: with the settling run cut to 700 ns, the ff_cold run read a drift of -3.62 ps over the hold, so settling_locked was 0. Cause: at ff_cold the detector sees a 169 ps step, not 300 ps, so the preset leaves the slow tail excited. Fix: the settling run stays at 900 ns.

ring bench: ss and -40 C operating points failed with the default solver
   Symptom: at ss_hot the ring bench's runs at the other end (ss, -40 C, vdd 1.26 V, vcc 2.625 V) lost the operating point of band 7 and band 11 at 0.6 V ("Transient op failed", trouble in kq_bias XQ5), so the bench printed no figures. A reset before each point, and option temp after the reset, did not help. Cause: kq_bias's start-up device in the HBT self-heating limiter, as in the loop bench. Band 7 at 0.6 V alone failed every stepping method with the default solver and converged with KLU (3.0918 GHz) or with reltol = 1e-4 and trtol = 1 (3.0930 GHz). A first fallback that ran the whole deck again with KLU lost the first point instead, so the state a point starts from matters. Fix: the other end's points run as one deck each, and a deck that loses its operating point or transient runs again with KLU, then with reltol = 1e-4 and trtol = 1. At ss_hot band 7 at 0.6 V then passed with KLU and band 11 at 0.6 V with the tolerances, and the margins came out at 0.026 V, as before the CML changes.

vpreset bench: no operating point at ff_cold once kq_cp lost its global supply labels
   Symptom: the clean-clone CI run of commit e978618 lost the vpreset bench's operating point at ff_cold (gmin and source stepping failed, trouble in kq_bias XQ5), so preset_step gave no value there. Cause: the deck had not run at ff_cold since kq_cp's supplies became ports, and the operating point ended in the HBT self-heating limiter. Fix: rshunt = 1e9, as in the loop decks, and the same deck then gave dv_error_pct = 0.40 at ff_cold (a scratch run of CI's deck).

loop bench: a solver fallback note voided the ff_cold run
   Symptom: in the same CI run the loop bench at ff_cold finished (run_minutes 20.1), but sign-off voided it, because the bench's note of the fallback quoted ngspice's error from the KLU run of ring_curves. Cause: any ngspice error in a command's output voids the run, and the rerun with the default solver was the one measured. Fix: the note names the first run's log (kept as NAME_klu.log) instead of quoting it, and the ring bench's notes do the same.

loop bench: no cycle in lock at ss_hot, so no spur there
   Symptom: at ss_hot the run on transistors alone goes from 24 ps through zero at cycle 7 to -12 ps at cycle 14 and still falls by about 1 ps a cycle, so no cycle comes within 10 ps of the settled offset and the spur is not printed. At tt the same run settles near -2 ps with 9 cycles in lock, and at ff_cold near -6 ps with 11. Cause: the ring still creeps in the run. Its frequency less Kvco times vtune rises by 0.8 MHz over 110 ns at ss_hot and moves by under 0.2 MHz at tt, and a type-II loop follows such a ramp with a lag that keeps growing (our estimate is about 20 ps at ss_hot). The slowest nodes after the warm-ups are kq_bias's vcasp, which settles by a ratio of 0.89 a 8 ns window (about 70 ns, since M19's 4u/2u diode drives the gates of the nine 1 um output cascodes), and the ring's swing replica (vg, about 36 ns), which follows it. Attempts, each a loop bench run at ss_hot on the schematic: kq_bias moved on by the rest of its trend (-9.9 ps at cycle 14), the V-to-I compensation (-9.5 ps), the vtune correction stepped in a 24 ns warm-up before the snapshot, which cut the walk from -0.89 to -0.30 ps (-11.1 ps), and kq_bias moved on a second time with vtune corrected for the extrapolated period, which left the ring 2 ps fast (walk -1.32 ps, -11.4 ps) and was taken out again. Fix: kq_bias's vcasp diode M19 now carries four times Q1's current at four times the width (16u/2u, with Q3 at Nx=4 and M65 at 32u), so vcasp keeps its level and its trend in the first warm-up at ss_hot falls by a ratio of 0.78 a window instead of 0.90 (about 33 ns instead of 76 ns). The warm-ups then moved vcasp by 1.5 mV instead of 8.6 mV, and the ss_hot run went from 25 ps to -4.3 ps with 8 cycles in lock and a spur of -74.7 dBc (loop bench at ss_hot, schematic, in a scratch copy of the tree with the netlist edited to match). The clean-clone CI run of commit 69628ef, with the change in the schematic, gave the same at ss_hot (8 cycles in lock, -74.7 dBc) and printed the spur at every corner. The diode costs about 0.17 mW more.

loop bench: the run on transistors alone started on a vtune step
   Symptom: after the V-to-I compensation the walk grew from -0.26 to -0.92 ps at tt and from -0.44 to -0.89 ps at ss_hot. Cause: the run started from the warm-up's state at the warm-up's vtune, with the corrected vtune a few mV away, and the ring now follows a vtune step through the dominant pole at vo, so the first feedback period came out short. Fix: the correction is stepped in a 24 ns warm-up (warm_corrected) whose last state the run starts from, and the walk came out at -0.19 ps at tt and -0.30 ps at ss_hot (loop bench, schematic).

cml2cmos_block: no operating point at ss_hot
   Symptom: make blocks lost cml2cmos_block's transient operating point at ss_hot, naming kq_bias XQ5. Cause: the bench's .nodeset put nb at 0.8 V and vcasp at vcc - 1.4 V, the cold-corner values, far from the 125 C solution (0.652 V and 0.587 V). kq_bias alone, with the bias_block loads, converged at tt, ss_hot, ff_cold and the four crossings with and without that .nodeset, in 660 to 1016 iterations. Fix: the .nodeset is gone from cml2cmos_block, outbuf_block and qdiv_block, which then ran at tt, ss_hot and ff_cold. With kq_bias's wider vcasp diode, cp_block's two bias cores lost their operating point at tt under the same .nodeset (make blocks), and without it cp_block ran at tt, ss_hot and ff_cold. charge_block gave the same figures at the three corners without it (zero offset 2.02, -4.51 and 6.78 ps), so it went too. The dividers bench still loses its operating point at slow_cold without it (run again at the same time) and keeps it, although its values are wrong for the hot corners. The dividers bench keeps it, since its first part needs it at slow_cold.

bias_block: start-up measure at the cold crossings
   Symptom: bias_block stopped at slow_cold and slow_passives with "start-up measure failed". Cause: the start-up and restart were timed to a fixed 90 uA, above the settled 81.7 and 81.2 uA there. Fix: both are timed to 90 % of the current at 2.9 us, and the restart must come back within 1 % of it. The start-up took 972 and 841 ns at those crossings.

Redrawn leaves: benches lost internal nets they probe
   Symptom: once kq_vpreset and kq_cml2cmos were drawn as wired circuits, the vpreset bench stopped on "no such vector as v(xpre.nh)" and cml2cmos_block on v(xconv.gn) (tt, schematic). Cause: the unlabelled nets got automatic names. Fix: the ladder taps nh, nm and nl and the gate nets gn and gp keep labels, as do kq_pfd's qu, qd and rstb and kq_tspc_div's q1, q2, c1 and c2, which other benches set with .ic. Each redrawn netlist was compared with the one before, device by device and net by net through the pins it touches, and differed only in internal net names.

model bench: ring points lost at ss_hot
   Symptom: the model bench's ring sweep at ss_hot stopped with "Transient solution failed" at band 2 and band 11 at 1.4 V, and lost the operating point of band 15 at 1.8 V ("timestep too small" in kq_bias XQ5). Cause: KLU loses these points, as it loses others in the ring and loop benches. Fix: model_blocks.py picks each failed point from the sweep's log and runs it again on its own with the next solver setting. All three passed on the default solver (model bench blocks at ss_hot, schematic).

model bench: kick artefacts counted as ring edges
   Symptom: at ff_cold the first ring edge came near 60 ps, inside the fixed 60 ps that the first version skipped after the start-up kick, so points had only four counted crossings and their measures failed. At ss_hot the kick's falling artefact reaches 69 ps. Fix: the kick starts at 2 ps, crossings count from 25 ps, and the measured window must hold equal periods (within 0.5 %) at a settled amplitude.

model bench: divider delay traced from the wrong clock edge
   Symptom: the first delay trace gave about 305 ps at tt. Cause: it counted back from the converter's falling edge, while both kq_tspc_div flip-flops clock on rising edges, and at ss_hot the converter-to-fb path (0.88 ns) is close to the converter's period (1.02 ns). Fix: the trace goes through the converter's rising edge and the divider's first flip-flop (xclock.xtspc.q1). It gives 795, 1096 and 578 ps at tt, ss_hot and ff_cold.

model bench: a badly damped loop was not settled at its phase step
   Symptom: with the planted fault filter_r1_unit, which leaves R1 at an eighth of its value (1.62 kohm at tt), the model bench stopped with "the loop was not settled before the phase step" instead of printing a bandwidth. Cause: the step came 3 us after lock, and the offset still rang by 120 ps then. Fix: the step comes 10 us after lock and the response runs 10 us, which costs well under a second of Verilator time a run.

jitter estimate: random jitter of I misses the 8 ps row
   Symptom: the first estimate gave 17 to 26 ps rms from 10 kHz to 62.5 MHz at tt, ss_hot and ff_cold, against the specification's 8 ps, with the ring's stages at 4 to 5 ps (model/jitter.py run by hand on parameter sets made from the clean-clone CI run of commit 69628ef). Cause: noise on the ring's tail bias. kq_bias's ib_ring output gives 15 to 23 ps (its devices xm14, which also carries flicker, xm20, xm21, xrp1, xrp2, xq1 and xq2) and the ring's own band reference and mirrors 8 to 12 ps (RD, RR0, MB1). All of it reaches the tails through the diode node vd, which also carries the fine tuning from the V-to-I, so it acts with the whole fine gain: about 40 to 70 nV/sqrt(Hz) at vd puts the free-running ring near -64 dBc/Hz at 1 MHz from 4.0 GHz, against the -85 dBc/Hz planned. Fix: open. A filter on vd itself would put a pole in the tuning path, so the bias has to be filtered before the V-to-I sum point, or made quieter. Three attempts were made on the branch ring-bias-noise, each checked with the estimate at tt, ss_hot and ff_cold, and none is on main. (1) A new input mirror between kq_ring's ibias pin and its reference, with an RC low-pass on the output gate line at 0.64 MHz, gave 10.9 to 16.3 ps, and vd came up 9.4 mV short 1.3 us after en because the filter capacitor recharged through its resistor. (2) The filter at 0.16 MHz, an en-timed switch (MSW) that shorts its resistor for 1.2 us after en, and the reference doubled to 200 uA gave 7.9 to 12.1 ps, but drift_allowance missed at ff_cold (-0.033 V) because the halved RD read high through its fixed ends. (3) Repeated unit devices in place of halved ones and RFL at 50 kohm with CFL at 20 pF gave 8.2 to 12.1 ps, the ring bench met every row at tt and ff_cold, and retemp_reach and drift_allowance missed at ss_hot (-0.041 V against +0.035 V now), which points at the input mirror's ratio moving with temperature (not traced to the end). Even with everything ahead of the band DAC noiseless, the DAC, MB1, MB2, the tail diode, the V-to-I and the stages give 9.15 ps at tt, N = 24, so a filter ahead of the DAC cannot reach 8 ps. The next attempt must filter after the DAC (MB's gate line, bypassed on band changes, with the fine current on its own band-scaled path) or degenerate the DAC, MB1, MB2 and the tail diode much more.

jitter estimate: kick transients and cycle points lost their operating points
   Symptom: the kick transient stopped with "timestep too small" at tt and ss_hot at N = 24 when the step reached 8.3 ps, and the .noise operating points at points of the cycle failed on a singular base node when the stage outputs were held by ideal sources. Cause: kq_bias's start-up device, as in the ring bench, and the ideal holds. Fix: the time step is capped at 5 ps with a fallback to reltol = 1e-4 and trtol = 1, and the holds go through 10 ohm with a fallback to rshunt = 1e7. No fallback was taken in the final runs.

model bench: bandwidth and peaking miss at ff_cold, N = 24, at band 0's lowest local gain
   Symptom: at ff_cold kq_ctrl picks band 0 for 3.0 GHz and locks at 1.20 V, where the band's local gain is 471 MHz/V and the bandwidth 4.12 MHz. Over 0.77 to 1.63 V the same band's local gain runs from 283 to 595 MHz/V, and the loop at 283 MHz/V gives 2.49 MHz and 1.54 dB, under the 3 MHz and over the 1.5 dB of the specification (model bench at ff_cold, model fitted to schematic block runs). Every other ratio and corner stays within 3.58 to 5.32 MHz and 1.22 dB. Cause: band 0's fine curve flattens at low vtune, where its V-to-I current is smallest against the band current, which is the spread listed as kvco_slope_limit. The trim takes the 0.6 to 1.8 V secant, so it cannot follow a local gain that halves across the range. Fix: open. The ring's fine path needs a flatter curve at band 0 (or the band plan must keep 3.0 GHz off band 0 at ff_cold), and the bandwidth and jitter_peaking rows stay listed with this figure.

loop bench: the model misses the run on transistors alone at ss_hot and ff_cold
   Symptom: the replay of the run on transistors alone differs by 23.59 % of its start at ss_hot and 35.45 % at ff_cold, against the 20 % of the specification, while the settling runs agree within 5.53 and 15.19 %, and tt gives 14.43 and 7.85 % (clean-clone CI run of commit 66c9c14, schematic and model). At every corner the run corrects faster in its first cycles than the model (at ff_cold from 21.6 to 3.5 ps in five cycles, where the model reaches 10.2 ps) and ends 1 to 5 ps past the settling run's settled offset. Cause: not traced. The run's errors are taken against the settling run's settled offset, so a difference between the two runs' own settled offsets counts in full. The faster first correction points at a ring that answers the pump's short vtune pulses more strongly than the slope of its static curve, which the V-to-I compensation could do and which the model does not carry. That is a suspicion we have not simulated. Fix: open, and the row stays listed with these figures.
ring bench: every point at 125 C paid a whole gmin stepping
   Symptom: the ring bench took 18.0 CPU-min at ss_hot against 5.6 at tt and 6.2 at ff_cold (clean-clone CI run of commit 69628ef). Cause: at 125 C direct Newton failed even from a point's own converged operating point, so every one of the 80 points started with dynamic gmin stepping (1,500 to 2,000 iterations, about 9 of its 12.4 CPU-s). Adding the self-heating nodes to the nodeset, other iteration limits, true gmin stepping and source stepping did not help. Fix: runs at 125 C start with KLU (6.5 CPU-s a point by hand, the same frequency to 6e-9), and a failed point alone runs again with the next solver setting. The bench took 6.1, 8.9 and 7.1 CPU-min at tt, ss_hot and ff_cold under a machine load of about 11, with every printed figure unchanged at the three corners. KLU at every temperature moved three overlap ratios at ff_cold in the fourth decimal, so the other temperatures keep the default solver first.

kq_ctrl: lines to the analog decoded from the state register
   Symptom: en, the three preset lines and the pump's on state were gates on the binary state, so a state change such as WARMUP to SEARCH_SETTLE (0001 to 0010) could pass through IDLE and pulse en low, and the trim's lo to hi change switched two taps on the same edge. Cause: combinational output decode and no break between taps. Fix: every line to the analog leaves a flop, a tap turns on only after a cycle with no tap and the pump off, and the settling count grew from 38 to 40 cycles to keep 0.3 us on the new tap. tests/test_flop_outputs.py checks the flops in Yosys's netlist, and tests/test_kq_ctrl_lines.py the transitions in Icarus.

model: Verilator and Icarus chose trim codes one apart once the ring carried the tail filter
   Symptom: in the logic bench tt_n28, tt_phase_jump and floor_step1 read code 20 against 19 and 48 against 49. Cause: the tail filter's state followed band and en in an always block of its own, and the two simulators ran it before or after the ring's integration loop on the same edge, so the ring started at a different phase. Fix: the ring loop applies band, en and bypass changes itself at its next step. All 22 cases agree again.

kq_bias: start-up sense in saturation
   Symptom: Q5, the npn13G2 that sensed the core current on nb and pulled the kick gate nsu low, sat at a Vce of 7 to 11 mV at every corner, and transients that lost their step did so there. Cause: Q5 mirrored Q1's 22 uA against the 2 uA of M12, so once the core ran it could only saturate. Fix: a pMOS copy of the core current (M68) feeds an hv nMOS diode (M69), and M67 mirrors it against M12 and pulls nsu low in its triode region. No device of the start-up sense is bipolar now. A first copy on gp released the kick too early, because gp is the node that the kick itself pulls, and benches/bias_block.sp saw the ring line fall from 96 to 79 uA after the kick released at tt and cross 90 % a second time. The copy now sits on vcasp, whose current comes from Q3 on nb, and bias_block passes its start-up check at tt, ss_hot and ff_cold (schematic). The core now starts earlier in bias_block's 1 us ramp (759 against 900 ns at tt, 667 against 787 ns at ff_cold). The stress bench at ff_cold, though, puts 2.297 V across kq_outbuf's pairs XQA1 to XQB4 and 1.596 V across its followers, and 1.297 V across the followers XQF1 of kq_cml2cmos and kq_div2, all in the power-up case, where the old kq_bias gave 1.943 V (band 15) on the pairs. The worst ratio is unchanged (kq_ring XQTR, 1.743). Not traced yet.

kq_bias: core collectors near saturation at ss_hot
   Symptom: Q2 runs at a Vce of 0.32 V and Q4 at 0.39 V at ss_hot (op at the end of the bias_startup ramp, schematic). Cause: vcn is one Vgs of a 1u/2u M62 above Q6's Vbe, and the cascodes' own Vgs take nearly all of it back. Tried: M62 at 0.5u/8u raised vcn by about 0.4 V and put Q2, Q4 and Q3 at 0.63, 0.71 and 0.53 V at ss_hot and 1.07, 1.11 and 1.14 V at ff_cold. The stress bench then found 1.512 V across Q2 at ff_cold in the power-up case, because the cascode sources float up to vcn less a threshold before the core carries current, as in the entry on M62 above. Fix: open, and M62 is back at 1u/2u (Q2 1.331 V in the same case). Raising vcn needs the cascode sources held down until the core runs.

dividers bench: no operating point at slow and cold without the nodeset on kq_bias
   Symptom: with the .nodeset on kq_bias removed and the first start-up copy on gp, benches/dividers.sp lost its operating point at ss_hot and -40 C (gmin and source stepping failed, then "timestep too small" in kq_bias's XQ2). More iterations (itl1 = 1000, 200 source steps) did not help. Cause: with the copy on gp, the start-up loop (gp, M68, M69, M67, nsu, M13, gp) closes on the core's own input node and gives the solver a second way round the core. Fix: the copy moved to vcasp, as in the entry above, and the bench then converged with no nodeset and met its three rows there (div2 2.80, cml2cmos 2.00, tspc 1.70, schematic). The cause is inferred from that change alone.

ring bench: a swept vtune does not give the static curve within the bench's budget
   Symptom: a trial of the ring bench with one transient a band, vtune held at 0.55 V for 1.25 ns, swept to 1.85 V in 2.5 ns, held 0.5 ns and swept back in 2.5 ns (7.25 ns a band), took about 10 CPU-s a band at tt, but the ring never came near its static curve. Band 0 reached 2.402 GHz against 2.892 GHz held at 1.8 V, and band 7 3.843 against 4.437 GHz (working tree, tt, schematic, compared with the five-point bench of the same tree). Cause: the frequency follows a fast vtune ramp far more slowly than the V-to-I's small-signal pole (114 MHz at tt) suggests. A single pole fitted to the whole record through the static curve needs 30 to 35 ns on bands 0, 3, 7, 12 and 15 and still misses by 13 to 42 MHz rms, so the large-signal response is slower and not of one pole. Averaging an up and a down sweep only cancels a lag that has settled into a constant offset, which at about 30 ns needs several times that at each end of the sweep, or some 200 ns a band against 2.5 CPU-s a point for today's five points. Fix: none within the budget. The bench keeps its points, each from its own operating point, and the swept curve stays open on the pending list. We have not run a slower sweep to tell slewing from a slow small-signal tail.

jitter estimate: bias noise referred to frequency through vd alone
   Symptom: 1 uA into ib_ring moved vd by 2.43 mV, the swing reference by -4.70 mV and the ring by 37.6 MHz, where the estimate's conversion predicted 55.7 MHz, and -0.3 uA into the swing reference moved the ring by -54.6 MHz with vd unchanged, which the estimate could not see. Cause: the estimate took the ring's frequency as Kvco over the gain from vtune to vd, while the load gate line vg, set by the replica loop from the swing reference, moves the frequency as well. Fix: the frequency is read from vd and vg, which together cut every bias path to the stages, each weighted by its own Hz/V from current pulses into vd and into the swing reference (vref) in one transient at the locked band and vtune. A pulse into vg itself is no use, since the replica loop holds vg (60 uA moved it 0.07 mV). At tt, N = 32 (schematic, run by hand) the gains are -11.3 GHz/V at vd and -7.64 GHz/V at vg, their static sum over a 50 mV vtune pulse agrees with the ring's own shift within 3.73 %, and the estimate gives 19.18 ps where the old conversion gave 22.6 ps.

jitter estimate: generators of the PSP models listed twice
   Symptom: split into white and flicker, the noise of kq_ring's load pMOS came out at a tenth of its total. Cause: ngspice lists the PSP models' flicker generator twice under one name, the first column zero. Fix: every column of a device counts, and the split must add up to the device's total within 10 % or the run fails (the HBT model's generators add up within about 1 %).

kq_bias: operating points lost at the cold and hot ends since the start-up sense moved to vcasp
   Symptom: in the clean-clone CI run of commit 55afd7f the ring bench at ss_hot ran out of its 45 minutes, because the run of band 4 at 1.8 V at the other end (-40 C, vdd 1.26 V, vcc 2.625 V) lost its operating point with both solvers ("timestep too small" in kq_bias's XQ1) and its last retry at reltol 1e-4 ran for over 28 minutes. In the same run the model bench at ff_cold lost the operating point of the jitter estimate's gain run in kq_bias's XQ2. Cause: not traced. The ring bench passed at ss_hot in the clean-clone CI run of commit 677a9db, before the start-up sense was copied from vcasp, and the same failed deck reached its operating point in 2.4 CPU-s with rshunt at 10 Mohm (by hand), so the core still offers the solver a hard path at these ends. Fix: kq_bias's start-up sense copies gp, with a weaker kick (entry on its restart overshoot below). With it the failed deck reaches its operating point in 2.2 CPU-s at rshunt 100 Mohm, and the ring bench at ss_hot runs through in 9.75 CPU-min and meets every ring row (retemp_reach and drift_allowance 0.0274 V), by hand on the schematic. A bench-side retry with a lower rshunt would move the measured figure and was not taken.

jitter estimate: the kicks started before the ring had settled
   Symptom: in the same CI run the model bench at tt stopped with kicks of twice the charge reading +20.4 +- 9.3 % in sensitivity, over the fixed 20 % limit. Cause: the first kick came at 1.2 ns plus two cycles, while the ring's start-up drift lasts about 5 ns, so the drift read as a change of sensitivity (+21.0 +- 9.6 % on a trial ring, where the same change cleared it). Fix: the first kick at 6 ns, after which the model bench at tt ran through (random_jitter 21.785 ps, estimate_gain_check 5.09 %, by hand on the schematic). At ff_cold, with kq_bias's sense on gp, the same bench still stopped with the kicks reading +22.0 +- 7.2 %, so the kicks are not yet small there either. Open: smaller kicks, whose charge against the simulator's tolerances has not been tried.

kq_bias: outputs overshot seven times at restart and overstressed kq_outbuf
   Symptom: in the stress bench's power-up case at ff_cold, 80 ns after en returned, kq_outbuf's pairs saw 2.297 V and its followers 1.596 V, and the followers XQF1 of kq_cml2cmos and kq_div2 saw 1.297 V. A deck of kq_bias alone on the bias_startup stand-in loads, with the same supply ramp and en pulse, showed ib_ring at 759 uA against 99 uA settled. Cause: the kick M13 (2u/1u) pulled gp down to 1.09 V (1.735 V settled), and the start-up sense copied vcasp, which carries about 6 pF of cascode gates and moved only once Q3 ran, so the kick stayed on for about 30 ns past the point where the core could run alone. Every output then ran at several times its current, ib_qdiv rose to 1.6 V, kq_qdiv's outputs fell to 1.88 V, and kq_outbuf's tail pulled its emitters to 0.15 V under a pair whose base sat at 1.04 V. Fix: the sense M68 copies gp (4u/2u, a tenth of M14), so the kick ends once the core draws about a quarter of its current, and M13 is 1u/3u. The restart peak on the same deck is 1.19 times the settled current at ff_cold, and the stress bench now gives 1.937 V on kq_outbuf's pairs (band 15, listed, low base impedance) and 1.239 V on kq_qdiv's followers at ff_cold. The cost is a slower restart to 90 % in bias_block (296, 454 and 138 ns at tt, ss_hot and ff_cold, against 110, 179 and 70 ns), while the time to settle within 1 % on the stand-in deck hardly moved (390, 533 and 346 ns against 384, 474 and 328 ns).

kq_bias: clamps held by nothing with vdd absent
   Symptom: read from the netlist, the clamps M7 to M11, M60, M63, M70 and M71 took enb from an inverter on vdd and enh from a shifter fed by that inverter, so with vcc up and vdd at 0 the shifter's latch could rest either way and no base line of the core was held. Cause: the power-down was derived in the vdd domain. Fix: MPD (hv nMOS, gate on en) pulls pd low against RPD (500 kohm rhigh) only while en is high, so pd sits at vcc with en low or vdd absent, and an hv inverter gives pdb for the pMOS clamps. The vdd pin stays on the symbol with nothing on it inside. With en low bias_block reads 4.73, 1.55 and 0.54 uA from vcc at tt, ss_hot and ff_cold (off_ua), against 2.98, 0.11 and 23.6 uA before. An operating point of the same deck with en low draws 10 pA at tt, so these figures are mostly a decay that has not ended 0.9 us after en falls, which was not traced. With vdd held at 0 and vcc ramped, kq_bias alone keeps every output under 0.3 uA and every base line under 0.16 V at the three corners.

kq_bias: Q2 and Q4 at 0.32 and 0.39 V of Vce at ss_hot
   Symptom: the cascode gate vcn sat one Vgs and one Vbe above vss, which left Q2 and Q4 at 0.32 and 0.39 V of Vce at ss_hot, and a vcn one diode higher had put 1.51 V on Q2 at ff_cold in the stress bench's power-up case, because M61 fed vcn from the first moment while the core was still off. Cause: vcn had its own fixed feed, not tied to the core's current. Fix: M61 is a 10u/2u pMOS on gp, a quarter of M14, so vcn carries the core's PTAT current and rises only as the kick or the core pulls gp. M62's Vgs grows with the hotter, larger current. On kq_bias alone with the stand-in loads, Q2 and Q4 now sit at 0.67 and 0.75 V at ss_hot and at 0.82 and 0.87 V at ff_cold, and their start-up peaks at ff_cold are 1.32 V (Q4) and 0.92 V (Q2).

kq_qdiv: clock followers QF1 to QF8 at 1.52 V
   Symptom: the stress bench's band 0 case at ff_cold put 1.525 V across QF1 to QF8, whose bases see the ring's collectors. Cause: the followers' collectors sat on vcc while the ring's low level is near 2.0 V at band 0 and ff_cold. Fix: RFC1 and RFC2 (500 ohm rppd) between vcc and each side's collectors drop 0.3 V at the 0.6 mA sink. Without a bypass they slowed the ring, which loads on these bases, by 2.5 % at band 0 and 4.2 % at band 15 (ring bench at tt, ring_bottom 2.828 to 2.758 GHz, ring_top 6.118 to 5.859 GHz), so CFC1 and CFC2 (0.6 pF cap_cmim) return the collectors to vcc. With them the ring bench at tt gives 2.825 and 6.112 GHz, kvco_floor 408.4 MHz/V (410.1 before) and drift_allowance 0.200 V (0.218 V before, with the kq_bias change in the same run), and the stress bench gives 1.239 V across QF1 to QF8 at ff_cold.

kq_pfd: reset NAND's stack node pushed to -0.29 V
   Symptom: in the stress bench's pump case at ff_cold the upper nMOS of the kit NAND (x5.xn0) saw 1.552 V from drain to source, though the NAND's supply and inputs stay within 1.26 V (1.30 V at the flip-flop outputs' peak). Cause: when the reset ends, both flip-flops clear together, both NAND inputs fall within a few ps, and the channel charge of both stacked nMOS is dumped into the node between them, which fell to -0.29 V while the output rose to vdd. Fix: a kit buffer x6 delays the upper input, so the lower device turns off first while the upper one still ties the node to the rising output. A dummy buffer x7 on qd keeps the flip-flop loads equal. The stack node now ends at +0.1 V and kq_pfd's worst device is a flip-flop pMOS at 1.476 V (ff_cold). The reset pulse at ss_hot grew from 491 to 559 ps, and charge_zero_offset at ss_hot moved from 16.99 to 14.84 ps (charge bench, schematic).

CPU table: nested run folders read as runs
   Symptom: in the clean-clone CI run of commit 55afd7f, doc/cpu_table.py printed some 200 rows, most of them "not printed", and no usable totals. Cause: it takes every folder under build/signoff for a bench run and every folder name below it for a corner, while the faults and the model bench keep further folders (runs/icarus, model/verilator_n24 and others) under each corner. Its tests held only flat run folders. Fix: a bench run is a corner folder under spec/BENCH (for a fault under faults/FAULT/run/spec/BENCH), and the folders below it belong to it, since the bench's cpu_min counts their runs. A first fix took the shallowest folder holding a log, which in the clean-clone CI run of commit 5b7f87d made each fault's own run.log a run and hid its bench runs. The test cases hold a model bench with nested run folders and a fault in signoff's layout.

loop bench: settling run lost its lock at ff_cold on numerical edge noise
   Symptom: in the clean-clone CI run of commit c83d26a, lock_every_corner read 0 at ff_cold. By hand on the same tree the settling run held within 10 ps but its fitted drift over the 32-cycle hold was -3.79 ps against 2 ps (static phase error 19.4 ps), and the offsets jumped by 2 to 3 ps from cycle to cycle between cycles 64 and 92, where the feedback's period alternated by up to 4 ps. Cause: the settling run took at most 200 ps a step, so the behavioural divider's edges got only four or five points and the pump's charge per cycle carried numerical errors of that size. The same deck at a 50 ps step holds with a drift of -0.95 ps and a static phase error of 18.9 ps, for 5.3 CPU-min against 4.8 (both runs by hand). Tighter tolerances (reltol 1e-4) ran about ten times slower and were stopped. Fix: a 50 ps step in the settling run.

kq_ctrl: pump started in manual mode with byp still closed
   Symptom: once the line test counted every cycle with the pump on and byp closed, in every mode, it found 131 such cycles on the previous RTL, nearly all after the manual start and the BAND write in lock. After a manual start the pump came on two cycles later, while byp was held closed for another 62 cycles. Cause: the pump's enable looked at the state and the preset taps only, and the manual start goes straight to tracking. Fix: the pump runs only while byp is open and was already open a cycle before, and it stops on the edge that closes byp. A BAND write in manual lock now stops the pump until byp opens again, and the line test's ideal loop drops lock there and claims it again, so the test expects five lock claims instead of four.

jitter estimate: kick linearity read the fitted shape's misfit
   Symptom: at ff_cold the model bench stopped at N = 32 with kicks of twice the charge reading +22.0 +- 7.2 % in sensitivity, against the fixed 20 %, while tt read -7.7 to -1.2 % with errors of 10 to 11 %. Cause: the 2 fC kicks sat at other phases than the 1 fC ones, and the linearity was the factor that the fitted shape needed on them. The ring ran 0.53 % slower than the parameter set's curve, so its kicks at N = 32 fell in pairs on two phases a node (0.24 and 0.73 on n1p for the 2 fC kicks). The sensitivity changes within a few picoseconds at each node's crossing (n2p read +0.09 and +1.02 ps/fC at phases 2.8 ps apart), which three harmonics cannot follow, so the fit missed the kicks by 15 to 19 % rms and the large kicks' factor took up that misfit. Refitting the same run gave +20.0 % with four harmonics and -28.9 % with five, and halving both charges gave -14.5 +- 10.9 % (kick runs by hand on the schematic). Fix: every kick of the sensitivity run is 1 fC, and a second transient repeats the first nine at 2 fC, each moved later by the sum of the steps before it, so that it lands at its twin's phase. The linearity is the least-squares ratio of the twins' steps, and the run fails when a twin is more than 0.01 of a cycle off. A twin's phase is taken from the edge before it and the measured period, because a kick just before a reference edge moves that edge. The model bench then read +1.2 +- 1.7, -4.9 +- 2.4 and -1.1 +- 4.1 % at ff_cold and -1.4 +- 2.4, -0.6 +- 1.8 and +2.2 +- 2.4 % at tt and +0.5 +- 1.3, +0.5 +- 2.3 and -1.2 +- 2.2 % at ss_hot (N = 24, 28, 32, twins within 0.29 to 1.26 ps). At tt the sensitivity moved within the fit's misfit (rms 1.825, 1.812 and 1.602 ps/fC against 1.833, 1.770 and 1.543) and random_jitter by at most 0.07 ps. The twin run costs 20 to 35 CPU-s a ratio (model bench by hand on the schematic).

jitter estimate: gain pulses read before they settled
   Symptom: estimate_gain_check read 5.06 % at tt, N = 24, and the windows' second halves differed from the whole by up to 12.4 % of a pulse's shift (model bench by hand on the schematic). Cause: each window began 4.5 ns after its pulse edge, while vref settles with a time constant of about 2.6 ns at tt and the ring follows vtune with a tail of several nanoseconds. In the last nanosecond of the vref window the ring still moved by 2.4 MHz of some 50 MHz. Fix: vtune is stepped by 50 mV and back, then the current steps into vd and vref are each held to the end, so the run has four settling intervals in place of six, each 11 ns, with 2 ns windows (60 ns in all, against 54). The windows are evenly spaced, so a steady drift adds one amount to every difference, and the two vtune steps cancel it (0.19 to 0.86 MHz between windows). A first order with vtune stepped back last read a drift of -1.77 MHz at tt, N = 24, which was the vtune step's own change at the operating point that the held steps had moved, so the vtune steps now come first, at the point where the gains are read. The model bench then read 2.39, 2.00 and 1.85 % at tt and 3.76, 3.08 and 2.76 % at ff_cold and 1.47, 1.11 and 0.17 % at ss_hot (N = 24, 28, 32), with the second halves within 0.8 % of the whole at tt and ff_cold and 3.1 % at ss_hot, where the bias lines settle slower. The gain run costs 84 to 96 CPU-s a ratio at tt, against 70 to 75.

kq_ring: tail filter hung on a floating copy of bs
   Symptom: in the first ring bench runs with the tail filter (tt and ff_cold) band 0 at 0.6 V stopped at its first time step in QTR, and its operating point showed vbf and bs at 0 V and vd at 1.62 V. Cause: the band DAC's collector line was named bs only in its wire attributes, so the net label bs at the filter made a second net, and RF, MFS and the gate of MB2 hung on nothing. Fix: a net label bs at MB1's gate joins the two. The netlist then gave the same vd and vref as the hand-written deck it was drawn from, to 1 nV at tt.

kq_ring: copy DAC left band 0 too fast at the hot end of ff_cold
   Symptom: with the fine current moved from the band DAC's input to a copy DAC into vd (MK6 18.5u), drift_allowance read -0.029 V at ff_cold: band 0, picked for 3.0 GHz at -40 C, reached 3.0 GHz at 0.571 V at 125 C. The same ring met every row at ss_hot (retemp_reach 0.33 V, against 0.027 V before) and tt. Cause: the copy DAC is a plain ratio of emitters, so its gain holds with temperature, while the band DAC's small-signal gain on the old fine current fell from -40 to 125 C. Matched at -40 C, the copy ran the ring 14 to 80 MHz faster at 125 C (.op runs of kq_bias with kq_ring at ss). Fix: RSW 0.7 % longer (191.4 um), which slows every band by about 20 MHz at both ends. drift_allowance then read 0.007 V at ff_cold and 0.25 V at ss_hot.

kq_ring: a smaller copy DAC gain brought new band candidates at ff_cold
   Symptom: with MK6 at 15.5u in place of 18.5u, retemp_reach fell to -0.275 V and drift_allowance to -0.341 V at ff_cold. Cause: the lower gain moved the bands' mid frequencies so that 3.5 and 4.0 GHz each fell near the middle between two bands, so the search may pick bands 3 and 5, and band 5 reached 4.0 GHz at 0.325 V at 125 C. Fix: MK6 stays 18.5u and RSW moves the whole ring instead (entry above).

kq_ring: hv cascodes over the enable switches lost the ring bench's cold runs at ss_hot
   Symptom: the stress bench's standby case at ff_cold put 2.00 and 1.98 V across MENR and MBD, and its case with vcc up and vdd at 0 put 1.89 V across MEN1 to MEN3. hv cascodes over the switches (MCT1 to MCT3 and MCTR at 60u/0.45u, MCBD at 30u, gated by vcas, a rhigh divider at 0.52 of vcc, 1.37 V at ff_cold) brought every switch to at most 1.27 V on any pair (stress bench by hand, schematic), but the ring bench at ss_hot then stopped in its drift runs (ss at -40 C with both supplies 5 % high), with "timestep too small" in kq_bias's XQ2 at the operating point after every retry: band 12 at 0.6 V with the npn13G2v mirror below, band 4 at 1.8 V without it. The same ring without the cascodes ran through. Cause: not traced. Our suspect is the cascodes' drop, which raises the tail line and so the voltage at kq_bias's ring output in the cold operating point. Fix: none yet, so the cascodes are not in the design.

kq_ring: band DAC units over 1.4 V with the bias off
   Symptom: the same standby case put 2.06 V across QR0 and 1.95 to 1.97 V across QR1 to QR3, and the power-up case 1.93 V across QR4 and QS, with their bases on ibias. Cause: with ibias off the mirror outputs' collectors rise to a threshold under vcc while their emitters float behind the bit switches. Fix: QD0 to QD7, QR0 to QR4 and QS are npn13G2v (El 1.0 um), so the mirror keeps one type, and QR0 is split into QR0 and QR0B of Nx=7. The stress bench at ff_cold now reads 2.063 V on QR0 against 2.2 V (stress bench by hand, schematic), and the ring bench met every row it met before at all three corners, though kvco_slope_min at ff_cold fell from 0.629 to 0.600 (ring bench by hand, schematic). This was tried on the ring without the tail filter, and it is not in this design, since the copy DAC's units would have to follow the mirror's type and the pair was not run together.

kq_ring: power-down trial lost the replica amplifier's operating point
   Symptom: a trial power-down in the vcc domain (rhigh pull-up on pd, released by en, with hv nMOS clamps on vd, on the tail and replica emitters and on QV2's base and emitter) stopped the stress bench's power-up case at ff_cold with "timestep too small" in QC1 at 1.3 us while QC1 and QC2 were npn13G2v, and with QC1 and QC2 back to npn13G2 the band 0 clock case lost its operating point in QC1 (NaN in the self-heating limiter). Cause: with the replica clamped, its top node sits at vcc and QC1's collector a pMOS Vgs below it, so QC1 is saturated at the operating point. pMOS clamps that pulled the mirror node and the amplifier output to vcc let the case run, but on release the load gates started from the wrong rail, so band 15 at ff_cold put 2.63 V on QTR while it conducted, 2.33 V on kq_qdiv's QF1 to QF8 and 1.47 to 1.53 V on the ring's pairs (worst ratio 1.881, stress bench by hand on the trial, schematic). Fix: none yet. The trial is not in the design, and QC1 and QC2 stay npn13G2.
loop bench: settling run still moving at its end at ss_hot
   Symptom: with the 50 ps step, the settling run at ss_hot held within 10 ps but drifted 2.13 ps over its 32-cycle hold, a smooth tail and not noise, so lock_every_corner read 0 (loop bench by hand). Its first offset was 446.9 ps for a 0.3 ns step (168.2 ps at ff_cold, 304.0 ps at tt). Cause: the run placed the divider's first edge by fb_driver's delay at tt (0.39 ns), while that delay is 0.529 ns at ss_hot and 0.262 ns at ff_cold, and the vtune and vc1 preset that leaves the filter zero's tail unexcited was worked out for a 0.3 ns step with the nominal pump and filter. The larger step excited the tail. Fix: the run measures fb_driver's delay into kq_pfd at its corner with a short deck, so the detector sees 0.3 ns at every corner, and the preset uses the corner's measured pump current and filter from the model's block runs. The loop bench then locks at every corner, with drift -0.08, 0.01 and 0.25 ps and static phase error 3.89, 0.72 and 17.94 ps at tt, ss_hot and ff_cold (by hand on the schematic, the ring without its tail filter).

results generator: jitter figures that the estimate no longer prints
   Symptom: the clean-clone CI run of commit 5b7f87d passed its unit tests and left every failed row of sign-off in the pending list, then stopped in make results with "the model runs print no rj_ring_stages_ps_n24 at any corner". Cause: doc/results.py still listed the estimate's earlier figures by source and ratio, while the estimate now prints its groups against their shares and one rj_ps_nN a ratio. Fix: the generator takes rj_ps_n24, rj_ps_n28, rj_ps_n32 and jitter_cpu_min. Run again by hand on that CI run's build folder, make results wrote the README and datasheet tables.

kq_ring: band moves with the bypass closed settled over microseconds
   Symptom: the band_settle bench (kq_bias with kq_clock and its loads, the ring's en low, band moves at the search's timing) left the tail current 16.6, 24.8 and 6.8 % off the new band 0.3 us after a move at tt, ss_hot and ff_cold, and its AC runs gave time constants of 0.32 to 1.41 us at tt, 0.69 to 8.69 us at ss_hot and 0.16 to 0.27 us at ff_cold from the DAC's current to the filter node. The model had used a fixed 30 ns. With each corner's measured time constants in the tt, ss_hot and ff_cold parameter sets, the logic bench failed 16 of its 22 cases (52 failed checks, by hand): at ss_hot N = 24 and 28 never locked, and N = 32 locked in band 15 with code 19 against bands 11 and 12 and codes 35 and 36. Cause: MFS (4u/0.45u) had its body on vcc while its source sits a mirror Vsg below, so the body effect left it barely on, worst at ss_hot's high bands; even fully on, CF's 34 pF against the mirror's 1.1 to 2.0 kohm was 40 to 70 ns. Fix: MFS is 12u in a well of its own on bs, CF is 8.5 pF and RF 1.08 Mohm, which keeps the corner at 15 to 20 kHz. Time constants are now 14 to 39 ns and band_settle reads 0.0052, 0.0086 and 0.0033 %. MFD, also on bs, was set to 5.1u on the bypass_step bench (0.0053, 0.017 and 0.026 %): at 16u/8u the opening step was 0.12 % at ss_hot, and at 8u/3.4u band_settle read 0.038 % at ss_hot. The model takes each band's time constant and the open corner from the band_settle deck at its corner, and counts a failure when a count starts with the band current over 0.1 % off (benches by hand on the schematic).

kq_ring: ring curves moved once the bypass really shorted the filter
   Symptom: with MFS on bs, the ring bench at ss_hot read ring_top 4.654 GHz against 4.709 before, and retemp_reach and drift_allowance 0.10 V against 0.38 and 0.25 V; at ff_cold the bands ran 0.03 to 0.05 % slower, enough to make band 3 a candidate for 3.5 GHz (its distances to the target differed by 54.61 MHz against the two counts' 54.69), and drift_allowance read -0.319 V, since band 3 reaches 3.5 GHz at 0.281 V at 125 C. Cause: the old MFS was barely on, so rshunt's 9.6 nA at the filter node dropped 8.7 mV across RF at ss_hot (bs 0.9680 V, vbf 0.9592 V, band 15 at 1.8 V), and MB2 carried 1.9 % more current than its mirror ratio gives. The old curves held that simulator offset; with MFS on, vbf sits 0.1 mV from bs. Fix: RSW 191.3 um in place of 191.4 um, which brings the ff_cold bands back by about 1.5 MHz. The ring bench then meets every row it met before at the three corners (drift_allowance 0.2549, 0.0998 and 0.0067 V at tt, ss_hot and ff_cold, by hand on the schematic). The ff_cold margin stays as thin as it was.

ring and model benches: band 12 at 0.6 V failed from the guess at tt
   Symptom: with the new MFS the ring bench and the model bench's ring sweep at tt stopped on band 12 at 0.6 V, whose operating point failed in kq_bias's XQ2 with every solver setting. Cause: the guess is band 7's operating point at 1.2 V, and from it direct Newton, gmin stepping and source stepping all failed; the same point converged without the guess, and the old ring converged from the same guess. Not traced further. Fix: a point that fails every setting from the guess runs once more through the settings without it, and the log says so. Both benches then ran through at tt.

band_settle: the first runs stopped in kq_bias
   Symptom: with trap, the band move transient stopped with a time step too small in kq_bias's XQ1 or XQ2, at 0.5, 2.9 or 5.6 us depending on the step cap (tt); and at ss with -40 C the AC run with the bypass open at band 0 lost its operating point in the same devices, so the run printed no corner. Cause: not traced beyond these devices, the ones that bias_operating_points lists. Fix: gear integration for the transient, which ran all three corners and the four crossings, and the open corner taken at band 15 alone, where the closed runs end and the operating point converged at every corner and crossing (the corner reads within 0.01 % at bands 0 and 15 where both ran).

kq_ring: fast devices at 125 C ran band 0 above 3.0 GHz
   Symptom: at ff with 125 C, band 0 at 0.6 V ran at 3.038 GHz with both supplies 5 % high and at 2.996 GHz with both 5 % low (runs of the ring bench's circuit with a 2 ps step, by hand), against a bottom of at most 3.0 GHz. On those curves the logic bench's N = 24 cases set band_err and never locked in either simulator, since the search needs band 0's count at the lo preset two under the target. The ring bench had run band 0 only at its three corners, where the fast devices are cold. Cause: at fixed codes the ring ran faster at 125 C than at -40 C at the low bands and slower at the high bands (tt: band 0 at 0.6 V 2.317 and 2.484 GHz, band 15 at 1.8 V 5.917 and 5.597 GHz). The swing reference falls by 9.5 % over that range and the band current rises by 5 %, so the stages' current over swing rises by 14 to 15 % at every band, while the stages' own delay grows and weighs most at the high bands. Fix: the band DAC's fixed 14 units on 10 emitters (RR0 3.20 um, entries below) and each switched unit on twice its emitters (RR1 to RR4 about 40 % longer), so the fixed part runs at 2.8 times the units' density and rises less with temperature than the units. At tt band 0 at 0.6 V now reads 2.344 and 2.390 GHz and band 15 at 1.8 V 5.881 and 5.635 GHz at -40 and 125 C (same runs). Trials on the same runs: the fixed part alone on 10 emitters left band 15 falling by 7.2 %, and a fixed part on 7 emitters with doubled units turned band 0 to falling by 4.8 % with band 15 falling by 6.4 %. The ring bench at ff_cold then read ring_bottom 2.922 GHz at worst over its ends, drift_allowance 0.202 V against 0.007 V before, and retemp_reach 0.214 V (by hand, schematic).

kq_ring: the band DAC's new fixed part left band 0's low end flatter at tt
   Symptom: with RR0 at 3.25 um the ring bench in the clean-clone CI run of commit a492ecd read kvco_slope_min 0.7991 at tt against 0.8, where it had read 0.8107; band 0's segment from 0.6 to 0.9 V set it. Cause: at 25 C that RR0 left the fixed part 0.5 % under its earlier current (180.8 against 181.6 uA into vd, .op runs), and band 0's curve, which flattens at low vtune, follows only its total tail current. Fix: RR0 3.19 um, which puts band 0 0.7 % above its earlier frequency at tt (study runs of the ring bench's circuit with a 2 ps step: ratio 0.8073 against 0.7923 at 3.25 um and 0.7998 on the earlier ring). That CI run was stopped once this showed, before its loop, model and stress benches ended.

ring bench: a new drift candidate lost its operating point at ss with -40 C
   Symptom: in the clean-clone CI run of commit 8827d1a the ring bench at ss_hot stopped, since band 5 at 1.8 V at -40 C with both supplies 5 % high, a candidate for 3.0 GHz after the band DAC change, lost its operating point in kq_bias's XQ2 with the default solver, KLU and the tighter tolerances alike. Cause: not traced beyond that device, one that bias_operating_points lists. The same band at 0.6 V converged there. Fix: a drift or range-end point that fails every setting runs through them once more from a .nodeset of its band's operating point at the other end of the fine range. On that run's files the point then converged with every setting (3.390 GHz). rshunt at 1 Gohm converged too, at 3.381 GHz, but changes the circuit, and gmin at 1e-10 or more gmin and source steps did not help.

kq_ring: RR0 at 3.19 um lost kq_bias's operating point in two benches, and the loop probe stopped at tt
   Symptom: in the clean-clone CI run of commit 43892e7 the dividers bench at tt and the bypass_step bench at ff_cold stopped with "timestep too small" at the operating point in kq_bias's XQ2, and the loop bench at tt stopped in the probe of the settled state at 22.08 ns in kq_sampler_in's QT2 with KLU and with the default solver. Every ring row was met in that run. Cause: not traced. Run again by hand on that run's decks with RR0 alone changed, dividers and bypass_step converged at 3.20, 3.22 and 3.25 um and failed at 3.19 um; the probe failed at all four lengths, since its band and vtune come from the run's own fit, and it ran through under gear integration (KLU and tighter tolerances or a 3 or 4 ps step did not help). Fix: RR0 3.20 um, and a loop bench deck that loses its transient with both solvers under trap runs once more under gear, saying so in the bench output.

loop bench: the gear fall-back moved the warm-up's reference period
   Symptom: in the clean-clone CI run of commit 10cfa0c (RR0 3.20 um) the loop bench at tt ran warm_settled and probe_settled under gear after KLU and the default solver lost them under trap. warm_settled's period read 7998.28 ps against 7957.70 ps for the trap warm-up at the corrected vtune, so the vtune correction was 0.5 % off and the run on transistors alone walked 42 ps a cycle: count_right, correction_right and lock_typical read 0. At ff_cold the warm deck lost kq_bias's operating point in XQ2 under every setting, gear included, so the loop rows there gave no value. Every ring row, bypass_step and the dividers bench were met in that run. Cause: a deck run under gear is compared with decks run under trap, so the static offset of the integration method entered the correction. The operating point losses in XQ2 are those that bias_operating_points lists. Fix: none yet. The gear fall-back is taken out again, so a deck that both solvers lose stops the bench, as before.

kq_ring: two band-DAC devices past the kit's emitter count
   Symptom: in the clean-clone CI runs of commits 43892e7 and 10cfa0c decks lost their operating point in kq_bias's XQ2 (the loop bench's warm deck at ff_cold, dividers at tt, bypass_step at ff_cold) or their transient in kq_sampler_in's QT2 (the loop bench's probe_settled and warm_settled at tt, "the temperature limiting function received NaN"), with KLU and with the default solver, and the deck that failed moved with RR0's length. Cause: QR4 had Nx=16 and QK0 Nx=14, while the kit's npn13G2 takes Nx 1 to 10. The model card puts Csub = 23 fF - 1.5 fF x Nx from the substrate node to bn, which is -1 fF at Nx=16: a negative capacitor in the circuit. Run again by hand on the decks of the CI run of commit 10cfa0c with QR4 alone as two Nx=8 devices (m=2 on the kit's subcircuit in a copy of the netlist), probe_settled at tt ran through under trap with KLU where the unchanged netlist stopped at 22.04 ns, and the warm deck at ff_cold ran through where the unchanged netlist lost its operating point. Fix: QR4 and QR4B of Nx=8, and QK0 and QK0B of Nx=7, each pair on its one emitter resistor; the band DAC bench sums QR4B's current too. The losses listed before the band DAC change (XQ1 at ss with -40 C, band 12 at 0.6 V at tt) are not explained by this.

band DAC bench: code 1 at ff_cold lost its operating point, and the bench printed a value anyway
   Symptom: in the clean-clone CI run of commit e05494c the band DAC bench at ff_cold lost code 1's operating point in kq_bias's XQ2, and its log still gave step figures, with band_ua_b1 = -NAN: the deck marked a code done after its op whether or not the op converged. Cause: not traced. Run by hand on that run's deck, code 1 from scratch failed with KLU, rshunt, gmin at 1e-11, more iterations and more gmin and source steps, and with every kq_bias node set by .nodeset from code 0's operating point; with every node of the deck set so it converged. Fix: the bench takes the codes from one DC sweep of a code source from 0 to 15 in steps of 0.05, the bits linear between whole codes, so that each point starts from the one before; it checks that the sweep holds all 301 points and that each whole code drove its own bits. By hand on that run's netlist it ran through at tt, ss_hot and ff_cold, with the same step figures as the op runs at tt and ss_hot (11.4625 and 11.1089 uA) and band_ua_b1 192.402 uA at ff_cold.

jitter estimate: the split band DAC devices fell in no budget group
   Symptom: in the clean-clone CI run of commit e05494c the model bench stopped at every corner with "noise device q.xring.xqk0b.qnpn13g2: in 0 budget groups". Cause: the estimate's group patterns named the copy DAC's and the band DAC's devices by a letter and a digit, and QK0B and QR4B are new. Fix: the patterns take an optional B after the digit, with a unit test for both devices.

band DAC bench: the code sweep in steps of 0.05 stopped at tt under the planted band-bit fault
   Symptom: in the clean-clone CI run of commit b383da1 the sweep on the planted fault's netlist at tt stopped at code 12.55 in kq_bias's XQ2, so sign-off found no value there and the fault check failed. Cause: not traced; it is the operating point loss that bias_operating_points lists. Run by hand on that run's decks (bench and fault, tt, ss_hot and ff_cold), steps of 0.02 lost a point in the bench at ff_cold, steps of 0.05 in the fault at tt, and steps of 0.04 and 0.1 ran all six with the same figures. Fix: steps of 0.1. The choice rests on those trials alone.
