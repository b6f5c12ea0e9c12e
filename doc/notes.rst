Design notes
============

These notes record the failures met while the gelref schematics were brought up, with the cause of each and the change made. Every figure here comes from the schematics with estimated wire loads, because no block has been drawn yet.

vbg too low
-----------

With the first cell sizes (g1 = 2.39, g2 = 2.43) the gain bench gave vbg = 0.91 V and a box coefficient of 409 ppm/C at tt. The widths had come from hand estimates, but at this diode current density the slope of VD2 cancels only near a total gain of 8.3. Widening M1B from 4.21 to 4.6 um and M2D from 4.93 to 5.6 um (at a length of 12 um) gives g1 = 2.90, g2 = 2.67, vbg = 1.018 V and a box coefficient of 22 ppm/C at tt.

Gain-cell limit cycle
---------------------

A kick of 0.4 pC on v1 (2 uA for 200 ns) left cells 1 and 2 swinging from rail to rail with a period of about 3.4 us, although both loops had 52 to 67 degrees of phase margin. The five-transistor amplifier of each cell had a tail of one Ib and slewed its 600 fF Miller capacitor and gate load at about 0.8 V/us, which is slower than the input pair (2 Ib) slews x1. x1 therefore ran to a rail and overshot at every reversal. Each amplifier tail now takes four pb units (4 Ib), and the same kick settles in about 1 us.

PTAT loop gain near 0 dB
------------------------

With Cc = 0.6 pF the loop gain of the PTAT loop stays within 5 dB of 0 dB from 100 kHz to 2 MHz, because of a doublet from the slow nb node, whose gate load is several picofarads. The gain margin is about 4 dB, Ib settles after start-up with a tail of several microseconds, and vref overshoots by about 1.2%. This is open. A larger Cc (1.9 pF) made the start-up slower.

Start-up relaxation
-------------------

The first start-up injected current into the PTAT loop until the loop ran and then released it. Its hysteresis was too small, so the loop collapsed after the release and the start-up fired again, in a repeating cycle. The run detector now compares a current mirrored from pb with a reference current, and the injection devices turn fully off once the loop runs.

Filter bypass and cell 2 phase margin
-------------------------------------

A bypass switch of low resistance across the filter device put c_filt directly on the output of cell 2's amplifier and left 16 degrees of phase margin. The bypass is now a second triode device equal to the filter device (0.5/25 um), so the start-up halves the filter resistance instead of shorting it.

good early and in a supply dip
------------------------------

At tt, good rose while vref was still 8% away from its final value. The release delay (Ib/4 into 0.29 pF, about 1.2 us) ended before the filter and the low-power buffer had settled. The delay now charges 0.87 pF with about Ib/8, which takes about 7 us at tt, and the good_valid row reads 0.50% at tt. The dip of vdd to 1.5 V has not been run.

Buffer phase margin with a stand-in bias
----------------------------------------

The buffer was first sized against an ideal bias. The pm_buffer bench still feeds it that way (an ideal 1 uA sink, and vbg from an ideal source through 300 kOhm onto c_filt), and gives 80 degrees in fast mode and 86 degrees in low-power mode at tt. The loop gain with the core's bias copy has not been measured, so the benches of the whole reference are the only runs of the buffer on its real bias.

Mode switch disturbance
-----------------------

Toggling fast moves vref by about +17 mV from low power to fast and by about -16 mV from fast to low power, and vref recovers with the filter time constant in about 6 us. The tail voltage of the buffer changes with its current, and the gate capacitance of the input pair (200/1 um, about 0.6 pF) couples that step onto c_filt through the high-impedance filter node. This is open. A recovery of about 6 us is longer than the 2000 ns that the switch_time row allows.

Operating point not found
-------------------------

ngspice's gmin and source stepping end in "timestep too small" on the core's high-impedance nodes (x1, x2, d2 and the amplifier outputs), and under mismatch they fail even with node sets. The main, line, psrr, mode and kick benches therefore reach the running state from a 10 us supply ramp, and the dcop bench takes its operating point as the last point of a temperature sweep from -25 C. The noise bench, an AC analysis, starts from node sets with gmin = 1e-10, which lowers Ib by 0.3% and vref by 0.4 mV at tt.
