gelref datasheet
================

gelref is the voltage reference of a 10-bit SAR ADC on IHP SG13G2. It delivers about 1.01 V on vref with 10 pF of on-chip decoupling, and restores vref within 0.5 mV 100 ns after a 1 pF DAC kick in fast mode, or 1 us after it in low-power mode. The core is a resistorless bandgap: a self-biased PTAT loop sets 1 uA through npn13G2 diodes in a 1:8 common-centroid array, and two square-root gain cells scale ΔVD = VT ln 8 and add it to the diode voltage VD2. A MOS-C filter removes the core's noise above about 60 kHz, and a unity-gain folded-cascode buffer with a fast and a low-power bias drives the output. A current-injection start-up brings the loop up and raises good once the reference is valid. The companion controller mode_control, in the ADC's 1.2 V logic, selects the mode and tells the ADC when it may convert.

Block diagram
-------------

::

  vdd 3.0-3.6 V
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

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - vdd
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - vss
     - supply
     - 0 V
     - ground and substrate
   * - vddd
     - supply
     - 1.08 to 1.32 V
     - logic side of the level shifter
   * - fast
     - input
     - vddd
     - 1 selects the fast buffer bias, 0 the low-power bias
   * - good
     - output
     - vddd
     - 1 once the PTAT loop runs, the core has headroom and the start-up's delay has passed
   * - vref
     - output
     - analog
     - reference, with c_dec inside

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Max
     - Unit
   * - vdd
     - 3.0
     - 3.6
     - V
   * - vddd
     - 1.08
     - 1.32
     - V
   * - junction temperature
     - -25
     - 125
     - C
   * - DAC kick on vref (capacitor held at 0 V, then connected with 1 ns edges)
     -
     - 1
     - pF
   * - vdd ramp at power-up
     - 1
     - 1000
     - us
   * - clk of mode_control
     -
     - 50
     - MHz

The corners are tt (3.3 V, 27 C), slow_cold (ss with worst-case passives and HBT, 3.0 V, -25 C) and fast_hot (ff with best-case passives and HBT, 3.6 V, 125 C).

Electrical characteristics
--------------------------

Figures come from the sign-off run of .ci/run on a clean clone of commit 3ecb502 (2026-12-27). Min and max are taken over the three corners, typical is tt, and every figure is from the extracted assembly (capacitance only), except the phase margins, which are taken by double injection on the extracted leaves at the loops' break points, and the model's agreement, which compares the model with the extracted assembly. The sigma is taken at tt only.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
   * - vref
     - after power-up and ten kicks, fast mode
     - 1.011
     - 1.013
     - 1.015
     - V
   * - Temperature coefficient
     - box method, -25 to 125 C
     - 23.4
     - 38.1
     - 64.3
     - ppm/C
   * - Sigma of vref
     - mismatch, 40 samples, tt, untrimmed
     -
     - 14.2
     -
     - mV
   * - Line regulation
     - vdd 3.0 to 3.6 V
     -
     - 3.06
     - 3.71
     - mV
   * - Output noise
     - 10 Hz to 10 MHz, fast mode, tt
     -
     - 317
     -
     - uV rms
   * - PSRR
     - 1 MHz, fast mode
     - 30.7
     - 31.2
     - 32.4
     - dB
   * - Settling to 0.5 mV, fast mode
     - 1 pF kick, 1 ns edges
     - 40.5
     - 51.1
     - 65.2
     - ns
   * - Settling to 0.5 mV, low-power mode
     - 1 pF kick, 1 ns edges
     - 470
     - 558
     - 685
     - ns
   * - Error 100 ns after each of ten kicks
     - fast mode, kicks every 125 ns
     -
     - 0.034
     - 0.034
     - mV
   * - Supply current, fast mode
     - tt, idle
     -
     - 340
     -
     - uA
   * - Supply current, low-power mode
     - tt, idle
     -
     - 56.9
     -
     - uA
   * - Start-up to 1%
     - from the start of a 10 us supply ramp, low-power mode
     - 15.2
     - 15.5
     - 16.2
     - us
   * - Start-up to 1%
     - from the start of a 10 us supply ramp, fast mode
     - 15.1
     - 15.5
     - 16.1
     - us
   * - Start-up to 1%
     - from the start of a 10 us ramp to 3.0 V, fast_hot, low-power mode
     -
     -
     - 17.4
     - us
   * - vref within 0.5 mV after good rises
     - 10 us supply ramp, low-power mode
     - 0
     - 3.9
     - 5.1
     - us
   * - Return to 0.5 mV after a change of fast
     - either direction
     - 407
     - 415
     - 1040
     - ns
   * - Buffer phase margin
     - 10 and 11 pF, both modes
     - 75.0
     - 76.9
     - 85.1
     - deg
   * - PTAT loop phase margin
     -
     - 61.3
     - 61.4
     - 62.4
     - deg
   * - Gain-cell phase margin
     - smaller of two loops
     - 62.6
     - 70.1
     - 74.0
     - deg
   * - Model against transistors
     - largest difference, -25 to 125 C
     -
     - 0.49
     - 0.54
     - mV

Operation
---------

After vdd passes about 2.8 V the start-up injects current into the PTAT loop until its own copy of Ib shows that the loop runs, and cuts the filter resistance to a quarter with a bypass device so that vfilt follows vbg. While Ib rises, cell 1's sink gate and cell 2's input mirror are fed from pb units so that they follow it, and those feeds are cut 4 to 6 us before the bypass opens. About 10 us later, once a replica of cell 2's tightest headroom carries 97% of its current, the bypass opens and good rises. good falls as soon as that headroom or the loop current is lost, for example when vdd dips.

In fast mode the buffer's folded legs carry about 300 uA and settle a kick within 100 ns. In low-power mode only the core and the buffer's base legs run. A change of fast steers the fast legs' currents at their drains, so the bias lines stay up, and vref returns within 0.5 mV in about 0.4 us. mode_control holds ready low for SWITCH_CYCLES (100 cycles, 2 us at 50 MHz) after each change of fast, which covers that return at every corner.

Mode controller
---------------

mode_control runs on the ADC clock in the 1.2 V domain and is built from sg13g2 standard cells (80 cells after the stock OpenROAD flow).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - ADC clock, up to 50 MHz
   * - rst_n
     - input
     - reset, asserted asynchronously, released synchronously
   * - fast_req
     - input
     - fast mode requested by the SAR logic
   * - good
     - input
     - good of gelref, synchronised by two flip-flops
   * - fast
     - output
     - to gelref's fast
   * - ready
     - output
     - the ADC may convert

fast follows fast_req one clock later. ready stays low until the synchronised good has been high for POWERUP_CYCLES (600), falls as soon as the synchronised good falls, and is low for SWITCH_CYCLES (100) after each change of fast. ready is also gated with fast_req == fast, so a requester that raises fast_req at one edge and samples ready at the next reads 0. When vdd fails, ready falls two clock edges after good, the latency of the synchroniser.

Model
-----

model/gelref_model.sv is a real-number model with the ports vdd, temp, fast and kick (inputs) and vref and good (outputs). It computes vbg = VD2 + g ΔVD with each term a cubic in temperature, filters vbg with one pole, and drives vref through a slew-limited single pole in each mode. A kick shares the charge of c_dec with the 1 pF DAC capacitor at once, and a change of fast steps vref and vfilt as the drawn buffer does. good rises a fixed delay after vdd passes the level where the core runs, and falls when vdd drops below it. The parameters of each corner come from the model bench, which writes them as gelref_fit.svh, and the module's defaults are those of tt. Compared with the extracted reference at the eleven temperatures from -25 to 125 C, the model is within the figure given for model_error in the table above. The model does not follow the reference through a supply dip or a fast ramp, where it shows vref falling at once.

Layout
------

The whole reference is drawn in Magic from eight leaves and measures 425318 um2 (doc/layout_gelref.png). The npn array is a 12 by 12 common-centroid array of single-emitter units, 16 of Q2 among 128 of Q1, with a ring of dummies. The pairs of the PTAT loop, the gain cells and the buffer are split into halves or quarters in common centroid between dummies, and c_dec is four 40.8 um cap_cmim plates. The pins are labelled on metal4 at the left edge of the routing channel.

.. image:: layout_gelref.png

Curves
------

The curves are drawn by ``make plots`` from single ``signoff sim`` runs on the extracted assembly of commit 90f52a8 (2026-12-26).

.. image:: plot_vref_temperature.png

vref against temperature at the three corners, with the model fitted at each corner.

.. image:: plot_kick.png

Error of vref after one 1 pF kick at tt, in fast and in low-power mode.

.. image:: plot_noise.png

Output noise density in fast mode at tt.

.. image:: plot_startup.png

vref and good on a 10 us supply ramp at the three corners, low-power mode.

Limitations
-----------

- When vdd dips, good stays high for about 0.5 us after vdd starts to fall, while vref has left its value (2.6% at tt, 3.5% at fast_hot).
- With ss devices at 125 C, 3.0 V and worst-case passives, a crossing of the ranges outside the three corners, the start-up takes 21.0 us in low-power mode and 20.9 us in fast mode.
- The temperature coefficient at slow_cold is above 40 ppm/C.
- vref is untrimmed, and its sigma under mismatch is given in the table. A trim code is later work.
- The noise is taken by .noise at the operating point, since ngspice has no periodic noise analysis.
