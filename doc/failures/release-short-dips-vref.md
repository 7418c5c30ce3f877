# Reset released after a short dip while VREF is off

## Case

supply_dips.sp drops VDDIO with 10 ns edges to bottom for 0.1, 0.3, 1, 3 and 10 us, 100 us apart, on both ranges (VDDIO range from 3.3 V, core range from the corner's supply). A dip of 0.1 or 0.3 us to 1.3 V asserted nothing, and rst_n stayed released while VREF was more than 1 % off its final value for up to 5.3 us at tt and 4.1 us at slow_cold. The 1 us dip to 1.3 V left rst_n released until supply_good asserted it after VDDIO was back (the open case of release-fast-fall-low-hold.md).

## Cause

Such a dip stays above the collapse detector (1.1 to 1.6 V) and ends before the under-voltage detector fires, because its sense node empties through 8 Mohm and under rises through 12 Mohm. supply_good reads the bandgap current through its own comparator, which takes about 1 us to decide. Nothing on the release path is cleared, but the mirror current stops while VDDIO is low, the core nodes sag, and the loop takes 2 to 7 us to bring VREF back within 1 %.

A detector that restarts the release on any VREF error cannot be used. The 10 ns steps of VDDIO between 2.4 and 3.6 V in the function profile move VREF by -1.7 and +1.8 % at tt on the core range (benches/blocks/fast_steps.sp), and there rst_n must stay released.

## Attempts

Every attempt adds a dip detector to supply_good, which has the mirror bias, and acts on good, so that good falls during the dip, the release timer empties through its enable gate, and the release delay runs again once good returns.

1. A node fast a PMOS threshold below VDDIO (a W 2 L 2 diode over 8 Mohm) with 50 fF to VDDIO, so that it follows a fast fall, an NMOS on fast that holds starved low against a 0.14 uA mirror copy, and an NMOS on starved that empties good_raw. fast fell only from 2.23 to 1.03 V on the 2 V step at tt and was pulled back up to 1.2 V within the 0.1 us by the charge held along the resistor, so starved did not rise. Only the core range at slow_cold (a dip from 2.4 V) was asserted. Not kept.
2. fast pulled down by a 0.14 uA mirror copy through an NMOS mirror instead of the resistor, starved pulled up by a W 1 L 20 copy (0.28 uA), and an inverter on starved whose output pulls good_n up directly, because the long first stage of the good buffer cannot follow a 0.1 us dip. A first cut that only emptied good_raw, run on a 100 us probe of the case, took good_raw down to 1.25 V in the 0.1 us dip at tt and good never fell. With the good_n pull-up, good falls 70 ns (tt) to 100 ns (slow_cold, VDDIO range) after the fall begins, so the 0.1 us dip at slow_cold is caught with about 10 ns to spare. Kept.
3. The same detector with its firing point raised and its path made faster. In a first sizing the NMOS on fast goes from W 2 L 1 to W 1 L 1 and the pull-up on starved from W 1 L 20 to W 1 L 10 (about 0.56 uA), so that fast lets go of starved about 0.1 V higher, and the coupling capacitor goes from 50 to 100 fF, so that fast lands nearer its DC level on a 10 ns fall. Both sit in weak inversion, where a current ratio moves a gate voltage by n kT/q ln(ratio), so the firing point rises more at 125 C than at -40 C, which is where it is needed. At fast_hot the point was only 1.33 V on a slow fall, and fast reached it after about 100 ns of a dip to 1.3 V. The stronger pull-up also lifts starved twice as fast, which is what limits the catch at slow_cold. The firing point at ss, -40 C must stay well below the 2.4 V of the function profile, and a copy of the deck with dips of 20 to 100 ns gives the shortest dip that is caught.

   With this first sizing the flag fired on a slow fall below 1.88 V at tt, 2.17 V at slow_cold and 1.47 V at fast_hot (1.79, 2.09 and 1.33 V with attempt 2). good fell 27 to 30 ns after the start of the fall at fast_hot and 48 to 52 ns after it at slow_cold (86 to 90 ns with attempt 2), so the 0.1 us dip to 1.3 V was caught with about 60 ns to spare at both corners. Dips to 2.0 V at tt, and to 1.6 and 2.0 V at fast_hot, were still not caught. Every row run at tt, slow_cold and fast_hot was met, but function read 1 error on the core range at the crossing ss_lowrc_cold_3v6. On the 1 V/us fall from 3.3 V into the 1.5 V hold, rst_n is now asserted between 2.23 and 2.18 V, against 2.13 to 2.08 V with attempt 2 (a copy of that fall at ss, -40 C with low R and C). The bench's record holds a point at 2.47 V with rst_n released and the next at 2.19 V with it asserted, 0.28 us later, and the check's 0.1 us grid interpolates rst_n to 76 % of VDDIO at 2.40 V, where the macro must be released. On the copies, the 100 fF capacitor alone caught no dip up to 100 ns at fast_hot, because the firing point there lies only 30 mV above the bottom, and a W 0.5 L 1 NMOS with the old pull-up raised the point by 0.11 V at fast_hot and 0.06 V at slow_cold but needed 80 ns at slow_cold (VDDIO range). Every sizing tried moved the point at 125 C only 1.7 to 2.2 times as far as at -40 C, so a catch at fast_hot costs at least about 0.06 V at ss, -40 C, and the assertion moves that much closer to 2.39 V. This first sizing was dropped.

   The second sizing keeps the NMOS on fast at W 2 L 1, with the W 1 L 10 pull-up and the 100 fF capacitor. On the copies it raised the firing point by 0.08 V at fast_hot and only 0.03 V at slow_cold, a larger ratio between the corners than the W 0.5 L 1 NMOS gave (0.11 and 0.06 V). It caught dips of 60 ns at the bottom at fast_hot and 40 ns at slow_cold (VDDIO range), and on the 1 V/us fall at ss, -40 C with low R and C it asserted rst_n between 2.18 and 2.13 V, halfway between attempt 2 and the first sizing. It was then run on the case and the benches. Every dip to 1.3 V at fast_hot now restarts the release, and good falls 49 to 61 ns after the start of the fall there and 45 to 58 ns at slow_cold, so the 0.1 us dip is caught with about 50 ns to spare at both corners. The 0.3 us dip to 1.6 V at fast_hot leaves VREF off for 3.73 us (VDDIO range) and 2.12 us (core range), against 3.67 and 1.98 us with attempt 2, and dips to 2.0 V at tt are caught no better than before. Every row run was met, including function at the four crossings, trim_step at slow_cold (21.92 mV against 22 mV) and the crossing ff_highrc_hot_2v4 of powerup_release_margin (37.67 us against 40 us). Supply current is 14.86 uA at tt. The pull-up is half as long as before, so the detector's gate area on pbias falls from 30 to 20 um². Kept.

## Runs

supply_dips.sp, run with tests/cases/review/runcase and read with events.py. The figure is the time rst_n stays released after VDDIO is back with VREF more than 1 % off, for the dips of 0.1, 0.3 and 1 us. The rows of attempt 3 are those of its second sizing. The first sizing read the same within 0.01 us at tt and slow_cold and at fast_hot to 1.3 and 2.0 V, and 3.67 and 1.98 us for the 0.3 us dip at fast_hot to 1.6 V. The 3 and 10 us dips read 0 in every run except the core range at fast_hot to 2.0 V, where the 3 us dip reads 3.02 us with attempts 2 and 3. The runs at 1.6 and 2.0 V before the fix and the runs of attempt 1 used a copy of the deck that saves more nodes and is otherwise the same.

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
| attempt 2, fast_hot | 1.3 V | 2.54, 0, 0 | 1.94, 0, 0 |
| attempt 2, fast_hot | 1.6 V | 0.52, 3.67, 0 | 0.23, 1.98, 0.04 |
| attempt 2, fast_hot | 2.0 V | 0.49, 2.66, 0 | 0.04, 0.04, 2.22 |
| attempt 3, tt | 1.3 V | 0, 0, 0 | 0, 0, 0 |
| attempt 3, slow_cold | 1.3 V | 0, 0, 0 | 0, 0, 0 |
| attempt 3, fast_hot | 1.3 V | 0, 0, 0 | 0, 0, 0 |
| attempt 3, tt | 1.6 V | 0, 0, 0 | 0, 0, 0 |
| attempt 3, slow_cold | 1.6 V | 0, 0, 0 | 0, 0, 0 |
| attempt 3, fast_hot | 1.6 V | 0.48, 3.73, 0 | 0.19, 2.12, 0.05 |
| attempt 3, tt | 2.0 V | 0.43, 2.39, 0.01 | 0.02, 0.03, 2.18 |
| attempt 3, slow_cold | 2.0 V | 0, 0, 0 | 0, 0, 0 |
| attempt 3, fast_hot | 2.0 V | 0.48, 2.68, 0 | 0.04, 0.04, 2.23 |

At fast_hot to 1.3 V, attempt 2 misses the 0.1 us dip, while the longer dips are caught and release 15.8 to 20.9 us after VDDIO is back with VREF within 1 %. At fast_hot to 1.6 and 2.0 V neither attempt catches the 0.1 and 0.3 us dips, and the core range also misses the 1 and 3 us dips to 2.0 V, because the firing point there lies below 1.6 V.

With attempt 2, every dip that is caught asserts rst_n before VDDIO is back, and rst_n is released 18.6 to 24.0 us after VDDIO is back at tt and 21.9 to 28.0 us at slow_cold. With attempt 3 the same holds, with 18.6 to 23.9 us at tt, 22.0 to 27.9 us at slow_cold and 15.6 to 20.8 us at fast_hot. good falls 38 to 44 ns after the start of the fall at tt, 45 to 58 ns at slow_cold and 49 to 61 ns at fast_hot.

The firing points and the shortest caught dips come from two copies of the case on the VDDIO-range macro. The first falls from 3.3 to 1.2 V at 0.1 V/us and gives the VDDIO at which starved_n falls. The second holds dips to 1.3 V of 20, 40, 60, 80 and 100 ns at the bottom, with 10 ns edges and 15 us apart, and a dip counts as caught when the release timer empties and rst_n falls below 20 % of VDDIO.

| Detector | Firing point, tt / ss 27 C / slow_cold / fast_hot (V) | Shortest caught dip, slow_cold VDDIO / core range | Shortest caught dip, fast_hot VDDIO / core range |
|---|---|---|---|
| attempt 2 | 1.79 / 1.87 / 2.09 / 1.33 | 100 / 60 ns | none up to 100 ns |
| attempt 3, first sizing | 1.88 / 1.98 / 2.17 / 1.47 | 40 / 20 ns | 40 / 40 ns |
| attempt 3 | 1.84 / 1.92 / 2.12 / 1.41 | 40 / 20 ns | 60 / 60 ns |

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

Attempt 3 was run the same way, with `--samples 0`, so the rows that hold mismatch samples were left out.

| Bench, corner | Attempt 3, first sizing | Attempt 3 |
|---|---|---|
| function, tt, slow_cold, fast_hot | errors 0 | errors 0 |
| brownout, tt | assert_us 1.354, hold_max_v 4.1e-07 | assert_us 1.354, hold_max_v 4.0e-07 |
| interrupt, tt | runt_ns 0, margin_io_us 9.93, margin_core_us 10.07 | runt_ns 0, margin_io_us 9.94, margin_core_us 10.07 |
| interrupt, slow_cold | runt_ns 0, margin_io_us 14.12, margin_core_us 17.57 | runt_ns 0, margin_io_us 14.15, margin_core_us 17.53 |
| interrupt, fast_hot | runt_ns 0, margin_io_us 10.16, margin_core_us 10.48 | runt_ns 0, margin_io_us 10.16, margin_core_us 10.49 |
| glitch, tt, slow_cold, fast_hot | low_ns 0, vref_shift_mv -3.69, -3.75, -3.22 | low_ns 0, vref_shift_mv -3.69, -3.79, -3.22 |
| supply, tt | idd_ua 14.88 | idd_ua 14.86 |
| startup, tt | settle_us 20.24 | settle_us 20.22 |
| powerup, tt | release_us 31.10, release_margin_us 13.15 | release_us 31.38, release_margin_us 13.43 |
| powerup, slow_cold | release_us 34.19, release_margin_us 18.64 | release_us 34.17, release_margin_us 18.63 |
| powerup, fast_hot | release_us 25.25, release_margin_us 11.18 | release_us 25.15, release_margin_us 11.02 |
| powerup, crossings ss_cold_2v4, ff_hot_2v4, ss_lowrc_cold_3v6 | release_us 28.84, 31.02, 24.64 | release_us 28.84, 31.04, 24.61 |
| powerup, crossing ff_highrc_hot_2v4 | release_us 37.64, release_margin_us 18.27 | release_us 37.67, release_margin_us 18.30 |
| function, crossings ss_cold_2v4, ff_hot_2v4, ff_highrc_hot_2v4 | errors 0 | errors 0 |
| function, crossing ss_lowrc_cold_3v6 | errors 1 (core range) | errors 0 |
| trim, slow_cold | not run | step_max_mv 21.92, span_mv 327, code 7 |
| codes, slow_cold | not run | step_max_mv 21.79, span_mv 326.58 |

The first sizing's trim and codes runs were stopped once its function error was read. With the cells of attempt 2 in place again, function at ss_lowrc_cold_3v6 read 0 errors. Not run with attempt 3: loop, brownout and startup at slow_cold and fast_hot, supply at fast_hot, trip_io, trip_core, the model bench, every row with mismatch samples, and every bench but function and powerup at the crossings. There is no run of trim and codes at slow_cold with attempt 2 on the same setup.

## Review and removal

The review of the design with the detector (doc/design_review.rst DR33 and DR34) found two faults in it. Its firing point falls to 1.34 V at fast_hot, so dips to 1.4 to 2.0 V there pass unseen. Worse, a dip that is only just caught drops good so briefly that the release timer's done returns before its comparator has seen the emptied ramp, so the detector turns a dip that left rst_n alone into a reset runt followed by a release with VREF several per cent low (tests/cases/review/dip_runt.sp: a 72 ns released runt with VREF 6.0 % low at tt, a 10 ns pulse and then release with VREF 9.7 % low at slow_cold). Attempt 3 moves the firing point and the shortest caught dip but keeps the brief drop of good, so it keeps the runt at the edge of the caught range.

The detector was therefore taken out of supply_good, and supply_good is back to the cell before the attempts, with only its comparator pair enlarged for another fault (supply_good-threshold-mismatch.md). A detector for short dips would need a minimum width on the drop of good, long enough to empty the release timer, and its own review.

## Status

Not mended, after three recorded attempts. On the current cells, dips of 0.1 to 1 us to 1.3 to 2.0 V assert nothing and leave rst_n released with VREF more than 1 % off for up to 5.3 us (tt, 0.3 us to 1.3 V, the first row of the table above), and the 1 us dip to 1.3 V at slow_cold of release-fast-fall-low-hold.md is open again. Both are listed in signoff/pending.
