# Late core-range assert and late release at ff, high R and C, 125 C, 2.4 V

## Case

The crossing ff_highrc_hot_2v4 of doc/crossings.rst (ff transistors, high resistors and capacitors, 125 C, 2.4 V, schematic, build/crossings) misses two rows on the cells of commit cb4fd76.

- function reads 11 errors, all on the core-range macro in the brown-out dip of the profile. VDDIO falls at 1 V/us from 3.3 V to 1.9 V and passes 2.0 V at 581.3 us. The checker wants rst_n asserted 5 us later. It falls below 20 % of VDDIO at 587.4 us, 1.1 us late. The same profile on the cells of main asserts it at 586.6 us (3 errors), so the case was already close before the release path changed.
- powerup reads release_us 42.0 us against the own row powerup_release_margin (at most 40 us). The specification's 50 us (powerup_release) is met, and the release comes 25.5 us after the reference is within 1 %. startup.settle_us is 24.9 us at this crossing, the longest of all corners and crossings, and the release delay is longest with high resistors and capacitors.

## Cause

On the core range with vccd good, only supply_good asserts rst_n in the dip. A probe of the dip alone on the core-range macro at this crossing (schematic, build/scratch/dip-ffh) shows that supply_good's threshold has fallen to about 1.95 V. At 1.9 V its two branch voltages differ by only 6 mV (node1 0.442 V, node2 0.436 V), so the pair, on its 0.12 uA tail, takes about 5 us to pull decide from 1.17 V down to the 0.5 V at which bad rises. good falls at 86.9 us, 5.5 us after the dip reaches 1.9 V. doc/failures/supply_good-hot-threshold.md gives a turn-on between 2.04 and 2.31 V over the three locked corners, and the function profile expects the turn-off at 2.0 V or above. At this crossing the turn-off lies near 1.95 V.

The second case adds the slow hot start-up to the longest release delay. It was not probed further.

## Status

Not mended. Raising supply_good's threshold by 50 mV would leave too little room at slow_cold, where the turn-on sits near 2.31 V and must stay below 2.35 V, so the spread of the threshold itself must shrink first. A shorter release delay would meet the 40 us here at the cost of the release margin elsewhere (11.1 us at ss_lowrc_cold_3v6 now), so it was not taken without a look at the hot start-up first.
