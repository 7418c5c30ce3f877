Crossings
=========

The corners of the locked limits pair slow transistors with low supply and cold, and fast transistors with high supply and heat. The specification's ranges also allow the crossings below, where a block may stop working although every corner passes. Each leaf block's shortest bench is run once at each crossing, outside CI, on the schematic with the kit's models and junction areas, and with the bandgap core simulated from its extracted layout.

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

The table gives the figures of one ``make crossings`` run on the cells of commit 75ed1bd, from the schematic with the bandgap core simulated from its extracted layout (``make layout`` first), run folders build/crossings/spec/BENCH/CROSSING. Each figure is judged against the rows of signoff/maktrip.toml that read it, and every one of them is met.

supply_good's comparator pair was enlarged after that run (doc/failures/supply_good-threshold-mismatch.md). On those cells (commit b86dc58), function and powerup were run again at the four crossings: function gave 0 errors at each, and powerup released 24.7 to 37.6 us after the ramp's end, the latest at ff_highrc_hot_2v4 (37.59 us, against 37.61 us in the table below). The other benches of the table were not run again.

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
     - phase_margin_deg 76.06
     - met
   * - bandgap_core, bandgap_trim, bandgap_amp
     - loop
     - ff_hot_2v4
     - phase_margin_deg 87.07
     - met
   * - bandgap_core, bandgap_trim, bandgap_amp
     - loop
     - ss_lowrc_cold_3v6
     - phase_margin_deg 71.94
     - met
   * - bandgap_core, bandgap_trim, bandgap_amp
     - loop
     - ff_highrc_hot_2v4
     - phase_margin_deg 88.14
     - met
   * - bandgap_startup
     - startup
     - ss_cold_2v4
     - settle_us 23.02
     - met
   * - bandgap_startup
     - startup
     - ff_hot_2v4
     - settle_us 21.14
     - met
   * - bandgap_startup
     - startup
     - ss_lowrc_cold_3v6
     - settle_us 24.59
     - met
   * - bandgap_startup
     - startup
     - ff_highrc_hot_2v4
     - settle_us 22.73
     - met
   * - divider_io, comparator, deglitch
     - brownout
     - ss_cold_2v4
     - assert_us 1.353, hold_max_v 2.542e-06
     - met
   * - divider_io, comparator, deglitch
     - brownout
     - ff_hot_2v4
     - assert_us 1.516, hold_max_v 1.565e-07
     - met
   * - divider_io, comparator, deglitch
     - brownout
     - ss_lowrc_cold_3v6
     - assert_us 0.9718, hold_max_v 2.117e-07
     - met
   * - divider_io, comparator, deglitch
     - brownout
     - ff_highrc_hot_2v4
     - assert_us 1.683, hold_max_v 1.502e-07
     - met
   * - divider_core, and the release path on fast steps and deep brown-outs
     - function
     - ss_cold_2v4
     - errors 0
     - met
   * - divider_core, and the release path on fast steps and deep brown-outs
     - function
     - ff_hot_2v4
     - errors 0
     - met
   * - divider_core, and the release path on fast steps and deep brown-outs
     - function
     - ss_lowrc_cold_3v6
     - errors 0
     - met
   * - divider_core, and the release path on fast steps and deep brown-outs
     - function
     - ff_highrc_hot_2v4
     - errors 0
     - met
   * - supply_good, release_timer, reset_logic
     - powerup
     - ss_cold_2v4
     - release_us 28.69, release_margin_us 13.51, early_max_v 5.812e-06
     - met
   * - supply_good, release_timer, reset_logic
     - powerup
     - ff_hot_2v4
     - release_us 31.04, release_margin_us 14.44, early_max_v 5.046e-06
     - met
   * - supply_good, release_timer, reset_logic
     - powerup
     - ss_lowrc_cold_3v6
     - release_us 24.72, release_margin_us 8.024, early_max_v 5.684e-06
     - met
   * - supply_good, release_timer, reset_logic
     - powerup
     - ff_highrc_hot_2v4
     - release_us 37.61, release_margin_us 18.45, early_max_v 1.07e-05
     - met
   * - supply_good, deglitch, release_timer, reset_logic (collapse clearing)
     - interrupt
     - ss_cold_2v4
     - runt_ns 0, margin_io_us 12.62, margin_core_us 13.34
     - met
   * - supply_good, deglitch, release_timer, reset_logic (collapse clearing)
     - interrupt
     - ff_hot_2v4
     - runt_ns 0, margin_io_us 14.34, margin_core_us 13
     - met
   * - supply_good, deglitch, release_timer, reset_logic (collapse clearing)
     - interrupt
     - ss_lowrc_cold_3v6
     - runt_ns 0, margin_io_us 7.63, margin_core_us 7.277
     - met
   * - supply_good, deglitch, release_timer, reset_logic (collapse clearing)
     - interrupt
     - ff_highrc_hot_2v4
     - runt_ns 0, margin_io_us 19.34, margin_core_us 23.48
     - met

Two misses of commit cb4fd76 at ff_highrc_hot_2v4 (function and powerup_release_margin) were mended by a faster supply_good comparator and a shorter release delay (doc/failures/crossing-ff-highrc-hot.md). A start-up cycle at ss_lowrc_cold_3v6, which also left the interrupt bench without a release there, was mended by removing the ripple shunt on eb (doc/failures/bandgap-startup-stall-lowrc.md). No row of signoff/maktrip.toml can hold a crossing, because a row's at key sets no process or resistor corner, so these cases are kept by ``make crossings`` alone.
