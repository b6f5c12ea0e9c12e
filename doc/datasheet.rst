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

RESULTS

Operation
---------

After vdd passes about 2.8 V the start-up injects current into the PTAT loop until its own copy of Ib shows that the loop runs, and bypasses half of the filter resistance so that vfilt follows vbg. About 10 us later, once a replica of cell 2's tightest headroom carries 97% of its current, the bypass opens and good rises. good falls as soon as that headroom or the loop current is lost, for example when vdd dips.

In fast mode the buffer's folded legs carry about 300 uA and settle a kick within 100 ns. In low-power mode only the core and the buffer's base legs run. A change of fast steers the fast legs' currents at their drains, so the bias lines stay up, and vref returns within 0.5 mV in about 0.4 us. mode_control holds ready low for SWITCH_CYCLES (100 cycles, 2 us at 50 MHz) after each change of fast, which covers that return at every corner.

Mode controller
---------------

MODE_CONTROL

Model
-----

MODEL

Layout
------

LAYOUT

Curves
------

PLOTS

Limitations
-----------

LIMITS
