Design notes
============

These notes record the failures met while gelref was brought up on its schematics and then with its core drawn and extracted, with the cause of each and the change made or still needed. Every figure comes from single benches run with ``signoff sim`` on 2026-12-25. Sections up to Buffer phase margin were taken on the schematics with estimated wire loads, and the sections from Gain-cell halves onwards on the extracted core, unless a section says otherwise.

vbg too low
-----------

With the first cell sizes (g1 = 2.39, g2 = 2.43) the gain bench gave vbg = 0.91 V and a box coefficient of 409 ppm/C at tt. The widths had come from hand estimates, but at this diode current density the slope of VD2 cancels only near a total gain of 8.3. Widening M1B from 4.21 to 4.6 um and M2D from 4.93 to 5.6 um gave g1 = 2.91, g2 = 2.67, vbg = 1.020 V and a box coefficient of 23 ppm/C at tt. After the change of cell 1's units (Mismatch) the input pair of cell 2 fell to 0.1498 V of overdrive at slow_cold, so M2B went from 16.8 to 16.0 um and M1B to 4.52 um: g1 = 2.73, g2 = 2.79, vbg = 1.010 V and a box coefficient of 21 ppm/C at tt in the gain bench.

Gain-cell limit cycle
---------------------

A kick of 0.4 pC on v1 (2 uA for 200 ns) left cells 1 and 2 swinging from rail to rail with a period of about 3.4 us, although both loops had 52 to 67 degrees of phase margin. The five-transistor amplifier of each cell had a tail of one Ib and slewed its 600 fF Miller capacitor and gate load at about 0.8 V/us, slower than the input pair slews x1. x1 therefore ran to a rail and overshot at every reversal. Each amplifier tail now takes four pb units (4 Ib), and the same kick settles in about 1 us.

PTAT loop gain near 0 dB
------------------------

With cell 1's sinks mirrored from nb, the PTAT loop gain stayed within 5 dB of 0 dB from 100 kHz to 2 MHz and the gain margin was about 4 dB. The sinks put 400 um2 of gate on nb, whose pole then fell near the crossover, and above that pole the two branch currents no longer cancel at d2. Ib settled after start-up with a tail of several microseconds, which made vref overshoot by about 1.2% and pushed the start-up past 20 us at both outer corners. The sinks now mirror a diode of their own (nc, fed with 2 Ib from pb). The loop gain then falls at 20 dB per decade to 134 kHz with 93 degrees of phase margin and 6.9 dB of gain margin at tt, and the start-up at tt went from 19.2 to 16.8 us. The extra branch adds noise (next section).

Noise
-----

The noise bench first gave 624 uV rms at tt. A .noise run with a summary point per device split it as follows: the PTAT pair and its mirror 505 uV, cell 1's nc branch 240 uV, cell 2's input pair and mirror 145 uV, the rest of cell 1 118 uV, the diodes' shot noise 105 uV and the other PTAT devices 106 uV. The pair's overdrive is fixed by ΔVD/(sqrt(m) - 1), so its noise falls only with current at the same overdrive.

The pair now runs at 3 uA a side on six tail units (28.8/12 and 41.7/12 um) and its mirror is 30/20 um. A 14/40 or 18/40 mirror, as the review of this change proposed, raised nb, so that the start-up's vdd sense (gate on nb) drew 2.9 times its current and good never rose at slow_cold, and a larger mirror area pulled the mirror's pole into the loop's band (gain margin 0.3 to 3 dB). The loop is compensated with 3.75 pF, which puts its bandwidth near 100 kHz and filters the pair's noise. Cell 1's nc diode and sinks run at 0.4 V of overdrive (5/50 um) and cell 2's mirrors at w/l 0.25 (14/56 um). The pb units that feed a pair keep the shape of the units they are compared with, because 4/8 units against 2/4 units made the cell gains drift by 400 to 480 ppm over temperature.

On the schematics this gave 394 uV at tt with c_filt at 7.5 pF. The extracted core read 401 uV, so c_filt went to seven plates (8.8 pF, pole 58 kHz at tt), which gives 377 uV on the extracted core. The pair and mirror remain the largest term (about 290 uV), and a further step of pair current would cost 2 to 4 uA of the low-power budget.

Mismatch
--------

The dcop bench gave a sigma of vref of 20.4 to 20.8 mV at tt over 40 samples, against 20 mV. A run with HBT mismatch alone gave 15.5 mV and with MOS mismatch alone about 20 mV (20 samples each). A sensitivity run at tt (1 mV on a gate or 1% on a current, one at a time) showed where the MOS part came from: 1% more current in cell 1's sinks moved vbg by 17.6 mV, 1% more in cell 1's tail by -15.5 mV, 1% in cell 2's sinks and tails by 6 to 8 mV, and 1 mV on M1 of the PTAT pair by 11.5 mV. The gain cells run at up to 0.8 V of overdrive, where a current error turns into a large voltage error. Cell 1's tail units and the units that feed nc are now 4/8 um (four times the area), and its nc diode and sinks 14/28 um (twice), which gives 16.4 mV at tt. Doubling M1/M2 in both dimensions had stopped the start-up at slow_cold, and sinks at four times the area slowed it to 22.4 us there, so both were undone. Cell 2's tails and sinks are the next candidates.

Start-up relaxation
-------------------

The first start-up injected current into the PTAT loop until the loop ran and then released it. Its hysteresis was too small, so the loop collapsed after the release and the start-up fired again, in a repeating cycle. The run detector now compares a current mirrored from pb with a reference current, and the injection devices turn fully off once the loop runs.

Filter bypass and cell 2 phase margin
-------------------------------------

A bypass switch of low resistance across the filter device put c_filt directly on the output of cell 2's amplifier and left 16 degrees of phase margin. The bypass is now a second triode device equal to the filter device (0.5/25 um), so the start-up halves the filter resistance instead of shorting it.

good early
----------

At tt, good first rose while vref was still 8% away from its final value. The release delay (Ib/4 into 0.29 pF, about 1.2 us) ended before the filter and the low-power buffer had settled, and it now charges 0.87 pF with about Ib/8, about 7 us at tt. On the 1 ms ramp at fast_hot good still rose 14.6% away from vref, because at 125 C the PTAT loop runs and vbg passes the 0.6 V sense long before the core regulates.

good now also waits for a replica of cell 2's output pair source. A pb unit widened by 33/32 feeds a PMOS follower on vbg (1.6/12 um, its well on its source), which must carry one Ib copied from nb (4/8 um). Until it does, the delay node is held at zero, so good and the bypass release wait, and good falls when the headroom is lost. The follower's width sets the margin: 1.6 um releases at 2.86 V of vdd on the 1 ms ramp at fast_hot, where vref is within 1% from 2.65 V, and 1.0 um released only at 3.12 V. The review of this change expected vref within 1% only above 2.98 V at 125 C, which would have left no room for a 0.2 V margin at 3.0 V, but this circuit regulates from about 2.65 V. On the schematics of the earlier core good rose at 2.68 to 2.85 V on the 1 ms ramp with at most 0.57% of error, and at 3.0 V and 125 C it rose with ff (0.34%) and with ss (0.28%, scratch deck).

After a dip of vdd to 1.5 V for 10 us at fast_hot, good first came back 6.3 us after the supply, with vref still 3.2% away, because its delay was charged from pb and shrank to about 8 us at 125 C. The delay is now charged from a copy of the start-up's reference, which gives 10 to 12 us at every corner, and in a scratch bench good came back 14 to 22 us after the supply with vref within 0.6%. good still waits on a fixed delay rather than on vref, so the margin at fast_hot is about 2 us.

Bypass charge
-------------

When good rose, the filter bypass (0.5/25 um, gate from 3.6 V to 0) released about 0.14 pC of channel charge. Half of it pulled vfilt down by about 11 mV, which decays with the filter time constant, and the other half kicked cell 2's output by 0.2 V and Ib down by 40% for a moment. At fast_hot this alone made the start-up miss 20 us (21.5 us) and good_valid read 1.02%. Two dummies of half the channel area (0.5/12.5 um), one on each side and gated by the complement (good_hv), now take the charge back. The start-up at fast_hot is 18.2 us and good_valid is below 0.05% at every corner.

Start-up at slow_cold
---------------------

At slow_cold the first start-up took 20.9 us. Probes on vbg, vfilt and Ib during the 10 us ramp showed the same sequence at every corner. The injection held the run detector's pb copy at only 0.1 to 0.25 uA while vdd ramped, and the loop took over near 10 to 11 us with a step of Ib to 2.5 to 4 uA. Cell 1's sinks lagged its tails during that step, so v1 fell below vd2, M2B took cell 2's whole input tail and da (2400 um2 of gate) discharged. vbg stayed near 0 V for about 2 us while da recharged, and then overshot to 1.27 to 1.39 V at slow_cold.

The run detector now compares half a pb unit with its reference, so the injection holds Ib near 0.55 uA and the step at the take-over falls from 4.0 to 2.4 uA at slow_cold. The bypass is three times the filter device's width (1.5/25 um, with its dummies scaled), so vfilt follows vbg with a quarter of the filter time constant while the filter is bypassed. Clamps on the cells' amplifier outputs did not help, because v1 regulates only 0.12 to 0.15 V above vd2 and a clamp strong enough to protect da leaks while the cell regulates. On the schematics of the earlier core this gave 18.5, 19.5 and 18.9 us at tt, slow_cold and fast_hot. The noise changes (larger PTAT loop, 3.75 pF compensation, larger filter and mirrors) lengthened the dip of the cells to 22.4 to 23.9 us on the schematics.

On the extracted core the start-up then took 23.5 us at tt. The injection MIP now takes its current from pb into nb, in place of the separate push MIN, so the push that makes the PTAT amplifier raise its legs ends with the injection and ao no longer winds past its running value. Before, that gave Ib an overshoot of 1.7 to 2 times at the take-over, which cost about 5 us at the loop's 90 kHz crossover. Cell 1's sinks (nc) and cell 2's input mirror (da) are precharged from pb units through a switch that opens when a sense device of the diode's w/l carries 0.7 of a unit, so both nodes follow Ib while it rises and v1 no longer falls below vd2. A sense at a quarter of the current, to save 1.1 uA, left a precharge on at slow_cold (vref 1.034 V), and one at 0.8 of a unit came within 10% of it at fast_hot, so 0.7 was kept. Cell 2's mirror went from 14/56 to 7/28 um, which removes the lag of da and lowers the noise, and C1 went to 1.35 pF to recover the 4 to 6 degrees that the faster da took from cell 1's loop. The extracted core then started in 18.2, 18.1 and 18.7 us at tt, slow_cold and fast_hot in single runs of the startup bench. What remains above 17 us is the approach of Ib after the take-over, with the loop's 1.8 us time constant, and the charge of c_filt, which cell 2's amplifier slews at about 0.4 V/us at slow_cold.

Mode switch disturbance
-----------------------

Toggling fast first moved vref by about 17 mV, because c_filt supplied the change of the input pair's inversion charge through the filter resistance. A 32 fF capacitor from fast_hvb cancelled it at tt only, since its swing follows vdd while the charge follows the pair's vsg, and the switch took 4.1 to 4.4 us at the outer corners. The pair is now 80/0.4 um, the W/L of the former 200/1 um at a sixth of its gate area, which still draws 14 to 18 fC. A PMOS diode of a fifth of a pair device (Mreplica) carries a tenth of the whole tail in both modes, so it runs at the pair's current density and its node falls by the pair's rise of vsg at each change. 80 fF from it to vinp (CREP) returns the pair's charge, the fold nodes' Cgd term included. A replica fed only from the switched current, as first proposed, would idle at zero in low-power mode and cancel by an amount that depends on the corner and on the dwell. The mode bench measures c_filt and the filter time constant with a known charge and prints the charge drawn at each toggle. On the schematics this was at most 2.1 fC in either direction after dwells of 1 us or 10 us, and the switch took 336 ns at tt, 443 ns at slow_cold and 596 ns at fast_hot. Because the replica's node follows vdd, CREP couples vdd onto c_filt, which lowers the PSRR at 1 MHz by about 4 dB.

Kick settling and the start-up tail
-----------------------------------

With the kick at 30 us after the supply ramp, kick_fast at slow_cold read 117 ns and kick_lp at fast_hot 2.2 us. At slow_cold vref was still drifting by 0.3 mV/us after the filter bypass had opened, and at fast_hot the kick's slewing moved vfilt through the same input-pair capacitance as the mode switch. With the kick at 50 us every settling row is met at every corner (kick benches, 48 to 67 ns fast, 475 to 631 ns low power).

Operating point not found
-------------------------

ngspice's gmin and source stepping end in "timestep too small" on this circuit, and a failed operating point silently becomes a transient one. Removing blocks showed that the start-up's delay node and inverter chain are what defeat it: without them the same deck converges at fast_hot. Even a complete set of 130 node sets taken from a transient did not converge there (singular matrix at an internal node of a PSP device). The benches therefore take their operating points from a 10 us supply ramp wherever they can (main, dcop, tc, line, psrr, mode and both kick benches). The AC benches (noise, pm_bias, pm_gain) keep node sets, including the start-up's digital nodes, with gmin = 1e-10 and a leak from every node to ground. Which leak converges changes with small edits of the circuit: 5 GOhm now converges at all three corners for the loop-gain benches and lowers Ib by about 2% at tt, and the noise bench uses 30 GOhm, because the 5 GOhm leaks add noise of their own at the high-impedance nodes (888 against 626 uV at tt). The noise bench does not converge at fast_hot, where its row does not apply.

DC branches that a power-up never reaches
-----------------------------------------

The first tc bench swept temperature in DC. At slow_cold its first point was not a solution (vfilt 30 mV away from vbg), and the sweep then followed a branch about 40 mV low with ΔVD at 42 mV instead of 46 mV, giving 260 ppm/C. A transient at the same temperature gives the running state. tc now powers up at eleven temperatures. The gain bench still sweeps in DC and is read for gains and overdrives only.

Saturation margin of the PTAT amplifier
---------------------------------------

The gain bench prints |vds| - |vdsat| of the PTAT pair, the sinks, the tails and the amplifier inputs at -25, 25 and 125 C. MA2 first left saturation by 66 mV at tt and 119 mV at fast_hot near 125 C. The cause was ao, which sits one VGS of the 1/20 um legs above ground (1.31 V at ff and 125 C), not the amplifier pair. 2/20 um legs lower ao by about 0.27 V. The amplifier then takes 16/4 um inputs on six pb units and 3.75 pF, which keeps 7.9 dB of gain margin and 71 to 74 degrees. The smallest margin is 0.149 V (MA2 at fast_hot) on the schematics. The row is read from the devices by name, so it runs in a configuration of the schematics (signoff/schematic.toml).

Buffer phase margin
-------------------

pm_buffer first biased the buffer with an ideal 1 uA sink and drove vinp from an ideal source. It now runs the buffer on the core's own ibuf and vfilt with the loop broken only at the buffer output. Low power did not converge at fast_hot with the node sets of the core alone, because the fast legs' nodes sit at the rails, so the bench sets the buffer's nodes for the selected mode. Both modes then converge at every corner with gmin = 1e-10 and 5 GOhm leaks, and the schematics gave 77 to 81 degrees in fast mode and 84 to 86 degrees in low-power mode with 10 and 11 pF.

Gain-cell halves
----------------

The drawn gain cells split each pair into two halves placed ABBA with a dummy at each end. With halves of half the width (M2C down to 0.91 um) the extracted core gave vref 0.980 V at tt instead of 1.010 V, because the narrow halves have another threshold and mobility than the whole device. Putting the halves into the schematic and widening M1B and M2D brought vbg back to 1.011 V but tilted the box coefficient to 103 ppm/C at tt, since the narrow halves also made the cell gains drift more with temperature (g1 from 208 to 342 ppm). The halves are now at the whole device's width and twice its length, in the schematic as drawn, so each half behaves as the whole device did: 1.010 V and 27.8 ppm/C at tt on the extracted core. The halves load v1 and vbg with four times the gate area, which cut cell 1's phase margin to 44 degrees, so C1 went from 0.6 to 1 pF (67 degrees at tt).

Coupling in the drawn start-up
------------------------------

The first extracted core started in 29.7 us at tt, and good switched on and off from 25 us. The layout's channels carried the tracks in alphabetical order, so byp and bypb ran beside vbg and vfilt, and each switching edge coupled a few fC into them. The charge at the bypass release dropped Ib, the hold comparator reset the delay, and the cycle repeated. Each leaf's script now puts its switching nets first and the supplies between them and the quiet nets, and the same bench gave 19.5 us with good_valid at 0.1%.

The PTAT loop alone
-------------------

A bench of the drawn PTAT loop on the diode array alone, released from a forced operating point near its running state, fell to zero current at tt and slow_cold on the schematic and on the extracted netlist, with vd2 pulled below ground while the pair's tail collapsed. Without the start-up and the gain cells' load on pb, the loop does not hold from that forced state. The drawn PTAT loop's own row is therefore its loop gain (pm_bias) in the drawn core, and the loop alone is not judged.
What the extraction moved
-------------------------

The table compares, at tt, the sign-off run of commit fea2a72 (the core's five leaves extracted, capacitance only) with single runs of the same benches on the same commit with ``signoff sim signoff/gelref.toml BENCH --corner tt --schematic --samples 0``, where the leaves are their schematics with the wire loads that the levels above keep. Both hold the buffer, level shifter and c_dec as schematics. The gain-cell pairs are drawn as halves and simulated as halves in both, so the extraction adds the layout's parasitic capacitance and its junction areas and nothing else.

.. list-table::
   :header-rows: 1

   * - row
     - schematic
     - extracted core
   * - vref_typical (main.vref_v)
     - 1.0109 V
     - 1.0131 V
   * - tc
     - 26.4 ppm/C
     - 26.8 ppm/C
   * - line
     - 2.74 mV
     - 3.39 mV
   * - noise
     - 339 uV
     - 343 uV
   * - settle_fast / settle_lp
     - 51.3 / 527 ns
     - 50.7 / 519 ns
   * - idd_fast / idd_lp
     - 349 / 57.9 uA
     - 355 / 58.6 uA
   * - psrr_stretch
     - 30.8 dB
     - 28.5 dB
   * - startup / good_valid
     - 17.8 us / 0.09%
     - 18.3 us / 0.36%
   * - switch_time
     - 356 ns
     - 352 ns
   * - pm_bias / pm_gain
     - 61.2 / 69.7 deg
     - 61.3 / 60.8 deg
   * - bit_error
     - 0.019 mV
     - 0.016 mV

The largest losses are 9 degrees of cell 1's phase margin, from the wiring on x1 and v1 in the drawn gain cells, and 0.5 us of start-up with four times the error while good is high. The extracted core draws 0.7 uA more in low-power mode, which leaves 1.4 uA below the 60 uA row. On the schematics pm_buffer's operating point did not converge at tt with the 20 GOhm leaks that converge on the extracted core, so that row has no schematic figure.

Drawn output stage
------------------

The buffer is drawn in five rows of unit fingers (37119 um2), the level shifter in two rows (2707 um2) and c_dec as four 40.8 um plates in two rows (10087 um2). With the first drawn buffer the mode bench read a switch time of 5154 ns at tt and 35 fC drawn from c_filt at each toggle. The extracted netlist held 10.2 fF between fast_hvb and vinp, whose trunks ran side by side, and 10.2 fF times 3.3 V is the measured charge. The rows were reordered so that the pair's row comes last, which leaves less than 0.6 fF between the two nets, 2.5 fC a toggle and 431 ns at tt. In the drawn level shifter 7.5 fF between fast_hvb and good made good glitch when fast changed, and good now has its track between goodb and vss.

The schematic draws the buffer's large devices as 2 um fingers (340 um as ng=170), while the layout splits them into pieces of 17 to 25 um. LVS merges both, but the model's narrow-width terms shift the mirror ratios, so the extracted buffer draws 14 uA less in fast mode and its low-power kick settles in 556 ns rather than 519 ns at tt.

Whole reference
---------------

The assembly script places the drawn leaves in two rows around one routing channel: ptat_loop, npn_array and gain_cells below it, the level shifter, start-up, filter, buffer and c_dec above it and turned over, so that every leaf's port trunks face the channel. Each net between leaves has one metal4 track in the channel, the supplies 3 um wide, and metal3 risers from the trunks. The core's leaves sit directly in the top cell of netlist/gelref.spice, so that a bench probes the same names (xdut.vd2, xdut.vbg) in the schematic and in the flat extracted assembly. The assembly measures 406770 um2, most of it the space between leaves of unequal height.

The noise bench opened the core at the loop-gain benches' break points, which the assembly does not have. It now takes the noise of the whole reference with every loop closed, from node sets on the top cell's nets (342.0 uV at tt with the leaves extracted, 342.2 uV on the assembly, against 343 uV with the loops opened). The loop-gain benches keep the extracted leaves.

Temperature scale of the tc bench
---------------------------------

ngspice reads the list "-25 -10 5 ..." of a compose command as one expression, so the tc bench's first temperature was -35 C, every value of vref sat one step lower than its temperature and the 125 C point was dropped. The box coefficient was therefore printed over the wrong span and without the hottest point (26.8, 45.9 and 20.6 ppm/C before, 37.6, 62.6 and 23.4 ppm/C on the eleven true points at tt, slow_cold and fast_hot). The scale is now composed by step, and the post script refuses a record whose temperatures are not the eleven from -25 to 125 C. The model bench's comparison found it, because its reference at 125 C did not match the tc bench's largest value.

Model
-----

The model computes vbg = VD2 + g ΔVD with each term a cubic in temperature, filters it with one pole, and drives vref through a slew-limited single pole in each mode. A kick shares the charge of c_dec with 1 pF at once, and a change of fast steps vref and vfilt by the amounts found in the buffer's block run. The model bench fits the core from power-ups at -25, 35, 95 and 125 C, so the comparison at the tc bench's eleven temperatures is made mostly at points the fit never saw.

The fit first refused every point above about 53 C. The kit's npn13G2 gives ΔVD 1.5% above VT ln 8 at -25 C and 4.4% above at 125 C, the same at every corner, because of its emission coefficient and its leakage when hot (the drawn array's npn_ratio row shows the same). Each point is now checked against the ΔVD of two lone units at 62.5 and 7.8 nA in the same run, within 3%, which still refuses a loop whose branches carry unequal currents. A fit through -25 and 50 C alone missed the reference by 9 mV at 125 C, and a quadratic through three points by 1.4 to 1.8 mV, so the cubic through four points is kept (0.45 to 0.68 mV).

The first fit read the filter's step at a mode change 150 ns after the edge, while the buffer was still recovering, and gave -0.76 mV for a rise of fast where -0.19 mV stays on c_filt. The controller's testbench then failed 21 checks after back-to-back requests, because the model's steps added up over each pair of changes. The step is now read 600 ns after the edge, and the testbench passes.

Mode controller
---------------

The controller synchronises good with two flip-flops and runs one counter for both waits (POWERUP_CYCLES = 600, SWITCH_CYCLES = 100). After good rises, vref takes 6.4, 1.3 and 7.5 us to stay within 0.5 mV at tt, slow_cold and fast_hot, and 600 cycles at 50 MHz (12 us) leave about 4.5 us over the worst of them. After a dip of vdd to 1.5 V the transistors bring vref within 0.5 mV 5.8 us after good returns at tt.

In the mode bench the controller runs in Icarus through d_cosim. The adc_bridge's band between its low and high thresholds sends 0, x and 1 at every clock edge, and Verilog counts 0 to x and x to 1 as two rising edges, so ready first rose after half its count. The bridge now has a single threshold at vddd/2. When vdd falls, the model's vref falls at once, while ready stays high for the two clock edges of the synchroniser. The testbench counts those two edges apart (dip_lag_edges) and fails a ready that is still high on the third.

good on a fast supply ramp
--------------------------

On a 1 us supply ramp good rises for about 30 ns near 0.35 us with vref still at zero. A bench that saved good_hv and byp on the extracted leaves showed the cause: byp lags vdd below about 1.2 V because of its load (the bypass device's gate and its wiring), so the start-up's last inverter lifts good_hv to 0.72 V, past the level shifter's threshold. On the schematics good_hv peaks at 0.27 V, which is why they pass. A weaker pull-up on good_hv (0.5/8 um for 2/1 um) removed the glitch but slowed good_hv's edge when the bypass opens, so the bypass dummies no longer cancelled its charge. vref then dipped 8 mV at the release (good_valid 1.0% at tt and 1.75% at fast_hot), and the change was undone. Gating good on a sense of vdd in the level shifter, or a faster byp at low supply, are the next steps.

What the assembly's extraction moved
------------------------------------

The table compares single runs at tt of a configuration in which every leaf is extracted but the top cell is the schematic with its estimated wire loads (run on 2026-12-25 from commit d5b5df4) with the sign-off run of the same commit on the extracted assembly. The loop-gain rows are taken on the extracted leaves in both and are not listed.

.. list-table::
   :header-rows: 1

   * - Row at tt
     - Extracted leaves
     - Extracted assembly
   * - vref_typical
     - 1.0131 V
     - 1.0131 V
   * - bit_error
     - 0.023 mV
     - 0.031 mV
   * - tc
     - 37.6 ppm/C
     - 37.6 ppm/C
   * - line
     - 3.41 mV
     - 3.78 mV
   * - noise
     - 341.7 uV
     - 342.3 uV
   * - settle_fast / settle_lp
     - 50.3 / 555.8 ns
     - 50.9 / 558.8 ns
   * - idd_fast / idd_lp
     - 341.6 / 58.3 uA
     - 341.6 / 58.3 uA
   * - psrr_stretch
     - 28.4 dB
     - 28.2 dB
   * - startup / good_valid
     - 18.2 us / 0.35%
     - 18.2 us / 0.67%
   * - switch_time / ready_valid
     - 431 ns / 0.13 mV
     - 408 ns / 0.21 mV

The wiring between the leaves moved little. good_valid doubled, because the release of the bypass now drives the channel's long byp and good_hv tracks, and the error while good is high at fast_hot (0.90%) leaves little margin. The charge drawn from c_filt at a toggle changed sign between the two views (about 2.9 fC against -2.5 fC for a rise of fast), which points at the coupling of the fast_hv and fast_hvb tracks in the channel to vfilt.

Gain-cell margins by double injection
-------------------------------------

pm_gain read cell 1's loop gain as -v(v1a)/v(v1) across one series voltage source. That ratio is the loop gain only where the impedance back into the driver is far below the load's at the crossover. v1a is the high-impedance output of the cell's five-transistor amplifier and v1 carries about 1000 um2 of gate, so the probe read high. Middlebrook's double injection (a voltage run Tv and a current run Ti at the same break, T = (Tv Ti - 1)/(Tv + Ti + 2)) gave 43.7, 50.3 and 36.5 degrees for cell 1 at tt, slow_cold and fast_hot where the probe gave 60.2, 65.7 and 53.5 degrees, so the row was missed at tt and fast_hot. The method was first run on a small deck with a finite driver impedance whose exact margin is 61.2 degrees: double injection reads it within 0.3 degrees and the probe alone 90.1 degrees (tests/loop.test).

At fast_hot cell 1's loop phase drops from -95 to -156 degrees between 150 and 500 kHz, and the old crossover at 370 kHz sat inside that drop. C1 went from 1.35 pF (30 by 30 um) to 2.4 pF (40 by 40 um), which puts the crossover at 165 to 233 kHz. With 45 by 45 um cell 1 reached 77 degrees, at a longer start-up. On its running bias cell 2 then had 54.7 degrees at fast_hot in the cells bench, so C2 went from 600 to 864 fF. Every loop-gain bench now uses double injection, including the PTAT loop and the buffer, whose breaks sit before a gate and read within 0.4 degrees of their probes. Single runs on commit a44be6c gave pm_gain 70.2, 74.0 and 62.8 degrees, cells_pm 68.7, 72.7 and 61.7 degrees and noise 315.9 uV at tt (342.3 before).

Loop-gain operating point
-------------------------

The loop-gain benches converged only with 5 GOhm from every node to ground and gmin = 1e-10, which put vbg 22.6 mV above its running value at tt and Ib 8.7% high. Without either, and with the start-up's nodes set to their running levels, every loop-gain bench converges at the three corners to the vbg and Ib of a transient power-up within 0.1 mV (1.0129, 1.0147 and 1.0104 V), and prints vbg_v. The cells bench biased the cells with an ideal 1 uA on pb and 0.6 V on vd2, 13 to 92 mV away from the running vbg. It now takes pb and vd2 from the drawn PTAT loop and diode array. At fast_hot pm_buffer's operating points need ngspice's gmin stepping, which makes that bench take about 4 minutes.

Start-up overshoot at the hot low supply
----------------------------------------

At ff, 125 C and 3.0 V the start-up of the extracted assembly took 20.4 us. Waveforms of about 45 inner nodes showed the sequence. The injection held a pb unit at 0.12 to 0.39 uA while vdd ramped, and the loop's own leg took over only once vdd reached 3.0 V. The on/off precharge of nc first held it 209 mV high and then let it lag the tripling Ib by up to 76 mV, so v1 - vd2 swung from +347 to -36 mV, vbg fell to 0.69 V at 12.9 us and then overshot to 1.057 V. vref entered the 1% band at 16.6 us but peaked at +2.1% afterwards, and that overshoot missed the row.

nc and da are now fed from pb units through an NMOS follower whose gate (nc_low, da_low) is set by a sense leg: 0.82 of a pb unit into a device of the diode's w/l. Each node then follows Ib just below its running level while Ib rises, and the feed fades out by itself near the running point. A PMOS switch on the complement of release cuts each sense leg. release comes from an inverter with a strong pull-down on the start-up's delay ramp, so it falls 4.5 us (tt) and 6.1 us (fast_hot at 3.0 V) before the bypass opens, and it has a port and a track of its own beside vref. A sense at 0.85 of a unit held nc high at ff and -25 C, one at 0.8 took 20.3 us at fast_hot and 3.0 V, and a full 5/50 um copy of nc's diode pulled nc 17 mV low once released, with vref 3.8% low at fast_hot and 3.0 V. Single runs of the startup bench on commit 8c22842 gave 16.99, 16.08 and 14.87 us at tt, slow_cold and fast_hot, 17.17 us at fast_hot and 3.0 V (good_valid 0.58%), and 15.12 us with ff at -25 C and 3.6 V.

Start-up with slow devices at the hot low supply
------------------------------------------------

With ss, 125 C, 3.0 V and worst-case passives the start-up still takes 20.9 us (commit 8c22842, crossings configuration). Inner nodes of that run showed the cause. Before the PTAT loop takes over near 12.5 us, the nc feed holds cell 1's sinks strong against its tails and v1 sits 150 mV above its running value. At the take-over Ib rises twofold in about 1 us, nc lags the tails and v1 swings 118 mV low, which cell 1's loop with 2.4 pF brings back only by 16 us. Cell 2 passes the swing on, because da falls with v1, so vbg dips 208 mV. Ib then settles with a time constant of about 1.4 us and leaves vbg 13 mV high at 21 us, and the bypassed filter adds a further 1.4 us at this corner.

Three attempts were made within the earlier start-up. Senses at 0.85 of a unit with switches on byp gave 19.1 us here but 20.1 us with ff at -25 C and 3.6 V. Diode copies switched at their drains left a 3.4% overshoot, and a diode-shaped sense cut at the release took 24.4 us at fast_hot. On the present circuit a 4/1 um feed device on nc and da changed nothing at this crossing (20.93 us), and C1 at 1.94 pF saved 0.5 us at a cost in cell 1's margin. With the nc feed off in a scratch netlist v1 fell 340 mV and the start-up took 24.8 us, so the feeds help and the swing on either side of them is what remains. A wider bypass would pass vbg's overshoot on to vref. The fix has to shrink the cells' swing across the take-over or shorten the PTAT loop's settling after it, which sizes alone do not reach. The crossing stays open in signoff/pending.

Loop-gain benches and the precharge sources
-------------------------------------------

Once the precharges followed Ib, the loop-gain benches' .op failed at tt through every gmin and source step, while the transient benches ran. Each sense leg had its switch above its pb unit, so once released the node between them floated between two PMOS devices that are off: 2.7 V in a transient at tt, where the node sets had put 0 V. gmin = 1e-11 with 1 TOhm from every node to ground converged at one corner and failed at another, and with that node set to its transient level ngspice's last resort, a short transient, landed at tt on a point with no loop gain, which the post script refused. The switch now sits below the unit, so that node is held at vdd once released. The loop-gain benches use KLU, with which the buffer's four operating points at tt converge where the default solver failed, and a gmin step of 3 in place of 10, without which the PTAT loop's point at slow_cold still failed after the next change of size. A 60 us power-up as the last way to an operating point was tried and dropped: at slow_cold it left the lone probe unit uncharged (Ib read 285 uA) and pm_bias at 74 degrees. Each loop-gain bench now stops unless Ib is below 3 uA and the cells' gain is within 6.5 to 8.7, and that check stopped the run of the 60 us power-up at slow_cold. Every loop-gain bench converges at the three corners to the vbg and Ib of a transient power-up within 0.1 mV (1.0129, 1.0147 and 1.0104 V).

With its source on vdd rather than one switch drop below it, each unit carried more of its 0.82 of a unit. The start-up at tt went from 16.99 to 13.92 us, but at ff, -25 C and 3.6 V vref overshot to 1.24 V, sagged 1.4% after the release, and good rose while vref was still 1.4% low. nc's unit now has 5.1 um of length (0.78 of a unit). Longer units slowed the start-up at fast_hot and 3.0 V steeply (19.7 us at 5.3 um, 20.8 us with both units at 5.5 um), and a longer unit on da alone left the sag at ff and -25 C. Single runs of the startup bench on the kept sizes gave 15.59, 16.22 and 15.15 us at tt, slow_cold and fast_hot, 17.47 us at fast_hot and 3.0 V, and at the crossings 15.26 us with ff at -25 C and 3.6 V (good_valid 0.88%), 15.52 and 15.67 us with the passives at their corners, and 21.02 us with ss at 125 C and 3.0 V.

The buffer's operating point at the crossings
---------------------------------------------

In the crossings run of commit cc408bf the buffer's loop-gain bench found no operating point with ss and best-case passives (27 C, 3.3 V): every gmin and source step failed and ngspice's transient fallback ran for minutes. Attempts on that crossing: KLU with gmin steps of 3 (the bench as it was), steps of 5, the default solver with steps of 3 and gmin = 1e-11 all failed; a bench that tried steps of 3, 2 and 5 in turn found the point only after the first had failed, and signoff voids a run with a failed operating point; an option of steps of 2 in the control section also failed. The cause was the node sets: printing the running point at the three corners and the five crossings showed the buffer's node sets at the levels of an earlier sizing, near ff's, 0.3 to 0.4 V away from ss's on the NMOS cascode and the PMOS mirror. The node sets now hold the running levels at tt of each mode (the spread over the corners and crossings is up to 0.2 V on the NMOS side and 0.4 V on the PMOS side), and with the core benches' gmin step of 3 low power at tt then failed, so the buffer's bench goes back to the default step of 10. Every point of that bench then converged at the three corners and the five crossings, with the same figures as before where it converged before, and 75.9 / 84.0 degrees with ss and best-case passives.

Filter pole at the crossings
----------------------------

The filter's resistor is a 0.5/25 um HV NMOS in triode with its gate on vdd, so its conductance follows the mobility, the threshold and vdd - vbg together. Over the crossings the pole runs from 27.5 kHz (ss, 125 C, 3.0 V, worst-case passives) to 108 kHz (ff, -25 C, 3.6 V, best-case passives), a ratio of 3.9, while the drawn core's own row allows 40 to 110 kHz, a ratio of 2.75. Any size scales both ends alike. In scratch copies of the extracted filter run at those two crossings, 0.75/25 um gave 41.2 and 166 kHz, 0.5/17 um gave 40.6 and 160 kHz, and 0.6/25 um gave 32.8 and 131 kHz. So no size of this device meets both ends, and a gate bias that tracks the device (a replica that holds its overdrive) would change the plan. The sign-off corners give 45 to 59 kHz. The crossing stays open in signoff/pending, and its effect on the start-up is measured directly by the startup bench at that crossing.

Start-up in fast mode
---------------------

Every start-up bench held fast low, but mode_control passes fast_req on from the first clock after reset, so an ADC that asks for fast mode powers the reference up in it. The startup_fast bench (the startup bench with fast high) gave 22.70, 16.10 and 21.70 us at tt, slow_cold and fast_hot on commit b8fa4a6, with 1.24, 0.84 and 1.54% of error while good was high. vref was within 1% from 15.5 us at tt, 3.2 mV below its final value, and left the band once for about 14 ns as good rose. The start-up time was therefore good's rise.

A run that saved byp, good_hv, vbg and vfilt showed the cause. The bypass device (1.5/25 um) moves about 310 fC of gate charge between 3.3 V and 0. byp fell over about 70 ns, because the start-up's inverters square the slow delay ramp only partly and byp carries the bypass gate and its track, and the dummies' gate good_hv rose only after byp had crossed half of vdd. While byp fell, the bypass gave its charge to vbg and vfilt with no dummy on yet. vbg fell from 1.011 to 0.888 V and pulled vfilt down through the bypass that still conducted, by 13 mV. In fast mode the buffer followed vfilt within nanoseconds (12.5 mV at vref), and in low-power mode it was too slow to (4.6 mV). The schematic view dipped only 4 mV, since the drawn wiring slows byp and good_hv.

The bypass keeps its conductance, three times MR's, and is now short. At 0.3/5 um it moves 15 fC and vref moved at most 0.26 mV at the release (the lowest vref within 300 ns after good rises, against its level 20 ns before, read from each run's startup.txt) over the corners and crossings, but the narrow device's drain and source straps failed the filter's DRC (M2.d, Metal2 area). At MR's width and a third of its length, 0.5/8.3 um with dummies of 0.5/4.15 um, it moves about 40 fC. Single runs of startup_fast on the extracted assembly of commit 90f52a8 gave 15.48, 16.13 and 15.05 us at tt, slow_cold and fast_hot, with 0.32, 0.27 and 0.10% of error while good was high, and vref moved at most 0.83 mV at the release at the three corners and the eight crossings of doc/crossings.rst, read the same way. The startup bench in low-power mode reads 15.55 us at tt, as before. The dummies still turn on a few nanoseconds after the bypass turns off, which at this charge no longer shows at vref.

The CI run of commit 1132cf1 then read three rows differently from the run of commit 690def2. Line regulation fell from 3.93 to 3.07 mV at tt and PSRR at 1 MHz rose from 28.6 to 31.2 dB, because the dummies' gate, good_hv, follows vdd: the old dummy on vfilt put about 90 fF from it onto vfilt, and the 0.6 V step of the line bench over 20 us then drove about 2.8 nA through the filter resistance, about 0.9 mV. The sigma of vref under mismatch rose from 12.7 to 14.2 mV over the 40 samples at tt. The extracted assembly lists the filter's devices at other places after the change, so the same seeds draw other mismatch for the devices between them. The old extracted netlist with only the three devices' sizes changed in place gave 12.69 mV over the same 40 samples, each sample within 0.31 mV of its old value, so the change is that of the draw and lies within the spread of a 40-sample sigma (about 11%).

Wide-line spacing in the npn array
----------------------------------

The kit's npn13G2 cell carries its emitter on a Metal2 pad 1.85 um wide, and each unit's anode riser runs beside that pad over 1.07 um. Metal2 beside a line wider than 0.39 um over a run of more than 1 um needs 0.24 um (M2.e). A riser as wide as its 0.45 um via left 0.225 um in each of the 144 units of the 12 by 12 array, which signoff's drc did not report (signoff/pending, wide_line_rules). The riser and its vias are 0.35 um wide and keep 0.325 um from the pad. A single run of the npn bench at tt on the extracted array (signoff sim, 2026-12-27) reads the same ratio as before, 1.0234. The project's runset scripts/wide_lines.drc now measures the wide-line spacings of every drawn cell and the assembly in make test.
