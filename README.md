# gelref_dualspeed

gelref is the voltage reference of a 10-bit SAR ADC on IHP SG13G2. A resistorless bandgap core adds a scaled PTAT voltage to the forward voltage of npn13G2 diodes, a MOS-C filter removes the core's noise above about 100 kHz, and a unity-gain buffer with a fast and a low-power bias drives the ADC's capacitive DAC from 10 pF of on-chip decoupling. In fast mode vref returns within 0.5 mV of its value 100 ns after a DAC kick, and in low-power mode within 1 us.

The core has no resistor. A self-biased PTAT loop with a five-transistor amplifier sets 1 uA through npn13G2 diodes in a 1:8 common-centroid array (16 instances of Nx=1 against 16 of Nx=8), and two square-root gain cells scale ΔVD = VT ln 8 by g1 g2 = sqrt(A G) and add it to VD2. Every MOS device is sg13_hv, every capacitor cap_cmim.

This is a first cut on schematics with estimated wire loads. No block is drawn yet, and the mode controller, the model and the datasheet are not written; signoff/pending lists what is missing or not met.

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

RESULTS_TABLE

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

vref sits near 1.02 V, not the 1.2 V of a silicon bandgap, because the npn13G2 model extrapolates to 1.056 V at 0 K and the temperature coefficient row binds. The gain is therefore set for the least box coefficient rather than for a round output voltage. The plan expected that point near a gain of 8.7 and 1.07 V. In this circuit the gain bench finds it at g1 g2 = 7.7 (g1 = 2.90, g2 = 2.67) with vbg at 1.02 V, because Ib and the cells' overdrives follow the square law only approximately.

## Set-up

On a fresh machine with the tool image (ngspice, xschem, signoff and the ihp-sg13g2 PDK under PDK_ROOT):

```
apt-get install -y tcl tcllib make rsync && make main     # the main bench at tt; prints vref_v
apt-get install -y tcl tcllib make rsync && make test     # tcltest suite, then signoff run on each configuration
```

.ci/run does the second and is what CI calls.

## Sign-off

The project needs `signoff`, which judges every row of signoff/gelref.toml at the tt, slow_cold and fast_hot corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list (signoff/pending), which CI prints. `signoff sim signoff/gelref.toml BENCH --corner tt` runs one bench at one corner while designing.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics; gain_cells, buffer, level_shifter and npn_array are typed out by a Tcl script beside each |
| netlist/ | core.spice and gelref.spice, the levels above the leaves |
| bench/ | one ngspice deck per bench |
| scripts/ | measurement procedures in Tcl |
| tests/ | tcltest files |
| signoff/ | the configuration, the copied lock and the pending list |
| doc/ | design review table and design notes |
