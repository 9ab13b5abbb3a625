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
