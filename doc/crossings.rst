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

The table gives the figures on the cells of commit 423bd95, from the schematic with the bandgap core simulated from its extracted layout (``make layout`` first). function, powerup, startup and interrupt were run with ``signoff sim`` at the four crossings (run folders build/x/function-1all and build/x/pui-1). loop and brownout were not rerun, and their figures are those of commit cb4fd76 on the schematic. Each figure is judged against the rows of signoff/maktrip.toml that read it.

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
     - phase_margin_deg 77.8 (cb4fd76, not rerun)
     - met
   * - bandgap_core, bandgap_trim, bandgap_amp
     - loop
     - ff_hot_2v4
     - phase_margin_deg 85.8 (cb4fd76, not rerun)
     - met
   * - bandgap_core, bandgap_trim, bandgap_amp
     - loop
     - ss_lowrc_cold_3v6
     - phase_margin_deg 75.6 (cb4fd76, not rerun)
     - met
   * - bandgap_core, bandgap_trim, bandgap_amp
     - loop
     - ff_highrc_hot_2v4
     - phase_margin_deg 86.5 (cb4fd76, not rerun)
     - met
   * - bandgap_startup
     - startup
     - ss_cold_2v4
     - settle_us 23.3
     - met
   * - bandgap_startup
     - startup
     - ff_hot_2v4
     - settle_us 24.5
     - met
   * - bandgap_startup
     - startup
     - ss_lowrc_cold_3v6
     - settle_us 1197.8 (settle_fast_us 1197.8, settle_dip_us 1098.8)
     - missed (bandgap_startup, at most 40 us)
   * - bandgap_startup
     - startup
     - ff_highrc_hot_2v4
     - settle_us 22.3
     - met
   * - divider_io, comparator, deglitch
     - brownout
     - ss_cold_2v4
     - assert_us 1.34 (cb4fd76, not rerun)
     - met
   * - divider_io, comparator, deglitch
     - brownout
     - ff_hot_2v4
     - assert_us 1.59 (cb4fd76, not rerun)
     - met
   * - divider_io, comparator, deglitch
     - brownout
     - ss_lowrc_cold_3v6
     - assert_us 1.04 (cb4fd76, not rerun)
     - met
   * - divider_io, comparator, deglitch
     - brownout
     - ff_highrc_hot_2v4
     - assert_us 1.73 (cb4fd76, not rerun)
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
     - errors 0 (rst_n low 3.39 us after VDDIO passes 2.0 V in the dip)
     - met
   * - supply_good, release_timer, reset_logic
     - powerup
     - ss_cold_2v4
     - release_us 28.7, release_margin_us 12.6, early_max_v 0.000006
     - met
   * - supply_good, release_timer, reset_logic
     - powerup
     - ff_hot_2v4
     - release_us 31.0, release_margin_us 13.4, early_max_v 0.000008
     - met
   * - supply_good, release_timer, reset_logic
     - powerup
     - ss_lowrc_cold_3v6
     - release_us 37.2, release_margin_us 9.7, early_max_v 0.000005
     - met
   * - supply_good, release_timer, reset_logic
     - powerup
     - ff_highrc_hot_2v4
     - release_us 37.7, release_margin_us 17.1, early_max_v 0.000005
     - met
   * - supply_good, deglitch, release_timer, reset_logic
     - interrupt
     - ss_cold_2v4
     - runt_ns 0, margin 9.8 us
     - met
   * - supply_good, deglitch, release_timer, reset_logic
     - interrupt
     - ff_hot_2v4
     - runt_ns 0, margin 13.4 us
     - met
   * - supply_good, deglitch, release_timer, reset_logic
     - interrupt
     - ss_lowrc_cold_3v6
     - no figure: rst_n is not released before the first interruption of the VDDIO range
     - missed (interrupt_clear not measured)
   * - supply_good, deglitch, release_timer, reset_logic
     - interrupt
     - ff_highrc_hot_2v4
     - runt_ns 0, margin 17.6 us
     - met

The two misses of commit cb4fd76 at ff_highrc_hot_2v4 (function and powerup_release_margin) are mended, and doc/failures/crossing-ff-highrc-hot.md records the attempts. No row of signoff/maktrip.toml can hold a crossing, so they are kept by ``make crossings`` alone.

At ss_lowrc_cold_3v6 the extracted core does not settle within 40 us in the startup bench, and the interrupt bench finds the VDDIO-range macro still asserted when its first interruption starts. The cells of commit 3858d7b give the same figures there (settle_us 1198.0 and the same interrupt failure, run folder build/x/base-lowrc), so neither comes from the change. These two misses are open.
