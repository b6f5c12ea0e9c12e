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

RESULTS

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
apt-get install -y tcl tcllib make rsync && make test     # tcltest suite, then signoff run on each configuration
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

signoff's drc runs the kit's main and extra KLayout decks, whose reports hold the latch-up rule LU.b and the Metal1 to Metal5 wide-line spacing rules. The project writes no check of its own for these rules, because it writes no check that the sign-off makes, and signoff/pending keeps that item (layout_rule_script) open with this reason.

Four planted faults are [[fault]] entries, each a patch in tests/faults/ applied to a copy: a start-up sense device on nb (fails startup), a third unit in cell 2's output sink mirror (moves the model's core gain and fails tc), a Q2 unit swapped with a dummy of the npn array (fails LVS), and ready released before SWITCH_CYCLES (fails the logic bench).

## Model and controller

model/gelref_model.sv computes vbg = VD2 + g ΔVD with each term a cubic in temperature, filters it with one pole, and drives vref through a slew-limited single pole in each mode, with the charge of a kick and the steps of a mode change. The model bench (model/bench.tcl) fits it at each corner from power-ups of the core at -25, 35, 95 and 125 C and a block run of the buffer, compares it with the extracted reference at the eleven temperatures of the tc bench (model.vref_error_mv), and runs the ten kicks of a conversion beside the transistors. The fit writes its parameters as a generated override file, gelref_fit.svh, and the module's defaults are the fit at tt.

rtl/mode_control.sv synchronises good, holds ready low for POWERUP_CYCLES = 600 after good rises and for SWITCH_CYCLES = 100 after each change of fast, and gates ready with fast_req == fast. Its testbench in tb/ runs around the model in Icarus and checks that ready is never high while vref is more than 0.5 mV from its settled value, and a reset test fails on any unknown output. flow/ takes it through the stock OpenROAD flow on sg13g2 cells at the slow and fast corners with a 5% derate. The mode bench runs it in ngspice through d_cosim, driving fast through a kit buffer.

## Layout

Each leaf has a short Magic Tcl script in layout/, run by `make layout`, which writes its GDS into build/. The npn array is drawn unit by unit from the kit's fixed npn13G2 cell. The other leaves take their sizes and nets from their LVS netlists and place the kit's generated devices in rows, with each pair split into halves or quarters placed in common centroid between dummies, the mirrors, tails and the buffer's fast legs as rows of unit fingers with their switches beside them, and the switching nets kept apart from vbg, vfilt and the buffer's input by the supply tracks. layout/gelref.tcl places the leaves in two rows around one channel and joins their ports there. `make pictures` draws doc/layout_CELL.png from the GDS.

| cell | area (um2) | picture |
|---|---|---|
| npn_array | 11028 | doc/layout_npn_array.png |
| ptat_loop | 29740 | doc/layout_ptat_loop.png |
| startup | 24198 | doc/layout_startup.png |
| gain_cells | 90343 | doc/layout_gain_cells.png |
| filter | 14347 | doc/layout_filter.png |
| buffer | 37119 | doc/layout_buffer.png |
| level_shifter | 2707 | doc/layout_level_shifter.png |
| c_dec | 10087 | doc/layout_c_dec.png |
| gelref (assembly) | 406770 | doc/layout_gelref.png |

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics; gain_cells, buffer, level_shifter, c_dec and npn_array are typed out by a Tcl script beside each |
| netlist/ | core.spice and gelref.spice, the levels above the leaves |
| layout/ | Magic Tcl scripts of the drawn leaves and of the assembly |
| model/ | the real-number model, its bench and its fit in Tcl |
| rtl/, tb/, flow/ | mode_control, its testbench and reset test, and its flow script |
| bench/ | one ngspice deck per bench |
| scripts/ | measurement procedures, the results tables, the datasheet's plots and the crossings run in Tcl, the layout pictures in Python |
| tests/ | tcltest files and the planted faults |
| signoff/ | the configurations, the copied lock and the pending list |
| crossings/ | the configuration of the crossings run (make crossings), outside CI |
| doc/ | datasheet, design review, design notes, crossings, layout pictures and the datasheet's plots |
