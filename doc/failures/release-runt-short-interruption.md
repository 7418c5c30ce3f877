# Reset runt after an interruption shorter than 0.1 us

## Case

short_interruptions.sp: VDDIO falls to 0 V for 2 to 100 ns with 5 ns or 10 ns edges. rst_n came back with full-swing runts of 25 to 183 ns. The longest were 183 ns on the VDDIO range after 10 ns at fast_hot, with VREF 15 % low, and 127 ns on the core range after 50 ns at ff with high R and C at 125 C.

## Cause

The collapse detector in each cell fires only as long as VDDIO is down. That is too short to empty the 5 pF timer capacitor and good_raw, and ready refills within 0.1 to 0.2 us at hot corners, so good and done came back high before any block had decided again.

## Fix

The under-voltage detector of release-deep-brownout-hold.md also holds the clearing on after a collapse. Its pull-down is two NMOS in series, the second on sense_slow. A collapse empties sense_slow through W 4, and it refills from VDDIO through 4 MOhm into 0.5 pF, so under stays high for 0.4 to 1 us after VDDIO is back, with VDDIO at its full level. 50 fF from under to VDDIO lifts under with the returning supply. reset_logic then empties ready, deglitch holds rail_ok low (which empties the timer through its enable gate), and supply_good holds decide and good_raw low. ready refills only after under has fallen, and the timer runs its full delay from an empty capacitor.

The first cut lifted under through its 12 MOhm alone. At slow_cold on the core range (2.4 V) under reached only 0.68 V 0.5 us after a 50 ns interruption, below the NMOS threshold, and done rose for about 0.1 us. The 50 fF capacitor removed that.

After the fix (schematic, tests/cases/review/runcase) rst_n stays below 0.01 % of VDDIO from 0.2 to 15 us after every interruption of 2 to 100 ns, on both ranges. The first release follows VDDIO's return by at least 24.6 us at fast_hot (5 ns and 10 ns edges), 31.4 us at slow_cold and 34.6 us at ff with high R and C at 125 C, always with VREF within 1 %.

The interrupt bench now also holds interruptions of 10, 20 and 50 ns to 0 V (`signoff sim`, schematic).

| Corner | runt_ns | Highest rst_n in a window (% of VDDIO) | Least release margin (us) |
|---|---|---|---|
| tt | 0 | 0.071 | 13.2 |
| slow_cold | 0 | 0.070 | 16.8 |
| fast_hot | 0 | 0.099 | 12.5 |
