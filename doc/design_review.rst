Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan. Findings 1 to 9 are those recorded in "Design review of the gelref plan", and cases 10 to 14 come from a second reading of the plan. Both were found by reading and arithmetic, without simulation, and the plan was changed for each without easing any limit of the specification. The tables give the failing case, its severity, the fix, the test or run in this project that covers it, and its present result from the sign-off run of .ci/run on a clean clone of commit fea2a72 on 2026-12-25, with the core's five leaves extracted and the buffer and level shifter as schematics, except where a case says otherwise. Cases 14 and 27 to 40 give results from the sign-off run of commit d5b5df4 on the extracted assembly, or from the single runs that they name. Open items stand in signoff/pending under the keys named below.

Findings of the review
----------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 10 25 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Present result
   * - 1
     - The 100 kHz noise pole was placed on vbg, inside the loop of cell 2, where it becomes the loop's crossover. With a loop gain near 100 the noise bandwidth then reaches 10 MHz (840 uV at tt). A crossover at 100 kHz would need about 300 pF, which a 1 uA class-A amplifier slews to 1.07 V in about 200 us, far beyond the 20 us allowed for start-up.
     - Blocks noise and startup.
     - The noise pole is moved outside the loops. A long triode HV NMOS and c_filt filter vbg ahead of the buffer, and the start-up bypasses the filter until the core has settled. Cell 2 keeps only its compensation capacitor.
     - noise bench, row noise at tt. startup bench at every corner, row startup. pm_gain bench at every corner, row pm_gain.
     - noise 343 uV at tt, met. startup 18.2 to 18.7 us, met. pm_gain 53.9 to 66.4 deg, met.
   * - 2
     - The kit's model gives each npn13G2 instance a 10% sigma of area, whatever its Nx. A single Q2 instance then contributes 2.6 mV, or about 21 mV at vref after a gain of 8 to 9, which breaks the 20 mV sigma row on the diodes alone.
     - Blocks vref_sigma.
     - Q2 is built from 16 instances of Nx=1 and Q1 from 16 instances of Nx=8 in one common-centroid array (about 8.6 mV at vref). The offset budget now includes the NMOS mirror of the PTAT loop and counts the output side of cell 1 with the factor g2.
     - dcop bench, 40 samples, row vref_sigma. npn bench, 40 samples, rows npn_vd2_sigma and npn_dvd_sigma.
     - vref_sigma 16.0 mV at tt, met. npn_vd2_sigma 0.67 mV and npn_dvd_sigma 0.76 mV at tt, met (Q1 is now 128 units of Nx=1 in a 12 by 12 array).
   * - 3
     - Nothing defined the common mode of the PTAT pair's drains. The amplifier set only d1 - d2 and both sinks were mirror outputs, so the drains settled where channel-length modulation balanced the tail current. That point moves by about 0.6 V over the supply range and can take M1/M2 out of saturation. The output pair of each gain cell had the same structure.
     - Risks line, tc and vref.
     - The drain of M1 is tied to the diode of the NMOS mirror, which holds d1 near one VGS. The amplifier forces d2 to d1 and drives the PMOS bias line through an NMOS leg. The output side of each cell has one mirror diode.
     - line bench at every corner, row line. gain bench, rows gain_overdrive_min/max, from the gain-cell overdrives that it prints (ov_min_v, ov_max_v). The gain bench also prints the saturation margin of M1/M2, the sinks, the tails and the amplifier inputs (row saturation_margin).
     - line 1.5 to 2.6 mV, met. Overdrives 0.160 to 1.278 V, met. The gain bench now prints |vds| - |vdsat| of the PTAT pair, the sinks, the tails and the amplifier inputs; row saturation_margin is missed (-0.12 V at fast_hot, MA2 near 125 C, pending).
   * - 4
     - With a width ratio m of 2 to 3, M1/M2 ran in moderate inversion (inversion coefficient 0.2 to 4.5) and the gain of cell 1 fell to 1.5 to 2.2. Ib follows mobility times T squared, so each overdrive grows with T, by a factor of 1.6 from -25 to 125 C, and the output pair of cell 2 reached 1.1 to 1.4 V of overdrive when hot. The expression for Ib was also missing a factor m.
     - Risks tc and headroom.
     - m is about 1.45, which leaves M2 with 0.22 V of overdrive at -25 C. Each gain device holds at least 0.15 V at -25 C and at most 1.3 V at 125 C, and the expression for Ib is corrected. A third gain cell is the fallback.
     - gain bench at every corner, rows gain_overdrive_min/max (g1 and g2 are printed as well). tc bench at every corner, row tc.
     - gain_overdrive_min 0.158 V, gain_overdrive_max 1.281 V, met at every corner (signoff/schematic.toml). tc 20.6 to 45.9 ppm/C, met.
   * - 5
     - ready was a count started when reset was released. On a 1 ms supply ramp, or when vdd dips to 1.5 V, ready rose or stayed high while vref was far from its final value.
     - Risks main and misleads the ADC.
     - The start-up raises good, shifted down to vddd, once the loop runs and the filter has been released. The mode controller synchronises good, counts POWERUP_CYCLES from it and drops ready as soon as good falls.
     - startup bench, row good_valid, startup_slow bench, row good_valid_slow_ramp, and dip bench, rows dip_recovery, dip_good_falls and good_valid_dip. The controller's testbench around the model (logic bench, row logic_failures) and the mode bench with the controller (row ready_valid).
     - good_valid 0.18 to 0.53%, met. good_valid_slow_ramp 0.09 to 0.44%, met. After the dip vref is within 0.15% 20 us after the supply returns, met, but good_valid_dip is missed (2.7 to 5.0%, pending).
   * - 6
     - The fast legs of the buffer (about 250 unit devices) were switched at their gates. When they joined, they pulled the shared bias line down to about 0.04 V, both modes were off for about 1.3 us while the line recharged, and vref drifted. No bench toggled fast, so SWITCH_CYCLES had no source.
     - Risks main and the controller.
     - The mode switch steers the leg currents at their drains or cascodes, and the bias comes through two mirror stages. A mode bench toggles fast in both directions at every corner and then applies a kick, and SWITCH_CYCLES is taken from it.
     - mode bench at every corner, rows switch_time and mode_kick.
     - switch_time 352 to 409 ns, met. mode_kick 449 to 627 ns, met.
   * - 7
     - Settling was budgeted for a single pole. At 60 degrees of phase margin, reaching 0.5 mV takes 7.3 time constants, or 110 ns in fast mode with a 15 ns time constant. Because gm follows mobility, the time constant is 17% longer at 125 C.
     - Risks settle_fast and settle_lp.
     - The buffer is designed for 70 degrees of phase margin at 10 pF and at 11 pF, with time constants of 12 ns in fast mode and 110 ns in low-power mode at tt.
     - kick_fast and kick_lp benches at every corner, rows settle_fast and settle_lp. pm_buffer bench at 10 and 11 pF on the core's own bias, rows pm_buffer_fast and pm_buffer_lp. The slow, hot, 3.0 V crossing is in doc/crossings.rst.
     - settle_fast 41 to 64 ns and settle_lp 448 to 627 ns, met. pm_buffer 77.4 to 85.5 deg on the core's own bias, met.
   * - 8
     - The low-power budget counted 18 Ib for the core. With the pair areas that the offset budget requires, the mirror gains G cost 31 Ib, which brings the total with the buffer to about 66 uA against the specification's 60 uA.
     - Risks idd_lp.
     - Ib is 1 uA, and the cells keep G near 1 and take their gain from the area ratio A. The budget counts each leg, about 25 Ib for the core.
     - kick_lp bench at tt, row idd_lp. The bench also prints the branch currents of the idle low-power state.
     - idd_lp 58.6 uA at tt, met.
   * - 9
     - At slow_cold the core can regulate only once vdd passes about 2.75 V, which is 9.2 us into a 10 us ramp to 3.0 V. Four to five filter time constants after that point leave no time for the loops and the buffer to settle.
     - Risks startup.
     - The filter bypass of finding 1 takes the filter out of the start-up, and the start-up budget is counted from the moment the core can regulate.
     - startup bench at every corner, row startup; the crossings in doc/crossings.rst, and the row startup_hot_low at fast_hot with 3.0 V.
     - startup 18.2 to 18.7 us, met. startup_hot_low 20.4 us, missed (pending).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 10 25 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Present result
   * - 10
     - After the ADC requests fast mode, ready can still read high at the next clock edge, before the registered wait has begun.
     - Misleads the ADC.
     - ready is to be gated combinationally with fast_req == fast, in addition to the registered wait of SWITCH_CYCLES.
     - Not built yet. The mode controller is on the pending list (key mode_control).
     - Not built; on the pending list.
   * - 11
     - On a slow supply ramp (1 ms), good can rise long before vref is valid.
     - Misleads the ADC.
     - The start-up releases its delay only when vbg is above about 0.6 V and a vdd sense is satisfied. The delay is about 7 us at tt.
     - startup bench (10 us ramp), row good_valid, and startup_slow bench (1 ms ramp), row good_valid_slow_ramp. Each row takes the largest error of vref while good is high, at most 1%.
     - good_valid_slow_ramp 0.09 to 0.44%, met at every corner, and 0.30% and 0.21% at the two hot 3.0 V crossings.
   * - 12
     - The error after each of the ten kicks and the mode-switch time were measured but held to no limit.
     - Leaves main and the controller unchecked.
     - Two project rows are added. bit_error holds main.bit_error_mv to at most 0.5 mV, taken 100 ns after each kick against the value settled before the first. switch_time holds mode.switch_ns to at most 2000 ns, which is SWITCH_CYCLES = 100 cycles of 20 ns.
     - main bench, row bit_error. mode bench, row switch_time.
     - bit_error 0.016 to 0.021 mV, met. switch_time 352 to 409 ns, met.
   * - 13
     - The plan dropped the project's own script that measures LU.b and the wide-line spacings on the finished layout, which the specification asks for beside the kit's DRC.
     - Misses a required check.
     - The wide-line spacings of Metal1 to Metal5 and TopMetal2 are measured by the project's runset scripts/wide_lines.drc on every drawn cell and the assembly, because the kit's wide-line rules that signoff's drc runs did not report the 144 Metal2 spacings of 0.225 um that the npn array once had (pending key wide_line_rules, a tool item). LU.b has no script of the project's own: signoff's drc runs the kit's rule (pending key layout_rule_script).
     - make rules, in make test; tests/rules.test (known cases drawn in Magic, and the npn array's 0.45 um risers as a planted patch in a copy).
     - No wide-line marker on any drawn cell or the assembly; 144 M2.e markers on the planted copy (make rules and tests/rules.test, 2026-12-27). signoff's drc passes every drawn cell.
   * - 14
     - No planned run takes the binding rows on the extracted whole reference, where the specification takes them.
     - Blocks sign-off of the binding rows.
     - A configuration of kind analog is to run the binding rows on the extracted whole reference.
     - Every bench of signoff/gelref.toml simulates the extracted assembly of the whole reference, and signoff/assembly.toml holds its DRC, LVS and noise; the loop-gain benches use the extracted leaves.
     - In the sign-off run of d5b5df4 every binding row was taken on the extracted assembly and met; the missed rows are the project's own crossing rows in signoff/pending.

Review of the changes for the corners
-------------------------------------

The changes that closed the corners on the schematics (a smaller buffer input pair with a charge replica, more current in the PTAT branches, the amplifier's saturation, a defined start of the gain cells and good from a headroom replica) were reviewed before they were built, by a reader who had only the specification, the plan and the proposed changes. Its five findings came from arithmetic on the plan's figures and from small ngspice runs of single kit devices, not from the whole circuit. Cases 15 to 19 are those findings, and the changes were built with the fixes given here.

.. list-table::
   :header-rows: 1
   :widths: 3 30 10 25 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Present result
   * - 15
     - good from a replica of cell 2's output headroom, made 0.2 V tighter than the real one, would never rise at 3.0 V and 125 C: with the plan's 0.5 V of headroom the replica sits at 0.30 V and carries 96.4 to 96.7% of its current, below the 32/33 that its comparison needs.
     - Blocks start-up and good at the 3.0 V hot crossings.
     - None needed in this circuit. vref is within 1% from about 2.65 V of vdd at 125 C, not the 2.98 V that the plan assumed, so the replica (33/32 pb unit, 1.6/12 um follower on vbg) releases at 2.76 to 2.85 V.
     - startup_slow bench at every corner, row good_valid_slow_ramp; the same bench at fast_hot with vdd at 3.0 V, and with ss at 125 C and 3.0 V (doc/crossings.rst).
     - good_valid_slow_ramp 0.09 to 0.44% at the three corners, and 0.30% (ff) and 0.21% (ss) at 125 C and 3.0 V, met.
   * - 16
     - A larger c_filt slows the start-up: with 7 pF, vfilt reaches 1% at slow_cold only at 18.8 us if the bypass stays closed, and at 23.5 us if it opens when vbg settles.
     - Blocks startup at slow_cold.
     - The bypass is three times the filter device's width, so vfilt follows vbg with a quarter of the filter time constant while it is closed, and the release stays on the delay after the loop and the headroom replica.
     - startup bench at every corner, row startup; it also prints release_us.
     - startup 18.2 to 18.7 us, met; at fast_hot with 3.0 V 20.4 us, missed (pending).
   * - 17
     - The proposed noise budget of 340 uV was not backed: the first-cut NMOS mirror runs at 0.22 V of overdrive, not 0.4 V, so the proposed mirror raised its gm, and the pair and mirror alone stay near 276 uV within M1's headroom at 125 C.
     - Risks noise.
     - The noise was sized from a per-device .noise split: pair at 3 uA a side, mirror 30/20 um at the old density (a 14/40 mirror stopped good at slow_cold), cell 1's sinks and nc diode at 0.4 V of overdrive, loop compensation of 3.75 pF, c_filt of seven plates (8.8 pF).
     - noise bench at tt, row noise; the bench also reaches its operating point at slow_cold and fast_hot.
     - noise 343 uV at tt, met.
   * - 18
     - A smaller MA pair gains only 0.04 to 0.12 V, so MA2 stays at the saturation edge at 125 C. The cause is ao, one VGS of the 1/20 um legs.
     - Risks pm_bias, tc and line at fast_hot.
     - 2/20 um legs lower ao by about 0.27 V; 16/4 um inputs on six pb units and 3.75 pF keep 7.9 dB of gain margin.
     - gain bench in the configuration of the schematics, row saturation_margin; pm_bias bench at every corner, row pm_bias.
     - saturation_margin at least 0.149 V, met; pm_bias 61.2 to 62.0 deg, met.
   * - 19
     - A charge target of 7 fC does not fit a 7 pF filter: at slow_cold it takes 2.04 us to recover. A replica fed only from the switched current idles at zero in low-power mode and leaves up to 6.3 fC, and a full-size replica costs about 90 uA in fast mode.
     - Risks switch_time and idd_fast.
     - The target is 5.8 fC. The replica (16/0.4 um) carries a tenth of the whole tail in both modes at the pair's density, and 80 fF returns the charge, the fold nodes' Cgd included; it costs 18 uA in fast mode and 1 uA in low power.
     - mode bench at every corner, row switch_time; the bench prints the charge at each toggle for long and short dwells (charge_fc).
     - switch_time 352 to 409 ns, met; idd_fast 355 uA at tt, met.

Findings while closing the corners
----------------------------------

These came from benches that saved more nodes than the rows need, from .noise splits and from the extracted core, while the corners were being closed.

.. list-table::
   :header-rows: 1
   :widths: 3 30 10 25 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Present result
   * - 20
     - On the 10 us ramp Ib ran by about 11 us, but vbg fell back to about 30 mV and rose only at 13.5 to 14 us: cell 1's sinks lagged its tails when the loop took over, v1 fell below vd2 and cell 2's input mirror (da) emptied.
     - Blocks startup.
     - Run detector at half a pb unit (smaller Ib step), a wider bypass, and the changes of the gain cells listed in doc/notes.rst, Start-up at slow_cold.
     - startup bench at every corner, row startup (and startup_drawn in the drawn core's configuration).
     - startup 18.2 to 18.7 us, met.
   * - 21
     - A mode change drew about 0.1 pC from c_filt through the filter resistance, and a capacitor driven from fast_hvb cancelled it at tt only.
     - Blocks switch_time.
     - As case 19.
     - mode bench, row switch_time and its charge prints.
     - switch_time 352 to 409 ns, met.
   * - 22
     - On the 1 ms ramp at fast_hot good rose with vref 14.6% away, because the PTAT loop runs and vbg passes its sense long before the core regulates.
     - Blocks good_valid_slow_ramp.
     - As case 15.
     - startup_slow bench at every corner, row good_valid_slow_ramp.
     - good_valid_slow_ramp 0.09 to 0.44%, met.
   * - 23
     - The noise split showed 490 of 624 uV from the PTAT pair and mirror and most of the rest from cell 1's nc branch and the pb units' flicker noise.
     - Blocks noise.
     - As case 17.
     - noise bench at tt, row noise.
     - noise 343 uV at tt, met.
   * - 24
     - Benches read devices by name (the gain bench's overdrives and margins, kick_lp's buffer currents, the Ib probe on Q2's first unit), and extraction renumbers devices.
     - Stops every bench once a block is drawn.
     - Ib is read from vd2 against a lone bench unit at the nominal current. The gain bench and its rows run in a configuration of the schematics (signoff/schematic.toml), and kick_lp reads only node voltages and supply currents.
     - Every bench of signoff/gelref.toml on the extracted core; signoff/schematic.toml for the gain bench.
     - Every bench ran on the extracted core; signoff/schematic.toml passed.
   * - 25
     - Gain-cell halves of half the width, as first drawn, lowered vref by 30 mV on the extracted core, and the same halves in the schematic tilted the box coefficient to 103 ppm/C once the gain was restored.
     - Blocks vref_typical and risks tc.
     - Halves at the whole device's width and twice its length, in the schematic as drawn; C1 at 1 pF for cell 1's phase margin.
     - main and tc benches on the extracted core, rows vref_typical and tc; pm_gain and the drawn core's cells_pm.
     - vref_typical 1.013 V, met; tc 20.6 to 45.9 ppm/C, met; pm_gain 53.9 to 66.4 deg, met.
   * - 26
     - Tracks in alphabetical order put byp and bypb beside vbg and vfilt in the drawn start-up and filter, and their coupling made the extracted start-up cycle.
     - Blocks startup and good_valid on the extracted core.
     - Each leaf's script orders its tracks with the supplies between switching and quiet nets.
     - startup bench on the extracted core, rows startup and good_valid.
     - startup 18.2 to 18.7 us and good_valid 0.18 to 0.53%, met.

Model, controller and the drawn whole reference
-----------------------------------------------

These came from the model bench, the controller's testbench, the mode bench with the controller in the loop, and the extracted output stage and assembly. The plan's case 15 of its second review (a model that could not fail) is case 27 here.

.. list-table::
   :header-rows: 1
   :widths: 3 30 10 25 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Present result
   * - 27
     - A model fitted from the gain bench and compared with it agrees by construction, because that bench defines g1 and g2 from the very voltages whose sum is vbg.
     - Makes model_error void.
     - The model bench fits VD2, ΔVD and g from power-ups of the core at -25, 35, 95 and 125 C, and the buffer from a block run, and compares the model with the whole extracted reference at the tc bench's eleven temperatures, seven of which the fit never saw.
     - model bench at every corner, row model_error; tests/model.test (a gain off by 2 gives far more than 2 mV); the gain-mirror fault, which moves the fitted gain from 7.66 to 14.9 and fails tc.
     - model_error 0.55, 0.68 and 0.45 mV at tt, slow_cold and fast_hot, met; the fault read tc 888 ppm/C at tt on a copy, and the sign-off's fault check caught it.
   * - 28
     - The fit's refusal of a point whose ΔVD is more than 3% from VT ln 8 refuses every point above about 53 C, because the kit's npn13G2 gives 1.5% (-25 C) to 4.4% (125 C) more at every corner. A fit below 53 C misses the reference by 9 mV at 125 C.
     - Blocks model_error.
     - Each point is checked within 3% against the ΔVD of two lone units at 62.5 and 7.8 nA in the same run, so a loop with unequal branch currents is still refused.
     - tests/model.test, cases core-dvd-law, core-dvd-law-refused and core-dvd-refused; model bench at every corner.
     - The four points lie within 0.2% of the lone units' ΔVD at tt.
   * - 29
     - The controller in the mode bench runs through d_cosim, and each clock edge is a breakpoint: 80,000 to 115,000 time points at tt against about 40,000 with a fixed fast, and the bench's time doubled (5 to 10 to 12 min).
     - Risks the CI time.
     - The clock starts at 36 us, after good, so that 43 us are clocked; the controller runs in no other analog bench and never on the 1 ms ramp.
     - mode bench at every corner, rows switch_time, mode_kick and ready_valid.
     - switch_time 408 to 971 ns and ready_valid 0.12 to 0.36 mV, met; the whole CI run took 1678 s.
   * - 30
     - The adc_bridge's band between its two thresholds gives 0, x and 1 at every clock edge, and Verilog counts two rising edges, so ready rose after half its count.
     - Would void the mode bench's controller.
     - One threshold at vddd/2.
     - mode bench, where ready rises 100 cycles (2.0 us) after each change of fast.
     - ready_valid met in the mode bench.
   * - 31
     - When vdd falls, ready stays high for the two clock edges of good's synchroniser while the model's vref has already fallen.
     - Misleads the ADC for 40 ns of a supply failure.
     - None in the controller, which cannot see good sooner without an asynchronous path to the SAR logic. The testbench counts those two edges apart and fails a third.
     - logic bench, figure dip_lag_edges (2) and row logic_failures.
     - logic_failures 0.
   * - 32
     - In the first drawn buffer, 10.2 fF between the trunks of fast_hvb and vinp drew 34 fC from c_filt at each change of fast, and the switch took 5.2 us at tt.
     - Blocks switch_time.
     - Rows reordered so that the pair's row comes last, below 0.6 fF.
     - mode bench at every corner on the extracted assembly, rows switch_time and ready_valid.
     - switch_time 408 ns at tt in a single run.
   * - 33
     - The tc bench composed its temperature scale from a list that ngspice reads as "-35, 5, 20, ...", so the hottest point was dropped and the box coefficient read low.
     - Hid a missed stretch row and part of tc's margin.
     - The scale is composed by step, and the post script refuses any other set of temperatures.
     - tests/post.test, cases post-tc-known and post-tc-merged; tc bench at every corner.
     - tc 37.6, 62.6 and 23.4 ppm/C in single runs on the assembly, met; tc_stretch missed at slow_cold.
   * - 34
     - The model's filter step at a change of fast was read 150 ns after the edge, during the buffer's own recovery (-0.76 mV where -0.19 mV remains), so back-to-back requests stacked up and the testbench failed 21 checks.
     - Blocks logic_failures.
     - The step is read 600 ns after the edge, and the model's defaults are the typical fit of the drawn reference.
     - logic bench, row logic_failures; model bench at every corner.
     - logic_failures 0; the logic fault still reads 81 failures on a copy.
   * - 35
     - On a 1 us supply ramp good rises for about 30 ns at 0.35 us while vref is at zero, on the extracted leaves only: byp lags vdd under its load, and good_hv reaches 0.72 V.
     - Misleads the ADC on a fast power-up.
     - Not fixed. A weaker pull-up on good_hv removed the glitch but spoiled the bypass's charge cancellation (doc/notes.rst, good on a fast supply ramp).
     - startup_fast_ramp bench at every corner, row good_valid_fast_ramp.
     - Missed, pending.

Review of the changes to the plan
---------------------------------

Three changes to the plan were built in this round: the model's fit points checked against two lone diode units rather than VT ln 8 (case 28), the core's leaves placed directly in the top cell with the noise taken on the whole reference with its loops closed, and the controller in the mode bench with its clock started at 36 us. A reader who had only the specification, the plan and a description of the three changes reported five faults, from arithmetic on the plan's figures and from one ngspice run of lone kit units. It confirmed that the kit's diodes give 1.45% to 4.50% more than VT ln 8 from -25 to 125 C at every HBT corner.

.. list-table::
   :header-rows: 1
   :widths: 3 30 10 25 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Present result
   * - 36
     - Against the lone units, ΔVD moves by less than 0.41% for any Ib from 0.5 to 4 uA, so the fit's check saw only "Ib above 0.5 uA": a point with vbg near 30 mV while Ib flows, or with Ib overshooting to 4 uA, would have been fitted.
     - Risks model_error and the controller's testbench, which runs around the model.
     - A fit point is also refused when Ib exceeds 2.5 uA, when the cells' gain (vbg - VD2)/ΔVD lies outside 6.5 to 8.7, when good_hv is low, or when vbg moved more than 0.25 mV over the last 2 us. The fit keeps four points and a cubic.
     - tests/model.test, cases core-gain-refused, core-ib-high, core-moving and core-good-low; model bench at every corner.
     - All four points accepted at the three corners (gain 7.47 to 7.87); at slow_cold and 125 C vbg creeps 0.13 mV in the last 2 us.
   * - 37
     - The noise bench accepted any converged operating point in which Ib runs. A point with cell 2 at its rail would carry little of the core's noise to vref and read far below 400 uV.
     - Could let the noise row pass falsely.
     - The bench stops unless the cells' gain lies within 6.5 to 8.7, vfilt is within 1 mV of vbg, vref within 5 mV of vfilt, good_hv high and the bypass off. It prints the gain (op_cell_gain).
     - noise bench at tt (row noise) and its operating point at slow_cold and fast_hot.
     - op_cell_gain 7.69, 7.52 and 7.88 at tt, slow_cold and fast_hot.
   * - 38
     - With the clock started at 36 us, ready rises 23 to 27 us after good in the mode bench, so a controller with a much smaller POWERUP_CYCLES would pass there, and 12 us was not shown to cover the settling after good at every corner.
     - Leaves the value of POWERUP_CYCLES untested on the transistors.
     - The startup bench now prints the time from the rise of good until vref stays within 0.5 mV, and a project row (powerup_wait) holds it to the 12 us of POWERUP_CYCLES at every corner. The mode bench keeps its late clock for CPU time (case 29).
     - startup bench at every corner, row powerup_wait; tests/post.test, case post-startup-wait.
     - powerup_wait 6.1, 1.3 and 7.4 us at tt, slow_cold and fast_hot, met.
   * - 39
     - The check that ready is never high while vref is off passes a ready that never rises, counts the bench's own kick, and has one settled value for two modes that settle about 0.5 mV apart.
     - Could make the controller's part of the mode bench unable to fail.
     - None needed: the post script refuses a record where ready never rises, leaves the kick and the calibration out of the window, and takes the settled value of each window of one mode; the logic testbench checks the counts of POWERUP_CYCLES and SWITCH_CYCLES exactly.
     - tests/post.test, case post-mode-ready-low; logic bench, row logic_failures; mode bench, row ready_valid.
     - logic_failures 0; the planted logic fault reads 81 failures on a copy.
   * - 40
     - rst_n released at 36.5 us might coincide with a clock edge and leave the release cycle to the order of d_cosim's events.
     - Low: ready would shift by one cycle.
     - None needed: the clock's edges fall at 36.005 us plus multiples of 20 ns, so the release lies 5 ns before an edge; the logic testbench releases reset mid-run as well.
     - mode bench, where ready rises exactly 100 cycles after each change of fast.
     - Met at every corner.

Findings on the extracted assembly
----------------------------------

A review of the whole reference, with runs on the extracted assembly, found one locked row met only on a wrong measurement, a start-up that still missed at one crossing, a row whose measure read the wrong level, and a sign-off run with no room left for the work that follows. The results below are from single runs of signoff sim on commit 8c22842 and its successors, named in each case, unless they name the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 3 30 10 25 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Present result
   * - 41
     - pm_gain took cell 1's loop gain as -v(v1a)/v(v1) across one voltage source. v1a is the high-impedance output of a five-transistor amplifier and v1 carries about 1000 um2 of gate, so the probe read 60.8, 66.4 and 53.9 degrees where double injection read 44.0, 50.6 and 36.7 degrees at tt, slow_cold and fast_hot, and the locked row was met only on the wrong figure.
     - Blocks pm_gain and cells_pm.
     - Every loop-gain bench takes a voltage run and a current run at its break and combines them by Middlebrook's double injection. C1 went to 2.4 pF and C2 to 864 fF.
     - tests/loop.test (double-known, post-loop-deck: a deck whose exact margin is 61.2 degrees, read within 0.3 degrees, where the probe alone reads 90.1); pm_gain and pm_bias benches at every corner, cells bench in core.toml.
     - pm_gain 70.1, 74.0 and 62.6 degrees and pm_bias 61.4, 61.3 and 62.4 degrees at tt, slow_cold and fast_hot, met.
   * - 42
     - The loop-gain benches converged only with 5 GOhm from every node to ground and gmin = 1e-10, which put vbg 15 to 27 mV above its running value, so each margin was taken at the wrong bias.
     - Risks every loop-gain row.
     - No leaks and the default gmin, node sets of the running state shared by the loop-gain benches through one included file, and KLU. Each bench prints vbg_v.
     - pm_gain, pm_bias and pm_buffer benches at every corner, figure vbg_v against the vbg of a transient power-up at the same corner.
     - vbg 1.0129, 1.0147 and 1.0104 V at tt, slow_cold and fast_hot, within 0.1 mV of the power-up's.
   * - 43
     - At ff, 125 C and 3.0 V the on/off precharge of nc held it 209 mV high and then let it lag Ib by 76 mV. vbg fell to 0.69 V and overshot to 1.057 V, and vref left the 1% band again at +2.1% (startup_hot_low 20.41 us).
     - Blocks startup_hot_low.
     - nc and da follow Ib through followers set by sense legs of 0.78 and 0.82 of a unit, cut by a release signal from an earlier tap of the delay ramp (doc/notes.rst, Start-up overshoot at the hot low supply). Reviewed before it was built (cases 47 to 50).
     - startup bench at every corner and at fast_hot with 3.0 V, rows startup, startup_hot_low, good_valid and good_valid_hot_low; the crossings in doc/crossings.rst.
     - startup 15.59, 16.22 and 15.15 us at tt, slow_cold and fast_hot, startup_hot_low 17.47 us, met. With ss, 125 C and 3.0 V the crossing takes 21.02 us, open in signoff/pending.
   * - 44
     - The dip bench took the lowest level of good while vdd sat at 1.5 V, and its row dip_good_falls claims the highest.
     - Hid a missed row.
     - The bench takes the highest level from 50.1 to 60 us and refuses a record that ends early or a level that was not measured. The measure was first run on a deck with a known good: 1.2 V while good is still high at 50.5 us, and 0.4 V for a 0.4 V bump after good has fallen.
     - dip bench at every corner, row dip_good_falls.
     - 1.30 V at tt, missed: good stays high after vdd falls. Open in signoff/pending for the power-good.
   * - 45
     - The sign-off run took 1716 s on 8 cores and about 150 to 200 processor minutes, with no room for the trim work that follows.
     - Blocks the CI time.
     - A TMAX on every transient bench with breakpoints only where a kick settles, KLU on the transient benches of the assembly, the controller's clock from a digital source in the mode bench, the conversion stimulus shared by the main bench and the model's kicks, and the gain-mirror fault aimed at the main bench, which misses vref_typical with it.
     - .ci/run on a clean clone; the README gives its wall and processor time.
     - See the README.
   * - 46
     - After the change of case 43 the loop-gain benches' operating point failed at tt through every gmin and source step. Each released sense leg left the node between its switch and its unit floating between two PMOS devices that are off, at 2.7 V in a transient, and the node sets put it at 0 V.
     - Blocks pm_gain, pm_bias and the buffer rows.
     - The switch sits below the unit, so that node is held at vdd once released, and nc's unit is 0.78 of a unit to keep the start-up at ff and -25 C. The loop-gain benches use KLU with a gmin step of 3, set those nodes to vdd, and stop unless Ib and the cells' gain are those of the running state.
     - pm_gain, pm_bias and pm_buffer benches at every corner. The check of the running state was run on a point that ngspice's transient fallback left at slow_cold (Ib read 285 uA) and stopped the run.
     - All converge without a fallback, with vbg within 0.1 mV of a transient power-up (case 42).
   * - 51
     - The buffer's loop-gain bench kept node sets at the levels of an earlier sizing, near ff's, and with ss and best-case passives at 27 C and 3.3 V found no operating point through any gmin or source step.
     - Blocks pm_buffer_fast and pm_buffer_lp at that crossing.
     - Node sets at the running levels of tt in each mode and the default gmin step (doc/notes.rst, The buffer's operating point at the crossings).
     - pm_buffer at the three corners and the five crossings on commit 7965279, each point printed without the transient fallback.
     - 75.9 / 84.0 degrees with ss and best-case passives; the other corners and crossings unchanged to within 0.1 degree.
   * - 52
     - Fast mode: releasing the 1.5/25 um filter bypass moved vref 12.5 mV for 14 ns (22.7 us at tt).
     - Missed startup_fast.
     - A 0.5/8.3 um bypass, dummies scaled.
     - startup_fast at every corner.
     - 15.5 / 16.1 / 15.1 us, commit 1132cf1.

Review of the start-up change
-----------------------------

The change of case 43 adds a port and a signal to the start-up and the gain cells, so a reader who had only the specification, the plan and a description of the change reviewed it before it was built. It reported four faults, each with a case worked from the plan's figures and the kit's devices.

.. list-table::
   :header-rows: 1
   :widths: 3 30 10 25 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Present result
   * - 47
     - A run detector whose threshold scaled with Ib, proposed with the change to end the injection sooner, never fires at slow_cold with -25 C and 3.6 V.
     - Would block start-up.
     - Dropped from the change; the run detector is unchanged.
     - startup bench at every corner.
     - startup met at every corner.
   * - 48
     - A release switch in series with the sense device locks the feed on, and an NMOS switch in the feed leg clips nc_low.
     - Would leave a precharge on after start-up.
     - A PMOS switch in each sense leg, between its pb unit and its sense device, driven by the complement of release.
     - startup bench and noise bench at tt, where a precharge left on would move vbg and add noise.
     - noise 316.2 uV at tt, met; vbg within 0.6 mV of the power-up's in the loop-gain benches.
   * - 49
     - A sense device that is not a copy of its diode lets the ratio of the sense current to the diode's move with the corner. The reader asked for a full copy of each diode (5/50 um for nc, 7/28 um for da), which holds a ratio of 0.85 within 0.6%.
     - Would leave nc high or low at a corner.
     - Each sense device keeps its diode's w/l at a smaller area (1/10 um for nc, 2/8 um for da). A full copy pulled nc 17 mV low once released at fast_hot and 3.0 V, with vref 3.8% low, and was not kept.
     - startup bench at every corner and at the crossings.
     - good_valid 0.46, 0.34 and 0.35% at tt, slow_cold and fast_hot, and at most 0.88% at the crossings.
   * - 50
     - A release that comes with the bypass's own release would add its charge to the bypass step.
     - Risks good_valid.
     - release falls well before the bypass opens, from an inverter with a strong pull-down on the delay ramp.
     - A single startup run on commit 8c22842 at tt and at fast_hot with 3.0 V that saved release and byp.
     - release falls 4.5 us (tt) and 6.1 us (fast_hot, 3.0 V) before byp.
