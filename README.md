# gelref_dualspeed

gelref is the voltage reference of a 10-bit SAR ADC on IHP SG13G2. A resistorless bandgap core adds a scaled PTAT voltage to the forward voltage of npn13G2 diodes, a MOS-C filter removes the core's noise above about 100 kHz, and a unity-gain buffer with a fast and a low-power bias drives the ADC's capacitive DAC from 10 pF of on-chip decoupling. In fast mode vref returns within 0.5 mV of its value 100 ns after a DAC kick, and in low-power mode within 1 us.

The core has no resistor. A self-biased PTAT loop with a five-transistor amplifier sets 1 uA through npn13G2 diodes in a 1:8 common-centroid array (128 single-emitter units of Q1 around the 16 of Q2 in a 12 by 12 array with a ring of dummies), and two square-root gain cells scale ΔVD = VT ln 8 by g1 g2 = sqrt(A G) and add it to VD2. Every MOS device is sg13_hv, every capacitor cap_cmim.

The core's five leaves (npn_array, ptat_loop, startup, gain_cells, filter) are drawn in Magic and extracted, and every row of the sign-off simulates them as extracted. The buffer, the level shifter and c_dec are still schematics with estimated wire loads, and the mode controller, the model and the datasheet are not written. signoff/pending lists what is missing or not met.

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
```

## Results

Every figure below is from `signoff run` in .ci/run on a clean clone of commit fea2a72 on 2026-12-25, which took 818 s on 8 cores. In signoff/gelref.toml every bench simulates the core's five leaves (npn_array, ptat_loop, startup, gain_cells, filter) as extracted from their drawn layout, with capacitance only, and the buffer, the level shifter and c_dec as schematics with estimated wire loads; signoff prints such rows as met or missed on the schematic because those three blocks are not drawn. The gain-cell rows come from signoff/schematic.toml, on the schematics, and the last five rows from signoff/core.toml, on the drawn core. tt is 3.3 V and 27 C, slow_cold is ss with worst-case passives and HBT at 3.0 V and -25 C, and fast_hot is ff with best-case passives and HBT at 3.6 V and 125 C. Rows from bit_error down are the project's own. Every bench also checks that the PTAT loop runs (Ib from 0.77 to 1.39 uA over the corners, all met). Each missed row stands in signoff/pending with its figures, so the verdict is SIGNOFF OPEN, not a sign-off.

| row | limit | tt | slow_cold | fast_hot | view | status |
|---|---|---|---|---|---|---|
| vref_typical | 1.00 to 1.25 V at tt | 1.013 V | (tt only) | (tt only) | extracted core | met |
| vref_corners | 0.95 to 1.30 V | 1.013 V | 1.015 V | 1.011 V | extracted core | met |
| tc | at most 100 ppm/C | 26.8 ppm/C | 45.9 ppm/C | 20.6 ppm/C | extracted core | met |
| tc_stretch | at most 40 ppm/C (stretch) | 26.8 ppm/C | 45.9 ppm/C | 20.6 ppm/C | extracted core | missed at slow_cold (stretch, gates nothing) |
| vref_sigma | at most 20 mV at tt | 16.0 mV | (tt only) | (tt only) | extracted core | met |
| line | at most 6 mV | 3.39 mV | 3.34 mV | 3.83 mV | extracted core | met |
| noise | at most 400 uV rms at tt | 343 uV rms | (tt only) | (tt only) | extracted core | met |
| settle_fast | at most 100 ns | 50.7 ns | 63.9 ns | 41.0 ns | extracted core | met |
| settle_lp | at most 1000 ns | 519 ns | 627 ns | 448 ns | extracted core | met |
| idd_fast | at most 500 uA at tt | 355 uA | (tt only) | (tt only) | extracted core | met |
| idd_lp | at most 60 uA at tt | 58.6 uA | (tt only) | (tt only) | extracted core | met |
| psrr_stretch | at least 25 dB (stretch) | 28.5 dB | 29.7 dB | 27.8 dB | extracted core | met |
| startup | at most 20 us | 18.3 us | 18.7 us | 18.7 us | extracted core | met |
| pm_buffer_fast | at least 50 deg | 79.2 deg | 80.6 deg | 77.4 deg | extracted core | met |
| pm_buffer_lp | at least 50 deg | 85.0 deg | 85.5 deg | 84.2 deg | extracted core | met |
| pm_bias | at least 50 deg | 61.3 deg | 61.3 deg | 62.0 deg | extracted core | met |
| pm_gain | at least 50 deg | 60.8 deg | 66.4 deg | 53.9 deg | extracted core | met |
| bit_error | at most 0.5 mV | 0.016 mV | 0.022 mV | 0.016 mV | extracted core | met |
| good_valid | at most 1% | 0.36% | 0.18% | 0.53% | extracted core | met |
| good_valid_slow_ramp | at most 1% | 0.30% | 0.09% | 0.44% | extracted core | met |
| switch_time | at most 2000 ns | 352 ns | 409 ns | 396 ns | extracted core | met |
| mode_kick | at most 1000 ns | 519 ns | 627 ns | 449 ns | extracted core | met |
| npn_vd2_sigma | at most 1 mV at tt | 0.67 mV | (tt only) | (tt only) | extracted core | met |
| npn_dvd_sigma | at most 1.2 mV at tt | 0.76 mV | (tt only) | (tt only) | extracted core | met |
| startup_hot_low | at most 20 us, fast_hot at 3.0 V | | | 20.4 us | extracted core | missed |
| good_valid_hot_low | at most 1%, fast_hot at 3.0 V | | | 0.48% | extracted core | met |
| startup_fast_ramp | at most 20 us, 1 us ramp | 10.6 us | 11.7 us | 12.4 us | extracted core | met |
| good_valid_fast_ramp | at most 1%, 1 us ramp | 99.6% | 99.6% | 99.6% | extracted core | missed |
| dip_recovery | at most 1%, 20 us after a dip to 1.5 V | 0.054% | 0.029% | 0.15% | extracted core | met |
| dip_good_falls | at most 0.1 V during the dip | 0 V | 0 V | 0 V | extracted core | met |
| good_valid_dip | at most 1% around the dip | 3.6% | 2.7% | 5.0% | extracted core | missed |
| gain_overdrive_min | at least 0.15 V | 0.160 V | 0.159 V | 0.162 V | schematic | met |
| gain_overdrive_max | at most 1.3 V | 1.276 V | 1.272 V | 1.281 V | schematic | met |
| saturation_margin | at least 0.05 V | 0.194 V | 0.239 V | 0.149 V | schematic | met |
| npn_ratio | 1.00 to 1.06 | 1.023 | 1.015 | 1.045 | drawn npn_array | met |
| filter_pole | 40 to 110 kHz | 58.2 kHz | 45.1 kHz | 58.6 kHz | drawn filter | met |
| cells_pm | at least 50 deg | 76.1 deg | 78.0 deg | 73.9 deg | drawn gain_cells | met |
| ptat_pm | at least 50 deg | 61.3 deg | 61.3 deg | 62.0 deg | drawn core, buffer schematic | met, pending until the buffer is drawn |
| startup_drawn | at most 20 us | 18.3 us | 18.7 us | 18.7 us | drawn core, buffer schematic | met, pending until the buffer is drawn |
| model_error | as locked | not built | not built | not built | | pending |
| logic_failures | as locked | not built | not built | not built | | pending |
| logic_reset | as locked | not built | not built | not built | | pending |
| flow_slack_slow | as locked | not built | not built | not built | | pending |
| flow_slack_fast | as locked | not built | not built | not built | | pending |
| flow_violations | as locked | not built | not built | not built | | pending |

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

On a fresh machine with the tool image (ngspice, xschem, Magic, Netgen, KLayout, signoff and the ihp-sg13g2 PDK under PDK_ROOT):

```
apt-get install -y tcl tcllib make rsync && make main     # the main bench at tt; prints vref_v
apt-get install -y tcl tcllib make rsync && make test     # tcltest suite, then signoff run on each configuration
```

.ci/run does the second and is what CI calls.

## Sign-off

The project needs `signoff`, which judges every row at the tt, slow_cold and fast_hot corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list (signoff/pending), which CI prints. `signoff sim signoff/gelref.toml BENCH --corner tt` runs one bench at one corner while designing. There are three configurations:

| configuration | kind | what it judges |
|---|---|---|
| signoff/gelref.toml | models | every row of the specification and the project's own rows, on the whole reference with the core's five leaves extracted from their layout |
| signoff/core.toml | analog | DRC (zero errors in the kit's decks), LVS and extraction of the five drawn leaves, one row on each leaf from a bench of its own, and the planted layout fault |
| signoff/schematic.toml | models | the rows read from devices by name (gain-cell overdrives and saturation margins), on the schematics, because extraction renumbers devices |

signoff's drc runs the kit's main and extra KLayout decks, whose reports hold the latch-up rule LU.b and the Metal1 to Metal5 wide-line spacing rules. The project writes no check of its own for these rules, because it writes no check that the sign-off makes, and signoff/pending keeps that item (layout_rule_script) open with this reason.

## Layout

Each drawn leaf has a short Magic Tcl script in layout/, run by `make layout`, which writes its GDS into build/. The npn array is drawn unit by unit from the kit's fixed npn13G2 cell. The other four leaves take their sizes and nets from their LVS netlists and place the kit's generated devices in rows, with each pair split into halves placed ABBA between dummies, the mirrors and tails interdigitated, and the switching nets kept apart from vbg and vfilt by the supply tracks. `make pictures` draws doc/layout_CELL.png from the GDS.

| leaf | area (um2) | picture |
|---|---|---|
| npn_array | 11028 | doc/layout_npn_array.png |
| ptat_loop | 29740 | doc/layout_ptat_loop.png |
| startup | 24198 | doc/layout_startup.png |
| gain_cells | 90343 | doc/layout_gain_cells.png |
| filter | 14347 | doc/layout_filter.png |

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics; gain_cells, buffer, level_shifter and npn_array are typed out by a Tcl script beside each |
| netlist/ | core.spice and gelref.spice, the levels above the leaves |
| layout/ | Magic Tcl scripts of the drawn leaves |
| bench/ | one ngspice deck per bench |
| scripts/ | measurement procedures and the crossings run in Tcl, the layout pictures in Python |
| tests/ | tcltest files and the planted faults |
| signoff/ | the configurations, the copied lock and the pending list |
| crossings/ | the configuration of the crossings run (make crossings), outside CI |
| doc/ | design review, design notes, crossings and layout pictures |
