# gelref_dualspeed

gelref is the voltage reference of a 10-bit SAR ADC on IHP SG13G2. A resistorless bandgap core adds a scaled PTAT voltage to the forward voltage of npn13G2 diodes, a MOS-C filter removes the core's noise above about 100 kHz, and a unity-gain buffer with a fast and a low-power bias drives the ADC's capacitive DAC from 10 pF of on-chip decoupling. In fast mode vref returns within 0.5 mV of its value 100 ns after a DAC kick, and in low-power mode within 1 us.

The core has no resistor. A self-biased PTAT loop with a five-transistor amplifier sets 1 uA through npn13G2 diodes in a 1:8 common-centroid array (128 single-emitter units of Q1 around the 16 of Q2 in a 12 by 12 array with a ring of dummies), and two square-root gain cells scale ΔVD = VT ln 8 by g1 g2 = sqrt(A G) and add it to VD2. Every MOS device is sg13_hv, every capacitor cap_cmim.

Every leaf (npn_array, ptat_loop, startup, gain_cells, filter, buffer, level_shifter, c_dec) is drawn in Magic, and one more script assembles the whole reference, with the wiring between the leaves. Every bench of the whole reference simulates that assembly as extracted. A small controller, mode_control, in the ADC's 1.2 V logic selects the mode and tells the ADC when the reference is valid, and a real-number SystemVerilog model (model/gelref_model.sv) follows the transistors within 2 mV from -25 to 125 C. doc/datasheet.rst is the datasheet. signoff/pending lists what is missed.

## Block diagram

```
  vdd 3.0-3.6 V
   |  core
   |  +---------+  inject  +----------------------+ vd1,vd2 +---------------+ vbg +--------+ vfilt +--------+ vref
   +--| startup |--------->| ptat_loop            |-------->| gain_cells    |---->| filter |------>| buffer |--+--> DAC
   |  |         |  bypass  | npn_array 8:1        | pb      | cell 1 x g1   |     | MOS-R  |       |        |  |
   |  |         |--------------------------------------------------------------->| c_filt |       +--------+ c_dec
   |  +---------+ good_hv  | pair M1/M2, 5T amp   |-------->| cell 2 x g2   |     +--------+          ^       10 pF
   |       |               +----------------------+  ibuf ----------------------------------------->   | fast_hv
  vddd ----+----------------------------------------------------------------------- level_shifter <--+--- fast
   |       +--> good
  vss
  mode_control (sg13g2 cells on vddd): clk, rst_n, fast_req, good -> fast, ready
```

## Results

Every figure below is from `signoff run` in .ci/run on a clean clone of commit 3ecb502 on 2026-12-27, which passed in 590 s on 8 cores with 48.5 minutes of processor time (user 47.7 and system 0.8 minutes, as GNU time printed them; gelref OPEN, every other configuration PASS). In signoff/gelref.toml every bench of the whole reference simulates the extracted assembly (capacitance only, wiring between the leaves included), the loop-gain benches open the core at their break points on the extracted leaves and read each loop by double injection at the running operating point, and the benches' 1.2 V driver of fast is the kit's layout. The model, logic and flow rows come from their command benches. The rows from noise_drawn down come from the other configurations. tt is 3.3 V and 27 C, slow_cold is ss with worst-case passives and HBT at 3.0 V and -25 C, and fast_hot is ff with best-case passives and HBT at 3.6 V and 125 C. Rows from bit_error to ready_valid and from noise_drawn down are the project's own. Every bench also checks that the PTAT loop runs (Ib from 0.77 to 1.36 uA over the corners, all met). Each missed row stands in signoff/pending, so the verdict is SIGNOFF OPEN, not a sign-off. The figures are those of the run's values.csv files, put into the table by scripts/results.tcl.

| row | limit | tt | slow_cold | fast_hot | view | status |
|---|---|---|---|---|---|---|
| vref_typical | 1 to 1.25 V at tt | 1.013 V | (tt only) | (tt only) | extracted assembly | met |
| vref_corners | 0.95 to 1.3 V | 1.013 V | 1.015 V | 1.011 V | extracted assembly | met |
| tc | at most 100 ppm/C | 38.1 ppm/C | 64.26 ppm/C | 23.44 ppm/C | extracted assembly | met |
| tc_stretch | at most 40 ppm/C (stretch) | 38.1 ppm/C | 64.26 ppm/C | 23.44 ppm/C | extracted assembly | missed (stretch, gates nothing) |
| vref_sigma | at most 20 mV at tt | 14.2 mV (40 samples) | (tt only) | (tt only) | extracted assembly | met |
| line | at most 6 mV | 3.064 mV | 3.707 mV | 3.243 mV | extracted assembly | met |
| noise | at most 400 uV rms at tt | 317.1 uV rms | (tt only) | (tt only) | extracted assembly | met |
| settle_fast | at most 100 ns | 51.1 ns | 65.17 ns | 40.48 ns | extracted assembly | met |
| settle_lp | at most 1000 ns | 557.5 ns | 684.8 ns | 469.7 ns | extracted assembly | met |
| idd_fast | at most 500 uA at tt | 340.3 uA | (tt only) | (tt only) | extracted assembly | met |
| idd_lp | at most 60 uA at tt | 56.94 uA | (tt only) | (tt only) | extracted assembly | met |
| psrr_stretch | at least 25 dB (stretch) | 31.17 dB | 32.42 dB | 30.66 dB | extracted assembly | met |
| startup | at most 20 us, low-power mode | 15.55 us | 16.24 us | 15.16 us | extracted assembly | met |
| startup_fast | at most 20 us, fast mode | 15.48 us | 16.14 us | 15.06 us | extracted assembly | met |
| pm_buffer_fast | at least 50 deg | 76.88 deg | 78.44 deg | 75.03 deg | extracted leaves | met |
| pm_buffer_lp | at least 50 deg | 84.48 deg | 85.1 deg | 83.64 deg | extracted leaves | met |
| pm_bias | at least 50 deg | 61.42 deg | 61.35 deg | 62.38 deg | extracted leaves | met |
| pm_gain | at least 50 deg | 70.15 deg | 73.97 deg | 62.65 deg | extracted leaves | met |
| model_error | at most 2 mV | 0.4874 mV | 0.5394 mV | 0.4593 mV | model against extracted assembly | met |
| logic_failures | at most 0 at tt | 0 | (tt only) | (tt only) | RTL and model in Icarus | met |
| logic_reset | at most 0 at tt | 0 | (tt only) | (tt only) | RTL in Icarus | met |
| flow_slack_slow | at least 0 ns at tt | 0.219 ns | (tt only) | (tt only) | routed netlist | met |
| flow_slack_fast | at least 0 ns at tt | 0.064 ns | (tt only) | (tt only) | routed netlist | met |
| flow_violations | at most 0 at tt | 0 | (tt only) | (tt only) | routed netlist | met |
| bit_error | at most 0.5 mV | 0.03403 mV | 0.01856 mV | 0.03382 mV | extracted assembly | met |
| good_valid | at most 1 %, low-power mode | 0.2502 % | 0.2286 % | 0.04888 % | extracted assembly | met |
| good_valid_fast_mode | at most 1 %, fast mode | 0.3175 % | 0.2738 % | 0.09576 % | extracted assembly | met |
| good_valid_slow_ramp | at most 1 %, low-power mode | 0.2924 % | 0.1025 % | 0.4915 % | extracted assembly | met |
| switch_time | at most 2000 ns | 414.9 ns | 406.5 ns | 1040 ns | extracted assembly | met |
| mode_kick | at most 1000 ns | 559.7 ns | 688.2 ns | 472 ns | extracted assembly | met |
| npn_vd2_sigma | at most 1 mV at tt | 0.672 mV (40 samples) | (tt only) | (tt only) | extracted npn_array | met |
| npn_dvd_sigma | at most 1.2 mV at tt | 0.7641 mV (40 samples) | (tt only) | (tt only) | extracted npn_array | met |
| startup_hot_low | at most 20 us, fast_hot at 3.0 V, low-power mode |  |  | 17.45 us | extracted assembly | met |
| good_valid_hot_low | at most 1 %, fast_hot at 3.0 V, low-power mode |  |  | 0.03378 % | extracted assembly | met |
| good_valid_fast_ramp | at most 1 %, 1 us ramp, low-power mode | 0.2406 % | 0.2284 % | 0.04952 % | extracted assembly | met |
| startup_fast_ramp | at most 20 us, 1 us ramp, low-power mode | 7.975 us | 9.935 us | 10.18 us | extracted assembly | met |
| dip_recovery | at most 1 % | 0.04156 % | 0.01922 % | 0.02335 % | extracted assembly | met |
| dip_good_falls | at most 0.1 V | 1.31 V | 1.259 V | 1.364 V | extracted assembly | missed, pending |
| good_valid_dip | at most 1 % | 2.614 % | 2.7 % | 3.547 % | extracted assembly | missed, pending |
| powerup_wait | at most 12 us | 3.887 us | 5.084 us | 0 us | extracted assembly | met |
| ready_valid | at most 0.5 mV | 0.2002 mV | 0.1149 mV | 0.3409 mV | extracted assembly | met |
| noise_drawn | at most 400 uV rms at tt | 317.1 uV rms | (tt only) | (tt only) | extracted assembly | met |
| npn_ratio | 1 to 1.06 | 1.023 | 1.015 | 1.045 | extracted leaves | met |
| filter_pole | 40 to 110 kHz | 58.75 kHz | 45.48 kHz | 59.28 kHz | extracted leaves | met |
| ptat_pm | at least 50 deg | 61.42 deg | 61.35 deg | 62.38 deg | extracted leaves | met |
| startup_drawn | at most 20 us | 15.69 us | 16.22 us | 15.26 us | extracted leaves | met |
| cells_pm | at least 50 deg | 68.59 deg | 72.66 deg | 61.51 deg | extracted leaves | met |
| buffer_pm | at least 60 deg | 77.6 deg | 79.04 deg | 75.87 deg | drawn buffer | met |
| shift_delay | at most 10 ns | 7.053 ns | 8.799 ns | 6.589 ns | drawn level shifter | met |
| c_dec_value | 8.8 to 11.2 pF | 10.08 pF | 11.07 pF | 9.081 pF | drawn c_dec | met |
| gain_overdrive_min | at least 0.15 V | 0.1602 V | 0.1585 V | 0.1617 V | schematic | met |
| gain_overdrive_max | at most 1.3 V | 1.276 V | 1.272 V | 1.281 V | schematic | met |
| saturation_margin | at least 0.05 V | 0.194 V | 0.2392 V | 0.1494 V | schematic | met |

The psrr bench's first point, at zero supply before its ramp, converged at slow_cold only by ngspice's transient fallback, which signoff notes; the rejection is read 30 us later from the transient. The slowest runs of the CI run of commit 3ecb502 were the model bench at its three corners (170 to 178 s each), tc at its three corners (96 to 106 s), main at slow_cold (61 s), pm_buffer at slow_cold (60 s), and mode at fast_hot, main at fast_hot and flow (59 s each), on a machine running eight of them at once; each time is from its run folder's files, from the deck's writing to the log's last line.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vss | supply | 0 V | ground and substrate |
| vddd | supply | 1.08 to 1.32 V | logic side of the level shifter |
| fast | input | vddd | 1 selects the fast buffer bias, 0 the low-power bias |
| good | output | vddd | 1 once the PTAT loop runs, vbg is up and the start-up delay has passed |
| vref | output | analog | reference, with c_dec inside |

## Output value

vref sits near 1.01 V, not the 1.2 V of a silicon bandgap, because the npn13G2 model extrapolates to 1.056 V at 0 K and the temperature coefficient row binds. The gain is therefore set for the least box coefficient rather than for a round output voltage. The plan expected that point near a gain of 8.7 and 1.07 V. In this circuit the gain bench finds it at g1 g2 = 7.6 (g1 = 2.73, g2 = 2.79) with vbg at 1.01 V, because Ib and the cells' overdrives follow the square law only approximately.

## Set-up

On a fresh machine with the tool image (ngspice, xschem, Magic, Netgen, KLayout, Icarus, Yosys, OpenROAD and its stock flow, signoff and the ihp-sg13g2 PDK under PDK_ROOT):

```
apt-get install -y tcl tcllib make rsync && make main     # the main bench at tt; prints vref_v
apt-get install -y tcl tcllib make rsync patch && make test     # tcltest suite, wide-line spacings, then signoff run on each configuration
```

.ci/run does the second and is what CI calls.

## Sign-off

The project needs `signoff`, which judges every row at the tt, slow_cold and fast_hot corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list (signoff/pending), which CI prints. `signoff sim signoff/gelref.toml BENCH --corner tt` runs one bench at one corner while designing. There are seven configurations:

| configuration | kind | what it judges |
|---|---|---|
| signoff/gelref.toml | models | every row of the specification and the project's own rows, on the extracted assembly; the model, logic and flow command benches; the circuit and logic faults |
| signoff/assembly.toml | analog | DRC, LVS and extraction of the whole reference, and its noise with every loop closed |
| signoff/core.toml | analog | DRC and LVS of every leaf, one row on each core leaf from a bench of its own, and the planted layout fault |
| signoff/buffer.toml | analog | the drawn buffer alone, phase margin of both modes |
| signoff/level_shifter.toml | analog | the drawn level shifter, delay at vddd = 1.08 V |
| signoff/c_dec.toml | analog | the drawn decoupling capacitor, its capacitance |
| signoff/schematic.toml | models | the rows read from devices by name (gain-cell overdrives and saturation margins), on the schematics, because extraction renumbers devices |

signoff's drc runs the kit's main and extra KLayout decks, whose reports hold the latch-up rule LU.b and the wide-line spacing rules of Metal1 to Metal5 and TopMetal2. The kit's deck writes each wide-line rule as a separation between a metal and its own wide part. On Metal2 that check found none of 144 places where the npn array, drawn with 0.45 um anode risers, had a riser 0.225 um beside a 1.85 um wide emitter pad over 1.07 um, and signoff's drc passed that array; tests/faults/npn_riser_wide.patch draws those risers again in a copy. So the project measures the wide-line spacings with a runset of its own, scripts/wide_lines.drc, which `make rules` (part of `make test`) runs on every drawn cell and on the assembly and which fails on any marker. tests/rules.test runs it on known cases drawn in Magic and on the patched copy (144 M2.e markers). signoff/pending keeps this as a tool item (wide_line_rules). LU.b has no script of the project's own yet: signoff's drc runs the kit's rule, and signoff/pending keeps that part (layout_rule_script) open.

Four planted faults are [[fault]] entries, each a patch in tests/faults/ applied to a copy: a start-up sense device on nb (fails startup), a third unit in cell 2's output sink mirror (lifts vref to about 1.41 V at tt and fails vref_typical in the main bench), a Q2 unit swapped with a dummy of the npn array (fails LVS), and ready released before SWITCH_CYCLES (fails the logic bench).

## Model and controller

model/gelref_model.sv computes vbg = VD2 + g ΔVD with each term a cubic in temperature, filters it with one pole, and drives vref through a slew-limited single pole in each mode, with the charge of a kick and the steps of a mode change. The model bench (model/bench.tcl) fits it at each corner from power-ups of the core at -25, 35, 95 and 125 C and a block run of the buffer, compares it with the extracted reference at the eleven temperatures of the tc bench (model.vref_error_mv), and runs the ten kicks of a conversion beside the transistors. The fit writes its parameters as a generated override file, gelref_fit.svh, and the module's defaults are the fit at tt.

rtl/mode_control.sv synchronises good, holds ready low for POWERUP_CYCLES = 600 after good rises and for SWITCH_CYCLES = 100 after each change of fast, and gates ready with fast_req == fast. Its testbench in tb/ runs around the model in Icarus and checks that ready is never high while vref is more than 0.5 mV from its settled value, and a reset test fails on any unknown output. flow/ takes it through the stock OpenROAD flow on sg13g2 cells at the slow and fast corners with a 5% derate. The mode bench runs it in ngspice through d_cosim, driving fast through a kit buffer.

## Layout

Each leaf has a short Magic Tcl script in layout/, run by `make layout`, which writes its GDS into build/. The npn array is drawn unit by unit from the kit's fixed npn13G2 cell. The other leaves take their sizes and nets from their LVS netlists and place the kit's generated devices in rows, with each pair split into halves or quarters placed in common centroid between dummies, the mirrors, tails and the buffer's fast legs as rows of unit fingers with their switches beside them, and the switching nets kept apart from vbg, vfilt and the buffer's input by the supply tracks. layout/gelref.tcl places the leaves in two rows around one channel and joins their ports there. `make pictures` draws doc/layout_CELL.png from the GDS.

| cell | area (um2) | picture |
|---|---|---|
| npn_array | 11028 | doc/layout_npn_array.png |
| ptat_loop | 29740 | doc/layout_ptat_loop.png |
| startup | 25468 | doc/layout_startup.png |
| gain_cells | 97609 | doc/layout_gain_cells.png |
| filter | 14096 | doc/layout_filter.png |
| buffer | 37119 | doc/layout_buffer.png |
| level_shifter | 2707 | doc/layout_level_shifter.png |
| c_dec | 10087 | doc/layout_c_dec.png |
| gelref (assembly) | 425318 | doc/layout_gelref.png |

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics; gain_cells, buffer, level_shifter, c_dec and npn_array are typed out by a Tcl script beside each |
| netlist/ | core.spice and gelref.spice, the levels above the leaves |
| layout/ | Magic Tcl scripts of the drawn leaves and of the assembly |
| model/ | the real-number model, its bench and its fit in Tcl |
| rtl/, tb/, flow/ | mode_control, its testbench and reset test, and its flow script |
| bench/ | one ngspice deck per bench |
| scripts/ | measurement procedures, the results tables, the datasheet's plots, the crossings run and the wide-line spacing run in Tcl, the wide-line runset for KLayout, the layout pictures in Python |
| tests/ | tcltest files and the planted faults |
| signoff/ | the configurations, the copied lock and the pending list |
| crossings/ | the configuration of the crossings run (make crossings), outside CI |
| doc/ | datasheet, design review, design notes, crossings, layout pictures and the datasheet's plots |
