# Review cases

These decks drive the whole macro through VDDIO events that no bench of signoff/maktrip.toml holds. Each is a plain ngspice deck with both ranges (default code 1000, vccd at 1.80 V), the VDDIO-range macro on 3.3 V and the core-range macro on the corner's supply. They are run by hand, outside CI, and judge nothing themselves.

## Running

`runcase` writes the kit's models for a corner of the locked limits (tt, slow_cold, fast_hot), for the crossing ff_highrc_hot, or for plain ss and ff, ahead of the cells and the deck, and runs ngspice on one thread in build/review/NAME. You set a case parameter with -p.

```
tests/cases/review/runcase tests/cases/review/brownout_hold.sp slow_cold -p bottom=1.5 -n brownout_hold-1v5-slow_cold
python3 tests/cases/review/events.py build/review/NAME/supply_dips.txt 80,180,280,380,480 100
```

events.py prints, for each event, the lowest rst_n, the VREF swing after it, the first release and how long rst_n stays released while VREF is more than 1 % from its final value.

## Cases

The results below are those of the cells on which the cases were written. The cells were then changed, and doc/design_review.rst (DR24 to DR35) gives what each case shows now. The cases dip_detector_level.sp, dip_runt.sp and dip_burst.sp, and the dip-detector results of supply_dips.sp, were run on cells with a dip detector in supply_good (DR28), which was taken out again after those runs (DR33, DR34). On the current cells, supply_dips.sp gives the results of its first two sentences.

| Deck | Event | Result (schematic) |
|---|---|---|
| brownout_hold.sp | VDDIO falls at 1 V/us (perv) to bottom and stays there for 300 us | Fails at -40 C (slow_cold, ss and tt): with bottom between 1.4 and 1.5 V (VDDIO range) or 1.4 and 1.6 V (core range), rst_n is asserted and then released again about 25 to 32 us later, with VREF at 0.17 to 0.56 V, for the rest of the hold. Holds at 1.3 and 1.7 V, at 27 C and at 125 C. Holds at 0.8 and 1.0 V restart and release with VREF settled (tt, slow_cold, fast_hot, ff_highrc_hot). With perv=5n and bottom 1.3 V at slow_cold, rst_n is released for 32 us at 1.3 V before it is asserted |
| supply_dips.sp | Dips to bottom (1.0 to 2.0 V) for 0.1 to 10 us with 10 ns edges | Dips of 0.1 and 0.3 us to 1.3 to 2.0 V assert nothing while VREF falls up to 20 % and stays out of 1 % for up to 7 us. At slow_cold a 10 us dip to 1.3 V never asserts the VDDIO range. With the dip detector of DR28, every dip to 1.3 and 1.6 V at tt and slow_cold, and to 2.0 V at slow_cold, asserts rst_n and releases 18.6 to 28.0 us after VDDIO is back with VREF within 1 %. Dips to 2.0 V at tt, and the 0.1 us dip to 1.3 V at fast_hot, still leave VREF out of 1 % for up to 2.39 and 2.54 us while released |
| short_interruptions.sp | Interruptions to 0 V (bottom) of 2 to 100 ns with 5 ns edges (edge) | Full-swing runts of rst_n with VREF 12 to 17 % low: 183 ns (VDDIO range) and 74 ns (core range) after 10 ns at fast_hot, 71 ns after 10 ns with 10 ns edges at fast_hot, 25 ns and 75 ns after 50 ns at slow_cold, 127 ns (core range) after 50 ns at ff_highrc_hot. None at tt, and none to 0.5 V at tt or fast_hot |
| interruption_burst.sp | Twelve 20 ns interruptions every 0.4 us | No runt at tt, slow_cold and fast_hot |
| slow_power_cycle.sp | Down to 0 V and back over tfall and trise (3.3 us or 3.3 ms) | Restarts and releases with VREF settled at every corner run |
| slow_dip_restart.sp | 1 V/us to bottom (0.7 or 1.0 V) for 20 us and back | Restarts without a collapse, from the charge held on o1 (tt, slow_cold, fast_hot, ff_highrc_hot) |
| plateau_start.sp | Power-up with a 200 us plateau at 1.2 to 2.0 V | Releases 13 to 28 us after VREF is within 1 % at every corner run |
| strap_change.sp | Trim code 1000, 0111, 1111, 0000, 1000 and range toggles, 1 ns edges | No stall and no assert. VREF settles within 7.5 us of a code change (tt, slow_cold, fast_hot) |
| fast_fall_detector.sp | Core range, 3.6 to 2.4 V and back in 10 ns, five times | No detector rises above 23 mV, rst_n stays above 93 % of VDDIO |
| dip_detector_level.sp | Core range, VDDIO from top down to 1.0 V at 10 mV/us | The dip detector fires at 1.81 V (tt), 2.10 V (slow_cold), 1.34 V (fast_hot) and 2.13 V (ss, low R and C, -40 C, 2.4 V). Seeds 1 to 13 at slow_cold (MC_MM_SWITCH=1) give 2.10 to 2.12 V. supply_good's own comparator drops good at 2.07 to 2.36 V over nine of those seeds (2.19 V mean, 83 mV sigma), and above 2.35 V with seed 6 |
| dip_runt.sp | Dips to bottom of 40 to 90 ns with 10 ns edges | Near the shortest dip that is caught, good falls only briefly and the release timer's done returns before its comparator has seen the emptied ramp. At 1.3 V: slow_cold gives a 10 ns reset pulse and then release with VREF 9.7 % low for 2.48 us (VDDIO range, 80 ns), a 13 ns pulse and 2.11 us off (core range, 50 ns), and an 82 ns released runt with VREF 5.4 % low (VDDIO range, 90 ns). At tt, 60 ns gives a 72 ns released runt with VREF 6.0 % low. No dip up to 90 ns is caught at fast_hot |
| dip_burst.sp | Ten dips to bottom of hold (40 ns) every 0.5 us | None is caught at tt, slow_cold or fast_hot. rst_n stays released while VREF swings from 19 % low to 4 % high, more than 1 % off for 8.6 to 9.8 us in all |
| ripple_low_supply.sp | Core range, vccd 1.70 V, 200 mV 20 MHz square ripple around mean from 10 ohm | No reset and no dip-detector activity at slow_cold around 2.5 V (starved at most 11 mV) and at fast_hot around 3.3 V |
| core_steps_probe.sp | fast_fall_detector.sp with the release path probed | Passes at slow_cold and at ss with low R and C, -40 C, 2.4 V, and with seeds 1 to 5 at slow_cold. Seed 6 at slow_cold resets the core range 12.5 us into every 2.4 V hold and keeps it reset for 158 of the 205 us, because supply_good's comparator reads bad at 2.4 V. The dip detector stays quiet (starved at most 6 mV), and the cells before the dip detector give the same reset |
| supply_dips.sp (more bottoms) | As above, with bottom 1.4 to 2.0 V at fast_hot, 1.6 V at ff_highrc_hot, 1.65 to 1.75 V at tt and 2.05 V at slow_cold | The 0.3 us dip to 1.4 V at fast_hot is not caught, and rst_n stays released with VREF down to 0.622 V (17.5 % low), more than 1 % off for 6.30 us (VDDIO range). 1.45 V gives 5.85 us, 1.6 V gives 3.67 us, and at 2.0 V the core range misses the 1 and 3 us dips (2.22 and 3.02 us off). At ff_highrc_hot the 0.3 us dip to 1.6 V leaves 1.68 us off. At tt the 0.1 us dip to 1.7 V gives a 54 ns released runt with VREF 4.5 % low between two assertions, and 1.75 V is not caught (0.55 us off). 1.65 V at tt and 2.05 V at slow_cold are clean |
