# Reset released during a deep brown-out hold when cold

## Case

brownout_hold.sp at slow_cold (ss, -40 C, high R and C): VDDIO falls at 1 V/us from 3.3 V to 1.4, 1.5 or 1.6 V and holds there for 300 us. On both ranges rst_n was asserted at 82.8 us and released again at about 113 to 115 us, with VDDIO at 1.5 V and VREF at 0.337 V, and stayed released until VDDIO came back. tt at -40 C failed the same way at 1.4 and 1.5 V. Holds at 1.3 and 1.7 V, at 27 C and at 125 C were asserted throughout.

## Cause

o1 keeps its charge on its 5 pF through the hold, so the second stage pulls pbias to 0.02 to 0.05 V and every mirror copy is fully on. The input pair of supply_good starves (tail at VDDIO, inputs at 0.68 and 0.74 V), and decide keeps its last high level as charge, so good never falls. The release timer charges from the fully-on pbias, and VREF falls below tap_io, so the comparator reads the rail as above its trip. Every check on the release path relied on a bias that was no longer valid.

## Fix

reset_logic, deglitch and supply_good each hold an under-voltage detector that needs no bandgap bias. A diode-connected PMOS (W 2, L 2) over 8 MOhm gives sense, a PMOS threshold below VDDIO. under is pulled up through 12 MOhm and pulled down by two W 4 L 1 NMOS in series, one on sense and one on sense_slow (see release-runt-short-interruption.md). under is high below 2.05 V at ss, -40 C, 1.73 V at tt and 1.27 V at ff, 125 C, so the threshold follows the supply at which the analog blocks starve. At 2.39 V the slow-cold corner keeps 0.34 V of margin. Each copy draws about 0.6 uA at 3.3 V, and supply.idd_ua at tt rose from 11.72 to 13.84 uA (limit 20).

| Cell | Action while under is high |
|---|---|
| reset_logic | empties ready through W 1, which asserts rst_n and opens the release stack |
| deglitch | empties the filter through W 1 and pulls rail_ok low through W 2, which also empties the timer through its enable gate |
| supply_good | pulls decide and good_raw low through W 1 each |

With the fix (schematic, tests/cases/review/runcase), rst_n stays below 0.01 % of VDDIO for the whole hold at slow_cold at 1.4, 1.5 and 1.6 V, and at tt, -40 C at 1.4 and 1.5 V, on both ranges. After VDDIO returns the release follows 30.8 to 36.4 us later at slow_cold and 25.1 to 28.3 us later at tt, -40 C, with VREF within 1 %. powerup is unchanged within 0.1 us (release_us 35.2, 31.2 and 28.1 at slow_cold, tt and fast_hot, early_max_v below 6 uV). The function profile now contains holds of 100 us at 1.4, 1.5 and 1.6 V after 1 V/us falls. function.errors is 0 at tt, slow_cold and fast_hot (`signoff sim`, schematic), and 3691 at slow_cold on the cells before the fix.
