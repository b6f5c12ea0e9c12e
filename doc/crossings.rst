Crossings
=========

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges, with the core's five leaves extracted from their layout and the buffer and level shifter as schematics. The design was that of commit 1cec2d8. The pm_buffer cases at ff_hot_low and ff_cold_high are from the bench of commit 042382f (10 GOhm leaks and node sets for the start-up's new nodes), and the other three from the bench of commit fea2a72 (20 GOhm leaks), run on that commit. The start-up changed after this run (the delay of good and the nc sense of commit 3d7ffde), so the start-up cases below are those of 1cec2d8, and the rows that keep them in signoff/gelref.toml carry the present figures. The corners are in crossings/gelref.toml, and `make crossings` runs every case below with scripts/crossings.tcl, which writes each command and the lines it printed into build/crossings/. Each case was run as

::

   signoff sim crossings/gelref.toml BENCH --corner CORNER --samples 0

.. list-table:: Corners of the crossings
   :header-rows: 1

   * - corner
     - process
     - passives and HBT
     - vdd
     - temperature
   * - ff_hot_low
     - ff
     - best case
     - 3.0 V
     - 125 C
   * - ss_hot_low
     - ss
     - worst case
     - 3.0 V
     - 125 C
   * - ff_cold_high
     - ff
     - best case
     - 3.6 V
     - -25 C
   * - ff_passives_worst
     - ff
     - worst case
     - 3.3 V
     - 27 C
   * - ss_passives_best
     - ss
     - best case
     - 3.3 V
     - 27 C

Blocks
------

.. list-table::
   :header-rows: 1

   * - bench (block)
     - ff_hot_low
     - ss_hot_low
     - ff_cold_high
     - ff_passives_worst
     - ss_passives_best
   * - npn dvd_ratio (npn_array)
     - 1.045
     - 1.045
     - 1.015
     - 1.024
     - 1.023
   * - filter pole_khz (filter)
     - 41.5
     - 27.5
     - 108.0
     - 59.7
     - 57.9
   * - pm_bias pm_deg (ptat_loop)
     - 61.7
     - 59.6
     - 64.1
     - 60.0
     - 62.2
   * - cells pm_deg (gain_cells)
     - 74.0
     - 77.4
     - 74.0
     - 77.2
     - 74.7
   * - pm_buffer fast / low power, deg (buffer); a failed operating point stands in signoff/pending
     - 77.8 / 84.2
     - 80.4 / 85.4
     - 77.3 / 84.3
     - did not converge
     - 78.5 / 84.6
   * - startup t_start_us (startup)
     - 21.1 (missed)
     - 19.5
     - 14.5
     - 16.9
     - 18.2
   * - startup good_error_pct
     - 1.60 (missed)
     - 0.94
     - 0.31
     - 0.28
     - 0.37
   * - kick_fast settle_ns / idd_ua
     - 42.5 / 465
     - 62.0 / 420
     - 40.9 / 315
     - 53.5 / 374
     - 47.3 / 336
   * - kick_lp settle_ns / idd_ua
     - 453 / 77.6
     - 624 / 70.2
     - 441 / 51.2
     - 543 / 61.4
     - 490 / 55.4
   * - dcop vref_v
     - 1.0137
     - 1.0273
     - 1.0069
     - 1.0242
     - 1.0037

The supply current rows hold at typical only, so the low-power currents above 60 uA at the hot and worst-passive crossings are printed for information. At ss and 125 C with 3.0 V the filter pole falls to 27.5 kHz, below the 40 kHz of the drawn core's own filter row, because the filter device's gate sits on the low supply and its mobility is lowest there. The start-up still arrives in 19.5 us there.

Start-up cases
--------------

The start-up bench ran at ff with 3.0 V and 125 C and missed both its rows: vref arrived in 21.1 us and good rose at 18.2 us, while vref was still 1.6% away. This case is kept as the rows startup_hot_low and good_valid_hot_low of signoff/gelref.toml (fast_hot with its supply at 3.0 V) and stands in signoff/pending.

The 1 ms ramp (startup_slow) met good_valid_slow_ramp at both hot 3.0 V crossings, 0.30% with ff and 0.21% with ss, and in CI at every corner.

The 1 us ramp (bench startup_fast_ramp) and the dip of vdd to 1.5 V for 10 us at 50 us (bench dip) ran at the three corners of the sign-off.

.. list-table::
   :header-rows: 1

   * - case
     - tt
     - slow_cold
     - fast_hot
   * - 1 us ramp: vref within 1% (us)
     - 9.8
     - 11.5
     - 11.8
   * - 1 us ramp: error while good is high (%)
     - 99.6
     - 99.6
     - 0.39
   * - dip: highest level of good during the dip (V)
     - 0.0
     - 0.0
     - 0.0
   * - dip: vref within 1% after vdd returns at 60.1 us (us)
     - 68.7
     - 73.6
     - 73.6
   * - dip: error of vref 20 us after the return (%)
     - 0.06
     - 0.01
     - 0.005
   * - dip: good back high (us)
     - 74.8
     - 83.9
     - 72.8
   * - dip: error while good is high, 45 to 100 us (%)
     - 3.7
     - 2.7
     - 5.1

On the 1 us ramp good rises for about 0.1 us near 0.35 us, while vdd passes 1.15 V and the start-up's inverter chain is still below its thresholds: the last inverter's PMOS lifts good_hv to 0.66 V before byp, which drives the bypass gate, has risen. good falls and vdd keeps it low afterwards, but the row good_valid_fast_ramp takes the glitch as a 99.6% error at tt and slow_cold. During the dip good falls, and vref is within 1% 8.6 to 13.5 us after the supply returns. good stays high for a short time after vdd starts to fall, which gives the 2.7 to 3.7% at tt and slow_cold, and at fast_hot it returns 0.8 us before vref is within 1%. These cases are kept as the rows good_valid_fast_ramp, startup_fast_ramp, dip_recovery, dip_good_falls and good_valid_dip, and the missed ones stand in signoff/pending. In the sign-off run of commit fea2a72 the 1 us ramp gave 99.6% at every corner, fast_hot included, and the dip 3.6, 2.7 and 5.0% while good is high.
