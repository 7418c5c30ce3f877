Bandgap core layout
===================

The bandgap core (cells/bandgap_core.spice) is the only drawn cell of maktrip. It is drawn by layout/bandgap_core.tcl, a Magic script that places the kit's generated devices (sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40, sky130::sky130_fd_pr__res_high_po_1p41 and sky130::sky130_fd_pr__res_high_po_5p73) and wires them. The script reads every device, its nets and its length from the netlist, so a string that cells/bandgap_core.py writes anew is drawn without an edit. A device type that the script has no place for, or a resistor whose body is not on vss, stops the run.

.. image:: bandgap_core_layout.png
   :alt: Plot of the bandgap core layout

The plot is written by layout/plot.py from the GDS. To rebuild both, run::

    make layout

The GDS is written to build/layout/bandgap_core.gds and is never committed. ``make check`` builds it before the sign-off runs.

Floorplan
---------

The cell measures 418.6 um by 120.1 um (50,256 um2, the figure bandgap_core.area_um2 of the sign-off). Every block sits inside one p+ substrate guard ring, and every resistor row has its top edge at the same height. The string runs backwards from the array, so e2 and eb are short wires, because near the start-up dead zone these nodes are charged by a few nA (doc/failures/bandgap_core-layout-startup.md).

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Block
     - x (um)
     - Contents
   * - pnp array
     - 0 to 19.6
     - 3 by 3 units at a pitch of 6.44 um, Q1 at the centre and the eight Q2 units around it
   * - PTAT string row
     - 21.4 to 145
     - The four 1.41 um units of the string bottom from e2, then the 5.73 um segments from t15 up to eb, with a dummy at each end
   * - R2b and R2a row
     - 147 to 350
     - 49 units of R2b and 50 of R2a, alternating from eb and ea, with a dummy at each end
   * - R3 row
     - 351 to 413
     - 29 units with a dummy at each end
   * - Channels
     - full width
     - Metal3 tracks above and below the rows for ea, eb and e2, and vss tracks tied to the guard ring

Every resistor unit of R2a, R2b, R3 and the string bottom is the same 1.41 um by 103.0 um device at a pitch of 2.01 um. The tap segments are 5.73 um wide at a pitch of 6.33 um. A dummy has the size of the device beside it and all three terminals on vss.

Matching
--------

Q1 is one unit at the centre of the array and Q2 is the eight units around it, so both share one centroid and a linear gradient in either axis cancels in the 1:8 ratio. The Q2 emitters are strapped in metal1 to their neighbours around the ring, and each emitter net leaves the array by one via on the side where its resistors are wired. The base and collector rings of every unit are tied together in li, and the collector rings of the left column to the guard ring.

R2a and R2b alternate unit by unit, so the 2 % start direction between them is set by the count of units (50 against 49) and not by a gradient. R2, R3 and the string bottom are built from the same unit, so their ratios do not depend on the sheet or end resistance. Series units are joined at the top and bottom of the row in turn, by metal1 stubs and a metal2 link that spans at most two units and runs just under or over its own devices. The tap segments lie in tap order and alternate in direction, so each tap joins its two segments by a short link at the top or bottom of the string, where its port label sits.

Verification
------------

signoff/bandgap_core.toml is the sign-off of the drawn core, of kind analog, at the three corners of the locked limits (tt, slow_cold and fast_hot, copied because the limits file is of kind models and cannot be included here). It runs DRC in the kit's KLayout deck and in Magic's full rules, LVS by Magic and netgen, and one row from the core bench. To run it, use::

    signoff run signoff/bandgap_core.toml -j 2

The core bench (benches/core.py) feeds 1.08 uA, the branch current at 27 C, into ea, eb and vrefraw, reads all 19 signal ports at the operating point from the extracted netlist and from the schematic, and prints the largest shift (core.port_shift_mv). The row core_port_shift holds it within ±0.3 mV. The smallest step between neighbouring taps in this bench is 0.65 mV (slow_cold), so a tap wired to its neighbour's net fails the row. A segment drawn with its neighbour's length moves a tap by only tens of uV, and LVS refuses it because the lengths differ by more than 1 %.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result of ``signoff run signoff/bandgap_core.toml -j 2`` on commit 7ea258a
   * - DRC, KLayout (sky130A_mr.drc)
     - 0 errors
   * - DRC, Magic full rules
     - 0 errors
   * - LVS, Magic and netgen
     - 158 devices and 20 ports match
   * - Extracted wiring
     - 345 fF, capacitance only (ea 17.8 fF, eb 6.4 fF, e2 19.8 fF, each tap about 4 fF)
   * - core_port_shift, tt / slow_cold / fast_hot
     - -0.016 / -0.017 / -0.014 mV (vrefraw), within ±0.3 mV
   * - Verdict
     - SIGNOFF PASS

The shifts come from the lengths that Magic extracts, rounded to 0.01 um (103.0022 um is read as 103.00 um). At code 0111 (t7) the shift is 2 to 3 uV at every corner.

Planted fault
-------------

tests/faults/pnp_emitter_straps.patch draws the emitter straps of the pnp array along the rows only, so five Q2 units are left off e2. Two [[fault]] entries of signoff/bandgap_core.toml apply it and rebuild the GDS. LVS reports the open emitters, and core_port_shift reads 17.9 to 30.1 mV over the three corners.

In the macro
------------

signoff/maktrip.toml lists bandgap_core with its layout and parasitics = "c", so every bench of the macro simulates the extracted core. The estimated wire loads on ea and vrefraw in cells/bandgap.spice were removed with the drawing, and the load on tsel, which lies outside the core, stays. The table compares the extracted core with the schematic in two benches at tt, on the cells of commit 7ea258a, from ``signoff sim signoff/maktrip.toml BENCH --corner tt`` with and without ``--schematic``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Extracted core
     - Schematic
     - Limit
   * - trip_io.falling_v (V)
     - 2.7090
     - 2.7090
     -
   * - trip_io.rising_v (V)
     - 2.7519
     - 2.7519
     -
   * - trip_io.hysteresis_mv (mV)
     - 42.877
     - 42.877
     - 25 to 60
   * - spread_io, mean ±3 sigma of 30 samples (V)
     - 2.647 to 2.771
     - 2.629 to 2.780
     - 2.58 to 2.82
   * - startup.settle_us (us)
     - 18.09
     - 16.80
     - at most 40
   * - startup_cold_mismatch, 30 samples at -40 C (us)
     - 15.80 to 16.88
     - 15.35 to 16.56
     - at most 40

The mismatch samples differ between the two netlists, because the extracted netlist lists the devices in another order and so draws other mismatch values. The start-up is the figure that the core's wiring moves most, because the branch nodes charge from a few nA near the dead zone.

At the other corners, with the extracted core and without mismatch, startup.settle_us is 23.55 us at slow_cold and 15.68 us at fast_hot, and the loop bench gives a phase margin of 81.0 to 86.8 degrees over the three corners (``signoff sim signoff/maktrip.toml loop``). The whole of signoff/maktrip.toml has not been run on these cells.
