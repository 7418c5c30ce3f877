Untrimmed spread by source
==========================

The untrimmed falling trip moves under mismatch because the bandgap's PTAT term, its mirror and the comparator each carry their own error. The table below gives each source's sigma from its own block bench and the sigma that it puts on the trip. It is the parameter set for the error model. Every figure is from the schematic at tt, 27 C and 3.3 V, with the kit's mismatch models (tt_mm) and seeds 1 to 30.

Sources
-------

You can repeat a row with ``scripts/blocksim benches/blocks/DECK.sp -c tt_mm -s SEED`` for seeds 1 to 30, and take the sample standard deviation of the printed figure.

.. list-table::
   :header-rows: 1

   * - Source
     - Block bench (figure)
     - Sigma
     - Trip sensitivity
     - VDDIO trip sigma
     - Share
     - Core trip sigma
     - Share
   * - Amplifier offset in the loop
     - bandgap_scale.sp (offset_0_mv)
     - 0.624 mV
     - 27.3 mV/mV
     - 17.0 mV
     - 65 %
     - 10.1 mV
     - 63 %
   * - Mirror ratio M3/M1
     - bandgap_amp_offset.sp (ratio_m3_m1)
     - 0.416 %
     - trip
     - 11.3 mV
     - 29 %
     - 6.7 mV
     - 28 %
   * - Mirror ratio M2/M1
     - bandgap_amp_offset.sp (ratio_m2_m1)
     - 0.332 %
     - V_T, then 27.3 mV/mV
     - 2.3 mV
     - 1.2 %
     - 1.4 mV
     - 1.2 %
   * - pnp delta-VBE
     - bandgap_pnp.sp (delta_vbe_mv)
     - 0.072 mV
     - 27.3 mV/mV
     - 2.0 mV
     - 0.9 %
     - 1.2 mV
     - 0.9 %
   * - Core R2a/R3
     - bandgap_core_ratios.sp (r2a_r3)
     - 0.040 %
     - CTAT share 0.45
     - 0.5 mV
     - 0.1 %
     - 0.3 mV
     - 0.1 %
   * - Core R2b/R2a
     - bandgap_core_ratios.sp (r2b_r2a)
     - 0.041 %
     - 0.9 V_T, then 27.3 mV/mV
     - 0.3 mV
     - below 0.1 %
     - 0.2 mV
     - below 0.1 %
   * - Core string t0 to t15 over R3
     - bandgap_core_ratios.sp (string_r3)
     - 0.051 %
     - PTAT share 0.55
     - 0.8 mV
     - 0.1 %
     - 0.5 mV
     - 0.1 %
   * - Comparator offset
     - comparator_offset.sp (offset_io_mv, offset_core_mv)
     - 1.08 mV, 1.43 mV
     - 1/k
     - 3.9 mV
     - 3.4 %
     - 3.1 mV
     - 5.9 %
   * - Divider ratio
     - divider_io.sp, divider_core.sp (ratio_released)
     - 0.050 %, 0.081 %
     - trip
     - 1.4 mV
     - 0.4 %
     - 1.3 mV
     - 1.1 %
   * - Root sum of squares
     -
     -
     -
     - 21.1 mV
     -
     - 12.7 mV
     -

The M2/M1 row above is wrong by a factor of about 7. It took the ratio error as a delta-VBE error alone and missed that it also moves the split between Q1 and R2a (doc/failures/sigma-mirror-ratio-weight.md). The error model solves the cell and gives M2/M1 15.6 mV, and its breakdown in doc/model.rst replaces this table as the parameter set of the model.

The trip sensitivity to an input offset comes from benches/blocks/bandgap_offset_gain.sp, which puts a bench source of 1 mV in series with the amplifier's tsel input at the default code: the VDDIO trip moves by 27.3 mV, so the PTAT term is 0.55 of the trip. A delta-VBE error and a Q2 current error act at the same place. A mirror ratio M3/M1 scales VREF and the trip directly. The core-range column scales the bandgap's share by 1.60/2.71 and uses the core range's own comparator offset and divider ratio.

The amplifier offset measured in the loop (tsel less ea in bandgap_scale.sp) is larger than the amplifier alone gives with ea held by a source (bandgap_amp_offset.sp, offset_mv, 0.452 mV). The table uses the figure in the loop, because that is the one that acts. The cause of the difference is not known yet. The string reading covers t0 to t15 only, because the segment below t15 and the bottom units end at e2, which has no port.

The sum of squares is below the trip sigma of the 30-sample runs at tt (25.2 mV and 14.9 mV, in the next table). A 30-sample sigma scatters by about 13 %, and the sources above are taken one at a time.

The two leading sources are the amplifier offset and the M3/M1 mirror ratio. A pair of 5600 um2 a side brought the offset in the loop to 0.30 mV, but the loop then cycled on a fast supply ramp (doc/failures/bandgap-amplifier-large-pair.md). A doubled mirror left 30 degrees of margin in the loop bench at slow_cold. The cell keeps one W 70 L 20 device a side and the first mirror.

Spread runs
-----------

Each run is ``signoff sim signoff/maktrip.toml BENCH --samples 30 --corner C --out build/sim/BENCH-C-3 -j 2`` on the schematic, at the default code 1000 and at the corner's process, supply and temperature. The limits are 2.58 to 2.82 V and 1.529 to 1.671 V. The targets are 15 mV on the VDDIO range and 9 mV on the core range to each limit.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Sigma
     - Mean less 3 sigma
     - Mean plus 3 sigma
     - Margin to the lower limit
     - Margin to the upper limit
   * - trip_io, tt
     - 25.2 mV
     - 2.6289 V
     - 2.7799 V
     - 48.9 mV
     - 40.1 mV
   * - trip_io, slow_cold
     - 27.0 mV
     - 2.6073 V
     - 2.7695 V
     - 27.3 mV
     - 50.5 mV
   * - trip_io, fast_hot
     - 23.9 mV
     - 2.6380 V
     - 2.7812 V
     - 58.0 mV
     - 38.8 mV
   * - trip_core, tt
     - 14.9 mV
     - 1.5584 V
     - 1.6476 V
     - 29.4 mV
     - 23.4 mV
   * - trip_core, slow_cold
     - 15.9 mV
     - 1.5449 V
     - 1.6403 V
     - 15.9 mV
     - 30.7 mV
   * - trip_core, fast_hot
     - 14.1 mV
     - 1.5643 V
     - 1.6488 V
     - 35.3 mV
     - 22.2 mV

Every run keeps the target margin. The smallest is 15.9 mV on the core range at slow_cold, against 9 mV.

The same runs were made again on the cells of the error model's work, with the bandgap core extracted from its layout. trip_io at slow_cold and fast_hot, and trip_core at fast_hot, ran on the cells of commit b0ce7b0, whose supply_good held a dip detector that was later taken out. That detector is not on the assert path, so the falling trip is the same. trip_core at slow_cold ran on the final supply_good (commit b86dc58), because on the earlier one 2 of its 30 samples never released (doc/failures/supply_good-threshold-mismatch.md).

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Sigma
     - Mean less 3 sigma
     - Mean plus 3 sigma
     - Margin to the lower limit
     - Margin to the upper limit
   * - trip_io, slow_cold
     - 23.0 mV
     - 2.6243 V
     - 2.7626 V
     - 44.3 mV
     - 57.4 mV
   * - trip_io, fast_hot
     - 20.4 mV
     - 2.6526 V
     - 2.7749 V
     - 72.6 mV
     - 45.1 mV
   * - trip_core, slow_cold
     - 14.1 mV
     - 1.5533 V
     - 1.6376 V
     - 24.3 mV
     - 33.4 mV
   * - trip_core, fast_hot
     - 12.4 mV
     - 1.5716 V
     - 1.6460 V
     - 42.6 mV
     - 25.0 mV

Every run keeps the target margin of 15 mV (VDDIO range) and 9 mV (core range). The error model gives 24.6 mV at slow_cold and 25.1 mV at fast_hot for the VDDIO range at the corner's temperature (doc/model.rst).
