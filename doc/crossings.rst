Crossings
=========

The corners of the locked limits pair slow transistors with low supply and cold, and fast transistors with high supply and heat. The specification's ranges also allow the crossings below, where a block may stop working although every corner passes. Each leaf block's shortest bench is run once at each crossing, outside CI, on the schematic with the kit's models, junction areas and estimated wire loads.

You run them with ``make crossings``. It calls ``signoff sim`` on crossings/maktrip_crossings.toml, which includes signoff/maktrip.toml (and through it the locked limits) and adds the four crossing corners, so each bench is judged against the same rows as at the locked corners. Rows that hold mismatch samples are left out (``--samples 0``). The runs go to build/crossings.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Resistors and capacitors
     - Temperature (C)
     - VDDIO (V)
     - vccd (V)
   * - ss_cold_2v4
     - ss
     - typical
     - -40
     - 2.4
     - 1.70
   * - ff_hot_2v4
     - ff
     - typical
     - 125
     - 2.4
     - 1.70
   * - ss_lowrc_cold_3v6
     - ss
     - low
     - -40
     - 3.6
     - 1.98
   * - ff_highrc_hot_2v4
     - ff
     - high
     - 125
     - 2.4
     - 1.70

The benches with a fixed supply profile (function, powerup, brownout) run their own VDDIO whatever the corner's supply, and the VDDIO-range macro of interrupt runs at 3.3 V where the corner's supply lies below its trip.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Leaf blocks
     - Bench
   * - bandgap_core, bandgap_trim, bandgap_amp
     - loop
   * - bandgap_startup
     - startup
   * - divider_io, comparator, deglitch
     - brownout
   * - divider_core
     - function (the core-range macro, with the fast supply steps)
   * - supply_good, release_timer, reset_logic
     - powerup
   * - supply_good, deglitch, release_timer, reset_logic (collapse clearing)
     - interrupt

Results
-------

The table gives the figures of one ``make crossings`` run (schematic) on the cells of commit cb4fd76, run folders build/crossings/spec/BENCH/CROSSING. Each figure is judged against the rows of signoff/maktrip.toml that read it.

.. list-table::
   :header-rows: 1

   * - Blocks
     - Bench
     - Crossing
     - Figures
     - Result
   * - bandgap_core, bandgap_trim, bandgap_amp
     - loop
     - ss_cold_2v4
     - phase_margin_deg 77.8
     - met
   * - bandgap_core, bandgap_trim, bandgap_amp
     - loop
     - ff_hot_2v4
     - phase_margin_deg 85.8
     - met
   * - bandgap_core, bandgap_trim, bandgap_amp
     - loop
     - ss_lowrc_cold_3v6
     - phase_margin_deg 75.6
     - met
   * - bandgap_core, bandgap_trim, bandgap_amp
     - loop
     - ff_highrc_hot_2v4
     - phase_margin_deg 86.5
     - met
   * - bandgap_startup
     - startup
     - ss_cold_2v4
     - settle_us 17.9
     - met
   * - bandgap_startup
     - startup
     - ff_hot_2v4
     - settle_us 21.9
     - met
   * - bandgap_startup
     - startup
     - ss_lowrc_cold_3v6
     - settle_us 14.5
     - met
   * - bandgap_startup
     - startup
     - ff_highrc_hot_2v4
     - settle_us 24.9
     - met
   * - divider_io, comparator, deglitch
     - brownout
     - ss_cold_2v4
     - assert_us 1.34, hold_max_v 0.0000005
     - met
   * - divider_io, comparator, deglitch
     - brownout
     - ff_hot_2v4
     - assert_us 1.59, hold_max_v 0.0000003
     - met
   * - divider_io, comparator, deglitch
     - brownout
     - ss_lowrc_cold_3v6
     - assert_us 1.04, hold_max_v 0.00000006
     - met
   * - divider_io, comparator, deglitch
     - brownout
     - ff_highrc_hot_2v4
     - assert_us 1.73, hold_max_v 0.00000009
     - met
   * - divider_core, and the release path on fast steps
     - function
     - ss_cold_2v4
     - errors 0
     - met
   * - divider_core, and the release path on fast steps
     - function
     - ff_hot_2v4
     - errors 0
     - met
   * - divider_core, and the release path on fast steps
     - function
     - ss_lowrc_cold_3v6
     - errors 0
     - met
   * - divider_core, and the release path on fast steps
     - function
     - ff_highrc_hot_2v4
     - errors 11 (errors_core 11, errors_io 0)
     - missed
   * - supply_good, release_timer, reset_logic
     - powerup
     - ss_cold_2v4
     - release_us 27.1, release_margin_us 16.1, early_max_v 0.000006
     - met
   * - supply_good, release_timer, reset_logic
     - powerup
     - ff_hot_2v4
     - release_us 34.1, release_margin_us 20.3, early_max_v 0.000005
     - met
   * - supply_good, release_timer, reset_logic
     - powerup
     - ss_lowrc_cold_3v6
     - release_us 21.3, release_margin_us 11.1, early_max_v 0.000005
     - met
   * - supply_good, release_timer, reset_logic
     - powerup
     - ff_highrc_hot_2v4
     - release_us 42.0, release_margin_us 25.5, early_max_v 0.000005
     - missed (powerup_release_margin, at most 40 us; powerup_release, at most 50 us, is met)
   * - supply_good, deglitch, release_timer, reset_logic
     - interrupt
     - ss_cold_2v4
     - runt_ns 0, margin 16.1 us
     - met
   * - supply_good, deglitch, release_timer, reset_logic
     - interrupt
     - ff_hot_2v4
     - runt_ns 0, margin 19.7 us
     - met
   * - supply_good, deglitch, release_timer, reset_logic
     - interrupt
     - ss_lowrc_cold_3v6
     - runt_ns 0, margin 10.9 us
     - met
   * - supply_good, deglitch, release_timer, reset_logic
     - interrupt
     - ff_highrc_hot_2v4
     - runt_ns 0, margin 24.8 us
     - met

Both misses are at ff_highrc_hot_2v4 and are not mended. doc/failures/crossing-ff-highrc-hot.md describes them. The same profile on the cells of main gives 878 errors at this crossing (errors_core 866, errors_io 12), most of them the false core-range resets on the fast supply steps that the armed start-up removes.
