Design notes
============

These notes record the failures met while the gelref schematics were brought up, with the cause of each and the change made or still needed. Every figure comes from the schematics with estimated wire loads, from single benches run with ``signoff sim`` on 2026-12-25 unless a section says otherwise.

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

The noise bench gives 624 uV rms at tt against 400 uV (593 uV before the change of cell 1's units). At 10 kHz the PTAT loop's mirror MN1/MN2 and pair M1/M2 give about 0.88 uV/rtHz each at vref, and the nc branch 0.5 uV/rtHz per device. Below 100 Hz the flicker noise of the 2u/4u pb units that feed nc and the tails of cell 1 dominates. The white part up to the filter pole (about 100 kHz) is about 500 uV and the flicker part about 250 uV. The core's noise scales with 1/sqrt(Ib), so meeting the row needs larger unit devices on pb, a lower-noise mirror (smaller W/L, larger area) and probably more current, which the low-power budget (47 uA of 60 uA at tt) only partly allows. This is open.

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

At tt, good rose while vref was still 8% away from its final value. The release delay (Ib/4 into 0.29 pF, about 1.2 us) ended before the filter and the low-power buffer had settled. The delay now charges 0.87 pF with about Ib/8, which takes about 7 us at tt. On the 1 ms ramp at fast_hot good still rises 15% away from vref, because at 125 C the PTAT loop runs and vbg passes the 0.6 V sense long before the core regulates, and the vdd sense (two PMOS diodes) trips lower when hot. A sense that follows the core's own regulation (cell 2's amplifier out of its rail) is the next step. This is open.

Bypass charge
-------------

When good rose, the filter bypass (0.5/25 um, gate from 3.6 V to 0) released about 0.14 pC of channel charge. Half of it pulled vfilt down by about 11 mV, which decays with the filter time constant, and the other half kicked cell 2's output by 0.2 V and Ib down by 40% for a moment. At fast_hot this alone made the start-up miss 20 us (21.5 us) and good_valid read 1.02%. Two dummies of half the channel area (0.5/12.5 um), one on each side and gated by the complement (good_hv), now take the charge back. The start-up at fast_hot is 18.2 us and good_valid is below 0.05% at every corner.

Start-up at slow_cold
---------------------

At slow_cold the start-up takes 20.9 us against 20 us (20.2 us before the larger units of cell 1, whose gate load slows pb and nc). The injection pulls pb hard, Ib overshoots to about 4 uA, and the loop then settles with a tail of a few microseconds, which carries vbg 3% above its final value while the filter is bypassed. A weaker injection device (1/12 instead of 1/4 um) made it slower (20.6 us at slow_cold, 18.8 us at tt), so it was undone. This is open.

Mode switch disturbance
-----------------------

Toggling fast moved vref by +17 mV (low power to fast) and -16 mV (fast to low power), and vref recovered with the filter time constant in about 6 us. The buffer's tail voltage changes with its current, and the gate capacitance of the input pair (200/1 um, about 0.6 pF) couples that step onto c_filt through the high-impedance filter node. A 32 fF capacitor from fast_hvb to vinp, which swings the other way, now returns most of that charge: the switch takes 1.2 us at tt. The step grows with temperature (about 14 mV at slow_cold and 27 mV at fast_hot before the capacitor) while the capacitor's charge follows vdd, so both outer corners still take 4.1 to 4.4 us against the 2000 ns row. A compensating swing that grows with temperature (a PTAT level rather than vdd) is the next step. This is open.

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

The gain bench prints |vds| - |vdsat| of the PTAT pair, the sinks, the tails and the amplifier inputs. At 25 C the smallest is 0.21 V (MA2), but at 125 C MA2 leaves saturation by 66 mV at tt and 119 mV at fast_hot, because ao rises with the long NMOS legs while d2 falls. A 1.5/4 um pair lifts the amplifier tail enough (margin 0.05 V at tt, 0.006 V at fast_hot) but lowers the loop's gain margin to 4.9 dB, so the legs and the compensation must be retuned with it. This is open.

Buffer phase margin on a stand-in bias
--------------------------------------

pm_buffer still biases the buffer with an ideal 1 uA sink and feeds vinp from an ideal source through 300 kOhm onto c_filt. It gives 79 to 81 degrees in fast mode and 85 to 86 degrees in low-power mode at every corner. A version on the real core converged in fast mode but not in low-power mode at tt, for the reason above.
