# Reset released after a short dip while VREF is off

## Case

supply_dips.sp drops VDDIO with 10 ns edges to bottom for 0.1, 0.3, 1, 3 and 10 us, 100 us apart, on both ranges (VDDIO range from 3.3 V, core range from the corner's supply). A dip of 0.1 or 0.3 us to 1.3 V asserted nothing, and rst_n stayed released while VREF was more than 1 % off its final value for up to 5.3 us at tt and 4.1 us at slow_cold. The 1 us dip to 1.3 V left rst_n released until supply_good asserted it after VDDIO was back (the open case of release-fast-fall-low-hold.md).

## Cause

Such a dip stays above the collapse detector (1.1 to 1.6 V) and ends before the under-voltage detector fires, because its sense node empties through 8 Mohm and under rises through 12 Mohm. supply_good reads the bandgap current through its own comparator, which takes about 1 us to decide. Nothing on the release path is cleared, but the mirror current stops while VDDIO is low, the core nodes sag, and the loop takes 2 to 7 us to bring VREF back within 1 %.

A detector that restarts the release on any VREF error cannot be used. The 10 ns steps of VDDIO between 2.4 and 3.6 V in the function profile move VREF by -1.7 and +1.8 % at tt on the core range (benches/blocks/fast_steps.sp), and there rst_n must stay released.

## Attempts

Both attempts add a dip detector to supply_good, which has the mirror bias, and act on good, so that good falls during the dip, the release timer empties through its enable gate, and the release delay runs again once good returns.

1. A node fast a PMOS threshold below VDDIO (a W 2 L 2 diode over 8 Mohm) with 50 fF to VDDIO, so that it follows a fast fall, an NMOS on fast that holds starved low against a 0.14 uA mirror copy, and an NMOS on starved that empties good_raw. fast fell only from 2.23 to 1.03 V on the 2 V step at tt and was pulled back up to 1.2 V within the 0.1 us by the charge held along the resistor, so starved did not rise. Only the core range at slow_cold (a dip from 2.4 V) was asserted. Not kept.
2. fast pulled down by a 0.14 uA mirror copy through an NMOS mirror instead of the resistor, starved pulled up by a W 1 L 20 copy (0.28 uA), and an inverter on starved whose output pulls good_n up directly, because the long first stage of the good buffer cannot follow a 0.1 us dip. A first cut that only emptied good_raw, run on a 100 us probe of the case, took good_raw down to 1.25 V in the 0.1 us dip at tt and good never fell. With the good_n pull-up, good falls 70 ns (tt) to 100 ns (slow_cold, VDDIO range) after the fall begins, so the 0.1 us dip at slow_cold is caught with about 10 ns to spare. Kept.

## Runs

supply_dips.sp, run with tests/cases/review/runcase and read with events.py. The figure is the time rst_n stays released after VDDIO is back with VREF more than 1 % off, for the dips of 0.1, 0.3 and 1 us (the 3 and 10 us dips read 0 in every run). The runs at 1.6 and 2.0 V before the fix and the runs of attempt 1 used a copy of the deck that saves more nodes and is otherwise the same.

| Run | Bottom | VDDIO range (us) | Core range (us) |
|---|---|---|---|
| before, tt | 1.3 V | 2.59, 5.32, 0.09 | 2.29, 5.33, 0.13 |
| before, slow_cold | 1.3 V | 2.80, 3.66, 0.53 | 3.00, 4.06, 0.01 |
| before, tt | 1.6 V | 0.61, 4.24, 0.01 | 0.08, 3.95, 0.11 |
| before, slow_cold | 1.6 V | 0.66, 3.14, 4.09 | 1.00, 1.94, 0.02 |
| before, tt | 2.0 V | 0.43, 2.39, 0.01 | 0.02, 0.03, 2.17 |
| before, slow_cold | 2.0 V | 0.02, 1.95, 0.04 | 0.01, 0.60, 0.02 |
| attempt 1, tt | 1.3 V | 2.81, 5.40, 0.09 | 2.31, 5.30, 0.15 |
| attempt 1, slow_cold | 1.3 V | 2.79, 3.67, 0.52 | 0.08, 0, 0 |
| attempt 2, tt | 1.3 V | 0, 0, 0 | 0, 0, 0 |
| attempt 2, slow_cold | 1.3 V | 0, 0, 0 | 0, 0, 0 |
| attempt 2, tt | 1.6 V | 0, 0, 0 | 0, 0, 0 |
| attempt 2, slow_cold | 1.6 V | 0, 0, 0 | 0, 0, 0 |
| attempt 2, tt | 2.0 V | 0.43, 2.39, 0.01 | 0.02, 0.03, 2.16 |
| attempt 2, slow_cold | 2.0 V | 0, 0, 0 | 0, 0, 0 |

At fast_hot (1.3 V, attempt 2 only) the 0.1 us dip is not caught and leaves VREF more than 1 % off for 2.54 us (VDDIO range) and 1.94 us (core range), while the longer dips are caught and release 15.8 to 20.9 us after VDDIO is back with VREF within 1 %.

With attempt 2, every dip that is caught asserts rst_n before VDDIO is back, and rst_n is released 18.6 to 24.0 us after VDDIO is back at tt and 21.9 to 28.0 us at slow_cold.

The benches of attempt 2 were run with `signoff sim` on the schematic with the extracted core, next to the same runs on the cells before the fix. Every row read is met.

| Bench, corner | Before | Attempt 2 |
|---|---|---|
| function, tt | errors 0 | errors 0 |
| brownout, tt | assert_us 1.354, hold_max_v 3.8e-07 | assert_us 1.354, hold_max_v 4.2e-07 |
| interrupt, tt | runt_ns 0, margin_io_us 9.98, margin_core_us 10.16 | runt_ns 0, margin_io_us 9.91, margin_core_us 10.06 |
| glitch, tt | low_ns 0, vref_shift_mv -3.66 | low_ns 0, vref_shift_mv -3.69 |
| supply, tt | idd_ua 13.98 | idd_ua 14.58 |
| startup, tt | settle_us 20.16 | settle_us 20.42 |
| startup, slow_cold | settle_us 24.87 | settle_us 25.04 |
| startup, fast_hot | settle_us 13.79 | settle_us 13.50 |
| loop, tt | phase_margin_deg 81.41 | phase_margin_deg 80.79 |
| loop, slow_cold | phase_margin_deg 78.87 | phase_margin_deg 78.11 |
| loop, fast_hot | phase_margin_deg 85.88 | phase_margin_deg 85.45 |
| powerup, tt | release_us 31.30, release_margin_us 13.45 | release_us 30.99, release_margin_us 12.98 |
| powerup, slow_cold | release_us 33.85, release_margin_us 18.44 | release_us 34.23, release_margin_us 18.61 |
| powerup, fast_hot | release_us 25.17, release_margin_us 11.47 | release_us 25.18, release_margin_us 10.92 |
| powerup, crossing ff_highrc_hot_2v4 | release_us 37.61, release_margin_us 18.45 | release_us 37.72, release_margin_us 18.25 |

The two mirror copies add gate load on pbias, which costs up to 0.8 degrees of loop margin. The crossing leaves 2.28 us to the own row powerup_release_margin (40 us), 0.11 us less than before. function, brownout and interrupt were also run with attempt 2 at slow_cold and fast_hot: function errors 0, assert_us 1.487 and 1.191, interrupt runt_ns 0 with at least 10.1 us of margin. There is no run of these before the fix on the same setup. With attempt 2, function gave 0 errors at the four crossings of doc/crossings.rst, glitch gave low_ns 0 and vref_shift_mv -3.75 at slow_cold and -3.22 at fast_hot (-3.74 and -3.22 before the fix), and supply at fast_hot rose from 15.97 to 16.60 uA. supply cannot run at slow_cold, where the VDDIO-range macro sits at 2.4 V below its trip, before or after the fix, and its row is held at tt only. The startup run at tt also ran the own row startup_cold_mismatch in part before it was stopped: 30 samples at -40 C gave 16.26 to 17.14 us, and 4 of 30 at 125 C gave 20.41 to 20.74 us. Not run with attempt 2: the trim, codes, trip_io and trip_core benches, the spread rows, the rest of startup_cold_mismatch, and every bench but function and powerup at the crossings.

## Status

Mended for dips to 1.3 and 1.6 V at tt and slow_cold, and to 2.0 V at slow_cold, including the 1 us dip to 1.3 V of release-fast-fall-low-hold.md. A dip to 2.0 V at tt is still not caught and leaves VREF more than 1 % off for up to 2.39 us while rst_n is released. The detector's firing point is set by a PMOS and an NMOS threshold, not by the reference, so it lies about 0.3 V higher at ss, -40 C than at tt, as the under-voltage detector's does (1.73 and 2.05 V). Raising it to catch 2.0 V at tt would bring it to about 2.4 V at ss, -40 C, where fast now sits about 0.3 V above the NMOS threshold at a steady 2.4 V, and the core range would then reset on the 3.6 to 2.4 V steps of the function profile. At fast_hot the firing point is lowest, and a 0.1 us dip to 1.3 V ends before good falls. Dips shorter than 0.1 us were not run.
