Crossings
=========

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges, on the drawn assembly and its extracted leaves as the sign-off simulates them. The design and benches were those of commit cc408bf (2026-12-26), run by the lists of `make crossings` with scripts/crossings.tcl, which writes each command and the lines it printed into build/crossings/ and gives each run a folder of its own. The start-up cases at the crossings (startup and startup_fast) were run again on the circuit of commit 90f52a8, after the filter's bypass device was shortened. The corners are in crossings/gelref.toml. Each case was run as

::

   signoff sim crossings/gelref.toml BENCH --corner CORNER --samples 0 -j 1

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
   * - ss_cold_high (startup_fast only)
     - ss
     - typical
     - 3.6 V
     - -25 C
   * - tt_cold_low (startup_fast only)
     - tt
     - typical
     - 3.0 V
     - -25 C
   * - tt_hot_high (startup_fast only)
     - tt
     - typical
     - 3.6 V
     - 125 C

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
     - 27.5 (below 40)
     - 108.0
     - 59.7
     - 57.9
   * - pm_bias pm_deg (ptat_loop)
     - 62.3
     - 60.0
     - 64.4
     - 60.4
     - 62.6
   * - cells pm_deg (gain_cells), double injection
     - 61.6
     - 73.4
     - 62.8
     - 71.1
     - 65.3
   * - pm_buffer fast / low power, deg (buffer)
     - 75.5 / 83.6
     - 78.3 / 84.8
     - 74.8 / 84.0
     - 77.7 / 84.9
     - 75.9 / 84.0 (see below)
   * - startup t_start_us (startup), low-power mode
     - 17.5
     - 21.0 (missed)
     - 15.2
     - 15.5
     - 15.6
   * - startup good_error_pct, low-power mode
     - 0.03
     - 0.01
     - 0.63
     - 0.22
     - 0.28
   * - kick_fast settle_ns / idd_ua
     - 42.0 / 453
     - 62.9 / 410
     - 41.2 / 298
     - 54.4 / 358
     - 47.2 / 322
   * - kick_lp settle_ns / idd_ua
     - 475 / 75.9
     - 664 / 68.8
     - 485 / 50.0
     - 586 / 59.9
     - 526 / 54.0
   * - dcop vref_v
     - 1.0127
     - 1.0211
     - 1.0071
     - 1.0242
     - 1.0035

Every loop-gain figure is taken by double injection at the running operating point. The supply current rows hold at typical only, so the low-power currents above 60 uA at the hot and worst-passive crossings are printed for information.

The filter pole falls to 27.5 kHz with ss at 125 C and 3.0 V, below the 40 kHz of the drawn core's own filter row, and rises to 108 kHz with ff at -25 C and 3.6 V. The filter device's gate sits on vdd, so its conductance follows mobility, threshold and supply together, and no size of it meets both ends (doc/notes.rst, Filter pole at the crossings). The item crossing_filter_pole stays in signoff/pending.

The buffer's operating point with ss and best-case passives was not found in the run of commit cc408bf: every gmin and source step failed, and the run was stopped after about 8 minutes in ngspice's transient fallback. Its node sets held the buffer's levels of an earlier sizing, near ff's. With them set to the running levels at tt and the default gmin step (commit 7965279, doc/notes.rst, The buffer's operating point at the crossings), the bench was run again at the five crossings as

::

   signoff sim crossings/gelref.toml pm_buffer --corner ff_hot_low,ss_hot_low,ff_cold_high,ff_passives_worst,ss_passives_best --samples 0 -j5

Every point converged without the transient fallback. With ss and best-case passives the buffer reads 75.9 degrees fast and 84.0 degrees in low power, at vbg 1.0038 V and Ib 0.93 uA; the four other crossings read as in the table above to within 0.1 degree. The item crossing_pm_buffer is resolved.

Start-up cases
--------------

The start-up bench ran in low-power mode at every crossing with its supply at the corner's vdd and again at 3.0 V. In low-power mode every case is within 18 us and good_valid is below 1%, except ss with 125 C, 3.0 V and worst-case passives, which arrives in 21.0 us with good_valid at 0.01% (doc/notes.rst, Start-up with slow devices at the hot low supply). That case stays in signoff/pending as crossing_startup. The rows startup_hot_low and good_valid_hot_low of signoff/gelref.toml keep the ff case at 3.0 V and 125 C (17.5 us and 0.03% here).

.. list-table:: Start-up at 3.0 V, low-power mode
   :header-rows: 1

   * - crossing
     - t_start_us
     - good_error_pct
   * - ff_cold_high
     - 16.4
     - 0.43
   * - ff_passives_worst
     - 16.4
     - 0.13
   * - ss_passives_best
     - 16.7
     - 0.18

The startup_fast bench, the same 10 us ramp with fast high, ran at the five crossings and at the three further cases of the table of corners. In fast mode every case is within 18 us and good_valid is below 1%, except ss with 125 C, 3.0 V and worst-case passives, which arrives in 20.9 us, as in low-power mode. At the release of the filter bypass vref moves by at most 0.77 mV, read from each run's startup.txt as the lowest vref within 300 ns after good rises against its level 20 ns before.

.. list-table:: Start-up in fast mode
   :header-rows: 1

   * - crossing
     - t_start_us
     - good_error_pct
   * - ff_hot_low
     - 17.4
     - 0.13
   * - ss_hot_low
     - 20.9 (missed)
     - 0.08
   * - ff_cold_high
     - 15.1
     - 0.74
   * - ff_passives_worst
     - 15.4
     - 0.27
   * - ss_passives_best
     - 15.5
     - 0.36
   * - ss_cold_high
     - 14.2
     - 0.46
   * - tt_cold_low
     - 14.5
     - 0.36
   * - tt_hot_high
     - 16.9
     - 0.11

The 1 ms ramp (startup_slow) met good_valid_slow_ramp at both hot 3.0 V crossings, 0.26% with ff and 0.15% with ss, with good rising at 931 and 970 us.

The 1 us ramp (bench startup_fast_ramp) and the dip of vdd to 1.5 V for 10 us at 50 us (bench dip) ran at the three corners of the sign-off.

.. list-table::
   :header-rows: 1

   * - case
     - tt
     - slow_cold
     - fast_hot
   * - 1 us ramp: vref within 1% (us)
     - 7.9
     - 9.9
     - 10.3
   * - 1 us ramp: error while good is high (%)
     - 0.44
     - 0.35
     - 0.42
   * - dip: highest level of good while vdd sits at 1.5 V (V)
     - 1.31
     - 1.26
     - 1.36
   * - dip: vref within 1% after vdd returns at 60.1 us (us)
     - 69.9
     - 73.1
     - 73.3
   * - dip: error of vref 20 us after the return (%)
     - 0.065
     - 0.038
     - 0.056
   * - dip: good back high (us)
     - 76.1
     - 78.2
     - 76.2
   * - dip: error while good is high, 45 to 100 us (%)
     - 3.3
     - 2.8
     - 5.3

On the 1 us ramp good no longer rises early at any of the three corners. During the dip good stays high for about 0.5 us after vdd starts to fall, which the dip bench now reads as the highest level of good while vdd sits at 1.5 V, and which gives the 2.8 to 5.3% while good is high. After the supply returns vref is within 1% 9.8 to 13.2 us later, and good rises after it. These cases are kept as the rows good_valid_fast_ramp, startup_fast_ramp, dip_recovery, dip_good_falls and good_valid_dip, and the missed ones stand in signoff/pending.
